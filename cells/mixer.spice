.subckt mixer RF LO0 LO90 LO180 LO270 BBI_P BBQ_P BBI_N BBQ_N VSS

* SWITCHES
* 180 um keeps R_on near 11 Ohm at ss_hot with the channel at 0.238 V, the highest VBB
XS0 RF LO0 BBI_P VSS sg13_lv_nmos w=180u l=0.13u ng=36
XS90 RF LO90 BBQ_P VSS sg13_lv_nmos w=180u l=0.13u ng=36
XS180 RF LO180 BBI_N VSS sg13_lv_nmos w=180u l=0.13u ng=36
XS270 RF LO270 BBQ_N VSS sg13_lv_nmos w=180u l=0.13u ng=36

* SHUNT CAPACITORS
* 130 pF per node as 16 units of 73.5 um square
XCI_P BBI_P VSS cap_cmim w=73.5u l=73.5u m=16
XCQ_P BBQ_P VSS cap_cmim w=73.5u l=73.5u m=16
XCI_N BBI_N VSS cap_cmim w=73.5u l=73.5u m=16
XCQ_N BBQ_N VSS cap_cmim w=73.5u l=73.5u m=16
.ends
