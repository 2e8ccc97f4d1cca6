# S11 and image rejection of rx_1g moved with the step control

Looser step control was tried on rx_1g at tt to save time. Ten times the default charge
tolerance (chgtol = 1e-13) moved S11 from -11.874 to -11.809 dB, and 3e-14 still moved it by
0.049 dB. A 20 ps step limit moved the image rejection from 51.9 to 42.5 dB and S11 by 0.04 dB,
and abstol = 1e-10 with vntol = 1e-5 moved the image rejection by 0.96 dB.

The -40 dBm tones draw currents far below the truncation-error tolerance, so only the 10 ps
step limit holds the accuracy of the RF node, where 0.05 dB of S11 is a few microvolts. The
image rejection compares an image 52 dB below the wanted tone, so it shows any change of the
step sequence.

Fix: rx_1g and rx_300m keep the kit defaults and the 10 ps (30 ps at 0.3 GHz) step limit.
Only desense and nic_running, which read baseband outputs at millivolt level, take
chgtol = 1e-13.
