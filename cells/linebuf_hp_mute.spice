* Headphone driver mute: Vddx-ready detector with hysteresis, shorting and holding switches
.subckt linebuf_hp_mute vdd vss vddx nbias o1p o1n o2p o2n outp outn vcm

* Everything but the switches is 5 V. The detector touches vddx, and on the gate drive any edge kick
* past a rail lands on thick oxide. The capacitors on reference, copy, compare and the gate drive
* hold each node at its muted level while vdd ramps and the bias comes up.

* bias filter
* Every copy of nbias here hangs on this filtered node, so that the gate line edges, which kick the
* limiter's gate by about 10 fC, stay off the driver's own bias. Unfiltered, nbias dipped by 30 mV
* at release in the block bench.
xquiet_res_0 nbias quiet_1 vss sky130_fd_pr__res_high_po_0p35 l=100
xquiet_res_1 quiet_1 quiet_bias vss sky130_fd_pr__res_high_po_0p35 l=100
xquiet_cap quiet_bias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* reference
* Each nbias copy is a string of bias-diode fingers, since one narrow finger's copy moved by 20 %
* between corners.
xreference_sink_0 reference quiet_bias reference_sink_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xreference_sink_1 reference_sink_1 quiet_bias reference_sink_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xreference_sink_2 reference_sink_2 quiet_bias reference_sink_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xreference_sink_3 reference_sink_3 quiet_bias reference_sink_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xreference_sink_4 reference_sink_4 quiet_bias reference_sink_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xreference_sink_5 reference_sink_5 quiet_bias reference_sink_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xreference_sink_6 reference_sink_6 quiet_bias reference_sink_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xreference_sink_7 reference_sink_7 quiet_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xreference reference reference vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=4 m=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
xreference_cap reference vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* sense resistor, about 0.85 MOhm
xsense_res_0 vddx sense_1 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_1 sense_1 sense_2 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_2 sense_2 sense_3 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_3 sense_3 sense_4 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_4 sense_4 sense_5 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_5 sense_5 sense_6 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_6 sense_6 sense_7 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_7 sense_7 sense_8 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_8 sense_8 sense_9 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_9 sense_9 sense_10 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_10 sense_10 sense_11 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_11 sense_11 sense_12 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_12 sense_12 sense_13 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_13 sense_13 sense_14 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_14 sense_14 sense_15 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_15 sense_15 sense_16 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_16 sense_16 sense_17 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_17 sense_17 sense_18 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_18 sense_18 sense_19 vss sky130_fd_pr__res_high_po_0p35 l=42
xsense_res_19 sense_19 sense vss sky130_fd_pr__res_high_po_0p35 l=42

* sense device
* It releases where the sense current (1.04 uA / 1.5) drops I R across the resistor plus the Vsg
* difference of this long device and the wide reference. At fast the resistor is 9 % low and the
* Vsg difference larger, at slow the reverse, so the DC level holds within 20 mV over the corners.
xsense sense_drain reference sense sense sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ own well on its source

* sense current to the vdd side
xsense_diode sense_drain sense_drain vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcopy copy sense_drain vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcopy_diode copy copy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 mult=8 m=8 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcopy_cap copy vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* comparator
xsource compare copy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 mult=12 m=12 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ 1.5 times the sense current
xthreshold_0 compare quiet_bias threshold_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xthreshold_1 threshold_1 quiet_bias threshold_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xthreshold_2 threshold_2 quiet_bias threshold_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xthreshold_3 threshold_3 quiet_bias threshold_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xthreshold_4 threshold_4 quiet_bias threshold_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xthreshold_5 threshold_5 quiet_bias threshold_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xthreshold_6 threshold_6 quiet_bias threshold_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xthreshold_7 threshold_7 quiet_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xcompare_cap compare vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* hysteresis: released, two more fingers join the source
xhold hold copy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 mult=2 m=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xhold_switch compare muting hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* gate drive
xmuting_p muting compare vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmuting_n muting compare vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmuting_cap muting vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xreleasing_p releasing muting vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xreleasing_n releasing muting vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xreleasing_cap releasing vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* At release each gate line is handed over make-before-break: the slewing path turns on first, and
* the holding path lets go only once the line has left its rail, so its gate kick cannot push the
* line past the rail. mute_down = releasing or mute_up, mute_up = releasing and mute_down.
xmute_down_nor_p1 mute_down_nor_x releasing vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmute_down_nor_p2 mute_down_nor mute_up mute_down_nor_x vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmute_down_nor_n1 mute_down_nor releasing vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_down_nor_n2 mute_down_nor mute_up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_down_p mute_down mute_down_nor vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmute_down_n mute_down mute_down_nor vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_down_cap mute_down vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmute_up_nand_p1 mute_up_nand releasing vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_up_nand_p2 mute_up_nand mute_down vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_up_nand_n1 mute_up_nand releasing mute_up_nand_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_up_nand_n2 mute_up_nand_x mute_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_up_p mute_up mute_up_nand vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmute_up_n mute_up mute_up_nand vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_up_cap mute_up vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* mute_b_down = muting or mute_b_up, mute_b_up = muting and mute_b_down
xmute_b_down_nor_p1 mute_b_down_nor_x muting vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmute_b_down_nor_p2 mute_b_down_nor mute_b_up mute_b_down_nor_x vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmute_b_down_nor_n1 mute_b_down_nor muting vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_b_down_nor_n2 mute_b_down_nor mute_b_up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_b_down_p mute_b_down mute_b_down_nor vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmute_b_down_n mute_b_down mute_b_down_nor vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_b_down_cap mute_b_down vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmute_b_up_nand_p1 mute_b_up_nand muting vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_b_up_nand_p2 mute_b_up_nand mute_b_down vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_b_up_nand_n1 mute_b_up_nand muting mute_b_up_nand_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_b_up_nand_n2 mute_b_up_nand_x mute_b_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_b_up_p mute_b_up mute_b_up_nand vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmute_b_up_n mute_b_up mute_b_up_nand vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_b_up_cap mute_b_up vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* held rails
* Muted, the lines are held about 15 mV inside the rails, so that the signal nets moving under the
* switch gates cannot couple them past a rail. Released, the slewing paths take them to the rails.
xtop_res vdd top vss sky130_fd_pr__res_high_po_0p35 l=15
xtop_cap top vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xslew slew slew top vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xslew_sink_0 slew quiet_bias slew_sink_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xslew_sink_1 slew_sink_1 quiet_bias slew_sink_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xslew_sink_2 slew_sink_2 quiet_bias slew_sink_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xslew_sink_3 slew_sink_3 quiet_bias floor vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xfloor_res floor vss vss sky130_fd_pr__res_high_po_0p35 l=15
xfloor_cap floor vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* NMOS gate line
xmute_fall mute_fall mute_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmute_fall_limit mute quiet_bias mute_fall vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2  $ 12.5 uA, a release edge near 120 ns
xmute_rise mute mute_up top vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* PMOS gate line
xmute_b_rise mute_b_rise mute_b_up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmute_b_rise_limit mute_b slew mute_b_rise vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=36 m=36 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ 36 uA, as slow as the NMOS line
xmute_b_fall mute_b mute_b_down floor vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* stage-1 short
xshort1_n o1p mute o1n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshort1_p o1p mute_b o1n vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* stage-2 short
xshort2_n o2p mute o2n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 mult=10 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xshort2_p o2p mute_b o2n vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output holds
* 400 and 750 um keep each hold near 32 Ohm at slow, where both halves are barely on at vdd/2.
xholdp_n outp mute vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 mult=50 m=50 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdp_p outp mute_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=75 m=75 ad=2.9 as=2.9 pd=20.58 ps=20.58
xholdn_n outn mute vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 mult=50 m=50 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdn_p outn mute_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=75 m=75 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends linebuf_hp_mute
