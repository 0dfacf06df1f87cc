* Line buffer output stage: cascoded mirror, Monticelli class-AB control, Miller compensation
.subckt linebuf_output vdd vss nbias iout_p iout_n out

* bias
xbiasp pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ 5 uA from the 10 uA diode
xbiaspdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA reference for the PMOS sources
xbiasnsrc nbias18 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA into the low-voltage NMOS diode
xbiasndio nbias18 nbias18 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, so the stack sink needs little headroom at slow
xbiascas pcasc nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ 5 uA
xbiascasr pcascx pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ runs in triode and sets the mirror's Vds
xbiascasc pcasc pcasc pcascx vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58  $ cascode replica at the cascodes' density

* mirror
xmirin mira iout_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 8 uA, wide for a low Vdsat under the output gate
xmirincas iout_n pcasc mira vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ input cascode
xmirout mirb iout_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ matched to the input side
xmiroutcas gatep pcasc mirb vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ output cascode

* floating class-AB control
xfloatn gatep classn iout_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ shares the 8 uA branch with its partner
xfloatp iout_p classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ shares the 8 uA branch with its partner

* NMOS translinear stack
xstacknsrc classn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA, twice the reference
xstackn2 classn classn stackn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ replica of the floating NMOS, density sets the quiescent current
xstackn1 stackn stackn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one finger of the output NMOS

* PMOS translinear stack
xstackp1 stackp stackp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one finger of the output PMOS
xstackp2 classp classp stackp stackp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica of the floating PMOS
xstackpsnk classp nbias18 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA, twice the reference

* output devices
xoutn0 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutn1 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutn2 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutn3 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutn4 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutp0 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutp1 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutp2 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutp3 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutp4 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutp5 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutp6 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers
xoutp7 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 85 uA quiescent at tt over all fingers

* Miller capacitors
xzeron iout_p millern sky130_fd_pr__res_generic_po w=1 l=135.42  $ 6500 Ohm nulling resistor
xzerop gatep millerp sky130_fd_pr__res_generic_po w=1 l=135.42  $ 6500 Ohm nulling resistor
xmillern millern out sky130_fd_pr__cap_mim_m3_1 w=33.17 l=33.17  $ 2.2 pF
xmillerp millerp out sky130_fd_pr__cap_mim_m3_1 w=33.17 l=33.17  $ 2.2 pF

.ends linebuf_output
