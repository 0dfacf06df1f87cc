* Headphone driver input stage: the line buffer's pair, tail and folded cascode, with cascoded PMOS
* loads on both cascode drains, so that the stage has two outputs
.include linebuf_input.spice

* Sign: ga rising raises o1p and lowers o1n (ga is the line buffer's inp gate, gb its inn gate, and o1n
* is its iout_p).
.subckt linebuf_hp_input vdd vss vddx ga gb ibias nbias fold_a fold_b o1p o1n cmctl

xpair vdd vss vddx ga gb ibias nbias fold_a fold_b o1n o1p linebuf_input

* load cascode bias: a 5 uA mirror of the bias diode into a triode-and-cascode replica
xcasbias pcas nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ 5 uA
xcastri pcasx pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ triode, holds the loads' drains about 0.25 V under vdd
xcasdio pcas pcas pcasx vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the cascodes' density at 5 uA

* Loads: the common-mode loop's mirror steers their whole current through cmctl, about 8.5 uA at
* balance and up to twice that, so the loop can slew the common mode as fast as it settles it. Long
* devices in strong inversion keep their flicker noise and gm small beside the pair's.
xloadp loadp cmctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadn loadn cmctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcasp o1p pcas loadp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8.5 uA, low Vdsat
xcasn o1n pcas loadn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
xwire_o1p o1p vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ 27 fF: the route to the output side
xwire_o1n o1n vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ 27 fF
.ends linebuf_hp_input
