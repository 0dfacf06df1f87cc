Line buffer transfer bench: input staircase from 0.15 V to vdd - 0.15 V

.include environment_warm.spice
.include ../cells/linebuf.spice

* Linearity near 80 uV needs Newton's tolerance near 10 uV and a tight voltage floor.
.options reltol=1e-5 vntol=1e-9 abstol=1e-13
.options klu

xdut vdd 0 inp out out clk ibias vdd 0 0 0 0 vddx linebuf

* each level holds 20 whole clock periods; the last 9 are averaged after 1 us of settling
vinput input_source 0 pwl(0 {vdd/2} 5.9u {vdd/2} 6u {0.15+0*(vdd-0.3)/8} 7.9u {0.15+0*(vdd-0.3)/8} 8u {0.15+1*(vdd-0.3)/8} 9.9u {0.15+1*(vdd-0.3)/8} 10u {0.15+2*(vdd-0.3)/8} 11.9u {0.15+2*(vdd-0.3)/8} 12u {0.15+3*(vdd-0.3)/8} 13.9u {0.15+3*(vdd-0.3)/8} 14u {0.15+4*(vdd-0.3)/8} 15.9u {0.15+4*(vdd-0.3)/8} 16u {0.15+5*(vdd-0.3)/8} 17.9u {0.15+5*(vdd-0.3)/8} 18u {0.15+6*(vdd-0.3)/8} 19.9u {0.15+6*(vdd-0.3)/8} 20u {0.15+7*(vdd-0.3)/8} 21.9u {0.15+7*(vdd-0.3)/8} 22u {0.15+8*(vdd-0.3)/8} 23.9u {0.15+8*(vdd-0.3)/8})
rinput input_source inp 600

.tran 10n 23.9u 0 2n
.save v(out) v(inp) v(vddx)

.meas tran in_0 avg v(inp) from=7u to=7.9u
.meas tran out_0 avg v(out) from=7u to=7.9u
.meas tran in_1 avg v(inp) from=9u to=9.9u
.meas tran out_1 avg v(out) from=9u to=9.9u
.meas tran in_2 avg v(inp) from=11u to=11.9u
.meas tran out_2 avg v(out) from=11u to=11.9u
.meas tran in_3 avg v(inp) from=13u to=13.9u
.meas tran out_3 avg v(out) from=13u to=13.9u
.meas tran in_4 avg v(inp) from=15u to=15.9u
.meas tran out_4 avg v(out) from=15u to=15.9u
.meas tran in_5 avg v(inp) from=17u to=17.9u
.meas tran out_5 avg v(out) from=17u to=17.9u
.meas tran in_6 avg v(inp) from=19u to=19.9u
.meas tran out_6 avg v(out) from=19u to=19.9u
.meas tran in_7 avg v(inp) from=21u to=21.9u
.meas tran out_7 avg v(out) from=21u to=21.9u
.meas tran in_8 avg v(inp) from=23u to=23.9u
.meas tran out_8 avg v(out) from=23u to=23.9u
.end
