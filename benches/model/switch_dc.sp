* switch_dc: conductance of the LO0 switch against its gate voltage, and its current
* against the voltage across it when fully on
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VDD vdd 0 {vdd}
XBIAS vdd 0 ibni ibnq ibti ibtq vbb vocm bias

* Both TIAs draw their currents and load VOCM as in the receiver, inputs held at VBB
EHOLD hold 0 vbb 0 1
XTIAI hold hold outip outin vocm ibti vdd 0 tia
XTIAQ hold hold outqp outqn vocm ibtq vdd 0 tia

EB bb 0 vbb 0 1
VG lo0 0 dc 0
VS vs 0 dc 1m
BRF rf 0 v = v(vbb) + v(vs)

XCORE rf lo0 0 0 0 bb bb bb bb vbb ibni ibnq vdd 0 npath_core

.control
set num_threads=1
op
wrdata $OPFILE v(vbb) v(vocm)
dc VG 0 $VDD 5m
wrdata switch_gate.txt i(brf)
alter VG dc = $VDD
dc VS -0.2 0.2 2m
wrdata switch_on.txt i(brf)
rusage totalcputime
.endc
.end
