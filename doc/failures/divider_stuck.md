# Divider stuck at ss_hot with a 2.6 GHz clock

The first latch was two clocked inverters with a weak keeper. The two latches then formed a
loop with no regeneration, and a slow transition at ss_hot settled at I = IB and Q = QB, after
which the divider stopped.

Fix: a cross-coupled pair stores the state and is written from both rails through clocked
tails, so it regenerates in both clock phases. The divider now toggles at 3.4 GHz at ss_hot
(lo_gen block testbench).
