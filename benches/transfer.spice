Line buffer transfer bench: input staircase from 0.15 V to vdd - 0.15 V

.include environment.spice
.include ../cells/linebuf.spice

* Linearity near 80 uV needs Newton's tolerance well under a microvolt.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

xdut vdd 0 inp out out clk ibias vdd 0 0 0 0 vddx linebuf

* each level holds 30 whole clock periods; the last 9 are averaged after 2 us of settling
vinput input_source 0 pwl(0 {vdd/2} 29.9u {vdd/2} 30u {0.15+0*(vdd-0.3)/12} 32.9u {0.15+0*(vdd-0.3)/12} 33u {0.15+1*(vdd-0.3)/12} 35.9u {0.15+1*(vdd-0.3)/12} 36u {0.15+2*(vdd-0.3)/12} 38.9u {0.15+2*(vdd-0.3)/12} 39u {0.15+3*(vdd-0.3)/12} 41.9u {0.15+3*(vdd-0.3)/12} 42u {0.15+4*(vdd-0.3)/12} 44.9u {0.15+4*(vdd-0.3)/12} 45u {0.15+5*(vdd-0.3)/12} 47.9u {0.15+5*(vdd-0.3)/12} 48u {0.15+6*(vdd-0.3)/12} 50.9u {0.15+6*(vdd-0.3)/12} 51u {0.15+7*(vdd-0.3)/12} 53.9u {0.15+7*(vdd-0.3)/12} 54u {0.15+8*(vdd-0.3)/12} 56.9u {0.15+8*(vdd-0.3)/12} 57u {0.15+9*(vdd-0.3)/12} 59.9u {0.15+9*(vdd-0.3)/12} 60u {0.15+10*(vdd-0.3)/12} 62.9u {0.15+10*(vdd-0.3)/12} 63u {0.15+11*(vdd-0.3)/12} 65.9u {0.15+11*(vdd-0.3)/12} 66u {0.15+12*(vdd-0.3)/12} 68.9u {0.15+12*(vdd-0.3)/12})
rinput input_source inp 600

.tran 10n 68.9u 0 2n
.save v(out) v(inp) v(vddx)

.meas tran in_0 avg v(inp) from=32u to=32.9u
.meas tran error_0 avg v(out,inp) from=32u to=32.9u
.meas tran in_1 avg v(inp) from=35u to=35.9u
.meas tran error_1 avg v(out,inp) from=35u to=35.9u
.meas tran in_2 avg v(inp) from=38u to=38.9u
.meas tran error_2 avg v(out,inp) from=38u to=38.9u
.meas tran in_3 avg v(inp) from=41u to=41.9u
.meas tran error_3 avg v(out,inp) from=41u to=41.9u
.meas tran in_4 avg v(inp) from=44u to=44.9u
.meas tran error_4 avg v(out,inp) from=44u to=44.9u
.meas tran in_5 avg v(inp) from=47u to=47.9u
.meas tran error_5 avg v(out,inp) from=47u to=47.9u
.meas tran in_6 avg v(inp) from=50u to=50.9u
.meas tran error_6 avg v(out,inp) from=50u to=50.9u
.meas tran in_7 avg v(inp) from=53u to=53.9u
.meas tran error_7 avg v(out,inp) from=53u to=53.9u
.meas tran in_8 avg v(inp) from=56u to=56.9u
.meas tran error_8 avg v(out,inp) from=56u to=56.9u
.meas tran in_9 avg v(inp) from=59u to=59.9u
.meas tran error_9 avg v(out,inp) from=59u to=59.9u
.meas tran in_10 avg v(inp) from=62u to=62.9u
.meas tran error_10 avg v(out,inp) from=62u to=62.9u
.meas tran in_11 avg v(inp) from=65u to=65.9u
.meas tran error_11 avg v(out,inp) from=65u to=65.9u
.meas tran in_12 avg v(inp) from=68u to=68.9u
.meas tran error_12 avg v(out,inp) from=68u to=68.9u
.end
