# Line buffer core: the clock driver, the charge pump and the input stage, placed and wired
#
# The clock driver and the pump share one row of metal2 tracks, so they face each other across a
# channel in which the tracks are bridged. The pump's quiet nets (vx, vr, vg, vddx, nbias) and the
# supplies leave its left edge there and drop on metal3 columns. The input stage sits under the
# clock driver, inside its own substrate ring: its top ports (inp, inn, vddx) meet metal2 lines in the
# gap under the clock driver, and its bottom ports run on to the core's bottom edge.

# Run alone, the script writes the core's GDS. The macro's script sources it with assembling set.
set core_alone [expr {![info exists assembling]}]
set assembling 1
foreach block {linebuf_pump linebuf_input} {
    source [file join [file dirname [info script]] $block.tcl]
}

load linebuf_core -silent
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

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via2 {x y} {
    square metal2 $x $y 0.37
    square metal3 $x $y 0.37
    square via2 $x $y 0.28
}

proc name {net layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    if {$port} {port make $port}
}

# The cell's own bounding box, from its origin
proc extent {cell} {
    load $cell -silent
    select top cell
    set values [box values]
    load linebuf_core -silent
    return $values
}

# Places a cell with its origin at (x, y)
proc place {cell instance x y} {
    lassign [extent $cell] llx lly
    box values [grid [expr {$x + $llx}]] [grid [expr {$y + $lly}]] \
        [grid [expr {$x + $llx}]] [grid [expr {$y + $lly}]]
    getcell $cell
    identify $instance
}

# Floor plan

lassign [extent linebuf_clock] - clock_bottom clock_right clock_top
lassign [extent linebuf_input] - - input_right input_top
set channel 12
set gap 8
set input_x [expr {$clock_right - $input_right}]
set input_y $gap
set row_y [expr {$input_y + $input_top + $gap - $clock_bottom}]
set pump_x [expr {$clock_right + $channel}]

place linebuf_clock xclock 0 $row_y
place linebuf_pump xpump $pump_x $row_y
place linebuf_input xinput $input_x $input_y

proc track_y {net} {
    return [expr {$::row_y + [lindex $::track($net) 0]}]
}

proc track_rect {net x1 x2} {
    lassign $::track($net) centre width
    set y [expr {$::row_y + $centre}]
    rect metal2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# Input stage ports: metal3 stubs at its top and bottom edges
proc stub_x {net} {
    return [expr {$::input_x + [dict get $::trunk $net] + $::margin}]
}

# Channel: the phases and supplies cross it on metal2
foreach net {ph1 ph1b ph2 ph2b vss vdd} {
    track_rect $net [expr {$clock_right - 0.4}] [expr {$pump_x + 0.4}]
}

# Channel columns, one metal3 a net, for the pump's ports that leave it
set column_x [dict create]
set x [expr {$clock_right + 1.5}]
foreach net {vddx vss vdd nbias vx vr vg} {
    dict set column_x $net $x
    set x [expr {$x + 1.2}]
}
foreach net {vddx nbias vx vr vg} {
    track_rect $net [dict get $column_x $net] [expr {$pump_x + 0.4}]
}

# vx, vr and vg stay inside the core. They are labelled for the benches, which hold vx and vg and
# probe all three.
foreach net {vx vr vg} {
    set x [dict get $column_x $net]
    lassign $track($net) centre width
    set y [track_y $net]
    name $net metal2 $x [expr {$y - $width / 2.0}] [expr {$x + 0.4}] [expr {$y + $width / 2.0}]
}

# Supplies, nbias and vddx drop to the input stage
set bottom_y [expr {$input_y / 2.0}]
set over_y [expr {$input_y + $input_top + $gap / 2.0}]
foreach net {vddx vss vdd nbias} line_y [list $over_y [expr {$bottom_y - 1.5}] [expr {$bottom_y - 0.5}] [expr {$bottom_y + 0.5}]] {
    set x [dict get $column_x $net]
    set y [track_y $net]
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] $line_y [expr {$x + 0.2}] $y
    via2 $x $line_y
    set stub [stub_x $net]
    rect metal2 $stub [expr {$line_y - 0.2}] $x [expr {$line_y + 0.2}]
    via2 $stub $line_y
}

# Bottom ports of the input stage run on to the core's edge
set index 0
set ports {vdd vss vddx inp inn clk ibias nbias fold_a fold_b iout_p iout_n}
foreach net {ibias nbias fold_a fold_b iout_p iout_n vss vdd} {
    set x [stub_x $net]
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$input_y + 0.5}]
    name $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4 [expr {[lsearch $ports $net] + 1}]
}

# vddx is brought out at the input stage's top, and inp and inn run to the core's left edge
set x [stub_x vddx]
rect metal3 [expr {$x - 0.2}] [expr {$input_y + $input_top - 0.5}] [expr {$x + 0.2}] [expr {$over_y + 0.6}]
name vddx metal3 [expr {$x - 0.2}] [expr {$over_y + 0.2}] [expr {$x + 0.2}] [expr {$over_y + 0.6}] \
    [expr {[lsearch $ports vddx] + 1}]
foreach net {inp inn} line_y [list [expr {$over_y - 1.5}] [expr {$over_y - 0.5}]] {
    set x [stub_x $net]
    rect metal3 [expr {$x - 0.2}] [expr {$input_y + $input_top - 0.5}] [expr {$x + 0.2}] $line_y
    via2 $x $line_y
    rect metal2 0 [expr {$line_y - 0.2}] $x [expr {$line_y + 0.2}]
    name $net metal2 0 [expr {$line_y - 0.2}] 0.4 [expr {$line_y + 0.2}] [expr {[lsearch $ports $net] + 1}]
}

# The clock input on the clock driver's left edge
lassign $track(clk) centre width
set y [expr {$row_y + $centre}]
name clk metal2 0 [expr {$y - $width / 2.0}] 0.4 [expr {$y + $width / 2.0}] [expr {[lsearch $ports clk] + 1}]

# Output

select top cell
lassign [box values] x1 y1 x2 y2
puts "linebuf_core: [grid [expr {$x2 - $x1}]] x [grid [expr {$y2 - $y1}]] um"
if {$core_alone} {
    file mkdir build/layout
    gds write build/layout/linebuf_core.gds
    quit -noprompt
}
