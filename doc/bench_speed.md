# Testbench speed

Most of the sign-off run's time goes into the transients that run the LO at 1.0 GHz: desense
(two of 350 ns), nic_running (560 ns) and rx_1g (350 ns). Nearly all of it is PSP evaluation.
On the tt record of rx_1g about two thirds of the time points sit at the 10 ps step limit, and
the rest cluster at the clock edges and the LO edges that follow them.

## What was changed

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

## Before and after at tt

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

## Checks at other corners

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

## What was tried and not kept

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

## Expected time of a sign-off run

Scaled from the CI run on commit 845d162 by the ratios above, desense should take about
10 CPU-min at ff_cold instead of 15.2, and nic_running about 7.3 at tt and 8 at ff_cold instead
of 9.7 and 10.8. At the slow corners both benches save less than a tenth. rx_1g stays at about
7 at tt and 9.4 at ff_cold. The whole run should fall from 150 to 165 single-thread minutes to
about 133 to 148.
