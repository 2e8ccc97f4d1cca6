# TIA gain drop of 0.97 dB at ss_hot with a weak-inversion input pair

With 1440 um by 0.3 um per side at 0.77 mA the input pair ran at g_m/I_D near 19, close
to weak inversion. tia_pair (scratch copy of the model testbench) fitted a third-order
term of -44 per V^2 at tt and ss_hot, against -1.4 for the first TIA's degenerated pair.
model_linearity at ss_hot (working tree) then gave gain_drop_db = 0.969 against the 1 dB
row, with the -8 dBm blocker at LO + 40 MHz.

Fix: 720 um per side. g_m1 falls from 15 to 12.2 mS at tt and the third-order term to -20
(tt) and -22 per V^2 (ss_hot), and model_linearity at ss_hot reads 0.55 dB. A 35 Ohm
degeneration per side at 1440 um gave -16 and -25 per V^2 but cost more noise than the
narrower pair. The TIA's noise rose from 2.5 to 3.2 units of the source's at tt.
