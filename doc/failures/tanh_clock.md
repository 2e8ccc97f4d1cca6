# A tanh clock moved the image rejection and broke the kick's residue

Every corner of the bench's pulse clock is a breakpoint, and ngspice restarts the integration
at first order with a tenth of the step after each one, eight times per LO period. A square
wave with tanh edges from a B source, 24 ps from 10% to 90% like the pulse's 30 ps ramps and
centred on the same instants, sets no breakpoints. On the old core at tt it cut rx_1g's
iterations by 11% and moved gain, rejection and S11 by at most 0.015 dB against a run at a
5 ps step limit. The whole run of commit 2898ea7, which used it in every LO-running
testbench, then gave at ff_cold:

| Figure at ff_cold | Pulse clock (run of f4613e5) | tanh clock (run of 2898ea7) |
| --- | --- | --- |
| rx_1g image rejection (dB) | 58.4 | 32.2 |
| rx_1g gain (dB) | 20.13 | 20.38 |
| rx_1g S11 (dB) | -9.72 | -10.20 |
| nic_running decay (dB) | 54.0 | 24.2 |

Two causes. The clock buffer's input inverter (XPCI, XNCI) is trimmed for 50% CK duty with
linear edges, and at 1.32 V its threshold lies away from mid-supply, where the tanh edge has
another slope, so the duty and the I/Q quadrature moved. And without breakpoints the time
grid is no longer the same in every LO period, so the numerical error of the steady state no
longer repeats and the kick bench's periodic residue keeps a floor that reads as slow decay.

Fix: the pulse clock stays in every testbench. The image rejection's sensitivity to the
shape of the clock edge at ff_cold is a property of the clock buffer, which the drawn lo_gen
should revisit.
