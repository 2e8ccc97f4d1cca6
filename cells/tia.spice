.subckt tia_ota INP INN OUTP OUTN CMC BIASP VDD VSS

* REFERENCE DIODE
* Takes the 20 uA reference, L = 2 um like the tails it sets
XBD BIASP BIASP VDD VDD sg13_lv_pmos w=16u l=2u ng=2

* GAIN STAGE TAIL
* 75 times the reference, 1.5 mA. L = 2 um keeps the tail current from following the
* input CM, which rides with the output CM through R_F wherever the NIC does not hold
* the baseband nodes.
XTAIL S BIASP VDD VDD sg13_lv_pmos w=1200u l=2u ng=150

* LOW-NOISE INPUT PAIR
* Undegenerated, 0.77 mA per side, g_m1 12.2 mS at tt. L = 0.3 um and the gate area
* keep the pair's flicker noise low in the 4 to 6 MHz band. A wider pair gains little
* g_m in weak inversion and compresses under the blocker. Wells on VDD, so that the body
* effect lifts the common source by about 70 mV, which keeps the pair saturated above the
* loads at ff MOS, 1.08 V and 125 C.
XM1 X1 INP S VDD sg13_lv_pmos w=720u l=0.3u ng=72 $ g_m1 12.2 mS
XM2 X2 INN S VDD sg13_lv_pmos w=720u l=0.3u ng=72

* GAIN STAGE LOADS
XRL1 X1 K VSS rppd w=4u l=3.63u $ R_L 240 Ohm, 0.18 V at 0.77 mA
XRL2 X2 K VSS rppd w=4u l=3.63u
* The CM loop sets the loads' common end, so the gain stage needs no load device
* whose noise is differential. K sits at the output NMOS V_GS less the load drop, and
* the sink keeps 10 mV over V_DSAT at ff MOS, 1.08 V and 125 C. The sink is 25 times the
* CMFB diode and XRK takes the rest of the tail current at balance. XRK also halves the
* CM loop gain, which keeps 68 degrees of CM margin at ff_cold.
XK K CMC VSS VSS sg13_lv_nmos w=500u l=0.13u ng=50
XRK K VSS VSS rppd w=2u l=7.56u $ 1 kOhm

* INTEGRATOR INPUT
* R_m into the Miller node, whose own level is the output NMOS V_GS, so no current
* flows in it at rest. With A1 = g_m1 (R_L || r_ds || R_m) = 2.1 the integrator gives
* f_u = A1 / (2 pi R_m C_c) = 52 MHz unloaded. f_u sits well above the first TIA's 27 MHz
* because the narrow output NMOS weakens the Miller effect at 5 MHz, and C_c is set for the
* TIA's input impedance there at ss_hot, where S11 is tightest.
* The noise of R_m is divided by A1 squared.
XRM1 X1 D1 VSS rppd w=2u l=6.05u $ R_m 800 Ohm
XRM2 X2 D2 VSS rppd w=2u l=6.05u

* OUTPUT STAGE
* About 550 uA, which covers the 140 uA into R_F and the NMOS current. The NMOS is narrow
* so that its V_GS, and with it K, stays high enough for the sink at hot corners.
XP1 OUTP BIASP VDD VDD sg13_lv_pmos w=150u l=0.5u ng=30
XP2 OUTN BIASP VDD VDD sg13_lv_pmos w=150u l=0.5u ng=30
XN1 OUTP D1 VSS VSS sg13_lv_nmos w=45u l=0.18u ng=9 $ g_m2 6.2 mS
XN2 OUTN D2 VSS VSS sg13_lv_nmos w=45u l=0.18u ng=9

* MILLER COMPENSATION
XCC1 D1 Z1 cap_cmim w=73u l=73u $ C_c 8 pF
XCC2 D2 Z2 cap_cmim w=73u l=73u
* R_z puts a left-half-plane zero near 40 MHz, at the output pole. C_F in series
* with the baseband node loads each output with about 25 pF.
XRZ1 Z1 OUTP VSS rppd w=2u l=3.48u $ R_z 500 Ohm
XRZ2 Z2 OUTN VSS rppd w=2u l=3.48u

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
* 120 uA tail, same L as the reference diode. CMC drives the gate of the load sink, and the
* diodes' g_m keeps the pole there well above the CM crossover, although the saturated
* sink multiplies its gate-drain capacitance.
XCT CTAIL BIASP VDD VDD sg13_lv_pmos w=96u l=2u ng=12
* Wide pair for V_SG headroom above the 0.275 V gates
XCS CMC SENSE CTAIL CTAIL sg13_lv_pmos w=48u l=0.3u ng=12
XCR DREF REF CTAIL CTAIL sg13_lv_pmos w=48u l=0.3u ng=12
* CMC is the sense side diode, so a rising output CM lowers CMC. L = 0.13 um and 10 um
* fingers like the load sink XK that it mirrors into. The width sets the output CM
* within 31 mV of VOCM over the nine corners, because the sink sees a lower V_DS.
XDS CMC CMC VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
XDR DREF DREF VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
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
