* nic_running: kick at one node of each baseband pair with the LO running at 1.0 GHz
.include $ROOT/cells/npath_rx.spice
.include $ROOT/benches/adc_load.spice

VDD vdd 0 {vdd}
VRF rfin 0 dc 0 portnum 1 z0 50
.param flo=1e9
VCK clksrc 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
RCK clksrc clk 50

XRX rfin clk ioutp ioutn qoutp qoutn bbip bbin bbqp bbqn vdd 0 npath_rx_nodes
XADC1 ioutp 0 adc_load
XADC2 ioutn 0 adc_load
XADC3 qoutp 0 adc_load
XADC4 qoutn 0 adc_load

* Ten times the default charge tolerance, so that the 10 ps step limit and the clock edges set
* the time step. On the schematic at tt this cut a quarter of the iterations and moved the
* figures by less than 0.03 dB (doc/bench_speed.md).
.option chgtol=1e-13

* KICK
* One 30 ps step through 0.5 pF into the P node of each pair, so that both the differential
* and the common mode ring. The N nodes carry the same capacitor to ground.
VKP kickp 0 pwl(0 0 150n 0 150.03n 1)
XKIP kickp bbip cap_cmim w=18.2u l=18.2u
XKIN 0 bbin cap_cmim w=18.2u l=18.2u
XKQP kickp bbqp cap_cmim w=18.2u l=18.2u
XKQN 0 bbqn cap_cmim w=18.2u l=18.2u

* KLU and the truncation tolerance of rx_1g. The kick decays at tt and ss_hot stayed within
* 0.001 dB of the default tolerance.
.option klu trtol=14

.ic v(xrx.xlo.i)=0 v(xrx.xlo.ib)={vdd} v(xrx.xlo.q)=0 v(xrx.xlo.qb)={vdd}

.control
set num_threads=1
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
tran 5p 560n 0 10p
wrdata kick.txt v(bbip) v(bbin) v(bbqp) v(bbqn) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
rusage totalcputime
.endc
.end
