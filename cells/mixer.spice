.subckt mixer RF LO0 LO90 LO180 LO270 BBI_P BBQ_P BBI_N BBQ_N VSS

* SWITCHES
* 180 um keeps R_on near 11 Ohm at ss_hot with the channel at 0.238 V, the highest VBB
XS0 RF LO0 BBI_P VSS sg13_lv_nmos w=180u l=0.13u ng=36
XS90 RF LO90 BBQ_P VSS sg13_lv_nmos w=180u l=0.13u ng=36
XS180 RF LO180 BBI_N VSS sg13_lv_nmos w=180u l=0.13u ng=36
XS270 RF LO270 BBQ_N VSS sg13_lv_nmos w=180u l=0.13u ng=36

* DIFFERENTIAL SHUNT CAPACITORS
* C_d 56.9 pF per pair as eight 68.8 um units, half with the top plate on each node, so the
* bottom plate's substrate load falls on both nodes alike
XCDI_P BBI_P BBI_N cap_cmim w=68.8u l=68.8u m=4
XCDI_N BBI_N BBI_P cap_cmim w=68.8u l=68.8u m=4
XCDQ_P BBQ_P BBQ_N cap_cmim w=68.8u l=68.8u m=4
XCDQ_N BBQ_N BBQ_P cap_cmim w=68.8u l=68.8u m=4

* COMMON-MODE SHUNT CAPACITORS
* C_cm 16.2 pF per node as two 73.5 um units. The differential mode sees C_cm + 2 C_d, 130 pF.
XCI_P BBI_P VSS cap_cmim w=73.5u l=73.5u m=2
XCQ_P BBQ_P VSS cap_cmim w=73.5u l=73.5u m=2
XCI_N BBI_N VSS cap_cmim w=73.5u l=73.5u m=2
XCQ_N BBQ_N VSS cap_cmim w=73.5u l=73.5u m=2
.ends
