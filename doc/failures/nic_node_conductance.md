# S11 at ss_hot fell to -8.14 dB with the quieter NIC

With the quieter NIC and 180 um switches, rx_1g at ss_hot (schematic, in a scratch copy whose
bias divider was scaled so that VBB sat at 0.238 V, not committed) read S11 = -8.14 dB
against -9.19 dB for the same bench on the first receiver's schematic. The gain rose from
15.94 to 16.48 dB and the rejection from 24.59 to 25.53 dB, so the baseband nodes had become
more resistive.

The old sinks (400 um, L = 0.5 um) loaded each node with 1.20 mS of output conductance at
ss_hot, the new long-channel sinks with 0.46 mS, and the wider pair with 0.11 mS less. The
node's real part rose by about 8%, which moved the translated input impedance away from
50 Ohm. The wider switches add only about 0.05 pF at the RF node.

Fix: rppd units of the tail resistor (2.1 kOhm) across P and N give back conductance for the
differential signal and carry no DC current, so the CM loop does not see them. Their noise
and the lower node gain cost noise figure, so the two were traded in the same runs:

| Across P and N | S11 at ss_hot (dB) | Gain at ss_hot (dB) | NIC share at tt (units) | nf_db at tt (dB) |
| --- | --- | --- | --- | --- |
| nothing | -8.14 | 16.48 | 5.24 | 19.47 |
| two units in series, 0.47 mS per node | -8.72 | 15.99 | 5.49 | 20.09 |
| one unit, 0.94 mS per node | -9.25 | 15.53 | 5.74 | 20.67 |

We keep two units in series, which leaves 0.72 dB of S11 margin at ss_hot for the shunt
capacitor split and the drawn core. The noise figures are from the noise testbench at tt in
the same kind of scratch copy (VBB 0.217 V), with today's TIA, whose share is 93%.
