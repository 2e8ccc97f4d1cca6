# TIA output common mode 30 to 53 mV high

The first-stage loads took half their current from a fixed mirror and half from the CMFB
diode, through mirrors of different width and V_DS. The CM loop gain is only about 30 dB
because R_F loads the output CM at DC, so it could not absorb the imbalance, and the output
CM read 0.579 V at tt and 0.603 V at ss_cold.

Fix: all of the load current comes from CMC, in fingers of the CMFB diode's own width. The
output CM is now 0.544 to 0.551 V at the four corners (block testbench with an ideal 20 uA
reference).
