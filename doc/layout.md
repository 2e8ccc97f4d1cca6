# Layout of npath_core

The core (the mixer of cells/mixer.spice and the two NICs of cells/nic.spice) is drawn by
layout/npath_core.py with klayout.db and the kit's PCells of SG13_dev (nmos, pmos, rppd, cmim,
ntap1, ptap1). Every device and every wire is placed by explicit coordinates in that script.
The device sizes and unit counts are constants at its top, named as in cells/, so a change of
a unit count is one edit. `make layout` writes build/gds/npath_core.gds, and
`make layout-png` redraws doc/npath_core.png from it with layout/png.py.

![npath_core](npath_core.png)

## Floorplan

The core is 754 x 736 um (552,207 um^2 as signoff measures it). The script draws the left half
(NIC I, switches S0 and S180, C_sh of BBI_P and BBI_N, Cs of NIC I) and places it twice, the
second time mirrored about the centre line, so the I and Q paths are exact mirror images.
From the bottom up:

- Switch and sink rows (y 3 to 43 um). The four switches (180 um, 36 fingers each) sit in a
  2 x 2 block around the RF hub at the centre. Beside them, the sinks K1 and K2 of each NIC
  (1100 um, L = 2 um) are drawn as four parts of 275 um (55 fingers) each, two parts per row
  over four rows, with K1 and K2 swapped from row to row. KD (95 um) and the CM amplifier's
  DUMP device (80 um) sit in a column of their own at the outer edge.
- Channel (y 45 to 88 um). One horizontal Metal5 trunk per net: the baseband nodes, SG,
  DUMP, VBB, the NIC bias inputs, CS, the sources of the degenerated devices (SA, SD, ST2,
  ST1), S2, S1, VDD and VSS on top. Devices reach the trunks through Metal4 verticals. A Metal5
  rail at the bottom edge carries VSS to the nMOS sources and taps below the channel.
- NIC rows (y 90 to 129 um). From the outer edge: the row of 2 x 16.2 um rppd units with the
  Rz row above it, the tail T1 as four parts of 200 um (40 fingers) stacked in one column, the
  cross-coupled pair in two rows, and T2 like T1. The reference device TD and the CM
  amplifier (TA, AP, AN, AR) form one row above the pair.
- Capacitors (y 133 um to the top). C_sh is an 8 x 8 array of 73.5 um cmim units at 75.5 um
  pitch, two columns per node in the order BBI_P, BBI_N, BBQ_N, BBQ_P. The bottom plates
  share one Metal5 sheet tied to VSS, and each node's top plates are joined on TopMetal1 and
  brought down to its trunk by two TopMetal1 feeds. Cs is a column of five 71 um units beside
  the array on each side, its bottom plates a separate Metal5 island (SZ) and its top plates
  brought to S1 on TopMetal1.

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
| VSS | Metal5 | rail at y 0.5 to 2.5 (also the trunk at y 85 to 88 and the C_sh sheet) |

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
- Cs and C_sh. Arrays of identical cmim units, 71 um and 73.5 um.
- Switches. The 2 x 2 block is symmetric about the hub in both axes. Each drain band joins
  the hub the same way, and every LO line is the same Metal3 strip, 6 um from its label to
  its switch.

## RF budget

The RF node holds the tightest row (S11 at ss_hot). The drawn RF net was kept within 150 fF
of what the schematic carried (15 fF of Cw_rf plus the switch junctions). Figures are from the
extracted layout of the signoff run of signoff/npath_core.toml on commit 139c97f.

| Part of the RF net | Schematic | Extracted |
| --- | --- | --- |
| Wiring to the baseband nodes | | 89.9 fF (22.4 to 22.5 fF to each) |
| Wiring to the LO lines | | 19.2 fF (4.8 fF to each) |
| Wiring to VSS | | 3.7 fF |
| Wiring, total | 15 fF (Cw_rf) | 112.7 fF |
| Switch junctions on RF | | 34.2 um^2, 193.7 um per switch |

The extracted RF wiring grew from 100.4 fF to 112.7 fF with the switches, from 160 um to
180 um, which is the same ratio, and stays within the budget. The whole core's wiring
capacitance (signoff's figure npath_core.wiring_fF) is 10,762 fF, against 3,924 fF for the
previous sizes. Counted per net, the largest totals are on SG (about 1.65 pF per NIC, mostly
the gate strips of the eight sink parts), the baseband nodes (1.27 to 1.33 pF each, against
130 pF) and S1 and S2 (0.49 to 0.57 pF each, against 38 pF of Cs).

## Extracted netlist

Magic extracts one device per gate finger, 2,786 MOS devices in all (912 with the previous
sizes, on which rx_1g already could not finish in its 20 minutes). `make extracted` runs `signoff extract layout/extract.toml
npath_core` and tools/merge_fingers.py, which merges fingers that share their nets and width
into multi-finger devices (31 MOS devices) and keeps every coupling capacitor. Both
configurations simulate build/extracted/npath_core_merged.spice as the core's `extracted`
netlist, which signoff matches against the schematic in the same run. Without the GDS the
match fails, and so does every bench that instantiates the core.

## Sign-off of the core

`signoff run signoff/npath_core.toml -j 3` on commit 139c97f ended in SIGNOFF OPEN, with one
node-load unit (RN) per NIC. The whole run of commit 62f7679, with the two units of
cells/nic.spice (RN1 and RN2), gave the same verdict, a wiring total of 10,805 fF and a kick
decay of 51.2, 42.3 and 62.0 dB at tt, ss_hot and ff_cold. The table is from 139c97f:

| Check | Result |
| --- | --- |
| lvs | pass (Magic and netgen, parallel devices and series resistors merged, dummies dropped) |
| pex | pass, npath_core.wiring_fF = 10,762 fF |
| drc | open: only MIM.gR (396,154 um^2 of MIM against the kit's recommended 174,800 um^2 per chip), listed in signoff/pending |
| spec | pass, kick decay with the clock held (core_kick) 50.0 dB at tt, 42.0 dB at ss_hot, 60.0 dB at ff_cold, minimum 20 dB |
| faults | pass, pair_pattern_typo is caught by lvs |

The kick row uses benches/core_kick.sp, which holds lo_gen, tia and bias as schematics around
the extracted core.

The planted fault tests/faults/pair_pattern_typo.patch writes the pair's second row as BABB,
which draws three parts of XM1 and five of XM2.

## Receiver on the extracted core

`signoff sim signoff/npath_rx.toml BENCH --corner CORNER` on commits 64b6147 to 8715d8a
(one layout), with the extracted core and the other blocks as schematics, and the same run
with `--schematic` (schematic core, without RF or baseband wire loads, since those routes are
drawn in the core):

| Bench, corner | Figure | Schematic | Extracted core |
| --- | --- | --- | --- |
| rx_1g, tt | gain (dB) | 18.29 | 18.32 |
| | rejection (dB) | 23.28 | 23.29 |
| | S11 (dB) | -11.29 | -11.09 |
| | image rejection (dB) | 50.8 | 46.1 |
| | power (mW) | 15.69 | 15.40 |
| rx_1g, ss_hot | gain (dB) | 15.58 | 15.67 |
| | rejection (dB) | 24.68 | 24.60 |
| | S11 (dB) | -9.41 | -9.32 |
| | image rejection (dB) | 39.6 | 39.6 |
| | power (mW) | 13.21 | 13.02 |
| rx_300m, ss_hot | gain (dB) | | 16.42 |
| | S11 (dB) | | -11.78 |
| nic_stopped, tt | kick decay (dB) | 50.0 | 50.0 |
| noise, tt | noise figure estimate (dB) | 10.47 | 10.47 |
| | NIC share of the output noise | 55.6% | 55.6% |
| | TIA share of the output noise | 33.4% | 33.4% |

The drawn core costs 0.09 dB of S11 at ss_hot, the tightest row, which keeps 1.32 dB of
margin, and 0.21 dB at tt. The kick decay and the noise figure move by less than 0.01 dB.
Image rejection drops by 4.7 dB at tt and stays 21 dB above its limit, as it did with the
previous sizes. The extracted core draws 0.2 to 0.3 mW less. Neither cause was traced.

ngspice reported these times for the runs above (one thread, two runs at once on a shared
machine):

| Run | Schematic | Extracted core |
| --- | --- | --- |
| rx_1g, tt | 432.2 s | 822.5 s |
| rx_1g, ss_hot | 298.5 s | 691.7 s |
| rx_300m, ss_hot | | 403.8 s |
| nic_stopped, tt | 3.6 s | 9.1 s |
| noise, tt | 1.4 s | 2.1 s |

The extracted core about doubles the time of rx_1g (1.9 times at tt, 2.3 times at ss_hot).
With the previous sizes the two took about the same time. The merged netlist now holds 756
coupling capacitors, 472 of them under 1 fF. desense and nic_running were not run on it
yet, and the whole sign-off run of signoff/npath_rx.toml should be timed again before
CI relies on it.
