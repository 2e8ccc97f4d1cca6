# The model's TIA block runs started with the bias reference off

The first TIA block runs fitted a TIA whose input pair sat at 1.17 V. The second TIA, which
only loads VOCM as in the receiver, had its inputs tied to the VBB net itself. Its feedback
resistors then fed about 280 uA from VOCM into VBB, which is a weak bias output, and the
operating point settled with VBB at 1.165 V and VOCM at 1.01 V.

Fix: every block deck holds the nodes that stand in for the receiver's baseband nodes with a
voltage-controlled source that copies VBB, so the bias output carries no load current, and
each deck writes VBB at its operating point. meas.model fails a block run whose VBB lies
outside 0.18 to 0.22 V.
