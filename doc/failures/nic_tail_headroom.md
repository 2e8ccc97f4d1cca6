# Degenerated NIC tails in triode at ss

The first quieter NIC degenerated each 0.8 mA tail (160 um, L = 0.5 um) with 250 Ohm of rppd,
a 0.2 V drop at tt. In a scratch operating point of the NIC with the TIAs and bias_ref (VBB
set to 0.5 V_DSAT of a sink plus 0.145 V, not committed), the tails had no saturation margin
at 1.08 V: V_SD 0.171 V against a V_DSAT (PSP vdss) of 0.195 V at ss_cold, and 0.245 V against
0.279 V at ss_hot. At ss_cold the wider pair still needs 0.51 V of V_SG, so the tail and its
resistor share only about 0.34 V. At ss_hot the wcs resistors raise the drop, and the tail's
own V_DSAT rises with temperature.

Fix: the tails became 800 um wide (V_DSAT 0.12 V at ss_cold, 0.18 V at ss_hot) and the unit
resistor was shortened to 2.125 kOhm, so each tail drops about 0.17 V over ten units. The
same scratch operating point then gave at least 43 mV of tail margin at every locked and
crossed corner, the least at ss MOS with bcs passives, 1.08 V and -40 C. The tail's resistor
noise rose from 0.28 to 0.45 units per side at tt on the noise testbench (schematic).
