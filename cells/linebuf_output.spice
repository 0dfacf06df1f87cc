* Line buffer output stage: cascoded mirror, Monticelli class-AB control, Miller compensation
.subckt linebuf_output vdd vss nbias iout_p iout_n out

* bias
xbiasp pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ 5 uA from the 10 uA diode
xbiaspdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA reference for the PMOS sources
xbiasnsrc nbias18 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA into the low-voltage NMOS diode
xbiasndio nbias18 nbias18 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, so the stack sink needs little headroom at slow
xbiascas pcasc nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ 5 uA
xbiascasr pcascx pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ runs in triode and holds the mirror near 0.2 V of Vsd, leaving the rest to the cascodes
xbiascasc pcasc pcasc pcascx vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58  $ cascode replica at the cascodes' density

* mirror
xmirin mira iout_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.80 as=34.80 pd=240.58 ps=240.58  $ 8 uA, W/L 60 for a low Vdsat under the output gate
xmirincas iout_n pcasc mira vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.40 as=46.40 pd=320.58 ps=320.58  $ input cascode
xmirout mirb iout_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.80 as=34.80 pd=240.58 ps=240.58  $ matched to the input side
xmiroutcas gatep pcasc mirb vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.40 as=46.40 pd=320.58 ps=320.58  $ output cascode

* floating class-AB control
xfloatn gatep classn iout_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ shares the 8 uA branch with its partner, long against DIBL at 1.5 V of Vds
xfloatp iout_p classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ shares the 8 uA branch with its partner, long against DIBL at 1.5 V of Vds

* NMOS translinear stack
xstacknsrc classn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA, twice the reference
xstackn2 classn classn stackn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58  $ replica of the floating NMOS, density sets the quiescent current
xstackn1 stackn stackn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one finger of the output NMOS

* PMOS translinear stack
xstackp1 stackp stackp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ one finger of the output PMOS
xstackp2 classp classp stackp stackp sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ replica of the floating PMOS
xstackpsnk classp nbias18 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA, twice the reference

* output devices
xoutn0 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutn1 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutn2 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutn3 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutn4 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutp0 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 320 in all, L = 1 keeps DIBL out of the class-AB loop
xoutp1 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 320 in all, L = 1 keeps DIBL out of the class-AB loop
xoutp2 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 320 in all, L = 1 keeps DIBL out of the class-AB loop
xoutp3 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 320 in all, L = 1 keeps DIBL out of the class-AB loop
xoutp4 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 320 in all, L = 1 keeps DIBL out of the class-AB loop
xoutp5 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 320 in all, L = 1 keeps DIBL out of the class-AB loop
xoutp6 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 320 in all, L = 1 keeps DIBL out of the class-AB loop
xoutp7 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ W/L 320 in all, L = 1 keeps DIBL out of the class-AB loop

* Miller capacitors
xzeron iout_p millern sky130_fd_pr__res_generic_po w=1 l=135.42  $ 6500 Ohm nulling resistor
xzerop gatep millerp sky130_fd_pr__res_generic_po w=1 l=135.42  $ 6500 Ohm nulling resistor
xmillern millern out sky130_fd_pr__cap_mim_m3_1 w=36.06 l=36.06  $ 2.6 pF, for phase margin at slow with the larger output PMOS gate
xmillerp millerp out sky130_fd_pr__cap_mim_m3_1 w=36.06 l=36.06  $ 2.6 pF, for phase margin at slow with the larger output PMOS gate

.ends linebuf_output
