# Input stage of the line buffer, drawn on the kit's device generators

drc off
units microns
snap internal
load linebuf_input_drawn

# Helpers

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Everything is drawn 0.215 up and right of the coordinates below, because the implants and the
# thick-oxide marker round the substrate ring reach that far past it, and the cell's corner
# should be at the origin.
set margin 0.215

proc at {value} {
    return [grid [expr {$value + $::margin}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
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

# Every generated device is symmetric about its origin, so it is centred on (x, y).
proc place {name device x y args} {
    box values [at $x] [at $y] [at $x] [at $y]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [grid [expr {[at $x] - ($x1 + $x2) / 2.0}]]um [grid [expr {[at $y] - ($y1 + $y2) / 2.0}]]um
    select clear
}

proc strip_x {xc l nf k} {
    expr {$xc - ($nf * ($l + 0.29) + 0.29) / 2.0 + 0.145 + $k * ($l + 0.29)}
}

proc gate_x {xc l nf j} {
    expr {$xc - ($nf * ($l + 0.29) + 0.29) / 2.0 + 0.29 + $l / 2.0 + $j * ($l + 0.29)}
}

# Horizontal metal2 lines are collected by net and height, and drawn at the end out to the
# net's metal3 trunk in the bus, unless marked local.
set lines [dict create]
set local_lines {}

proc on_line {net y x} {
    global lines
    dict lappend lines [list $net [grid $y]] $x
}

# Source or drain strip (x, from ylo to yhi) to the line at y, through a metal3 stub when
# the line lies outside the strip. Magic can't hold via2 on top of via1, so the stub
# starts half a micron along.
proc strip {x ylo yhi net y} {
    if {$y >= $ylo + 0.3 && $y <= $yhi - 0.3} {
        via1 $x $y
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
    on_line $net $y $x
}

# Gate contact (top pad from ypad upwards) to the line at y above it
proc gate {x ypad net y} {
    rect metal1 [expr {$x - 0.16}] $ypad [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
    on_line $net $y $x
}

# Shorts every terminal of a dummy of nf fingers and ties it to the line at y
proc dummy {xc yc w l net y {nf 1}} {
    set left [expr {[strip_x $xc $l $nf 0] - 0.115}]
    set right [expr {[strip_x $xc $l $nf $nf] + 0.115}]
    set reach [expr {$w / 2.0 + 0.435}]
    rect metal1 $left [expr {$yc - $reach}] $right [expr {$yc + $reach}]
    via1 [strip_x $xc $l $nf 0] $y
    on_line $net $y [strip_x $xc $l $nf 0]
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

set pfet5 sky130_fd_pr__pfet_g5v0d10v5
set nfet5 sky130_fd_pr__nfet_g5v0d10v5
set pfetlvt sky130_fd_pr__pfet_01v8_lvt

# Input pair and the tail's pair replica
# Two rows, the second the complement of the first, so both sides share one centroid. Each
# row is two halves of five two-finger units either side of a well tap, which keeps every
# finger within the latch-up distance of a tap. A unit shares its drain between its fingers
# and tail strips are shared between units. Each half ends in a two-finger unit, which in the
# first half of the first row is the replica (source tref, drain ptail, gate inp) and elsewhere
# a dummy, so the replica sees the pair's surroundings. Dummies close every piece of diffusion.

set pair_w 50
set pair_l 0.5
set pattern {A B B A B A A B B A}
set half_units [expr {[llength $pattern] / 2}]
set half_nf [expr {2 * $half_units}]
set pitch_l [expr {$pair_l + 0.29}]
set half_width [expr {$half_nf * $pitch_l + 0.29}]
set replica_width [expr {2 * $pitch_l + 0.29}]
set dummy_width [expr {$pair_l + 0.58}]
set half_pieces [list dummy $dummy_width pair $half_width dummy $dummy_width \
    replica $replica_width dummy $dummy_width]
set half_extent -0.5
foreach {kind width} $half_pieces {set half_extent [expr {$half_extent + $width + 0.5}]}
set pair_x [expr {2.91 + 1.2 + $half_extent + 1.205}]
set pair_right [expr {$pair_x + 1.205 + $half_extent}]
set pair_y1 29.6
set pair_y2 [expr {$pair_y1 + $pair_w + 3.5}]

proc side {pattern unit row} {
    set side [lindex $pattern $unit]
    if {$row == 1} {set side [expr {$side eq "A" ? "B" : "A"}]}
    return $side
}

foreach row {0 1} yc [list $pair_y1 $pair_y2] {
    set top [expr {$yc + $pair_w / 2.0}]
    set ylo [expr {$yc - $pair_w / 2.0}]
    set pad [expr {$top + 0.205}]
    set y_vddx [expr {$yc - 3.6}]
    set y_tref [expr {$yc - 2.4}]
    set y_fold_a [expr {$yc - 1.2}]
    set y_tail $yc
    set y_fold_b [expr {$yc + 1.2}]
    set y_ptail [expr {$yc + 2.4}]
    set y_inp [expr {$top + 1.2}]
    set y_inn [expr {$top + 2.0}]

    foreach half {0 1} sign {-1 1} {
        set edge [expr {$pair_x + $sign * 1.205}]
        set index 0
        foreach {kind width} $half_pieces {
            set xc [expr {$edge + $sign * $width / 2.0}]
            set name pair${row}_${half}_$index
            switch $kind {
                dummy {
                    place $name $pfet5 $xc $yc w $pair_w l $pair_l nf 1 guard 0
                    dummy $xc $yc $pair_w $pair_l vddx $y_vddx
                }
                replica {
                    place $name $pfet5 $xc $yc w $pair_w l $pair_l nf 2 guard 0
                    if {$row != 0 || $half != 0} {
                        dummy $xc $yc $pair_w $pair_l vddx $y_vddx 2
                        continue
                    }
                    strip [strip_x $xc $pair_l 2 0] $ylo $top tref $y_tref
                    strip [strip_x $xc $pair_l 2 1] $ylo $top ptail $y_ptail
                    strip [strip_x $xc $pair_l 2 2] $ylo $top tref $y_tref
                    gate [gate_x $xc $pair_l 2 0] $pad inp $y_inp
                    gate [gate_x $xc $pair_l 2 1] $pad inp $y_inp
                }
                pair {
                    place $name $pfet5 $xc $yc w $pair_w l $pair_l nf $half_nf guard 0
                    set first [expr {$half * $half_units}]
                    for {set k 0} {$k <= $half_nf} {incr k} {
                        set x [strip_x $xc $pair_l $half_nf $k]
                        if {$k % 2 == 0} {
                            strip $x $ylo $top tail $y_tail
                        } elseif {[side $pattern [expr {$first + $k / 2}] $row] eq "A"} {
                            strip $x $ylo $top fold_a $y_fold_a
                        } else {
                            strip $x $ylo $top fold_b $y_fold_b
                        }
                    }
                    for {set j 0} {$j < $half_nf} {incr j} {
                        set x [gate_x $xc $pair_l $half_nf $j]
                        if {[side $pattern [expr {$first + $j / 2}] $row] eq "A"} {
                            gate $x $pad inp $y_inp
                        } else {
                            gate $x $pad inn $y_inn
                        }
                    }
                }
            }
            set edge [expr {$edge + $sign * ($width + 0.5)}]
            incr index
        }
    }
}

# Bus of metal3 trunks between the pair and the rest

set bus_nets {inp inn vddx fold_a tail fold_b tref ptail nsink ncasc nrep pref nbias ibias vss vdd iout_p iout_n}
set bus_x0 [expr {$pair_right + 1.2 + 0.41 + 1.0}]
set bus_pitch 0.8
set trunk [dict create]
foreach net $bus_nets {
    dict set trunk $net [expr {$bus_x0 + $bus_pitch * [lsearch $bus_nets $net]}]
}
set right_x0 [expr {$bus_x0 + $bus_pitch * [llength $bus_nets] + 1.0}]

# Tail
# One row of the fingers round the reference finger, dummies at the ends, and a well tap at
# least every three devices for the latch-up distance. Sources on the left. The tail bench counts
# the fingers by their nets (vddx and tail), so every finger is one device.

set tail_w 30
set tail_l 8
set reference_w 30
set reference_l 8
set tail_y 93.0
set tail_row {bar dummy tail tail bar tail reference bar tail tail dummy}

set y_vddx [expr {$tail_y - 3.0}]
set y_tail [expr {$tail_y - 1.0}]
set y_tref [expr {$tail_y + 1.0}]
set y_gate [expr {$tail_y + max($tail_w, $reference_w) / 2.0 + 1.2}]
set x $right_x0
set previous bar
set finger 0
set tail_bars {}
foreach kind $tail_row {
    if {$kind eq "bar"} {
        if {$previous ne "bar"} {set x [expr {$x + 0.5}]}
        lappend tail_bars $x
        set x [expr {$x + 0.41 + 1.0}]
        set previous bar
        continue
    }
    if {$kind eq "reference"} {set w $reference_w; set l $reference_l} else {set w $tail_w; set l $tail_l}
    set xc [expr {$x + ($l + 0.58) / 2.0}]
    set ylo [expr {$tail_y - $w / 2.0}]
    set yhi [expr {$tail_y + $w / 2.0}]
    switch $kind {
        dummy {
            place tail_dummy$finger $pfet5 $xc $tail_y w $w l $l guard 0
            dummy $xc $tail_y $w $l vddx $y_vddx
        }
        tail {
            place xtail$finger $pfet5 $xc $tail_y w $w l $l guard 0
            strip [strip_x $xc $l 1 0] $ylo $yhi vddx $y_vddx
            strip [strip_x $xc $l 1 1] $ylo $yhi tail $y_tail
            gate $xc [expr {$yhi + 0.205}] ptail $y_gate
            incr finger
        }
        reference {
            place xtaildio $pfet5 $xc $tail_y w $w l $l guard 0
            strip [strip_x $xc $l 1 0] $ylo $yhi vddx $y_vddx
            strip [strip_x $xc $l 1 1] $ylo $yhi tref $y_tref
            gate $xc [expr {$yhi + 0.205}] ptail $y_gate
        }
    }
    set tail_right [expr {$x + $l + 0.58}]
    set x [expr {$tail_right + 0.5}]
    set previous $kind
}
set tail_bottom [expr {$tail_y - max($tail_w, $reference_w) / 2.0 - 0.485}]

# Vddx well and its taps: rings round the pair's column and the tail's band, a bar down the
# middle of the pair, and the tail row's bars

set well_left 2.0
set pair_ring_right [expr {$pair_right + 1.2}]
set ring_top [expr {$pair_y2 + $pair_w / 2.0 + 2.2 + 1.0}]
set band_ring_bottom [expr {$tail_bottom - 1.2 - 0.41}]
set band_ring_right [expr {$tail_right + 1.2}]

tapbar mvnsubdiff mvnsubdiffcont 2.5 2.5 2.91 [expr {$ring_top + 0.41}]
tapbar mvnsubdiff mvnsubdiffcont 2.5 2.5 [expr {$pair_ring_right + 0.41}] 2.91
tapbar mvnsubdiff mvnsubdiffcont $pair_ring_right 2.5 [expr {$pair_ring_right + 0.41}] [expr {$ring_top + 0.41}]
tapbar mvnsubdiff mvnsubdiffcont $pair_ring_right $band_ring_bottom [expr {$band_ring_right + 0.41}] [expr {$band_ring_bottom + 0.41}]
tapbar mvnsubdiff mvnsubdiffcont $band_ring_right $band_ring_bottom [expr {$band_ring_right + 0.41}] [expr {$ring_top + 0.41}]
tapbar mvnsubdiff mvnsubdiffcont 2.5 $ring_top [expr {$band_ring_right + 0.41}] [expr {$ring_top + 0.41}]
tapbar mvnsubdiff mvnsubdiffcont [expr {$pair_x - 0.205}] 2.5 [expr {$pair_x + 0.205}] [expr {$ring_top + 0.41}]
foreach x $tail_bars {
    tapbar mvnsubdiff mvnsubdiffcont $x $band_ring_bottom [expr {$x + 0.41}] [expr {$ring_top + 0.41}]
}
rect nwell $well_left $well_left [expr {$pair_ring_right + 0.91}] [expr {$ring_top + 0.91}]
rect nwell $well_left [expr {$band_ring_bottom - 0.5}] [expr {$band_ring_right + 0.91}] [expr {$ring_top + 0.91}]
on_line vddx [expr {$pair_y1 - 3.6}] [expr {$pair_ring_right + 0.205}]
via1 [expr {$pair_ring_right + 0.205}] [expr {$pair_y1 - 3.6}]
on_line vddx [expr {$tail_y - 3.0}] [expr {$band_ring_right + 0.205}]
via1 [expr {$band_ring_right + 0.205}] [expr {$tail_y - 3.0}]

# Folding sinks
# Three rows of three beside a dummy at each end, the diode in the middle, so the A and B
# sinks share the diode's centroid. Substrate tap bars run under and over every row; the
# dummies' metal ties them to vss.

set sink_w 10
set sink_l 8
set sink_rows {{A B A} {B D B} {A B A}}
set sink_y {41.5 54.5 67.5}

foreach pattern_row $sink_rows yc $sink_y r {0 1 2} {
    set ylo [expr {$yc - $sink_w / 2.0}]
    set yhi [expr {$yc + $sink_w / 2.0}]
    set x $right_x0
    set column 0
    foreach kind [concat dummy $pattern_row dummy] {
        set xc [expr {$x + ($sink_l + 0.58) / 2.0}]
        set name sink${r}_$column
        place $name $nfet5 $xc $yc w $sink_w l $sink_l guard 0
        if {$kind eq "dummy"} {
            dummy $xc $yc $sink_w $sink_l vss [expr {$yc - 3.0}]
            rect metal1 [expr {[strip_x $xc $sink_l 1 0] - 0.115}] [expr {$yc - 6.14}] \
                [expr {[strip_x $xc $sink_l 1 1] + 0.115}] [expr {$yc + 7.15}]
        } else {
            strip [strip_x $xc $sink_l 1 0] $ylo $yhi vss [expr {$yc - 3.0}]
            switch $kind {
                A {strip [strip_x $xc $sink_l 1 1] $ylo $yhi fold_a [expr {$yc - 1.0}]}
                B {strip [strip_x $xc $sink_l 1 1] $ylo $yhi fold_b [expr {$yc + 1.0}]}
                D {strip [strip_x $xc $sink_l 1 1] $ylo $yhi nsink [expr {$yc + 3.0}]}
            }
            gate $xc [expr {$yhi + 0.205}] nsink [expr {$yhi + 1.1}]
        }
        set sink_right [expr {$x + $sink_l + 0.58}]
        set x [expr {$sink_right + 0.5}]
        incr column
    }
}
set sink_bar_right [expr {$sink_right + 1.0}]
foreach yc $sink_y {
    tapbar mvpsubdiff mvpsubdiffcont [expr {$right_x0 - 1.0}] [expr {$yc + 6.8}] [expr {$sink_bar_right + 0.41}] [expr {$yc + 7.21}]
}
set yc [lindex $sink_y 0]
tapbar mvpsubdiff mvpsubdiffcont [expr {$right_x0 - 1.0}] [expr {$yc - 6.2}] [expr {$sink_bar_right + 0.41}] [expr {$yc - 5.79}]

# Cascodes
# A and B either side of their bias diode, dummies at the ends, between two substrate tap
# bars. Sources reach the bottom sink row's fold_a and fold_b lines. The gate line joins the
# diode's drain line through a metal3 jumper at the right.

set casc_w 40
set casc_l 2
set cascdio_w 22.5
set casc_y 52.6
set y_iout_p 59.0
set y_iout_n 62.5
set y_ncasc 46.0
set y_nrep 49.0
set y_fold_a [expr {[lindex $sink_y 0] - 1.0}]
set y_fold_b [expr {[lindex $sink_y 0] + 1.0}]
set y_vss [expr {[lindex $sink_y 0] - 3.0}]
set y_casc_gate [expr {$casc_y + $casc_w / 2.0 + 1.1}]

set x [expr {$sink_bar_right + 0.41 + 1.0}]
foreach kind {dummy A D B dummy} index {0 1 2 3 4} {
    set w [expr {$kind eq "D" ? $cascdio_w : $casc_w}]
    set xc [expr {$x + ($casc_l + 0.58) / 2.0}]
    set ylo [expr {$casc_y - $w / 2.0}]
    set yhi [expr {$casc_y + $w / 2.0}]
    set left [strip_x $xc $casc_l 1 0]
    set right [strip_x $xc $casc_l 1 1]
    switch $kind {
        dummy {
            place casc_dummy$index $nfet5 $xc $casc_y w $w l $casc_l guard 0
            dummy $xc $casc_y $w $casc_l vss $y_vss
        }
        A {
            place xcasca $nfet5 $xc $casc_y w $w l $casc_l guard 0
            strip $left $ylo $yhi fold_a $y_fold_a
            strip $right $ylo $yhi iout_p $y_iout_p
        }
        B {
            place xcascb $nfet5 $xc $casc_y w $w l $casc_l guard 0
            strip $left $ylo $yhi fold_b $y_fold_b
            strip $right $ylo $yhi iout_n $y_iout_n
        }
        D {
            place xcascdio $nfet5 $xc $casc_y w $w l $casc_l guard 0
            strip $left $ylo $yhi nrep $y_nrep
            strip $right $ylo $yhi ncasc $y_ncasc
        }
    }
    if {$kind ne "dummy"} {gate $xc [expr {$yhi + 0.205}] ncasc $y_casc_gate}
    set x [expr {$x + $casc_l + 0.58 + 0.5}]
}
set casc_bar_right [expr {$x + 0.5}]
set bar_bottom [expr {min([lindex $sink_y 0] - 6.2, $casc_y - $casc_w / 2.0 - 1.0)}]
set bar_top [expr {max([lindex $sink_y end] + 7.21, $casc_y + $casc_w / 2.0 + 0.5)}]
foreach xb [list $sink_bar_right $casc_bar_right] {
    tapbar mvpsubdiff mvpsubdiffcont $xb $bar_bottom [expr {$xb + 0.41}] $bar_top
}
rect metal1 [expr {$sink_bar_right + 0.06}] [expr {$casc_y - 5.0}] [expr {$sink_bar_right + 1.5}] [expr {$casc_y + 5.0}]
rect metal1 [expr {$casc_bar_right - 1.1}] [expr {$casc_y - 5.0}] [expr {$casc_bar_right + 0.35}] [expr {$casc_y + 5.0}]
set jumper_x [expr {$casc_bar_right + 0.41 + 0.6}]
lappend local_lines [list ncasc [grid $y_casc_gate]]
on_line ncasc $y_casc_gate $jumper_x
on_line ncasc $y_ncasc $jumper_x
via2 $jumper_x $y_casc_gate
via2 $jumper_x $y_ncasc
rect metal3 [expr {$jumper_x - 0.2}] $y_ncasc [expr {$jumper_x + 0.2}] $y_casc_gate

# Tail reference
# Strings of series devices in one diffusion, alternate strings reversed so that they share
# their end strips (ptail, vss, ptail, ...).

set string_w 2
set string_l 2
set strings 4
set stack 4
set tailref_y 30.0

set nf [expr {$strings * $stack}]
set xc [expr {$right_x0 + ($nf * ($string_l + 0.29) + 0.29) / 2.0}]
set ylo [expr {$tailref_y - $string_w / 2.0}]
set yhi [expr {$tailref_y + $string_w / 2.0}]
place xtailref $nfet5 $xc $tailref_y w $string_w l $string_l nf $nf guard 0
for {set k 0} {$k <= $nf} {incr k} {
    set x [strip_x $xc $string_l $nf $k]
    if {$k % (2 * $stack) == 0} {
        strip $x $ylo $yhi ptail [expr {$tailref_y - 3.3}]
    } elseif {$k % $stack == 0} {
        strip $x $ylo $yhi vss [expr {$tailref_y - 2.5}]
    }
}
for {set j 0} {$j < $nf} {incr j} {
    gate [gate_x $xc $string_l $nf $j] [expr {$yhi + 0.205}] nbias [expr {$yhi + 1.1}]
}

# Bias diode, sink and cascode reference, and the bias pin's link

set bias_y 8.0
foreach {name w l drain xc} [list xbias 4 2 nbias [expr {$right_x0 + 1.5}] xfoldref 3.6 4 pref [expr {$right_x0 + 6.5}]] {
    place $name $nfet5 $xc $bias_y w $w l $l guard 0
    set ylo [expr {$bias_y - $w / 2.0}]
    set yhi [expr {$bias_y + $w / 2.0}]
    strip [strip_x $xc $l 1 0] $ylo $yhi vss 5.0
    strip [strip_x $xc $l 1 1] $ylo $yhi $drain [expr {$drain eq "nbias" ? 4.2 : 3.4}]
    gate $xc [expr {$yhi + 0.205}] nbias 11.1
}

set feed_x [expr {$right_x0 + 11.0}]
place xfeed sky130_fd_pr__res_generic_po $feed_x $bias_y w 0.33 l 0.33 lmin 0.33 guard 0
strip $feed_x [expr {$bias_y - 2.295}] [expr {$bias_y - 0.19}] nbias 4.2
via1 $feed_x [expr {$bias_y + 1.24}]
on_line ibias [expr {$bias_y + 1.24}] $feed_x

# Cascode bias resistor
# Eight segments in series; both ends come out at the bottom.

set res_segments 8
set res_x [expr {$right_x0 + 17.5}]
set res_y 14.065
set res_l 11.28
place xcascres sky130_fd_pr__res_high_po_0p35 $res_x $res_y w 0.35 l $res_l nx $res_segments guard 0
set head [expr {$res_l / 2.0 - 0.075 + 1.08}]
set first [expr {$res_x - 0.415 * ($res_segments - 1)}]
for {set i 0} {$i < $res_segments - 1} {incr i} {
    set x1 [expr {$first + 0.83 * $i - 0.125}]
    set x2 [expr {$first + 0.83 * ($i + 1) + 0.125}]
    set y [expr {$i % 2 == 0 ? $res_y + $head : $res_y - $head}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
# The end vias sit below the heads: a via1 over the poly contact loses the head's mcon when
# the GDS is read back.
set edge [expr {$res_y - $head - 1.08}]
foreach x [list $first [expr {$first + 0.83 * ($res_segments - 1)}]] net {nrep vss} y {2.6 5.0} {
    rect metal1 [expr {$x - 0.16}] [expr {$edge - 0.9}] [expr {$x + 0.16}] [expr {$edge + 0.3}]
    strip $x [expr {$edge - 0.9}] [expr {$edge + 0.3}] $net $y
}

# 1.8 V mirror on vdd, in its own well

set lvt_w 16
set lvt_l 4
set lvt_y 14.7
set lvt_well_x [expr {$res_x + 5.5}]
set lvt_first [expr {$lvt_well_x + 0.3 + 0.41 + 1.0}]
set ylo [expr {$lvt_y - $lvt_w / 2.0}]
set yhi [expr {$lvt_y + $lvt_w / 2.0}]
set y_vdd [expr {$lvt_y - 3.0}]
set x $lvt_first
foreach {kind drain} {dummy - xprefdio pref xpsink nsink xpcasc ncasc dummy -} {
    set xc [expr {$x + ($lvt_l + 0.58) / 2.0}]
    if {$kind eq "dummy"} {
        place lvt_dummy[expr {$x > $lvt_first}] $pfetlvt $xc $lvt_y w $lvt_w l $lvt_l guard 0
        dummy $xc $lvt_y $lvt_w $lvt_l vdd $y_vdd
    } else {
        place $kind $pfetlvt $xc $lvt_y w $lvt_w l $lvt_l guard 0
        strip [strip_x $xc $lvt_l 1 0] $ylo $yhi vdd $y_vdd
        set y [dict get {pref 13.7 nsink 15.7 ncasc 17.7} $drain]
        strip [strip_x $xc $lvt_l 1 1] $ylo $yhi $drain [expr {$lvt_y - 14.7 + $y}]
        gate $xc [expr {$yhi + 0.205}] pref [expr {$yhi + 1.1}]
    }
    set lvt_right [expr {$x + $lvt_l + 0.58}]
    set x [expr {$lvt_right + 0.5}]
}
set lvt_ring_x2 [expr {$lvt_right + 1.0 + 0.41}]
set lvt_ring_y1 [expr {$lvt_y - $lvt_w / 2.0 - 0.485 - 1.0 - 0.41}]
set lvt_ring_y2 [expr {$lvt_y + $lvt_w / 2.0 + 1.3 + 1.0 + 0.41}]
tapring nsubdiff nsubdiffcont [expr {$lvt_well_x + 0.3}] $lvt_ring_y1 $lvt_ring_x2 $lvt_ring_y2
rect nwell $lvt_well_x [expr {$lvt_ring_y1 - 0.3}] [expr {$lvt_ring_x2 + 0.3}] [expr {$lvt_ring_y2 + 0.3}]
via1 [expr {$lvt_well_x + 0.505}] $y_vdd
on_line vdd $y_vdd [expr {$lvt_well_x + 0.505}]

# Metal2 lines and their trunks

set trunk_ends [dict create]
dict for {key xs} $lines {
    lassign $key net y
    if {[lsearch $local_lines $key] < 0 && [dict exists $trunk $net]} {
        set xt [dict get $trunk $net]
        lappend xs $xt
        via2 $xt $y
        dict lappend trunk_ends $net $y
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

# Substrate ring and cell boundary

set cell_right [expr {$band_ring_right + 0.41 + 0.5 + 1.5 + 0.41}]
set cell_top [expr {$ring_top + 0.41 + 0.5 + 1.5 + 0.41}]
tapring mvpsubdiff mvpsubdiffcont 0 0 $cell_right $cell_top

# The drawing is flattened into the cell, so that the thick-oxide marker round the devices and the tap
# bars is generated in one level. With the devices as children, the marker of the parent and of the
# devices disagreed in 30 nm slivers along the sink rows' tap bars.
flatten linebuf_input
load linebuf_input -silent

# Ports, each on its trunk's metal3 at the top or the bottom edge of the cell

set top_ports {inp inn vddx}
set bottom_ports {ibias nbias fold_a fold_b iout_p iout_n vss vdd}
foreach net [concat $top_ports $bottom_ports] {
    set xt [dict get $trunk $net]
    set ys [dict get $trunk_ends $net]
    if {$net in $top_ports} {
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {$cell_top + $margin}]
        set label_y1 [expr {$y2 - 0.4}]
    } else {
        set y1 [expr {-$margin}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        set label_y1 $y1
    }
    dict set trunk_ends $net {}
    rect metal3 [expr {$xt - 0.2}] $y1 [expr {$xt + 0.2}] $y2
    box values [at [expr {$xt - 0.2}]] [at $label_y1] [at [expr {$xt + 0.2}]] [at [expr {$label_y1 + 0.4}]]
    label $net c metal3
    port make
}
dict for {net ys} $trunk_ends {
    if {[llength $ys] > 1} {
        set xt [dict get $trunk $net]
        rect metal3 [expr {$xt - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$xt + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# The substrate ring joins vss where its trunk crosses the ring
set xt [dict get $trunk vss]
via1 $xt 0.205
via2 $xt 0.705
rect metal2 [expr {$xt - 0.185}] 0.205 [expr {$xt + 0.185}] 0.705

# The tail bench finds the fingers by this net name
set xt [dict get $trunk tail]
box values [at [expr {$xt - 0.2}]] [at [expr {$pair_y2 - 0.6}]] [at [expr {$xt + 0.2}]] [at [expr {$pair_y2 - 0.2}]]
label tail c metal3

# Output

# Written only when run alone. The core sources this script, and Magic emits the generated resistor
# implant (86/20) only at the first GDS write of a session, so an earlier write here would drop it
# from the core's GDS.
puts "linebuf_input: [grid [expr {$cell_right + 2 * $margin}]] x [grid [expr {$cell_top + 2 * $margin}]] um"
if {![info exists assembling]} {
    select top cell
    file mkdir build/layout
    gds write build/layout/linebuf_input.gds
    quit -noprompt
}
