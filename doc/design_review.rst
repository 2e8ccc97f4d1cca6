Design review
=============

The plan was reviewed before any circuit existed, by reading it against the requirements
and working each case through with numbers. A second review of the fixed plan found four more
cases. The tables give each failing case in short, its severity, the fix or the reason for
none, and the run that now covers it. In the first two tables "met" and "missed" name the
sign-off run of commit 845d162, on the schematic with estimated wire loads, except where a
row names another run. The core has been drawn since (doc/layout.md), and the third table
names the whole sign-off run that reads it extracted. The fourth table holds the review of
the second receiver's plan.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A resistive 234 Ohm TIA input leaves Z_BB at -44 degrees at 5 MHz. With about 1 pF on
       the RF node, S11 at LO + 5 MHz is -5.7 to -7.6 dB at 1 GHz.
     - high
     - Integrator-type Miller TIA, whose input is a conductance in parallel with an
       inductance. 160 um switches at VBB = 0.20 V. C_ac's bottom plate is a 0.47 pF wire load
       at RFIN, and every node has its estimated wire load.
     - Rows s11_1g and s11_300m from rx_1g and rx_300m at every corner. Met: -9.13 dB worst at 1 GHz (ss_hot), -11.70 dB worst at 0.3 GHz.
   * - 2
     - 40 ps LO edges into 0.7 pF of gates cost 9 to 11 mW, and the on-window that slower
       edges leave was in no budget.
     - high
     - Fan-out-4 tapered drivers into 0.4 pF, no edge target. Gain, S11 and image rejection
       come from transients with the real lo_gen.
     - Row power at tt, rows gain_1g, gain_300m, function and function_tt. Met: 13.47 mW at tt, gain 15.94 dB worst, image rejection 37.5 dB worst.
   * - 3
     - A start-up check that takes final values from the same run passes a reference that
       never starts.
     - high
     - settle_us reads the whole run length when a final value is outside its design window
       (VBB and VOCM within 10%, currents within 25%) or drifts by more than 1% over the last
       5 us. The bench ramps the whole receiver's supply in 10 us and runs 20 us past it.
     - Rows bias_startup and bias_startup_mismatch. The planted fault (VOCM divider legs
       swapped) must fail bias_startup. Met: 0.45 us worst, and the fault is caught at every corner.
   * - 4
     - No bench breaks the NIC common-mode loop, which crosses over between 0.1 and 1 MHz.
     - high
     - The loops bench breaks it between the CM amplifier and the sink diode by Tian's method,
       with every other loop closed, in all four held states of the divider.
     - Row nic_pm_cm at every corner. Met: 111.2 degrees worst (ff_cold).
   * - 5
     - The -8 dBm blocker leaves 19 to 25 mV on each node, and an undegenerated TIA pair loses
       up to 1.5 dB of g_m.
     - medium
     - The TIA input pair is degenerated with 1.5 kOhm of rppd. It kept 0.99 of its g_m at
       +-50 mV in a block testbench at the four corners during design (not committed).
     - Row desense at every corner. Met: 0.21 dB worst (ss_cold).
   * - 6
     - At ss_cold a CMFB pair comparing at 0.55 V has no headroom.
     - medium
     - The output CM and VOCM pass through identical rppd dividers to 0.275 V. The CMFB tail
       keeps 0.276 V at ss_cold.
     - Row tia_pm_cm at ss_cold, rows gain_1g, gain_300m and desense at ss_cold. Met: 82.1 degrees at ss_cold, gain 16.91 dB there.
   * - 7
     - The difference of NIC tail and sink currents flows through R_F, and no mismatch run
       looked at the TIA output offset.
     - medium
     - R_F is 2.5 kOhm. nic_stopped prints both TIA output offsets.
     - Rows offset_i_mismatch and offset_q_mismatch (8 samples, mean +- 3 sigma). Met: -74.7 to 78.5 mV (I), -74.2 to 78.4 mV (Q).
   * - 8
     - The NIC's zero lies at 14 to 28 MHz, so it adds little of the 40 MHz rejection.
     - medium
     - The rejection budget splits node and TIA. The NIC's share is measured by a variant of
       rx_1g whose netlist leaves out Cs (tools/nic_share.py), never by a switch in the
       product.
     - Row rejection at every corner, and the error budget in the README. Met: 22.36 dB worst (ff_cold). At tt the NIC takes 1.29 dB of rejection away and adds 3.16 dB to S11, so the plan's limitation stands.
   * - 9
     - The benches as planned needed 222 to 266 CPU-min against 240.
     - medium
     - Faults aimed at short benches, one nic_running transient, the model bench split in
       two. The receiver benches settle for 150 ns and run at reltol = 1e-3.
     - The CI log prints the time that each ngspice run reports. Met, with little margin: 26.0 min of wall time on 8 cores for the whole run with mismatch samples and the fault, and 29.5 min for a second run of the same netlists.
   * - 10
     - The NIC tails and sinks put their noise on the baseband node in band.
     - low
     - Printed as an estimate from .noise.
     - Stretch row noise_figure. Missed, as expected: 20.1 to 20.4 dB against a 9 dB stretch row. The TIA input stage carries 88% of the output noise at tt.
   * - 11
     - A model whose only nonlinearity is TIA output compression overstates the out-of-band
       IIP3.
     - low
     - The model takes the third-order terms of the NIC pair, the TIA input pair and the
       switch from DC sweeps at the same corner, the switch's second-order term from its
       conductance against gate voltage, and the TIA's swing from a DC sweep. model_linearity
       also prints the intercept with each block's term left out.
     - Stretch row iip3_oob from model_linearity. Missed at two corners: 18.0 dBm at tt, 12.1 at
       ss_hot, 11.1 at ss_cold and 21.9 at ff_cold (model, run of commit fa040e6). The
       switch's third-order term sets most of it: without it the intercept rises by 2.2 to
       3.0 dB at tt, ss_hot and ss_cold. At ff_cold the TIA pair's term leads (2.7 dB). The
       model's gain drop with a -8 dBm blocker is
       0.07 dB at tt, against -0.06 dB from desense on the extracted core.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the LO running, subtracting the waveform one LO period earlier cancels an undamped
       5 MHz ring to 3% of itself, so a ring that never decays reads 30 dB.
     - high
     - The last LO period before the kick is repeated over the whole record and subtracted.
       A synthetic undamped 5 MHz ring with 1 GHz ripple reads 0 dB
       (tests/test_kick.py).
     - Row nic_lo_running. Met: 35.2 dB worst (ss_hot).
   * - 2
     - The early window holds the kick's own pulse, so an undamped mode reads as decayed.
     - high
     - The kick is a single step through 0.5 pF, and the early window starts 5 ns after it in
       both NIC benches. A synthetic 20 mV spike followed by a steady 0.7 mV ring reads under
       1 dB (tests/test_kick.py).
     - Rows nic_lo_stopped, nic_lo_stopped_mismatch and nic_lo_running. Met: 33.2 dB worst with the clock held (ss_hot), 44.6 dB worst over the mismatch samples.
   * - 3
     - No receiver bench reads the extracted core, so gain, rejection, S11 and desense can
       pass on the schematic alone.
     - high
     - The core is drawn. signoff/npath_rx.toml lists it with its layout, so rx_1g, rx_300m,
       desense, nic_stopped and nic_running simulate the core extracted in the same run and
       fail without its GDS.
     - Rows gain_1g, gain_300m, rejection, s11_1g, s11_300m and desense on the extracted
       core. Met in the sign-off run of commit 34ccce9 (.ci/run on a clean clone): gain 16.00 dB worst at 1 GHz (ss_hot), rejection 22.37 dB worst (ff_cold), S11 -9.11 dB worst at 1 GHz (ss_hot) and -11.67 dB at 0.3 GHz, gain drop 0.18 dB worst (ss_cold).
   * - 4
     - The plan's TIA values give about 36 degrees of differential margin.
     - high
     - Rebalanced before sizing: C_F 24 pF, f_u 25 MHz, C_sh 130 pF, Cs 38 pF (66 degrees in
       the LTI model with an ideal OTA).
     - Row tia_pm_dm at every corner. Met: 78.0 degrees worst (ss_cold).

Review of the first receiver
----------------------------

The netlists, testbenches and records of the first receiver were read, and its whole CI was
run again on a clean clone. These findings came with the drawn core. "Met" names the whole
sign-off run of commit 34ccce9 (.ci/run on a clean clone), whose rx_1g, rx_300m, desense, nic_stopped and nic_running read the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The VOCM buffer in bias is a Miller-compensated amplifier (0.6 pF, 5 kOhm zero
       resistor) that drives both CMFB reference dividers, and no testbench breaks its loop.
     - high
     - bias is split into bias_ref and vocm_buffer, whose divider tap and input pair are
       separate ports joined in bias. The loops testbench breaks the loop between them by
       Tian's method, with both TIAs' CMFB dividers on VOCM and the Miller loop closed.
     - Row vocm_pm at every corner. Met: 78.6 degrees worst (ff_cold, schematic). At the crossed corners 79.0 to 83.1
       degrees (doc/corners.md, schematic).
   * - 13
     - Every testbench forces the divider's state, and the two latches are symmetric, so a
       supply ramp with the clock running could sit at the metastable point.
     - medium
     - lo_gen loading the mixer, with the 2 GHz clock running from 0 V and no initial state,
       over a 1 us supply ramp at ss_cold and at tt with two fixed-seed mismatch samples,
       and over a 3 us ramp at ss_cold. The four phases ran in order and without overlap
       from a supply of 0.94 to 1.00 V, before the supply settled, so the divider needs no
       start circuit.
     - `make divider-start`, outside CI, recorded in doc/corners.md. Without mismatch only
       numerical error breaks the symmetry, so the run shows that ngspice does not hold the
       divider, not how a chip leaves the metastable point.
   * - 14
     - CI took 26.0 and 29.5 minutes on 8 cores before DRC, LVS, extraction and the core's
       own configuration were added.
     - high
     - desense and nic_running set chgtol = 1e-13, which saves about a quarter of their
       Newton iterations and moved their tt figures by at most 0.021 dB
       (doc/bench_speed.md). The core's extraction has its gate fingers merged, and the two
       configurations are signed off side by side.
     - The CI log's timing. Met: 1370 s (22.8 min) on 8 cores from the pip install to the last verdict, 134.3 single-thread minutes in 55 ngspice runs. With the model testbenches added, 1632 s (27.2 min) in the run of commit fa040e6, with twelve benches at once on the 8 cores (doc/failures/ci_time_model.md), but 1787 s and 1994 s in two later runs of the same work on a slower machine. Missed in the last of them.
   * - 15
     - S11 at ss_hot had 1.1 dB of margin on the schematic with 15 fF of estimated RF wiring,
       and the drawn switch drains and routes add to that directly.
     - high
     - The RF net was drawn within its 150 fF budget. Each finger's Metal2 and Metal3 reach
       only its own half of the channel, which took the RF wiring from 303 fF in the first
       draw to 100 fF, 85 fF over the estimate (doc/layout.md).
     - Rows s11_1g and s11_300m on the extracted core. Met: -9.11 dB at 1 GHz and -11.67 dB at 0.3 GHz, both worst at ss_hot.
   * - 16
     - The image rejection rests on a duty trim of the clock buffer, and rx_1g was never run
       with mismatch.
     - medium
     - rx_1g at tt with the 8 fixed seeds of the locked mismatch rows gave 37.5 to 53.7 dB,
       at least 12 dB over the row, so lo_gen was not changed.
     - `make rx-mismatch`, outside CI, recorded in doc/corners.md (schematic). Rows
       function_tt and function on the extracted core. Met: 38.8 dB worst (ss_cold), 47.4 dB at tt.
   * - 17
     - The LO leaks to RFIN, and no figure of it was stated: the rx_1g records held -73 to
       -75 dBm at f_LO, -51 to -58 dBm at 2 f_LO and -27 to -35 dBm at 4 f_LO into 50 Ohm,
       because the charge that the four switches inject at their edges adds in phase at
       4 f_LO. A radio maker compares these with the receiver spurious-emission limits of its
       market, which are far lower at 4 f_LO.
     - medium
     - rx_1g and rx_300m print the emission at f_LO, 2 f_LO and 4 f_LO at every corner, and the
       datasheet states it. The specification sets no limit, so none is added.
     - doc/datasheet.rst, from the run of commit fa040e6 (extracted): at LO 1.0 GHz -72.6 to
       -74.9 dBm at f_LO, -53.1 to -61.2 dBm at 2 f_LO and -29.0 to -36.6 dBm at 4 f_LO.

Review of the second receiver's plan
------------------------------------

The plan for a quieter receiver, a smaller core and two more drawn blocks was reviewed by
reading it against the first receiver's records, with hand calculations on the as-built
values. The findings below came with the quieter receiver, finding 19 (the receiver's MIM
against the kit's recommendation) with the smaller core, and findings 24 and 25 with the
desense measurement and the documents of the smaller core. "Met" and "missed" name the whole
sign-off run of commit 33c437d (.ci/run on a clean clone), whose receiver benches read the
redrawn core extracted, and for findings 19, 24 and 25 the whole run of commit a9d499c.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A Miller OTA whose input pair carries the 13 mS that the noise needs wants 83 pF of
       C_c per side for f_u = 25 MHz, and loads at a fifth of the pair's g_m fall into triode.
     - high
     - An undegenerated PMOS gain stage (720 um by 0.3 um per side, wells on VDD, 0.77 mA,
       g_m1 12.2 mS at tt) on 240 Ohm rppd loads whose common end the CM loop sets through an
       NMOS sink, ahead of a Miller integrator fed through R_m = 800 Ohm (A1 = 2.1,
       C_c = 8 pF, R_z = 500 Ohm). The first cut, on 360 Ohm loads, left the sink in triode
       at five of the nine corners and without CM loop gain at ff MOS, 1.08 V and 125 C. A
       narrower output NMOS, the lower load drop and the wells on VDD keep the sink saturated
       at every locked and crossed corner (doc/failures/tia_load_sink_hot.md). The TIA's
       noise fell from 91 to 4 units of the source's, against a target of 1.1
       (doc/noise_figure.md).
     - Rows tia_pm_dm, tia_pm_cm and desense at every corner, and the loops rows at both
       crossings of signoff/npath_rx_crossed.toml. Met: 67.5 degrees worst TIA common-mode
       margin at the locked corners (ff_cold), 64.3 at ss MOS with bcs passives, 1.08 V and
       -40 C, and 84.5 at ff MOS, 1.08 V and 125 C; desense 0.60 dB worst (ff_cold). Stretch
       row noise_figure, missed (below).
   * - 19
     - The core's MIM target (174,800 um^2) is the kit's recommendation for a whole chip.
       After the split the receiver still holds about 313,000 um^2, so every drawn block
       passes MIM.gR while the IP is 1.8 times over.
     - medium
     - The shunt capacitance is split into C_d across each pair and C_cm to VSS (56.9 pF and
       16.2 pF), so the core holds 169,363 um^2 of MIM against 396,154 um^2 before. The
       datasheet states the whole receiver's MIM, 325,421 um^2 (C_ac 66,603, both TIAs
       87,990, bias 1,466 um^2), 1.86 times the recommendation, and signoff/pending lists
       it as receiver_mim_um2.
     - The core's drc check in signoff/npath_core.toml. Met: DRC clean including MIM.gR.
       The receiver's total is not met and stays in signoff/pending.
   * - 20
     - A VBB that follows the sinks' V_DSAT fully spans a ratio of 1.38 over the corners, so
       bias_startup fails its 10% window at a locked corner.
     - medium
     - VBB is a copy of the flat current on rppd plus the V_GS difference of two copies of a
       sink finger at the sink's current density and at 0.4 of it, so it follows about 0.43
       V_DSAT. The switches are 180 um for the higher VBB at ss_hot. The NIC's CM amplifier
       has no fixed share and holds the nodes 19 to 37 mV above VBB, so the sinks keep at
       least 65 mV over V_DSAT at every locked and crossed corner, against 26 mV at ff MOS,
       1.08 V and 125 C before (doc/failures/sink_margin_hot.md).
     - Rows bias_startup and bias_startup_mismatch at every corner, and both crossings in
       signoff/npath_rx_crossed.toml. Met: 0.44 us worst at the locked corners, 0 in all 8
       samples, 0 and 0.66 us at the two crossings. Rows s11_1g, s11_300m and power. Met:
       S11 -8.71 dB worst (ss_hot), 15.61 mW at tt.
   * - 21
     - The noise testbench put a mixer-size switch in series with R_s over gamma, so it
       counted gamma R_on / R_s where the mixer adds R_on / R_s.
     - medium
     - The held-on switch is R_on over gamma, a fifth of the mixer's width (36.5 um with the
       180 um switches). On the first receiver the estimate rose from 20.18 to 20.53 dB at tt
       (extracted core, commit 6933dfe).
     - Stretch row noise_figure at every corner. Missed: 10.66 to 11.18 dB (doc/noise_figure.md).
       The best figure, 10.21 dB at tt, came before the TIA sink's headroom was mended.
   * - 22
     - Both kick testbenches stepped the two nodes of a pair by equal and opposite charges,
       so the NIC common-mode loop was never exercised in a transient.
     - low
     - The kick goes to one node of each pair, and nic_stopped, nic_running and core_kick
       print the decay of P - N and of (P + N)/2. Their decay figure is the lower of the two.
     - Rows nic_lo_stopped, nic_lo_running and nic_lo_stopped_mismatch. Met: 43.6 dB worst
       with the clock held, 26.6 dB worst with the LO running (common mode, ss_hot). The new
       kick found a real fault. In the run of commit 62f7679 the common-mode decay with the LO
       running read 1.7 dB at ss_cold and -3.6 dB at ff_cold, because the VBB reference's
       follower rang near 200 MHz and moved VBB and VOCM
       (doc/failures/bias_follower_ring.md). A 1 pF dominant pole mended it.
   * - 23
     - The gain peaks about 10 dB above the wanted point near LO + 1 MHz, and no record gave
       the blocker compression against offset.
     - medium
     - No change of the circuit. The datasheet gives the blocker power for 1 dB of
       desensitization from 2 to 100 MHz offset (model, tt), -15.6 dBm at 2 MHz to +0.4 dBm
       at 100 MHz, with the transistor point at 40 MHz from `make desense-point`: -2.9 dBm on
       the extracted core at tt, where the model gives -3.7 dBm (both on the circuits of
       commit 539a710).
     - `make datasheet-curves` and `make desense-point`, outside CI (doc/datasheet.rst).
   * - 24
     - desense's quadratic drift term left the blocker's decaying offset on the wanted tone,
       so the drop moved 0.65 dB with the window.
     - medium
     - Decaying term and blocker products on LO-period averages
       (failures/desense_window.md).
     - tests/test_desense.py, row desense. Met: 0.38 to 0.67 dB.
   * - 25
     - Documents gave the previous core's figures, emission without mismatch as a die's, and
       clock-held offsets unlabelled.
     - medium
     - Figures from the whole run of a9d499c or naming their runs, an emission caveat,
       offset rows named clock held.
     - That run's values.csv. Met.
