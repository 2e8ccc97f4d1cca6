# Feeds in the capacitor lane coupled to one baseband node each

The first draw of the split shunt capacitors had a 40 um feed lane. The C_cm feeds of BBI_P
and BBI_N ran at its edges, and the SZ and S1 feeds of the Cs row ran 2 um from them, on
TopMetal1 over about 260 um. The extracted netlist (`make extracted` on the working tree)
gave 22.4 fF from BBI_P to SZ against 5.9 fF from BBI_N, and 79.8 fF from BBI_N to S1
against 54.0 fF with the 16-unit capacitor. S1 is the source of the pair half whose gate is
on N, so the extra load fell on one node only.

Fix: the lane is 64 um wide, with SZ and S1 at its centre and the baseband feeds 14 um from
them. BBI_P now carries 7.5 fF to SZ and BBI_N 5.9 fF, and BBI_N carries 64.9 fF to S1
(signoff run of signoff/npath_core.toml on commit 2a1b054).
