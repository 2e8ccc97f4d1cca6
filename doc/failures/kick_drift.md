# An earlier kick let settling drift into nic_running

With the kick at 100 ns instead of 150 ns, nic_running at tt read a worst decay of 38.75 dB
against 38.84 dB, but the Q pair alone moved from 44.2 to 48.3 dB. Measured against the last
LO period before 150 ns, the Q residue still drifts by 16 uV between 100 and 150 ns, and the
late peak after the kick is only 40 uV.

Fix: the kick stays at 150 ns.
