.subckt tia_ota INP INN OUTP OUTN CMC BIASP VDD VSS

* REFERENCE DIODE
* Takes the 20 uA reference, L = 2 um like the tails it sets
XBD BIASP BIASP VDD VDD sg13_lv_pmos w=16u l=2u ng=2

* INPUT TAIL
* Four times the 20 uA reference diode. L = 2 um keeps the tail current from
* following the input CM, which rides with the output CM through R_F wherever
* the NIC does not hold the baseband nodes, and would feed back positively.
XTAIL TAIL BIASP VDD VDD sg13_lv_pmos w=64u l=2u ng=8

* DEGENERATED INPUT PAIR
* 40 uA per side near moderate inversion; wells on the sources remove the body effect at 0.2 V input CM
XM1 D1 INP S1 S1 sg13_lv_pmos w=30u l=0.35u ng=6
XM2 D2 INN S2 S2 sg13_lv_pmos w=30u l=0.35u ng=6
* 1.5 kOhm per side sets Gm near 0.3 mS and keeps it flat over +-50 mV
XRS1 TAIL S1 VSS rppd w=1u l=5.55u
XRS2 TAIL S2 VSS rppd w=1u l=5.55u

* FIRST STAGE LOADS
* Four CM amplifier diodes in parallel, so the CM loop sets the whole 40 uA and
* no fixed share has to balance the tail.
XL1 D1 CMC VSS VSS sg13_lv_nmos w=8u l=1u ng=4
XL2 D2 CMC VSS VSS sg13_lv_nmos w=8u l=1u ng=4

* OUTPUT STAGE
* About 650 uA, which covers the 140 uA into R_F and the NMOS current
XP1 OUTP BIASP VDD VDD sg13_lv_pmos w=150u l=0.5u ng=30
XP2 OUTN BIASP VDD VDD sg13_lv_pmos w=150u l=0.5u ng=30
* g_m2 near 9 mS at 0.5 mA, L = 0.18 um for output resistance
XN1 OUTP D1 VSS VSS sg13_lv_nmos w=160u l=0.18u ng=32
XN2 OUTN D2 VSS VSS sg13_lv_nmos w=160u l=0.18u ng=32

* MILLER COMPENSATION
* 1.6 pF with the 0.3 mS pair gives f_u near 25 MHz
XCC1 D1 Z1 cap_cmim w=32.6u l=32.6u
XCC2 D2 Z2 cap_cmim w=32.6u l=32.6u
* 1.6 kOhm puts a left-half-plane zero near the output pole. C_F in series with
* the baseband node loads each output with about 25 pF, and cancelling that pole
* costs less than the extra output current that would push it past 70 MHz.
XRZ1 Z1 OUTP VSS rppd w=2u l=12.15u
XRZ2 Z2 OUTN VSS rppd w=2u l=12.15u

* BIAS DECOUPLING
* The output PMOS gate-drain capacitance couples the output CM into BIASP
XCB VDD BIASP cap_cmim w=36.5u l=36.5u
.ends

.subckt tia_cmfb OUTP OUTN VOCM CMC BIASP VDD VSS

* OUTPUT SENSE DIVIDER
* 78 kOhm arms and 39 kOhm to VSS bring the 0.55 V output CM down to 0.275 V,
* where the PMOS pair keeps its tail in saturation at ss_cold
XRSP OUTP SENSE VSS rppd w=0.5u l=154u
XRSN OUTN SENSE VSS rppd w=0.5u l=154u
XRSB SENSE VSS VSS rppd w=0.5u l=77u

* REFERENCE DIVIDER
* Same units as the sense side, 78 kOhm from VOCM to VSS
XRRP VOCM REF VSS rppd w=0.5u l=154u
XRRN VOCM REF VSS rppd w=0.5u l=154u
XRRB REF VSS VSS rppd w=0.5u l=77u

* AMPLIFIER
* 20 uA tail, same L as the reference diode
XCT CTAIL BIASP VDD VDD sg13_lv_pmos w=16u l=2u ng=2
* Wide pair for V_SG headroom above the 0.275 V gates
XCS CMC SENSE CTAIL CTAIL sg13_lv_pmos w=8u l=0.3u ng=2
XCR DREF REF CTAIL CTAIL sg13_lv_pmos w=8u l=0.3u ng=2
* CMC is the sense side diode, so a rising output CM lowers CMC
XDS CMC CMC VSS VSS sg13_lv_nmos w=2u l=1u
XDR DREF DREF VSS VSS sg13_lv_nmos w=2u l=1u
.ends

.subckt tia_fb OUTP OUTN INP INN

* FEEDBACK RESISTORS
* 2.5 kOhm. This subcircuit has no VSS, so the body terminal is tied to the input end.
XRFP OUTP INN INN rppd w=2u l=19.1u
XRFN OUTN INP INP rppd w=2u l=19.1u

* FEEDBACK CAPACITORS
* 24 pF per side as four 6 pF units
XCFP OUTP INN cap_cmim w=63.25u l=63.25u m=4
XCFN OUTN INP cap_cmim w=63.25u l=63.25u m=4
.ends

.subckt tia INP INN OUTP OUTN VOCM IBIAS VDD VSS

XOTA INP INN OUTP OUTN CMC IBIAS VDD VSS tia_ota
XCMFB OUTP OUTN VOCM CMC IBIAS VDD VSS tia_cmfb
XFB OUTP OUTN INP INN tia_fb
.ends
