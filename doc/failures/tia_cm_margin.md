# TIA common-mode phase margin of 47.8 degrees at ss_cold

The CM loop of the gain-stage TIA runs from the CMFB amplifier through the load sink XK to
the loads' common node, and from there through R_m to the Miller nodes. At ss_cold the sink
saturates (K near 0.23 V), the loop gain at DC rises to 32 dB, and the sink's gate-drain
capacitance, multiplied by the gain from CMC to K, puts a pole near 12 MHz on CMC. loops at
ss_cold (working tree) read 47.8 degrees, and ff_cold 61.2 degrees.

Fix: the CMFB amplifier runs at 60 uA instead of 20 uA, with its pair and diodes three
times as wide, so CMC has a third of the impedance and the sink is 50 times a diode. A
scratch CM loop testbench (TIA, C_F, R_F and 130 pF nodes) moved from 54.0 to 71.5 degrees
at ss_cold and from 65.7 to 79.3 degrees at ff_cold.
