* Line buffer input stage: PMOS pair in the Vddx well, folded NMOS cascode
.subckt linebuf_input vdd vss vddx inp inn ibias nbias fold_a fold_b iout_p iout_n

* bias diode
xfeed ibias nbias sky130_fd_pr__res_generic_po w=0.33 l=0.33  $ minimum poly link, keeps the pin and the diode node apart
xbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2  $ the macro's bias diode, 10 uA

* tail reference
* Four strings of four W = 2, L = 2 devices, the trim DAC's reference shape, so that the unit current
* and the tail current follow the bias diode alike and the trim step holds over mismatch. About 4.2 uA.
xtailref1a ptail nbias tstack1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref1b tstack1_1 nbias tstack1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref1c tstack1_2 nbias tstack1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref1d tstack1_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref2a ptail nbias tstack2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref2b tstack2_1 nbias tstack2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref2c tstack2_2 nbias tstack2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref2d tstack2_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref3a ptail nbias tstack3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref3b tstack3_1 nbias tstack3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref3c tstack3_2 nbias tstack3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref3d tstack3_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref4a ptail nbias tstack4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref4b tstack4_1 nbias tstack4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref4c tstack4_2 nbias tstack4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailref4d tstack4_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The reference finger's drain sits where the fingers' drains sit, one pair-like Vsg above inp, so
* that the whole finger row keeps one Vsd as the input moves. The fingers' output conductance at -40 C
* would otherwise cost about 2.3 % of tail current between mid-supply and vdd - 0.15 V. The replica is
* only two pair fingers. At the pair's own density its tref node took enough charge from a 100 kHz tone
* to ripple the tail, which raised the tone's second harmonic to -63 dB at fast.
xtaildio tref ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2  $ reference finger, matched to the tail
* pair replica: four times the pair's density, 40 to 60 mV more Vsg
xtailrep0 ptail inp tref vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xtailrep1 ptail inp tref vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2

* tail: five fingers of the reference, 21 uA
xtail0 tail ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2
xtail1 tail ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2
xtail2 tail ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2
xtail3 tail ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2
xtail4 tail ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2

* input pair: W/L 2000 a side over twenty fingers, 500 um2, weak inversion. L = 0.5 halves the gate
* charge that the tail and folding nodes carry at the loop's crossover, for about 3 degrees at the
* cold crossings, at the cost of 1.4 times the flicker noise and pair offset of L = 1.
xpaira0 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira1 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira2 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira3 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira4 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira5 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira6 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira7 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira8 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira9 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira10 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira11 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira12 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira13 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira14 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira15 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira16 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira17 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira18 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpaira19 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb0 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb1 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb2 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb3 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb4 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb5 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb6 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb7 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb8 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb9 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb10 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb11 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb12 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb13 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb14 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb15 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb16 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb17 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb18 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2
xpairb19 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2

* sink and cascode references
xfoldref pref nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=4 ad=2.16 as=2.16 pd=8.4 ps=8.4  $ 4.5 uA, long against the drain swing between corners
xprefdio pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4.5 uA, strong inversion for matching
xpsink nsink pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4.5 uA into the sink diode
xpcasc ncasc pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4.5 uA into the cascode bias stack
xsinkdio nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2  $ one sink finger
* Drawn as eight segments of the fixed-width 0p35 model, which is what the layout extracts.
* 8 x 11.28 um drops what the generic w = 0.35, l = 97 did at 4.5 uA.
* 97 kOhm in all: 4.5 uA puts the folding nodes near 0.4 V
xcascres1 nrep nrep1 vss sky130_fd_pr__res_high_po_0p35 l=11.28
xcascres2 nrep1 nrep2 vss sky130_fd_pr__res_high_po_0p35 l=11.28
xcascres3 nrep2 nrep3 vss sky130_fd_pr__res_high_po_0p35 l=11.28
xcascres4 nrep3 nrep4 vss sky130_fd_pr__res_high_po_0p35 l=11.28
xcascres5 nrep4 nrep5 vss sky130_fd_pr__res_high_po_0p35 l=11.28
xcascres6 nrep5 nrep6 vss sky130_fd_pr__res_high_po_0p35 l=11.28
xcascres7 nrep6 nrep7 vss sky130_fd_pr__res_high_po_0p35 l=11.28
xcascres8 nrep7 vss vss sky130_fd_pr__res_high_po_0p35 l=11.28
xcascdio ncasc ncasc nrep vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=2 ad=13.5 as=13.5 pd=46.2 ps=46.2  $ the cascodes' density, so the folding nodes sit at the resistor's drop

* folding sinks: 18 uA in four fingers a side, 320 um2 against flicker noise
xsinka0 fold_a nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xsinka1 fold_a nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xsinka2 fold_a nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xsinka3 fold_a nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xsinkb0 fold_b nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xsinkb1 fold_b nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xsinkb2 fold_b nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xsinkb3 fold_b nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2

* cascodes: 8 uA, wide and long for a low Vdsat and high gain
xcasca iout_p ncasc fold_a vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2
xcascb iout_n ncasc fold_b vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2

.ends linebuf_input
