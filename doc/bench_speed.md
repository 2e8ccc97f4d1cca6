# Testbench speed

Most of the sign-off run's time goes into the transients that run the LO at 1.0 GHz: desense
(two of 350 ns), nic_running (560 ns), rx_1g (350 ns) and the receiver run of model_agreement
(350 ns), and into rx_300m (350 ns at a 30 ps step). Every time point takes about four Newton
iterations, and the 10 ps step limit and the clock edges set the number of time points. On the
second receiver's extracted core the circuit has 1,478 equations.

## Truncation tolerance and desense in two runs

With the smaller core the LO-running transients still cost nearly all of the sign-off run's
CPU time. The step limit (10 ps, 30 ps in rx_300m) sets most steps, and the truncation test
rejects a tenth of them near the clock edges. Twice the default truncation tolerance
(`trtol=14`) removes most rejected steps and leaves the step limit alone. It is set in rx_1g,
rx_300m, desense, nic_running, the receiver run of model_agreement, and the decks of
`make power-split` and `make desense-point`.

The runs below are rx_1g decks on the extracted core of commit f4613e5, six runs sharing the
8 cores, with the CPU time that `/usr/bin/time` reports. The reference run halves the step
limit to 5 ps at the default tolerance.

| Corner | Setting | Iterations | Accepted points | CPU (s) | gain_db | rejection_db | s11_db |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | default tolerance, 10 ps (before) | 212,315 | 50,679 | 723 | 18.490 | 23.173 | -10.244 |
| tt | trtol=14, 10 ps (now) | 169,637 | 43,406 | 579 | 18.508 | 23.227 | -10.244 |
| tt | default tolerance, 5 ps (reference) | 256,586 | 78,405 | 879 | 18.506 | 23.238 | -10.235 |
| ss_hot | default tolerance, 10 ps (before) | 167,669 | 46,443 | 577 | 15.855 | 24.770 | -8.472 |
| ss_hot | trtol=14, 10 ps (now) | 153,551 | 43,406 | 531 | 15.852 | 24.772 | -8.465 |

At tt gain and S11 move by 0.018 dB and under 0.001 dB, and rejection by 0.054 dB. That is
just over 0.05 dB, and the move is toward the reference, which the old setting missed by 0.065 dB in rejection, while the new setting lies
within 0.011 dB of it in all three figures. At ss_hot the three figures move by 0.007 dB at
most. The same comparison on the old core at tt (commit b4ed8c7, reference at 5 ps) gave the
new setting within 0.012 dB of the reference and the old one 0.061 dB off in S11.

nic_running with `trtol=14` gave the same decays as before to 0.001 dB at tt and ss_hot
(49.782 and 46.517 dB), and 54.05 dB at ff_cold against 54.04 dB.

desense holds two transients, the receiver without and with the blocker, so it ran 20 to
26 minutes a corner in a loaded whole run. It is now a command bench (meas/desense.py) that
renders benches/desense.sp twice and runs the two transients as separate ngspice runs side by
side, so no single run takes longer than rx_1g. Its CPU time is unchanged.

### What was tried and not kept

All on the extracted core at tt unless named, against the reference runs above.

- A 20 ps step limit with `trtol=14` or `trtol=20`: 20 to 38% fewer iterations, but gain at
  ss_hot moved by 0.08 dB, and rejection and S11 at tt by up to 0.07 and 0.2 dB (old core).
- Trapezoidal integration at 10 to 20 ps: no fewer iterations at 10 ps, and errors of 0.05 to
  0.19 dB in rejection or S11 at 15 and 20 ps (old core).
- A square-wave clock with tanh edges from a B source, which sets no breakpoints: 11% fewer
  iterations and figures within 0.015 dB of the reference at tt, but the image rejection at
  ff_cold fell from 58.4 to 32.2 dB and nic_running's decay from 54.0 to 24.2 dB in the whole
  run of 2898ea7 (failures/tanh_clock.md).
- A kick at 75 or 100 ns in nic_running: the common-mode decay at ss_hot fell from 46.5 to
  26.5 and 28.6 dB, because the start of the LO had not settled by then.
- `ac dec 10` in the loops testbench: 244 s against 248 s at tt, since its operating points
  take most of the run.
- Looser Newton tolerances (`abstol=1e-10`, `vntol=1e-5`): 2% fewer iterations.

## Solver

A 15 ns scratch run of the rx_1g deck at tt (extracted core, commit f979284, `rusage all`)
shows where the time goes:

| Solver | Time points | Iterations | Load (s) | Factor (s) | Solve (s) | Analysis (s) |
| --- | --- | --- | --- | --- | --- | --- |
| sparse (default) | 2,247 | 9,271 | 20.9 | 15.7 | 1.6 | 39.8 |
| KLU | 2,247 | 9,271 | 14.9 | 1.3 | 0.4 | 17.8 |

The default sparse solver fills 8,654 entries into the 8,043 of the matrix and spends 40% of
the run factoring it. KLU fills 1,362 and takes the same steps and iterations, so it changes
nothing but the rounding. desense, nic_running, rx_1g, rx_300m and benches/model/rx_agreement.sp
now set `.option klu`. noise.sp keeps the default solver, because KLU breaks `.noise`, and the
short AC and clock-held decks were left alone. What remains is device evaluation, mostly PSP.

## Loops operating points

The loops testbench computed its first operating point by a 2 us transient (`optran`), but
`reset` drops that setting, so the 14 AC runs after it took plain Newton and gmin stepping. At
tt this put the divider at its midpoint with every switch off, and at ss_cold and
ss_cold_low_bcs gmin stepping and source stepping failed and ngspice's default 10 us transient
took over, which made the run about 23 CPU-min (failures/loops_reset_op.md).
tools/make_loops_deck.py now gives the optran line again after every `reset`. Each operating
point then costs one 2 us transient, about 10 s, so the run takes under 3 CPU-min at tt (154 s),
ss_cold (170 s) and ss_cold_low_bcs (157 s). At tt it is slower than before (97 s), because
the gmin stepping it replaces was cheap there.

## Before and after at tt

All runs are on the extracted core (loops reads the schematic), made with `signoff sim
signoff/npath_rx.toml BENCH --corner tt --out build/DIR`. Before is commit f979284 (runs
before_*), after is commit 5d2976f (runs klu_* and fix_*). The time is what `rusage
totalcputime` prints, which is the wall time of the run (ngspice says "Total elapsed time").
Every run had a core to itself, and its CPU time in `ps` matched its wall time. The runs shared
the 8 cores with six to eight other ngspice runs, so the time points are given as well.

| Bench | Run before | Run after | Time before (s) | Time after (s) | Time points | Figure | Before | After |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| rx_1g | before_rx_1g_tt | klu_rx_1g_tt | 924 | 505 | 52,381 in both | gain_db | 18.709 | 18.709 |
| | | | | | | rejection_db | 23.670 | 23.670 |
| | | | | | | s11_db | -11.115 | -11.115 |
| | | | | | | irr_db | 46.004 | 46.004 |
| desense | before_desense_tt | klu_desense_tt | 1439 | 802 | 43,406 + 43,406 in both | gain_db | 18.675 | 18.675 |
| | | | | | | gain_blocked_db | 18.450 | 18.450 |
| | | | | | | gain_drop_db | 0.225 | 0.225 |
| nic_running | before_nic_running_tt | klu_nic_running_tt | 1003 | 598 | 69,447 in both | decay_db | 47.914 | 47.914 |
| | | | | | | decay_cm_db | 48.325 | 48.326 |
| loops | before_loops_tt | fix_loops_tt | 97 | 154 | 15 operating points | pm_tia_dm_deg | 83.131 | 83.131 |
| | | | | | | pm_tia_cm_deg | 81.167 | 80.920 |
| | | | | | | pm_nic_cm_deg | 89.598 | 89.600 |
| | | | | | | pm_vocm_deg | 80.780 | 80.955 |

With KLU every figure is the same to the printed digits and the time points are the same. The
rx_1g records differ by at most 13 uV at the RF port and 0.21 uV at the outputs, and the
desense records by 7 nV, which is rounding. The loops figures move because the AC runs now see
the held divider state (failures/loops_reset_op.md).

## Other corners

The after runs at other corners are compared with the before decks where those were run here,
and otherwise with the whole run of 62f7679 (same circuits, figures printed to two decimals in
the README).

| Bench | Corner | Run before | Run after | Time before (s) | Time after (s) | Figure | Before | After |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| rx_1g | ss_cold | whole run of 62f7679 | klu_rx_1g_ss_cold | | 338 | gain_db | 17.39 | 17.392 |
| | | | | | | rejection_db | 24.77 | 24.767 |
| | | | | | | s11_db | -10.53 | -10.527 |
| | | | | | | irr_db | 37.4 | 37.425 |
| rx_300m | tt | whole run of 62f7679 | klu_rx_300m_tt | | 235 | gain_db | 19.02 | 19.016 |
| | | | | | | s11_db | -12.34 | -12.341 |
| loops | ss_cold_low_bcs | before_loops_ss_cold_low_bcs | fix_loops_ss_cold_low_bcs | 684 | 157 | pm_tia_dm_deg | 81.506 | 81.506 |
| | | | | | | pm_tia_cm_deg | 55.459 | 55.270 |
| | | | | | | pm_nic_cm_deg | 94.722 | 94.723 |
| | | | | | | pm_vocm_deg | 78.377 | 78.565 |
| loops | ss_cold | time-out in the whole run | fix_loops_ss_cold | | 170 | pm_tia_dm_deg | | 83.188 |
| | | | | | | pm_tia_cm_deg | | 61.231 |
| | | | | | | pm_nic_cm_deg | | 94.007 |
| | | | | | | pm_vocm_deg | | 82.271 |

rx_1g at ss_cold took 46,380 time points. The loops run with the before deck at
ss_cold_low_bcs took 684 s here, against about 23 CPU-min in the whole run, because most of it
is the 10 us fallback transients and this machine was less loaded. The TIA common-mode margin
at the cold corners is small on both decks (failures/loops_reset_op.md).

## Expected time of a sign-off run

The whole run of 62f7679 took about 500 CPU-min, of which the five LO-running transients
(desense, nic_running, rx_1g and rx_300m at four corners, and the receiver run of
model_agreement at tt) took nearly all, and loops at ss_cold and ss_cold_low_bcs about 46. KLU
cut the CPU time of each transient at tt to 0.55 to 0.60 of its former value, and loops now
takes under 3 CPU-min at the corners where it took 23. The expected CPU per run, scaled from
the whole run's figures by the tt ratios, and the tt figures measured here:

| Bench | Whole run of 62f7679 (min) | Expected (min) | Measured at tt here (min) |
| --- | --- | --- | --- |
| desense | about 40 at each corner | about 22 | 13.4 |
| nic_running | about 28 | about 17 | 10.0 |
| rx_1g | about 28 | about 15 | 8.4 |
| rx_300m | about 15 | about 8 | 3.9 |
| model_agreement, receiver run (tt) | not listed, same transient as rx_1g | about 15 | |
| loops | 3.5, and 23 at ss_cold and ss_cold_low_bcs | under 3 | 2.6 |

That is about 290 minutes for the three configurations, or 36 minutes on 8 cores, if every run
is as slow as in the whole run, and about 175 CPU-min (about 22 minutes on 8 cores) at the
rates measured here. The per-run figures of the whole run are wall times as well, and that run
started up to 12 benches per configuration with the three configurations side by side on 8
cores, so its per-run figures include waiting for a core. The longest single run is desense, so
the benches stay listed by their longest run and desense starts first. It still takes more than
10 CPU-min. Its two transients are needed (failures/desense_one_transient.md), and the step
limit is held by the figures (failures/rx_step_control.md).

## What was tried and not kept

- Parallel MIM units of the extracted core merged into one device with m (64 baseband units
  into four, ten Cs units into two), as the schematic writes them. The equations fell from
  1,478 to 1,410, and a 15 ns scratch run with KLU took 19.8 s against 20.2 s and 22.0 s for
  the unmerged netlist run just before and after it, which is within the spread of a busy
  machine. tools/merge_fingers.py was left as it was. The parallel rppd units were not merged,
  because copies made with m share one mismatch draw and the schematic writes them as separate
  instances.
- The loops AC runs with `alter` on the probe sources' AC magnitudes instead of `alterparam`
  and `reset`, and direct Newton for the operating points after the first. The direct Newton
  failed from the previous solution, and the transient that followed stopped with "timestep
  too small".
- KLU in the loops deck. At tt it took 111 s against 97 s, which is within the spread, because
  most of that run is 15 operating points on a small matrix per receiver copy.

Not tried in this round: a shorter settling time before the window and an earlier kick
(failures/kick_drift.md and the rx_1g trial below show what 50 ns less of settling did on the
first receiver), and other step settings for rx_1g and rx_300m (failures/rx_step_control.md).

## Charge tolerance (first receiver)

These changes were made on the first receiver's schematic and are still in the decks.

### What was changed

- desense and nic_running set `.option chgtol=1e-13`, ten times the ngspice default. The
  truncation-error test then rejects no step, and the 10 ps step limit and the breakpoints of
  the clock source set every step. Both transients of desense now take the same number of time
  points at tt (43,406), because the steps no longer depend on the signals.
- rx_1g is listed ahead of nic_running in signoff/npath_rx.toml, because nic_running at
  ff_cold should now take about 8 CPU-min against 9.4 for rx_1g (see the last section).

Everything else is unchanged: reltol = 1e-3 with Gear integration, the 10 ps step limit (30 ps
in rx_300m), 150 ns of settling, the 200 ns window, the two transients of desense and the kick
at 150 ns in nic_running. rx_1g and rx_300m keep the kit defaults because their S11 and image
rejection move with the step control (failures/rx_step_control.md).

### Before and after at tt

All runs are on the schematic, made with `signoff sim signoff/npath_rx.toml BENCH --corner tt`.
Before is commit 2dfeaf5, after is commit e5a3548. The time is what `rusage totalcputime`
prints. These runs shared the 8 cores with other simulations (four to eight ngspice runs at
once), and the same deck took up to 1.3 times longer in a busier hour, so the time points are
given as well.

| Bench | Time before (s) | Time after (s) | Time points before | Time points after | Figure | Before | After | Change |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| desense | 1082 | 865 | 52,828 + 52,251 | 43,406 + 43,406 | gain_db | 18.257 | 18.236 | -0.021 |
| | | | | | gain_blocked_db | 18.315 | 18.301 | -0.014 |
| | | | | | gain_drop_db | -0.058 | -0.065 | -0.007 |
| nic_running | 827 | 674 | 85,111 | 69,447 | decay_db | 38.840 | 38.845 | +0.005 |

The Newton iterations fell by a quarter in both benches (desense 167,126 for each transient
against about 220,000, scaled from a 700 ns run of the before deck, and nic_running 268,295
against 356,967). A second before run of nic_running in the same hour as the after runs took
986 s, and in a quieter hour decks with the after settings took 693 s and 564 s. The Q pair of
nic_running, which the worst-case figure does not use, moved from 44.17 to 44.08 dB.

rx_1g, rx_300m, loops, bias_startup, nic_stopped and noise are unchanged. nic_stopped takes
11 s at tt (584 time points), so it was left alone.

### Checks at other corners

desense at ff_cold, same commits, run within the same hour:

| | Time (s) | Time points | gain_db | gain_blocked_db | gain_drop_db |
| --- | --- | --- | --- | --- | --- |
| Before | 1468 | 57,689 + 56,619 | 19.785 | 19.829 | -0.044 |
| After | 923 | 43,406 + 44,094 | 19.820 | 19.793 | +0.027 |

The drop moves by 0.07 dB at ff_cold, more than at tt. The row is a drop of at most 1 dB.
Both gains are numerically soft at this corner: the blocked gain still rises by 0.06 dB for
each 10 ns that its window starts later at 150 ns, and the present clean gain (19.785 dB)
differs by 0.035 dB from the gain that rx_1g reads at ff_cold (19.82 dB) with the same tone.
With the larger charge tolerance the clean gain equals the rx_1g figure. A charge tolerance
of 3e-14 gave the same shift (drop +0.031 dB at ff_cold, -0.068 dB at tt) and saved less.

nic_running at ss_hot, same commits, run within the same hour:

| | Time (s) | Time points | decay_db |
| --- | --- | --- | --- |
| Before | 789 | 73,926 | 35.186 |
| After | 732 | 69,447 | 35.191 |

The saving is smaller at ss_hot, where the before run already rejected few steps (2,238,
against 12,324 at tt). rx_1g at ss_hot was not rerun, because neither its deck nor the [spice]
options changed.

### What was tried and not kept

All on the schematic at tt, each against the before run of its bench.

| Variant | Time points | Result |
| --- | --- | --- |
| rx_1g, 20 ps step limit | 44,252 and 12,251 rejected | irr 51.9 to 42.5 dB, S11 -0.04 dB, no time saved |
| rx_1g, chgtol = 1e-13 | 43,406 | S11 -11.874 to -11.809 dB |
| rx_1g, chgtol = 3e-14 | 45,888 | S11 +0.049 dB, gain -0.027 dB |
| rx_1g, abstol = 1e-10 and vntol = 1e-5 | 52,846 | irr -0.96 dB, about 4% fewer iterations |
| rx_1g, window from 100 ns (from the before record) | | gain -0.07 dB, S11 -12.21 dB against -11.87 dB |
| desense, chgtol = 1e-13 with a 20 ps step limit | 29,404 + 30,099 | drop -0.058 to -0.165 dB |
| desense in one transient, blocker from 350 ns | 105,043 for 700 ns | blocked gain not settled (failures/desense_one_transient.md) |
| nic_running, chgtol = 1e-13 with a 20 ps step limit | 47,046 | decay 38.84 to 36.93 dB |
| nic_running, kick at 100 ns | 77,507 | Q pair picks up settling drift (failures/kick_drift.md) |

A shorter window was not tried. The 5 MHz tone needs 200 ns for one whole period, and a
100 ns window would hold only the 10, 20 and 40 MHz offsets. The output step of `tran` (5 ps)
was not varied. The records hold every accepted time point (52,846 rows for 52,846 accepted
points in one rx_1g run), so it does not set their size, and its effect on the steps was not
measured.

### Expected time of a sign-off run

Scaled from the CI run on commit 845d162 by the ratios above, desense should take about
10 CPU-min at ff_cold instead of 15.2, and nic_running about 7.3 at tt and 8 at ff_cold instead
of 9.7 and 10.8. At the slow corners both benches save less than a tenth. rx_1g stays at about
7 at tt and 9.4 at ff_cold. The whole run should fall from 150 to 165 single-thread minutes to
about 133 to 148.
