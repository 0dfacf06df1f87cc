Headphone driver mute bench: power-up, on-resistance, release, off state, mute again
.include ../cells/linebuf_hp_mute.spice

* supply ramp and the driver's bias diode, fed apart from vsupply
vsupply vdd 0 pwl(0 0 2u {vdd})
vbias_rail bias_rail 0 pwl(0 0 2u {vdd})
ibias_source bias_rail nbias pwl(0 0 2u 10u)
rbias_source bias_rail nbias 10meg
xbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* vddx: vdd plus headroom, with the pump's ripple
* The headroom sits at -0.4 V through the ramp, rises past release at 40 mV/us, holds at 1.5 V,
* then falls past the mute level at 40 mV/us. At this rate the detector's delay moves each level
* 40 to 70 mV outward from its DC value.
vheadroom headroom 0 pwl(0 -0.4 6u -0.4 7u 0.8 17u 1.2 18u 1.5 24u 1.5 25u 1.05 38.75u 0.5 40u 0.5)
vripple ripple 0 sin(0 0.02 10meg 2u)
bvddx vddx_source 0 v = max(v(vdd) + v(headroom), 0) + v(ripple)
vddx_meter vddx_source vddx 0

* Muted, each short carries a small difference at its levels, o1 at vdd - 0.6, 0.75 and 0.9 V,
* o2 from 0.3 V to vdd - 0.3 V. The levels move at about 1 V/us, as they would at power-up.
* Released, each pair swings apart to the ends of its range and back.
vo1p o1p 0 pwl(0 0 2u {vdd-0.6} 2.3u {vdd-0.6} 2.4u {vdd-0.59} 3.3u {vdd-0.59} 3.6u {vdd-0.74}
+ 4.6u {vdd-0.74} 4.9u {vdd-0.89} 5.6u {vdd-0.89} 5.7u {vdd-0.9} 6.0u {vdd-0.75}
+ 19.5u {vdd-0.75} 19.8u {vdd-0.6} 20.5u {vdd-0.6} 21.1u {vdd-0.9} 21.8u {vdd-0.9} 22.1u {vdd-0.75})
vo1n o1n 0 pwl(0 0 2u {vdd-0.6} 3.3u {vdd-0.6} 3.6u {vdd-0.75} 4.6u {vdd-0.75} 4.9u {vdd-0.9}
+ 5.7u {vdd-0.9} 6.0u {vdd-0.75}
+ 19.5u {vdd-0.75} 19.8u {vdd-0.9} 20.5u {vdd-0.9} 21.1u {vdd-0.6} 21.8u {vdd-0.6} 22.1u {vdd-0.75})
vo2p o2p 0 pwl(0 0 2u 0.3 2.3u 0.3 2.4u 0.325 2.6u 0.325 2.9u {vdd/2-0.175} 3.2u {vdd/2-0.175}
+ 3.5u {vdd/2+0.025} 3.8u {vdd/2+0.025} 4.1u {vdd/2+0.125} 4.4u {vdd/2+0.125} 4.7u {vdd/2+0.225}
+ 5.0u {vdd/2+0.225} 5.3u {vdd-0.275} 5.6u {vdd-0.275} 5.7u {vdd-0.3} 6.2u {vdd/2}
+ 19.5u {vdd/2} 19.8u 0.3 20.5u 0.3 21.1u {vdd-0.3} 21.8u {vdd-0.3} 22.1u {vdd/2})
vo2n o2n 0 pwl(0 0 2u 0.3 2.6u 0.3 2.9u {vdd/2-0.2} 3.2u {vdd/2-0.2} 3.5u {vdd/2} 3.8u {vdd/2}
+ 4.1u {vdd/2+0.1} 4.4u {vdd/2+0.1} 4.7u {vdd/2+0.2} 5.0u {vdd/2+0.2} 5.3u {vdd-0.3} 5.7u {vdd-0.3}
+ 6.2u {vdd/2}
+ 19.5u {vdd/2} 19.8u {vdd-0.3} 20.5u {vdd-0.3} 21.1u 0.3 21.8u 0.3 22.1u {vdd/2})

* outputs: 25 mV either side of vcm at vdd/2 while muted, the full swing once released
vcm vcm 0 pwl(0 0 2u {vdd/2})
voutp outp 0 pwl(0 0 2u {vdd/2} 2.3u {vdd/2} 2.4u {vdd/2+0.025} 5.6u {vdd/2+0.025} 5.7u {vdd/2}
+ 19.5u {vdd/2} 19.8u {vdd/2+0.6} 20.5u {vdd/2+0.6} 21.1u {vdd/2-0.6} 21.8u {vdd/2-0.6} 22.1u {vdd/2})
voutn outn 0 pwl(0 0 2u {vdd/2} 2.3u {vdd/2} 2.4u {vdd/2-0.025} 5.6u {vdd/2-0.025} 5.7u {vdd/2}
+ 19.5u {vdd/2} 19.8u {vdd/2-0.6} 20.5u {vdd/2-0.6} 21.1u {vdd/2+0.6} 21.8u {vdd/2+0.6} 22.1u {vdd/2})

* levels for the gate measures
vhalf half 0 {vdd/2}
vtenth tenth 0 {vdd/10}
vnine nine 0 {0.9*vdd}

xdut vdd 0 vddx nbias o1p o1n o2p o2n outp outn vcm linebuf_hp_mute

.tran 2n 40u 0 5n
.save v(vdd) v(vddx) v(headroom) v(half) v(tenth) v(nine) v(nbias) v(o1p) v(o1n) v(o2p) v(o2n)
.save v(outp) v(outn) v(vcm) i(vsupply) i(vddx_meter) i(vo1p) i(vo1n) i(vo2p) i(vo2n) i(voutp)
.save i(voutn) i(vcm) v(xdut.mute) v(xdut.mute_b) v(xdut.muting) v(xdut.releasing) v(xdut.compare)
.save v(xdut.mute_up) v(xdut.mute_down) v(xdut.mute_b_up) v(xdut.mute_b_down) v(xdut.hold) v(xdut.copy)
.save v(xdut.sense_drain) v(xdut.sense) v(xdut.reference) v(xdut.mute_fall) v(xdut.mute_b_rise)
.save v(xdut.slew) v(xdut.top) v(xdut.floor) v(xdut.quiet_bias)

.control
run

define larger(x, y) 0.5 * (x + y + abs(x - y))
define smaller(x, y) 0.5 * (x + y - abs(x - y))
define absmax(x) vecmax(abs(x))

* release and mute levels, taken from the headroom without its ripple
meas tran release_headroom_v find v(headroom) when v(xdut.mute)=v(half) fall=1
meas tran mute_headroom_v find v(headroom) when v(xdut.mute)=v(half) rise=1 td=20u
let hysteresis_v = release_headroom_v - mute_headroom_v

* release edge at the switch gates
meas tran release_at when v(xdut.mute)=v(half) fall=1
meas tran mute_fall_start when v(xdut.mute)=v(nine) fall=1
meas tran mute_fall_end when v(xdut.mute)=v(tenth) fall=1
meas tran mute_b_rise_start when v(xdut.mute_b)=v(tenth) rise=1 td=5u
meas tran mute_b_rise_end when v(xdut.mute_b)=v(nine) rise=1 td=5u
let release_edge_n_ns = (mute_fall_end - mute_fall_start) * 1e9
let release_edge_p_ns = (mute_b_rise_end - mute_b_rise_start) * 1e9

* edges of the mute after the ramp: one release and one return, no chatter
let muted = (v(xdut.mute) gt v(half)) + (time lt 3u)
let muted = muted gt 0.5
let points = length(muted)
let steps = muted[1,points-1] - muted[0,points-2]
let release_edges = mean(steps lt -0.5) * (points - 1)
let mute_edges = mean(steps gt 0.5) * (points - 1)

* power-up: the comparator stays low, and the supply from which both gate lines hold the mute
* (NMOS gates above 0.9 vdd, PMOS gates below 0.1 vdd) until the release
let ramp_window = time lt 6u
let powerup_compare_v = vecmax(v(xdut.compare) * ramp_window)
let held = (v(xdut.mute) gt 0.9 * v(vdd)) * (v(xdut.mute_b) lt 0.1 * v(vdd))
let last_unheld = vecmax((1 - held) * ramp_window * time)
meas tran powerup_held_vdd_v find v(vdd) at=$&last_unheld

* on-resistance while muted
meas tran i1_a find i(vo1p) at=3.25u
meas tran i1_b find i(vo1p) at=4.55u
meas tran i1_c find i(vo1p) at=5.55u
let ron_o1_ohm = 0.01 / smaller(smaller(abs(i1_a), abs(i1_b)), abs(i1_c))
meas tran i2_a find i(vo2p) at=2.55u
meas tran i2_b find i(vo2p) at=3.15u
meas tran i2_c find i(vo2p) at=3.75u
meas tran i2_d find i(vo2p) at=4.35u
meas tran i2_e find i(vo2p) at=4.95u
meas tran i2_f find i(vo2p) at=5.55u
let i2_least = smaller(smaller(smaller(abs(i2_a), abs(i2_b)), smaller(abs(i2_c), abs(i2_d))), smaller(abs(i2_e), abs(i2_f)))
let ron_o2_ohm = 0.025 / i2_least
meas tran iout_p find i(voutp) at=5.55u
meas tran iout_n find i(voutn) at=5.55u
let ron_out_ohm = 0.025 / smaller(abs(iout_p), abs(iout_n))

* quiescent currents, muted and released
meas tran idd_muted avg i(vsupply) from=2.1u to=2.3u
meas tran idd_released avg i(vsupply) from=18.5u to=19.5u
meas tran iddx_released avg i(vddx_meter) from=18.5u to=19.5u
let iq_vdd_muted_ua = -idd_muted * 1e6
let iq_vdd_ua = -idd_released * 1e6
let iq_vddx_ua = iddx_released * 1e6

* charge that each switch leaves on its nodes at release
let charge_from = release_at - 0.5u
let charge_to = release_at + 1.5u
meas tran q_o1p integ i(vo1p) from=$&charge_from to=$&charge_to
meas tran q_o1n integ i(vo1n) from=$&charge_from to=$&charge_to
meas tran q_o2p integ i(vo2p) from=$&charge_from to=$&charge_to
meas tran q_o2n integ i(vo2n) from=$&charge_from to=$&charge_to
meas tran q_outp integ i(voutp) from=$&charge_from to=$&charge_to
meas tran q_outn integ i(voutn) from=$&charge_from to=$&charge_to
meas tran q_vcm integ i(vcm) from=$&charge_from to=$&charge_to
let charge_o1p_fc = q_o1p * 1e15
let charge_o1n_fc = q_o1n * 1e15
let charge_o2p_fc = q_o2p * 1e15
let charge_o2n_fc = q_o2n * 1e15
let charge_outp_fc = q_outp * 1e15
let charge_outn_fc = q_outn * 1e15
let charge_vcm_fc = q_vcm * 1e15

* the driver's bias, disturbed by the release and by the return to mute
meas tran nbias_before find v(nbias) at=$&charge_from
let edge_window = (time gt charge_from) * (time lt charge_to) + (time gt 25u)
let nbias_kick_mv = absmax((v(nbias) - nbias_before) * edge_window) * 1e3

* off state, released, at both ends of each swing
meas tran off_outp_a find i(voutp) at=20.45u
meas tran off_outp_b find i(voutp) at=21.75u
meas tran off_outn_a find i(voutn) at=20.45u
meas tran off_outn_b find i(voutn) at=21.75u
meas tran off_o2_a find i(vo2p) at=20.45u
meas tran off_o2_b find i(vo2p) at=21.75u
meas tran off_o1_a find i(vo1p) at=20.45u
meas tran off_o1_b find i(vo1p) at=21.75u
let off_out_na = larger(larger(abs(off_outp_a), abs(off_outp_b)), larger(abs(off_outn_a), abs(off_outn_b))) * 1e9
let off_short_na = larger(larger(abs(off_o2_a), abs(off_o2_b)), larger(abs(off_o1_a), abs(off_o1_b))) * 1e9

* 1.8 V devices, the switches only: largest voltage between any two terminals of each
let stress_18_v = 0
let stress = larger(larger(absmax(v(xdut.mute)), absmax(v(xdut.mute) - v(o1p))), absmax(v(xdut.mute) - v(o1n)))
let stress_18_v = larger(stress_18_v, larger(stress, larger(absmax(v(o1p) - v(o1n)), larger(absmax(v(o1p)), absmax(v(o1n))))))
let stress = larger(larger(absmax(v(vdd) - v(xdut.mute_b)), absmax(v(xdut.mute_b) - v(o1p))), absmax(v(xdut.mute_b) - v(o1n)))
let stress_18_v = larger(stress_18_v, larger(stress, larger(absmax(v(vdd) - v(o1p)), absmax(v(vdd) - v(o1n)))))
let stress = larger(larger(absmax(v(xdut.mute)), absmax(v(xdut.mute) - v(o2p))), absmax(v(xdut.mute) - v(o2n)))
let stress_18_v = larger(stress_18_v, larger(stress, larger(absmax(v(o2p) - v(o2n)), larger(absmax(v(o2p)), absmax(v(o2n))))))
let stress = larger(larger(absmax(v(vdd) - v(xdut.mute_b)), absmax(v(xdut.mute_b) - v(o2p))), absmax(v(xdut.mute_b) - v(o2n)))
let stress_18_v = larger(stress_18_v, larger(stress, larger(absmax(v(vdd) - v(o2p)), absmax(v(vdd) - v(o2n)))))
let stress = larger(larger(absmax(v(xdut.mute) - v(outp)), absmax(v(xdut.mute) - v(outn))), absmax(v(xdut.mute) - v(vcm)))
let stress_18_v = larger(stress_18_v, larger(stress, larger(absmax(v(outp) - v(vcm)), absmax(v(outn) - v(vcm)))))
let stress = larger(larger(absmax(v(outp)), absmax(v(outn))), absmax(v(vcm)))
let stress_18_v = larger(stress_18_v, stress)
let stress = larger(larger(absmax(v(xdut.mute_b) - v(outp)), absmax(v(xdut.mute_b) - v(outn))), absmax(v(xdut.mute_b) - v(vcm)))
let stress_18_v = larger(stress_18_v, stress)
let stress = larger(larger(absmax(v(vdd) - v(outp)), absmax(v(vdd) - v(outn))), absmax(v(vdd) - v(vcm)))
let stress_18_v = larger(stress_18_v, stress)
* 5 V devices: vddx down to the lowest net
let low = smaller(smaller(vecmin(v(xdut.mute_fall)), vecmin(v(xdut.mute_b_rise))), smaller(vecmin(v(xdut.muting)), vecmin(v(xdut.releasing))))
let low = smaller(low, smaller(smaller(vecmin(v(xdut.mute_up)), vecmin(v(xdut.mute_down))), vecmin(v(xdut.compare))))
let low = smaller(low, smaller(vecmin(v(xdut.mute_b_up)), vecmin(v(xdut.mute_b_down))))
let stress_5v_v = vecmax(larger(v(vddx), v(xdut.sense))) - smaller(low, 0)

echo "release_headroom_v = $&release_headroom_v"
echo "mute_headroom_v = $&mute_headroom_v"
echo "hysteresis_v = $&hysteresis_v"
echo "release_edges = $&release_edges"
echo "mute_edges = $&mute_edges"
echo "release_edge_n_ns = $&release_edge_n_ns"
echo "release_edge_p_ns = $&release_edge_p_ns"
echo "powerup_compare_v = $&powerup_compare_v"
echo "powerup_held_vdd_v = $&powerup_held_vdd_v"
echo "ron_o1_ohm = $&ron_o1_ohm"
echo "ron_o2_ohm = $&ron_o2_ohm"
echo "ron_out_ohm = $&ron_out_ohm"
echo "iq_vdd_ua = $&iq_vdd_ua"
echo "iq_vdd_muted_ua = $&iq_vdd_muted_ua"
echo "iq_vddx_ua = $&iq_vddx_ua"
echo "charge_o1p_fc = $&charge_o1p_fc"
echo "charge_o1n_fc = $&charge_o1n_fc"
echo "charge_o2p_fc = $&charge_o2p_fc"
echo "charge_o2n_fc = $&charge_o2n_fc"
echo "charge_outp_fc = $&charge_outp_fc"
echo "charge_outn_fc = $&charge_outn_fc"
echo "charge_vcm_fc = $&charge_vcm_fc"
echo "nbias_kick_mv = $&nbias_kick_mv"
echo "off_out_na = $&off_out_na"
echo "off_short_na = $&off_short_na"
echo "stress_18_v = $&stress_18_v"
echo "stress_5v_v = $&stress_5v_v"

quit
.endc
.end
