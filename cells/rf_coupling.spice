* 100 pF as twelve 74.5 um units, bottom plate on the pad side, where it adds about
* 7 aF/um^2 to substrate
.subckt rf_coupling RFIN RF VSS
XCAC RF RFIN cap_cmim w=74.5u l=74.5u m=12
Cw_acplate RFIN VSS 0.47p
.ends
