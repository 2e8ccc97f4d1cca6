# npath_rx

npath_rx is a 0.3 to 1.0 GHz mixer-first receiver front end for a sub-GHz industrial IoT
radio on IHP SG13G2. A single-ended 50 Ohm input is AC-coupled into a passive four-phase
mixer. Each pair of mixer output nodes (I and Q) carries a shunt capacitance, split into a
differential part across the pair and a common-mode part to ground, and a synthesized
negative RC (a cross-coupled PMOS pair whose sources are joined by Cs in series with Rz).
Together they make a second-order baseband impedance, which the switches translate to the
input as a second-order N-path band-pass around the LO. A TIA per I/Q pair, a low-noise gain
stage ahead of a Miller integrator, drives the ADC. The main figure is blocker rejection:
with the LO at 1.0 GHz, a tone 40 MHz from the LO must sit at least 18 dB below a wanted tone
5 MHz from it.

Every block is hand-written SPICE on sg13_lv_nmos, sg13_lv_pmos, rsil, rppd and cap_cmim,
simulated in ngspice 45. The core (mixer and both NICs) is drawn, passes the kit's DRC and
LVS (doc/layout.md), and rx_1g, rx_300m, desense, nic_stopped, nic_running and noise simulate
it extracted. The other blocks are schematics with estimated wire loads. A real-number
SystemVerilog model of the receiver (model/) runs under Verilator with its parameters taken
from block runs at each corner, and doc/datasheet.rst is the IP's datasheet. The reasons
behind the sizes are in doc/design_notes.md.

```
                CLK2X (2 f_LO, 50 Ohm, 30 ps edges)
                   |
              +---------+  LO0 LO90 LO180 LO270 (25%)
              | lo_gen  |-------------+
              +---------+             |
RFIN --C_ac--+-----------------+   +--v------------------------------------- npath_core -----+
 (50 Ohm)    | mixer: four     |   |  BBI_P, BBI_N: C_d 56.9 pF across, C_cm 16.2 pF each, nic(I) --> tia(I) --> IOUTP, IOUTN --> ADC
             | switches, C_d,  |---+  BBQ_P, BBQ_N: C_d 56.9 pF across, C_cm 16.2 pF each, nic(Q) --> tia(Q) --> QOUTP, QOUTN --> ADC
             | C_cm            |   +--------------------------------------------------------+
             +-----------------+
              bias: four 20 uA references, VBB 0.22 V, VOCM 0.605 V
```

## Results

Every figure below is from one whole run of `.ci/run` on a clean clone of commit a9d499c with an
empty HOME (`make check`, which signs off the two configurations in signoff/). Every binding
row is met at every corner, and both configurations end in SIGNOFF PASS. The Netlist column
says what was simulated. "Extracted" means the drawn core (mixer and both NICs) extracted with
its wiring capacitance, and lo_gen, the TIAs and bias as schematics with estimated wire
loads. "Schematic" means the whole receiver as schematics with estimated wire loads (the loops
and bias_startup testbenches wire the blocks' own parts with probes between them, so they read
the mixer's and the NICs' schematics too). "Model" means the real-number model under
Verilator, fitted at that corner from block runs that read the extracted core. The mismatch
rows use 8 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Gain, LO 1.0 GHz (dB) | >= 10 | 18.51 | 15.85 | 17.24 | 20.17 | extracted | met |
| Gain, LO 0.3 GHz (dB) | >= 10 | 18.64 | 16.49 | 17.91 | 20.16 | extracted | met |
| Rejection, 40 over 5 MHz (dB) | >= 18 | 23.23 | 24.77 | 24.44 | 21.63 | extracted | met |
| S11, LO 1.0 GHz (dB) | <= -8 | -10.24 | -8.46 | -10.14 | -9.77 | extracted | met |
| S11, LO 0.3 GHz (dB) | <= -8 | -10.67 | -10.03 | -11.56 | -9.92 | extracted | met |
| Gain drop with a -8 dBm blocker (dB) | <= 1 | 0.40 | 0.38 | 0.53 | 0.67 | extracted | met |
| TIA differential phase margin (deg) | >= 55 | 83.6 | 85.1 | 83.1 | 82.6 | schematic | met |
| TIA common-mode phase margin (deg) | >= 55 | 78.8 | 83.6 | 73.2 | 72.6 | schematic | met |
| NIC common-mode phase margin (deg) | >= 55 | 63.2 | 66.0 | 66.6 | 60.2 | schematic | met |
| VOCM buffer phase margin (deg) | >= 55 | 81.7 | 84.1 | 83.2 | 76.5 | schematic | met |
| Power, 2 GHz clock (mW) | <= 20 | 15.62 | | | | extracted | met |
| Image rejection (dB) | >= 25 | 49.7 | 39.0 | 36.8 | 59.8 | extracted | met |
| Kick decay, clock held (dB) | >= 20 | 55.8 | 47.6 | 49.5 | 66.2 | extracted | met |
| Kick decay, LO running (dB) | >= 20 | 49.8 | 46.5 | 48.6 | 54.1 | extracted | met |
| Kick decay, clock held, mismatch (dB) | >= 20 | 55.6 to 55.8 | | | | extracted | met |
| I output offset, clock held, mean +- 3 sigma (mV) | within +-200 | -15.2 to 14.3 | | | | extracted | met |
| Q output offset, clock held, mean +- 3 sigma (mV) | within +-200 | -31.1 to 32.7 | | | | extracted | met |
| Bias start-up (us) | <= 10 | 0 | 0 | 0.45 | 0 | schematic | met |
| Bias start-up, mismatch (us) | <= 10 | 0 in all 8 | | | | schematic | met |
| Model against transistors (dB) | <= 1 | 0.005 | | | | model, extracted | met |
| Noise figure, estimate (dB) | stretch <= 9 | 10.66 | 11.18 | 11.02 | 10.72 | extracted | missed (stretch) |
| Out-of-band IIP3 (dBm) | stretch >= 15 | 15.4 | 11.2 | 10.8 | 15.1 | model | missed at ss_hot, ss_cold (stretch) |
| Core kick decay, clock held (dB) | >= 20 (core's own row) | 55.8 | 47.6 | | 66.2 | extracted | met |

The kick decays are the lower of the differential and the common-mode decay. With the LO
running the output offsets are wider (doc/corners.md, image rejection under mismatch). A
start-up time of 0 means that every bias output was within 5% of its final value before the
supply reached 90% of vdd. The planted VOCM and Miller faults and the core's layout fault
were all caught.

The core is 754 x 422 um and holds 169,363 um^2 of MIM, under the kit's recommended
174,800 um^2 for a chip (rule MIM.gR), so its DRC is clean. The whole receiver holds
325,421 um^2 (the core, C_ac 66,603, both TIAs 87,990 and bias 1,466 um^2), 1.86 times the
recommendation, which signoff/pending lists as receiver_mim_um2. The datasheet gives the
figures outside the rows: the node's and the output's share of the rejection, the LO emission
at RFIN, the model's curves, the noise split and the power by block.

![npath_core layout](doc/npath_core.png)

## Blocks

| Cell | File | Ports | Contents |
| --- | --- | --- | --- |
| npath_rx | cells/npath_rx.spice | RFIN CLK2X IOUTP IOUTN QOUTP QOUTN VDD VSS | rf_coupling, npath_core, lo_gen, two tia, bias, wire loads outside the core |
| rf_coupling | cells/rf_coupling.spice | RFIN RF VSS | C_ac (100 pF) and the 0.47 pF load of its bottom plate at RFIN |
| npath_core | cells/npath_core.spice | RF LO0 LO90 LO180 LO270 BBI_P BBI_N BBQ_P BBQ_N VBB IB_NIC_I IB_NIC_Q VDD VSS | mixer and two nic, drawn by layout/npath_core.py (doc/layout.md) |
| lo_gen | cells/lo_gen.spice | CLK2X LO0 LO90 LO180 LO270 VDD VSS | clock buffer, divide-by-two of two static latches, four AND gates with tapered drivers |
| mixer | cells/mixer.spice | RF LO0 LO90 LO180 LO270 BBI_P BBQ_P BBI_N BBQ_N VSS | four 180 um NMOS switches, C_d (56.9 pF) across each pair and C_cm (16.2 pF) from each node to VSS |
| nic | cells/nic.spice | P N VBB IBIAS VDD VSS | nic_core (pair, Cs 38 pF, Rz 30 Ohm as eight units, rppd-degenerated tails, long-channel sinks, node load) and nic_cm (CM amplifier) |
| tia | cells/tia.spice | INP INN OUTP OUTN VOCM IBIAS VDD VSS | tia_ota (low-noise gain stage and Miller integrator), tia_cmfb, tia_fb (R_F 2.5 kOhm, C_F 24 pF) |
| bias | cells/bias.spice | VDD VSS IB_NIC_I IB_NIC_Q IB_TIA_I IB_TIA_Q VBB VOCM | bias_ref (constant-gm and flat-current cores with start-up, current outputs, VBB) and vocm_buffer |

npath_rx_nodes in cells/npath_rx.spice is the same receiver with its baseband nodes brought
out, for the kick testbenches. benches/rx_probed.spice wires the same receiver from the parts
of nic, tia and bias, with Tian probes between them and ammeters in the bias lines. Its wiring
must be kept equal to npath_rx_nodes (tests/test_netlists.py checks it). It uses the
schematic of the mixer and the NICs, so loops and bias_startup do not read the drawn core.
benches/power_split.sp wires it once more with one ammeter per block, for `make power-split`.


## Testbenches

| Bench | Deck | Kind | Prints |
| --- | --- | --- | --- |
| rx_1g | benches/rx_1g.sp | transient, LO 1.0 GHz, tones at +5 and +40 MHz (-40 dBm each) | gain_db, rejection_db, s11_db, irr_db, power_mw, node_gain_db, node_rejection_db, lo_emission_{1,2,4}x_dbm |
| rx_300m | benches/rx_300m.sp | transient, LO 0.3 GHz, tone at +5 MHz | gain_db, s11_db, node_gain_db, lo_emission_{1,2,4}x_dbm |
| desense | command: python3 -m meas.desense, which renders benches/desense.sp twice | two transients side by side, without and with a -8 dBm blocker at +40 MHz | gain_db, gain_blocked_db, gain_drop_db |
| loops | benches/loops.sp (from tools/make_loops_deck.py) | AC by Tian's method, clock held, all four divider states | pm_tia_dm_deg, pm_tia_cm_deg, pm_nic_cm_deg, pm_vocm_deg |
| nic_stopped | benches/nic_stopped.sp | transient, clock held, kick at one node of each pair | decay_dm_db, decay_cm_db, decay_db, offset_i_mv, offset_q_mv |
| nic_running | benches/nic_running.sp | transient, LO 1.0 GHz, kick at one node of each pair | decay_dm_db, decay_cm_db, decay_db |
| bias_startup | benches/bias_startup.sp | transient, supply ramp from 0 V in 10 us, 20 us past it | settle_us, final VBB, VOCM and the four currents |
| noise | benches/noise.sp | .noise, switches held on | nf_db (estimate), nf_lti_db, each block's share of the output noise |
| model_agreement | command: python3 -m meas.model agreement (tt) | block runs of benches/model, the model, and benches/model/rx_agreement.sp (transient, LO 1.0 GHz, tone at +5 MHz) | model_gain_db, rx_gain_db, gain_error_db |
| model_linearity | command: python3 -m meas.model linearity | block runs of benches/model and the model | gain_db, rejection_db, s11_db, iip3_dbm, iip3_without_{nic,tia,switch}_dbm, gain_drop_db |
| core_kick | benches/core_kick.sp (signoff/npath_core.toml) | transient, clock held, kick at one node of each pair, lo_gen, tia and bias as schematics around the extracted core | decay_dm_db, decay_cm_db, decay_db |
| desense_point | benches/desense_point.sp (sweeps/desense_point.toml, outside CI) | transient, LO 1.0 GHz, blocker of blocker_dbm at +40 MHz | gain_db |

The benches feed the receiver from a 50 Ohm port, clock it at twice the LO through 50 Ohm
with 30 ps edges, and load every TIA output with the ADC model (100 Ohm rppd in series with
1 pF cap_cmim). Tones fall on whole periods of a 200 ns window. The figures are computed by
the meas package (Python on numpy), which the decks call as post scripts.

The kick benches step a 0.5 pF kit capacitor at the P node of each pair by 1 V, and the N
nodes carry the same capacitor to ground, so both the differential and the common mode of
each pair ring. Each bench reads the decay of P - N and of (P + N)/2, and decay_db is the lower
of the two over both pairs. The early window starts 5 ns after the step. With the LO
running, the last LO period before the kick is repeated over the whole record and
subtracted, so ringing that does not decay is not cancelled against a copy of itself.


## Sign-off and tests

The project needs `signoff`, the sign-off command installed on this machine, ngspice 45,
KLayout, Verilator 5 and the IHP SG13G2 kit under PDK_ROOT. Two configurations are signed off:

- signoff/npath_rx.toml runs every receiver bench at the four corners of the specification
  (tt, ss_hot, ss_cold, ff_cold), with 8 fixed-seed mismatch samples at tt on nic_stopped and
  bias_startup, runs the model testbenches, plants the VOCM and TIA faults, and holds each
  figure to the locked limits in signoff/npath_rx.limits.toml.
- signoff/npath_core.toml checks the drawn core: the kit's DRC, LVS by Magic and netgen,
  capacitance extraction, the clock-held kick decay of core_kick at tt, ss_hot and ff_cold,
  and the planted layout fault, which LVS must catch.

The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending. signoff's own tables say
"met on the schematic" for the receiver rows, because their benches hold schematic blocks
too. rx_1g, rx_300m, desense, nic_stopped, nic_running and noise read the extracted core, as
the cells file of every such run says ("npath_core, extracted by the project"). The crossed
corners of the specification's ranges, rx_1g under mismatch and the divider's start from
power-up are runs outside CI (doc/corners.md).

Two commands do all the set-up on a fresh machine:

| Command | What it does |
| --- | --- |
| `make figures` | draws and extracts the core, then prints the main figures of the receiver at tt (rx_1g and rx_300m) |
| `make check` | runs the tests (pytest on the meas package), builds the model and draws and extracts the core side by side, then runs `signoff run` on every configuration in signoff/ side by side |

`make check` is the test command that .ci/run calls. Other targets:

| Command | What it does |
| --- | --- |
| `make layout` | writes build/gds/npath_core.gds |
| `make extracted` | extracts the core and merges its gate fingers into build/extracted/npath_core_merged.spice |
| `make layout-png` | redraws doc/npath_core.png |
| `make crossed-corners`, `make rx-mismatch`, `make divider-start` | the crossed corners, rx_1g under mismatch and the divider's start from power-up, outside CI (doc/corners.md) |
| `make nic-share` | the NIC's share of gain, rejection and S11 at tt, on the schematic core |
| `make bench-times` | the time that each ngspice run of the last sign-off run reports |
| `make model` | builds the model's Verilator testbench into build/model/npath_rx_tb |
| `make power-split` | supply power by block at tt (benches/power_split.sp, outside CI) |
| `make datasheet-curves` | model sweeps at tt into doc/records (sweeps/datasheet.toml, outside CI) |
| `make desense-point` | transistor gain against blocker power at LO + 40 MHz, tt, into doc/records/transistor_desense_1g.csv (sweeps/desense_point.toml, outside CI) |
| `make datasheet-values` | copies a sign-off run's row values into doc/records/signoff_values.csv (VALUES and VALUES_RUN name the run) |
| `make datasheet-plots` | draws doc/plots from doc/records (installs matplotlib from requirements-doc.txt) |

The whole run above took 1644 s of wall time on 8 cores (27.4 min), from the pip install to
the last verdict, and 170.6 CPU-min (user plus sys of `time .ci/run`). CI aims at 150 CPU-min,
so that a 2-core machine finishes within its 120 minutes, and this run is 21 CPU-min over
that. The LO-running transients take nearly all of it. The minutes below are the elapsed time
that each ngspice run of that run reports, with both configurations sharing the 8 cores, so
they are longer than each run's CPU time. They add to 203.7 min.

| Bench | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| desense (two transients) | 19.3 | 19.3 | 19.0 | 19.6 |
| nic_running | 10.9 | 10.7 | 10.9 | 11.1 |
| rx_1g | 8.4 | 6.9 | 7.5 | 10.3 |
| model_agreement (its receiver run) | 6.8 | | | |
| loops | 4.8 | 4.1 | 4.7 | 4.2 |
| rx_300m | 3.5 | 3.1 | 3.8 | 3.6 |
| model_linearity (its block runs) | 0.9 | 0.9 | 1.0 | 1.0 |
| bias_startup, nic_stopped, noise, each fault | under 1.4 in all | | | |

## Planted faults

| Fault | Patch | Must fail |
| --- | --- | --- |
| VOCM feedback divider legs swapped in bias | tests/faults/vocm_divider_swapped.patch | bias_startup (VOCM leaves its window) |
| Pair pattern written BABB in the core's layout script | tests/faults/pair_pattern_typo.patch | lvs of signoff/npath_core.toml |
| TIA Miller capacitors drawn with l=730u instead of 73u (80 pF instead of 8 pF) | tests/faults/tia_miller_length.patch | nic_lo_stopped (kick decay below 20 dB) |

In the whole run above all three were caught. The VOCM fault left bias_startup at the whole
30 us run at every corner, and the pair pattern failed LVS of the core. The Miller slip cut
the clock-held kick decay to 18.3 dB at ss_hot and 19.2 dB at ss_cold, while tt (21.1 dB)
and ff_cold (24.8 dB) stay above the row. Its fault entry reruns only nic_lo_stopped, the
shortest row that it fails.

## References

- S. Krishnamurthy, Interference-Resilient CMOS Receiver Front-Ends for Next Generation
  Radios, doctoral dissertation, UC Berkeley, 2020, Chapter 3 (N-path filters with 40 dB/decade
  RF selectivity) and Appendix A (impedance matching with translational feedback).
- J. Musayev and A. Liscidini, Quantized Analog RX Front-End for SAW-Less Applications,
  Section II (system architecture).
