Line buffer transfer bench: input staircase from 0.15 V to vdd - 0.15 V

.include environment_warm.spice
.include warm_start.spice
.include ../cells/linebuf.spice

* Linearity near 80 uV needs Newton's tolerance near 10 uV and a tight voltage floor.
.options reltol=1e-5 vntol=1e-9 abstol=1e-13
.options klu

xdut vdd 0 inp out out clk ibias vdd 0 0 0 0 vddx linebuf

* each level holds 16 clock periods; the last 5 are averaged after 1 us of settling
vinput input_source 0 pwl(0 {vdd/2} 3.9u {vdd/2} 4.0u {0.15+0*(vdd-0.3)/8} 5.5u {0.15+0*(vdd-0.3)/8} 5.6u {0.15+1*(vdd-0.3)/8} 7.1u {0.15+1*(vdd-0.3)/8} 7.2u {0.15+2*(vdd-0.3)/8} 8.7u {0.15+2*(vdd-0.3)/8} 8.8u {0.15+3*(vdd-0.3)/8} 10.3u {0.15+3*(vdd-0.3)/8} 10.4u {0.15+4*(vdd-0.3)/8} 11.9u {0.15+4*(vdd-0.3)/8} 12.0u {0.15+5*(vdd-0.3)/8} 13.5u {0.15+5*(vdd-0.3)/8} 13.6u {0.15+6*(vdd-0.3)/8} 15.1u {0.15+6*(vdd-0.3)/8} 15.2u {0.15+7*(vdd-0.3)/8} 16.7u {0.15+7*(vdd-0.3)/8} 16.8u {0.15+8*(vdd-0.3)/8} 18.3u {0.15+8*(vdd-0.3)/8})
rinput input_source inp 600

.tran 10n 18.3u 0 2n
.save v(out) v(inp) v(vddx)

.meas tran in_0 avg v(inp) from=5.0u to=5.5u
.meas tran out_0 avg v(out) from=5.0u to=5.5u
.meas tran in_1 avg v(inp) from=6.6u to=7.1u
.meas tran out_1 avg v(out) from=6.6u to=7.1u
.meas tran in_2 avg v(inp) from=8.2u to=8.7u
.meas tran out_2 avg v(out) from=8.2u to=8.7u
.meas tran in_3 avg v(inp) from=9.8u to=10.3u
.meas tran out_3 avg v(out) from=9.8u to=10.3u
.meas tran in_4 avg v(inp) from=11.4u to=11.9u
.meas tran out_4 avg v(out) from=11.4u to=11.9u
.meas tran in_5 avg v(inp) from=13.0u to=13.5u
.meas tran out_5 avg v(out) from=13.0u to=13.5u
.meas tran in_6 avg v(inp) from=14.6u to=15.1u
.meas tran out_6 avg v(out) from=14.6u to=15.1u
.meas tran in_7 avg v(inp) from=16.2u to=16.7u
.meas tran out_7 avg v(out) from=16.2u to=16.7u
.meas tran in_8 avg v(inp) from=17.8u to=18.3u
.meas tran out_8 avg v(out) from=17.8u to=18.3u
.end
