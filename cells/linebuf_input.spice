* Placeholder until the block is written
.subckt linebuf_input vdd vss vddx inp inn ibias nbias fold_a fold_b iout_p iout_n
rstub vdd vss 1e12
.ends
