Headphone output side in the half circuit: operating point, loop margins, drive and 1 kHz tones
.include ../cells/linebuf_hp_output.spice

* Stage 1 is an ideal transconductance here, 240 uS into 5 MOhm, and the gain network is the
* driver's 10 kOhm pair, so the half circuit closes at a gain of -1 about Vdd/2. The loop is broken
* at g for the AC runs. ebuf and rbrk close it at DC and cbrk injects the test signal above.

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
ibias vdd nbias 10u
xbiasdio nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* input and gain network
vin in_dc 0 {vdd/2}
vtone in in_dc dc 0 sin(0 0.4 1k)
rin in g 10k
rf g out 10k

* loop break
ebuf g_buf 0 g 0 1
rbrk g_buf gx 1meg
cbrk gx inject 1
vinject inject 0 dc 0 ac 1

* stage 1
gstage1 vss o1 gx mid 240u
rstage1 o1 mid 5meg
cstage1 o1 0 0.1p

* output side
vcell vdd vdd_side 0
xdut vdd_side vss nbias o1 o2 out linebuf_hp_output

* load: 16 Ohm to a virtual ground, 100 pF a side
rload out load_ref 16
vload load_ref mid 0
cload out 0 100p
iload out 0 dc 0

.control

* idle operating point
op
let vdd_v = v(vdd)
let o1_v = v(o1)
let o2_v = v(o2)
let gatep_v = v(xdut.gatep)
let out_v = v(out)
let o1_low_margin_v = v(o1) - 0.65
let o1_high_margin_v = v(vdd) - 0.4 - v(o1)
let idle_outn_ua = @m.xdut.xoutn.msky130_fd_pr__nfet_01v8[id]*1e6
let idle_outp_ua = @m.xdut.xoutp.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let stage2_ua = (@m.xdut.xsource.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xin2.msky130_fd_pr__pfet_01v8[id])*1e6
let classab_ua = (@m.xdut.xstacknsrc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xstackp1.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let side_ua = i(vcell)*1e6
print o1_v o2_v gatep_v out_v o1_low_margin_v o1_high_margin_v
print idle_outn_ua idle_outp_ua stage2_ua classab_ua side_ua

* plots do not share vectors, so the values used later are kept as variables
let vin_high = vdd_v/2 - 0.4
let vin_low = vdd_v/2 + 0.4
let vin_idle = vdd_v/2
let vin_ndrive = vdd_v - 0.35
let idle_ua = (idle_outn_ua + idle_outp_ua)/2
set vdd_value = "$&vdd_v"
set vin_high = "$&vin_high"
set vin_low = "$&vin_low"
set vin_idle = "$&vin_idle"
set vin_ndrive = "$&vin_ndrive"
set idle_ua = "$&idle_ua"
set side_ua = "$&side_ua"

* saturation margins, |Vds| - Vdsat (the kit reports both as magnitudes)
let source_margin_v = @m.xdut.xsource.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let in2_margin_v = @m.xdut.xin2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xin2.msky130_fd_pr__pfet_01v8[vdsat]
let mirror_margin_v = @m.xdut.xmirout.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirout.msky130_fd_pr__nfet_01v8[vdsat]
let floatn_margin_v = @m.xdut.xfloatn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xfloatn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let floatp_margin_v = @m.xdut.xfloatp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xfloatp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let outn_margin_v = @m.xdut.xoutn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xoutn.msky130_fd_pr__nfet_01v8[vdsat]
let outp_margin_v = @m.xdut.xoutp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xoutp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let stack_source_margin_v = @m.xdut.xstacknsrc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xstacknsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let stack_sink_margin_v = @m.xdut.xstackpsnk.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xstackpsnk.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
print source_margin_v in2_margin_v mirror_margin_v floatn_margin_v floatp_margin_v outn_margin_v outp_margin_v stack_source_margin_v stack_sink_margin_v

* Loop gain is -v(g)/v(gx). The inner loop's gain is out/o1, stages 2 and 3 with every load in
* place, which crosses one at gm2 gm3 (16 Ohm) / (2 pi C2) once stage 2's pole is passed.

* idle, 16 Ohm
ac dec 40 10 1g
let loop_db = db(-v(g)/v(gx))
let loop_deg = 180/pi*cph(-v(g)/v(gx))
let inner_db = db(v(out)/v(o1))
let stage2_deg = 180/pi*cph(v(o2)/v(o1))
let stage3_deg = 180/pi*cph(v(out)/v(o2))
meas ac ugb_idle_16_hz when loop_db=0 fall=1
meas ac phase_idle_16 find loop_deg when loop_db=0 fall=1
meas ac loop_dc_db find loop_db at=10
meas ac loop_5k_db find loop_db at=5k
meas ac inner_ugb_hz when inner_db=0 fall=1
meas ac sign_o1_to_o2_deg find stage2_deg at=1k
meas ac sign_o2_to_out_deg find stage3_deg at=1k
let pm_idle_16_deg = 180 + phase_idle_16
let ugb_idle_16_mhz = ugb_idle_16_hz/1e6
let inner_ugb_mhz = inner_ugb_hz/1e6
print pm_idle_16_deg ugb_idle_16_mhz inner_ugb_mhz
set pm_idle_16 = "$&pm_idle_16_deg"
set ugb_idle_16 = "$&ugb_idle_16_mhz"

* out at vdd/2 + 0.4 V, 16 Ohm
alter vin dc = $vin_high
ac dec 40 10 1g
let loop_db = db(-v(g)/v(gx))
let loop_deg = 180/pi*cph(-v(g)/v(gx))
meas ac ugb_high_16_hz when loop_db=0 fall=1
meas ac phase_high_16 find loop_deg when loop_db=0 fall=1
let pm_high_16_deg = 180 + phase_high_16
let ugb_high_16_mhz = ugb_high_16_hz/1e6
print pm_high_16_deg ugb_high_16_mhz
set pm_high_16 = "$&pm_high_16_deg"
set ugb_high_16 = "$&ugb_high_16_mhz"

* out at vdd/2 - 0.4 V, 16 Ohm
alter vin dc = $vin_low
ac dec 40 10 1g
let loop_db = db(-v(g)/v(gx))
let loop_deg = 180/pi*cph(-v(g)/v(gx))
meas ac ugb_low_16_hz when loop_db=0 fall=1
meas ac phase_low_16 find loop_deg when loop_db=0 fall=1
let pm_low_16_deg = 180 + phase_low_16
let ugb_low_16_mhz = ugb_low_16_hz/1e6
print pm_low_16_deg ugb_low_16_mhz
set pm_low_16 = "$&pm_low_16_deg"
set ugb_low_16 = "$&ugb_low_16_mhz"

* unplugged, out at vdd/2 - 0.4 V
alter rload = 1e12
ac dec 40 10 1g
let loop_db = db(-v(g)/v(gx))
let loop_deg = 180/pi*cph(-v(g)/v(gx))
meas ac ugb_low_open_hz when loop_db=0 fall=1
meas ac phase_low_open find loop_deg when loop_db=0 fall=1
let pm_low_open_deg = 180 + phase_low_open
let ugb_low_open_mhz = ugb_low_open_hz/1e6
print pm_low_open_deg ugb_low_open_mhz
set pm_low_open = "$&pm_low_open_deg"
set ugb_low_open = "$&ugb_low_open_mhz"

* unplugged, out at vdd/2 + 0.4 V
alter vin dc = $vin_high
ac dec 40 10 1g
let loop_db = db(-v(g)/v(gx))
let loop_deg = 180/pi*cph(-v(g)/v(gx))
meas ac ugb_high_open_hz when loop_db=0 fall=1
meas ac phase_high_open find loop_deg when loop_db=0 fall=1
let pm_high_open_deg = 180 + phase_high_open
let ugb_high_open_mhz = ugb_high_open_hz/1e6
print pm_high_open_deg ugb_high_open_mhz
set pm_high_open = "$&pm_high_open_deg"
set ugb_high_open = "$&ugb_high_open_mhz"

* unplugged, idle
alter vin dc = $vin_idle
ac dec 40 10 1g
let loop_db = db(-v(g)/v(gx))
let loop_deg = 180/pi*cph(-v(g)/v(gx))
meas ac ugb_idle_open_hz when loop_db=0 fall=1
meas ac phase_idle_open find loop_deg when loop_db=0 fall=1
let pm_idle_open_deg = 180 + phase_idle_open
let ugb_idle_open_mhz = ugb_idle_open_hz/1e6
print pm_idle_open_deg ugb_idle_open_mhz
set pm_idle_open = "$&pm_idle_open_deg"
set ugb_idle_open = "$&ugb_idle_open_mhz"

* worst case over loads and levels
let pm_min_deg = $pm_idle_16
let ugb_min_mhz = $ugb_idle_16
foreach case $pm_high_16 $pm_low_16 $pm_idle_open $pm_high_open $pm_low_open
  if $case < pm_min_deg
    let pm_min_deg = $case
  end
end
foreach case $ugb_high_16 $ugb_low_16 $ugb_idle_open $ugb_high_open $ugb_low_open
  if $case < ugb_min_mhz
    let ugb_min_mhz = $case
  end
end
print pm_min_deg ugb_min_mhz

* Drive: 35.05 mA of DC load with 0.35 V across the driving device, out held there by the
* loop. The load is swept up from zero so that the solution follows the loop's own branch, since
* the ideal stage 1 also admits a state with o1 far outside the rails. The off device's current
* and the offset of out are printed for each side.
save v(out) v(o1) v(o2) v(xdut.gatep) v(xdut.classn) v(xdut.classp) v(xdut.stackn) v(xdut.stackp) v(xdut.pbias) v(xdut.d2) i(vcell) @m.xdut.xoutn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xoutp.msky130_fd_pr__pfet_01v8_lvt[id]
alter vin dc = 0.35
dc iload 0 35.05m 0.25m
let last = length(v(out)) - 1
let pdrive_out_offset_mv = (v(out)[last] - ($vdd_value - 0.35))*1000
let pdrive_off_ua = @m.xdut.xoutn.msky130_fd_pr__nfet_01v8[id][last]*1e6
let pdrive_gatep_v = v(xdut.gatep)[last]
print pdrive_out_offset_mv pdrive_off_ua pdrive_gatep_v
alter vin dc = $vin_ndrive
dc iload 0 -35.05m -0.25m
let last = length(v(out)) - 1
let ndrive_out_offset_mv = (v(out)[last] - 0.35)*1000
let ndrive_off_ua = @m.xdut.xoutp.msky130_fd_pr__pfet_01v8_lvt[id][last]*1e6
let ndrive_o2_v = v(o2)[last]
print ndrive_out_offset_mv ndrive_off_ua ndrive_o2_v

* Tones at 1 kHz. The rows' levels are 0.4 V peak into 16 Ohm (1.6 Vpp differential into the
* 32 Ohm bridge) and 0.283 V peak into 8 Ohm (10 mW into the 16 Ohm bridge). The same two loads
* are also run at the full differential amplitude on one side, 0.8 V and 0.57 V peak. The loop is
* closed directly and the last of three periods is analysed.
alter vin dc = $vin_idle
alter rbrk = 1
alter cbrk = 1e-18
option reltol=1e-6 vntol=1e-9 abstol=1e-14
foreach tone 1 2 3 4
  if $tone = 1
    set tag = bridge32
    alter rload = 16
    alter @vtone[sin] = [ 0 0.4 1k ]
  end
  if $tone = 2
    set tag = bridge16
    alter rload = 8
    alter @vtone[sin] = [ 0 0.283 1k ]
  end
  if $tone = 3
    set tag = full16
    alter rload = 16
    alter @vtone[sin] = [ 0 0.8 1k ]
  end
  if $tone = 4
    set tag = full8
    alter rload = 8
    alter @vtone[sin] = [ 0 0.57 1k ]
  end
  tran 0.25u 3m 2m 0.25u
  let off_min_ua = vecmin(@m.xdut.xoutn.msky130_fd_pr__nfet_01v8[id])*1e6
  let outp_min_ua = vecmin(@m.xdut.xoutp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  if outp_min_ua < off_min_ua
    let off_min_ua = outp_min_ua
  end
  let tone_{$tag}_off_min_ua = off_min_ua
  let tone_{$tag}_off_ratio = off_min_ua/$idle_ua
  let tone_{$tag}_supply_ratio = mean(i(vcell))*1e6/$side_ua

  * Widest span between any two nodes, vdd and vss included, for the 1.8 V rating. o1 is left
  * out because the ideal stage 1 is not bounded by the rails when the output clips.
  let node_max_v = $vdd_value
  let node_min_v = 0
  foreach node out o2 xdut.gatep xdut.classn xdut.classp xdut.stackn xdut.stackp xdut.pbias xdut.d2
    if vecmax(v($node)) > node_max_v
      let node_max_v = vecmax(v($node))
    end
    if vecmin(v($node)) < node_min_v
      let node_min_v = vecmin(v($node))
    end
  end
  let tone_{$tag}_rating_v = node_max_v - node_min_v
  print tone_{$tag}_off_min_ua tone_{$tag}_off_ratio tone_{$tag}_supply_ratio tone_{$tag}_rating_v

  * harmonics 1 to 10 over exactly one period of the uniform grid
  linearize v(out)
  let time_period = time[0,3999]
  let out_period = v(out)[0,3999]
  let omega = 2*pi*1k
  let fundamental = sqrt((2*mean(out_period*cos(omega*time_period)))^2 + (2*mean(out_period*sin(omega*time_period)))^2)
  let harmonic_power = 0
  let harmonic = 2
  while harmonic <= 10
    let harmonic_power = harmonic_power + (2*mean(out_period*cos(harmonic*omega*time_period)))^2 + (2*mean(out_period*sin(harmonic*omega*time_period)))^2
    let harmonic = harmonic + 1
  end
  let thd_{$tag}_db = 10*log10(harmonic_power) - 20*log10(fundamental)
  let tone_{$tag}_peak_v = fundamental
  print thd_{$tag}_db tone_{$tag}_peak_v
end
quit
.endc

.end
