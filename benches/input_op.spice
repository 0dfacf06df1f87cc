Input stage operating point in the follower
* The pair's gm is read from the device, so run this deck on the schematic.

* the blocks from their schematics, since the configuration simulates the drawn macro as one cell
.include ../cells/linebuf_input.spice
.include ../cells/linebuf_output.spice
.include ../cells/linebuf_trim.spice

* supplies and the world outside
vdd vdd 0 {vdd}
vss vss 0 0
vddx vddx 0 {2*vdd-0.3}
vmid mid 0 {vdd/2}
vsig sig 0 {vdd/2}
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
op
let gm1_us = (@m.xin.xpaira0.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira1.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira2.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira3.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira4.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira5.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira6.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira7.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira8.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira9.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira10.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira11.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira12.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira13.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira14.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira15.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira16.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira17.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira18.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira19.msky130_fd_pr__pfet_g5v0d10v5[gm])*1e6
let id1 = @m.xin.xpaira0.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira1.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira2.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira3.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira4.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira5.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira6.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira7.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira8.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira9.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira10.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira11.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira12.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira13.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira14.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira15.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira16.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira17.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira18.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira19.msky130_fd_pr__pfet_g5v0d10v5[id]
let gm_over_id = gm1_us*1e-6/abs(id1)
let pair_id_ua = abs(id1)*1e6
let tail_ua = abs(@m.xin.xtail0.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xtail1.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xtail2.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xtail3.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xtail4.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let pair_vsd = v(xin.tail) - v(fold_a)
let pair_vds_margin_v = pair_vsd - abs(@m.xin.xpaira0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let tail_vsd = v(vddx) - v(xin.tail)
let tail_vds_margin_v = tail_vsd - abs(@m.xin.xtail0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let offset_mv = (v(out) - v(inp))*1e3
let fold_v = v(fold_a)
print gm1_us gm_over_id pair_id_ua tail_ua pair_vsd pair_vds_margin_v tail_vsd tail_vds_margin_v offset_mv fold_v

* the same operating point at the three temperatures
option temp=-40
op
let gm1_us_m40 = (@m.xin.xpaira0.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira1.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira2.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira3.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira4.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira5.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira6.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira7.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira8.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira9.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira10.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira11.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira12.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira13.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira14.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira15.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira16.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira17.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira18.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira19.msky130_fd_pr__pfet_g5v0d10v5[gm])*1e6
let gm_over_id_m40 = gm1_us_m40*1e-6/abs(@m.xin.xpaira0.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira1.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira2.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira3.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira4.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira5.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira6.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira7.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira8.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira9.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira10.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira11.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira12.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira13.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira14.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira15.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira16.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira17.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira18.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira19.msky130_fd_pr__pfet_g5v0d10v5[id])
print gm1_us_m40 gm_over_id_m40
option temp=27
op
let gm1_us_27 = (@m.xin.xpaira0.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira1.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira2.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira3.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira4.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira5.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira6.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira7.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira8.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira9.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira10.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira11.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira12.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira13.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira14.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira15.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira16.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira17.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira18.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira19.msky130_fd_pr__pfet_g5v0d10v5[gm])*1e6
let gm_over_id_27 = gm1_us_27*1e-6/abs(@m.xin.xpaira0.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira1.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira2.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira3.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira4.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira5.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira6.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira7.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira8.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira9.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira10.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira11.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira12.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira13.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira14.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira15.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira16.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira17.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira18.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira19.msky130_fd_pr__pfet_g5v0d10v5[id])
print gm1_us_27 gm_over_id_27
option temp=85
op
let gm1_us_85 = (@m.xin.xpaira0.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira1.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira2.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira3.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira4.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira5.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira6.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira7.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira8.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira9.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira10.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira11.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira12.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira13.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira14.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira15.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira16.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira17.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira18.msky130_fd_pr__pfet_g5v0d10v5[gm]+@m.xin.xpaira19.msky130_fd_pr__pfet_g5v0d10v5[gm])*1e6
let gm_over_id_85 = gm1_us_85*1e-6/abs(@m.xin.xpaira0.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira1.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira2.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira3.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira4.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira5.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira6.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira7.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira8.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira9.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira10.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira11.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira12.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira13.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira14.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira15.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira16.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira17.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira18.msky130_fd_pr__pfet_g5v0d10v5[id]+@m.xin.xpaira19.msky130_fd_pr__pfet_g5v0d10v5[id])
print gm1_us_85 gm_over_id_85
.endc
.end
