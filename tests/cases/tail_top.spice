* Top level and output stage around the input stage below
.subckt linebuf vdd vss inp inn out clk ibias trim4 trim3 trim2 trim1 trim0 vddx
xcore vdd vss vddx inp inn clk ibias nbias fold_a fold_b iout_p iout_n linebuf_core
xoutput vdd vss nbias iout_p iout_n out linebuf_output
.ends

.subckt linebuf_output vdd vss nbias iout_p iout_n out
* A PMOS from a net named tail to vdd is not a finger of the pair
xm1 tail nbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
.ends
