# Output stage of the line buffer, drawn on the kit's device generators

load linebuf_output -silent
units microns
snap internal
drc off

# Helpers

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Everything is drawn 0.125 up and right of the coordinates below, so that the implant round the
# substrate ring stays inside the cell and its corner is at the origin.
proc at {value} {
    return [grid [expr {$value + $::output_margin}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.37
    square metal3 $x $y 0.37
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

# Every generated device is symmetric about its origin, so it is centred on (x, y).
proc place {name device x y args} {
    box values [at $x] [at $y] [at $x] [at $y]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [grid [expr {[at $x] - ($x1 + $x2) / 2.0}]]um [grid [expr {[at $y] - ($y1 + $y2) / 2.0}]]um
    select clear
}

proc span {l nf} {
    expr {$nf * ($l + 0.29) + 0.29}
}

proc strip_x {xc l nf k} {
    expr {$xc - [span $l $nf] / 2.0 + 0.145 + $k * ($l + 0.29)}
}

proc gate_x {xc l nf j} {
    expr {$xc - [span $l $nf] / 2.0 + 0.29 + $l / 2.0 + $j * ($l + 0.29)}
}

# Horizontal metal2 lines are collected by net and height, with their width, and drawn at the end
# out to the net's metal3 trunk.
proc on_line {net y x {width 0.4}} {
    set key [list $net [grid $y]]
    set xs {}
    if {[dict exists $::output_lines $key]} {
        lassign [dict get $::output_lines $key] old xs
        set width [expr {max($old, $width)}]
    }
    lappend xs $x
    dict set ::output_lines $key [list $width $xs]
}

# Source or drain strip (x, from ylo to yhi) to its line {y width}. A line across the strip takes
# vias over its width. A line outside is reached on a metal3 stub, which starts half a micron along
# because Magic can't hold via2 on top of via1.
proc strip {x ylo yhi net line} {
    lassign $line y width
    set half [expr {$width / 2.0}]
    if {$y >= $ylo + 0.3 && $y <= $yhi - 0.3} {
        set y1 [expr {max($y - $half + 0.07, $ylo + 0.2)}]
        set y2 [expr {min($y + $half - 0.07, $yhi - 0.2)}]
        rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.03}] [expr {$x + 0.16}] [expr {$y2 + 0.03}]
        rect metal2 [expr {$x - 0.16}] [expr {$y1 - 0.03}] [expr {$x + 0.16}] [expr {$y2 + 0.03}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    } else {
        set middle [expr {($ylo + $yhi) / 2.0}]
        set start [expr {$middle + ($y > $middle ? 0.5 : -0.5)}]
        via1 $x $middle
        via2 $x $start
        rect metal2 [expr {$x - 0.185}] [expr {min($start, $middle)}] [expr {$x + 0.185}] [expr {max($start, $middle)}]
        rect metal3 [expr {$x - 0.2}] [expr {min($start, $y) - 0.185}] \
            [expr {$x + 0.2}] [expr {max($start, $y) + 0.185}]
        via2 $x $y
    }
    on_line $net $y $x $width
}

# Gate pad (from ypad) up to the line at y
proc gate {x ypad net y} {
    rect metal1 [expr {$x - 0.16}] $ypad [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
    on_line $net $y $x
}

# A generated device of one diffusion centred on (xc, yc), with its strip nets from the left and
# its gate nets. Each net goes to its line in the dict rows (gates to the line of gate_NET). A gate
# net "tie" is a dummy's gate, taken up on metal1 into the tap bar at tie_y.
proc fingers {name device w l xc yc strips gates rows {tie_y 0}} {
    set nf [llength $gates]
    place $name $device $xc $yc w $w l $l nf $nf guard 0
    set ylo [expr {$yc - $w / 2.0}]
    set yhi [expr {$yc + $w / 2.0}]
    set pad [expr {$yhi + ([string match *pfet* $device] ? 0.205 : 0.16)}]
    set k 0
    foreach net $strips {
        strip [strip_x $xc $l $nf $k] $ylo $yhi $net [dict get $rows $net]
        incr k
    }
    set j 0
    foreach net $gates {
        set x [gate_x $xc $l $nf $j]
        if {$net eq "tie"} {
            rect metal1 [expr {$x - 0.16}] $pad [expr {$x + 0.16}] [expr {$tie_y + 0.2}]
        } else {
            gate $x $pad $net [lindex [dict get $rows gate_$net] 0]
        }
        incr j
    }
}

# Strip and gate nets of an output row: units of two fingers that share a drain, between dummies
proc row_nets {units unit_drain source unit_gate} {
    set strips [list $source $source]
    set gates [list tie]
    foreach unit $units {
        lappend strips [dict get $unit_drain $unit] $source
        lappend gates [dict get $unit_gate $unit] [dict get $unit_gate $unit]
    }
    lappend strips $source
    lappend gates tie
    return [list $strips $gates]
}

# A dummy of one finger in its own diffusion, every terminal on the line of net
proc dummy {name device w l xc yc net line} {
    place $name $device $xc $yc w $w l $l nf 1 guard 0
    set reach [expr {$w / 2.0 + 0.435}]
    rect metal1 [expr {[strip_x $xc $l 1 0] - 0.115}] [expr {$yc - $reach}] \
        [expr {[strip_x $xc $l 1 1] + 0.115}] [expr {$yc + $reach}]
    via1 [strip_x $xc $l 1 0] [lindex $line 0]
    on_line $net [lindex $line 0] [strip_x $xc $l 1 0] [lindex $line 1]
}

# Tap bar of width 0.41 with contacts, local interconnect and metal1 along it
proc tapbar {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    set along [expr {($x2 - $x1) > ($y2 - $y1)}]
    set ax [expr {$along ? 0.04 : 0.12}]
    set ay [expr {$along ? 0.12 : 0.04}]
    rect locali [expr {$x1 + $ax}] [expr {$y1 + $ay}] [expr {$x2 - $ax}] [expr {$y2 - $ay}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc tapring {diff contact x1 y1 x2 y2} {
    tapbar $diff $contact $x1 $y1 $x2 [expr {$y1 + 0.41}]
    tapbar $diff $contact $x1 [expr {$y2 - 0.41}] $x2 $y2
    tapbar $diff $contact $x1 $y1 [expr {$x1 + 0.41}] $y2
    tapbar $diff $contact [expr {$x2 - 0.41}] $y1 $x2 $y2
}

# Joins a tap's metal1 to the line of net at height y, at each x
proc tie {net y xs} {
    foreach x $xs {
        via1 $x $y
        on_line $net $y $x
    }
}

# A PMOS in its own well, on a tap ring tied to its body (the first strip's net). Returns the
# ring's right edge.
proc well_device {name w l strips gates rows x1 y1 y2 yc} {
    set nf [llength $gates]
    set xc [expr {$x1 + 0.41 + 1.0 + [span $l $nf] / 2.0}]
    fingers $name sky130_fd_pr__pfet_01v8_lvt $w $l $xc $yc $strips $gates $rows
    set x2 [expr {$xc + [span $l $nf] / 2.0 + 1.0 + 0.41}]
    tapring nsubdiff nsubdiffcont $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    set body [lindex $strips 0]
    tie $body [lindex [dict get $rows $body] 0] [list [expr {$x1 + 0.205}] [expr {$x2 - 0.205}]]
    return $x2
}

# Straight resistor segments of length l in series, the first centred on x, with both ends at
# the top (an even count) and the heads' metal1 tops at top_y. Returns the ends' x.
proc resistor {name l nx x top_y} {
    set head [expr {$l / 2.0 + 1.0775}]
    set y [expr {$top_y - $head - 1.0525}]
    place $name sky130_fd_pr__res_generic_po [expr {$x + 0.605 * ($nx - 1)}] $y w 1 l $l nx $nx guard 0
    for {set i 0} {$i < $nx - 1} {incr i} {
        set yj [expr {$i % 2 == 0 ? $y - $head : $y + $head}]
        rect metal1 [expr {$x + 1.21 * $i - 0.45}] [expr {$yj - 0.3}] \
            [expr {$x + 1.21 * ($i + 1) + 0.45}] [expr {$yj + 0.3}]
    }
    return [list $x [expr {$x + 1.21 * ($nx - 1)}]]
}

# A resistor end taken up on metal1 to a via at y. The via sits above the head, because a via1 over
# the poly contact loses the head's contacts when the GDS is read back.
proc res_end {x top_y y} {
    rect metal1 [expr {$x - 0.16}] [expr {$top_y - 1.0}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
}

# metal1 up to metal4 in steps of half a micron
proc riser {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.185}] $y [expr {$x + 0.185}] [expr {$y + 0.5}]
    via2 $x [expr {$y + 0.5}]
    rect metal3 [expr {$x - 0.2}] [expr {$y + 0.5}] [expr {$x + 0.2}] [expr {$y + 1.0}]
    via3 $x [expr {$y + 1.0}]
}

set output_margin 0.125
set output_lines [dict create]
set output_trunk [dict create]
set output_trunk_width [dict create]
set output_ports {vdd vss nbias iout_p iout_n out}

set nfet sky130_fd_pr__nfet_01v8
set nfetlvt sky130_fd_pr__nfet_01v8_lvt
set nfet5 sky130_fd_pr__nfet_g5v0d10v5
set pfetlvt sky130_fd_pr__pfet_01v8_lvt
set left 2.5

# Output rows
# Two-finger units that share a drain, between dummy fingers. On the PMOS row, one diffusion, the
# class-AB stack's three units (s) stand among the output device's 49 (o) in the same orientation
# and at the same finger width, so the idle current follows the finger ratio of 49 to 3. The stack's
# centroid is a sixth of a unit from the row's centre. The NMOS row is centred on the same x.

set units {
    o o o o o o o o o s o o o o o o o o o o o o o o o s o o o o o o o o o o o o o o o o s o o o o o o o o o
}
set row_nf [expr {2 * [llength $units] + 2}]
set row_x [expr {$left + 0.5 + [span 1 $row_nf] / 2.0}]

# NMOS: the output's two halves of two units either side of the stack's three, each piece between
# dummies. The output fingers are 6.25 wide against the stack's 0.51, so they reach down across
# the out and vss lines, and the stack reaches them on stubs. Gates go to lines above, dummy gates
# into the tap bar.
set n_top 8.055
set n_bar 10.8
set n_rows [dict create out {2.5 2.4} vss {5.0 1.6} stackn {6.4 0.4} gate_iout_p {9.2 0.4} gate_stackn {10.0 0.4}]
set n_out_w 6.25
set n_stack_w 0.51
set n_out_nf 6
set n_stack_nf 8
set n_gap 1.0
set n_span [expr {2 * [span 0.5 $n_out_nf] + [span 0.5 $n_stack_nf] + 2 * $n_gap}]
set x [expr {$row_x - $n_span / 2.0}]
foreach {name kind w nf} [list xoutn_a o $n_out_w $n_out_nf xstackn s $n_stack_w $n_stack_nf xoutn_b o $n_out_w $n_out_nf] {
    set xc [expr {$x + [span 0.5 $nf] / 2.0}]
    lassign [row_nets [lrepeat [expr {($nf - 2) / 2}] $kind] {o out s stackn} vss {o iout_p s stackn}] strips gates
    fingers $name $nfet $w 0.5 $xc [expr {$n_top - $w / 2.0}] $strips $gates $n_rows $n_bar
    set x [expr {$x + [span 0.5 $nf] + $n_gap}]
}

# PMOS: every line but the gates' across the row
set p_y 18.5
set p_bar_low 12.2
set p_bar_high 26.3
set p_rows [dict create vdd {15.3 2.0} out {18.2 2.4} stackp {20.9 0.4} gate_gatep {24.5 0.6} gate_stackp {25.4 0.4}]
lassign [row_nets $units {o out s stackp} vdd {o gatep s stackp}] strips gates
fingers xoutp $pfetlvt 9.39 1 $row_x $p_y $strips $gates $p_rows $p_bar_high
set left_right [expr {$row_x + [span 1 $row_nf] / 2.0 + 1.5}]

# Mirror, cascodes and bias sources
# On the vdd well above the output row, all centred on one height. The mirror's sides are
# interdigitated in two-finger units (ABBA) between dummies. The cascodes' sources differ, so
# they stand in separate diffusions in the same order. The PMOS sources that share the gate pbias
# form one row of two-finger units: the stack's source at both ends, the diode and the NMOS bias
# source between.

set u_y 38.0
set u_bar 51.8
set u_rows [dict create \
    vdd {31.4 1.2} mira {33.2 0.4} mirb {34.0 0.4} classn {35.0 0.4} pcascx {36.2 0.4} \
    pbias {39.8 0.4} nbias18 {40.6 0.4} iout_n {42.0 0.6} gatep {43.6 0.6} pcasc {45.2 0.4} \
    gate_iout_n {49.3 0.4} gate_pcasc {50.1 0.4} gate_pbias {50.9 0.4}]

set x [expr {$left + 0.5}]
set xc [expr {$x + [span 1 10] / 2.0}]
fingers xmirror $pfetlvt 15 1 $xc $u_y {vdd vdd mira vdd mirb vdd mirb vdd mira vdd vdd} \
    [concat tie [lrepeat 8 iout_n] tie] $u_rows $u_bar
set x [expr {$x + [span 1 10] + 1.0}]

foreach {kind nf} {dummy 1 A 4 B 8 A 4 dummy 1} index {0 1 2 3 4} {
    set xc [expr {$x + [span 1 $nf] / 2.0}]
    switch $kind {
        dummy {dummy cascode_dummy$index $pfetlvt 20 1 $xc $u_y vdd [dict get $u_rows vdd]}
        A {fingers xcascode$index $pfetlvt 20 1 $xc $u_y {mira iout_n mira iout_n mira} \
            [lrepeat 4 pcasc] $u_rows}
        B {fingers xcascode$index $pfetlvt 20 1 $xc $u_y {mirb gatep mirb gatep mirb gatep mirb gatep mirb} \
            [lrepeat 8 pcasc] $u_rows}
    }
    set x [expr {$x + [span 1 $nf] + 0.5}]
}
set x [expr {$x + 0.5}]

set xc [expr {$x + [span 2 10] / 2.0}]
fingers xsources $pfetlvt 8 2 $xc $u_y {vdd vdd classn vdd pbias vdd nbias18 vdd classn vdd vdd} \
    [concat tie [lrepeat 8 pbias] tie] $u_rows $u_bar
set x [expr {$x + [span 2 10] + 1.0}]

# cascode bias: the triode device and the replica
set xc [expr {$x + [span 1 1] / 2.0}]
fingers xbiascasr $pfetlvt 6 1 $xc $u_y {vdd pcascx} {pcasc} $u_rows
set x [expr {$x + [span 1 1] + 0.5}]
set xc [expr {$x + [span 1 4] / 2.0}]
fingers xbiascasc $pfetlvt 11 1 $xc $u_y {pcascx pcasc pcascx pcasc pcascx} [lrepeat 4 pcasc] $u_rows

# vdd well and its tap bars
rect nwell [expr {$left - 0.8}] 11.6 [expr {$left_right + 0.3}] 52.7
foreach y [list $p_bar_low $p_bar_high $u_bar] {
    tapbar nsubdiff nsubdiffcont $left $y [expr {$left_right - 0.5}] [expr {$y + 0.41}]
    tie vdd [expr {$y + 0.205}] [list [expr {$left_right - 1.0}]]
}

# Output row substrate bar
tapbar psubdiff psubdiffcont $left $n_bar [expr {$left_right - 0.5}] [expr {$n_bar + 0.41}]
tie vss [expr {$n_bar + 0.205}] [list [expr {$left_right - 1.0}]]

# Translinear and bias NMOS, and two wells of their own
# A band above the vdd well, on its own substrate bar. xfloatp's body is gatep and xstackp2's body
# is stackp, so each stands in its own well inside a tap ring on that net.

set t_y 64.0
set t_bar 53.9
set t_rows [dict create \
    vss {56.3 0.8} nbias18 {57.4 0.4} stackn {58.2 0.4} classn {59.0 0.4} iout_p {59.8 0.4} \
    gatep {60.6 0.4} pbias {61.4 0.4} pcasc {65.6 0.4} classp {66.4 0.4} stackp {67.2 0.4} \
    gate_classp {71.4 0.4} gate_classn {72.2 0.4} gate_nbias18 {73.0 0.4} gate_nbias {73.8 0.4} \
    gate_vss {74.6 0.4}]

# stack sink and low-voltage NMOS diode: sink, diode, sink between dummies
set x [expr {$left + 0.5}]
set xc [expr {$x + [span 2 8] / 2.0}]
fingers xsinks $nfetlvt 4 2 $xc $t_y {vss vss classp vss nbias18 vss classp vss vss} \
    [concat vss [lrepeat 6 nbias18] vss] $t_rows
set x [expr {$x + [span 2 8] + 1.0}]

set xc [expr {$x + [span 2 4] / 2.0}]
fingers xstackn2 $nfetlvt 7.25 2 $xc $t_y {stackn classn stackn classn stackn} [lrepeat 4 classn] $t_rows
set x [expr {$x + [span 2 4] + 1.0}]

set xc [expr {$x + [span 2 2] / 2.0}]
fingers xfloatn $nfetlvt 4 2 $xc $t_y {iout_p gatep iout_p} {classn classn} $t_rows
set x [expr {$x + [span 2 2] + 2.5}]

# 5 V sinks of the PMOS sources' reference and of the cascode bias, on one source
set xc [expr {$x + [span 2 2] / 2.0}]
fingers xbias5 $nfet5 2 2 $xc $t_y {pbias vss pcasc} {nbias nbias} $t_rows
set x [expr {$x + [span 2 2] + 1.5}]

tapbar psubdiff psubdiffcont $left $t_bar $x [expr {$t_bar + 0.41}]
tie vss [expr {$t_bar + 0.205}] [list [expr {$x - 0.5}]]

set ring_y1 [expr {$t_y - 6.45 - 0.435 - 1.41}]
set ring_y2 [expr {[lindex [dict get $t_rows gate_classp] 0] + 1.0}]
set x [well_device xfloatp 12 2 {gatep iout_p gatep iout_p gatep} [lrepeat 4 classp] $t_rows \
    [expr {$x + 2.0}] $ring_y1 $ring_y2 $t_y]
set x [well_device xstackp2 12.9 2 {stackp classp stackp classp stackp classp stackp} [lrepeat 6 classp] \
    $t_rows [expr {$x + 2.6}] $ring_y1 $ring_y2 $t_y]

# Bus of metal3 trunks right of the devices; the top pins need 1.2 um between them

set bus {classn 0.4 stackn 0.4 pbias 0.4 nbias18 0.4 pcasc 0.4 classp 0.4 stackp 0.4 gatep 0.6
    iout_n 0.4 nbias 0.4 iout_p 0.4 vss 3.0 vdd 3.0}
set x [expr {max($left_right, $x + 0.3) + 1.0}]
set previous ""
foreach {net width} $bus {
    set gap [expr {$width > 1 || $previous in {vss vdd} ? 0.6 : 0.4}]
    if {$net in {nbias iout_p} || $previous eq "iout_p"} {set gap 1.3}
    set x [expr {$x + $gap + $width / 2.0}]
    dict set output_trunk $net $x
    dict set output_trunk_width $net $width
    set x [expr {$x + $width / 2.0}]
    set previous $net
}

# Nulling resistors
# Right of the bus, xzerop in two segments and xzeron in six. The gatep and iout_p ends join
# their lines to the bus, and the Miller ends rise to metal4 over the out trunk.

set res_top 56.7
set y_gatep 57.6
set y_iout_p 59.6
set y_riser 57.6
lassign [resistor xzerop 26.15 2 [expr {$x + 2.0}] $res_top] zerop_gatep zerop_miller
lassign [resistor xzeron 37.43 6 [expr {$zerop_miller + 2.21}] $res_top] zeron_iout_p zeron_miller
res_end $zerop_gatep $res_top $y_gatep
on_line gatep $y_gatep $zerop_gatep
res_end $zeron_iout_p $res_top $y_iout_p
on_line iout_p $y_iout_p $zeron_iout_p
foreach xe [list $zerop_miller $zeron_miller] {
    res_end $xe $res_top $y_riser
    riser $xe $y_riser
}

# out: a wide metal3 trunk from the bottom edge, in one sheet with the capacitors' bottom plates
set out_x1 [expr {$zeron_miller + 2.0}]
set out_width 4.5
dict set output_trunk out [expr {$out_x1 + $out_width / 2.0}]
dict set output_trunk_width out $out_width

# Miller capacitors
# Two units each, in a column on the out sheet. The top plates join on metal4 and meet their
# route from the resistor: millern straight across at the riser, millerp above it.

set cap_bottom 3.5
set x [expr {$out_x1 + $out_width + 1.0}]
set cap_top 0
foreach {name size riser_x route} [list \
        xmillern 20.56 $zeron_miller [expr {$y_riser + 1.0}] \
        xmillerp 23.565 $zerop_miller [expr {$y_riser + 3.8}]] {
    set half [expr {$size / 2.0}]
    set xc [expr {$x + $half + 0.93}]
    set plate_x1 [expr {$xc - $half - 0.535}]
    set plate_x2 [expr {$xc + $half - 0.925}]
    foreach i {0 1} {
        set yc [expr {$cap_bottom + $half + 0.2 + $i * ($size + 2.4)}]
        place ${name}_$i sky130_fd_pr__cap_mim_m3_1 $xc $yc w $size l $size
        set above [expr {$i ? $route + 0.4 : $yc + $size + 2.4 - $half + 0.195}]
        rect metal4 $plate_x1 [expr {$yc + $half - 0.195}] $plate_x2 $above
    }
    set cap_top [expr {max($cap_top, $yc + $half + 0.2)}]
    rect metal4 [expr {$riser_x - 0.2}] [expr {$y_riser + 0.8}] [expr {$riser_x + 0.2}] [expr {$route + 0.4}]
    rect metal4 [expr {$riser_x - 0.2}] [expr {$route - 0.4}] $plate_x2 [expr {$route + 0.4}]
    set x [expr {$xc + $half + 0.93 + 1.0}]
}
set cell_right [expr {$x + 1.0}]
rect metal3 $out_x1 $cap_bottom [expr {$x - 1.0}] $cap_top

# Metal2 lines, each out to its trunk

set trunk_ends [dict create]
dict for {key value} $output_lines {
    lassign $key net y
    lassign $value width xs
    set half [expr {$width / 2.0}]
    if {[dict exists $output_trunk $net]} {
        set xt [dict get $output_trunk $net]
        set tw [expr {[dict get $output_trunk_width $net] / 2.0}]
        lappend xs [expr {$xt - $tw + 0.2}] [expr {$xt + $tw - 0.2}]
        rect via2 [expr {$xt - $tw + 0.045}] [expr {$y - $half + 0.045}] \
            [expr {$xt + $tw - 0.045}] [expr {$y + $half - 0.045}]
        dict lappend trunk_ends $net [expr {$y - $half}] [expr {$y + $half}]
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $half}]
}

# Substrate ring, joined to vss where the trunk crosses its top bar

set cell_top [expr {[lindex [dict get $t_rows gate_vss] 0] + 1.61}]
tapring psubdiff psubdiffcont 0 0 $cell_right $cell_top
set xt [dict get $output_trunk vss]
via1 $xt [expr {$cell_top - 0.205}]
via2 $xt [expr {$cell_top - 0.705}]
rect metal2 [expr {$xt - 0.185}] [expr {$cell_top - 0.705}] [expr {$xt + 0.185}] [expr {$cell_top - 0.205}]

# Trunks, and the ports: out at the bottom edge, the others at the top

dict for {net ys} $trunk_ends {
    set xt [dict get $output_trunk $net]
    set half [expr {[dict get $output_trunk_width $net] / 2.0}]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set index [expr {[lsearch $output_ports $net] + 1}]
    if {$net eq "out"} {
        set y1 [expr {-$output_margin}]
        set label_y $y1
    } elseif {$index} {
        set y2 [expr {$cell_top + $output_margin}]
        set label_y [expr {$y2 - 0.4}]
    }
    rect metal3 [expr {$xt - $half}] $y1 [expr {$xt + $half}] $y2
    if {$index} {
        box values [at [expr {$xt - $half}]] [at $label_y] [at [expr {$xt + $half}]] [at [expr {$label_y + 0.4}]]
        label $net c metal3
        port make $index
    }
}

# Output

puts "linebuf_output: [grid [expr {$cell_right + 2 * $output_margin}]] x [grid [expr {$cell_top + 2 * $output_margin}]] um"
if {![info exists assembling]} {
    select top cell
    file mkdir build/layout
    gds write build/layout/linebuf_output.gds
    quit -noprompt
}
