# CI reached 30 minutes with the model benches

The first whole run with model_agreement and model_linearity (.ci/run on commit a86d983) took
1798 s on 8 cores, against 1370 s before. model_agreement adds one receiver transient at tt,
and every run was about a quarter slower than in the run of commit 34ccce9 (rx_1g at tt took
554 s against 450 s). signoff starts the benches in the order of the locked rows, not of the
configuration, so with eight at a time the four nic_running runs (about 10 minutes each) started
last, the final one 16.7 minutes into the run, and ended at 27.7 minutes.

Fix: the sign-off runs twelve benches at once on the 8 cores (SIGNOFF_JOBS in the Makefile),
so nic_running starts with the other long benches and the cores stay busy to the end. Each
ngspice run still has one thread. The tests, the model build and the core's extraction run side
by side before the sign-off. The LO block run of the model benches runs 7 LO periods in 4 ps
steps instead of 11 in 2 ps, which moved the model's gain at tt by 0.002 dB. The next whole run
(commit fa040e6) took 1632 s. With twelve runs on eight cores, the time that each ngspice run
reports (its elapsed time) is about half as long again as with eight at a time: rx_1g at tt
reported 838 s against 554 s.
