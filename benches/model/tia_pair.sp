* tia_pair: differential current into the TIA's Miller nodes against its input, Miller nodes held
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/adc_load.spice

VDD vdd 0 {vdd}
XBIAS vdd 0 ibni ibnq ibti ibtq vbb vocm bias

* The core draws the NIC currents as in the receiver, its nodes held at VBB
EHOLD hold 0 vbb 0 1
XCORE hold 0 0 0 0 hold hold hold hold vbb ibni ibnq vdd 0 npath_core

* INPUTS
VD vd 0 dc 0
BP inp 0 v = v(vbb) + v(vd)/2
BN inn 0 v = v(vbb) - v(vd)/2

XTIA inp inn outp outn vocm ibti vdd 0 tia
XTIAQ hold hold outqp outqn vocm ibtq vdd 0 tia
XADC1 outp 0 adc_load
XADC2 outn 0 adc_load

* The Miller nodes are shorted, so the short carries half the difference of the currents
* that the gain stage drives through R_m, and the output stage stays balanced
VHOLD xtia.xota.d1 xtia.xota.d2 dc 0

.control
set num_threads=1
op
wrdata $OPFILE v(vbb) v(vocm)
dc VD -0.2 0.2 2m
wrdata tia_pair.txt i(vhold)
rusage totalcputime
.endc
.end
