* lo_tran: the four LO phases at the switch gates, from the receiver with its baseband
* nodes held at VBB, over one LO period after the divider has run for six
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/npath_rx.spice
.include $ROOT/benches/adc_load.spice

.param flo=$FLO

VDD vdd 0 {vdd}
VRF rfin 0 dc 0 portnum 1 z0 50
VCK clksrc 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
RCK clksrc clk 50

XRX rfin clk ioutp ioutn qoutp qoutn bb bb bb bb vdd 0 npath_rx_nodes
EB bb 0 xrx.vbb 0 1
XADC1 ioutp 0 adc_load
XADC2 ioutn 0 adc_load
XADC3 qoutp 0 adc_load
XADC4 qoutn 0 adc_load

.ic v(xrx.xlo.i)=0 v(xrx.xlo.ib)={vdd} v(xrx.xlo.q)=0 v(xrx.xlo.qb)={vdd}

.control
set num_threads=1
save v(xrx.lo0) v(xrx.lo90) v(xrx.lo180) v(xrx.lo270)
tran $STEP $STOP 0 $STEP
wrdata lo_tran.txt v(xrx.lo0) v(xrx.lo90) v(xrx.lo180) v(xrx.lo270)
rusage totalcputime
.endc
.end
