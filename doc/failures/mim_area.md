# The core's MIM area is over the kit's recommended chip total

The kit's DRC deck reports MIM.gR on the drawn core: 396,154 um^2 of MIM (64 C_sh units of
73.5 um and 10 Cs units of 71 um) against a recommended 174,800 um^2 for a whole chip. The
rule is a recommendation, and the area follows from the architecture's 130 pF of C_sh per
baseband node.

Fix: cells/mixer.spice splits the shunt capacitor into a differential C_d of eight 68.8 um
units per pair and a common-mode C_cm of two 73.5 um units per node, which keeps 130 pF for
the differential mode. The core now holds 169,363 um^2 of MIM, DRC passes MIM.gR, and the row
is gone from signoff/pending (signoff run of signoff/npath_core.toml on commit 2a1b054).
