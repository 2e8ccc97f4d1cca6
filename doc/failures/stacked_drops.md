# Metal4 drops of one net landed half over each other

With the sinks and tails split over four rows, the first draw had 32 V4.a, 48 V4.b and two
M4.b errors at the N, P and SG trunks (signoff run of signoff/npath_core.toml on the working
tree). A drop from a sink row below the channel and a drop from the CM devices above it
reached the same trunk 0.1 um apart, so their Via4 arrays merged into vias of 0.25 to
0.28 um. The script's Metal4 check only looked for drops of different nets.

Fix: the check also refuses two drops of one net that overlap without lying exactly on top of
each other, and the rows below the channel are drawn last, with their grid skipping every
point where a drop from above already runs.
