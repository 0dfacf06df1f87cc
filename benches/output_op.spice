Output stage operating points at both ends of the swing
* Margins are Vds - Vdsat in volts, one finger standing for each output device.
* iout_p_margin is the NMOS output gate's level above the sink's and cascode's Vdsat, to be at least 0.05 V.

* the blocks from their schematics, since the configuration simulates the drawn macro as one cell
.include ../cells/linebuf_input.spice
.include ../cells/linebuf_output.spice
.include ../cells/linebuf_trim.spice

* supplies and the world outside
vdd vdd 0 {vdd}
vss vss 0 0
vddx vddx 0 {2*vdd-0.3}
vmid mid 0 {vdd/2}
vsig sig 0 0.15
rsig sig inp 600
ibias 0 ibsrc 10u
rbias ibsrc 0 10meg
cbias ibsrc 0 1p
vbias ibsrc ibias 0
rload out mid 10k
cload out 0 20p

* trim code 10000
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* follower
xin vdd vss vddx inp out ibias nbias fold_a fold_b iout_p iout_n linebuf_input
xout vdd vss nbias iout_p iout_n out linebuf_output
xtrim vdd vss nbias trim4 trim3 trim2 trim1 trim0 fold_a fold_b linebuf_trim

.control
set num_threads=1

* device fields kept apart, so that a loop can build each finger's name
set nid = .msky130_fd_pr__nfet_01v8[id]
set pid = .msky130_fd_pr__pfet_01v8_lvt[id]

* output 0.15 V
op
let outn_margin_lo = v(out) - @m.xout.xoutn0.msky130_fd_pr__nfet_01v8[vdsat]
let outp_margin_lo = v(vdd) - v(out) - abs(@m.xout.xoutp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sinka_margin_lo = v(fold_a) - @m.xin.xsinka0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sinkb_margin_lo = v(fold_b) - @m.xin.xsinkb0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let casca_margin_lo = v(iout_p) - v(fold_a) - @m.xin.xcasca.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let cascb_margin_lo = v(iout_n) - v(fold_b) - @m.xin.xcascb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mirror_margin_lo = v(vdd) - v(xout.mirb) - abs(@m.xout.xmirout.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mircas_margin_lo = v(xout.mirb) - v(xout.gatep) - abs(@m.xout.xmiroutcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let iout_p_lo = v(iout_p)
let iout_p_need_lo = @m.xin.xsinka0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + @m.xin.xcasca.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let iout_p_margin_lo = iout_p_lo - iout_p_need_lo
let out_lo = v(out)
let fold_a_lo = v(fold_a)
let fold_b_lo = v(fold_b)
let outn_ua_lo = 0
let outp_ua_lo = 0
* eight output NMOS fingers and 98 output PMOS fingers
let finger = 0
repeat 8
  set nfinger = @m.xout.xoutn$&finger
  let outn_ua_lo = outn_ua_lo + $nfinger$nid
  let finger = finger + 1
end
let finger = 0
repeat 98
  set pfinger = @m.xout.xoutp$&finger
  let outp_ua_lo = outp_ua_lo + $pfinger$pid
  let finger = finger + 1
end
let outn_ua_lo = abs(outn_ua_lo)*1e6
let outp_ua_lo = abs(outp_ua_lo)*1e6
print out_lo fold_a_lo fold_b_lo outn_ua_lo outp_ua_lo outn_margin_lo outp_margin_lo sinka_margin_lo sinkb_margin_lo casca_margin_lo cascb_margin_lo mirror_margin_lo mircas_margin_lo iout_p_lo iout_p_need_lo iout_p_margin_lo
let vtop = v(vdd) - 0.15

* output at vdd - 0.15 V
alter vsig dc = vtop
op
let outn_margin_hi = v(out) - @m.xout.xoutn0.msky130_fd_pr__nfet_01v8[vdsat]
let outp_margin_hi = v(vdd) - v(out) - abs(@m.xout.xoutp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sinka_margin_hi = v(fold_a) - @m.xin.xsinka0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sinkb_margin_hi = v(fold_b) - @m.xin.xsinkb0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let casca_margin_hi = v(iout_p) - v(fold_a) - @m.xin.xcasca.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let cascb_margin_hi = v(iout_n) - v(fold_b) - @m.xin.xcascb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mirror_margin_hi = v(vdd) - v(xout.mirb) - abs(@m.xout.xmirout.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mircas_margin_hi = v(xout.mirb) - v(xout.gatep) - abs(@m.xout.xmiroutcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let iout_p_hi = v(iout_p)
let iout_p_need_hi = @m.xin.xsinka0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + @m.xin.xcasca.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let iout_p_margin_hi = iout_p_hi - iout_p_need_hi
let out_hi = v(out)
let fold_a_hi = v(fold_a)
let fold_b_hi = v(fold_b)
let outn_ua_hi = 0
let outp_ua_hi = 0
* eight output NMOS fingers and 98 output PMOS fingers
let finger = 0
repeat 8
  set nfinger = @m.xout.xoutn$&finger
  let outn_ua_hi = outn_ua_hi + $nfinger$nid
  let finger = finger + 1
end
let finger = 0
repeat 98
  set pfinger = @m.xout.xoutp$&finger
  let outp_ua_hi = outp_ua_hi + $pfinger$pid
  let finger = finger + 1
end
let outn_ua_hi = abs(outn_ua_hi)*1e6
let outp_ua_hi = abs(outp_ua_hi)*1e6
print out_hi fold_a_hi fold_b_hi outn_ua_hi outp_ua_hi outn_margin_hi outp_margin_hi sinka_margin_hi sinkb_margin_hi casca_margin_hi cascb_margin_hi mirror_margin_hi mircas_margin_hi iout_p_hi iout_p_need_hi iout_p_margin_hi
.endc
.end
