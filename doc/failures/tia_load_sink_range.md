# TIA output common mode at 0.36 V with the load sink out of range

The gain stage's rppd loads meet at a common node K, and an NMOS sink from K to VSS, driven
by CMC, sets their common end. The Miller nodes sit at the output NMOS V_GS (0.41 to 0.50 V
over the corners) and the loads drop I R_L (0.3 V), so K is left with 0.06 to 0.23 V. With
the first sink (200 um at L = 0.13 um, from a 2 um by 1 um CMFB diode) the sink could not
pull K below 0.09 V at tt, and the output CM settled at 0.36 V against VOCM 0.55 V (operating
point of a scratch testbench at tt, during design, not committed). Halving the CMFB diode's
W/L then overshot, and the output CM read 0.79 V.

Fix: the CMFB diodes take L = 0.13 um like the sink, and the sink is 150 times the diode's
width, so it carries the 1.5 mA tail at the diode's balanced 10 uA (50 times since the CMFB
runs at three times its current, tia_cm_margin.md). The tail fell from 80 to
75 times the reference and the loads from 400 to 360 Ohm (5.4/g_m1), which leaves K at 0.09 V
at ss_hot and above 0.11 V elsewhere. The output CM is 0.542 (ss_hot) to 0.624 V (ss_cold)
against VOCM 0.551 to 0.568 V in the same scratch testbench. The ss_cold error comes from the
sink working in saturation there and near triode at tt, which the CMFB amplifier's low gain
does not absorb.
