.subckt nic_core P N SG VBP VDD VSS

* REFERENCE
* The bias block sinks 20 uA out of this diode
XTD VBP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u

* CROSS-COUPLED PAIR
* 400 um gives about 17.6 mS at 1.1 mA and keeps the sources low for the tails
XM1 P N S1 S1 sg13_lv_pmos w=400u l=0.13u ng=80
XM2 N P S2 S2 sg13_lv_pmos w=400u l=0.13u ng=80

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
* 60 times the 20 uA reference, L = 0.5 um for output resistance
XT1 S1 VBP VDD VDD sg13_lv_pmos w=120u l=0.5u ng=24
XT2 S2 VBP VDD VDD sg13_lv_pmos w=120u l=0.5u ng=24

* SINKS
* Twenty times the SG diode, wide enough to stay saturated at V_DS = 0.2 V and 1.25 mA
XK1 P SG VSS VSS sg13_lv_nmos w=400u l=0.5u ng=80
XK2 N SG VSS VSS sg13_lv_nmos w=400u l=0.5u ng=80
XKD SG SG VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4

* FIXED SHARE OF THE SINK CURRENT
* 33 uA, the CM amplifier adds about 36 uA at balance
XTF SG VBP VDD VDD sg13_lv_pmos w=3.3u l=0.5u
.ends

.subckt nic_cm P N VBB SG VBP VDD VSS

* TAIL
XTA CS VBP VDD VDD sg13_lv_pmos w=8u l=0.5u

* PAIR
* The node side is split in two so that its gates average P and N. A node CM above VBB
* moves tail current to the SG side, which raises the sinks.
* Wide for weak inversion, about 1.2 mS per side
XAP DUMP P CS CS sg13_lv_pmos w=10u l=0.5u ng=2
XAN DUMP N CS CS sg13_lv_pmos w=10u l=0.5u ng=2
XAR SG VBB CS CS sg13_lv_pmos w=20u l=0.5u ng=4
XDUMP DUMP DUMP VSS VSS sg13_lv_nmos w=2u l=0.5u
.ends

.subckt nic P N VBB IBIAS VDD VSS
XCORE P N SG IBIAS VDD VSS nic_core
XCM P N VBB SG IBIAS VDD VSS nic_cm
.ends
