.subckt nic_core P N SG VBP VDD VSS

* REFERENCE
* Every PMOS source below drops about 0.17 V on 2.1 kOhm rppd units, four in series here
XTD VBP VBP SD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XRD1 VDD SD1 VSS rppd w=2u l=16.2u
XRD2 SD1 SD2 VSS rppd w=2u l=16.2u
XRD3 SD2 SD3 VSS rppd w=2u l=16.2u
XRD4 SD3 SD VSS rppd w=2u l=16.2u

* CROSS-COUPLED PAIR
* Wide for weak inversion, about 17.6 mS at 0.8 mA
XM1 P N S1 S1 sg13_lv_pmos w=1200u l=0.13u ng=240
XM2 N P S2 S2 sg13_lv_pmos w=1200u l=0.13u ng=240

* SOURCE DEGENERATION
* Cs 38 pF as five 71 um units, Rz 30 Ohm as eight 240 Ohm units
XCS S1 SZ cap_cmim w=71u l=71u m=5
XRZ1 SZ S2 VSS rppd w=2u l=1.6u
XRZ2 SZ S2 VSS rppd w=2u l=1.6u
XRZ3 SZ S2 VSS rppd w=2u l=1.6u
XRZ4 SZ S2 VSS rppd w=2u l=1.6u
XRZ5 SZ S2 VSS rppd w=2u l=1.6u
XRZ6 SZ S2 VSS rppd w=2u l=1.6u
XRZ7 SZ S2 VSS rppd w=2u l=1.6u
XRZ8 SZ S2 VSS rppd w=2u l=1.6u

* TAILS
* 40 times the reference, ten units in parallel against its four in series
XT1 S1 VBP ST1 VDD sg13_lv_pmos w=800u l=0.5u ng=160
XT2 S2 VBP ST2 VDD sg13_lv_pmos w=800u l=0.5u ng=160
XRT1_1 VDD ST1 VSS rppd w=2u l=16.2u
XRT1_2 VDD ST1 VSS rppd w=2u l=16.2u
XRT1_3 VDD ST1 VSS rppd w=2u l=16.2u
XRT1_4 VDD ST1 VSS rppd w=2u l=16.2u
XRT1_5 VDD ST1 VSS rppd w=2u l=16.2u
XRT1_6 VDD ST1 VSS rppd w=2u l=16.2u
XRT1_7 VDD ST1 VSS rppd w=2u l=16.2u
XRT1_8 VDD ST1 VSS rppd w=2u l=16.2u
XRT1_9 VDD ST1 VSS rppd w=2u l=16.2u
XRT1_10 VDD ST1 VSS rppd w=2u l=16.2u
XRT2_1 VDD ST2 VSS rppd w=2u l=16.2u
XRT2_2 VDD ST2 VSS rppd w=2u l=16.2u
XRT2_3 VDD ST2 VSS rppd w=2u l=16.2u
XRT2_4 VDD ST2 VSS rppd w=2u l=16.2u
XRT2_5 VDD ST2 VSS rppd w=2u l=16.2u
XRT2_6 VDD ST2 VSS rppd w=2u l=16.2u
XRT2_7 VDD ST2 VSS rppd w=2u l=16.2u
XRT2_8 VDD ST2 VSS rppd w=2u l=16.2u
XRT2_9 VDD ST2 VSS rppd w=2u l=16.2u
XRT2_10 VDD ST2 VSS rppd w=2u l=16.2u

* NODE LOAD
* The long-channel sinks load each node with 0.7 mS less than shorter ones did, which costs
* 1.1 dB of S11 at ss_hot. Two units in series across the pair put 0.47 mS back on each
* node and half of that S11, at less noise than a whole 0.7 mS.
XRN1 P PN VSS rppd w=2u l=16.2u
XRN2 PN N VSS rppd w=2u l=16.2u

* SINKS
* L = 2 um against flicker noise. V_DSAT stays under 0.19 V at 125 C. XKD takes all of its
* current from XAR.
XK1 P SG VSS VSS sg13_lv_nmos w=1100u l=2u ng=220
XK2 N SG VSS VSS sg13_lv_nmos w=1100u l=2u ng=220
XKD SG SG VSS VSS sg13_lv_nmos w=95u l=2u ng=19

.ends

.subckt nic_cm P N VBB SG VBP VDD VSS

* TAIL
* 160 uA, about twice what XKD needs, so the pair works near balance
XTA CS VBP SA VDD sg13_lv_pmos w=160u l=0.5u ng=16
XRA1 VDD SA VSS rppd w=2u l=16.2u
XRA2 VDD SA VSS rppd w=2u l=16.2u

* PAIR
* The node side is split in two so that its gates average P and N. A node CM above VBB
* moves tail current to the SG side, which raises the sinks.
* The node side is 1.54 times as wide as XAR, which holds the nodes 19 to 38 mV above VBB.
* VBB alone leaves the sinks only 46 mV over saturation at 125 C, and the offset grows with
* temperature.
XAP DUMP P CS CS sg13_lv_pmos w=60u l=0.5u ng=4
XAN DUMP N CS CS sg13_lv_pmos w=60u l=0.5u ng=4
XAR SG VBB CS CS sg13_lv_pmos w=78u l=0.5u ng=6
* At the density of XKD, so that both sides of the pair see the same drain voltage
XDUMP DUMP DUMP VSS VSS sg13_lv_nmos w=80u l=2u ng=16
.ends

.subckt nic P N VBB IBIAS VDD VSS
XCORE P N SG IBIAS VDD VSS nic_core
XCM P N VBB SG IBIAS VDD VSS nic_cm
.ends
