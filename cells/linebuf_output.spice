* Placeholder until the block is written
.subckt linebuf_output vdd vss nbias iout_p iout_n out
rstub vdd vss 1e12
.ends
