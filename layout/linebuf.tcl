# Line buffer macro: the core over the output stage and the trim DAC, with its pins and LEF
#
# The core sits at the top right of a strip of supply straps. The output stage and the trim DAC stand
# in one row under it, with a routing channel of metal2 lines between, which their top pins and the
# core's bottom ports reach on metal3. The supplies come in at the bottom edge on two wide metal3
# straps at the left, which feed the core's supply tracks at its left edge and the channel's supply
# lines. The signal pins of the core leave at the left edge on metal2, and the trim bits and the output
# at the bottom edge on metal3.

set here [file dirname [info script]]
set assembling 1
source [file join $here linebuf_core.tcl]

# The core's nets at its own edges, read before the blocks' scripts reuse the names
set core_tracks [dict create]
foreach net {vdd vss clk} {
    dict set core_tracks $net [list [expr {$row_y + [lindex $track($net) 0]}] [lindex $track($net) 1]]
}
set core_vddx_x [stub_x vddx]
set core_over_y $over_y

foreach block {linebuf_output linebuf_trim} {
    source [file join $here $block.tcl]
}

load linebuf -silent
units microns
snap internal
drc off

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Metal2 and metal3 over one rectangle, joined by as many via2 cuts as Magic fits in it
proc via2s {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make [expr {[lsearch $::ports $net] + 1}]
}

proc extent {cell} {
    load $cell -silent
    select top cell
    set values [box values]
    load linebuf -silent
    return $values
}

proc place {cell instance x y} {
    lassign [extent $cell] llx lly
    box values [grid [expr {$x + $llx}]] [grid [expr {$y + $lly}]] \
        [grid [expr {$x + $llx}]] [grid [expr {$y + $lly}]]
    getcell $cell
    identify $instance
}

# A port of a placed cell: its label's rectangle in the macro's coordinates
proc port_box {cell net x y} {
    load $cell -silent
    select top cell
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    load linebuf -silent
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

set ports {vdd vss inp inn out clk ibias trim4 trim3 trim2 trim1 trim0 vddx}

# Floor plan

lassign [extent linebuf_core] - - core_width core_height
lassign [extent linebuf_output] - - output_width output_height
lassign [extent linebuf_trim] - - trim_width trim_height
set straps 30.0
set bottom 3.0
set row_top [expr {$bottom + max($output_height, $trim_height)}]
set channel_nets {ibias nbias iout_p iout_n fold_a fold_b}
set line_pitch 1.2
set supply_width 4.0
set channel_bottom [expr {$row_top + 2.0}]
set channel_top [expr {$channel_bottom + [llength $channel_nets] * $line_pitch + 2 * ($supply_width + 0.8) + 1.0}]
set core_x $straps
set core_y [expr {$channel_top + 2.0}]
set output_x [expr {$straps + 8.0}]
set trim_x [expr {$output_x + $output_width + 12.0}]
set macro_width [expr {max($core_x + $core_width, $trim_x + $trim_width)}]
set macro_height [expr {$core_y + $core_height}]

place linebuf_core xcore $core_x $core_y
place linebuf_output xoutput $output_x $bottom
place linebuf_trim xtrim $trim_x $bottom

# Channel lines: the supplies at the top, one metal2 line a signal under them
set line_y [dict create]
set y [expr {$channel_bottom + 0.6}]
foreach net $channel_nets {
    dict set line_y $net $y
    set y [expr {$y + $line_pitch}]
}
set vss_y [expr {$y + 0.2 + $supply_width / 2.0}]
set vdd_y [expr {$vss_y + $supply_width + 0.8}]
dict set line_y vss $vss_y
dict set line_y vdd $vdd_y

# Supply straps, vss outside, from the bottom edge to the core's supply tracks
set strap_width 10.0
set strap_x [dict create vss 3.0 vdd [expr {3.0 + $strap_width + 4.0}]]
foreach net {vss vdd} {
    set x [dict get $strap_x $net]
    lassign [dict get $core_tracks $net] centre width
    set top [expr {$core_y + $centre + $width / 2.0}]
    pin $net metal3 $x 0 [expr {$x + $strap_width}] 1.0
    rect metal3 $x 0 [expr {$x + $strap_width}] $top
    set track_y [expr {$core_y + $centre}]
    rect metal2 $x [expr {$track_y - $width / 2.0}] [expr {$core_x + 0.5}] [expr {$track_y + $width / 2.0}]
    via2s $x [expr {$track_y - $width / 2.0}] [expr {$x + $strap_width}] [expr {$track_y + $width / 2.0}]
    set y [dict get $line_y $net]
    via2s $x [expr {$y - $supply_width / 2.0}] [expr {$x + $strap_width}] [expr {$y + $supply_width / 2.0}]
}

# Lines span the ports that reach them: a core port drops on metal3 from the core's bottom edge, a block
# pin rises from its cell's top edge.
set line_span [dict create]
proc reach {net x1 x2 from} {
    global line_y line_span
    set y [dict get $line_y $net]
    set half [expr {$net in {vdd vss} ? $::supply_width / 2.0 : 0.2}]
    if {$from > $y} {
        rect metal3 $x1 [expr {$y - $half}] $x2 $from
    } else {
        rect metal3 $x1 $from $x2 [expr {$y + $half}]
    }
    via2s $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    dict lappend line_span $net $x1 $x2
}

foreach net {vdd vss ibias nbias iout_p iout_n fold_a fold_b} {
    lassign [port_box linebuf_core $net $core_x $core_y] x1 - x2 -
    reach $net $x1 $x2 $core_y
}
foreach {cell x nets} [list linebuf_output $output_x {vdd vss nbias iout_p iout_n} \
        linebuf_trim $trim_x {vdd vss nbias fold_a fold_b}] {
    foreach net $nets {
        lassign [port_box $cell $net $x $bottom] x1 - x2 y2
        reach $net $x1 $x2 $y2
    }
}
foreach net {vss vdd} {
    dict lappend line_span $net [dict get $strap_x $net]
}
dict lappend line_span ibias 0
dict for {net xs} $line_span {
    set y [dict get $line_y $net]
    set half [expr {$net in {vdd vss} ? $supply_width / 2.0 : 0.2}]
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - $half}] [tcl::mathfunc::max {*}$xs] [expr {$y + $half}]
}
pin ibias metal2 0 [expr {[dict get $line_y ibias] - 0.2}] 0.4 [expr {[dict get $line_y ibias] + 0.2}]

# Core signal pins on the left edge
foreach net {inp inn} {
    lassign [port_box linebuf_core $net $core_x $core_y] x1 y1 x2 y2
    rect metal2 0 $y1 $x2 $y2
    pin $net metal2 0 $y1 0.4 $y2
}
lassign [dict get $core_tracks clk] centre width
set y [expr {$core_y + $centre}]
rect metal2 0 [expr {$y - $width / 2.0}] [expr {$core_x + 0.4}] [expr {$y + $width / 2.0}]
pin clk metal2 0 [expr {$y - $width / 2.0}] 0.4 [expr {$y + $width / 2.0}]

# vddx leaves the input stage's top on metal2, over the inp and inn lines
set x [expr {$core_x + $core_vddx_x}]
set y [expr {$core_y + $core_over_y + 0.6}]
rect metal3 [expr {$x - 0.2}] [expr {$core_y + $core_over_y}] [expr {$x + 0.2}] [expr {$y + 0.3}]
via2s [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect metal2 0 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
pin vddx metal2 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]

# Block pins on the bottom edge
foreach {cell x nets} [list linebuf_output $output_x {out} linebuf_trim $trim_x {trim4 trim3 trim2 trim1 trim0}] {
    foreach net $nets {
        lassign [port_box $cell $net $x $bottom] x1 y1 x2 -
        rect metal3 $x1 0 $x2 $y1
        pin $net metal3 $x1 0 $x2 [expr {min(1.0, $y1)}]
    }
}

# Output

select top cell
lassign [box values] x1 y1 x2 y2
puts "linebuf: [grid [expr {$x2 - $x1}]] x [grid [expr {$y2 - $y1}]] um"
file mkdir build/layout
gds write build/layout/linebuf.gds
lef write build/layout/linebuf.lef -hide
quit -noprompt
