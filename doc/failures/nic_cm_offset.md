# NIC common mode sat 50 mV above VBB

The first NIC held its nodes at 0.255 V instead of 0.20 V at tt. The sinks ran at
V_DS = 0.2 V while their diode sat at 0.4 V, so the 20:1 mirror delivered about 8% less
than its ratio, and the CM amplifier (40 uA tail, strong inversion) had too little
transconductance to make up the difference. Its loop gain through the sinks and R_F is only
a few times at DC, because R_F to the TIA output is the only DC load on the node.

Fix: sinks widened to 400 um so they stay saturated at 0.2 V, the CM amplifier pair made wide
for weak inversion (80 uA tail), and the fixed share of the diode current set so that the
amplifier sits near balance at tt. The nodes now sit at 0.199 to 0.216 V over the four corners
(schematic, operating point with R_F to an ideal 0.55 V in a scratch testbench).
