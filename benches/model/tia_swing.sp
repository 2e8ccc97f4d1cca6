* tia_swing: differential output of the TIA against a DC input current, for its compression
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/adc_load.spice

VDD vdd 0 {vdd}
XBIAS vdd 0 ibni ibnq ibti ibtq vbb vocm bias

* The core draws the NIC currents as in the receiver, its nodes held at VBB
EHOLD hold 0 vbb 0 1
XCORE hold 0 0 0 0 hold hold hold hold vbb ibni ibnq vdd 0 npath_core

* INPUTS
* A common-mode servo holds the inputs' mean at VBB, as the NIC's loop does, and 1 mA
* per volt of ctl is fed in differentially
BCP 0 inp i = v(hold) - (v(inp) + v(inn))/2
BCN 0 inn i = v(hold) - (v(inp) + v(inn))/2
VI ctl 0 dc 0
BP 0 inp i = v(ctl)*1m
BN 0 inn i = -v(ctl)*1m

XTIA inp inn outp outn vocm ibti vdd 0 tia
XTIAQ hold hold outqp outqn vocm ibtq vdd 0 tia
XADC1 outp 0 adc_load
XADC2 outn 0 adc_load

.control
set num_threads=1
op
wrdata $OPFILE v(vbb) v(vocm)
dc VI -0.4 0.4 4m
wrdata tia_swing.txt v(outp,outn)
rusage totalcputime
.endc
.end
