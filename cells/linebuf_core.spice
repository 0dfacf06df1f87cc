* Line buffer core: charge pump, clock driver and input stage
.include linebuf_clock.spice
.include linebuf_pump.spice
.include linebuf_input.spice

.subckt linebuf_core vdd vss vddx inp inn clk ibias nbias fold_a fold_b iout_p iout_n
xclock clk ph1 ph1b ph2 ph2b vdd vss linebuf_clock
xpump vdd vss ph1 ph1b ph2 ph2b nbias vx vr vg vddx linebuf_pump
xinput vdd vss vddx inp inn ibias nbias fold_a fold_b iout_p iout_n linebuf_input
.ends
