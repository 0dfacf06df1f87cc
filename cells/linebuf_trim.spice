* Line buffer offset trim DAC

* One unit sink, four long 5 V devices in series (W = 1.25, total L = 80, 100 um2) with a
* capacitor on each inner node
.subckt linebuf_trim_unit drain gate source
* area for 0.82 mV sigma Vth, W/L 1/64 for gm/Id near 5.8 at 68 nA, which gave
* 0.54 % sigma of unit current in a 60-unit tt_mm run (seed 7). The knee is near 0.3 V.
xs1 drain gate mid1 source sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=20 ad=0.63 as=0.38 pd=3.5 ps=0.6
xs2 mid1 gate mid2 source sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=20 ad=0.38 as=0.38 pd=0.6 ps=0.6
xs3 mid2 gate mid3 source sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=20 ad=0.38 as=0.38 pd=0.6 ps=0.6
xs4 mid3 gate source source sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=20 ad=0.38 as=0.63 pd=0.6 ps=3.5

* Inner node reservoirs
* The kit's charge model inverts the channel about 0.4 V below the current threshold
* (voffcv, noff), so while ngate ramps up at power-up the inner nodes must supply that
* charge with no conduction to bring it back. On bare shared diffusion they were pumped
* to 5.6 V in the tt power-up transient of the whole buffer. With 34 fF each (4 x 4, fits
* over the unit's own gate area) that run kept every inner node below 0.30 V. The caps
* carry no DC current, so Iu is unchanged.
xc1 mid1 source sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 mid2 source sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 mid3 source sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends

.subckt linebuf_trim vdd vss nbias trim4 trim3 trim2 trim1 trim0 fold_a fold_b

* Reference from nbias
* Four strings of four W = 2 L = 2 devices, about 4.2 uA. Every device has the shape of the input
* stage's tail reference and the bias diode's length, so the ratio follows the bias diode over corners
* as the single W = 2 L = 2 mirror did. The 64 um2 gave 0.74 % sigma of reference current in a 40-seed
* tt_mm run with nbias held, where that single mirror gave 2.8 %. The devices are stacked for area
* at this small current, and each string carries a quarter of it.
xmref1a pref nbias stack1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref1b stack1_1 nbias stack1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref1c stack1_2 nbias stack1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref1d stack1_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2a pref nbias stack2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2b stack2_1 nbias stack2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2c stack2_2 nbias stack2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2d stack2_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref3a pref nbias stack3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref3b stack3_1 nbias stack3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref3c stack3_2 nbias stack3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref3d stack3_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref4a pref nbias stack4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref4b stack4_1 nbias stack4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref4c stack4_2 nbias stack4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref4d stack4_3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diode, four fingers
* Iu must fall with temperature as the pair's gm does, or the trim's correction grows when hot. Diode to
* mirror length ratios gave Iu no steeper slope than -0.04 %/C in the buffer at tt (-40 to 85 C), and a
* 4 mV pair offset drifted 8.9 uV/C after trim. xpset's fingers are kept 4.6 um wide on purpose,
* because narrow fingers in this width bin made Iu fall fastest. Six such fingers under this diode
* gave -0.17 %/C, and the same offset then drifted 3.7 uV/C. The diode is wide, so the strings keep
* 0.44 V at ss, -40 C, 1.62 V. Its width trims Iu: 31.4 um against 32 gave 1.9 % more, which brought
* the step back to 0.553 to 0.564 mV over the corners after the pair's L = 0.5 raised gm1.
xpd1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=31.4 l=4 ad=9.106 as=9.106 pd=63.38 ps=63.38
xpd2 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=31.4 l=4 ad=9.106 as=9.106 pd=63.38 ps=63.38
xpd3 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=31.4 l=4 ad=9.106 as=9.106 pd=63.38 ps=63.38
xpd4 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=31.4 l=4 ad=9.106 as=9.106 pd=63.38 ps=63.38

* The number of fingers of xpset sets the unit current, about 66 nA at tt (half the step times gm1),
* which centres the step for the 21 uA tail. Wider fingers would leave the width bin.
xpset ngate pref vdd vdd sky130_fd_pr__pfet_01v8 w=27.6 l=8 nf=6 ad=4.00 as=5.34 pd=29.34 ps=39.12

* Unit reference diode, eight units
xref1 ngate ngate vss linebuf_trim_unit
xref2 ngate ngate vss linebuf_trim_unit
xref3 ngate ngate vss linebuf_trim_unit
xref4 ngate ngate vss linebuf_trim_unit
xref5 ngate ngate vss linebuf_trim_unit
xref6 ngate ngate vss linebuf_trim_unit
xref7 ngate ngate vss linebuf_trim_unit
xref8 ngate ngate vss linebuf_trim_unit

* Bit 0, one unit
xu0 leg0 ngate vss linebuf_trim_unit

* Bit 1, two units
xu1 leg1 ngate vss linebuf_trim_unit
xu2 leg1 ngate vss linebuf_trim_unit

* Bit 2, four units
xu3 leg2 ngate vss linebuf_trim_unit
xu4 leg2 ngate vss linebuf_trim_unit
xu5 leg2 ngate vss linebuf_trim_unit
xu6 leg2 ngate vss linebuf_trim_unit

* Bit 3, eight units
xu7 leg3 ngate vss linebuf_trim_unit
xu8 leg3 ngate vss linebuf_trim_unit
xu9 leg3 ngate vss linebuf_trim_unit
xu10 leg3 ngate vss linebuf_trim_unit
xu11 leg3 ngate vss linebuf_trim_unit
xu12 leg3 ngate vss linebuf_trim_unit
xu13 leg3 ngate vss linebuf_trim_unit
xu14 leg3 ngate vss linebuf_trim_unit

* Bit 4, sixteen units
xu15 leg4 ngate vss linebuf_trim_unit
xu16 leg4 ngate vss linebuf_trim_unit
xu17 leg4 ngate vss linebuf_trim_unit
xu18 leg4 ngate vss linebuf_trim_unit
xu19 leg4 ngate vss linebuf_trim_unit
xu20 leg4 ngate vss linebuf_trim_unit
xu21 leg4 ngate vss linebuf_trim_unit
xu22 leg4 ngate vss linebuf_trim_unit
xu23 leg4 ngate vss linebuf_trim_unit
xu24 leg4 ngate vss linebuf_trim_unit
xu25 leg4 ngate vss linebuf_trim_unit
xu26 leg4 ngate vss linebuf_trim_unit
xu27 leg4 ngate vss linebuf_trim_unit
xu28 leg4 ngate vss linebuf_trim_unit
xu29 leg4 ngate vss linebuf_trim_unit
xu30 leg4 ngate vss linebuf_trim_unit

* Steering switches
* Width follows the bit's weight, so every unit sees the same drop of about 1 mV.
* Unequal drops would shift the units' currents on their knee and bend the carry step.
* The two switches of a bit share their source strip, so each has half of it.
xa0 fold_a on0 leg0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
xb0 fold_b off0 leg0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
xa1 fold_a on1 leg1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
xb1 fold_b off1 leg1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
xa2 fold_a on2 leg2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xb2 fold_b off2 leg2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
xa3 fold_a on3 leg3 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=1.16 pd=16.58 ps=8.29
xb3 fold_b off3 leg3 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=1.16 pd=16.58 ps=8.29
xa4 fold_a on4 leg4 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=2.32 pd=32.58 ps=16.29
xb4 fold_b off4 leg4 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=2.32 pd=32.58 ps=16.29

* Bit drivers, thick-oxide inverters on vdd
* The switch gates couple the folding nodes' ripple back into these outputs, which lifted a 1.8 V driver
* 1.2 mV past vdd at fast, so the drivers are 5 V parts of the smallest size (the bits are static).
xin0 off0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip0 off0 trim0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon0 on0 off0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop0 on0 off0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin1 off1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 off1 trim1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon1 on1 off1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop1 on1 off1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin2 off2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 off2 trim2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon2 on2 off2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop2 on2 off2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin3 off3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 off3 trim3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon3 on3 off3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop3 on3 off3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin4 off4 trim4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4 off4 trim4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon4 on4 off4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop4 on4 off4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
