* desense: receiver at LO 1.0 GHz, wanted tone at LO + 5 MHz (-40 dBm) and a blocker of EMF $BLOCKER V at LO + 40 MHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/npath_rx.spice
.include $ROOT/benches/adc_load.spice

.param flo=1e9
.param emf=6.325m

VDD vdd 0 {vdd}

* PORT
VRF rfin far dc 0 portnum 1 z0 50 sin(0 {emf} {flo+5e6})
VFAR far 0 sin(0 $BLOCKER {flo+40e6})

* CLOCK
VCK clksrc 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
RCK clksrc clk 50

XRX rfin clk ioutp ioutn qoutp qoutn vdd 0 npath_rx
XADC1 ioutp 0 adc_load
XADC2 ioutn 0 adc_load
XADC3 qoutp 0 adc_load
XADC4 qoutn 0 adc_load

* Ten times the default charge tolerance, so that the 10 ps step limit and the clock edges set
* the time step. On the schematic at tt this cut a quarter of the iterations and moved the
* figures by less than 0.03 dB (doc/bench_speed.md).
.option chgtol=1e-13

* KLU and the truncation tolerance of rx_1g
.option klu trtol=14

.ic v(xrx.xrx.xlo.i)=0 v(xrx.xrx.xlo.ib)={vdd} v(xrx.xrx.xlo.q)=0 v(xrx.xrx.xlo.qb)={vdd}

.control
set num_threads=1
save v(rfin) v(ioutp) v(ioutn) v(qoutp) v(qoutn) vdd#branch
tran 5p 350n 0 10p
wrdata $RECORD v(rfin) v(ioutp) v(ioutn) v(qoutp) v(qoutn) vdd#branch
rusage totalcputime
.endc
.end
