.subckt npath_core RF LO0 LO90 LO180 LO270 BBI_P BBI_N BBQ_P BBQ_N VBB IB_NIC_I IB_NIC_Q VDD VSS
XMIX RF LO0 LO90 LO180 LO270 BBI_P BBQ_P BBI_N BBQ_N VSS mixer
XNICI BBI_P BBI_N VBB IB_NIC_I VDD VSS nic
XNICQ BBQ_P BBQ_N VBB IB_NIC_Q VDD VSS nic
.ends
