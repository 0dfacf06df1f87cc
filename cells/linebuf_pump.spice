* Line buffer charge pump: drain doubler, gate doubler on the replica rail, native follower

.subckt linebuf_pump vdd vss ph1 ph1b ph2 ph2b nbias vx vr vg vddx

* drain doubler, vdd to vx
xdrain_n1 fly_a fly_b vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=10 as=10 pd=22 ps=22
* 20/0.5: charges 29 pF within the half period at 1.62 V of drive. Twice as wide lost 4 to 10 mV of vx
* to reverse current at the clock edges.
xdrain_n2 fly_b fly_a vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=10 as=10 pd=22 ps=22
* 20/0.5: mirror of xdrain_n1
xdrain_p1 fly_a fly_b vx vx sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=20 as=20 pd=44 ps=44
* 40/0.5: about 1 kOhm at |Vgs| = Vdd, slow, cold
xdrain_p2 fly_b fly_a vx vx sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=20 as=20 pd=44 ps=44
* 40/0.5: mirror of xdrain_p1
xdrain_fly_a_0 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* sixteen units, 29.1 pF: 1/(2 f C) = 1.7 kOhm, about 50 mV lost at 29 uA
xdrain_fly_a_1 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_2 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_3 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_4 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_5 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_6 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_7 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_8 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_9 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_10 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_11 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_12 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_13 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_14 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_a_15 fly_a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_0 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* mirror of xdrain_fly_a
xdrain_fly_b_1 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_2 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_3 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_4 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_5 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_6 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_7 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_8 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_9 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_10 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_11 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_12 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_13 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_14 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_fly_b_15 fly_b ph1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_out_0 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* eleven units, 20.0 pF: about 60 mV pp on vx at 25 uA before the follower divides it
xdrain_out_1 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_out_2 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_out_3 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_out_4 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_out_5 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_out_6 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_out_7 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_out_8 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_out_9 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrain_out_10 vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* follower, vx to vddx
xfollower vx vg vddx vss sky130_fd_pr__nfet_05v0_nvt w=2000 l=1 nf=20 ad=1000 as=1100 pd=2020 ps=2040
* 2000/1 in 100 um fingers (the widest bin): 12.5 nA per square keeps it in weak inversion at 25 uA
xvddx_cap_0 vddx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* four units, 7.3 pF: takes the load edges and the vg steps, 1.4 mV pp ripple at cold against 2.5
xvddx_cap_1 vddx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvddx_cap_2 vddx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvddx_cap_3 vddx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica stack, vdd + Vgs of the follower + one offset diode
xmirror_ref pref nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.25 as=0.25 pd=2 ps=2
* 0.5/2 from the 4/2 bias diode: 1.25 uA
xmirror_pd pref pref vx vx sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* 1/4: long so that the copy holds at low Vds
xmirror_pc shift pref vx vx sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* 1/4: 1.25 uA into the stack
xshift shift shift replica vss sky130_fd_pr__nfet_05v0_nvt w=80 l=1 nf=1 ad=40 as=40 pd=161 ps=161
* 80/1: 16 nA per square, 1/8 of the rail follower's density, for an offset VT of 0.05 to 0.07 V.
* The offset is PTAT, so a small density ratio also keeps the headroom at hot and at cold within 15 mV.
xreplica replica replica vdd vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 nf=1 ad=50 as=50 pd=201 ps=201
* 100/1: the follower's 12.5 nA per square, source on vdd

* replica rail, a native follower from vx
xrail vx shift vr vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 nf=1 ad=5 as=5 pd=21 ps=21
* 10/1: 125 nA per square at the 1.25 uA sink, yet hundreds of uA to charge vg at start-up
xrail_sink vr nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.25 as=0.25 pd=2 ps=2
* 0.5/2: 1.25 uA sink

* gate doubler, vr to vg
xgate_n1 gfly_a gfly_b vr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
* 2/0.5: carries only leakage after start-up, its source sits 2 V over the substrate
xgate_n2 gfly_b gfly_a vr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
* 2/0.5: mirror of xgate_n1
xgate_p1 gfly_a gfly_b vg vg sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* 4/0.5: carries only leakage after start-up
xgate_p2 gfly_b gfly_a vg vg sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* 4/0.5: mirror of xgate_p1
xgate_fly_a gfly_a ph2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1.8 pF flying, one 30 um unit: every 10 fF on a flying node costs about 0.5 % of vg - vr
xgate_fly_b gfly_b ph2b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1.8 pF: mirror of xgate_fly_a
xgate_out_0 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* seven units, 12.7 pF: keeps the follower's Cgd from coupling vx ripple onto vg
xgate_out_1 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgate_out_2 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgate_out_3 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgate_out_4 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgate_out_5 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgate_out_6 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up precharge
xprecharge_x vdd vdd vx vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 nf=1 ad=5 as=5 pd=21 ps=21
* 10/1: brings vx to about vdd - 0.3 V during the supply ramp, reverse biased once pumping
xprecharge_a vdd vdd fly_a vss sky130_fd_pr__nfet_05v0_nvt w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
* 4/1: holds the flying node near vdd before the first edge, so that it stays above ground
xprecharge_b vdd vdd fly_b vss sky130_fd_pr__nfet_05v0_nvt w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
* 4/1: as xprecharge_a
xprecharge_ga vdd vdd gfly_a vss sky130_fd_pr__nfet_05v0_nvt w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* 1/1: as xprecharge_a, off in operation because gfly_a never falls below vr
xprecharge_gb vdd vdd gfly_b vss sky130_fd_pr__nfet_05v0_nvt w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* 1/1: as xprecharge_ga
.ends
