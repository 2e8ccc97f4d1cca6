# The loops AC runs used an operating point with no LO phase high

The loops testbench finds its first operating point by ngspice's transient method
(`optran 0 0 0 10n 2u 0`) and checks the held divider states on it (phases.txt). Each of the
14 AC runs that follow comes after `alterparam` and `reset`, and `reset` drops the optran
setting. Their operating points were found by plain Newton and dynamic gmin stepping instead,
which leave the divider latches at their midpoint (failures/divider_metastable_op.md), so every
AC run saw the four switches off and the four held states gave the same loop gains. At tt the
TIA differential phase margin read 83.1 deg for both pairs in every state (schematic, commit
f979284, run before_loops_tt). At ss_cold and at ss_cold_low_bcs gmin stepping and
source stepping failed, and ngspice's default transient fallback (10 us) took the run to about
23 CPU-min.

Fix: tools/make_loops_deck.py gives the optran line again after every `reset`, so that each AC
run starts from the same held state that phases.txt shows. At tt the pair whose switches are
on now reads 88.3 deg and the other pair 83.1 deg. The worst cases moved by less than 0.3 deg
(table in bench_speed.md). The run takes 2.6 CPU-min at tt and 2.8 at ss_cold.

At ss_cold_low_bcs the old deck's transient fallback left every switch off as well (81.5 deg
for both pairs in every state), and the worst cases moved by less than 0.2 deg. The TIA common-mode margin is small at the cold corners on both
decks: 55.46 deg before and 55.27 deg after at ss_cold_low_bcs against a limit of 55, and
61.2 deg at ss_cold, where the old deck gave no value because it reached its time-out.
