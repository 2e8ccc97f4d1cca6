# Divider latches at their metastable point in the operating point

With the clock held, the operating point put both latches of the divider at their midpoint
(I = IB = 0.63 V, Q = QB = 0.58 V) with no LO phase high, although nodesets asked for a held
state. Gmin stepping and source stepping discard the nodesets, and so does the transient
fallback that ngspice starts after them.

Fix: transient testbenches set `.ic` on I, IB, Q and QB, which holds them during the initial
operating point. The loops testbench has no transient, so it computes every operating point
by ngspice's own transient method (`optran 0 0 0 10n 2u 0`), which starts from the nodesets
and keeps them. The loops post script fails unless exactly one LO phase is high in each of
the four held states.
