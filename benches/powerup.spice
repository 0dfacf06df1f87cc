* Line buffer power-up bench: late clock, stopped clock, late bias and trimmed codes

.include ../cells/linebuf.spice

* A late clock or bias only needs the system bench's tolerance.
.options reltol=1e-4

* clock start and bias start, in seconds
* A delay beyond the run's end leaves the clock stopped low.
.param clock_delay=2.5e-6
.param bias_delay=0
.param stop_time=80e-6

* trim code, 16 for the untrimmed 10000
.param code=16

* supply ramp and mid-supply reference
vsupply vdd 0 pwl(0 0 2u {vdd})
vmid mid 0 pwl(0 0 2u {vdd/2})

* clock and bias, each with its own start
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 1n 1n 49n 100n)
rclock clock_source clk 500
ibias_source vdd ibias pulse(0 10u {bias_delay} 2u 1n 1 2)
rbias_source vdd ibias 10meg
cbias_source vdd ibias 1p

* load
rload out mid 10k
cload out 0 20p

* follower at the trim code, input at mid-supply
xdut vdd 0 inp out out clk ibias trim4 trim3 trim2 trim1 trim0 vddx linebuf
vtrim4 trim4 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 dc {vdd*(code-2*floor(code/2))}
vinput input_source 0 dc {vdd/2}
rinput input_source inp 600

.tran 5n {stop_time} 0 2n
.save v(out) v(inp) v(vddx) v(vdd) i(vsupply) v(xdut.xcore.vx) v(xdut.xcore.vg) v(xdut.xcore.vr)

* end state, the last 10 us
.meas tran idle_supply_a avg i(vsupply) from={stop_time-10u} to={stop_time}
.meas tran idle_vddx avg v(vddx) from={stop_time-10u} to={stop_time}
.meas tran idle_vx avg v(xdut.xcore.vx) from={stop_time-10u} to={stop_time}
.meas tran idle_vg avg v(xdut.xcore.vg) from={stop_time-10u} to={stop_time}
.meas tran idle_vr avg v(xdut.xcore.vr) from={stop_time-10u} to={stop_time}
.meas tran idle_ripple pp v(vddx) from={stop_time-10u} to={stop_time}
.meas tran idle_out avg v(out) from={stop_time-10u} to={stop_time}
.meas tran idle_inp avg v(inp) from={stop_time-10u} to={stop_time}

* peaks over the whole run
.meas tran peak_vddx max v(vddx)
.meas tran peak_vx max v(xdut.xcore.vx)
.meas tran peak_vg max v(xdut.xcore.vg)
.meas tran peak_out max v(out)
.meas tran least_out min v(out)

.control
run
linearize v(out) v(inp) v(vddx) v(vdd)
wrdata system.dat v(out) v(inp) v(vddx) v(vdd)

* settling, as the last time outside a band around the end state
* The bands are the system bench's, 10 mV on vddx and 1 mV on the output.
let end_window = time ge (vecmax(time) - 10e-6)
let vddx_end = mean(v(vddx) * end_window) / mean(end_window)
let out_end = mean(v(out) * end_window) / mean(end_window)
let vddx_outside = abs(v(vddx) - vddx_end) gt 10e-3
let out_outside = abs(v(out) - out_end) gt 1e-3
let settled = vecmax(time * vddx_outside) * 1e6
echo "vddx_settled_at_us = $&settled"
let settled = vecmax(time * out_outside) * 1e6
echo "out_settled_at_us = $&settled"
.endc
