# Time-outs in the first whole run of the second receiver

The whole run of .ci/run on a clean clone of commit 62f7679 took 3299 s from the pip install
to the last verdict on 8 cores, and two benches gave no value because they reached their
time-outs: rx_1g at ff_cold (30 minutes) and loops at ss_cold (20 minutes). Four ngspice runs
of other work (model sweeps, a desense run and an operating-point check) shared the machine
for the first 25 minutes, so every run was slower than alone.

The second receiver's netlists are larger. The extracted core holds about three times the
gate fingers of the first (merged into the same 33 devices, with more coupling capacitors),
and the TIA and NIC devices are wider. In that run desense took about 26 minutes of CPU per
corner, nic_running about 24, and loops at ss_cold_low_bcs 23 (signoff/npath_rx_crossed.toml).

Fix: the time-outs of rx_1g and desense are 60 minutes, nic_running 45, rx_300m and loops 40.
This only lets the runs finish. CI at 30 minutes on 8 cores needs the CPU time of the long
testbenches cut, which was not done.

Later fix: the LO-running transients use ngspice's KLU solver, which takes the same time
points and iterations and spends far less time factoring the matrix, and every loops analysis
finds its operating point by the held-state transient instead of gmin stepping, which had
fallen back to a 10 us transient at the cold corners (bench_speed.md, loops_reset_op.md). The
whole run of commit 33c437d took 1413 s on 8 cores, with desense the longest single run at
17 to 18 minutes.
