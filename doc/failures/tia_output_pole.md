# TIA output pole too low for the differential margin

With about 100 Ohm in series with the Miller capacitor, the output pole sat at 46 to 60 MHz,
because C_F in series with the baseband node puts about 25 pF on each output. The ff_cold
differential margin was 58.8 degrees against a 55 degree limit with an ideal node model.

Fix: a 1.6 kOhm rppd in series with the Miller capacitor places a left-half-plane zero near
the output pole. The margins became 63 to 71 degrees in the block testbench, without the 30%
more output current that a 70 MHz pole would have needed.
