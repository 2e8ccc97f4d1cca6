# Bias currents off by corner and supply

Without cascodes, the 8x device of the constant-gm core sat 0.35 V higher in drain voltage
than the unit device, and DIBL added 10 to 16 mV of error to the 68 mV across the resistor.
A cascode diode stacked on the unit device now sets the drain cascode of the 8x device.

A purely constant-gm current still varied from 0.67 to 1.22 of its tt value over the corners,
which does not fit the 25% window. Half of each output current now comes from a V_GS/R loop,
which is high where the constant-gm current is low (ss_cold). The consumers therefore keep
only about half of the 1/(R C) tracking that the plan asked for.

The VOCM buffer first had a PMOS output device that its PMOS-input first stage could not turn
off, and VOCM wandered from 0.28 to 0.99 V. It now has an NMOS common-source output with a
PMOS current-source load.
