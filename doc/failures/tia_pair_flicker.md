# TIA input pair noise twice its thermal figure at L = 0.15 um

The first low-noise pair (480 um by 0.15 um per side, 0.8 mA, 13.4 mS) gave 1.0 unit of the
source's noise per device in the noise testbench at tt (working tree, extracted core), where
a thermal noise of gamma / g_m with gamma near 0.7 would give about 0.35. A single device in
a scratch testbench read 1.80 nV/rtHz at 5 MHz, falling by 10% from 4 to 6 MHz, so the
kit's flicker noise still reaches the band at that gate area, and its thermal part is above
gamma = 1 as well.

Fix: L = 0.3 um. At 1440 um per side (15 mS at 0.77 mA) the same testbench read
1.29 nV/rtHz, flat within 3% over the band (gamma near 1.5), and the pair's share in the
noise testbench fell to 0.54 units per device. That pair compressed under the blocker
(tia_pair_compression.md), and the 720 um pair that replaced it gives 0.75 units per device.
