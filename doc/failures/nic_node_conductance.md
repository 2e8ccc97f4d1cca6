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

Fix: one rppd unit (2.1 kOhm, the tail resistor's unit) across P and N gives back 0.94 mS
per node for the differential signal and carries no DC current, so the CM loop does not see
it. The same run then read S11 = -9.25 dB, gain 15.53 dB and rejection 24.59 dB at ss_hot.
Its noise adds about as much as a 0.94 mS shunt conductance on each node.
