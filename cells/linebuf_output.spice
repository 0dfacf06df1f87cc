* Line buffer output stage: cascoded mirror, Monticelli class-AB control, Miller compensation
.subckt linebuf_output vdd vss nbias iout_p iout_n out

* bias
xbiasp pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ 5 uA from the 10 uA diode
xbiaspdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 5 uA reference for the PMOS sources, wide for a low Vdsat
xbiasnsrc nbias18 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 5 uA into the low-voltage NMOS diode
xbiasndio nbias18 nbias18 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, so the stack sink needs little headroom at slow
xbiascas pcasc nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ 5 uA
xbiascasr pcascx pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ runs in triode and holds the mirror near 0.2 V of Vsd, leaving the rest to the cascodes
xbiascasc pcasc pcasc pcascx vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58  $ cascode replica at the cascodes' density

* mirror
xmirin mira iout_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.40 as=17.40 pd=120.58 ps=120.58  $ 8 uA, W/L 60 for a low Vdsat, L = 1 puts its gate pole near 40 MHz (hand estimate)
xmirincas iout_n pcasc mira vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.40 as=46.40 pd=320.58 ps=320.58  $ input cascode
xmirout mirb iout_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.40 as=17.40 pd=120.58 ps=120.58  $ matched to the input side
xmiroutcas gatep pcasc mirb vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.40 as=46.40 pd=320.58 ps=320.58  $ output cascode

* floating class-AB control
xfloatn gatep classn iout_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.3 uA of the 8 uA branch at idle (tt), so it can take most of it when the PMOS drives
xfloatp iout_p classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 6 uA of the branch at idle (tt), wide for a low Vsg in the stack at slow

* NMOS translinear stack
xstacknsrc classn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 10 uA, twice the reference
xstackn2 classn classn stackn vss sky130_fd_pr__nfet_01v8_lvt w=29 l=2 ad=8.41 as=8.41 pd=58.58 ps=58.58  $ the floating NMOS's idle density at 10 uA
xstackn1 stackn stackn vss vss sky130_fd_pr__nfet_01v8 w=3.07 l=0.5 ad=0.89 as=0.89 pd=6.72 ps=6.72  $ an output finger's idle density at 10 uA: about 210 uA over five fingers at tt, 144 at slow

* PMOS translinear stack
xstackp1 stackp stackp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56.4 l=1 ad=16.36 as=16.36 pd=113.38 ps=113.38  $ an output finger's idle density at 10 uA, so the PMOS idles with the NMOS
xstackp2 classp classp stackp stackp sky130_fd_pr__pfet_01v8_lvt w=77.4 l=2 ad=22.45 as=22.45 pd=155.38 ps=155.38  $ the floating PMOS's idle density at 10 uA
xstackpsnk classp nbias18 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA, twice the reference

* output devices
xoutn0 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 42 uA a finger at idle (tt), for the output pole at cold
xoutn1 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 42 uA a finger at idle (tt), for the output pole at cold
xoutn2 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 42 uA a finger at idle (tt), for the output pole at cold
xoutn3 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 42 uA a finger at idle (tt), for the output pole at cold
xoutn4 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 42 uA a finger at idle (tt), for the output pole at cold
xoutp0 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp1 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp2 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp3 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp4 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp5 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp6 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp7 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp8 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp9 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp10 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp11 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp12 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp13 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp14 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp15 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp16 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp17 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp18 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp19 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp20 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp21 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop
xoutp22 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 920 in all, Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, L = 1 keeps DIBL out of the class-AB loop

* Miller compensation
xzeron iout_p millern sky130_fd_pr__res_generic_po w=1 l=196.2  $ 9.45 kOhm, left-half-plane zero near 9 MHz
xzerop gatep millerp sky130_fd_pr__res_generic_po w=1 l=52.3  $ 2.5 kOhm, small against the output PMOS gate of about 5 pF
xmillern millern out sky130_fd_pr__cap_mim_m3_1 w=31.34 l=31.34  $ 2.0 pF, sized with xmillerp for the 21 uA tail's gm1
xmillerp millerp out sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6  $ 2.4 pF

* wire loads
xwire_iout_p iout_p vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ 27 fF: wire load estimate, the route from the core
xwire_iout_n iout_n vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ 27 fF: wire load estimate, the route from the core
xwire_gatep gatep vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3  $ 40 fF: wire load estimate, the gate line along 23 output fingers
xwire_millern millern vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ 14 fF: wire load estimate
xwire_millerp millerp vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ 14 fF: wire load estimate
xwire_out out vss sky130_fd_pr__cap_mim_m3_1 w=5.05 l=5.05  $ 54 fF: wire load estimate, wide metal past both output devices and capacitors
xplates_out out vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1  $ 36 fF: metal3 plates of both Miller capacitors to substrate, area and fringe

.ends linebuf_output
