* rx_300m: receiver at LO 0.3 GHz, tone at LO + 5 MHz, -40 dBm
.include $ROOT/cells/npath_rx.spice
.include $ROOT/benches/adc_load.spice

.param flo=0.3e9
.param emf=6.325m

VDD vdd 0 {vdd}

* PORT
* -40 dBm available is 6.325 mV of EMF into 50 Ohm
VRF rfin 0 dc 0 portnum 1 z0 50 sin(0 {emf} {flo+5e6})

* CLOCK
VCK clksrc 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
RCK clksrc clk 50

XRX rfin clk ioutp ioutn qoutp qoutn vdd 0 npath_rx
XADC1 ioutp 0 adc_load
XADC2 ioutn 0 adc_load
XADC3 qoutp 0 adc_load
XADC4 qoutn 0 adc_load

* KLU, because the default sparse solver spent 40% of the run factoring the matrix. noise.sp
* keeps the default, because KLU breaks .noise.
.option klu

* Twice the default truncation tolerance, as in rx_1g
.option trtol=14

.ic v(xrx.xrx.xlo.i)=0 v(xrx.xrx.xlo.ib)={vdd} v(xrx.xrx.xlo.q)=0 v(xrx.xrx.xlo.qb)={vdd}

.control
set num_threads=1
save v(rfin) v(ioutp) v(ioutn) v(qoutp) v(qoutn) vdd#branch v(xrx.bbi_p) v(xrx.bbi_n)
tran 5p 350n 0 30p
wrdata rx.txt v(rfin) v(ioutp) v(ioutn) v(qoutp) v(qoutn) vdd#branch
wrdata nodes.txt v(xrx.bbi_p) v(xrx.bbi_n)
rusage totalcputime
.endc
.end
