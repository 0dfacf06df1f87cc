* Line buffer pump clock: non-overlapping two-phase generator and plate drivers

.subckt linebuf_clock clk ph1 ph1b ph2 ph2b vdd vss

* input buffer
xin_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: light load on the clock tree
xin_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 0.5/0.15: light load on the clock tree
xbuf_p clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: drives one NOR input
xbuf_n clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 0.5/0.15: drives one NOR input

* phase 1 gate, high while clk is low
xnor1_pa nor1_mid clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: series pair, twice the inverter width
xnor1_pb phase1 back2 nor1_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: series pair
xnor1_na phase1 clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 0.5/0.15: parallel pull-down
xnor1_nb phase1 back2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 0.5/0.15: parallel pull-down

* phase 2 gate, high while clk is high
xnor2_pa nor2_mid clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: series pair
xnor2_pb phase2 back1 nor2_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: series pair
xnor2_na phase2 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 0.5/0.15: parallel pull-down
xnor2_nb phase2 back1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 0.5/0.15: parallel pull-down

* phase 1 delay, its second stage closes the loop
xd1a_p p1_d1 phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: delay stage
xd1a_n p1_d1 phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 0.5/0.15: delay stage
xd1b_p back1 p1_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: twice the first stage, because a weak stage behind a fast edge bounces past the rails
xd1b_n back1 p1_d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as xd1b_p

* phase 1 drivers, 15 pF plates
xp1_pre_p p1_pre back1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
* 6/0.15: taper of five into the plate driver
xp1_pre_n p1_pre back1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* 3/0.15: taper of five
xp1_out_p ph1 p1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.2 as=6.1 pd=36 ps=42
* 30/0.15: about 100 Ohm, edges of 2 to 3 ns into 15 pF in series with vx
xp1_out_n ph1 p1_pre vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.6 as=3.5 pd=18 ps=24
* 15/0.15: matches the pull-up
* The pass gate stands in for the second delay inverter of the ph1 path, so that ph1b
* rises as ph1 falls. A lead of ph1b couples through the switch gates onto the ph1 plate
* and lifts it over vdd.
xp1_pass_n p1_d1 vdd p1_match vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/0.15: about one inverter delay into the 6 um predriver
xp1_pass_p p1_d1 vss p1_match vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
* 0.55/0.15: pairs with xp1_pass_n
xp1b_pre_p p1b_pre p1_match vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
* 6/0.15: as xp1_pre_p
xp1b_pre_n p1b_pre p1_match vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* 3/0.15: as xp1_pre_n
xp1b_out_p ph1b p1b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.2 as=6.1 pd=36 ps=42
* 30/0.15: as xp1_out_p
xp1b_out_n ph1b p1b_pre vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.6 as=3.5 pd=18 ps=24
* 15/0.15: as xp1_out_n

* phase 2 delay
xd2a_p p2_d1 phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: delay stage
xd2a_n p2_d1 phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 0.5/0.15: delay stage
xd2b_p back2 p2_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: as xd1b_p
xd2b_n back2 p2_d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as xd1b_p

* phase 2 drivers, 1 pF plates
xp2_pre_p p2_pre back2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: taper into the plate driver
xp2_pre_n p2_pre back2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: taper into the plate driver
xp2_out_p ph2 p2_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: edges under 1 ns into 1 pF
xp2_out_n ph2 p2_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: matches the pull-up
xp2_pass_n p2_d1 vdd p2_match vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as xp1_pass_n
xp2_pass_p p2_d1 vss p2_match vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: pairs with xp2_pass_n
xp2b_pre_p p2b_pre p2_match vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.15: as xp2_pre_p
xp2b_pre_n p2b_pre p2_match vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: as xp2_pre_n
xp2b_out_p ph2b p2b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: as xp2_out_p
xp2b_out_n ph2b p2b_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: as xp2_out_n

* wires to the pump plates
xph1_wire ph1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* 27 fF: wire load estimate
xph1b_wire ph1b vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* 27 fF: wire load estimate
xph2_wire ph2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* 27 fF: wire load estimate
xph2b_wire ph2b vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* 27 fF: wire load estimate
.ends
