# TIA CM loop broken at CMC read -180 degrees at low frequency

Breaking the CM loop between the CMFB amplifier and CMC left a second, positive CM path
closed: the output CM moves the input CM through R_F where the node CM is held only weakly,
and the input CM moves the tail current through the tail's output resistance.

Fix: the input tail was lengthened from 0.5 to 2 um, and the loops testbench breaks the TIA
loops at the OTA outputs instead, ahead of R_F, C_F, the CMFB sense and the ADC load. With
equal signs on the two probes that break opens every CM path at once, and with opposite signs
it gives the differential loop.
