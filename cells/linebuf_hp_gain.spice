* Headphone driver gain network: Rin and Rf of 10 kOhm a side, each four matched 1.41 um poly segments

* Gain -1: outp returns to ga, where inp arrives, and outn to gb, so outp is in phase with inn.
.subckt linebuf_hp_gain inp inn outp outn ga gb vss

xrinp1 inp rinp1 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrinp2 rinp1 rinp2 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrinp3 rinp2 rinp3 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrinp4 rinp3 ga vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrfp1 outp rfp1 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrfp2 rfp1 rfp2 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrfp3 rfp2 rfp3 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrfp4 rfp3 ga vss sky130_fd_pr__res_high_po_1p41 l=9.7

xrinn1 inn rinn1 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrinn2 rinn1 rinn2 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrinn3 rinn2 rinn3 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrinn4 rinn3 gb vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrfn1 outn rfn1 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrfn2 rfn1 rfn2 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrfn3 rfn2 rfn3 vss sky130_fd_pr__res_high_po_1p41 l=9.7
xrfn4 rfn3 gb vss sky130_fd_pr__res_high_po_1p41 l=9.7

* wire loads on the summing nodes
xwire_ga ga vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 20 fF
xwire_gb gb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 20 fF
.ends linebuf_hp_gain
