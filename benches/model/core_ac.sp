* core_ac: baseband node admittance of the core (shunt capacitors and NIC), switches off,
* differential and common mode, and the capacitance of the RF node and of the input coupling
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/rf_coupling.spice

VDD vdd 0 {vdd}
XBIAS vdd 0 ibni ibnq ibti ibtq vbb vocm bias

* Both TIAs draw their currents and load VOCM as in the receiver, inputs held at VBB
EHOLD hold 0 vbb 0 1
XTIAI hold hold outip outin vocm ibti vdd 0 tia
XTIAQ hold hold outqp outqn vocm ibtq vdd 0 tia

* NODES
EP bbp_dc 0 vbb 0 1
EN bbn_dc 0 vbb 0 1
EQ bbq_dc 0 vbb 0 1
VP bbip bbp_dc dc 0 ac 0.5
VN bbin bbn_dc dc 0 ac 0.5 180
VQP bbqp bbq_dc dc 0
VQN bbqn bbq_dc dc 0
VRF rf bbq_dc dc 0 ac 1

XCORE rf 0 0 0 0 bbip bbin bbqp bbqn vbb ibni ibnq vdd 0 npath_core

* INPUT COUPLING
* Driven from the pad with the RF side grounded, and from the RF side with the pad grounded
VPAD pad 0 dc 0 ac 1
XIN1 pad 0 0 rf_coupling
VAC acrf 0 dc 0 ac 1
XIN2 0 acrf 0 rf_coupling

.control
set num_threads=1
op
wrdata $OPFILE v(vbb) v(vocm)
ac dec 20 100k 3g
wrdata core_ac.txt i(vp) i(vn) i(vrf) i(vpad) i(vac)

* COMMON MODE
* Both nodes of the I pair in phase, with the RF node held
alter vn acphase=0
alter vrf acmag=0
ac dec 20 100k 3g
wrdata core_cm.txt i(vp) i(vn)
rusage totalcputime
.endc
.end
