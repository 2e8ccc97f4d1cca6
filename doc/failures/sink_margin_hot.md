# NIC sinks 26 mV over saturation at ff MOS, 1.08 V and 125 C

The sinks should keep at least 50 mV of V_DS over their saturation voltage at every locked
and crossed corner. An operating point of the nic_stopped testbench with the clock held
(scratch copy with `op` and the PSP vdss of XK1 printed, schematic core, commits f4ed138 and
f979284 alike) gave:

| Corner | Node CM (V) | VBB (V) | CM - VBB (mV) | V_DSAT (V) | Margin (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.2432 | 0.2263 | +17 | 0.1437 | 99 |
| ss_hot | 0.2447 | 0.2343 | +10 | 0.1861 | 59 |
| ss_cold | 0.2354 | 0.2078 | +28 | 0.1128 | 123 |
| ff_cold | 0.2504 | 0.2325 | +18 | 0.1172 | 133 |
| ff_hot_low | 0.2083 | 0.2278 | -20 | 0.1822 | 26 |
| ss_cold_low_bcs | 0.2656 | 0.2366 | +29 | 0.1177 | 148 |
| ff_cold_high_wcs | 0.2201 | 0.2039 | +16 | 0.1122 | 108 |
| sf | 0.2486 | 0.2288 | +20 | 0.1451 | 104 |
| fs | 0.2378 | 0.2235 | +14 | 0.1423 | 96 |

Two things add up at ff_hot_low. The VBB reference follows about 0.43 of the sinks' V_DSAT
instead of 0.5 (vbb_replica_tracking.md), so VBB itself sits only 46 mV over V_DSAT there.
The NIC common-mode loop had a DC loop gain near 3, so the node common mode sat between
20 mV below and 29 mV above VBB. At ff_hot_low it is the 20 mV below, because the TIA outputs
sit at 0.39 V there (tia_load_sink_hot.md) and R_F brings about 90 uA less into each node
than at the other corners, so the loop has to take that much off the sinks.

## Fix

A loop with more gain alone does not reach 50 mV, because VBB is only 46 mV over V_DSAT at
ff_hot_low. We changed the CM amplifier of nic_cm so that the loop has more gain and holds
the nodes a little above VBB, and left the bias block alone:

- The fixed share (XTF with XRF1 and XRF2, 40 uA) is gone, and XKD takes all of its current
  from XAR. The tail XTA carries 160 uA (two rppd units in parallel), about twice what XKD
  needs, so the pair works near balance at every corner.
- The node side (XAP, XAN, 60 um each) is 1.54 times as wide as XAR (78 um), so the loop
  settles where the node side runs at a lower current density, with the nodes 19 to 37 mV
  above VBB. The offset is larger at 125 C than at -40 C.
- XDUMP grew to 80 um to stay at the density of XKD.

The DC loop gain rose from about 3 to between 5.8 and 7.5 (loops testbench), and the phase
margin limits it. The sink gate node SG (both sinks' gates on XKD) is the second pole near 6 MHz.
A pair twice as wide and with a similar offset (XAP, XAN 130 um, XAR 156 um) gave a loop gain
of 9.6 and 55.6 degrees at ff_cold, too close to the 55-degree row.

The same operating point on the working tree (schematic) gives:

| Corner | Node CM (V) | VBB (V) | CM - VBB (mV) | V_DSAT (V) | Margin (mV) | Tail margin (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.2600 | 0.2263 | +34 | 0.1432 | 117 | 213 |
| ss_hot | 0.2699 | 0.2343 | +36 | 0.1853 | 85 | 47 |
| ss_cold | 0.2426 | 0.2078 | +35 | 0.1126 | 130 | 43 |
| ff_cold | 0.2635 | 0.2325 | +31 | 0.1169 | 147 | 374 |
| ff_hot_low | 0.2466 | 0.2278 | +19 | 0.1811 | 65 | 237 |
| ss_cold_low_bcs | 0.2741 | 0.2366 | +37 | 0.1174 | 157 | -3 |
| ff_cold_high_wcs | 0.2322 | 0.2039 | +28 | 0.1119 | 120 | 424 |
| sf | 0.2644 | 0.2288 | +36 | 0.1446 | 120 | 231 |
| fs | 0.2555 | 0.2235 | +32 | 0.1418 | 114 | 192 |

The sinks keep at least 65 mV, the least at ff_hot_low. A shift of 8 uA in each node's
current (about 20 mV of TIA output CM through R_F) moves the node CM by about 2 mV now. A TIA
that holds its outputs at VOCM at ff_hot_low brings about 90 uA more into each node there and
raises the node CM toward the +31 to +37 mV of the other corners.

The tail margin column is V_SD - V_DSAT of the tail XT1. It was 5 mV at ss_cold_low_bcs
before the change, where VBB is highest at a cold corner, and the higher node CM takes it to
-3 mV, so the tails sit at the edge of saturation there. The other corners keep 43 mV or more.

The receiver draws 10.10 mA at tt in the same operating point, against 10.03 mA before, so
the core rises from about 4.23 to 4.31 mW.

## Runs

Every run below is of the circuit of commit 360a040 (the op table and the loops runs marked
schematic were taken on the working tree just before it, which differed in comments only),
with `signoff sim` and --schematic where the table says so. The loops testbench reads the schematic of the NIC in either case (README, Testbenches). The NIC
loop gain is read at 1 kHz from the records of each run.

| Bench | Corner | Netlist | Result |
| --- | --- | --- | --- |
| op (scratch copy of nic_stopped) | all nine | schematic | table above |
| loops | tt | extracted | nic_pm_cm 67.2 deg, loop gain 6.95 |
| loops | ss_hot | extracted | nic_pm_cm 68.7 deg, loop gain 6.32 |
| loops | ss_cold | schematic | nic_pm_cm 72.6 deg, loop gain 6.58 |
| loops | ff_cold | schematic and extracted | no value, divider state 0 lost (loops_held_state.md); 65.2 deg and 7.46 from the records |
| loops, crossed | ff_hot_low | extracted | no value, TIA CM loop below one (tia_load_sink_hot.md); 64.3 deg and 7.46 from the records |
| loops, crossed | ss_cold_low_bcs | schematic | nic_pm_cm 73.5 deg, loop gain 5.77; tia_pm_cm 56.0 deg |
| rx_1g | ss_hot | extracted | S11 -8.77 dB (-8.85 dB before), gain 16.08 dB, rejection 25.23 dB |
| nic_stopped | tt | extracted | decay 50.98 dB, 50.58 to 51.33 dB over the 8 mismatch samples |
| noise | tt | extracted | NF estimate 10.22 dB (10.21 dB before), core share 57.5% |

The other loop margins were met in these runs. The sinks' g_ds at ss_hot falls from 0.46 to
0.43 mS per node with the higher V_DS, which is the likely cause of the 0.08 dB of S11 there. Before the change
the NIC CM loop gave 89.6 degrees at tt with a loop gain of about 3.

`signoff run signoff/npath_core.toml` on commit 360a040 ended in SIGNOFF OPEN on MIM.gR
alone, as before. LVS matches, and the merged extracted netlist has 31 MOS devices. The
core_kick decay is 50.98, 40.80 and 62.14 dB at tt, ss_hot and ff_cold, against 51.2, 42.3
and 62.0 dB in the whole run of 62f7679. At ss_hot the lower one is now the differential
decay (the common-mode decay is 42.61 dB), which also follows the sinks' lower g_ds there.
