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

## Again with the CM amplifier without a fixed share

The loops run at ff_cold of the NIC with the 160 uA CM tail and no fixed share (commit
360a040, schematic) stopped in its post script because state 0 held LO180 high instead of
LO0. The holding latch (Q) came out flipped, and I followed it. Nothing in lo_gen or in
the testbench had changed. The run without --schematic did the same. The records of both runs are
complete, and read without the state check they give 65.2 degrees for the NIC CM loop (loop
gain 7.46 at 1 kHz), 82.4 for the TIA differential loop, 74.4 for the TIA CM loop and 74.7
for the VOCM buffer.

A scratch copy of the deck with `optran 0 0 0 5n 2u 0` held all four states at ff_cold and
gave the same margins (schematic). It was not run at the other corners, and the testbench was
left as it is. The held states still come from a race that any change in the blocks around
the divider can move, and a divider with a defined start remains the lasting cure.
