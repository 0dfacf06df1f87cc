Merged fingers: mismatch of the input pair drawn finger by finger, merged with mult, and merged without it

* Both sides of the pair at the same source, gate and drain voltages: 11.3 to 11.9 uA a side over the
* hundred samples at tt, near the pair's own 10 to 11 uA in the follower. The kit draws every
* mismatch term once for each instance, so only the sides' current ratio is read.
vsource source 0 dc {vdd+1.3}
vgate gate 0 dc {vdd+1.3-0.76}
vdrain drain 0 dc 0.4

* separate fingers, side a
vsepa drain sepa dc 0
xsepa0 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa1 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa2 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa3 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa4 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa5 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa6 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa7 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa8 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa9 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa10 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa11 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa12 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa13 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa14 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa15 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa16 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa17 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa18 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepa19 sepa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
* separate fingers, side b
vsepb drain sepb dc 0
xsepb0 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb1 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb2 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb3 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb4 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb5 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb6 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb7 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb8 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb9 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb10 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb11 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb12 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb13 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb14 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb15 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb16 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb17 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb18 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xsepb19 sepb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2

* merged with mult, side a
vmulta drain multa dc 0
xmulta multa gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2 mult=20 m=20
* merged with mult, side b
vmultb drain multb dc 0
xmultb multb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2 mult=20 m=20

* merged without mult, side a
vbarea drain barea dc 0
xbarea barea gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2 m=20
* merged without mult, side b
vbareb drain bareb dc 0
xbareb bareb gate source source sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2 m=20

.control
op
let sep_pct = 200 * (i(vsepa) - i(vsepb)) / (i(vsepa) + i(vsepb))
echo "separate_mismatch_pct = $&sep_pct"
let mult_pct = 200 * (i(vmulta) - i(vmultb)) / (i(vmulta) + i(vmultb))
echo "merged_mismatch_pct = $&mult_pct"
let bare_pct = 200 * (i(vbarea) - i(vbareb)) / (i(vbarea) + i(vbareb))
echo "unscaled_mismatch_pct = $&bare_pct"
let side_ua = -1e6 * i(vsepa)
echo "side_ua = $&side_ua"
quit
.endc
.end
