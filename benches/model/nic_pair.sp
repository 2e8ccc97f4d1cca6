* nic_pair: differential current of the NIC pair against the node voltage, Cs and Rz shorted
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VDD vdd 0 {vdd}
XBIAS vdd 0 ibni ibnq ibti ibtq vbb vocm bias

* Both TIAs draw their currents and load VOCM as in the receiver, inputs held at VBB
EHOLD hold 0 vbb 0 1
XTIAI hold hold outip outin vocm ibti vdd 0 tia
XTIAQ hold hold outqp outqn vocm ibtq vdd 0 tia

* NODES
VD vd 0 dc 0
BP bbip 0 v = v(vbb) + v(vd)/2
BN bbin 0 v = v(vbb) - v(vd)/2
EQ bbq 0 vbb 0 1

XCORE bbq 0 0 0 0 bbip bbin bbq bbq vbb ibni ibnq vdd 0 npath_core

* The short between the pair's sources carries the current that Cs and Rz carry in use
VSHORT $PAIR_S1 $PAIR_S2 dc 0

.control
set num_threads=1
op
wrdata $OPFILE v(vbb) v(vocm)
dc VD -0.2 0.2 2m
wrdata nic_pair.txt i(vshort)
rusage totalcputime
.endc
.end
