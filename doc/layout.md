# Layout of npath_core

The core (the mixer of cells/mixer.spice and the two NICs of cells/nic.spice) is drawn by
layout/npath_core.py with klayout.db and the kit's PCells of SG13_dev (nmos, pmos, rppd, cmim,
ntap1, ptap1). Every device and every wire is placed by explicit coordinates in that script.
The device sizes and unit counts are constants at its top, named as in cells/, so a change of
a unit count is one edit. `make layout` writes build/gds/npath_core.gds, and
`make layout-png` redraws doc/npath_core.png from it with layout/png.py.

![npath_core](npath_core.png)

## Floorplan

The core is 754 x 422 um (315,900 um^2 as signoff measures it, against 552,207 um^2 with
the single shunt capacitor of 16 units per node). The script draws the left half (NIC I,
switches S0 and S180, C_d of the I pair, C_cm of BBI_P and BBI_N, Cs of NIC I) and places it
twice, the second time mirrored about the centre line, so the I and Q paths are exact mirror
images. From the bottom up:

- Switch and sink rows (y 3 to 43 um). The four switches (180 um, 36 fingers each) sit in a
  2 x 2 block around the RF hub at the centre. Beside them, the sinks K1 and K2 of each NIC
  (1100 um, L = 2 um) are drawn as four parts of 275 um (55 fingers) each, two parts per row
  over four rows, with K1 and K2 swapped from row to row. KD (95 um) and the CM amplifier's
  DUMP device (80 um) sit in a column of their own at the outer edge.
- Channel (y 45 to 88 um). One horizontal Metal5 trunk per net: the baseband nodes, SG,
  DUMP, VBB, the NIC bias inputs, CS, the sources of the degenerated devices (SA, SD, ST2,
  ST1), S2, S1, VDD, and on top SZ from the outer edge to the feed lane and VSS from there
  to the centre. Devices reach the trunks through Metal4 verticals. A Metal5 rail at the
  bottom edge carries VSS to the nMOS sources and taps below the channel.
- NIC rows (y 90 to 129 um). From the outer edge: the row of 2 x 16.2 um rppd units with the
  Rz row above it, the tail T1 as four parts of 200 um (40 fingers) stacked in one column, the
  cross-coupled pair in two rows, and T2 like T1. The reference device TD and the CM
  amplifier (TA, AP, AN, AR) form one row above the pair.
- Capacitors (y 133 um to the top), four rows per half. C_d takes the two lower rows as four
  columns of 68.8 um units at 70.8 um pitch, two on each side of a 64 um feed lane at
  x 189 um. C_cm is the third row, two 73.5 um units of BBI_P left of the lane and two of
  BBI_N right of it. Cs is the top row, five 71 um units across the whole half.

Every capacitor reaches its trunk on a TopMetal1 feed (6 um wide) that runs straight down
over the NIC rows and lands on the trunk with TopVia1. A feed from a top plate starts on the
unit's own TopMetal1. A feed from a bottom plate starts on a Metal5 tab below the unit, which
carries the TopVia1 2.4 um clear of the MIM, and its TopMetal1 ends 2 um below the MIM.
The C_d feeds leave the bottom of their columns. The rows above C_d reach their trunks
through the lane, whose feeds are, from left to right, BBI_P (from C_cm), SZ and S1 (from the
middle Cs unit) and BBI_N (from C_cm), with the C_cm bottom plates' VSS on a 4 um Metal5
strip at its centre. The C_cm bottom plates share one Metal5 sheet per side, joined by a
bridge over the lane, and the Cs bottom plates share one sheet (SZ).

The core holds 169,363 um^2 of MIM (per half, eight C_d units, four C_cm units and five Cs
units), under the 174,800 um^2 of the kit's rule MIM.gR.

Every MOS device has the same wiring: the fingers reach Metal2 and Metal3 over half of the
channel only (drains in the lower half, sources in the upper), the drains and sources form two
Metal3 bands over the device, the gates are joined by a poly, Metal1, Metal2 and Metal3 strip
below it, and the well or substrate tap above it is tied to the source band. The tails, TD
and TA have their wells on VDD and their sources on rppd units, so their taps get a Metal4
vertical of their own to VDD. The switches' taps go to VSS.

Devices stacked in rows share their verticals. Within each column every net has its own
offset on a common grid (8 um for the sinks, 6 um for the tails, 4.5 um for KD and DUMP), so
a vertical from an upper row runs straight over the rows below it and meets only verticals of
its own net. The rows below the channel are drawn after those above it and skip every grid
point where a vertical from above already runs. The script refuses Metal4 lines of different
nets closer than 0.3 um, and two lines of one net that overlap without lying on top of each
other.

## Ports

Every port is labelled on its pin layer in the top cell.

| Port | Layer | Where |
| --- | --- | --- |
| RF | Metal4 | hub at the centre, x 377, y 11 |
| LO0, LO180 | Metal3 | gate strips of the left switches, x 351 |
| LO90, LO270 | Metal3 | gate strips of the right switches, x 402 |
| BBI_P, BBQ_P | Metal5 | trunk at y 49 to 52, left and right ends |
| BBI_N, BBQ_N | Metal5 | trunk at y 45 to 48, left and right ends |
| IB_NIC_I, IB_NIC_Q | Metal5 | trunk at y 59.6 to 60.8, left and right ends |
| VBB | Metal5 | trunk at y 57.4 to 58.6 |
| VDD | Metal5 | trunk at y 81 to 84 |
| VSS | Metal5 | rail at y 0.5 to 2.5 (also the trunk at y 85 to 88, from x 187 to 567) |

## Matching

- Cross-coupled pair. XM1 and XM2 are each drawn as four parts of 300 um (60 fingers) in
  common centroid, ABBA over BAAB. Every part has its own n-well tied to its own source
  (S1 or S2, as the schematic's bulk), and each row ends in a two-finger dummy whose gate,
  drain, source and well are at VDD. The dummies keep 4.2 um from the parts instead of the
  3.0 um between parts, because the ntap1 PCell draws nBuLay under each tap
  (doc/failures/tap_nbulay.md). Four Metal4 verticals per column (S1, S2, P, N) serve both
  rows, so every part sees the same wiring.
- Tails. T1 and T2 are four parts each, stacked in two identical columns on either side of
  the pair.
- Sinks. Each row holds one part of K1 and one of K2, in the order K1 K2, K2 K1, K1 K2, K2 K1,
  so both devices have the same mean position and the same neighbours.
- Source resistors. One row of 30 identical rppd units (2 x 16.2 um) at 3 um pitch per NIC,
  in the order dummy, RT1 (10), RA1 and RA2, RD1 to RD4, RN1 and RN2, RT2 (10), dummy. RT1 and RT2
  are each ten units in parallel, symmetric about the middle of the row. Series units (RD)
  turn at alternate ends. The two dummies have both ends at VDD, and LVS drops them.
- Rz. Ten identical rppd units of 2 x 1.6 um at 3 um pitch. The eight inner units are in
  parallel between SZ and S2, and the two end units are dummies shorted to SZ, which LVS
  drops.
- C_d. Eight identical 68.8 um units per pair in four columns, in the row pattern ABBA over
  both rows. Every column holds one kind: A has its top plate on P and its bottom plate on N,
  B the reverse. Both kinds have their centroid on the lane's centre line, and each node
  carries four bottom plates, whose capacitance to the substrate loads P and N alike. The
  top plates of a column are joined on TopMetal1 and its bottom plates on one Metal5 sheet.
  Each column has two feeds side by side at its middle, one per plate, and the two right
  columns mirror the two left ones, so each node gets two top-plate and two bottom-plate
  feeds of one shape, landing on its trunk.
- C_cm and Cs. Rows of identical cmim units, 73.5 um and 71 um. The BBI_P and BBI_N units of
  C_cm mirror each other about the lane, and so do their feeds.
- Switches. The 2 x 2 block is symmetric about the hub in both axes. Each drain band joins
  the hub the same way, and every LO line is the same Metal3 strip, 6 um from its label to
  its switch.

## RF budget

The RF node holds the tightest row (S11 at ss_hot). The drawn RF net was kept within 150 fF
of what the schematic carried (15 fF of Cw_rf plus the switch junctions). The figures after
the split are from the extracted layout of the signoff run of signoff/npath_core.toml on
commit 2a1b054, those before from `make extracted` on commit b4ed8c7 (the 16-unit shunt
capacitor), which gave the same figures as the run on 139c97f.

| Part of the RF net | Schematic | Before the split | After the split |
| --- | --- | --- | --- |
| Wiring to the baseband nodes | | 89.9 fF (22.4 to 22.5 fF to each) | 89.9 fF (22.4 to 22.5 fF to each) |
| Wiring to the LO lines | | 19.2 fF (4.8 fF to each) | 19.2 fF (4.8 fF to each) |
| Wiring to VSS | | 3.7 fF | 3.7 fF |
| Wiring, total | 15 fF (Cw_rf) | 112.7 fF | 112.7 fF |
| Switch junctions on RF | | 34.2 um^2, 193.7 um per switch | unchanged |

The split left the switch block, the hub and the trunks as they were, and the RF net's
wiring is unchanged. The whole core's wiring capacitance (signoff's figure
npath_core.wiring_fF) is 10,818 fF, against 10,739 fF before the split. Counted per net, the
largest totals are on SG (about 1.66 pF per NIC, mostly the gate strips of the eight sink
parts), the baseband nodes (below) and S1 and S2 (0.47 to 0.58 pF each, against 38 pF of Cs).

| Node | Before the split | After the split |
| --- | --- | --- |
| BBI_P, BBQ_P | 1,269 fF | 1,339 fF |
| BBI_N, BBQ_N | 1,331 fF | 1,400 fF |

Each node gains about 70 fF, mostly from P to N (353 fF against 272 fF before). The C_d
columns of the two kinds face each other at 0.8 um on Metal5, and the two feeds of each
column run 3 um apart. That capacitance adds to C_d and loads both nodes alike.

The difference between P and N comes mostly from the NIC rows, which the split left as they
were (SG takes 200 fF from P and 278 fF from N). To VSS, P carries 443 fF and N 419 fF. A
trial extraction with the pattern BAAB gave 433 fF and 429 fF, so about 10 fF of the
difference follows the outer C_d columns, whose top plates have an open edge, and the rest
comes from the channel and the NIC rows. We keep ABBA, which gives the outer top plates to
P, the node with the smaller total.

## Extracted netlist

Magic extracts one device per gate finger, 2,778 MOS devices in all (912 with the previous
sizes, on which rx_1g already could not finish in its 20 minutes). `make extracted` runs
`signoff extract layout/extract.toml npath_core` and tools/merge_fingers.py, which merges
fingers that share their nets and width into multi-finger devices (31 MOS devices) and keeps
every coupling capacitor. Both configurations simulate build/extracted/npath_core_merged.spice
as the core's `extracted` netlist, which signoff matches against the schematic in the same
run. Without the GDS the match fails, and so does every bench that instantiates the core.

## Sign-off of the core

`signoff run -j 2 signoff/npath_core.toml` on commit 2a1b054 ended in SIGNOFF PASS.

| Check | Result |
| --- | --- |
| lvs | pass, 112 devices and 14 ports (Magic and netgen, parallel devices and series resistors merged, dummies dropped) |
| pex | pass, npath_core.wiring_fF = 10,818 fF |
| drc | pass, MIM.gR included (169,363 um^2 of MIM) |
| spec | pass, kick decay with the clock held (core_kick) 55.8 dB at tt, 47.6 dB at ss_hot, 66.2 dB at ff_cold, minimum 20 dB |
| faults | pass, pair_pattern_typo is caught by lvs |

The kick row uses benches/core_kick.sp, which holds lo_gen, tia and bias as schematics around
the extracted core.

The planted fault tests/faults/pair_pattern_typo.patch writes the pair's second row as BABB,
which draws three parts of XM1 and five of XM2.

## Receiver on the extracted core

The split was measured on the whole receiver with the extracted core before and after it,
with the same testbenches. Before is the sign-off run of 33c437d (16-unit shunt capacitor per
node), after is the whole run of f4613e5 (C_d and C_cm), both rx_1g with the default
truncation tolerance:

| Figure | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| S11 before / after (dB) | -10.74 / -10.24 | -8.71 / -8.47 | -10.50 / -10.18 | -10.06 / -9.72 |
| Gain before / after (dB) | 18.61 / 18.49 | 15.92 / 15.85 | 17.35 / 17.27 | 20.21 / 20.13 |
| Rejection before / after (dB) | 23.16 / 23.17 | 24.70 / 24.77 | 24.40 / 24.46 | 21.51 / 21.59 |

The split costs 0.24 dB of S11 at ss_hot, the tightest corner, which keeps 0.47 dB of margin,
and 0.3 to 0.5 dB at the other corners. Gain falls by less than 0.12 dB and rejection moves by
less than 0.08 dB. The trial on the schematic core had given 0.23 dB at ss_hot
(doc/design_notes.md).
