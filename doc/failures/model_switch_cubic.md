# The model diverged under a large blocker after the split

`make datasheet-curves` on commit 1420792 stopped at its 388th model run with non-finite
phasors. The run belongs to the search for the blocker power that desensitizes the wanted
tone by 1 dB, which raises the blocker in 3 dB steps up to +6 dBm. The switch's third-order
term is fitted within 0.1 V across the switch (sw_c3 = -3.9 /V^2 at tt), and the model
applied it at any voltage. Past 1 / sqrt(3 |sw_c3|), about 0.29 V, it turned the switch's
conductance negative. With the single 130 pF shunt capacitor per node the common mode of the
nodes stayed small enough, but C_cm alone (16 pF) lets the blocker's common-mode part swing
the nodes further, and the run ran away.

Fix: the model holds the cubic term at that voltage, so the switch current compresses instead
of turning back. The figures of model_linearity at tt did not move (iip3 15.411 dBm, gain drop
0.352 dB, `signoff sim signoff/npath_rx.toml model_linearity --corner tt` on the fixed model
against the whole run of fdd101d), because the sign-off sweeps stay below the knee.
