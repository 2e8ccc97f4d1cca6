# Design notes

The plan was followed except where simulation or the reviews of the plan said otherwise.
These notes give the reasons behind values that are too long for a comment beside the device.

## Circuit

- The TIA feedback and the node capacitors were rebalanced before sizing, because the plan's
  values (C_F 12 pF, f_u 50 MHz, C_sh 230 pF, Cs 68 pF) give only about 36 degrees of
  differential phase margin with the NIC's negative conductance on the node. We use
  C_F = 24 pF, f_u = 25 MHz, 130 pF per node for the differential signal (now C_cm + 2 C_d,
  below) and Cs = 38 pF, for which the second review worked out about 66 degrees with an
  ideal OTA. The loops testbench reads 83.6 degrees at tt (schematic, whole run of a9d499c).
- Each node's shunt capacitance is split into a differential part C_d across the pair (56.9 pF
  as eight 68.8 um units, four with the top plate on each node) and a common-mode part C_cm
  to VSS (16.2 pF as two 73.5 um units). The in-band signal is differential in each pair, so
  the node still sees C_cm + 2 C_d = 130 pF there, while the core holds 169,363 um^2 of MIM
  instead of 396,154 um^2 and passes the kit's MIM.gR. The common-mode patterns near DC,
  2 f_LO and 4 f_LO see C_cm alone, which costs S11 at ss_hot. On the schematic at ss_hot
  (`signoff sim ... rx_1g --corner ss_hot --schematic` on copies of cells/mixer.spice at
  commit b4ed8c7) S11 read -8.756 dB before the split, -8.530 dB with C_cm = 16.2 pF and
  -8.558 dB with C_cm = 18.6 pF (three 64.3 um units, C_d 55.7 pF). The larger C_cm gains
  0.03 dB for 4,200 um^2 more MIM and leaves only 570 um^2 under the limit, so it was not
  kept. The NIC's common-mode loop now sees C_cm and C_F where it saw 130 pF, and its margin
  fell from 65.0 to 60.2 degrees at ff_cold, its worst corner (loops, schematic, whole runs
  of 33c437d and a9d499c).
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

## Testbenches

- The receiver testbenches settle for 150 ns, not 250 ns. rx_1g and rx_300m fit the tones
  together with a quadratic in time, so the remaining slow settling of the baseband does not
  leak into the 5 MHz bin. Gain and rejection from windows starting between 100 and 300 ns
  agree within 0.1 dB on the tt record (doc/failures/settling_leak.md).
- The blocker's onset leaves a larger offset, which falls by a factor of ten over the window
  and which a quadratic does not follow. desense therefore averages each record over one LO
  period and fits the wanted tone, the blocker and their products up to third order together
  with a constant and a decaying exponential. Its drop at tt holds within 0.004 dB for
  windows starting between 125 and 250 ns (extracted core, tt records of b398897 run to
  460 ns, doc/failures/desense_window.md).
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
- Every LO-running transient sets trtol = 14, twice the default. The 10 ps step limit still
  sets most steps, and at tt rx_1g's figures lie within 0.011 dB of a run at a 5 ps limit
  (doc/bench_speed.md).
- desense runs its clean and its blocked transient as two ngspice runs side by side
  (meas/desense.py), so neither takes longer than rx_1g. A single transient with the blocker
  switched on halfway does not save time, because the blocked window needs its own settling
  (doc/failures/desense_one_transient.md).
- The clock is a pulse source with 30 ps ramps. A tanh-shaped clock without breakpoints was
  faster but moved the image rejection at ff_cold by 26 dB (doc/failures/tanh_clock.md).

## Model

model/npath_rx_model.sv holds the receiver as its circuit equations: the source, C_ac and the
RF node, four switches whose conductance follows the real LO gate waveforms, each baseband
node's common-mode capacitance C_cm and conductance with C_d across each pair, the NIC as its
pair equation with Rz and Cs, and the TIA as a fitted OTA response with R_F, C_F, its input
pair's third-order term and its output swing. It advances one time step per clock, 128 steps
per LO period. model/npath_rx_tb.sv is the
Verilator testbench that feeds tones and prints the complex amplitudes of the outputs.
`make model` builds it with Verilator's --binary, without -march=native.

meas/model.py is the command of the model testbenches. At each corner it runs the block decks
in benches/model through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (so the core is the extracted
one), fits the parameters (meas/fits.py), and runs the model. The core's AC run drives the I
pair once differentially and once in common mode. The differential run gives each node's
capacitance C_cm + 2 C_d, its conductance and the NIC's C_n and R_n, and the common-mode run
gives C_cm near f_LO, so C_d is half the difference.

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

## Error budget

All figures in this section are at tt. Gain, rejection and the noise split come from the
rx_1g and noise runs of the whole run of a9d499c, on the extracted core, whose post scripts also
read the differential I nodes (node_gain_db, node_rejection_db) and integrate each device's
output noise from 4 to 6 MHz. The NIC share comes from `make nic-share` on commit 1420792,
which runs rx_1g on the schematic core and again with Cs left out of a copy of nic_core, so
that the NIC keeps its bias and its CM loop but synthesizes no negative RC. It is a schematic
figure, because the extracted core has no nic_core to edit.

| Quantity | Source to node | NIC share of it | TIA, node to output | Receiver |
| --- | --- | --- | --- | --- |
| Gain at LO + 5 MHz, dB | 3.09 | +0.74 | 15.42 | 18.51 |
| Rejection of LO + 40 MHz, dB | 9.46 | -1.27 | 13.77 | 23.23 |
| S11 at LO + 5 MHz, dB | | -2.27 | | -10.24 |

| Block | Share of output noise power, tt | Units of the source's noise |
| --- | --- | --- |
| core (NIC sinks, tails, pair and node load, extracted) | 51.9% | 5.5 |
| tia (gain stage pair, R_m, loads, R_F, output stage) | 37.4% | 4.0 |
| source (R_s over gamma) | 9.4% | 1 |
| held-on switches (R_on over gamma) | 1.3% | 0.14 |
| bias, ADC load | under 0.1% | |

The noise figure estimate is 10.66 dB at tt (LTI part 9.75 dB plus 0.91 dB of harmonic
folding), unchanged by the split, because the noise testbench drives the I pair
differentially. The stretch row (9 dB) is missed by 1.7 to 2.2 dB over the corners after
three recorded attempts. The best figure, 10.21 dB at tt, came before the TIA's load sink was
given its headroom, which cost the gain stage a third of its gain (doc/noise_figure.md). The
NIC's sinks carry most of the noise, because their bias current passes through the node at
the V_DSAT that the node's headroom allows.

| Block | Supply power at tt (mW) |
| --- | --- |
| lo_gen | 3.90 |
| core (both NICs) | 4.32 |
| both TIAs | 7.24 |
| bias | 0.16 |
| receiver | 15.62 |

The power split is from `make power-split` on commit 1420792 (extracted core). Its total
equals rx_1g's power_mw at tt in the whole run.

The NIC adds 0.74 dB of gain and improves S11 by 2.27 dB, but it takes 1.27 dB of rejection
away at 40 MHz. Its zero 1/(2 pi C_n R_n) lies near 30 MHz, so at 40 MHz it is already a
negative resistance that raises the node impedance. Moving the zero past 40 MHz needs about
200 mS in the pair, which does not fit the power row. The 40 MHz rejection therefore comes
from the shunt capacitors and the TIA, as the plan's review expected.
