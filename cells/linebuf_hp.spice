* Headphone driver top level
.include linebuf_clock.spice
.include linebuf_pump.spice
.include linebuf_trim.spice
.include linebuf_hp_input.spice
.include linebuf_hp_output.spice
.include linebuf_hp_cmfb.spice
.include linebuf_hp_gain.spice
.include linebuf_hp_mute.spice

.subckt linebuf_hp vdd vss inp inn outp outn clk ibias trim4 trim3 trim2 trim1 trim0 vddx
xclock clk ph1 ph1b ph2 ph2b vdd vss linebuf_clock
xpump vdd vss ph1 ph1b ph2 ph2b nbias vx vr vg vddx linebuf_pump
xgain inp inn outp outn ga gb vss linebuf_hp_gain
xinput vdd vss vddx ga gb ibias nbias fold_a fold_b o1p o1n cmctl linebuf_hp_input
xtrim vdd vss nbias trim4 trim3 trim2 trim1 trim0 fold_a fold_b linebuf_trim
xsidep vdd vss nbias o1p o2p outp linebuf_hp_output
xsiden vdd vss nbias o1n o2n outn linebuf_hp_output
xcmfb vdd vss nbias outp outn vcm cmctl linebuf_hp_cmfb
* The mute holds the outputs together through its own node, so that its switches load neither the
* outputs' common-mode sense nor the Vdd/2 reference.
xmute vdd vss vddx nbias o1p o1n o2p o2n outp outn hold linebuf_hp_mute
.ends
