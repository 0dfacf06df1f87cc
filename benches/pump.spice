Line buffer pump bench: power-up, pump start, idle window

.include ../cells/linebuf_clock.spice
.include ../cells/linebuf_pump.spice

* supply ramp
vsupply vdd 0 pwl(0 0 2u {vdd})

* clock through its source impedance, started once the supply is up
vclock clock_source 0 pulse(0 {vdd} 2.5u 1n 1n 49n 100n)
rclock clock_source clk 500

* bias current and the input stage's bias diode, fed apart from vsupply
vbias_rail bias_rail 0 pwl(0 0 2u {vdd})
ibias_source bias_rail nbias pwl(0 0 2u 10u)
rbias_source bias_rail nbias 10meg
cbias_source bias_rail nbias 1p
xbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9

* Vddx load: the input stage's tail and reference. The sink fades out below about 0.2 V so
* that it cannot pull vddx under ground before the pump starts.
bload vddx 0 i=25u*tanh(max(v(vddx), 0) / 0.1)

xclock clk ph1 ph1b ph2 ph2b vdd 0 linebuf_clock
xpump vdd 0 ph1 ph1b ph2 ph2b nbias vx vr vg vddx linebuf_pump

.tran 1n 60u 0 0.5n
.save v(vdd) i(vsupply) v(vx) v(vr) v(vg) v(vddx) v(nbias) v(xpump.fly_a) v(xpump.fly_b)
.save v(xpump.gfly_a) v(xpump.gfly_b) v(xpump.pref) v(xpump.shift) v(xpump.replica)
.save v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(xclock.clk_n) v(xclock.clk_p) v(xclock.back1)
.save v(xclock.back2) v(xclock.nor1_mid) v(xclock.nor2_mid) v(xclock.phase1) v(xclock.phase2)
.save v(xclock.p1_d1) v(xclock.p2_d1) v(xclock.p1_pre) v(xclock.p1b_pre) v(xclock.p2_pre)
.save v(xclock.p2b_pre) v(xclock.p1_match) v(xclock.p2_match)

.control
* The pump needs no tight tolerances, and they cost most of the run time here.
option reltol=1e-4
run

* idle window, 50 whole clock periods
meas tran vx_v avg v(vx) from=55u to=60u
meas tran vr_v avg v(vr) from=55u to=60u
meas tran vg_v avg v(vg) from=55u to=60u
meas tran vddx_v avg v(vddx) from=55u to=60u
let follower_vds = v(vx) - v(vddx)
meas tran follower_vds_v avg follower_vds from=55u to=60u
let headroom_v = vddx_v - vecmax(v(vdd))
meas tran vddx_pp pp v(vddx) from=55u to=60u
let ripple_mvpp = vddx_pp * 1000
meas tran idd_a avg i(vsupply) from=55u to=60u
let idd_ua = -idd_a * 1e6

* start-up, from vdd at 1.6 V to vddx within 10 mV of its idle value
meas tran supply_up when v(vdd)=1.6 rise=1
let vddx_error = abs(v(vddx) - vddx_v)
meas tran vddx_settled when vddx_error=0.01 fall=last
let settle_us = (vddx_settled - supply_up) * 1e6

define larger(x, y) 0.5 * (x + y + abs(x - y))

* 5 V devices: highest net they touch minus the lowest, over the whole run
let high = larger(larger(vecmax(v(vx)), vecmax(v(vg))), larger(vecmax(v(xpump.gfly_a)), vecmax(v(xpump.gfly_b))))
let high = larger(high, larger(larger(vecmax(v(xpump.fly_a)), vecmax(v(xpump.fly_b))), vecmax(v(vddx))))
let high = larger(high, larger(larger(vecmax(v(vr)), vecmax(v(xpump.shift))), vecmax(v(xpump.replica))))
let high = larger(high, larger(larger(vecmax(v(xpump.pref)), vecmax(v(nbias))), vecmax(v(vdd))))
let low = larger(larger(-vecmin(v(vx)), -vecmin(v(vg))), larger(-vecmin(v(xpump.gfly_a)), -vecmin(v(xpump.gfly_b))))
let low = larger(low, larger(larger(-vecmin(v(xpump.fly_a)), -vecmin(v(xpump.fly_b))), -vecmin(v(vddx))))
let low = larger(low, larger(larger(-vecmin(v(vr)), -vecmin(v(xpump.shift))), -vecmin(v(xpump.replica))))
let low = larger(low, larger(larger(-vecmin(v(xpump.pref)), -vecmin(v(nbias))), 0))
let stress_v = high + low

* clock driver devices: largest terminal-pair voltage of each, at every time point
let stress_clock_v = 0
let stress = larger(larger(vecmax(abs(v(clk) - v(vdd))), vecmax(abs(v(clk) - v(xclock.clk_n)))), vecmax(abs(v(vdd) - v(xclock.clk_n))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(clk))), vecmax(abs(0 - v(xclock.clk_n)))), vecmax(abs(v(clk) - v(xclock.clk_n))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.clk_n))), vecmax(abs(v(vdd) - v(xclock.clk_p)))), vecmax(abs(v(xclock.clk_n) - v(xclock.clk_p))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.clk_n))), vecmax(abs(0 - v(xclock.clk_p)))), vecmax(abs(v(xclock.clk_n) - v(xclock.clk_p))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.clk_p))), vecmax(abs(v(vdd) - v(xclock.nor1_mid)))), vecmax(abs(v(xclock.clk_p) - v(xclock.nor1_mid))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(larger(larger(larger(vecmax(abs(v(vdd) - v(xclock.back2))), vecmax(abs(v(vdd) - v(xclock.nor1_mid)))), vecmax(abs(v(vdd) - v(xclock.phase1)))), vecmax(abs(v(xclock.back2) - v(xclock.nor1_mid)))), vecmax(abs(v(xclock.back2) - v(xclock.phase1)))), vecmax(abs(v(xclock.nor1_mid) - v(xclock.phase1))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.clk_p))), vecmax(abs(0 - v(xclock.phase1)))), vecmax(abs(v(xclock.clk_p) - v(xclock.phase1))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.back2))), vecmax(abs(0 - v(xclock.phase1)))), vecmax(abs(v(xclock.back2) - v(xclock.phase1))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.clk_n))), vecmax(abs(v(vdd) - v(xclock.nor2_mid)))), vecmax(abs(v(xclock.clk_n) - v(xclock.nor2_mid))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(larger(larger(larger(vecmax(abs(v(vdd) - v(xclock.back1))), vecmax(abs(v(vdd) - v(xclock.nor2_mid)))), vecmax(abs(v(vdd) - v(xclock.phase2)))), vecmax(abs(v(xclock.back1) - v(xclock.nor2_mid)))), vecmax(abs(v(xclock.back1) - v(xclock.phase2)))), vecmax(abs(v(xclock.nor2_mid) - v(xclock.phase2))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.clk_n))), vecmax(abs(0 - v(xclock.phase2)))), vecmax(abs(v(xclock.clk_n) - v(xclock.phase2))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.back1))), vecmax(abs(0 - v(xclock.phase2)))), vecmax(abs(v(xclock.back1) - v(xclock.phase2))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.p1_d1))), vecmax(abs(v(vdd) - v(xclock.phase1)))), vecmax(abs(v(xclock.p1_d1) - v(xclock.phase1))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.p1_d1))), vecmax(abs(0 - v(xclock.phase1)))), vecmax(abs(v(xclock.p1_d1) - v(xclock.phase1))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.back1))), vecmax(abs(v(vdd) - v(xclock.p1_d1)))), vecmax(abs(v(xclock.back1) - v(xclock.p1_d1))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.back1))), vecmax(abs(0 - v(xclock.p1_d1)))), vecmax(abs(v(xclock.back1) - v(xclock.p1_d1))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.back1))), vecmax(abs(v(vdd) - v(xclock.p1_pre)))), vecmax(abs(v(xclock.back1) - v(xclock.p1_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.back1))), vecmax(abs(0 - v(xclock.p1_pre)))), vecmax(abs(v(xclock.back1) - v(xclock.p1_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(ph1) - v(vdd))), vecmax(abs(v(ph1) - v(xclock.p1_pre)))), vecmax(abs(v(vdd) - v(xclock.p1_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(ph1))), vecmax(abs(0 - v(xclock.p1_pre)))), vecmax(abs(v(ph1) - v(xclock.p1_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(larger(larger(larger(vecmax(abs(0 - v(vdd))), vecmax(abs(0 - v(xclock.p1_d1)))), vecmax(abs(0 - v(xclock.p1_match)))), vecmax(abs(v(vdd) - v(xclock.p1_d1)))), vecmax(abs(v(vdd) - v(xclock.p1_match)))), vecmax(abs(v(xclock.p1_d1) - v(xclock.p1_match))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(larger(larger(larger(vecmax(abs(0 - v(vdd))), vecmax(abs(0 - v(xclock.p1_d1)))), vecmax(abs(0 - v(xclock.p1_match)))), vecmax(abs(v(vdd) - v(xclock.p1_d1)))), vecmax(abs(v(vdd) - v(xclock.p1_match)))), vecmax(abs(v(xclock.p1_d1) - v(xclock.p1_match))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.p1_match))), vecmax(abs(v(vdd) - v(xclock.p1b_pre)))), vecmax(abs(v(xclock.p1_match) - v(xclock.p1b_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.p1_match))), vecmax(abs(0 - v(xclock.p1b_pre)))), vecmax(abs(v(xclock.p1_match) - v(xclock.p1b_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(ph1b) - v(vdd))), vecmax(abs(v(ph1b) - v(xclock.p1b_pre)))), vecmax(abs(v(vdd) - v(xclock.p1b_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(ph1b))), vecmax(abs(0 - v(xclock.p1b_pre)))), vecmax(abs(v(ph1b) - v(xclock.p1b_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.p2_d1))), vecmax(abs(v(vdd) - v(xclock.phase2)))), vecmax(abs(v(xclock.p2_d1) - v(xclock.phase2))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.p2_d1))), vecmax(abs(0 - v(xclock.phase2)))), vecmax(abs(v(xclock.p2_d1) - v(xclock.phase2))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.back2))), vecmax(abs(v(vdd) - v(xclock.p2_d1)))), vecmax(abs(v(xclock.back2) - v(xclock.p2_d1))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.back2))), vecmax(abs(0 - v(xclock.p2_d1)))), vecmax(abs(v(xclock.back2) - v(xclock.p2_d1))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.back2))), vecmax(abs(v(vdd) - v(xclock.p2_pre)))), vecmax(abs(v(xclock.back2) - v(xclock.p2_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.back2))), vecmax(abs(0 - v(xclock.p2_pre)))), vecmax(abs(v(xclock.back2) - v(xclock.p2_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(ph2) - v(vdd))), vecmax(abs(v(ph2) - v(xclock.p2_pre)))), vecmax(abs(v(vdd) - v(xclock.p2_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(ph2))), vecmax(abs(0 - v(xclock.p2_pre)))), vecmax(abs(v(ph2) - v(xclock.p2_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(larger(larger(larger(vecmax(abs(0 - v(vdd))), vecmax(abs(0 - v(xclock.p2_d1)))), vecmax(abs(0 - v(xclock.p2_match)))), vecmax(abs(v(vdd) - v(xclock.p2_d1)))), vecmax(abs(v(vdd) - v(xclock.p2_match)))), vecmax(abs(v(xclock.p2_d1) - v(xclock.p2_match))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(larger(larger(larger(vecmax(abs(0 - v(vdd))), vecmax(abs(0 - v(xclock.p2_d1)))), vecmax(abs(0 - v(xclock.p2_match)))), vecmax(abs(v(vdd) - v(xclock.p2_d1)))), vecmax(abs(v(vdd) - v(xclock.p2_match)))), vecmax(abs(v(xclock.p2_d1) - v(xclock.p2_match))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(vdd) - v(xclock.p2_match))), vecmax(abs(v(vdd) - v(xclock.p2b_pre)))), vecmax(abs(v(xclock.p2_match) - v(xclock.p2b_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(xclock.p2_match))), vecmax(abs(0 - v(xclock.p2b_pre)))), vecmax(abs(v(xclock.p2_match) - v(xclock.p2b_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(v(ph2b) - v(vdd))), vecmax(abs(v(ph2b) - v(xclock.p2b_pre)))), vecmax(abs(v(vdd) - v(xclock.p2b_pre))))
let stress_clock_v = larger(stress_clock_v, stress)
let stress = larger(larger(vecmax(abs(0 - v(ph2b))), vecmax(abs(0 - v(xclock.p2b_pre)))), vecmax(abs(v(ph2b) - v(xclock.p2b_pre))))
let stress_clock_v = larger(stress_clock_v, stress)

echo "headroom_v = $&headroom_v"
echo "ripple_mvpp = $&ripple_mvpp"
echo "settle_us = $&settle_us"
echo "idd_ua = $&idd_ua"
echo "stress_v = $&stress_v"
echo "stress_clock_v = $&stress_clock_v"
.endc
.end
