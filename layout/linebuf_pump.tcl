# Line buffer charge pump and its clock driver on the kit's device generators
#
# The transistors stand in one row on the left, their diffusion tops on y = 0, and the MIM
# capacitors in arrays of equal units on the right, their top edges just under y = 0. Above both
# runs a channel of metal2 tracks, one a net. Every terminal rises to its track on a metal3 stub,
# and no two stubs share a column. Each capacitor's bottom plate is one metal3 sheet under its
# units, and the top plates join in columns and then on a metal4 strip above the array.
#
# The clock driver is drawn first, in the same manner: one row of transistors under a channel whose
# phase and supply tracks sit at the pump's track heights, so that the two cells face each other.

set out build/layout
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box [expr min($x1, $x2)]um [expr min($y1, $y2)]um [expr max($x1, $x2)]um [expr max($y1, $y2)]um
    paint $layer
}

# a via over the overlap x1 y1 x2 y2 of two metals, inset for the enclosure rules
proc via {type x1 y1 x2 y2} {
    rect $type [expr min($x1, $x2) + 0.06] [expr min($y1, $y2) + 0.06] \
        [expr max($x1, $x2) - 0.06] [expr max($y1, $y2) - 0.06]
}

# metal3 stub of width from y up to the track of net
proc stub {x y net {width 0.3}} {
    global track span
    lappend span($net) $x
    lassign $track($net) centre size
    set half [expr $width / 2.0]
    rect m3 [expr $x - $half] $y [expr $x + $half] [expr $centre + $size / 2.0]
    set half [expr max($half, 0.2)]
    rect m3 [expr $x - $half] [expr $centre - $size / 2.0] [expr $x + $half] [expr $centre + $size / 2.0]
    via via2 [expr $x - $half] [expr $centre - $size / 2.0] [expr $x + $half] [expr $centre + $size / 2.0]
}

# metal1 to metal3 stack under a stub
proc stack {x y net} {
    rect m1 [expr $x - 0.19] [expr $y - 0.19] [expr $x + 0.19] [expr $y + 0.19]
    rect m2 [expr $x - 0.2] [expr $y - 0.2] [expr $x + 0.2] [expr $y + 0.2]
    rect m3 [expr $x - 0.2] [expr $y - 0.2] [expr $x + 0.2] [expr $y + 0.2]
    via via1 [expr $x - 0.19] [expr $y - 0.19] [expr $x + 0.19] [expr $y + 0.19]
    via via2 [expr $x - 0.2] [expr $y - 0.2] [expr $x + 0.2] [expr $y + 0.2]
    stub $x $y $net
}

# A transistor with its fingers upright and its diffusion top on y = 0. Sources and drains
# alternate across the fingers, sources outside, and every finger is strapped at its top gate
# contact. Returns the right edge.
proc device {name type l width nf left drain gate source body} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $width l $l nf $nf viagt 100
    set abutment [instance list abutment $name]
    set half [expr ([lindex $abutment 2] - [lindex $abutment 0]) / 400.0]
    set height [expr ([lindex $abutment 3] - [lindex $abutment 1]) / 200.0]
    set hw [expr $width / 2.0]
    select cell $name
    box values {*}$abutment
    move to [expr $left + 0.45]um [expr -$hw - $height / 2]um
    select clear
    set x [expr $left + 0.45 + $half]
    set pitch [expr $l + 0.29]
    set edge [expr $nf * $pitch / 2.0]

    for {set k 0} {$k <= $nf} {incr k} {
        stack [expr $x - $edge + $k * $pitch] [expr -min($hw, 0.6)] [expr {$k % 2 ? $drain : $source}]
    }

    set pad [expr ($l - 0.04) / 2]
    rect m1 [expr $x - $edge + $pitch / 2 - $pad] 0.21 [expr $x + $edge + 0.94] 0.39
    stack [expr $x + $edge + 0.75] 0.3 $gate

    # the generator stops the guard ring's metal short of the corner
    set ring [expr {[string match p* $type] ? 1.01 : 0.965}]
    rect m1 [expr $x - $edge - 0.94] [expr $ring - 0.15] [expr $x - $edge] [expr $ring + 0.15]
    stack [expr $x - $edge - 0.75] $ring $body
    return [expr $left + 0.9 + 2 * $half]
}

# An array of count equal MIM units of side size, rows deep, filled column by column from the
# top row, with the array's top edge on y = -2.5. Returns the right edge.
proc capacitor {name size count rows left top_net bottom_net} {
    set px [expr $size + 2.4]
    set py [expr $size + 2.0]
    set columns [expr ($count + $rows - 1) / $rows]
    set half [expr $size / 2.0]
    set x0 [expr $left + $half + 0.93]
    set y0 [expr -2.5 - $half - 0.2]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr $x0 + ($i / $rows) * $px]
        set y [expr $y0 - ($i % $rows) * $py]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_$i w $size l $size
        select cell ${name}_$i
        box values {*}[instance list abutment ${name}_$i]
        move to [expr $x - $half - 0.93]um [expr $y - $half - 0.2]um
        select clear
        # top plate up to the unit above, or to the collector
        set above [expr {$i % $rows ? $y + $py - $half + 0.195 : 1}]
        rect m4 [expr $x - $half - 0.535] [expr $y + $half - 0.195] [expr $x + $half - 0.925] $above
    }
    set right [expr $left + $columns * $px - 2.4 + 1.86]
    set bottom [expr $y0 - (min($count, $rows) - 1) * $py - $half - 0.2]
    rect m3 $left $bottom $right -2.5
    rect m4 $left 0 $right 1

    # bottom plate and top plate to their tracks
    stub [expr $left + 1.5] -2.5 $bottom_net 2
    rect m3 [expr $right - 2.5] 0 [expr $right - 0.5] 1
    via via3 [expr $right - 2.5] 0 [expr $right - 0.5] 1
    stub [expr $right - 1.5] 0 $top_net 2
    return $right
}

# The channel's metal2 tracks, each spanning its own stubs. A labelled port's track runs on to its
# edge (labels: net and side, 0 for the left edge at x = 0 and 1 for the right edge at x = right),
# and the nets in through run on to the right edge too. A port with no stub in the cell keeps a
# short track at its edge.
proc channel {nets labels through right} {
    global track span
    set left_ports [dict keys [dict filter $labels value 0]]
    set right_ports [concat [dict keys [dict filter $labels value 1]] $through]
    foreach net $nets {
        lassign $track($net) centre width
        if {$net in $left_ports} {
            set start 0
        } elseif {[info exists span($net)]} {
            set start [expr {[tcl::mathfunc::min {*}$span($net)] - 1}]
        } else {
            set start [expr {$right - 1}]
        }
        if {$net in $right_ports} {
            set end $right
        } elseif {[info exists span($net)]} {
            set end [expr {[tcl::mathfunc::max {*}$span($net)] + 1}]
        } else {
            set end [expr {$start + 1}]
        }
        rect m2 $start [expr $centre - $width / 2.0] $end [expr $centre + $width / 2.0]
    }
    set index 0
    foreach {net side} $labels {
        lassign $track($net) centre width
        set x [expr {$side ? $right - 0.4 : 0}]
        rect m2 $x [expr $centre - $width / 2.0] [expr $x + 0.4] [expr $centre + $width / 2.0]
        label $net c m2
        port make [incr index]
    }
}

# Clock driver

load linebuf_clock -silent
snap internal
box 0 0 0 0

# Transistors in signal order, each stage's PMOS beside its NMOS so that the tracks stay short:
# name, type, length, finger width, fingers, drain, gate, source, body
set transistors {
    xin_p      pfet_g5v0d10v5 0.5 1.5  1  clk_n    clk      vdd      vdd
    xin_n      nfet_g5v0d10v5 0.5 0.75 1  clk_n    clk      vss      vss
    xbuf_p     pfet_g5v0d10v5 0.5 1.5  1  clk_p    clk_n    vdd      vdd
    xbuf_n     nfet_g5v0d10v5 0.5 0.75 1  clk_p    clk_n    vss      vss
    xnor1_pa   pfet_g5v0d10v5 0.5 3    1  nor1_mid clk_p    vdd      vdd
    xnor1_pb   pfet_g5v0d10v5 0.5 3    1  phase1   back2    nor1_mid vdd
    xnor1_na   nfet_g5v0d10v5 0.5 0.75 1  phase1   clk_p    vss      vss
    xnor1_nb   nfet_g5v0d10v5 0.5 0.75 1  phase1   back2    vss      vss
    xd1a_p     pfet_g5v0d10v5 0.5 3    1  p1_d1    phase1   vdd      vdd
    xd1a_n     nfet_g5v0d10v5 0.5 1.5  1  p1_d1    phase1   vss      vss
    xd1b_p     pfet_g5v0d10v5 0.5 3.9  1  back1    p1_d1    vdd      vdd
    xd1b_n     nfet_g5v0d10v5 0.5 1.95 1  back1    p1_d1    vss      vss
    xp1_pre_p  pfet_g5v0d10v5 0.5 5    1  p1_pre   back1    vdd      vdd
    xp1_pre_n  nfet_g5v0d10v5 0.5 2.5  1  p1_pre   back1    vss      vss
    xp1_out_p  pfet_g5v0d10v5 0.5 5    12 ph1      p1_pre   vdd      vdd
    xp1_out_n  nfet_g5v0d10v5 0.5 5    6  ph1      p1_pre   vss      vss
    xp1_pass_n nfet_g5v0d10v5 0.5 0.75 1  p1_d1    vdd      p1_match vss
    xp1_pass_p pfet_g5v0d10v5 0.5 6    1  p1_d1    vss      p1_match vdd
    xp1b_pre_p pfet_g5v0d10v5 0.5 5    1  p1b_pre  p1_match vdd      vdd
    xp1b_pre_n nfet_g5v0d10v5 0.5 2.5  1  p1b_pre  p1_match vss      vss
    xp1b_out_p pfet_g5v0d10v5 0.5 5    12 ph1b     p1b_pre  vdd      vdd
    xp1b_out_n nfet_g5v0d10v5 0.5 5    6  ph1b     p1b_pre  vss      vss
    xnor2_pa   pfet_g5v0d10v5 0.5 3    1  nor2_mid clk_n    vdd      vdd
    xnor2_pb   pfet_g5v0d10v5 0.5 3    1  phase2   back1    nor2_mid vdd
    xnor2_na   nfet_g5v0d10v5 0.5 0.75 1  phase2   clk_n    vss      vss
    xnor2_nb   nfet_g5v0d10v5 0.5 0.75 1  phase2   back1    vss      vss
    xd2a_p     pfet_g5v0d10v5 0.5 3    1  p2_d1    phase2   vdd      vdd
    xd2a_n     nfet_g5v0d10v5 0.5 1.5  1  p2_d1    phase2   vss      vss
    xd2b_p     pfet_g5v0d10v5 0.5 4.2  1  back2    p2_d1    vdd      vdd
    xd2b_n     nfet_g5v0d10v5 0.5 2.1  1  back2    p2_d1    vss      vss
    xp2_pre_p  pfet_g5v0d10v5 0.5 4    1  p2_pre   back2    vdd      vdd
    xp2_pre_n  nfet_g5v0d10v5 0.5 2    1  p2_pre   back2    vss      vss
    xp2_out_p  pfet_g5v0d10v5 0.5 12   1  ph2      p2_pre   vdd      vdd
    xp2_out_n  nfet_g5v0d10v5 0.5 6    1  ph2      p2_pre   vss      vss
    xp2_pass_n nfet_g5v0d10v5 0.5 0.5  1  p2_d1    vdd      p2_match vss
    xp2_pass_p pfet_g5v0d10v5 0.5 8    1  p2_d1    vss      p2_match vdd
    xp2b_pre_p pfet_g5v0d10v5 0.5 4    1  p2b_pre  p2_match vdd      vdd
    xp2b_pre_n nfet_g5v0d10v5 0.5 2    1  p2b_pre  p2_match vss      vss
    xp2b_out_p pfet_g5v0d10v5 0.5 12   1  ph2b     p2b_pre  vdd      vdd
    xp2b_out_n nfet_g5v0d10v5 0.5 6    1  ph2b     p2b_pre  vss      vss
}

# Channel, one metal2 track a net, in slots at the pitch of the pump's channel so that ph1, ph1b,
# ph2, ph2b, vss and vdd meet the pump's tracks when the two cells abut. The other nets take the
# free slots at 0.4 um.
set slots {
    p1_d1 2  p2_d1 2  ph1 2  ph1b 2  ph2 0.4  clk_n 0.4  clk_p 0.4  phase1 0.4  ph2b 0.4
    phase2 1  vss 2  back1 0.4  back2 0.4  p1_pre 0.4  p1b_pre 0.4  p2_pre 0.4  p2b_pre 0.4  vdd 1
    p1_match 0.4  p2_match 0.4  nor1_mid 0.4  nor2_mid 0.4  clk 0.4
}
set nets {}
set y 3
foreach {net slot} $slots {
    set width [expr {$net in {ph1 ph1b ph2 ph2b vss vdd} ? $slot : 0.4}]
    set track($net) [list [expr $y + $slot / 2.0] $width]
    set y [expr $y + $slot + 0.5]
    lappend nets $net
}

# a well gap wherever the device type changes
set left 1
set previous ""
foreach {name type l width nf drain gate source body} $transistors {
    if {$previous ne "" && $type ne $previous} {set left [expr $left + 2.5]}
    set left [device $name $type $l $width $nf $left $drain $gate $source $body]
    set previous $type
}
set right [expr $left + 1]

# the clock enters on the left, the phases leave on the right, and the supplies cross the cell
channel $nets {clk 0 ph1 1 ph1b 1 ph2 1 ph2b 1 vdd 0 vss 0} {vdd vss} $right

# Charge pump

load linebuf_pump -silent
snap internal
box 0 0 0 0
array unset span

# transistors: name, type, length, finger width, fingers, drain, gate, source, body
# in groups that share a well or a kind, the gate doubler last so that it sits by its capacitors
set native {
    xfollower     nfet_05v0_nvt  1   100 20 vx      vg      vddx    vss
    xshift        nfet_05v0_nvt  1   80  1  shift   shift   replica vss
    xreplica      nfet_05v0_nvt  1   100 1  replica replica vdd     vss
    xrail         nfet_05v0_nvt  1   10  1  vx      shift   vr      vss
    xprecharge_x  nfet_05v0_nvt  1   10  1  vdd     vdd     vx      vss
    xprecharge_a  nfet_05v0_nvt  1   4   1  vdd     vdd     fly_a   vss
    xprecharge_b  nfet_05v0_nvt  1   4   1  vdd     vdd     fly_b   vss
}
set nmos {
    xmirror_ref   nfet_g5v0d10v5 2   0.5 1  pref    nbias   vss     vss
    xrail_sink    nfet_g5v0d10v5 2   0.5 1  vr      nbias   vss     vss
    xdrain_n1     nfet_g5v0d10v5 0.5 10  2  fly_a   fly_b   vdd     vss
    xdrain_n2     nfet_g5v0d10v5 0.5 10  2  fly_b   fly_a   vdd     vss
}
set pmos_vx {
    xdrain_p1     pfet_g5v0d10v5 0.5 10  4  fly_a   fly_b   vx      vx
    xdrain_p2     pfet_g5v0d10v5 0.5 10  4  fly_b   fly_a   vx      vx
    xmirror_pd    pfet_g5v0d10v5 4   1   1  pref    pref    vx      vx
    xmirror_pc    pfet_g5v0d10v5 4   1   1  shift   pref    vx      vx
}
set gate_native {
    xprecharge_ga nfet_05v0_nvt  1   1   1  vdd     vdd     gfly_a  vss
    xprecharge_gb nfet_05v0_nvt  1   1   1  vdd     vdd     gfly_b  vss
}
set gate_nmos {
    xgate_n1      nfet_g5v0d10v5 0.5 2   1  gfly_a  gfly_b  vr      vss
    xgate_n2      nfet_g5v0d10v5 0.5 2   1  gfly_b  gfly_a  vr      vss
}
set pmos_vg {
    xgate_p1      pfet_g5v0d10v5 0.5 4   1  gfly_a  gfly_b  vg      vg
    xgate_p2      pfet_g5v0d10v5 0.5 4   1  gfly_b  gfly_a  vg      vg
}

# capacitors: name, unit side, units, rows, top plate, bottom plate
set capacitors {
    xgate_fly_a  30    1  1 gfly_a ph2
    xgate_fly_b  30    1  1 gfly_b ph2b
    xdrain_fly_a 30    16 4 fly_a  ph1
    xdrain_fly_b 30    16 4 fly_b  ph1b
    xdrain_out   30    11 4 vx     vss
    xgate_out    30    7  4 vg     vss
    xvddx_cap    30    4  4 vddx   vss
}

# Channel, one metal2 track a net. The switching nets run below vss and the quiet ones above it,
# so that vss shields vddx and vg from the clock and the vx ripple. Each gate doubler flying node
# runs beside its own phase.
set nets {fly_a fly_b ph1 ph1b ph2 gfly_a vr gfly_b ph2b vx vss vddx vg shift replica pref nbias vdd}
set wide {vss 2 vdd 1 ph1 2 ph1b 2 fly_a 2 fly_b 2 vx 1}
set y 3
foreach net $nets {
    set width [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.4}]
    set track($net) [list [expr $y + $width / 2.0] $width]
    set y [expr $y + $width + 0.5]
}

set left 1
foreach group [list $native $nmos $pmos_vx $gate_native $gate_nmos $pmos_vg] {
    foreach {name type l width nf drain gate source body} $group {
        set left [device $name $type $l $width $nf $left $drain $gate $source $body]
    }
    set left [expr $left + 2.5]
}
foreach {name size count rows top_net bottom_net} $capacitors {
    set left [expr [capacitor $name $size $count $rows $left $top_net $bottom_net] + 3]
}

# Every port leaves on the left. Short tracks keep the gate doubler's flying nodes light.
channel $nets {vdd 0 vss 0 ph1 0 ph1b 0 ph2 0 ph2b 0 nbias 0 vx 0 vr 0 vg 0 vddx 0} {} 0

# Written only when run alone. The core sources this script, and Magic emits the generated resistor
# implant (86/20) only at the first GDS write of a session, so an earlier write here would drop it
# from the core's GDS.
if {![info exists assembling]} {
    foreach cell {linebuf_clock linebuf_pump} {
        load $cell -silent
        select top cell
        gds write $out/$cell.gds
    }
    quit -noprompt
}
