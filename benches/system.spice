* Line buffer system bench: power-up, pump start, idle, 100 kHz tone

.include environment.spice
.include ../cells/linebuf.spice

* A -60 dB distortion figure needs no more than the default Newton tolerance.
.options reltol=1e-4

* follower at the untrimmed code 10000
xdut vdd 0 inp out out clk ibias vdd 0 0 0 0 vddx linebuf
vinput input_source 0 dc 0 sin({vdd/2} 0.6 100k 15u)
rinput input_source inp 600

.tran 5n 35u 0 2n
.save v(out) v(inp) v(vddx) v(vdd) i(vsupply) v(xdut.xcore.vx) v(xdut.xcore.vg) v(xdut.xcore.vr)

* idle window, 30 whole clock periods
.meas tran idle_supply_a avg i(vsupply) from=12u to=15u
.meas tran idle_vddx avg v(vddx) from=12u to=15u
.meas tran idle_vx avg v(xdut.xcore.vx) from=12u to=15u
.meas tran idle_vg avg v(xdut.xcore.vg) from=12u to=15u
.meas tran idle_vr avg v(xdut.xcore.vr) from=12u to=15u
.meas tran idle_ripple pp v(vddx) from=12u to=15u
.meas tran idle_out avg v(out) from=12u to=15u
.meas tran idle_inp avg v(inp) from=12u to=15u

.control
run
linearize v(out) v(inp) v(vddx) v(vdd)
wrdata system.dat v(out) v(inp) v(vddx) v(vdd)
.endc
