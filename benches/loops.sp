* loops: TIA differential, TIA common-mode, NIC common-mode and VOCM buffer loop gains by Tian's method, clock held
* Written by tools/make_loops_deck.py; edit that script, not this file.
.include $ROOT/benches/rx_probed.spice
.include $ROOT/cells/rf_coupling.spice
.include $ROOT/benches/adc_load.spice

.param sel=0 inj=0


VDD vdd 0 {vdd}

* STATE 0: LO0 held high
VRF0 rfin0 0 dc 0 portnum 1 z0 50
VCK0 clksrc0 0 dc {vdd}
RCK0 clksrc0 clk0 50
XR0 rfin0 clk0 ioutp0 ioutn0 qoutp0 qoutn0 bbip0 bbin0 bbqp0 bbqn0 vdd 0 rx_probed
XADC00 ioutp0 0 adc_load
XADC01 ioutn0 0 adc_load
XADC02 qoutp0 0 adc_load
XADC03 qoutn0 0 adc_load
.nodeset v(xr0.xlo.i)={vdd} v(xr0.xlo.ib)=0 v(xr0.xlo.q)=0 v(xr0.xlo.qb)={vdd}

* STATE 1: LO90 held high
VRF1 rfin1 0 dc 0 portnum 2 z0 50
VCK1 clksrc1 0 dc {0}
RCK1 clksrc1 clk1 50
XR1 rfin1 clk1 ioutp1 ioutn1 qoutp1 qoutn1 bbip1 bbin1 bbqp1 bbqn1 vdd 0 rx_probed
XADC10 ioutp1 0 adc_load
XADC11 ioutn1 0 adc_load
XADC12 qoutp1 0 adc_load
XADC13 qoutn1 0 adc_load
.nodeset v(xr1.xlo.i)={vdd} v(xr1.xlo.ib)=0 v(xr1.xlo.q)={vdd} v(xr1.xlo.qb)=0

* STATE 2: LO180 held high
VRF2 rfin2 0 dc 0 portnum 3 z0 50
VCK2 clksrc2 0 dc {vdd}
RCK2 clksrc2 clk2 50
XR2 rfin2 clk2 ioutp2 ioutn2 qoutp2 qoutn2 bbip2 bbin2 bbqp2 bbqn2 vdd 0 rx_probed
XADC20 ioutp2 0 adc_load
XADC21 ioutn2 0 adc_load
XADC22 qoutp2 0 adc_load
XADC23 qoutn2 0 adc_load
.nodeset v(xr2.xlo.i)=0 v(xr2.xlo.ib)={vdd} v(xr2.xlo.q)={vdd} v(xr2.xlo.qb)=0

* STATE 3: LO270 held high
VRF3 rfin3 0 dc 0 portnum 4 z0 50
VCK3 clksrc3 0 dc {0}
RCK3 clksrc3 clk3 50
XR3 rfin3 clk3 ioutp3 ioutn3 qoutp3 qoutn3 bbip3 bbin3 bbqp3 bbqn3 vdd 0 rx_probed
XADC30 ioutp3 0 adc_load
XADC31 ioutn3 0 adc_load
XADC32 qoutp3 0 adc_load
XADC33 qoutn3 0 adc_load
.nodeset v(xr3.xlo.i)=0 v(xr3.xlo.ib)={vdd} v(xr3.xlo.q)=0 v(xr3.xlo.qb)={vdd}

.control
set num_threads=1
* Operating points by a 2 us transient from the nodesets. Gmin and source stepping
* leave the divider latches at their metastable midpoint with no LO phase high.
* Which state the latches keep is a race against the rest of the receiver in that
* transient, so a state that comes out wrong is tried again with another step.
* reset drops the optran setting, so it is given again before every analysis.
* A transient that fails leaves lost as it was, so the next step is tried. At ff MOS,
* wcs capacitors, 1.32 V and -40 C only the 2 ns step gets through.
let lost = 4
if lost > 0
set opstep = 10n
optran 0 0 0 $opstep 2u 0
op
let half = v(vdd) / 2
let lost = (v(xr0.lo0) lt half) + (v(xr1.lo90) lt half) + (v(xr2.lo180) lt half) + (v(xr3.lo270) lt half)
end
if lost > 0
set opstep = 5n
optran 0 0 0 $opstep 2u 0
op
let half = v(vdd) / 2
let lost = (v(xr0.lo0) lt half) + (v(xr1.lo90) lt half) + (v(xr2.lo180) lt half) + (v(xr3.lo270) lt half)
end
if lost > 0
set opstep = 20n
optran 0 0 0 $opstep 2u 0
op
let half = v(vdd) / 2
let lost = (v(xr0.lo0) lt half) + (v(xr1.lo90) lt half) + (v(xr2.lo180) lt half) + (v(xr3.lo270) lt half)
end
if lost > 0
set opstep = 2n
optran 0 0 0 $opstep 2u 0
op
let half = v(vdd) / 2
let lost = (v(xr0.lo0) lt half) + (v(xr1.lo90) lt half) + (v(xr2.lo180) lt half) + (v(xr3.lo270) lt half)
end
wrdata phases.txt v(xr0.lo0) v(xr0.lo90) v(xr0.lo180) v(xr0.lo270) v(xr1.lo0) v(xr1.lo90) v(xr1.lo180) v(xr1.lo270) v(xr2.lo0) v(xr2.lo90) v(xr2.lo180) v(xr2.lo270) v(xr3.lo0) v(xr3.lo90) v(xr3.lo180) v(xr3.lo270)
alterparam sel=1
alterparam inj=1
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = v(xr0.otip)-v(xr0.otin)
let fwd0 = v(ioutp0)-v(ioutn0)
let cur0 = (i(v.xr0.vpdin)-i(v.xr0.vpdip))/2
wrdata tia_dm_i_s0_v.txt ret0 fwd0 cur0
let ret1 = v(xr1.otip)-v(xr1.otin)
let fwd1 = v(ioutp1)-v(ioutn1)
let cur1 = (i(v.xr1.vpdin)-i(v.xr1.vpdip))/2
wrdata tia_dm_i_s1_v.txt ret1 fwd1 cur1
let ret2 = v(xr2.otip)-v(xr2.otin)
let fwd2 = v(ioutp2)-v(ioutn2)
let cur2 = (i(v.xr2.vpdin)-i(v.xr2.vpdip))/2
wrdata tia_dm_i_s2_v.txt ret2 fwd2 cur2
let ret3 = v(xr3.otip)-v(xr3.otin)
let fwd3 = v(ioutp3)-v(ioutn3)
let cur3 = (i(v.xr3.vpdin)-i(v.xr3.vpdip))/2
wrdata tia_dm_i_s3_v.txt ret3 fwd3 cur3
destroy all
alterparam sel=1
alterparam inj=2
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = v(xr0.otip)-v(xr0.otin)
let fwd0 = v(ioutp0)-v(ioutn0)
let cur0 = (i(v.xr0.vpdin)-i(v.xr0.vpdip))/2
wrdata tia_dm_i_s0_i.txt ret0 fwd0 cur0
let ret1 = v(xr1.otip)-v(xr1.otin)
let fwd1 = v(ioutp1)-v(ioutn1)
let cur1 = (i(v.xr1.vpdin)-i(v.xr1.vpdip))/2
wrdata tia_dm_i_s1_i.txt ret1 fwd1 cur1
let ret2 = v(xr2.otip)-v(xr2.otin)
let fwd2 = v(ioutp2)-v(ioutn2)
let cur2 = (i(v.xr2.vpdin)-i(v.xr2.vpdip))/2
wrdata tia_dm_i_s2_i.txt ret2 fwd2 cur2
let ret3 = v(xr3.otip)-v(xr3.otin)
let fwd3 = v(ioutp3)-v(ioutn3)
let cur3 = (i(v.xr3.vpdin)-i(v.xr3.vpdip))/2
wrdata tia_dm_i_s3_i.txt ret3 fwd3 cur3
destroy all
alterparam sel=2
alterparam inj=1
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = v(xr0.otqp)-v(xr0.otqn)
let fwd0 = v(qoutp0)-v(qoutn0)
let cur0 = (i(v.xr0.vpdqn)-i(v.xr0.vpdqp))/2
wrdata tia_dm_q_s0_v.txt ret0 fwd0 cur0
let ret1 = v(xr1.otqp)-v(xr1.otqn)
let fwd1 = v(qoutp1)-v(qoutn1)
let cur1 = (i(v.xr1.vpdqn)-i(v.xr1.vpdqp))/2
wrdata tia_dm_q_s1_v.txt ret1 fwd1 cur1
let ret2 = v(xr2.otqp)-v(xr2.otqn)
let fwd2 = v(qoutp2)-v(qoutn2)
let cur2 = (i(v.xr2.vpdqn)-i(v.xr2.vpdqp))/2
wrdata tia_dm_q_s2_v.txt ret2 fwd2 cur2
let ret3 = v(xr3.otqp)-v(xr3.otqn)
let fwd3 = v(qoutp3)-v(qoutn3)
let cur3 = (i(v.xr3.vpdqn)-i(v.xr3.vpdqp))/2
wrdata tia_dm_q_s3_v.txt ret3 fwd3 cur3
destroy all
alterparam sel=2
alterparam inj=2
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = v(xr0.otqp)-v(xr0.otqn)
let fwd0 = v(qoutp0)-v(qoutn0)
let cur0 = (i(v.xr0.vpdqn)-i(v.xr0.vpdqp))/2
wrdata tia_dm_q_s0_i.txt ret0 fwd0 cur0
let ret1 = v(xr1.otqp)-v(xr1.otqn)
let fwd1 = v(qoutp1)-v(qoutn1)
let cur1 = (i(v.xr1.vpdqn)-i(v.xr1.vpdqp))/2
wrdata tia_dm_q_s1_i.txt ret1 fwd1 cur1
let ret2 = v(xr2.otqp)-v(xr2.otqn)
let fwd2 = v(qoutp2)-v(qoutn2)
let cur2 = (i(v.xr2.vpdqn)-i(v.xr2.vpdqp))/2
wrdata tia_dm_q_s2_i.txt ret2 fwd2 cur2
let ret3 = v(xr3.otqp)-v(xr3.otqn)
let fwd3 = v(qoutp3)-v(qoutn3)
let cur3 = (i(v.xr3.vpdqn)-i(v.xr3.vpdqp))/2
wrdata tia_dm_q_s3_i.txt ret3 fwd3 cur3
destroy all
alterparam sel=3
alterparam inj=1
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = (v(xr0.otip)+v(xr0.otin))/2
let fwd0 = (v(ioutp0)+v(ioutn0))/2
let cur0 = -(i(v.xr0.vpdip)+i(v.xr0.vpdin))/2
wrdata tia_cm_i_s0_v.txt ret0 fwd0 cur0
let ret1 = (v(xr1.otip)+v(xr1.otin))/2
let fwd1 = (v(ioutp1)+v(ioutn1))/2
let cur1 = -(i(v.xr1.vpdip)+i(v.xr1.vpdin))/2
wrdata tia_cm_i_s1_v.txt ret1 fwd1 cur1
let ret2 = (v(xr2.otip)+v(xr2.otin))/2
let fwd2 = (v(ioutp2)+v(ioutn2))/2
let cur2 = -(i(v.xr2.vpdip)+i(v.xr2.vpdin))/2
wrdata tia_cm_i_s2_v.txt ret2 fwd2 cur2
let ret3 = (v(xr3.otip)+v(xr3.otin))/2
let fwd3 = (v(ioutp3)+v(ioutn3))/2
let cur3 = -(i(v.xr3.vpdip)+i(v.xr3.vpdin))/2
wrdata tia_cm_i_s3_v.txt ret3 fwd3 cur3
destroy all
alterparam sel=3
alterparam inj=2
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = (v(xr0.otip)+v(xr0.otin))/2
let fwd0 = (v(ioutp0)+v(ioutn0))/2
let cur0 = -(i(v.xr0.vpdip)+i(v.xr0.vpdin))/2
wrdata tia_cm_i_s0_i.txt ret0 fwd0 cur0
let ret1 = (v(xr1.otip)+v(xr1.otin))/2
let fwd1 = (v(ioutp1)+v(ioutn1))/2
let cur1 = -(i(v.xr1.vpdip)+i(v.xr1.vpdin))/2
wrdata tia_cm_i_s1_i.txt ret1 fwd1 cur1
let ret2 = (v(xr2.otip)+v(xr2.otin))/2
let fwd2 = (v(ioutp2)+v(ioutn2))/2
let cur2 = -(i(v.xr2.vpdip)+i(v.xr2.vpdin))/2
wrdata tia_cm_i_s2_i.txt ret2 fwd2 cur2
let ret3 = (v(xr3.otip)+v(xr3.otin))/2
let fwd3 = (v(ioutp3)+v(ioutn3))/2
let cur3 = -(i(v.xr3.vpdip)+i(v.xr3.vpdin))/2
wrdata tia_cm_i_s3_i.txt ret3 fwd3 cur3
destroy all
alterparam sel=4
alterparam inj=1
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = (v(xr0.otqp)+v(xr0.otqn))/2
let fwd0 = (v(qoutp0)+v(qoutn0))/2
let cur0 = -(i(v.xr0.vpdqp)+i(v.xr0.vpdqn))/2
wrdata tia_cm_q_s0_v.txt ret0 fwd0 cur0
let ret1 = (v(xr1.otqp)+v(xr1.otqn))/2
let fwd1 = (v(qoutp1)+v(qoutn1))/2
let cur1 = -(i(v.xr1.vpdqp)+i(v.xr1.vpdqn))/2
wrdata tia_cm_q_s1_v.txt ret1 fwd1 cur1
let ret2 = (v(xr2.otqp)+v(xr2.otqn))/2
let fwd2 = (v(qoutp2)+v(qoutn2))/2
let cur2 = -(i(v.xr2.vpdqp)+i(v.xr2.vpdqn))/2
wrdata tia_cm_q_s2_v.txt ret2 fwd2 cur2
let ret3 = (v(xr3.otqp)+v(xr3.otqn))/2
let fwd3 = (v(qoutp3)+v(qoutn3))/2
let cur3 = -(i(v.xr3.vpdqp)+i(v.xr3.vpdqn))/2
wrdata tia_cm_q_s3_v.txt ret3 fwd3 cur3
destroy all
alterparam sel=4
alterparam inj=2
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = (v(xr0.otqp)+v(xr0.otqn))/2
let fwd0 = (v(qoutp0)+v(qoutn0))/2
let cur0 = -(i(v.xr0.vpdqp)+i(v.xr0.vpdqn))/2
wrdata tia_cm_q_s0_i.txt ret0 fwd0 cur0
let ret1 = (v(xr1.otqp)+v(xr1.otqn))/2
let fwd1 = (v(qoutp1)+v(qoutn1))/2
let cur1 = -(i(v.xr1.vpdqp)+i(v.xr1.vpdqn))/2
wrdata tia_cm_q_s1_i.txt ret1 fwd1 cur1
let ret2 = (v(xr2.otqp)+v(xr2.otqn))/2
let fwd2 = (v(qoutp2)+v(qoutn2))/2
let cur2 = -(i(v.xr2.vpdqp)+i(v.xr2.vpdqn))/2
wrdata tia_cm_q_s2_i.txt ret2 fwd2 cur2
let ret3 = (v(xr3.otqp)+v(xr3.otqn))/2
let fwd3 = (v(qoutp3)+v(qoutn3))/2
let cur3 = -(i(v.xr3.vpdqp)+i(v.xr3.vpdqn))/2
wrdata tia_cm_q_s3_i.txt ret3 fwd3 cur3
destroy all
alterparam sel=5
alterparam inj=1
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = v(xr0.sgai)
let fwd0 = v(xr0.sgi)
let cur0 = -i(v.xr0.vpni)
wrdata nic_cm_i_s0_v.txt ret0 fwd0 cur0
let ret1 = v(xr1.sgai)
let fwd1 = v(xr1.sgi)
let cur1 = -i(v.xr1.vpni)
wrdata nic_cm_i_s1_v.txt ret1 fwd1 cur1
let ret2 = v(xr2.sgai)
let fwd2 = v(xr2.sgi)
let cur2 = -i(v.xr2.vpni)
wrdata nic_cm_i_s2_v.txt ret2 fwd2 cur2
let ret3 = v(xr3.sgai)
let fwd3 = v(xr3.sgi)
let cur3 = -i(v.xr3.vpni)
wrdata nic_cm_i_s3_v.txt ret3 fwd3 cur3
destroy all
alterparam sel=5
alterparam inj=2
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = v(xr0.sgai)
let fwd0 = v(xr0.sgi)
let cur0 = -i(v.xr0.vpni)
wrdata nic_cm_i_s0_i.txt ret0 fwd0 cur0
let ret1 = v(xr1.sgai)
let fwd1 = v(xr1.sgi)
let cur1 = -i(v.xr1.vpni)
wrdata nic_cm_i_s1_i.txt ret1 fwd1 cur1
let ret2 = v(xr2.sgai)
let fwd2 = v(xr2.sgi)
let cur2 = -i(v.xr2.vpni)
wrdata nic_cm_i_s2_i.txt ret2 fwd2 cur2
let ret3 = v(xr3.sgai)
let fwd3 = v(xr3.sgi)
let cur3 = -i(v.xr3.vpni)
wrdata nic_cm_i_s3_i.txt ret3 fwd3 cur3
destroy all
alterparam sel=6
alterparam inj=1
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = v(xr0.sgaq)
let fwd0 = v(xr0.sgq)
let cur0 = -i(v.xr0.vpnq)
wrdata nic_cm_q_s0_v.txt ret0 fwd0 cur0
let ret1 = v(xr1.sgaq)
let fwd1 = v(xr1.sgq)
let cur1 = -i(v.xr1.vpnq)
wrdata nic_cm_q_s1_v.txt ret1 fwd1 cur1
let ret2 = v(xr2.sgaq)
let fwd2 = v(xr2.sgq)
let cur2 = -i(v.xr2.vpnq)
wrdata nic_cm_q_s2_v.txt ret2 fwd2 cur2
let ret3 = v(xr3.sgaq)
let fwd3 = v(xr3.sgq)
let cur3 = -i(v.xr3.vpnq)
wrdata nic_cm_q_s3_v.txt ret3 fwd3 cur3
destroy all
alterparam sel=6
alterparam inj=2
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = v(xr0.sgaq)
let fwd0 = v(xr0.sgq)
let cur0 = -i(v.xr0.vpnq)
wrdata nic_cm_q_s0_i.txt ret0 fwd0 cur0
let ret1 = v(xr1.sgaq)
let fwd1 = v(xr1.sgq)
let cur1 = -i(v.xr1.vpnq)
wrdata nic_cm_q_s1_i.txt ret1 fwd1 cur1
let ret2 = v(xr2.sgaq)
let fwd2 = v(xr2.sgq)
let cur2 = -i(v.xr2.vpnq)
wrdata nic_cm_q_s2_i.txt ret2 fwd2 cur2
let ret3 = v(xr3.sgaq)
let fwd3 = v(xr3.sgq)
let cur3 = -i(v.xr3.vpnq)
wrdata nic_cm_q_s3_i.txt ret3 fwd3 cur3
destroy all
alterparam sel=7
alterparam inj=1
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = v(xr0.vfb)
let fwd0 = v(xr0.vsense)
let cur0 = -i(v.xr0.vpv)
wrdata vocm_s0_v.txt ret0 fwd0 cur0
let ret1 = v(xr1.vfb)
let fwd1 = v(xr1.vsense)
let cur1 = -i(v.xr1.vpv)
wrdata vocm_s1_v.txt ret1 fwd1 cur1
let ret2 = v(xr2.vfb)
let fwd2 = v(xr2.vsense)
let cur2 = -i(v.xr2.vpv)
wrdata vocm_s2_v.txt ret2 fwd2 cur2
let ret3 = v(xr3.vfb)
let fwd3 = v(xr3.vsense)
let cur3 = -i(v.xr3.vpv)
wrdata vocm_s3_v.txt ret3 fwd3 cur3
destroy all
alterparam sel=7
alterparam inj=2
reset
optran 0 0 0 $opstep 2u 0
ac dec 20 1k 2g
let ret0 = v(xr0.vfb)
let fwd0 = v(xr0.vsense)
let cur0 = -i(v.xr0.vpv)
wrdata vocm_s0_i.txt ret0 fwd0 cur0
let ret1 = v(xr1.vfb)
let fwd1 = v(xr1.vsense)
let cur1 = -i(v.xr1.vpv)
wrdata vocm_s1_i.txt ret1 fwd1 cur1
let ret2 = v(xr2.vfb)
let fwd2 = v(xr2.vsense)
let cur2 = -i(v.xr2.vpv)
wrdata vocm_s2_i.txt ret2 fwd2 cur2
let ret3 = v(xr3.vfb)
let fwd3 = v(xr3.vsense)
let cur3 = -i(v.xr3.vpv)
wrdata vocm_s3_i.txt ret3 fwd3 cur3
destroy all
rusage totalcputime
.endc
.end
