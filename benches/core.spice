Line buffer core bench: the drawn core alone, its pump started by its own clock driver

.include environment_warm.spice
.include ../cells/linebuf_core.spice
.include ../cells/linebuf_output.spice
.include ../cells/linebuf_trim.spice

.options reltol=1e-4
.options klu

* The input stage's next stage is the output stage and the trim DAC at the untrimmed code, so the
* core carries its real load and the follower loop is closed around it.
xcore vdd 0 vddx inp out clk ibias nbias fold_a fold_b iout_p iout_n linebuf_core
xoutput vdd 0 nbias iout_p iout_n out linebuf_output
xtrim vdd 0 nbias vdd 0 0 0 0 fold_a fold_b linebuf_trim
vinput input_source 0 dc {vdd/2}
rinput input_source inp 600

* pump nodes near their idle levels, as the whole buffer's warm start sets them
.ic v(xcore.vx)={2*vdd-0.11} v(xcore.vr)={vdd+0.2} v(xcore.vg)={2*vdd+0.18} v(vddx)={2*vdd-0.35}

.tran 5n 10u 0 2n
.save v(vddx) v(vdd) v(out) v(inp) v(xcore.vx)

.control
run

* idle window, 30 whole clock periods
meas tran vddx_pp pp v(vddx) from=7u to=10u
meas tran vddx_v avg v(vddx) from=7u to=10u
meas tran vx_v avg v(xcore.vx) from=7u to=10u
meas tran out_v avg v(out) from=7u to=10u
meas tran inp_v avg v(inp) from=7u to=10u
let ripple_mvpp = vddx_pp * 1000
let headroom_v = vddx_v - vecmax(v(vdd))
let follower_vds_v = vx_v - vddx_v
let offset_mv = (out_v - inp_v) * 1000
echo "ripple_mvpp = $&ripple_mvpp"
echo "headroom_v = $&headroom_v"
echo "follower_vds_v = $&follower_vds_v"
echo "offset_mv = $&offset_mv"
.endc
.end
