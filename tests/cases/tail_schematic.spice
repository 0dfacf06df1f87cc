* Hierarchical schematic, tail split into four fingers

.subckt linebuf_core vdd vss vddx inp inn clk ibias nbias fold_a fold_b iout_p iout_n
xinput vdd vss vddx inp inn ibias nbias fold_a fold_b iout_p iout_n linebuf_input
.ends

.subckt linebuf_input vdd vss vddx inp inn ibias nbias fold_a fold_b iout_p iout_n
XMtail1 tail pbias vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8
+ pd=40.58 ps=40.58
xmtail2 tail pbias vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtail3 tail pbias vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtail4 tail pbias vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail reference, source on vddx but drain on its own diode
xmref pbias pbias vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair
xmp1 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 ad=145 as=145 pd=1001 ps=1001
xmp2 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 ad=145 as=145 pd=1001 ps=1001
* a 1.8 V device between the same nets is another model
xmtrap tail pbias vddx vddx sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
