* Headphone driver output common-mode loop: resistive sense, Vdd/2 divider, NMOS error pair

* Sign: vcm rising lowers cmctl, which raises the input stage's load current and o1p, o1n, and
* through stage 2 (non-inverting) and stage 3 (inverting) lowers both outputs.
.subckt linebuf_hp_cmfb vdd vss nbias outp outn vcm cmctl

* sense: 100 kOhm from each output, each bypassed by a MIM so the sense adds no pole in the loop
xsensep1 outp sensep1 vss sky130_fd_pr__res_high_po_0p35 l=23
xsensep2 sensep1 sensep2 vss sky130_fd_pr__res_high_po_0p35 l=23
xsensep3 sensep2 sensep3 vss sky130_fd_pr__res_high_po_0p35 l=23
xsensep4 sensep3 vcm vss sky130_fd_pr__res_high_po_0p35 l=23
xsensen1 outn sensen1 vss sky130_fd_pr__res_high_po_0p35 l=23
xsensen2 sensen1 sensen2 vss sky130_fd_pr__res_high_po_0p35 l=23
xsensen3 sensen2 sensen3 vss sky130_fd_pr__res_high_po_0p35 l=23
xsensen4 sensen3 vcm vss sky130_fd_pr__res_high_po_0p35 l=23
xbypassp outp vcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ about 0.5 pF, twice the error pair's gate and wire
xbypassn outn vcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Vdd/2: two matched 200 kOhm strings, 4.5 uA at 1.8 V, filtered at about 40 kHz
xrefhi1 vdd refhi1 vss sky130_fd_pr__res_high_po_0p35 l=46
xrefhi2 refhi1 refhi2 vss sky130_fd_pr__res_high_po_0p35 l=46
xrefhi3 refhi2 refhi3 vss sky130_fd_pr__res_high_po_0p35 l=46
xrefhi4 refhi3 vref vss sky130_fd_pr__res_high_po_0p35 l=46
xreflo1 vref reflo1 vss sky130_fd_pr__res_high_po_0p35 l=46
xreflo2 reflo1 reflo2 vss sky130_fd_pr__res_high_po_0p35 l=46
xreflo3 reflo2 reflo3 vss sky130_fd_pr__res_high_po_0p35 l=46
xreflo4 reflo3 vss vss sky130_fd_pr__res_high_po_0p35 l=46
xreffilt vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF

* error pair: 10 uA tail, low-threshold devices for headroom at 0.81 V. The 14 kOhm degeneration
* brings gm to about 47 uS, which puts the common-mode crossing near 1 MHz while the tail still
* steers the loads' whole range.
xtail etail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2  $ the bias diode's shape, 10 uA
xerrs cmctl vcm errs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xerrr cmref vref errr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdegs errs etail vss sky130_fd_pr__res_high_po_0p35 l=13
xdegr errr etail vss sky130_fd_pr__res_high_po_0p35 l=13
* diodes at the loads' length and 1/1.7 of their width, so each load carries 1.7 times its half of the tail
xdios cmctl cmctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.765 l=4 ad=0.51 as=0.51 pd=4.11 ps=4.11
xdior cmref cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.765 l=4 ad=0.51 as=0.51 pd=4.11 ps=4.11
.ends linebuf_hp_cmfb
