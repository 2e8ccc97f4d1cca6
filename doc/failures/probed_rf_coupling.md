# The probed receiver lost its input coupling

The model's block runs needed C_ac and its bottom-plate load on their own, so they were moved
from npath_rx_nodes into a subcircuit rf_coupling, first defined inside cells/npath_rx.spice.
benches/rx_probed.spice was changed to use it as well, but loops and bias_startup include only
rx_probed.spice, not cells/npath_rx.spice. In the first whole run with the model (.ci/run on
commit a86d983) both testbenches stopped at every corner with "unknown subckt rf_coupling", so
the four phase-margin rows and both start-up rows gave no value, and the planted VOCM fault
could catch nothing.

Fix: rf_coupling has its own file, cells/rf_coupling.spice, which cells/npath_rx.spice,
benches/bias_startup.sp and the loops testbench (tools/make_loops_deck.py) include. The next
whole run (commit fa040e6) measured every row again.
