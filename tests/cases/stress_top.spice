* Two-level netlist for the stress reader
.subckt inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends

.subckt stress_top vdd vss a y high
x1 a mid vdd vss inverter
x2 mid y vdd vss inverter
xswitch high mid y vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
rload y vss 1k
.ends
