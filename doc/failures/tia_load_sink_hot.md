# TIA common-mode loop without gain at ff MOS, 1.08 V and 125 C

The loops testbench of signoff/npath_rx_crossed.toml at ff_hot_low (ff MOS, typical passives,
1.08 V, 125 C, schematic) stopped in its post script with "loop gain is below one at the
lowest frequency". The TIA common-mode loop gain there is 0.57 at 1 kHz, and the
differential loop gain only 7.7 (whole sign-off run of commit 62f7679 on a clean clone). At
ss_cold_low_bcs the same run read 55.5 degrees of TIA common-mode margin, and at the locked
corners the margins were met.

An operating point of the nic_stopped testbench at that corner (scratch copy of commit
62f7679 with `op`, schematic) shows the cause. The gain stage's loads hang from node K, and
the sink XK that sets K has V_DS = 51 mV against a saturation voltage of 194 mV, so it is in
triode and the CM loop has lost control. The TIA outputs sit at 0.393 V instead of VOCM
(0.623 V). The gain stage's outputs are tied to the output NMOS gates (0.324 V at this
corner, where V_GS is lowest), and the 360 Ohm loads drop 0.26 V at 0.73 mA, which leaves K
at 0.05 V. At sf the same sink keeps only 2.5 mV over saturation.

Open: the gain stage needs more room under its loads. Either the output NMOS runs at a higher
V_GS (narrower or longer devices, which moves g_m2 and the output pole) or the loads drop
less (smaller R_L, which costs gain stage gain and noise). Neither was tried, so the four
loop rows of signoff/npath_rx_crossed.toml at ff_hot_low are listed in signoff/pending.
