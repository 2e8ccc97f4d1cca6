# desense read a 5.9 dB gain drop that was not there

The first desense run at tt printed gain_drop_db = 5.86. The wanted tone at the I output was
26.05 mV with the blocker and 25.87 mV without it, so the receiver itself had not compressed.
The post script fitted the wanted tone with a quadratic drift term but left the 40 MHz blocker
out of the fit. The blocker sat 8 dB above the wanted tone at the output, and its projection
on the drift terms leaked into the 5 MHz estimate.

Fix: every tone of a record is fitted together (`--offsets 5e6,40e6`), and the desense test
now holds a blocker 32 dB above the wanted tone. The same tt records give a drop of -0.06 dB
(the gain rises slightly), and a baseband-only scratch testbench (NIC, TIA and shunt
capacitors with 40 MHz currents injected at the nodes) loses 0.23 dB at 53 mV of differential
blocker, about the 61 mV that the receiver sees at its I nodes.

Because the drop can be slightly negative, desense lists gain_drop_db in as_printed.
