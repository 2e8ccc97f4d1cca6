# bias_startup stopped at tt once the core's wire loads left the probed receiver

When the core was drawn, its estimated route loads (Cw_rf and the four Cw_bb loads) left
cells/npath_rx.spice, and they were also taken out of benches/rx_probed.spice. In the next
whole sign-off run, bias_startup at tt stopped 4.36 us into the supply ramp with "Timestep
too small", trouble with node rfin, and the planted VOCM fault could then catch nothing,
because its row failed without the fault too.

The probed receiver is wired from the schematic mixer and NIC parts, not from the drawn core,
so nothing stood in for the routes there and the RF node was left with only the switch
junctions and C_ac. Fix: rx_probed keeps the core's estimated loads, and
tests/test_netlists.py checks that it carries exactly those five on top of the product's.
bias_startup at tt then read 0 us again, with the same final values as before
(`signoff sim signoff/npath_rx.toml bias_startup --corner tt`).
