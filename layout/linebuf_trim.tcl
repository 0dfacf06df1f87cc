# Offset trim DAC of the line buffer, drawn on the kit's device generators

load linebuf_trim -silent
units microns
snap internal
drc off

# Sizes of the PMOS diode fingers (xpd1 to xpd4) and of xpset, whose width is a finger's

set diode_w 31.4
set diode_l 4
set set_w 4.6
set set_l 8
set set_fingers 6

# Helpers

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Everything is drawn 0.215 up and right of the coordinates below, because the implants and the
# thick-oxide marker round the substrate ring reach that far past it, and the cell's corner
# should be at the origin.
set inset 0.215

proc at {value} {
    return [grid [expr {$value + $::inset}]]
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
    square metal4 $x $y 0.36
    square via3 $x $y 0.32
}

# A generated device is centred on its bounding box. With gate contacts on one side only, its
# diffusion sits off that centre, so the device is moved to put the diffusion's centre on (x, y).
set contact_shift [dict create sky130_fd_pr__nfet_g5v0d10v5 0.155 sky130_fd_pr__pfet_g5v0d10v5 0.095]
set instances {}

proc place {name device x y args} {
    set shift 0
    if {[dict exists $::contact_shift $device]} {
        set step [dict get $::contact_shift $device]
        if {[dict exists $args topc] && ![dict get $args topc]} {set shift $step}
        if {[dict exists $args botc] && ![dict get $args botc]} {set shift -$step}
    }
    set y [expr {$y - $shift}]
    box values [at $x] [at $y] [at $x] [at $y]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [grid [expr {[at $x] - ($x1 + $x2) / 2.0}]]um [grid [expr {[at $y] - ($y1 + $y2) / 2.0}]]um
    select clear
    lappend ::instances $name
}

proc strip_x {xc l nf k} {
    expr {$xc - ($nf * ($l + 0.29) + 0.29) / 2.0 + 0.145 + $k * ($l + 0.29)}
}

proc gate_x {xc l nf j} {
    expr {$xc - ($nf * ($l + 0.29) + 0.29) / 2.0 + 0.29 + $l / 2.0 + $j * ($l + 0.29)}
}

# Strip k of a device, from its diffusion edge at y1 to a via at y2
proc riser {xc l nf k y1 y2} {
    set x [strip_x $xc $l $nf $k]
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    via1 $x $y2
    return $x
}

# Metal1 over every terminal of a dummy, from y1 to y2
proc shorted {xc l nf y1 y2} {
    rect metal1 [expr {[strip_x $xc $l $nf 0] - 0.115}] $y1 [expr {[strip_x $xc $l $nf $nf] + 0.115}] $y2
}

# Dummy with its gate contacts joined to the first strip and every strip up to the tap bar at y
proc dummy {xc l nf bottom top y} {
    set x0 [strip_x $xc $l $nf 0]
    rect metal1 [expr {$x0 + 0.165}] [expr {$bottom - 0.39}] [expr {[strip_x $xc $l $nf $nf] - 0.165}] [expr {$bottom - 0.16}]
    rect metal1 [expr {$x0 - 0.115}] [expr {$bottom - 0.39}] [expr {$x0 + 0.2}] $bottom
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $xc $l $nf $k]
        rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $y
    }
}

# Unit rows and the lines of the legs in the top dummy row
proc row_y {row} {
    expr {1.91 + $::row_pitch * $row}
}

proc leg_line {kind} {
    expr {$::top_row_y - 2.5 + 1.25 * $kind}
}

# Horizontal metal2 wires are collected by net and height, and drawn at the end out to the net's
# metal3 trunk, unless marked local.
set wires [dict create]
set local_wires {}
set wide_wires [dict create]
set trunks [dict create]

proc wire {net y x} {
    dict lappend ::wires [list $net [grid $y]] $x
}

proc local {net y} {
    lappend ::local_wires [list $net [grid $y]]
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

set nfet5 sky130_fd_pr__nfet_g5v0d10v5
set pfet5 sky130_fd_pr__pfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_01v8

# Unit array
# Three columns of units in thirteen rows, a dummy row above and below and a short dummy at each
# end of every row. The plan is symmetric about the centre unit (bit 0) under a half turn, so
# every bit and the reference have their centroid there. The units' gate contacts are at the
# bottom, joined along the row, and the reference units join their drains to them. A substrate
# tap bar runs between every two rows, and the sources and dummies climb to it on metal1.
#
# The legs hang on the folding nodes through the switches, so their wiring is kept light: each
# bit has a metal3 trunk in each column it occupies, over the first finger where no capacitor or
# bottom plate lies, and the trunks meet on metal2 lines in the top dummy row. Drawn as metal2
# lines along the rows under a bottom plate sheet, the legs came to 1.3 pF together, which cut the
# follower's phase margin from 73 to 65 degrees in the tt stability run. Drawn as here, they come to
# 0.35 pF and the same run gave 71.5 degrees.

set unit_w 1.25
set unit_l 20
set plan {
    {4 R 4}
    {3 4 3}
    {2 4 R}
    {4 3 4}
    {R 4 2}
    {3 R 4}
    {1 0 1}
    {4 R 3}
    {2 4 R}
    {4 3 4}
    {R 4 2}
    {3 4 3}
    {4 R 4}
}
set rows [expr {[llength $plan] + 2}]
set row_pitch 5.2
set unit_width [expr {4 * ($unit_l + 0.29) + 0.29}]
set end_width [expr {$unit_l + 0.58}]

set array_x0 1.41
set column_x {}
set x [expr {$array_x0 + $end_width + 0.5}]
foreach kind [lindex $plan 0] {
    lappend column_x [expr {$x + $unit_width / 2.0}]
    set x [expr {$x + $unit_width + 0.5}]
}
set end_x [list [expr {$array_x0 + $end_width / 2.0}] [expr {$x + $end_width / 2.0}]]
set array_x1 [expr {$x + $end_width}]
set array_bar [expr {$array_x1 + 1.0}]

# Leg trunks of each column, in the order the bits first appear in it
set leg_trunk [dict create]
set leg_rows [dict create]
foreach xc $column_x column {0 1 2} {
    set index 0
    foreach kinds $plan {
        set kind [lindex $kinds $column]
        if {$kind ne "R" && ![dict exists $leg_trunk "$column $kind"]} {
            dict set leg_trunk "$column $kind" [expr {[strip_x $xc $unit_l 4 0] + 1.2 + 1.6 * $index}]
            incr index
        }
    }
}
set top_row_y [row_y [expr {$rows - 1}]]

set inner_nodes {}
for {set row 0} {$row < $rows} {incr row} {
    set yc [row_y $row]
    set bottom [expr {$yc - $unit_w / 2.0}]
    set top [expr {$yc + $unit_w / 2.0}]
    set pad_y1 [expr {$bottom - 0.39}]
    set pad_y2 [expr {$bottom - 0.16}]
    set bar_y [expr {$yc + 3.29 + 0.1}]

    foreach xc $end_x side {0 1} {
        place end${row}_$side $nfet5 $xc $yc w $unit_w l $unit_l nf 1 guard 0 topc 0
        dummy $xc $unit_l 1 $bottom $top $bar_y
    }
    if {$row == 0 || $row == $rows - 1} {
        foreach xc $column_x column {0 1 2} {
            place edge${row}_$column $nfet5 $xc $yc w $unit_w l $unit_l nf 4 guard 0 topc 0
            dummy $xc $unit_l 4 $bottom $top $bar_y
        }
        continue
    }

    foreach kind [lindex $plan [expr {$row - 1}]] xc $column_x column {0 1 2} {
        place unit${row}_$column $nfet5 $xc $yc w $unit_w l $unit_l nf 4 guard 0 topc 0

        rect metal1 [expr {[strip_x $xc $unit_l 4 0] + 0.165}] $pad_y1 \
            [expr {[strip_x $xc $unit_l 4 4] - 0.165}] $pad_y2
        foreach j {0 3} {
            via1 [gate_x $xc $unit_l 4 $j] [expr {$yc - 0.9}]
            wire ngate [expr {$yc - 0.9}] [gate_x $xc $unit_l 4 $j]
        }

        set x [strip_x $xc $unit_l 4 0]
        if {$kind eq "R"} {
            rect metal1 [expr {$x - 0.115}] $pad_y1 [expr {$x + 0.2}] $bottom
        } else {
            set y [expr {$yc + 2.1}]
            riser $xc $unit_l 4 0 $top $y
            set xt [dict get $leg_trunk "$column $kind"]
            rect metal2 $x [expr {$y - 0.2}] $xt [expr {$y + 0.2}]
            via2 $xt $y
            dict lappend leg_rows "$column $kind" $y
        }

        set x [strip_x $xc $unit_l 4 4]
        rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $bar_y

        # Inner nodes rise to a metal3 island in the bottom plate, and the capacitor's top plate
        # reaches it on metal4. The capacitor keeps 1.34 um from the island (capm.11).
        foreach k {1 2 3} {
            set x [riser $xc $unit_l 4 $k $top [expr {$yc + 1.0}]]
            lappend inner_nodes [list $x $yc]
            set cx [expr {$x + 4.5}]
            set cy [expr {$yc + 0.8}]
            place cap${row}_${column}_$k sky130_fd_pr__cap_mim_m3_1 $cx $cy w 4 l 4
            rect metal4 [expr {$x - 0.2}] [expr {$yc + 1.82}] [expr {$cx - 2.3}] [expr {$yc + 2.18}]
        }
    }
}

dict for {key ys} $leg_rows {
    lassign $key column kind
    set xt [dict get $leg_trunk $key]
    set y [leg_line $kind]
    rect metal3 [expr {$xt - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$xt + 0.2}] [expr {$y + 0.2}]
    via2 $xt $y
    wire leg$kind $y $xt
}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {[row_y $row] + 3.29}]
    tapbar mvpsubdiff mvpsubdiffcont 0 $y [expr {$array_bar + 0.41}] [expr {$y + 0.41}]
}
set array_top [expr {$top_row_y + 3.7}]
tapbar mvpsubdiff mvpsubdiffcont $array_bar 0 [expr {$array_bar + 0.41}] $array_top

# Bottom plates
# One metal3 strip a column under its capacitors, with a hole round each island, and a bar across
# the bottom dummy row that joins the strips and drops to the substrate ring.
set plate_top [expr {[row_y [expr {$rows - 2}]] + 3.1}]
set plate_bar [expr {[row_y 0] - 1.0}]
set plate_x {}
foreach xc $column_x {
    set x1 [expr {[strip_x $xc $unit_l 4 1] - 3.0}]
    set x2 [expr {[strip_x $xc $unit_l 4 3] + 8.0}]
    rect metal3 $x1 $plate_bar $x2 $plate_top
    lappend plate_x $x1 $x2
}
rect metal3 [lindex $plate_x 0] $plate_bar [lindex $plate_x end] [expr {$plate_bar + 3.0}]
foreach node $inner_nodes {
    lassign $node x yc
    box values [at [expr {$x - 0.6}]] [at [expr {$yc + 0.915}]] [at [expr {$x + 0.6}]] [at [expr {$yc + 2.65}]]
    erase metal3
}
foreach node $inner_nodes {
    lassign $node x yc
    rect metal2 [expr {$x - 0.185}] [expr {$yc + 1.0}] [expr {$x + 0.185}] [expr {$yc + 1.5}]
    via2 $x [expr {$yc + 1.5}]
    rect metal3 [expr {$x - 0.2}] [expr {$yc + 1.315}] [expr {$x + 0.2}] [expr {$yc + 2.25}]
    via3 $x [expr {$yc + 2.0}]
}
foreach {x1 x2} $plate_x {
    foreach x [list [expr {$x1 + 1.0}] [expr {$x2 - 1.0}]] {
        via2 $x [expr {$plate_bar + 1.5}]
        rect metal2 [expr {$x - 0.185}] 0.205 [expr {$x + 0.185}] [expr {$plate_bar + 1.5}]
        via1 $x 0.205
    }
}

# Bus of metal3 trunks right of the array

set bus_x0 [expr {$array_bar + 0.41 + 1.2}]
foreach net {ngate leg4 leg3 leg2 leg1 leg0} {
    dict set trunks $net [expr {$bus_x0 + 1.2 * [dict size $trunks]}]
}
set bus_x1 [expr {$bus_x0 + 1.2 * ([dict size $trunks] - 1)}]

# Steering switches and bit drivers
# One column a bit, bit 4 next to the bus. The two switches of a bit share their source (the leg)
# in one two-finger device, with fold_b on the left, fold_a on the right, and the drains rising to
# the fold lines. Under each bit stands its pair of inverters, the PMOS pair over the NMOS pair,
# each pair one two-finger device with the supply in the middle. The switch gates come down to the
# drivers on metal3 jumpers (on and off), and the bit input leaves on metal3 to the bottom edge.

set bit_pitch 5.0
set switch_l 0.5
set driver_w 0.42
set driver_l 0.5
set bit_x [dict create]
set bit_trim [dict create]
set x [expr {$bus_x1 + 2.7}]
foreach bit {4 3 2 1 0} {
    dict set bit_x $bit $x
    set x [expr {$x + $bit_pitch}]
}
set vdd_x [expr {[dict get $bit_x 0] + 3.3}]

# Heights, from the vss line under the drivers
set vss_y [expr {$top_row_y + 3.4}]
set n_bottom [expr {$vss_y + 0.6}]
set n_top [expr {$n_bottom + $driver_w}]
set p_bottom [expr {$n_top + 2.4}]
set p_top [expr {$p_bottom + $driver_w}]
set gate_y [expr {($n_top + $p_bottom) / 2.0}]
set well_bar [expr {$p_top + 2.0}]
set switch_bar [expr {$p_top + 3.6}]
set switch_top [expr {$p_top + 5.0 + (1 << 4)}]
set n_bar [expr {$n_bottom - 3.2}]

foreach bit {4 3 2 1 0} {
    set xs [dict get $bit_x $bit]
    set on_x [expr {$xs + 1.4}]
    set off_x [expr {$xs + 2.2}]
    set trim_x [expr {$xs - 1.4}]
    set jumpers [dict create on $on_x off $off_x]

    # Switches
    set w [expr {1 << $bit}]
    set bottom [expr {$switch_top - $w}]
    place switch$bit $nfet5 $xs [expr {$switch_top - $w / 2.0}] w $w l $switch_l nf 2 guard 0 topc 0
    foreach k {0 1 2} net [list fold_b leg$bit fold_a] y [list 1.6 [expr {2.4 + 0.8 * $bit}] 0.8] {
        wire $net [expr {$switch_top + $y}] [riser $xs $switch_l 2 $k $switch_top [expr {$switch_top + $y}]]
    }
    foreach j {0 1} {
        set x [gate_x $xs $switch_l 2 $j]
        rect metal1 [expr {$x - 0.16}] [expr {$bottom - 0.76}] [expr {$x + 0.16}] [expr {$bottom - 0.16}]
        via1 $x [expr {$bottom - 0.6}]
    }
    set x [gate_x $xs $switch_l 2 0]
    rect metal2 [expr {$x - 0.16}] [expr {$bottom - 1.6}] [expr {$x + 0.16}] [expr {$bottom - 0.6}]
    rect metal2 [expr {$x - 0.16}] [expr {$bottom - 1.6}] $off_x [expr {$bottom - 1.2}]
    via2 $off_x [expr {$bottom - 1.4}]
    rect metal2 [gate_x $xs $switch_l 2 1] [expr {$bottom - 0.8}] $on_x [expr {$bottom - 0.4}]
    via2 $on_x [expr {$bottom - 0.6}]

    # Drivers
    place driver_p$bit $pfet5 $xs [expr {$p_bottom + $driver_w / 2.0}] w $driver_w l $driver_l nf 2 guard 0 topc 0
    place driver_n$bit $nfet5 $xs [expr {$n_bottom + $driver_w / 2.0}] w $driver_w l $driver_l nf 2 guard 0 botc 0
    foreach k {0 2} net {off on} y {0.6 1.4} {
        set x [dict get $jumpers $net]
        wire $net$bit [expr {$p_top + $y}] [riser $xs $driver_l 2 $k $p_top [expr {$p_top + $y}]]
        wire $net$bit [expr {$p_top + $y}] $x
        via2 $x [expr {$p_top + $y}]
    }
    rect metal1 [expr {$xs - 0.115}] $p_top [expr {$xs + 0.115}] [expr {$well_bar + 0.1}]
    foreach k {0 2} net {off on} y {1.4 2.2} {
        set x [dict get $jumpers $net]
        wire $net$bit [expr {$n_bottom - $y}] [riser $xs $driver_l 2 $k $n_bottom [expr {$n_bottom - $y}]]
        wire $net$bit [expr {$n_bottom - $y}] $x
        via2 $x [expr {$n_bottom - $y}]
    }
    wire vss $vss_y [riser $xs $driver_l 2 1 $n_bottom $vss_y]
    rect metal1 [expr {$xs - 0.115}] [expr {$n_bottom - 3.1}] [expr {$xs + 0.115}] $vss_y

    foreach j {0 1} {
        set x [gate_x $xs $driver_l 2 $j]
        rect metal1 [expr {$x - 0.16}] [expr {$n_top + 0.16}] [expr {$x + 0.16}] [expr {$p_bottom - 0.205}]
        via1 $x $gate_y
    }
    rect metal2 $trim_x [expr {$gate_y - 0.2}] [gate_x $xs $driver_l 2 0] [expr {$gate_y + 0.2}]
    via2 $trim_x $gate_y
    rect metal2 [gate_x $xs $driver_l 2 1] [expr {$gate_y - 0.2}] $off_x [expr {$gate_y + 0.2}]
    via2 $off_x $gate_y

    # Jumpers
    rect metal3 [expr {$on_x - 0.2}] [expr {$n_bottom - 2.4}] [expr {$on_x + 0.2}] [expr {$bottom - 0.4}]
    rect metal3 [expr {$off_x - 0.2}] [expr {$n_bottom - 1.6}] [expr {$off_x + 0.2}] [expr {$bottom - 1.2}]
    dict set bit_trim $bit $trim_x
}

set first [expr {[dict get $bit_x 4] - 2.0}]

# Substrate taps between the switch columns, for the latch-up distance of the tall switches
foreach bit {4 3 2 1 0} {
    foreach x [list [expr {[dict get $bit_x $bit] - 2.5}] [expr {[dict get $bit_x $bit] + 2.5}]] {
        tapbar mvpsubdiff mvpsubdiffcont [expr {$x - 0.205}] $switch_bar [expr {$x + 0.205}] $switch_top
    }
}
set well_x1 [expr {[dict get $bit_x 4] - 1.6}]
set well_x2 [expr {[dict get $bit_x 0] + 1.6}]
tapbar mvnsubdiff mvnsubdiffcont [expr {$well_x1 + 0.33}] $well_bar [expr {$well_x2 - 0.33}] [expr {$well_bar + 0.41}]
rect nwell $well_x1 [expr {$p_bottom - 0.6}] $well_x2 [expr {$well_bar + 0.41 + 0.33}]
foreach bit {4 3 2 1 0} {
    set xs [dict get $bit_x $bit]
    via1 $xs [expr {$well_bar + 0.205}]
    wire vdd [expr {$well_bar + 0.205}] $xs
}
foreach x [list [expr {$vdd_x - 0.25}] [expr {$vdd_x + 0.25}]] {
    wire vdd [expr {$well_bar + 0.205}] $x
    via2 $x [expr {$well_bar + 0.205}]
}
local vdd [expr {$well_bar + 0.205}]

# The vss line continues left as a wide strap, over the array's top tap bar, to the vss pin's
# column, which comes down to the bottom plates.
set vss_x [expr {[strip_x [lindex $column_x 1] $unit_l 4 2] + 4.5}]
local vss $vss_y
wire vss $vss_y $first
rect metal2 [expr {$vss_x - 1.5}] [expr {$vss_y - 0.5}] $first [expr {$vss_y + 0.5}]
foreach x [list [expr {$vss_x - 1.0}] $vss_x [expr {$vss_x + 1.0}]] {
    via2 $x $vss_y
}
foreach x [list [expr {$vss_x + 10.0}] [expr {$vss_x + 50.0}] [expr {$vss_x + 90.0}] [expr {$vss_x + 130.0}]] {
    via1 $x [expr {$array_top - 0.205}]
}

# Reference and PMOS mirror, above the array
# The reference is four strings of four series devices in one diffusion, alternate strings reversed
# so that they share their end strips (pref, vss, pref, ...), with a dummy at each end. The mirror
# row is its own 1.8 V well: the diode's four fingers either side of xpset, dummies at the ends.

set band_y [expr {$array_top + 2.5}]

set string_w 2
set string_l 2
set strings 4
set stack 4
set nf [expr {$strings * $stack}]
set string_y $band_y
set string_width [expr {$nf * ($string_l + 0.29) + 0.29}]
set dummy_width [expr {$string_l + 0.58}]

set diode [list $diode_w $diode_l 1]
set mirror_devices [list dummy $diode xpd1 $diode xpd2 $diode xpset [list $set_w $set_l $set_fingers] \
    xpd3 $diode xpd4 $diode dummy $diode]
set mirror_width -0.5
set mirror_h 0
foreach {kind size} $mirror_devices {
    lassign $size w l fingers
    set mirror_width [expr {$mirror_width + $fingers * ($l + 0.29) + 0.29 + 0.5}]
    set mirror_h [expr {max($mirror_h, $w)}]
}
set well_right [expr {$array_x1 - 0.5}]
set well_left [expr {$well_right - $mirror_width - 2 * (0.3 + 0.41 + 1.0)}]
set pref_x [expr {$well_left - 1.5}]
dict set trunks pref $pref_x

set ref_right [expr {$pref_x - 2.5}]
set xc [expr {$ref_right - $dummy_width - 0.5 - $string_width / 2.0}]
set bottom [expr {$string_y - $string_w / 2.0}]
set top [expr {$string_y + $string_w / 2.0}]
set string_bar [expr {$top + 1.5}]
place xmref $nfet5 $xc $string_y w $string_w l $string_l nf $nf guard 0 topc 0
for {set k 0} {$k <= $nf} {incr k} {
    if {$k % (2 * $stack) == 0} {
        wire pref [expr {$top + 0.6}] [riser $xc $string_l $nf $k $top [expr {$top + 0.6}]]
    } elseif {$k % $stack == 0} {
        set x [strip_x $xc $string_l $nf $k]
        rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$string_bar + 0.1}]
    }
}
rect metal1 [expr {[strip_x $xc $string_l $nf 0] + 0.165}] [expr {$bottom - 0.39}] \
    [expr {[strip_x $xc $string_l $nf $nf] - 0.165}] [expr {$bottom - 0.16}]
set nbias_y [expr {$bottom - 0.275}]
set nbias_x [gate_x $xc $string_l $nf [expr {$nf / 2}]]
foreach j [list [expr {$nf / 2 - 1}] [expr {$nf / 2 + 1}]] {
    via1 [gate_x $xc $string_l $nf $j] $nbias_y
    wire nbias $nbias_y [gate_x $xc $string_l $nf $j]
}
local nbias $nbias_y
via2 $nbias_x $nbias_y

set ref_left [expr {$xc - $string_width / 2.0 - 0.5 - $dummy_width}]
foreach x [list [expr {$ref_left + $dummy_width / 2.0}] [expr {$ref_right - $dummy_width / 2.0}]] side {0 1} {
    place string_dummy$side $nfet5 $x $string_y w $string_w l $string_l nf 1 guard 0 topc 0
    shorted $x $string_l 1 [expr {$array_top - 0.35}] [expr {$string_bar + 0.1}]
}
tapbar mvpsubdiff mvpsubdiffcont [expr {$ref_left - 1.0}] $string_bar [expr {$ref_right + 1.0}] [expr {$string_bar + 0.41}]

set mirror_y [expr {$band_y + 0.3 + 0.41 + 1.0 + 0.485 + $mirror_h / 2.0}]
set ring_y1 [expr {$mirror_y - $mirror_h / 2.0 - 0.485 - 1.0 - 0.41}]
set ring_y2 [expr {$mirror_y + $mirror_h / 2.0 + 1.3 + 1.0 + 0.41}]
# The lines cross every device within the shortest one's strips.
set mirror_vdd [expr {$mirror_y - 1.4}]
set mirror_pref [expr {$mirror_y - 0.2}]
set mirror_ngate [expr {$mirror_y + 0.8}]
set mirror_gate [expr {$mirror_y + $mirror_h / 2.0 + 1.1}]
set x [expr {$well_left + 0.3 + 0.41 + 1.0}]
set index 0
foreach {kind size} $mirror_devices {
    lassign $size w l fingers
    set width [expr {$fingers * ($l + 0.29) + 0.29}]
    set xc [expr {$x + $width / 2.0}]
    set ylo [expr {$mirror_y - $w / 2.0}]
    set yhi [expr {$mirror_y + $w / 2.0}]
    if {$kind eq "dummy"} {
        place mirror_dummy$index $pfet $xc $mirror_y w $w l $l guard 0
        shorted $xc $l 1 [expr {$ylo - 0.435}] [expr {$yhi + 0.435}]
        via1 [strip_x $xc $l 1 0] $mirror_vdd
        wire vdd $mirror_vdd [strip_x $xc $l 1 0]
    } else {
        place $kind $pfet $xc $mirror_y w $w l $l nf $fingers guard 0
        set drain [expr {$kind eq "xpset" ? "ngate" : "pref"}]
        set y [expr {$kind eq "xpset" ? $mirror_ngate : $mirror_pref}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set xs [strip_x $xc $l $fingers $k]
            if {$k % 2} {
                via1 $xs $y
                wire $drain $y $xs
            } else {
                via1 $xs $mirror_vdd
                wire vdd $mirror_vdd $xs
            }
        }
        for {set j 0} {$j < $fingers} {incr j} {
            set xg [gate_x $xc $l $fingers $j]
            rect metal1 [expr {$xg - 0.16}] [expr {$yhi + 0.205}] [expr {$xg + 0.16}] [expr {$mirror_gate + 0.16}]
            via1 $xg $mirror_gate
            wire pref $mirror_gate $xg
        }
        if {$kind eq "xpset"} {
            set set_x $xc
            set set_width $width
        }
    }
    set x [expr {$x + $width + 0.5}]
    incr index
}
tapring nsubdiff nsubdiffcont [expr {$well_left + 0.3}] $ring_y1 [expr {$well_right - 0.3}] $ring_y2

# xpset is short and wide, so it gets a well tap of its own under it (latch-up distance).
set y [expr {$mirror_y - $set_w / 2.0 - 1.5}]
tapbar nsubdiff nsubdiffcont [expr {$set_x - $set_width / 2.0 + 0.5}] [expr {$y - 0.205}] \
    [expr {$set_x + $set_width / 2.0 - 0.5}] [expr {$y + 0.205}]
foreach j [list 0 [expr {$set_fingers - 1}]] {
    set x [gate_x $set_x $set_l $set_fingers $j]
    via1 $x $y
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $mirror_vdd
}
rect nwell $well_left [expr {$ring_y1 - 0.3}] $well_right [expr {$ring_y2 + 0.3}]
foreach x [list [expr {$well_left + 0.505}] [expr {$well_right - 0.505}]] {
    via1 $x $mirror_vdd
    wire vdd $mirror_vdd $x
}
local vdd $mirror_vdd
dict set wide_wires [list vdd [grid $mirror_vdd]] 1.0

# Cell boundary

set cell_right [expr {$vdd_x + 0.5 + 1.0 + 0.41}]
set cell_top [expr {max($switch_top + 8.0, $ring_y2 + 0.3 + 2.5 + 0.41)}]
tapring mvpsubdiff mvpsubdiffcont 0 0 $cell_right $cell_top

# Substrate taps under the switches and under the drivers, run into the ring
tapbar mvpsubdiff mvpsubdiffcont $first $switch_bar $cell_right [expr {$switch_bar + 0.41}]
tapbar mvpsubdiff mvpsubdiffcont $first $n_bar $cell_right [expr {$n_bar + 0.41}]

# Metal2 wires and their trunks

set trunk_ends [dict create]
dict for {key xs} $wires {
    lassign $key net y
    if {[lsearch $local_wires $key] < 0 && [dict exists $trunks $net]} {
        set xt [dict get $trunks $net]
        lappend xs $xt
        via2 $xt $y
        dict lappend trunk_ends $net $y
    }
    set half [expr {[dict exists $wide_wires $key] ? [dict get $wide_wires $key] / 2.0 : 0.2}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $half}]
}
dict for {net ys} $trunk_ends {
    set xt [dict get $trunks $net]
    rect metal3 [expr {$xt - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$xt + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    box values [at [expr {$xt - 0.2}]] [at [expr {[tcl::mathfunc::max {*}$ys] - 0.2}]] \
        [at [expr {$xt + 0.2}]] [at [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
    label $net c metal3
}

# Supplies
# vss comes down to the bottom plates, vdd to the mirror's vdd line, and a wide metal2 rail
# under the top edge takes vdd on to the drivers' well.

set pin_top [expr {$cell_top + $inset}]
rect metal3 [expr {$vss_x - 1.5}] [expr {$plate_top - 2.0}] [expr {$vss_x + 1.5}] $pin_top
set vdd_pin_x $set_x
rect metal3 [expr {$vdd_pin_x - 1.5}] [expr {$mirror_vdd - 0.5}] [expr {$vdd_pin_x + 1.5}] $pin_top
foreach dx {-1.0 0 1.0} {
    via2 [expr {$vdd_pin_x + $dx}] $mirror_vdd
}
set rail_y [expr {$cell_top - 1.4}]
rect metal2 [expr {$vdd_pin_x - 1.5}] [expr {$rail_y - 0.5}] [expr {$vdd_x + 0.5}] [expr {$rail_y + 0.5}]
foreach x [list [expr {$vdd_pin_x - 1.0}] $vdd_pin_x [expr {$vdd_pin_x + 1.0}] [expr {$vdd_x - 0.25}] [expr {$vdd_x + 0.25}]] {
    via2 $x $rail_y
}
rect metal3 [expr {$vdd_x - 0.5}] [expr {$well_bar + 0.205 - 0.5}] [expr {$vdd_x + 0.5}] [expr {$rail_y + 0.5}]

# Ports, in the order of the subcircuit's line

set fold_x [dict create fold_a [expr {[dict get $bit_x 3] + 2.5}] fold_b [expr {[dict get $bit_x 1] + 2.5}]]
dict for {net x} $fold_x {
    set y [expr {$switch_top + ($net eq "fold_a" ? 0.8 : 1.6)}]
    wire $net $y $x
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $pin_top
}
rect metal3 [expr {$nbias_x - 0.2}] $nbias_y [expr {$nbias_x + 0.2}] $pin_top
dict for {bit x} $bit_trim {
    rect metal3 [expr {$x - 0.2}] [expr {-$inset}] [expr {$x + 0.2}] $gate_y
}

set ports [list vdd $vdd_pin_x 1.5 vss $vss_x 1.5 nbias $nbias_x 0.2]
foreach bit {4 3 2 1 0} {
    lappend ports trim$bit [dict get $bit_trim $bit] 0.2
}
lappend ports fold_a [dict get $fold_x fold_a] 0.2 fold_b [dict get $fold_x fold_b] 0.2
set index 0
foreach {net x half} $ports {
    if {[string match trim* $net]} {
        set y1 [expr {-$inset}]
    } else {
        set y1 [expr {$pin_top - 0.4}]
    }
    box values [at [expr {$x - $half}]] [at $y1] [at [expr {$x + $half}]] [at [expr {$y1 + 0.4}]]
    label $net c metal3
    port make [incr index]
}

# The generated devices are flattened into the cell, so that the thick-oxide marker round the
# devices and the tap bars is generated in one level. Left as children, they gave 75 problems
# (feedback entries) at the GDS write.
foreach name $instances {
    select cell $name
    flatten -doinplace
}
select clear

# Output

puts "linebuf_trim: [grid [expr {$cell_right + 2 * $inset}]] x [grid [expr {$cell_top + 2 * $inset}]] um"
if {![info exists assembling]} {
    select top cell
    file mkdir build/layout
    gds write build/layout/linebuf_trim.gds
    quit -noprompt
}
