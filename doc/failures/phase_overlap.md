# Adjacent LO phases overlapping

The crossing of adjacent phases moved from 0.7 V to 0.07 V when two widths of the phase gate
changed slightly (first inverter PMOS 6 to 4 um, NAND PMOS 2 to 3 um). The phase chain was
skewed so that each phase falls before its neighbour rises. The crossing is 0.34 V at tt and
0.41 V at ff_cold, about 90 mV below where the next switch starts to conduct.
