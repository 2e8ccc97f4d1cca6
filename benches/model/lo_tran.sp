* lo_tran: the four LO phases at the switch gates, from the receiver with its baseband
* nodes held at VBB, over one LO period after the divider has run for six
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/npath_rx.spice
.include $ROOT/benches/adc_load.spice

.param flo=$FLO

VDD vdd 0 {vdd}
VRF rfin 0 dc 0 portnum 1 z0 50
* Square wave with tanh edges, 24 ps from 10% to 90% like a 30 ps ramp. Every corner of a
* pulse source is a breakpoint, after which ngspice restarts at first order with a tenth of
* the step.
BCK clksrc 0 V = {vdd} * (0.5 + 0.5 * tanh({2.197 / (4 * pi * flo * 24e-12)} * sin({4 * pi * flo} * (time - 15e-12))))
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
