# The loops testbench found no operating point at ff MOS, wcs, 1.32 V and -40 C

`make crossed-corners` on commit 1420792 failed at ff_cold_high_wcs in loops alone. Every
operating point there is a 2 us transient from the divider's nodesets (failures/loops_held_state.md),
and with the split shunt capacitors that transient stopped with "timestep too small" at the
RF port's node at the 10 ns step. The fallback gmin and source stepping failed too, so no AC
run had an operating point, and the 30-minute limit ran out. The testbench retried another
step only when a divider state came out wrong, not when the transient failed.

A scratch deck with only the first operating point (run folder of that run, ngspice by hand)
got through with a 1 or 2 ns step, and stopped again with 10 and 50 ns.

Fix: tools/make_loops_deck.py starts with four states counted as lost, so a failed transient
leaves them lost and the next step is tried, and 2 ns follows 10, 5 and 20 ns. The first
step is unchanged, so the locked corners run exactly as before.

With that testbench (commit b398897) the 10 ns step still failed at ff_cold_high_wcs, the
5 ns step held all four states, and every AC run finished, in 566 s. signoff still gave no
value, because ngspice's log keeps the error of the failed first step, which signoff counts
as a failed run. The loops post script read 82.8, 75.8, 63.4 and 82.5 degrees (TIA
differential, TIA common mode, NIC common mode, VOCM) from the records of that run, and the
crossing stays in signoff/pending until the testbench runs it without a failed analysis.
