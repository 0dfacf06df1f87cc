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
* Six narrow fingers between the two halves of the output NMOS, 3.06 um against its 50. The stack
* is kept narrower than the output fingers on purpose: the narrow fingers need more gate voltage at
* cold, so the idle current rises there (about 150 uA at slow against 122 uA with matched fingers)
* while tt moves little, and the output pole keeps up with the cold corners' higher gm1.
xstackn1_0 stackn stackn vss vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.5 ad=0.0740 as=0.0740 pd=0.80 ps=0.80
xstackn1_1 stackn stackn vss vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.5 ad=0.0740 as=0.0740 pd=0.80 ps=0.80
xstackn1_2 stackn stackn vss vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.5 ad=0.0740 as=0.0740 pd=0.80 ps=0.80
xstackn1_3 stackn stackn vss vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.5 ad=0.0740 as=0.0740 pd=0.80 ps=0.80
xstackn1_4 stackn stackn vss vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.5 ad=0.0740 as=0.0740 pd=0.80 ps=0.80
xstackn1_5 stackn stackn vss vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.5 ad=0.0740 as=0.0740 pd=0.80 ps=0.80

* PMOS translinear stack
* six fingers of the output PMOS's shape, drawn among its 98, so the PMOS idles with the NMOS
xstackp1_0 stackp stackp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xstackp1_1 stackp stackp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xstackp1_2 stackp stackp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xstackp1_3 stackp stackp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xstackp1_4 stackp stackp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xstackp1_5 stackp stackp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xstackp2 classp classp stackp stackp sky130_fd_pr__pfet_01v8_lvt w=77.4 l=2 ad=22.45 as=22.45 pd=155.38 ps=155.38  $ the floating PMOS's idle density at 10 uA
xstackpsnk classp nbias18 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA, twice the reference

* output devices
* NMOS, eight fingers of W = 6.25 in two-finger units that share a drain, W = 50 in all, about 213 uA at idle (tt)
xoutn0 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=0.9063 as=0.9063 pd=6.54 ps=6.54
xoutn1 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=0.9063 as=0.9063 pd=6.54 ps=6.54
xoutn2 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=0.9063 as=0.9063 pd=6.54 ps=6.54
xoutn3 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=0.9063 as=0.9063 pd=6.54 ps=6.54
xoutn4 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=0.9063 as=0.9063 pd=6.54 ps=6.54
xoutn5 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=0.9063 as=0.9063 pd=6.54 ps=6.54
xoutn6 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=0.9063 as=0.9063 pd=6.54 ps=6.54
xoutn7 out iout_p vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=0.9063 as=0.9063 pd=6.54 ps=6.54
* PMOS, 98 fingers likewise, W/L 920 in all: Vdsat 0.08 to 0.14 V at Vdd - 0.15 V, and L = 1 keeps DIBL out of the class-AB loop
xoutp0 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp1 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp2 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp3 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp4 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp5 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp6 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp7 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp8 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp9 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp10 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp11 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp12 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp13 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp14 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp15 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp16 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp17 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp18 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp19 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp20 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp21 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp22 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp23 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp24 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp25 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp26 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp27 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp28 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp29 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp30 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp31 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp32 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp33 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp34 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp35 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp36 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp37 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp38 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp39 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp40 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp41 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp42 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp43 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp44 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp45 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp46 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp47 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp48 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp49 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp50 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp51 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp52 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp53 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp54 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp55 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp56 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp57 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp58 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp59 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp60 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp61 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp62 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp63 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp64 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp65 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp66 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp67 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp68 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp69 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp70 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp71 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp72 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp73 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp74 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp75 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp76 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp77 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp78 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp79 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp80 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp81 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp82 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp83 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp84 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp85 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp86 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp87 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp88 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp89 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp90 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp91 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp92 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp93 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp94 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp95 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp96 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68
xoutp97 out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.39 l=1 ad=1.3616 as=1.3616 pd=9.68 ps=9.68

* Miller compensation
* the nulling resistors are drawn as straight segments in series
xzeron1 iout_p zeron1 sky130_fd_pr__res_generic_po w=1 l=37.43  $ 10.8 kOhm in all, left-half-plane zero near 9 MHz
xzeron2 zeron1 zeron2 sky130_fd_pr__res_generic_po w=1 l=37.43
xzeron3 zeron2 zeron3 sky130_fd_pr__res_generic_po w=1 l=37.43
xzeron4 zeron3 zeron4 sky130_fd_pr__res_generic_po w=1 l=37.43
xzeron5 zeron4 zeron5 sky130_fd_pr__res_generic_po w=1 l=37.43
xzeron6 zeron5 millern sky130_fd_pr__res_generic_po w=1 l=37.43
xzerop1 gatep zerop1 sky130_fd_pr__res_generic_po w=1 l=26.15  $ 2.5 kOhm in both, small against the output PMOS gate of about 5 pF
xzerop2 zerop1 millerp sky130_fd_pr__res_generic_po w=1 l=26.15
* Miller capacitors in two units each, since the generator draws 30 um at most
* The drawn plates add about 0.1 pF each against out, which these sizes allow for.
xmillern_0 millern out sky130_fd_pr__cap_mim_m3_1 w=20.56 l=20.56  $ 1.73 pF in both, sized with xmillerp for the 21 uA tail's gm1
xmillern_1 millern out sky130_fd_pr__cap_mim_m3_1 w=20.56 l=20.56
xmillerp_0 millerp out sky130_fd_pr__cap_mim_m3_1 w=23.565 l=23.565  $ 2.24 pF in both
xmillerp_1 millerp out sky130_fd_pr__cap_mim_m3_1 w=23.565 l=23.565

.ends linebuf_output
