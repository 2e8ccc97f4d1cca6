# TIA outputs at 4 mV with the CMFB output taken from the reference side

The first gain-stage draft took CMC from the reference side diode of the CMFB amplifier, on
the reasoning that a rising output CM had to strengthen the load sink. The output NMOS
inverts, so a higher Miller node lowers the output, and the loop was positive. The operating
point latched with the sink off, the gain stage outputs at 0.72 V and both TIA outputs at
4 mV (scratch testbench at tt, during design, not committed).

Fix: CMC stays the sense side diode, as in the first TIA. A rising output CM lowers CMC,
which weakens the sink, raises K and the gain stage outputs, and raises the Miller nodes.
