.include npath_core.spice
.include rf_coupling.spice

.subckt npath_rx RFIN CLK2X IOUTP IOUTN QOUTP QOUTN VDD VSS
XRX RFIN CLK2X IOUTP IOUTN QOUTP QOUTN BBI_P BBI_N BBQ_P BBQ_N VDD VSS npath_rx_nodes
.ends

* The same receiver with its baseband nodes brought out for the kick testbenches
.subckt npath_rx_nodes RFIN CLK2X IOUTP IOUTN QOUTP QOUTN BBI_P BBI_N BBQ_P BBQ_N VDD VSS

XIN RFIN RF VSS rf_coupling

XCORE RF LO0 LO90 LO180 LO270 BBI_P BBI_N BBQ_P BBQ_N VBB IB_NIC_I IB_NIC_Q VDD VSS npath_core
XLO CLK2X LO0 LO90 LO180 LO270 VDD VSS lo_gen
XTIAI BBI_P BBI_N IOUTP IOUTN VOCM IB_TIA_I VDD VSS tia
XTIAQ BBQ_P BBQ_N QOUTP QOUTN VOCM IB_TIA_Q VDD VSS tia
XBIAS VDD VSS IB_NIC_I IB_NIC_Q IB_TIA_I IB_TIA_Q VBB VOCM bias

* WIRE LOADS
* 0.1 fF/um of route
Cw_lo0 LO0 VSS 20f
Cw_lo90 LO90 VSS 20f
Cw_lo180 LO180 VSS 20f
Cw_lo270 LO270 VSS 20f
Cw_ioutp IOUTP VSS 10f
Cw_ioutn IOUTN VSS 10f
Cw_qoutp QOUTP VSS 10f
Cw_qoutn QOUTN VSS 10f
.ends
