set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template slice.tcl]
foreach file [lsort [glob [file join $root layout lib *.tcl]]] {
    source $file
}

set width [expr {5 * $slice::pitch}]
set height $slice::height
set track $slice::input_track_x
set line_y [slice::track_y [slice::track_of metal3 output_line]]

leaf::start zx_xpt_1
leaf::rails $width
leaf::wells $width

# COLUMNS
# Z on the Metal2 track at 0.48, the switch gates beside it, the inverting
# gates next to the rail contacts under the input track. The wide diffusion
# between the gates leaves room for the EN and EN_B pins over the devices.
set drain_x 0.48
set switch_x 0.735
set invert_x 1.60
set source_x 1.855
set left 0.33
set right 2.005

# DEVICES
# The 0.26 um gap to each tie keeps the gates 0.30 um from the tie (pSD.i, pSD.j)
set nmos {0.50 1.24}
set pmos {2.18 3.30}
leaf::paint ndiff $left [lindex $nmos 0] $right [lindex $nmos 1]
leaf::paint pdiff $left [lindex $pmos 0] $right [lindex $pmos 1]

set poly_bottom [expr {[lindex $nmos 0] - 0.18}]
set poly_top [expr {[lindex $pmos 1] + 0.18}]
leaf::gate $invert_x $poly_bottom $poly_top
leaf::gate $switch_x $poly_bottom 1.61
leaf::gate $switch_x 1.81 $poly_top

# SOURCE AND DRAIN CONTACTS
foreach {type range} [list ndc $nmos pdc $pmos] {
    lassign $range bottom top
    foreach x [list $drain_x $source_x] {
        leaf::contacts $type $x [expr {$bottom + 0.07}] [expr {$top - 0.07}]
    }
}

# GATE CONTACTS
# EN below EN_B, both on pads to the right of the switch gates
leaf::paint poly $switch_x 1.31 1.11 1.61
leaf::paint pc 0.88 1.38 1.04 1.54
leaf::paint poly $switch_x 1.81 1.11 2.11
leaf::paint pc 0.88 1.88 1.04 2.04
leaf::paint poly $invert_x 1.53 2.03 1.83
leaf::paint pc 1.80 1.60 1.96 1.76

# METAL1
# Rail straps
leaf::paint metal1 [expr {$source_x - 0.08}] 0 [expr {$source_x + 0.08}] [expr {[lindex $nmos 1] - 0.07}]
leaf::paint metal1 [expr {$source_x - 0.08}] [expr {[lindex $pmos 0] + 0.07}] [expr {$source_x + 0.08}] $height

# Output, widened where the via stack to the output line lands
leaf::paint metal1 [expr {$drain_x - 0.08}] [expr {[lindex $nmos 0] + 0.07}] \
    [expr {$drain_x + 0.08}] [expr {[lindex $pmos 1] - 0.07}]
set output [list [expr {$drain_x - 0.145}] [expr {$line_y - 0.145}] \
    [expr {$drain_x + 0.145}] [expr {$line_y + 0.145}]]
leaf::paint metal1 {*}$output

# Enables over the devices, each covering the Metal2 tracks at 0.96 and 1.44
set enable {0.815 0.695 1.585 1.59}
set enable_bar {0.815 1.83 1.585 3.09}
leaf::paint metal1 {*}$enable
leaf::paint metal1 {*}$enable_bar

# Input pad under the reserved track, tall enough for the Metal1 minimum area
set input [list [expr {$track - 0.145}] 1.515 [expr {$track + 0.145}] 1.845]
leaf::paint metal1 {*}$input

# PORTS
set half [expr {$slice::rail_width / 2.0}]
leaf::port A 1 input signal metal1 {*}$input
leaf::port EN 2 input signal metal1 {*}$enable
leaf::port EN_B 3 input signal metal1 {*}$enable_bar
leaf::port Z 4 output signal metal1 {*}$output
leaf::port VDD 5 inout power metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
leaf::port VSS 6 inout ground metal1 0 -$half $width $half

leaf::properties $width
leaf::finish
quit -noprompt
