.subckt bias VDD VSS IB_NIC_I IB_NIC_Q IB_TIA_I IB_TIA_Q VBB VOCM
XREF VDD VSS IB_NIC_I IB_NIC_Q IB_TIA_I IB_TIA_Q VBB PMOS_B bias_ref
XBUF VDD VSS VBB PMOS_B VOCM FEEDBACK FEEDBACK vocm_buffer
.ends

.subckt bias_ref VDD VSS IB_NIC_I IB_NIC_Q IB_TIA_I IB_TIA_Q VBB PMOS_B

* CONSTANT-GM CORE ON RPPD
* The cascode diode stacked on the unit device sets the drain of the 8x device to
* within one resistor drop of the unit device, which removes most of the DIBL error.
XM1A gate_a gate_a VSS VSS sg13_lv_nmos w=10u l=2u ng=1           $ unit device, weak inversion at 6 uA
XMXA cascode_a cascode_a gate_a VSS sg13_lv_nmos w=10u l=1u ng=1  $ same size as XMC2A so both sources sit alike
XMP1A cascode_a pmos_a VDD VDD sg13_lv_pmos w=10u l=4u ng=1       $ long L for mirror accuracy
XM2A mid_a gate_a degen_a VSS sg13_lv_nmos w=80u l=2u ng=8        $ 8x unit, 54 mV x n across the resistor
XMC2A pmos_a cascode_a mid_a VSS sg13_lv_nmos w=10u l=1u ng=1     $ drain cascode of the 8x device
XMP2A pmos_a pmos_a VDD VDD sg13_lv_pmos w=10u l=4u ng=1          $ matches XMP1A
XRA degen_a VSS VSS rppd w=1u l=52u                               $ 13.5 kOhm sets 6 uA at tt

* start-up a
XSPA sense_a VSS VDD VDD sg13_lv_pmos w=0.5u l=20u                $ weak pull-up, under 2 uA at ff
XSNA sense_a gate_a VSS VSS sg13_lv_nmos w=10u l=2u               $ copy of XM1A outsinks the pull-up once running
XSTA pmos_a sense_a cascode_a VSS sg13_lv_nmos w=1u l=1u          $ small, only needs to lift the zero state

* FLAT CURRENT CORE ON RSIL
* The rsil TC of 3100 ppm/K nearly cancels the PTAT slope of the pair.
XM1B gate_b gate_b VSS VSS sg13_lv_nmos w=20u l=2u ng=2           $ unit device, same density as core A at 12 uA
XMXB cascode_b cascode_b gate_b VSS sg13_lv_nmos w=20u l=1u ng=2  $ same size as XMC2B
XMP1B cascode_b pmos_b VDD VDD sg13_lv_pmos w=20u l=4u ng=2       $ long L for mirror accuracy
XM2B mid_b gate_b degen_b VSS sg13_lv_nmos w=160u l=2u ng=16      $ 8x unit
XMC2B pmos_b cascode_b mid_b VSS sg13_lv_nmos w=20u l=1u ng=2     $ drain cascode of the 8x device
XMP2B pmos_b pmos_b VDD VDD sg13_lv_pmos w=20u l=4u ng=2          $ matches XMP1B
XRB degen_b VSS VSS rsil w=0.5u l=485u                            $ 6.8 kOhm sets 12 uA at tt

* start-up b
XSPB sense_b VSS VDD VDD sg13_lv_pmos w=0.5u l=20u                $ weak pull-up
XSNB sense_b gate_b VSS VSS sg13_lv_nmos w=10u l=2u               $ half of XM1B
XSTB pmos_b sense_b cascode_b VSS sg13_lv_nmos w=1u l=1u          $ start-up injector

* VGS OVER R LOOP
XMG1 drain_g vgs_g VSS VSS sg13_lv_nmos w=10u l=2u                $ its VGS lands across XRG
XMG2 pmos_g drain_g vgs_g VSS sg13_lv_nmos w=40u l=1u ng=4        $ wide for low VGS, keeps XMPY out of triode at ss_cold
XRG vgs_g VSS VSS rppd w=1u l=130u                                $ 34 kOhm gives 8 uA at tt
XMPZ pmos_g pmos_g VDD VDD sg13_lv_pmos w=10u l=4u                $ long L for mirror accuracy
XMPY drain_g pmos_g VDD VDD sg13_lv_pmos w=10u l=4u               $ feeds XMG1 at the loop current

* start-up g
XSPG sense_g VSS VDD VDD sg13_lv_pmos w=0.5u l=20u                $ weak pull-up
XSNG sense_g vgs_g VSS VSS sg13_lv_nmos w=10u l=2u                $ copy of XMG1
XSTG pmos_g sense_g drain_g VSS sg13_lv_nmos w=1u l=1u            $ start-up injector

* CURRENT OUTPUTS
* Half of the sum comes from core A so the consumers keep most of the constant-gm
* tracking, and half from the VGS loop, which is high where core A is low (ss_cold).
XPSA sum pmos_a VDD VDD sg13_lv_pmos w=8u l=4u                    $ 5 uA of the 10 uA sum
XPSG sum pmos_g VDD VDD sg13_lv_pmos w=5.6u l=4u                  $ 5 uA of the 10 uA sum
XNS sum sum VSS VSS sg13_lv_nmos w=10u l=4u ng=1                  $ long L, outputs see 0.35 to 0.9 V
XNO1 IB_NIC_I sum VSS VSS sg13_lv_nmos w=20u l=4u ng=2            $ 2x XNS for 20 uA
XNO2 IB_NIC_Q sum VSS VSS sg13_lv_nmos w=20u l=4u ng=2            $ 2x XNS for 20 uA
XNO3 IB_TIA_I sum VSS VSS sg13_lv_nmos w=20u l=4u ng=2            $ 2x XNS for 20 uA
XNO4 IB_TIA_Q sum VSS VSS sg13_lv_nmos w=20u l=4u ng=2            $ 2x XNS for 20 uA

* VOLTAGE REFERENCE
* VBB sits above base by the V_GS difference of two copies of a NIC sink finger that share a
* gate, XMA at the sink's current density and XMW at 0.4 of it. The difference is about
* 0.43 V_DSAT of the sink at every corner. A full 0.5 V_DSAT spread VBB too far at the crossed
* corners (doc/failures/vbb_replica_tracking.md).
* A new sink geometry changes only the finger and its current at tt below.
.param finger_width=5u finger_length=2u finger_current=4.34u

* base
* Core B current through rppd, copied onto base by a flipped follower so that the replica
* current stays out of XRR.
XPR reference_gate pmos_b VDD VDD sg13_lv_pmos w=10u l=4u          $ 6 uA from core B
XDR reference_gate reference_gate reference VSS sg13_lv_nmos w=10u l=4u
XRR reference VSS VSS rppd w=1u l=104u                            $ 27 kOhm
XPL level pmos_b VDD VDD sg13_lv_pmos w=10u l=4u                  $ 6 uA, same density as XDR
XML level reference_gate base VSS sg13_lv_nmos w=10u l=4u         $ long L against DIBL
XMH base level VSS VSS sg13_lv_nmos w=4u l=1u                     $ shunt, keeps XML saturated at ff_hot
* The follower loop rings near 200 MHz at cold corners without a dominant pole at level
XCL level VSS cap_cmim w=25.8u l=25.8u                           $ 1 pF

* sink replica
* Fed from cores A and G in the proportion of IB_NIC, 1.4 finger currents from each.
XPRA replica pmos_a VDD VDD sg13_lv_pmos w={8u*1.4*finger_current/5u} l=4u
XPRG replica pmos_g VDD VDD sg13_lv_pmos w={5.6u*1.4*finger_current/5u} l=4u
XMA replica replica base VSS sg13_lv_nmos w={2*finger_width} l={finger_length} ng=2
XMW replica replica VBB VSS sg13_lv_nmos w={2*finger_width} l={finger_length} ng=2
XNW VBB sum VSS VSS sg13_lv_nmos w={10u*0.8*finger_current/10u} l=4u  $ 0.8 finger currents
XCB VBB VSS cap_cmim w=20u l=20u                                  $ 0.6 pF against gate kickback
.ends

* The divider tap and the pair's input are separate ports so that the loops testbench
* can break the loop between them
.subckt vocm_buffer VDD VSS VBB PMOS_B VOCM FEEDBACK SENSE
XMT tail pmos_b VDD VDD sg13_lv_pmos w=10u l=4u                   $ 6 uA tail from core B
XMI1 stage_one VBB tail VDD sg13_lv_pmos w=20u l=1u ng=2          $ PMOS pair, inputs near 0.2 V
XMI2 mirror SENSE tail VDD sg13_lv_pmos w=20u l=1u ng=2           $ matches XMI1
XML1 mirror mirror VSS VSS sg13_lv_nmos w=5u l=2u                 $ mirror load
XML2 stage_one mirror VSS VSS sg13_lv_nmos w=5u l=2u              $ matches XML1
XMO VOCM stage_one VSS VSS sg13_lv_nmos w=10u l=0.5u ng=1         $ output sink, low VGS to fit stage one swing
XMS VOCM pmos_b VDD VDD sg13_lv_pmos w=20u l=4u ng=2 m=3          $ 36 uA source, covers the 27 uA load at ss
XCC stage_one miller cap_cmim w=20u l=20u                         $ 0.6 pF Miller cap
XRZ miller VOCM VSS rppd w=1u l=20u                               $ 5 kOhm moves the Miller zero
XR3 VOCM feedback VSS rppd w=1u l=280u                            $ 7 units of 40 squares
XR4 feedback VSS VSS rppd w=1u l=160u                             $ 4 units, VOCM = 2.75 VBB
.ends
