Line buffer macro bench: the drawn macro alone, powered up, idle at mid-supply input

.include environment.spice
.include ../cells/linebuf.spice

.options reltol=1e-4
.options klu

* follower at the untrimmed code 10000
xdut vdd 0 inp out out clk ibias vdd 0 0 0 0 vddx linebuf
vinput input_source 0 dc 0 pwl(0 0 2u {vdd/2})
rinput input_source inp 600

.tran 5n 15u 0 2n
.save v(vddx) v(vdd) v(out) v(inp) i(vsupply)

.control
run

* idle window, 30 whole clock periods, as in the system bench
meas tran supply_a avg i(vsupply) from=12u to=15u
meas tran vddx_v avg v(vddx) from=12u to=15u
meas tran out_v avg v(out) from=12u to=15u
meas tran inp_v avg v(inp) from=12u to=15u
let iq_ma = -supply_a * 1000
let headroom_v = vddx_v - vecmax(v(vdd))
let offset_mv = (out_v - inp_v) * 1000
echo "iq_ma = $&iq_ma"
echo "headroom_v = $&headroom_v"
echo "offset_mv = $&offset_mv"
.endc
.end
