* The receiver of npath_rx_nodes, wired from the blocks' own parts so that a testbench can
* break each loop. Every probe source is 0 V DC, so the operating point is the product's.
* Tian probes: V sources with + on the forward side, I sources into the return side.
* Ammeters in the bias lines read the current that the bias block sinks.
* Keep the wiring and wire loads equal to cells/npath_rx.spice.

.subckt rx_probed RFIN CLK2X IOUTP IOUTN QOUTP QOUTN BBI_P BBI_N BBQ_P BBQ_N VDD VSS

* INPUT AND MIXER
XIN RFIN RF VSS rf_coupling
XMIX RF LO0 LO90 LO180 LO270 BBI_P BBQ_P BBI_N BBQ_N VSS mixer
XLO CLK2X LO0 LO90 LO180 LO270 VDD VSS lo_gen

* BIAS
* The VOCM probe sits between the buffer's divider tap and its input pair
XBREF VDD VSS IB_NIC_I IB_NIC_Q IB_TIA_I IB_TIA_Q VBB PMOS_B bias_ref
XBBUF VDD VSS VBB PMOS_B VOCM VFB VSENSE vocm_buffer
VPV VSENSE VFB dc 0 ac {(sel==7)*(inj==1)}
IPV 0 VFB dc 0 ac {(sel==7)*(inj==2)}

* NIC, I PAIR
XNCI BBI_P BBI_N SGI RNI VDD VSS nic_core
XNAI BBI_P BBI_N VBB SGAI RNI VDD VSS nic_cm
VPNI SGI SGAI dc 0 ac {(sel==5)*(inj==1)}
IPNI 0 SGAI dc 0 ac {(sel==5)*(inj==2)}
VAMNI RNI IB_NIC_I dc 0

* NIC, Q PAIR
XNCQ BBQ_P BBQ_N SGQ RNQ VDD VSS nic_core
XNAQ BBQ_P BBQ_N VBB SGAQ RNQ VDD VSS nic_cm
VPNQ SGQ SGAQ dc 0 ac {(sel==6)*(inj==1)}
IPNQ 0 SGAQ dc 0 ac {(sel==6)*(inj==2)}
VAMNQ RNQ IB_NIC_Q dc 0

* TIA, I PAIR
* The probes sit between the OTA outputs and all that they drive. Opposite signs break
* the differential loop, equal signs the common-mode loop through the CMFB and R_F.
XOTI BBI_P BBI_N OTIP OTIN CMCI RTI VDD VSS tia_ota
XCMI IOUTP IOUTN VOCM CMCI RTI VDD VSS tia_cmfb
XFBI IOUTP IOUTN BBI_P BBI_N tia_fb
VPDIP IOUTP OTIP dc 0 ac {((sel==1)+(sel==3))*(inj==1)}
VPDIN IOUTN OTIN dc 0 ac {((sel==3)-(sel==1))*(inj==1)}
IPDIP 0 OTIP dc 0 ac {((sel==1)+(sel==3))*(inj==2)}
IPDIN 0 OTIN dc 0 ac {((sel==3)-(sel==1))*(inj==2)}
VAMTI RTI IB_TIA_I dc 0

* TIA, Q PAIR
* The probes sit between the OTA outputs and all that they drive. Opposite signs break
* the differential loop, equal signs the common-mode loop through the CMFB and R_F.
XOTQ BBQ_P BBQ_N OTQP OTQN CMCQ RTQ VDD VSS tia_ota
XCMQ QOUTP QOUTN VOCM CMCQ RTQ VDD VSS tia_cmfb
XFBQ QOUTP QOUTN BBQ_P BBQ_N tia_fb
VPDQP QOUTP OTQP dc 0 ac {((sel==2)+(sel==4))*(inj==1)}
VPDQN QOUTN OTQN dc 0 ac {((sel==4)-(sel==2))*(inj==1)}
IPDQP 0 OTQP dc 0 ac {((sel==2)+(sel==4))*(inj==2)}
IPDQN 0 OTQN dc 0 ac {((sel==4)-(sel==2))*(inj==2)}
VAMTQ RTQ IB_TIA_Q dc 0

* WIRE LOADS
* The mixer and the NICs are schematics here, so the core keeps its estimated route loads
Cw_rf RF VSS 15f
Cw_bbip BBI_P VSS 30f
Cw_bbin BBI_N VSS 30f
Cw_bbqp BBQ_P VSS 30f
Cw_bbqn BBQ_N VSS 30f
Cw_lo0 LO0 VSS 20f
Cw_lo90 LO90 VSS 20f
Cw_lo180 LO180 VSS 20f
Cw_lo270 LO270 VSS 20f
Cw_ioutp IOUTP VSS 10f
Cw_ioutn IOUTN VSS 10f
Cw_qoutp QOUTP VSS 10f
Cw_qoutn QOUTN VSS 10f
.ends
