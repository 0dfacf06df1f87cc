* Line buffer pump clock: non-overlapping two-phase generator and plate drivers

.subckt linebuf_clock clk ph1 ph1b ph2 ph2b vdd vss

* Every device here is a 5 V part. At ff and 1.98 V a 1.8 V part in a rail-to-rail stage
* already sits at its 1.98 V limit, and the Miller kick of a 30 ps input edge takes its
* output 20 to 60 mV past the rail. The thick oxide is rated for that kick.

* input buffer
xin_p clk_n clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
* 1.5/0.5: light load on the clock pin
xin_n clk_n clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
* 0.75/0.5: light load on the clock pin
xbuf_p clk_p clk_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
* 1.5/0.5: drives one NOR input
xbuf_n clk_p clk_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
* 0.75/0.5: drives one NOR input

* phase 1 gate, high while clk is low
xnor1_pa nor1_mid clk_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* 3/0.5: series pair, twice the inverter width
xnor1_pb phase1 back2 nor1_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* 3/0.5: series pair
xnor1_na phase1 clk_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
* 0.75/0.5: parallel pull-down
xnor1_nb phase1 back2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
* 0.75/0.5: parallel pull-down

* phase 2 gate, high while clk is high
xnor2_pa nor2_mid clk_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* 3/0.5: series pair
xnor2_pb phase2 back1 nor2_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* 3/0.5: series pair
xnor2_na phase2 clk_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
* 0.75/0.5: parallel pull-down
xnor2_nb phase2 back1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
* 0.75/0.5: parallel pull-down

* phase 1 delay, its second stage closes the loop
xd1a_p p1_d1 phase1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* 3/0.5: sharp edges into the pass gate, whose delay then follows the inverter's
xd1a_n p1_d1 phase1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
* 1.5/0.5: as xd1a_p
xd1b_p back1 p1_d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.9 l=0.5 ad=1.95 as=1.95 pd=8.8 ps=8.8
* 3.9/0.5: it also drives the NOR and the predriver over about 40 fF of wire
xd1b_n back1 p1_d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.95 l=0.5 ad=0.975 as=0.975 pd=4.9 ps=4.9
* 1.95/0.5: as xd1b_p

* phase 1 drivers, 29 pF plates
xp1_pre_p p1_pre back1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
* 5/0.5: taper of six into the plate driver
xp1_pre_n p1_pre back1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=1.25 as=1.25 pd=6 ps=6
* 2.5/0.5: taper of six
xp1_out_p ph1 p1_pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=15 as=17.5 pd=66 ps=77
* 60/0.5: holds the plate within 20 mV of vdd while it feeds vx. Three times as wide, with a
* faster predriver, lost 5 mV of vx at cold.
xp1_out_n ph1 p1_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=7.5 as=10 pd=33 ps=44
* 30/0.5: matches the pull-up
* The pass gate stands in for the second delay inverter of the ph1 path. It is sized so that
* at tt each rising phase leads the falling one by 0.1 to 0.3 ns with the drawn wire loads. A falling
* phase that leads lets the doubler's output discharge into the falling plate, which lowered vg
* by 30 mV and tripled the vddx ripple in the first drawn clock.
xp1_pass_n p1_d1 vdd p1_match vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
* 0.75/0.5: sets the falling edge of p1_match
xp1_pass_p p1_d1 vss p1_match vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
* 6/0.5: sets the rising edge, which the NMOS passes poorly at 1.62 V and -40 C
xp1b_pre_p p1b_pre p1_match vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
* 5/0.5: as xp1_pre_p
xp1b_pre_n p1b_pre p1_match vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=1.25 as=1.25 pd=6 ps=6
* 2.5/0.5: as xp1_pre_n
xp1b_out_p ph1b p1b_pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=15 as=17.5 pd=66 ps=77
* 60/0.5: as xp1_out_p
xp1b_out_n ph1b p1b_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=7.5 as=10 pd=33 ps=44
* 30/0.5: as xp1_out_n

* phase 2 delay
xd2a_p p2_d1 phase2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* 3/0.5: as xd1a_p
xd2a_n p2_d1 phase2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
* 1.5/0.5: as xd1a_p
xd2b_p back2 p2_d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=0.5 ad=2.1 as=2.1 pd=9.4 ps=9.4
* 4.2/0.5: as xd1b_p, about 45 fF of wire
xd2b_n back2 p2_d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5 ad=1.05 as=1.05 pd=5.2 ps=5.2
* 2.1/0.5: as xd2b_p

* phase 2 drivers, 1 pF plates
xp2_pre_p p2_pre back2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* 4/0.5: taper of three into the plate driver
xp2_pre_n p2_pre back2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* 2/0.5: taper of three
xp2_out_p ph2 p2_pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
* 12/0.5: a quick ph2 edge keeps the vg dip after each clock edge, and so the vddx ripple, small
xp2_out_n ph2 p2_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
* 6/0.5: matches the pull-up
xp2_pass_n p2_d1 vdd p2_match vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* 0.5/0.5: as xp1_pass_n
xp2_pass_p p2_d1 vss p2_match vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* 8/0.5: as xp1_pass_p
xp2b_pre_p p2b_pre p2_match vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* 4/0.5: as xp2_pre_p
xp2b_pre_n p2b_pre p2_match vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* 2/0.5: as xp2_pre_n
xp2b_out_p ph2b p2b_pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
* 12/0.5: as xp2_out_p
xp2b_out_n ph2b p2b_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
* 6/0.5: as xp2_out_n
.ends
