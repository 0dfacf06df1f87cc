* Line buffer top level
.include linebuf_input.spice
.include linebuf_core.spice
.include linebuf_output.spice
.include linebuf_trim.spice

.subckt linebuf vdd vss inp inn out clk ibias trim4 trim3 trim2 trim1 trim0 vddx
xcore vdd vss vddx inp inn clk ibias nbias fold_a fold_b iout_p iout_n linebuf_core
xoutput vdd vss nbias iout_p iout_n out linebuf_output
xtrim vdd vss nbias trim4 trim3 trim2 trim1 trim0 fold_a fold_b linebuf_trim
.ends
