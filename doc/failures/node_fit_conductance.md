# The first node fit lost the node's own conductance

The core's baseband node admittance was first fitted by Levy's linear method, in which the
model Y = G_a + s C_a - s C_n / (1 + s C_n R_n) is multiplied out by (1 + s C_n R_n). The
products weight the high end of the band, and the fit at tt returned G_a of -5e-15 S, although
the AC run shows 1.0 mS up to 5 MHz (the drain conductance of the NIC sinks and pair). That
is a quarter of the TIA's input conductance. A model run at tt with G_a set to zero gives
19.11 dB of gain at LO + 5 MHz against 18.14 dB with the fitted 1.01 mS.

Fix: the fit starts from the two ends of the band, where the admittance is
G_a + s (C_a - C_n) below the NIC's zero and G_a - 1/R_n + s C_a above it, and then minimises
the relative error directly. At tt it matches the AC run within 0.1% from 1 to 300 MHz, and it
fails when the error exceeds 5%.
