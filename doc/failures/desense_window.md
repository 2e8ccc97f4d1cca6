# The desense reading moved with its fit window

The blocked gain read by desense moved by several tenths of a dB when its 200 ns window
started 50 ns earlier or later. On the tt records of commit b398897 (extracted core), run to
460 ns for this check, the drop read 0.72, 0.18, 0.31 and 0.46 dB for windows starting at
100, 150, 200 and 250 ns, and the clean gain moved by 0.11 dB.

The blocker's onset leaves an offset on the differential I output of about 155 mV at 25 ns,
which decays with 80 to 110 ns and is still about 26 mV at 150 ns, against a wanted tone of
24 mV. The tones were fitted together with a quadratic in time, which cannot follow an offset
that falls by a factor of ten over the window, and what it left landed on the 5 MHz tone,
whose window holds a single period. The clean record's offset is about a sixth as large
(4.5 mV at 150 ns), which is why rx_1g and the clean gain moved less. A synthetic record with a
known 0.4 dB drop (tests/test_desense.py) read 0.87, 0.47 and 0.22 dB for windows at 150, 200
and 250 ns with the old fit.

Fix: desense averages each record over one LO period, which removes the LO ripple, and fits
the wanted tone, the blocker and every product of the two up to third order together with a
constant and one decaying exponential, whose time constant is searched for by least residue
(meas/tones.py, settling_phasors). A second decay is taken only where it halves the residue,
because on these records a second decay that was not needed moved the drop at ff_cold by 0.04
dB between windows. The fit fails if it leaves more than 1% of the record unexplained. On the
same tt records the drop reads 0.404, 0.403, 0.401, 0.400, 0.400 and 0.400 dB for windows
starting at 125, 150, 175, 200, 225 and 250 ns, and the clean gain 18.463 dB in every window,
so the 150 ns start is kept. On the 350 ns records of the other corners, windows starting at
130, 140 and 150 ns read 0.372 to 0.377 dB at ss_hot, 0.532 to 0.533 dB at ss_cold and 0.661
to 0.673 dB at ff_cold. Without the blocker's products in the fit the tt drop moved by 0.012
dB over the same windows, because the 120 MHz harmonic and the 75 and 85 MHz products bend
the decay.

`make desense-point` reads its gains with the same fit (`meas.figures rx --settling`).
