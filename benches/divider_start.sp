* divider_start: lo_gen from a supply ramp with the 2 GHz clock running, no initial state on the divider
.param flo=1e9
.param ramp=1u
.csparam ramp={ramp}

* SUPPLY AND CLOCK
* The ramp is ten times faster than in bias_startup. It still passes every supply level
* slowly against the latches, and it gives a symmetric state fewer clock periods to break away.
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VCK clksrc 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
RCK clksrc clk 50

XLO clk lo0 lo90 lo180 lo270 vdd 0 lo_gen

* MIXER LOAD
* The switch channels sit at VBB, which follows the supply during the ramp
VBB bb 0 pwl(0 0 {ramp} 0.2)
XMIX rf lo0 lo90 lo180 lo270 bb bb bb bb 0 mixer
Cac rf port 100p
Rport port 0 50
Cw_rf rf 0 15f
Cw_lo0 lo0 0 20f
Cw_lo90 lo90 0 20f
Cw_lo180 lo180 0 20f
Cw_lo270 lo270 0 20f

.control
set num_threads=1
save v(vdd) v(lo0) v(lo90) v(lo180) v(lo270)
let stop = ramp + 100e-9
tran 5p $&stop 0 10p
wrdata phases.txt v(vdd) v(lo0) v(lo90) v(lo180) v(lo270)
rusage totalcputime
.endc
.end
