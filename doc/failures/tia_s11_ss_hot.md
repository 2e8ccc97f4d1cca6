# S11 of -8.30 dB at ss_hot with the TIA's f_u at 25 MHz

The first gain-stage TIA was sized for an open-loop f_u of 29 MHz at tt, close to the first
TIA's 27 MHz. The gain stage's g_m falls more from tt to ss_hot than the first TIA's
degenerated pair did, so at ss_hot f_u fell to 18.6 MHz against 20.9 MHz. The TIA's input
impedance at LO + 5 MHz rose with it, and rx_1g at ss_hot (working tree, extracted core)
read an S11 of -8.30 dB against -9.11 dB for the first TIA and the -8 dB row.

Fix: R_m from 1.87 to 1.23 kOhm, so f_u is 33 MHz at tt and 22 MHz at ss_hot (scratch
open-loop testbench into 21 pF). model_linearity at ss_hot moved S11 from -8.47 to -9.11 dB
on the 720 um pair.
