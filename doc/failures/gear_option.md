# `.option gear` is ignored by ngspice 45

Runs with `.option gear` were identical to trapezoidal ones, and a held-clock run showed a
37 uA alternating supply current from trapezoidal ringing. The option is written
`method=gear`, which is what signoff/npath_rx.toml passes to every run.
