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

Fix (commit 3526299):

- The output NMOS is 45 um wide instead of 100 um, so its V_GS and the Miller nodes sit
  about 40 mV higher (g_m2 6.2 mS at tt).
- R_L is 240 Ohm instead of 360 Ohm, so the loads drop 0.18 V instead of 0.28 V. R_m falls
  from 1.23 kOhm to 800 Ohm, whose noise the lower gain stage gain no longer divides down as
  well. C_c is 8 pF and R_z 500 Ohm (zero near 40 MHz), which puts f_u at 52 MHz unloaded.
  With the narrower output NMOS the Miller effect at 5 MHz is weaker, and a larger C_c raised
  the TIA's input impedance at 5 MHz by 17% at ss_hot, which S11 there cannot afford
  (rx_1g at ss_hot read -8.18 dB with C_c at 7.2 pF and R_m at 1.23 kOhm).
- The pair's wells go to VDD. The body effect lifts the common source by about 70 mV, which
  gives back the pair's margin that the higher Miller nodes take.
- The sink is 500 um, 25 times a CMFB diode of the same 10 um fingers, and a 1 kOhm rppd from
  K to VSS takes part of the tail current. The saturated sink gave the CM loop too much
  gain-bandwidth (59 degrees at ff_cold), and the resistor halves it. The CMFB amplifier runs
  at 120 uA so that the pole at CMC stays high.

Operating points of the same scratch testbench (clock held, schematic core). The sink margin
is V_DS - V_DSAT of XK, the output CM error is the output CM less VOCM, and the pair margin
is V_SD - V_SDSAT of XM1.

| Corner | Sink margin before (mV) | Sink margin after (mV) | Output CM error before (mV) | Output CM error after (mV) | Pair margin after (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | -19 | 148 | 13 | -3 | 142 |
| ss_hot | -66 | 119 | -20 | -11 | 83 |
| ss_cold | 116 | 269 | 58 | 24 | 131 |
| ff_cold | -8 | 151 | 21 | -1 | 188 |
| ff_hot_low | -144 | 11 | -230 | -31 | 97 |
| ss_cold_low_bcs | 114 | 272 | 56 | 25 | 153 |
| ff_cold_high_wcs | -2 | 150 | 22 | -2 | 167 |
| sf | 2 | 176 | 25 | -0 | 94 |
| fs | -37 | 124 | 4 | -6 | 188 |

The sink is saturated at every corner, by 11 mV at ff_hot_low. The loops testbench on the
same working tree (schematic) read a TIA CM margin of 75.6 degrees at tt, 68.0 at ff_cold
and 85.0 at ff_hot_low, where the loop gain had been 0.57 (with R_m at 1.23 kOhm; with
800 Ohm and C_c at 8 pF it read 74.3 at tt and 66.5 at ff_cold). The costs are a noisier TIA, because R_L
and the output stage count more behind a gain stage gain of 2.1 instead of 2.9
(noise_figure.md), and 0.14 mW more for the CMFB amplifiers.
