* power_split: supply power of each block, receiver at LO 1.0 GHz as in rx_1g
.include $ROOT/cells/npath_rx.spice
.include $ROOT/benches/adc_load.spice

.param flo=1e9
.param emf=6.325m

* The receiver of npath_rx_nodes with a 0 V ammeter in the supply of each block.
* Keep the wiring and wire loads equal to cells/npath_rx.spice.
.subckt rx_split RFIN CLK2X IOUTP IOUTN QOUTP QOUTN BBI_P BBI_N BBQ_P BBQ_N VDD VSS

XIN RFIN RF VSS rf_coupling

XCORE RF LO0 LO90 LO180 LO270 BBI_P BBI_N BBQ_P BBQ_N VBB IB_NIC_I IB_NIC_Q VDD_CORE VSS npath_core
XLO CLK2X LO0 LO90 LO180 LO270 VDD_LO VSS lo_gen
XTIAI BBI_P BBI_N IOUTP IOUTN VOCM IB_TIA_I VDD_TIA VSS tia
XTIAQ BBQ_P BBQ_N QOUTP QOUTN VOCM IB_TIA_Q VDD_TIA VSS tia
XBIAS VDD_BIAS VSS IB_NIC_I IB_NIC_Q IB_TIA_I IB_TIA_Q VBB VOCM bias

* AMMETERS
* The bias block sinks its four reference currents from the core and the TIAs, which
* therefore carry them in their own figures
VAMCORE VDD VDD_CORE dc 0
VAMLO VDD VDD_LO dc 0
VAMTIA VDD VDD_TIA dc 0
VAMBIAS VDD VDD_BIAS dc 0

* WIRE LOADS
Cw_lo0 LO0 VSS 20f
Cw_lo90 LO90 VSS 20f
Cw_lo180 LO180 VSS 20f
Cw_lo270 LO270 VSS 20f
Cw_ioutp IOUTP VSS 10f
Cw_ioutn IOUTN VSS 10f
Cw_qoutp QOUTP VSS 10f
Cw_qoutn QOUTN VSS 10f
.ends

VDD vdd 0 {vdd}

* PORT
VRF rfin far dc 0 portnum 1 z0 50 sin(0 {emf} {flo+5e6})
VFAR far 0 sin(0 {emf} {flo+40e6})

* CLOCK
VCK clksrc 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
RCK clksrc clk 50

XRX rfin clk ioutp ioutn qoutp qoutn bbip bbin bbqp bbqn vdd 0 rx_split
XADC1 ioutp 0 adc_load
XADC2 ioutn 0 adc_load
XADC3 qoutp 0 adc_load
XADC4 qoutn 0 adc_load

* Same solver and truncation tolerance as rx_1g
.option klu trtol=14

.ic v(xrx.xlo.i)=0 v(xrx.xlo.ib)={vdd} v(xrx.xlo.q)=0 v(xrx.xlo.qb)={vdd}

.control
set num_threads=1
save vdd#branch v.xrx.vamlo#branch v.xrx.vamcore#branch v.xrx.vamtia#branch v.xrx.vambias#branch
tran 5p 350n 0 10p
let total = vdd#branch
let lo_gen = v.xrx.vamlo#branch
let core = v.xrx.vamcore#branch
let tia = v.xrx.vamtia#branch
let bias = v.xrx.vambias#branch
wrdata power.txt total lo_gen core tia bias
rusage totalcputime
.endc
.end
