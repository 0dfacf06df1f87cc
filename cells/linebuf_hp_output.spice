* Headphone driver output side: stage 2, Monticelli class-AB output stage, nested Miller capacitors
* Signs: stage 2 does not invert (o1 falls, o2 falls) and stage 3 inverts (o2 falls, out rises), so
* Cm1 sees an inverting path and Cm2 sits across the inverting stage. o2 is the output NMOS gate, the
* node into which the stage-2 mirror sinks its signal current, and it is the node the mute shorts.
.subckt linebuf_hp_output vdd vss nbias o1 o2 out

* bias
xbias pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ 5 uA
xbiasdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* stage 2
* A regular-threshold input keeps o1 between 0.69 V (slow) and 1.49 V (fast). An lvt input would put
* o1 above vdd - 0.4 V at fast, and a longer one would sink it under 0.65 V at slow.
xin2 d2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 mult=20 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA
xmirdio d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirout o2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 uA, gm2 about 1.6 mS
* The output PMOS gate idles only 0.21 V under vdd at tt, and 0.08 V at fast, where this source
* drops into triode and the idle current rises to about 1.25 mA. L = 2 and weak inversion keep its
* output resistance as high as that headroom allows.
xsource gatep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 mult=90 m=90 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 100 uA

* floating class-AB control
* Wide, so that either device still carries the whole 100 uA in weak inversion at full drive and the
* off output device keeps 50 uA.
xfloatn gatep classn o2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 mult=22 m=22 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfloatp o2 classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=33 m=33 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS translinear stack
xstacknsrc classn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 5 uA
xstackn2 classn classn stackn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 mult=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Minimum-width fingers on purpose. They need more gate voltage at cold than the output's 5 um
* fingers, which doubles the idle current at slow (about 90 to 180 uA) and raises tt by a sixth.
xstackn1 stackn stackn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=182 m=182 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS translinear stack
xstackp1 stackp stackp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 mult=26 m=26 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ output fingers
xstackp2 classp classp stackp stackp sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=3 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstackpsnk classp nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ 5 uA

* output devices
* Sized for 35 mA at 0.35 V of Vds at slow with 50 uA left in the other device. The PMOS gate can
* fall only to the NMOS gate's minimum plus the floating NMOS's drop, about 0.72 V at 1.62 V, which
* sets W/L 9000. The NMOS needs 1.04 V of gate there and has about 1.16 V.
xoutn out o2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=110 m=110 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ W/L 3700
xoutp out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 mult=630 m=630 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nested Miller
xmiller1a o1 out sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ 4.8 pF in all
xmiller1b o1 out sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xmiller1c o1 out sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* Sized for the common mode, which no load resistor damps: stage 3 then has its full gain and the
* inner loop through Cm1 needs the pole splitting of Cm2. At 0.2 and 0.5 pF a common-mode kick of the
* whole driver at tt grew into a rail-to-rail oscillation near 1.5 MHz, and 1 pF rang down. At 1.25 pF
* the unplugged differential loop peaked back through 0 dB near 27 MHz.
xmiller2 o2 out sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF

* wire loads
xwire_gatep gatep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF along the PMOS array
xwire_o2 o2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xwire_out out vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends linebuf_hp_output
