# Layout of npath_core

The core (the mixer of cells/mixer.spice and the two NICs of cells/nic.spice) is drawn by
layout/npath_core.py with klayout.db and the kit's PCells of SG13_dev (nmos, pmos, rppd, cmim,
ntap1, ptap1). Every device and every wire is placed by explicit coordinates in that script.
The device sizes and unit counts are constants at its top, named as in cells/, so a change of
a unit count is one edit. `make layout` writes build/gds/npath_core.gds, and
`make layout-png` redraws doc/npath_core.png from it with layout/png.py.

![npath_core](npath_core.png)

## Floorplan

The core is 754 x 683 um (512,394 um^2 as signoff measures it). The script draws the left half
(NIC I, switches S0 and S180, C_sh of BBI_P and BBI_N, Cs of NIC I) and places it twice, the
second time mirrored about the centre line, so the I and Q paths are exact mirror images.
From the bottom up:

- Switch row (y 3 to 19 um). The four switches sit in a 2 x 2 block around the RF hub at the
  centre. The sinks K1 and K2 of each NIC (400 um, 80 fingers each) sit beside it, with KD and
  the CM amplifier's DUMP device at the outer edge.
- Channel (y 22 to 54 um). One horizontal Metal5 trunk per net: the baseband nodes, VDD,
  VBB, the NIC bias inputs, the NIC's inner nets (S1, S2, SZ, SG, CS, DUMP) and VSS on top.
  Devices reach the trunks through Metal4 verticals. A Metal5 rail at the bottom edge carries
  VSS to the nMOS sources and taps of the switch row.
- NIC row (y 56 to 75 um). The Rz row, the bias and CM devices (TD, TF, TA, AP, AN, AR), the
  tail T1, the cross-coupled pair and the tail T2.
- Capacitors (y 80 um to the top). C_sh is an 8 x 8 array of 73.5 um cmim units at 75.5 um
  pitch, two columns per node in the order BBI_P, BBI_N, BBQ_N, BBQ_P. The bottom plates
  share one Metal5 sheet tied to VSS, and each node's top plates are joined on TopMetal1 and
  brought down to its trunk by two TopMetal1 feeds. Cs is a column of five 71 um units beside
  the array on each side, its bottom plates a separate Metal5 island (SZ) and its top plates
  brought to S1 on TopMetal1.

Every MOS device has the same wiring: the fingers reach Metal2 and Metal3 over half of the
channel only (drains in the lower half, sources in the upper), the drains and sources form two
Metal3 bands over the device, the gates are joined by a poly, Metal1, Metal2 and Metal3 strip
below it, and the well or substrate tap above it is tied to the source band, or for the
switches to VSS.

## Ports

Every port is labelled on its pin layer in the top cell.

| Port | Layer | Where |
| --- | --- | --- |
| RF | Metal4 | hub at the centre, x 377, y 11 |
| LO0, LO180 | Metal3 | gate strips of the left switches, x 353 |
| LO90, LO270 | Metal3 | gate strips of the right switches, x 400 |
| BBI_P, BBQ_P | Metal5 | trunk at y 26 to 29, left and right ends |
| BBI_N, BBQ_N | Metal5 | trunk at y 22 to 25, left and right ends |
| IB_NIC_I, IB_NIC_Q | Metal5 | trunk at y 36.6 to 37.8, left and right ends |
| VBB | Metal5 | trunk at y 34.4 to 35.6 |
| VDD | Metal5 | trunk at y 47 to 50 |
| VSS | Metal5 | rail at y 0.5 to 2.5 (also the trunk at y 51 to 54 and the C_sh sheet) |

## Matching

- Cross-coupled pair. XM1 and XM2 are each drawn as four parts of 100 um (20 fingers) in
  common centroid, ABBA over BAAB. Every part has its own n-well tied to its own source
  (S1 or S2, as the schematic's bulk), and each row ends in a two-finger dummy whose gate,
  drain, source and well are at VDD. Four Metal4 verticals per column (S1, S2, P, N) serve
  both rows, so every part sees the same wiring.
- Rz. Ten identical rppd units of 2 x 1.6 um at 3 um pitch. The eight inner units are in
  parallel between SZ and S2, and the two end units are dummies shorted to SZ, which LVS
  drops.
- Cs and C_sh. Arrays of identical cmim units, 71 um and 73.5 um.
- Switches. The 2 x 2 block is symmetric about the hub in both axes. Each drain band joins
  the hub the same way, and every LO line is the same Metal3 strip, 6 um from its label to
  its switch.

## RF budget

The RF node holds the tightest row (S11 at ss_hot). The drawn RF net was kept within 150 fF
of what the schematic carried (15 fF of Cw_rf plus the switch junctions). Figures are from the
extracted layout, `signoff extract layout/extract.toml npath_core` on commit b24edcb.

| Part of the RF net | Schematic | Extracted |
| --- | --- | --- |
| Wiring to the baseband nodes | | 80.0 fF (20.0 fF to each) |
| Wiring to the LO lines | | 17.1 fF (4.3 fF to each) |
| Wiring to VSS | | 3.3 fF |
| Wiring, total | 15 fF (Cw_rf) | 100.4 fF |
| Switch drain junctions | ad 30.4 um^2, pd 172 um per switch | the same |

The extracted wiring is 85 fF over the schematic's estimate. The whole core's wiring
capacitance (signoff's figure npath_core.wiring_fF) is 3,924 fF, most of it on the baseband
nodes, S1 and S2, where it adds to 130 pF and 38 pF. Cw_rf and the four baseband wire loads
have left cells/npath_rx.spice, because those routes are now drawn.

## Extracted netlist

Magic extracts one device per gate finger, 912 MOS devices in all, and rx_1g could not finish
in its 20 minutes on that netlist. `make extracted` runs `signoff extract layout/extract.toml
npath_core` and tools/merge_fingers.py, which merges fingers that share their nets and width
into multi-finger devices (33 MOS devices) and keeps every coupling capacitor. Both
configurations simulate build/extracted/npath_core_merged.spice as the core's `extracted`
netlist, which signoff matches against the schematic in the same run. Without the GDS the
match fails, and so does every bench that instantiates the core.

## Sign-off of the core

`signoff run signoff/npath_core.toml` on commit 604d590 ended in SIGNOFF OPEN:

| Check | Result |
| --- | --- |
| lvs | pass (Magic and netgen, parallel devices merged, dummies dropped) |
| pex | pass, npath_core.wiring_fF = 3,924 fF |
| drc | open: only MIM.gR (396,154 um^2 of MIM against the kit's recommended 174,800 um^2 per chip), listed in signoff/pending |
| spec | pass, kick decay with the clock held (core_kick) 45.3 dB at tt, 33.2 dB at ss_hot, 56.9 dB at ff_cold, minimum 20 dB |
| faults | pass, pair_pattern_typo is caught by lvs |

The kick row uses benches/core_kick.sp, which holds lo_gen, tia and bias as schematics around
the extracted core. The figures equal the schematic's nic_stopped figures to 0.1 dB.

The planted fault tests/faults/pair_pattern_typo.patch writes the pair's second row as BABB,
which draws three parts of XM1 and five of XM2.

## Receiver on the extracted core

`signoff sim signoff/npath_rx.toml BENCH --corner CORNER`, with the extracted core and the
other blocks as schematics, on commits whose layouts are the same: b24edcb (rx_1g and
rx_300m at tt and ss_hot), 518d34c (nic_running and desense at tt), 49ea9c9 (rx_1g and
desense at ff_cold), 2d4372a (noise, which needs that commit's noise grouping) and f4674ea
(nic_stopped):

| Bench, corner | Figure | Schematic | Extracted core |
| --- | --- | --- | --- |
| rx_1g, tt | gain (dB) | 18.26 | 18.29 |
| | rejection (dB) | 23.52 | 23.53 |
| | S11 (dB) | -11.87 | -11.81 |
| | image rejection (dB) | 51.9 | 47.4 |
| rx_1g, ss_hot | gain (dB) | 15.94 | 16.00 |
| | rejection (dB) | 24.59 | 24.52 |
| | S11 (dB) | -9.13 | -9.11 |
| | image rejection (dB) | 40.4 | 40.6 |
| rx_1g, ff_cold | gain (dB) | 19.82 | 19.84 |
| | rejection (dB) | 22.36 | 22.37 |
| | S11 (dB) | -12.72 | -12.54 |
| | image rejection (dB) | 38.6 | 49.3 |
| rx_300m, ss_hot | gain (dB) | 16.61 | 16.62 |
| | S11 (dB) | -11.70 | -11.67 |
| nic_stopped, tt | kick decay (dB) | 45.3 | 45.3 |
| | kick decay, 8 mismatch samples (dB) | 44.6 to 45.5 | 44.8 to 45.6 |
| | I output offset, mean +- 3 sigma (mV) | -74.7 to 78.5 | -46.9 to 51.3 |
| | Q output offset, mean +- 3 sigma (mV) | -74.2 to 78.4 | -45.9 to 69.9 |
| nic_running, tt | kick decay (dB) | 38.8 | 38.9 |
| desense, tt | gain drop (dB) | -0.06 | -0.00 |
| desense, ff_cold | gain drop (dB) | -0.04 | 0.01 |
| noise, tt | noise figure estimate (dB) | 20.2 | 20.18 |

The schematic figures are from the whole sign-off run of commit 845d162, with the estimated
wire loads. A run of rx_1g at tt with `--schematic` on commit 518d34c (schematic core, no RF
or baseband wire loads, since those have left cells/npath_rx.spice) gave gain 18.26 dB,
rejection 23.54 dB, S11 -11.96 dB and image rejection 53.8 dB. Against it the extracted
core's 100 fF of RF wiring moves S11 by 0.15 dB. Image rejection moves both ways between
schematic and extracted core (4.5 dB lower at tt, 10.7 dB higher at ff_cold) and stays at
least 22 dB above its limit. The cause was not traced.

ngspice reported these times (its rusage line, one thread, shared machine):

| Run | Time |
| --- | --- |
| rx_1g, tt | 530.7 s (8 min 47 s of CPU for the whole `signoff sim`, with the extraction) |
| rx_1g, tt, `--schematic` | 581.1 s |
| rx_1g, ss_hot | 394.5 s |
| rx_1g, ff_cold | 774.8 s |
| rx_300m, ss_hot | 232.1 s |
| rx_300m, ss_hot, `--schematic` | 275.4 s |
| nic_running, tt | 859.9 s |
| desense, tt | 1080.0 s |
| desense, ff_cold | 1637.6 s (24 min 25 s of CPU for the whole `signoff sim`) |

The two `--schematic` runs took no less time than the extracted ones on the same machine
(whose load from other work varied), so rx_1g and rx_300m show no time cost of the extracted
core.
desense at ff_cold took 15.2 min on the schematic in the sign-off run of commit 845d162 and
27.3 min on the extracted core here, on a machine busy with other runs and before desense
took its larger charge tolerance (doc/bench_speed.md). In the whole sign-off run of commit
34ccce9 (README) it took 11.4 min on the extracted core.
