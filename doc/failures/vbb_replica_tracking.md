# VBB at half of the sink V_DSAT did not fit its window

The target was VBB = 0.5 V_DSAT + 0.145 V from a replica of a NIC sink. With the sink of
the redesigned NIC (5 um by 2 um fingers at 4.34 uA each at tt) that line alone spans 0.201 V
(ss_cold, ff_cold_high_wcs) to 0.238 V (ss_hot), which leaves about 1.8% of the 10% window
for everything else. The first reference held XMW at a quarter of the sink density, so that
VBB - base followed 0.5 V_DSAT with an offset of 2 to 16 mV, and took base from core B
current through rppd. Its operating points in the probed receiver (scratch testbench,
schematic, all nine corners) spread from 0.1994 V (ff_cold_high_wcs) to 0.2407 V (ss_hot),
9.4% about the middle.

The cause is base. No voltage that this kit's MOS devices and poly resistors can make is flat
over temperature and also free of both the MOS and the resistor corners. A V_T difference
(0.13 um against 0.5 um devices) moved 4% with the MOS corner, and every current times a
resistor moved with the resistor corner. Core B runs its unit device in moderate inversion,
so its current goes as R^-1.3, and core B current times rppd read 18% higher at bcs than at
wcs at -40 C. Fits over every positive mix of the core A, core B and VGS loop currents into
rppd and rsil left at least 7.2% (scratch fits of the same runs).

Fix: XMW carries 0.4 of the sink density, so VBB - base is about 0.43 V_DSAT, and base was
raised to keep the middle at 0.22 V. The spread is 0.2039 to 0.2366 V (7.4%) in the
bias_startup runs of the working tree. At ss_hot and ff_hot_low VBB then sits 48 and 43 mV
above the sink V_DSAT instead of 52 mV.

The higher VBB leaves the switches less overdrive. rx_1g at ss_hot (schematic) reads an S11 of
-8.75 dB against -9.19 dB on commit 6933dfe, with gain and rejection 0.17 and 0.37 dB higher,
and model_linearity at ss_hot (schematic) gives an out-of-band IIP3 of 10.6 dBm.
