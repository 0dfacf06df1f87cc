* Placeholder until the block is written
.subckt linebuf_core vdd vss vddx inp inn clk ibias nbias fold_a fold_b iout_p iout_n
rstub vdd vss 1e12
.ends
