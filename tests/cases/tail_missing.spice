* Input stage whose tail was left out

.subckt linebuf_core vdd vss vddx inp inn clk ibias nbias fold_a fold_b iout_p iout_n
xinput vdd vss vddx inp inn ibias nbias fold_a fold_b iout_p iout_n linebuf_input
.ends

.subckt linebuf_input vdd vss vddx inp inn ibias nbias fold_a fold_b iout_p iout_n
xmref pbias pbias vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 ad=145 as=145 pd=1001 ps=1001
xmp2 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 ad=145 as=145 pd=1001 ps=1001
.ends
