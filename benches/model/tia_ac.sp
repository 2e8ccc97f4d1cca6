* tia_ac: TIA response with its inputs driven differentially at VBB, outputs on the ADC load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/adc_load.spice

VDD vdd 0 {vdd}
XBIAS vdd 0 ibni ibnq ibti ibtq vbb vocm bias

* The core draws the NIC currents as in the receiver, its nodes held at VBB
EHOLD hold 0 vbb 0 1
XCORE hold 0 0 0 0 hold hold hold hold vbb ibni ibnq vdd 0 npath_core

* INPUTS
EP inp_dc 0 vbb 0 1
EN inn_dc 0 vbb 0 1
VP inp inp_dc dc 0 ac 0.5
VN inn inn_dc dc 0 ac 0.5 180

* BOTH TIAS LOAD VOCM AS IN THE RECEIVER
XTIA inp inn outp outn vocm ibti vdd 0 tia
XTIAQ hold hold outqp outqn vocm ibtq vdd 0 tia
* FEEDBACK NETWORK ALONE
* Driven at the output end, with the input end held at VBB
VF fbo 0 dc 0.55 ac 1
XFB fbo hold hold hold tia_fb

XADC1 outp 0 adc_load
XADC2 outn 0 adc_load
XADC3 outqp 0 adc_load
XADC4 outqn 0 adc_load
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Cw_outqp outqp 0 10f
Cw_outqn outqn 0 10f

.control
set num_threads=1
op
wrdata $OPFILE v(vbb) v(vocm)
ac dec 20 1k 5g
wrdata tia_ac.txt v(outp,outn) i(vp) i(vn) i(vf)
rusage totalcputime
.endc
.end
