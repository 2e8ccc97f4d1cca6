# Divider state lost in the loops operating point at ff_cold

With the new VBB reference, the loops testbench at ff_cold stopped in its post script because
state 3 held LO90 high instead of LO270 (schematic, working tree of branch bias). The other
corners were unaffected. Nothing in the divider had changed.

The held state comes out of the 2 us transient that finds the operating point
(`optran 0 0 0 10n 2u 0`), and it is a race of the latches against the rest of the receiver.
Scratch runs of the same deck at ff_cold showed it. With the old bias block, state 3 was held
with a 10 ns step and lost with a 20 ns step. With the new one it was lost with 10 ns and held
with 5 ns.

The nodesets put I, IB, Q and QB at 1.2 V at every corner, 0.12 V under the supply at
ff_cold. Fix: tools/make_loops_deck.py writes the nodesets at {vdd}. With them all four states
hold at ff_cold, ss_hot and tt in the scratch runs, and the loops runs at the four corners
pass. The old bias block with these nodesets loses state 0 at ff_cold instead, so the start is
still found by a race, and a divider with a defined start is the lasting cure.

The race came back twice on the second receiver, with nothing changed in lo_gen or the
testbench. With the NIC CM amplifier without a fixed share (commit 360a040, schematic and
extracted core) state 0 held LO180 high at ff_cold, and with the TIA and VBB follower
changes of commit 3526299 state 3 held LO90 high there (schematic). A scratch copy of the
deck with a 5 ns step held all four states at ff_cold in both cases, with the same margins as
the records read without the state check.

tools/make_loops_deck.py now checks after the operating point that each state holds its
phase, and when one does not it finds the operating point again with a 5 ns step and then
with a 20 ns step. The post script still checks the phases, so a state that is lost after the
three tries fails the bench. A divider with a defined start remains the lasting cure.
