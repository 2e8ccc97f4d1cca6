# rx_1g did not finish on Magic's finger-by-finger netlist

Magic extracts one MOS device per gate finger, so the drawn core came out with 912 devices
where the schematic has 32. rx_1g at tt on that netlist was stopped by its 20-minute limit
after 18.6 CPU-min, with the transient unfinished.

Fix: tools/merge_fingers.py merges the fingers that share gate, bulk, drain and source nets and
width into one multi-finger device (ng, total width, summed junction areas and perimeters)
and keeps every coupling capacitor. `make extracted` writes it, and both configurations
simulate it as the core's `extracted` netlist, which signoff matches against the schematic.
The core then has 33 MOS devices, and rx_1g at tt runs in about the schematic's time.
