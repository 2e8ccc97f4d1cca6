# npath_rx

npath_rx is a 0.3 to 1.0 GHz mixer-first receiver front end for a sub-GHz industrial IoT
radio on IHP SG13G2. A single-ended 50 Ohm input is AC-coupled into a passive four-phase
mixer, and each mixer output node carries a shunt capacitor and a synthesized negative RC
(a cross-coupled PMOS pair whose sources are joined by Cs in series with Rz). The two make a
second-order baseband impedance, which the switches translate to the input as a second-order
N-path band-pass around the LO. A TIA per I/Q pair, a low-noise gain stage ahead of a Miller
integrator, drives the ADC. The main figure is blocker rejection: with the LO at 1.0 GHz, a
tone 40 MHz from the LO must sit at least 18 dB below a wanted tone 5 MHz from it.

Every block is hand-written SPICE on sg13_lv_nmos, sg13_lv_pmos, rsil, rppd and cap_cmim,
simulated in ngspice 45. The core (mixer and both NICs) is drawn and passes the kit's LVS
(doc/layout.md), and rx_1g, rx_300m, desense, nic_stopped, nic_running and noise simulate it
extracted. The other blocks are schematics with estimated wire loads. A real-number
SystemVerilog model of the receiver (model/) runs under Verilator with its parameters taken
from block runs at each corner, and doc/datasheet.rst is the IP's datasheet.

```
                CLK2X (2 f_LO, 50 Ohm, 30 ps edges)
                   |
              +---------+  LO0 LO90 LO180 LO270 (25%)
              | lo_gen  |-------------+
              +---------+             |
RFIN --C_ac--+-----------------+   +--v------------------------------- npath_core -----+
 (50 Ohm)    | mixer: four     |   |  BBI_P, BBI_N --130 pF each-- nic(I) --> tia(I) --> IOUTP, IOUTN --> ADC
             | switches, C_sh  |---+  BBQ_P, BBQ_N --130 pF each-- nic(Q) --> tia(Q) --> QOUTP, QOUTN --> ADC
             +-----------------+   +--------------------------------------------------+
              bias: four 20 uA references, VBB 0.22 V, VOCM 0.605 V
```

## Results

Every figure below is from one whole run of `.ci/run` on a clean clone of commit 33c437d,
with an empty HOME (`make check`, which signs off the three configurations in signoff/). Every
binding row is met at every corner:

- signoff/npath_rx.toml: spec 21 of 21 rows met. Its fault check stopped because the planted
  Miller-length patch no longer applied to the new TIA. Commit 539a710 moves the patch to the
  new C_c and changes nothing else, and a whole run of `.ci/run` on a clean clone of commit
  4adcc78 (which adds only documents to 539a710) gave SIGNOFF PASS with the same value for
  every row at every corner and sample, and both faults caught. It took 1616 s.
- signoff/npath_rx_crossed.toml: SIGNOFF PASS.
- signoff/npath_core.toml: SIGNOFF OPEN on MIM.gR alone, as before.

The run took 1413 s of wall time on 8 cores, and the receiver's benches 219 CPU-min, against
3299 s for the first whole run of the second receiver (doc/bench_speed.md). The Netlist column
says what was simulated. "Extracted" means the drawn core (mixer and both NICs) extracted with
its wiring capacitance, and lo_gen, the TIAs and bias as schematics with estimated wire loads.
"Schematic" means the whole receiver as schematics with estimated wire loads (the loops and
bias_startup testbenches wire the blocks' own parts with probes between them, so they read
the TIA's schematic too). "Model" means the real-number model under Verilator, fitted at that
corner from block runs that read the extracted core. The mismatch rows use 8 fixed-seed
samples at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Gain, LO 1.0 GHz (dB) | >= 10 | 18.61 | 15.92 | 17.35 | 20.21 | extracted | met |
| Gain, LO 0.3 GHz (dB) | >= 10 | 18.92 | 16.71 | 18.18 | 20.51 | extracted | met |
| Rejection, 40 over 5 MHz (dB) | >= 18 | 23.16 | 24.70 | 24.40 | 21.51 | extracted | met |
| S11, LO 1.0 GHz (dB) | <= -8 | -10.74 | -8.71 | -10.50 | -10.06 | extracted | met |
| S11, LO 0.3 GHz (dB) | <= -8 | -11.78 | -11.24 | -12.90 | -10.26 | extracted | met |
| Gain drop with a -8 dBm blocker (dB) | <= 1 | 0.18 | 0.20 | 0.36 | 0.60 | extracted | met |
| TIA differential phase margin (deg) | >= 55 | 83.6 | 85.1 | 83.1 | 82.5 | schematic | met |
| TIA common-mode phase margin (deg) | >= 55 | 75.0 | 81.5 | 68.6 | 67.5 | schematic | met |
| NIC common-mode phase margin (deg) | >= 55 | 67.0 | 68.3 | 72.0 | 65.0 | schematic | met |
| VOCM buffer phase margin (deg) | >= 55 | 79.5 | 82.8 | 81.2 | 74.8 | schematic | met |
| Power, 2 GHz clock (mW) | <= 20 | 15.61 | | | | extracted | met |
| Image rejection (dB) | >= 25 | 48.3 | 39.1 | 37.3 | 43.3 | extracted | met |
| Kick decay, clock held (dB) | >= 20 | 54.0 | 43.6 | 48.1 | 66.3 | extracted | met |
| Kick decay, LO running (dB) | >= 20 | 39.8 | 26.6 | 36.5 | 48.7 | extracted | met |
| Kick decay, clock held, mismatch (dB) | >= 20 | 53.7 to 54.4 | | | | extracted | met |
| I output offset, mean +- 3 sigma (mV) | within +-200 | -14.5 to 9.1 | | | | extracted | met |
| Q output offset, mean +- 3 sigma (mV) | within +-200 | -14.2 to 17.0 | | | | extracted | met |
| Bias start-up (us) | <= 10 | 0 | 0 | 0.44 | 0 | schematic | met |
| Bias start-up, mismatch (us) | <= 10 | 0 in all 8 | | | | schematic | met |
| Model against transistors (dB) | <= 1 | 0.07 | | | | model, extracted | met |
| Noise figure, estimate (dB) | stretch <= 9 | 10.66 | 11.18 | 11.02 | 10.72 | extracted | missed (stretch) |
| Out-of-band IIP3 (dBm) | stretch >= 15 | 15.4 | 11.3 | 10.8 | 15.0 | model | missed at ss_hot, ss_cold (stretch) |
| Core kick decay, clock held (dB) | >= 20 (core's own row) | 54.0 | 43.6 | | 66.3 | extracted | met |

The kick decays are the lower of the differential and the common-mode decay. With the LO
running the differential decay is 51.4 to 54.8 dB, and the common-mode decay 26.6 dB at ss_hot
and 36.5 to 48.7 dB elsewhere. A start-up time of 0 means that every bias output was within
5% of its final value before the supply reached 90% of vdd. At the two crossings of
signoff/npath_rx_crossed.toml the loops give 85.3, 84.5, 65.0 and 81.3 degrees at ff MOS,
1.08 V and 125 C, and 81.8, 64.3, 72.5 and 76.3 degrees at ss MOS with bcs passives, 1.08 V
and -40 C (TIA differential, TIA common mode, NIC common mode, VOCM), and the bias starts in
0 and 0.66 us. In the same run the planted VOCM fault and the core's layout fault were caught.

Three changes since the first whole run of the second receiver (commit 62f7679) made it sign
off:

- The VBB reference's flipped follower rang near 200 MHz at ss_cold and ff_cold, which moved
  VBB and VOCM while the LO ran and failed the common-mode kick decay. A 1 pF capacitor makes
  its pole dominant (doc/failures/bias_follower_ring.md).
- The TIA's load sink is saturated at every locked and crossed corner, and the TIA
  common-mode loop now has gain at ff MOS, 1.08 V and 125 C
  (doc/failures/tia_load_sink_hot.md). It costs about 0.5 dB of noise figure.
- The NIC's sinks keep at least 65 mV over V_DSAT at every locked and crossed corner
  (doc/failures/sink_margin_hot.md).

The core's configuration runs at tt, ss_hot and ff_cold only. Its DRC is clean but for the
kit's recommended total MIM area per chip (rule MIM.gR), which the core exceeds with
396,154 um^2 against 174,800 um^2, and which is listed in signoff/pending. Its LVS matches.
The core is 754 x 736 um (doc/layout.md).

![npath_core layout](doc/npath_core.png)

The model tracks the extracted receiver within 0.07 dB of gain at tt (model_agreement). Its
gain drop with a -8 dBm blocker at LO + 40 MHz is 0.36 dB at tt, where the desense testbench
reads 0.18 dB. Both are from the run above. The out-of-band IIP3 misses its stretch row at
ss_hot and ss_cold, where the TIA gain stage's and the switch's third-order terms set most of
the product.

## Model

model/npath_rx_model.sv holds the receiver as its circuit equations: the source, C_ac and the
RF node, four switches whose conductance follows the real LO gate waveforms, each baseband
node's capacitance and conductance, the NIC as its pair equation with Rz and Cs, and the TIA as
a fitted OTA response with R_F, C_F, its input pair's third-order term and its output swing.
It advances one time step per clock, 128 steps per LO period. model/npath_rx_tb.sv is the
Verilator testbench that feeds tones and prints the complex amplitudes of the outputs.
`make model` builds it with Verilator's --binary, without -march=native.

meas/model.py is the command of the model testbenches. At each corner it runs the block decks
in benches/model through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (so the core is the extracted
one), fits the parameters (meas/fits.py), and runs the model:

- model_agreement (tt) also runs the receiver at LO 1.0 GHz with one tone at LO + 5 MHz and
  prints gain_error_db, the magnitude of the difference of the two gains.
- model_linearity (every corner) prints the model's gain, rejection and S11, iip3_dbm from
  two -25 dBm tones at LO + 45 and LO + 85 MHz referred to the input by the gain at
  LO + 5 MHz, the intercept with each block's third-order term left out, and gain_drop_db
  with a -8 dBm blocker at LO + 40 MHz.

The records too long for CI come from the model at tt: gain, node response and S11 against
offset at both LOs, the blocker sweep, the blocker power for 1 dB of desensitization against
blocker offset and the IIP3 sweep (`make datasheet-curves`, into doc/records). `make
desense-point` adds the transistor points at LO + 40 MHz. doc/datasheet.rst lists the block
runs and the parameters at tt.

## Crossed corners

Two crossings of the specification's ranges once failed a short testbench with the first
receiver: the NIC common-mode loop had no loop gain at ff MOS, 1.08 V and 125 C
(doc/failures/nic_cm_gain_hot.md), and VBB settled 13% high at ss MOS with bcs passives,
1.08 V and -40 C (doc/failures/vbb_crossed_corner.md). Both are mended, and
signoff/npath_rx_crossed.toml holds the loops and bias_startup testbenches to the locked
limits at those two corners in CI. The other crossings are a run outside CI, `make
crossed-corners`, which on commit 539a710 met every row at all five crossings (doc/corners.md).
rx_1g under mismatch and the divider's start from power-up are recorded there on the first
receiver's schematic and were not run again on the second.

## Error budget

All figures in this section are at tt. Gain, rejection and the noise split come from the
rx_1g and noise runs of the sign-off run above, on the extracted core, whose post scripts also
read the differential I nodes (node_gain_db, node_rejection_db) and integrate each device's
output noise from 4 to 6 MHz. The NIC share comes from `make nic-share` on commit 539a710,
which runs rx_1g on the schematic core and again with Cs left out of a copy of nic_core, so
that the NIC keeps its bias and its CM loop but synthesizes no negative RC. It is a schematic
figure, because the extracted core has no nic_core to edit.

| Quantity | Source to node | NIC share of it | TIA, node to output | Receiver |
| --- | --- | --- | --- | --- |
| Gain at LO + 5 MHz, dB | 3.19 | +0.72 | 15.41 | 18.61 |
| Rejection of LO + 40 MHz, dB | 9.39 | -1.28 | 13.76 | 23.16 |
| S11 at LO + 5 MHz, dB | | -2.47 | | -10.74 |

| Block | Share of output noise power, tt | Units of the source's noise |
| --- | --- | --- |
| core (NIC sinks, tails, pair and node load, extracted) | 51.9% | 5.5 |
| tia (gain stage pair, R_m, loads, R_F, output stage) | 37.4% | 4.0 |
| source (R_s over gamma) | 9.4% | 1 |
| held-on switches (R_on over gamma) | 1.3% | 0.14 |
| bias, ADC load | under 0.1% | |

The noise figure estimate is 10.66 dB at tt (LTI part 9.75 dB plus 0.91 dB of harmonic
folding), down from 20.53 dB for the first receiver on the corrected noise testbench. The
stretch row (9 dB) is missed by 1.7 to 2.2 dB over the corners after three recorded attempts.
The best figure, 10.21 dB at tt, came before the TIA's load sink was given its headroom, which
cost the gain stage a third of its gain (doc/noise_figure.md). The NIC's sinks carry most of
the noise, because their bias current passes through the node at the V_DSAT that the node's
headroom allows.

| Block | Supply power at tt (mW) |
| --- | --- |
| lo_gen | 3.90 |
| core (both NICs) | 4.32 |
| both TIAs | 7.24 |
| bias | 0.16 |
| receiver | 15.61 |

The power split is from `make power-split` on commit 539a710 (extracted core). Its total
equals rx_1g's power_mw at tt in the sign-off run.

The NIC adds 0.72 dB of node gain and improves S11 by 2.47 dB, but it takes 1.28 dB of
rejection away at 40 MHz. Its zero 1/(2 pi C_n R_n) lies near 30 MHz, so at
40 MHz it is already a negative resistance that raises the node impedance. Moving the zero
past 40 MHz needs about 200 mS in the pair, which does not fit the power row. The 40 MHz
rejection therefore comes from the shunt capacitors and the TIA, as the plan's review
expected.

## Blocks

| Cell | File | Ports | Contents |
| --- | --- | --- | --- |
| npath_rx | cells/npath_rx.spice | RFIN CLK2X IOUTP IOUTN QOUTP QOUTN VDD VSS | rf_coupling, npath_core, lo_gen, two tia, bias, wire loads outside the core |
| rf_coupling | cells/rf_coupling.spice | RFIN RF VSS | C_ac (100 pF) and the 0.47 pF load of its bottom plate at RFIN |
| npath_core | cells/npath_core.spice | RF LO0 LO90 LO180 LO270 BBI_P BBI_N BBQ_P BBQ_N VBB IB_NIC_I IB_NIC_Q VDD VSS | mixer and two nic, drawn by layout/npath_core.py (doc/layout.md) |
| lo_gen | cells/lo_gen.spice | CLK2X LO0 LO90 LO180 LO270 VDD VSS | clock buffer, divide-by-two of two static latches, four AND gates with tapered drivers |
| mixer | cells/mixer.spice | RF LO0 LO90 LO180 LO270 BBI_P BBQ_P BBI_N BBQ_N VSS | four 180 um NMOS switches and four 130 pF shunt capacitors |
| nic | cells/nic.spice | P N VBB IBIAS VDD VSS | nic_core (pair, Cs 38 pF, Rz 30 Ohm as eight units, rppd-degenerated tails, long-channel sinks, node load) and nic_cm (CM amplifier) |
| tia | cells/tia.spice | INP INN OUTP OUTN VOCM IBIAS VDD VSS | tia_ota (low-noise gain stage and Miller integrator), tia_cmfb, tia_fb (R_F 2.5 kOhm, C_F 24 pF) |
| bias | cells/bias.spice | VDD VSS IB_NIC_I IB_NIC_Q IB_TIA_I IB_TIA_Q VBB VOCM | bias_ref (constant-gm and flat-current cores with start-up, current outputs, VBB) and vocm_buffer |

npath_rx_nodes in cells/npath_rx.spice is the same receiver with its baseband nodes brought
out, for the kick testbenches. benches/rx_probed.spice wires the same receiver from the parts
of nic, tia and bias, with Tian probes between them and ammeters in the bias lines. Its wiring
must be kept equal to npath_rx_nodes (tests/test_netlists.py checks it). It uses the
schematic of the mixer and the NICs, so loops and bias_startup do not read the drawn core.
benches/power_split.sp wires it once more with one ammeter per block, for `make power-split`.

## Design notes

The plan was followed except where simulation or the second review of the plan said
otherwise.

- The TIA feedback and the node capacitors were rebalanced before sizing, because the plan's
  values (C_F 12 pF, f_u 50 MHz, C_sh 230 pF, Cs 68 pF) give only about 36 degrees of
  differential phase margin with the NIC's negative conductance on the node. We use
  C_F = 24 pF, f_u = 25 MHz, C_sh = 130 pF and Cs = 38 pF, for which the second review
  worked out about 66 degrees with an ideal OTA. The loops testbench reads 81.7 degrees at tt.
- The TIA's input stage is a low-noise gain stage ahead of a Miller integrator. A Miller OTA
  whose own pair carried the 12 mS that the noise needs would want about 80 pF of C_c per
  side. The undegenerated PMOS pair (720 um by 0.3 um per side, 0.77 mA, g_m1 12.2 mS at tt,
  wells on VDD) drives 240 Ohm rppd loads, and the CM loop sets their common end K through
  an NMOS sink, so no load device adds differential noise. Each output feeds its Miller node
  through R_m = 800 Ohm, with A1 = 2.1, C_c = 8 pF and R_z = 500 Ohm (f_u 52 MHz unloaded).
  K sits at the output NMOS V_GS less the loads' drop, so the output NMOS is narrow (45 um)
  and the loads drop only 0.18 V, and the sink stays saturated at every locked and crossed
  corner. The wells on VDD lift the pair's sources by about 70 mV through the body effect,
  which keeps the pair saturated above the higher Miller nodes
  (doc/failures/tia_load_sink_hot.md). In the noise testbench at tt the TIA gives about
  4 units of the source's noise against 91 for the first receiver. The 1.1-unit target is
  out of reach (doc/failures/tia_noise_target.md, doc/noise_figure.md).
- The NIC pair is 1200 um per device at 0.81 mA and gives 18.0 mS at tt (operating point of
  a scratch testbench, schematic), so it runs nearer weak inversion than the first
  receiver's 400 um pair at 1.1 mA. The tails carry ten 2.1 kOhm rppd units each in their
  sources (about 0.17 V), and the sinks are 1100 um at L = 2 um against flicker noise. Their
  V_DSAT is 0.144 V at tt and 0.186 V at ss_hot. The long sinks load each node with 0.7 mS
  less than the first receiver's, which cost 1.1 dB of S11 at ss_hot, so two rppd units in
  series across P and N give back 0.47 mS per node for the differential signal and carry no
  DC current (doc/failures/nic_node_conductance.md). The NIC still gives 5.5 units of the
  source's noise, against a target of 3.5 (doc/failures/nic_noise_floor.md).
- The NIC CM loop steers the sinks through a diode-connected NMOS (XKD), which takes all of
  its current from the CM amplifier, so the amplifier does not drive the sink gates directly.
  The amplifier's tail carries 160 uA, about twice the diode's current. Its DC loop gain is
  5.8 to 7.5 over the corners (loops testbench), and the phase margin keeps it there, because
  the sink gate node is the second pole near 6 MHz. VBB alone sits only 46 mV over the sinks'
  V_DSAT at ff MOS, 1.08 V and 125 C, so the amplifier's node side is 1.54 times as wide as
  its VBB side. With the clock held the node CM then sits 19 to 37 mV above VBB over the
  locked and crossed corners, and the sinks keep at least 65 mV over saturation
  (doc/failures/sink_margin_hot.md).
- Half of each bias current is constant-gm, half comes from a V_GS/R loop. A purely
  constant-gm current varied from 0.67 to 1.22 of its tt value over the corners in the bias
  block testbench during design, which does not fit the 25% window. The TIA's f_u therefore
  tracks 1/(R C) only in part.
- VBB is a copy of the flat current on rsil through rppd plus the V_GS difference of two
  copies of a NIC sink finger, one at the sink's current density and one at 0.4 of it, so it
  follows about 0.43 V_DSAT of the sinks. VOCM is buffered at 2.75 VBB. A replica pair that
  tracked 0.5 V_DSAT spread VBB too far at the crossed corners
  (doc/failures/vbb_replica_tracking.md).
- The flipped follower that copies the reference onto the VBB replica's base has a 1 pF
  capacitor at the drain of its follower device. Without it the follower loop rang near
  200 MHz at ss_cold and ff_cold, which moved VBB and VOCM while the LO ran and failed the
  common-mode kick decay (doc/failures/bias_follower_ring.md).
- The receiver testbenches settle for 150 ns, not 250 ns. The tones are fitted together with a
  quadratic in time, so the remaining slow settling of the baseband does not leak into the
  5 MHz bin. Gain and rejection from windows starting between 100 and 300 ns agree within
  0.1 dB on the tt record (doc/failures/settling_leak.md).
- Every run uses reltol = 1e-3 with Gear integration. On the tt netlist it moved gain,
  rejection and S11 of rx_1g by less than 0.03 dB against reltol = 1e-4 and halved the time
  points (doc/failures/cpu_time.md).
- The noise testbench is a baseband equivalent. ngspice has no periodic noise analysis, so
  each baseband node is fed from the source as the mixer translates it (R_s over
  gamma = 2/pi^2, through a held-on switch of R_on over gamma, a fifth of the mixer's
  width), and the 0.91 dB that
  harmonic folding of the source noise adds in a four-phase mixer (pi^2/8) is added to the
  .noise figure. It is an estimate and says so.
- The loops testbench finds each held state of the divider by ngspice's transient operating
  point, because gmin stepping leaves the latches at their metastable midpoint
  (doc/failures/divider_metastable_op.md). Which state the latches keep is a race, so a state
  that comes out wrong is found again with a 5 ns and then a 20 ns step
  (doc/failures/loops_held_state.md). It fails unless exactly one LO phase is high in each
  state.
- The VOCM buffer's loop is broken between its divider tap and its input pair, which are
  separate ports of vocm_buffer and joined inside bias. Its Miller loop stays closed, and
  both TIAs' CMFB reference dividers load VOCM as in the receiver. In the loops run at tt
  (`signoff sim`, schematic) the loop gain is 37.5 dB at DC and crosses unity near 5 MHz.
- Magic extracts the core one gate finger at a time (2,786 MOS devices, 912 with the
  previous sizes), and rx_1g did not finish in 20 minutes even on the smaller netlist.
  tools/merge_fingers.py merges fingers that share their nets and width into multi-finger
  devices and keeps every coupling capacitor, and signoff matches the merged netlist against
  the schematic in the same run (doc/failures/finger_extraction_time.md).
- The RF route and the baseband node routes are drawn in the core, so their estimated loads
  (Cw_rf, Cw_bb*) have left cells/npath_rx.spice. The LO routes between lo_gen and the core,
  the TIA outputs and C_ac's bottom plate keep theirs.
- desense and nic_running set chgtol = 1e-13, ten times the default, which removes about a
  quarter of their Newton iterations. Their tt figures moved by at most 0.021 dB
  (doc/bench_speed.md). rx_1g and rx_300m keep the default, because their S11 moved by
  0.065 dB with it.

## Testbenches

| Bench | Deck | Kind | Prints |
| --- | --- | --- | --- |
| rx_1g | benches/rx_1g.sp | transient, LO 1.0 GHz, tones at +5 and +40 MHz (-40 dBm each) | gain_db, rejection_db, s11_db, irr_db, power_mw, node_gain_db, node_rejection_db, lo_emission_{1,2,4}x_dbm |
| rx_300m | benches/rx_300m.sp | transient, LO 0.3 GHz, tone at +5 MHz | gain_db, s11_db, node_gain_db, lo_emission_{1,2,4}x_dbm |
| desense | benches/desense.sp | two transients, without and with a -8 dBm blocker at +40 MHz | gain_db, gain_blocked_db, gain_drop_db |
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
KLayout, Verilator 5 and the IHP SG13G2 kit under PDK_ROOT. Three configurations are signed off:

- signoff/npath_rx.toml runs every receiver bench at the four corners of the specification
  (tt, ss_hot, ss_cold, ff_cold), with 8 fixed-seed mismatch samples at tt on nic_stopped and
  bias_startup, runs the model testbenches, plants the VOCM and TIA faults, and holds each
  figure to the locked limits in signoff/npath_rx.limits.toml.
- signoff/npath_core.toml checks the drawn core: the kit's DRC, LVS by Magic and netgen,
  capacitance extraction, the clock-held kick decay of core_kick at tt, ss_hot and ff_cold,
  and the planted layout fault, which LVS must catch.
- signoff/npath_rx_crossed.toml runs loops and bias_startup at the two crossings of the
  specification's ranges where they once failed (ff MOS with typical passives at 1.08 V and
  125 C, ss MOS with bcs passives at 1.08 V and -40 C), against rows at the locked limits.

The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending. signoff's own tables say
"met on the schematic" for the receiver rows, because their benches hold schematic blocks
too. rx_1g, rx_300m, desense, nic_stopped, nic_running and noise read the extracted core, as
the cells file of every such run says ("npath_core, extracted by the project").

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
| `make crossed-corners`, `make rx-mismatch`, `make divider-start` | the other crossed corners, rx_1g under mismatch and the divider's start from power-up, outside CI (doc/corners.md) |
| `make nic-share` | the NIC's share of gain, rejection and S11 at tt, on the schematic core |
| `make bench-times` | the time that each ngspice run of the last sign-off run reports |
| `make model` | builds the model's Verilator testbench into build/model/npath_rx_tb |
| `make power-split` | supply power by block at tt (benches/power_split.sp, outside CI) |
| `make datasheet-curves` | model sweeps at tt into doc/records (sweeps/datasheet.toml, outside CI) |
| `make desense-point` | transistor gain against blocker power at LO + 40 MHz, tt, into doc/records/transistor_desense_1g.csv (sweeps/desense_point.toml, outside CI) |
| `make datasheet-values` | copies a sign-off run's row values into doc/records/signoff_values.csv (VALUES and VALUES_RUN name the run) |
| `make datasheet-plots` | draws doc/plots from doc/records (installs matplotlib from requirements-doc.txt) |

The whole run above took 1413 s of wall time on 8 cores (23.6 min), from the pip install to
the last verdict, with the tests, the model build, the core's drawing, extraction, DRC and LVS,
and the three configurations side by side. The first whole run of the second receiver took
3299 s. The LO-running transients now use ngspice's KLU solver, which takes the same time
points and cut their time to 0.55 to 0.6, and every loops analysis now finds its operating
point by the same transient, which cut loops at ss_cold from over 20 minutes to about 4
(doc/bench_speed.md). The minutes below are the elapsed time that each ngspice run of that
run reports, with twelve runs sharing the 8 cores:

| Bench | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| desense (two transients) | 17.2 | 16.9 | 17.3 | 18.2 |
| rx_1g | 12.2 | 10.4 | 9.8 | 14.5 |
| nic_running | 10.1 | 9.4 | 10.0 | 10.5 |
| model_agreement (its receiver run) | 8.2 | | | |
| rx_300m | 6.4 | 6.1 | 6.7 | 7.1 |
| loops | 4.1 | 3.9 | 4.4 | 4.2 |
| bias_startup, nic_stopped, noise | under 0.7 each | | | |

loops at the two crossings of signoff/npath_rx_crossed.toml took 3.9 and 4.4 minutes. desense
is still the longest run and the only one over 15 minutes.

## Planted faults

| Fault | Patch | Must fail |
| --- | --- | --- |
| VOCM feedback divider legs swapped in bias | tests/faults/vocm_divider_swapped.patch | bias_startup (VOCM leaves its window) |
| Pair pattern written BABB in the core's layout script | tests/faults/pair_pattern_typo.patch | lvs of signoff/npath_core.toml |
| TIA Miller capacitors drawn with l=730u instead of 73u (80 pF instead of 8 pF) | tests/faults/tia_miller_length.patch | nic_lo_stopped (kick decay below 20 dB) |

In the whole run of commit 4adcc78 all three were caught. The VOCM fault left bias_startup at the whole 30 us run at every corner, and
the pair pattern failed LVS of the core. The Miller slip cut the clock-held kick decay to
18.3 dB at ss_hot and 19.3 dB at ss_cold, while tt (20.1 dB) and ff_cold (23.1 dB) stay above
the row.

The Miller slip is in a block that the model reads through its AC run, so it moves the model
too. On the first TIA, model_linearity at tt with the patch applied (`signoff sim
signoff/npath_rx.toml model_linearity --corner tt` on a copy of commit a86d983) gave a model
gain of 3.94 dB against 18.14 dB without it. That run was not repeated on the gain-stage TIA.
Its fault entry reruns only nic_lo_stopped, the shortest row that it fails.

## References

- S. Krishnamurthy, Interference-Resilient CMOS Receiver Front-Ends for Next Generation
  Radios, doctoral dissertation, UC Berkeley, 2020, Chapter 3 (N-path filters with 40 dB/decade
  RF selectivity) and Appendix A (impedance matching with translational feedback).
- J. Musayev and A. Liscidini, Quantized Analog RX Front-End for SAW-Less Applications,
  Section II (system architecture).
