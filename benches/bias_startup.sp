* bias_startup: supply ramp from 0 V in 10 us with the clock held, 20 us past the ramp
.include $ROOT/benches/rx_probed.spice
.include $ROOT/cells/rf_coupling.spice
.include $ROOT/benches/adc_load.spice

.param sel=0 inj=0

VDD vdd 0 pwl(0 0 10u {vdd})
VRF rfin 0 dc 0 portnum 1 z0 50
VCK clksrc 0 dc 0
RCK clksrc clk 50

XRX rfin clk ioutp ioutn qoutp qoutn bbip bbin bbqp bbqn vdd 0 rx_probed
XADC1 ioutp 0 adc_load
XADC2 ioutn 0 adc_load
XADC3 qoutp 0 adc_load
XADC4 qoutn 0 adc_load

.control
set num_threads=1
save v(vdd) v(xrx.vbb) v(xrx.vocm) v.xrx.vamni#branch v.xrx.vamnq#branch v.xrx.vamti#branch v.xrx.vamtq#branch
tran 10n 30u 0 20n
let ib_nic_i = v.xrx.vamni#branch
let ib_nic_q = v.xrx.vamnq#branch
let ib_tia_i = v.xrx.vamti#branch
let ib_tia_q = v.xrx.vamtq#branch
wrdata startup.txt v(vdd) v(xrx.vbb) v(xrx.vocm) ib_nic_i ib_nic_q ib_tia_i ib_tia_q
rusage totalcputime
.endc
.end
