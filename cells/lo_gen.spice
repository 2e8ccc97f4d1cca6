* LATCH
* Static latch, transparent while EN is high. A cross-coupled pair holds the state and is
* written from both rails through clocked tails. The pair regenerates in both clock phases,
* so Q and QB cannot settle at a common level and the state survives a stopped clock.
.subckt lo_gen_latch D DB Q QB EN ENB VDD VSS
XPX Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1      $ storage pair, well below the write paths
XNX Q QB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      $ storage pair
XPXB QB Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     $ storage pair
XNXB QB Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1     $ storage pair

* write
XNT NT EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2     $ shared tail, one side conducts at a time
XNW QB D NT VSS sg13_lv_nmos w=4u l=0.13u ng=1       $ stack must overpower the storage PMOS at 2.6 GHz, ss_hot
XNWB Q DB NT VSS sg13_lv_nmos w=4u l=0.13u ng=1      $ same as XNW
XPT PT ENB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3   $ shared tail for the pull-up side
XPW Q DB PT VDD sg13_lv_pmos w=10u l=0.13u ng=3      $ rising side within about 10 ps of the falling one
XPWB QB D PT VDD sg13_lv_pmos w=10u l=0.13u ng=3     $ same as XPW
.ends lo_gen_latch

* PHASE GATE AND DRIVER
* START opens the phase and sits next to the NAND output. The chain is skewed so that OUT
* falls about 25 ps ahead of the neighbouring phase rising, which keeps the crossing of
* adjacent phases near 0.3 V.
.subckt lo_gen_phase START STOP OUT VDD VSS
XPNA NAND START VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1     $ one device pulls up, so it outruns the stack
XPNB NAND STOP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1      $ same as XPNA
XNNA NAND START NS VSS sg13_lv_nmos w=3u l=0.13u ng=1      $ small to keep the latch load low
XNNB NS STOP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1        $ same as XNNA

XP1 D1 NAND VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2         $ taper stage one, fan-out about 3
XN1 D1 NAND VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1         $ favoured, speeds the falling output
XP2 D2 D1 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=5          $ favoured, speeds the falling output
XN2 D2 D1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2           $ taper stage two, fan-out about 3
XP3 OUT D2 VDD VDD sg13_lv_pmos w=44u l=0.13u ng=11        $ 80 ps rise into 0.27 pF of gate and wire at ss_hot
XN3 OUT D2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6         $ favoured, 56 ps fall at ss_hot
.ends lo_gen_phase

.subckt lo_gen CLK2X LO0 LO90 LO180 LO270 VDD VSS

* CLOCK BUFFER
* CK and CKB come from identical final inverters so that both have the same edges. The CKB
* branch has one more inverter, matched by an always-on transmission gate in the CK branch.
* Note that the quadrature error follows the CK duty cycle, which was trimmed with XPCI.
XPCI CLKI CLK2X VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4   $ threshold set for 50% CK duty, 28 fF on the 50 Ohm line
XNCI CLKI CLK2X VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2    $ input stage
XPCD CLKD CLKI VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2     $ half the final inverter, fan-out about 2
XNCD CLKD CLKI VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1     $ half the final inverter
XPCG CLKP VSS CLKI VDD sg13_lv_pmos w=4u l=0.13u ng=1     $ delay matched to XPCD and XNCD
XNCG CLKP VDD CLKI VSS sg13_lv_nmos w=2u l=0.13u ng=1     $ delay matched to XPCD and XNCD

XPCK CK CLKP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3      $ drives four latch tails, fan-out about 3
XNCK CK CLKP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2       $ drives four latch tails
XPCB CKB CLKD VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3     $ same as XPCK
XNCB CKB CLKD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2      $ same as XNCK

* clock aligner
XPAK CK CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1        $ weak, pulls the CK and CKB crossings together
XNAK CK CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        $ weak
XPAB CKB CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1        $ weak
XNAB CKB CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        $ weak

* DIVIDER
* I follows QB while CLK2X is high and Q follows I while it is low, so Q lags I by a quarter
* LO period. Benches must start the divider with .ic on I, IB, Q and QB. A .nodeset is lost
* when the operating point falls back to gmin stepping, and the symmetric latches then stay
* metastable with no phase high.
XLATI QB Q I IB CK CKB VDD VSS lo_gen_latch
XLATQ I IB Q QB CKB CK VDD VSS lo_gen_latch

* PHASES
XPH0 I QB LO0 VDD VSS lo_gen_phase
XPH90 Q I LO90 VDD VSS lo_gen_phase
XPH180 IB Q LO180 VDD VSS lo_gen_phase
XPH270 QB IB LO270 VDD VSS lo_gen_phase
.ends lo_gen
