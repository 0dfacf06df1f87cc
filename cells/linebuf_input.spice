* Line buffer input stage: PMOS pair in the Vddx well, folded NMOS cascode
.subckt linebuf_input vdd vss vddx inp inn ibias nbias fold_a fold_b iout_p iout_n

* bias diode
xfeed ibias nbias sky130_fd_pr__res_generic_po w=0.33 l=0.33  $ minimum poly link, keeps the pin and the diode node apart
xbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2  $ the macro's bias diode, 10 uA

* tail reference
* Four strings of four W = 2, L = 2 devices, the trim DAC's reference shape, so that the unit current
* and the tail current follow the bias diode alike and the trim step holds over mismatch. About 4.2 uA.
xtailref1a ptail nbias tstack1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top of one string, a quarter of the reference
xtailref1b tstack1_1 nbias tstack1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref1c tstack1_2 nbias tstack1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref1d tstack1_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref2a ptail nbias tstack2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top of one string, a quarter of the reference
xtailref2b tstack2_1 nbias tstack2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref2c tstack2_2 nbias tstack2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref2d tstack2_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref3a ptail nbias tstack3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top of one string, a quarter of the reference
xtailref3b tstack3_1 nbias tstack3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref3c tstack3_2 nbias tstack3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref3d tstack3_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref4a ptail nbias tstack4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top of one string, a quarter of the reference
xtailref4b tstack4_1 nbias tstack4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref4c tstack4_2 nbias tstack4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current
xtailref4d tstack4_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked for area at the reference current

* The reference finger's drain sits where the fingers' drains sit, one pair-like Vsg above inp, so
* that the whole finger row keeps one Vsd as the input moves. The fingers' output conductance at -40 C
* would otherwise cost about 2.3 % of tail current between mid-supply and vdd - 0.15 V. The replica is
* only two pair fingers. At the pair's own density its tref node took enough charge from a 100 kHz tone
* to ripple the tail, which raised the tone's second harmonic to -63 dB at fast.
xtaildio tref ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2  $ reference finger, matched to the tail
xtailrep0 ptail inp tref vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ four times the pair's density, 40 to 60 mV more Vsg
xtailrep1 ptail inp tref vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ four times the pair's density, 40 to 60 mV more Vsg

* tail
xtail0 tail ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2  $ five fingers of the reference, 21 uA
xtail1 tail ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2  $ five fingers of the reference, 21 uA
xtail2 tail ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2  $ five fingers of the reference, 21 uA
xtail3 tail ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2  $ five fingers of the reference, 21 uA
xtail4 tail ptail vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=18 as=18 pd=61.2 ps=61.2  $ five fingers of the reference, 21 uA

* input pair
xpaira0 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira1 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira2 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira3 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira4 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira5 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira6 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira7 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira8 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira9 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira10 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira11 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira12 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira13 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira14 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira15 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira16 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira17 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira18 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpaira19 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb0 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb1 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb2 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb3 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb4 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb5 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb6 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb7 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb8 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb9 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb10 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb11 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb12 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb13 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb14 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb15 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb16 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb17 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb18 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion
xpairb19 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=30 as=30 pd=101.2 ps=101.2  $ W/L 1000 over twenty fingers, 1000 um2, weak inversion

* sink and cascode references
xfoldref pref nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=4 ad=2.16 as=2.16 pd=8.4 ps=8.4  $ 4.5 uA, long against the drain swing between corners
xprefdio pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4.5 uA, strong inversion for matching
xpsink nsink pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4.5 uA into the sink diode
xpcasc ncasc pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4.5 uA into the cascode bias stack
xsinkdio nsink nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2  $ one sink finger
* Drawn as eight segments of the fixed-width 0p35 model, which is what the layout extracts.
* 8 x 11.28 um drops what the generic w = 0.35, l = 97 did at 4.5 uA.
xcascres1 nrep nrep1 vss sky130_fd_pr__res_high_po_0p35 l=11.28  $ one of eight, 97 kOhm in all, 4.5 uA puts the folding nodes near 0.4 V
xcascres2 nrep1 nrep2 vss sky130_fd_pr__res_high_po_0p35 l=11.28  $ one of eight, 97 kOhm in all, 4.5 uA puts the folding nodes near 0.4 V
xcascres3 nrep2 nrep3 vss sky130_fd_pr__res_high_po_0p35 l=11.28  $ one of eight, 97 kOhm in all, 4.5 uA puts the folding nodes near 0.4 V
xcascres4 nrep3 nrep4 vss sky130_fd_pr__res_high_po_0p35 l=11.28  $ one of eight, 97 kOhm in all, 4.5 uA puts the folding nodes near 0.4 V
xcascres5 nrep4 nrep5 vss sky130_fd_pr__res_high_po_0p35 l=11.28  $ one of eight, 97 kOhm in all, 4.5 uA puts the folding nodes near 0.4 V
xcascres6 nrep5 nrep6 vss sky130_fd_pr__res_high_po_0p35 l=11.28  $ one of eight, 97 kOhm in all, 4.5 uA puts the folding nodes near 0.4 V
xcascres7 nrep6 nrep7 vss sky130_fd_pr__res_high_po_0p35 l=11.28  $ one of eight, 97 kOhm in all, 4.5 uA puts the folding nodes near 0.4 V
xcascres8 nrep7 vss vss sky130_fd_pr__res_high_po_0p35 l=11.28  $ one of eight, 97 kOhm in all, 4.5 uA puts the folding nodes near 0.4 V
xcascdio ncasc ncasc nrep vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=2 ad=13.5 as=13.5 pd=46.2 ps=46.2  $ the cascodes' density, so the folding nodes sit at the resistor's drop

* folding sinks
xsinka0 fold_a nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2  $ 18 uA in four fingers, 320 um2 against flicker noise
xsinka1 fold_a nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2  $ 18 uA in four fingers, 320 um2 against flicker noise
xsinka2 fold_a nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2  $ 18 uA in four fingers, 320 um2 against flicker noise
xsinka3 fold_a nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2  $ 18 uA in four fingers, 320 um2 against flicker noise
xsinkb0 fold_b nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2  $ 18 uA in four fingers, 320 um2 against flicker noise
xsinkb1 fold_b nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2  $ 18 uA in four fingers, 320 um2 against flicker noise
xsinkb2 fold_b nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2  $ 18 uA in four fingers, 320 um2 against flicker noise
xsinkb3 fold_b nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2  $ 18 uA in four fingers, 320 um2 against flicker noise

* cascodes
xcasca iout_p ncasc fold_a vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2  $ 8 uA, wide and long for a low Vdsat and high gain
xcascb iout_n ncasc fold_b vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2  $ 8 uA, wide and long for a low Vdsat and high gain

.ends linebuf_input
