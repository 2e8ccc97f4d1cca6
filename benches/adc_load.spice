.subckt adc_load IN VSS
XR IN MID VSS rppd w=4u l=1.27u
XC MID VSS cap_cmim w=25.8u l=25.8u
.ends
