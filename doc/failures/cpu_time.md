# rx_1g took 19.5 CPU-min at tt

With reltol = 1e-4, a 10 ps step limit and 500 ns of transient, rx_1g took 19.5 CPU-min at
tt, against 6 min in the plan. Nearly all of it is PSP evaluation at the 140,000 time points
that the LO edges force.

Fix: reltol = 1e-3 halves the time points and moves gain, rejection and S11 by less than
0.03 dB (same tt netlist, 1e-4 against 1e-3), and the settling time came down from 300 to
150 ns (see settling_leak.md).
