* Extracted core with its parallel tail fingers merged into multiplied devices

.subckt linebuf_core vdd vss vddx inp inn clk ibias nbias fold_a fold_b iout_p iout_n
X0 xinput_tail xinput_ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2 mult=3 m=3
X1 fold_a inp xinput_tail vddx sky130_fd_pr__pfet_g5v0d10v5 ad=145 pd=1001 as=145 ps=1001 w=500 l=1
X3 xinput_net_tail xinput_ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X4 fold_b inn xinput_tail vddx sky130_fd_pr__pfet_g5v0d10v5 ad=145 pd=1001 as=145 ps=1001 w=500 l=1
X6 vddx xinput_ptail xinput_tail vddx sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
.ends
