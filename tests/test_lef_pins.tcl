package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib lef_pins.tcl]

set cases [file join $root tests cases]

# zx_tia_1 as Magic writes it, before the rewrite
set fixture [file join $root tests fixtures magic_zx_tia_1.lef]

proc case {name} {
    set path [file join $::cases lef_pins_$name.lef]
    if {$name eq "zx_tia_1"} { set path $::fixture }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc rewrite {name} {
    return [lef_pins::rewrite [case $name]]
}

# The real cell's text up to and including the first line that matches
proc cut_after {pattern} {
    set lines [split [case zx_tia_1] \n]
    set last [lsearch -regexp $lines $pattern]
    return [join [lrange $lines 0 $last] \n]
}

# Layers of one PIN or of OBS, in the order written
proc layers {text block} {
    set layers {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq $block} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq "LAYER"} {
            lappend layers [lindex $words 1]
        } elseif {$inside && [lindex $words 0] eq "END" && [llength $words] == [llength $block]} {
            break
        }
    }
    return $layers
}

# RECT count of each layer in the whole text
proc rects {text} {
    set counts [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            LAYER { set layer [lindex $words 1] }
            RECT { dict incr counts $layer }
        }
    }
    return $counts
}

# KEPT AND MOVED SHAPES
test lef-pins-poly {GatPoly leaves the pin and OBS, Metal1 stays} {
    expr {[rewrite poly] eq [case poly_out]}
} 1

test lef-pins-jumper {pin Metal2 joins the OBS Metal2 list} {
    expr {[rewrite jumper] eq [case jumper_out]}
} 1

test lef-pins-no-obs {OBS is made for pin metal when the cell has none} {
    expr {[rewrite no_obs] eq [case no_obs_out]}
} 1

test lef-pins-twice {a second pass changes nothing} {
    set once [rewrite zx_tia_1]
    expr {[lef_pins::rewrite $once] eq $once}
} 1

test lef-pins-real {zx_tia_1 keeps Metal1 in its pins and its jumpers in OBS} {
    set text [rewrite zx_tia_1]
    list [layers $text {PIN A}] [layers $text {PIN EN}] [layers $text OBS] \
        [regexp -all {GatPoly} $text]
} {Metal1 Metal1 {Metal1 Metal2} 0}

test lef-pins-real-count {every metal shape is kept} {
    set before [rects [case zx_tia_1]]
    set after [rects [rewrite zx_tia_1]]
    list [expr {[dict get $before Metal1] == [dict get $after Metal1]}] \
        [expr {[dict get $before Metal2] == [dict get $after Metal2]}] \
        [dict exists $after GatPoly]
} {1 1 0}

# REFUSED TEXT
test lef-pins-poly-only {a pin with GatPoly alone is refused} -body {
    rewrite poly_only
} -returnCodes error -result {line 11: a port of pin A of gate_cell has no Metal1 shape}

test lef-pins-metal2-only {a pin with Metal2 alone is refused} -body {
    rewrite metal2_only
} -returnCodes error -result {line 11: a port of pin VDD of jumper_cell has no Metal1 shape}

test lef-pins-polygon {POLYGON is refused} -body {
    rewrite polygon
} -returnCodes error -match glob -result {line 10: 'POLYGON *' in PORT of pin Y is not understood}

test lef-pins-unknown {an unknown pin statement is refused} -body {
    rewrite unknown
} -returnCodes error -result {line 8: 'TAPERRULE wide ;' in PIN Y is not understood}

test lef-pins-via {VIA in OBS is refused} -body {
    rewrite via
} -returnCodes error -result {line 16: 'VIA 2.055 2.900 Via1_VV ;' in OBS of via_cell is not understood}

test lef-pins-cut-layer {a cut layer is refused} -body {
    rewrite cut_layer
} -returnCodes error -result {line 11: layer Via1 is not handled}

test lef-pins-open-pin {an unterminated PIN is refused} -body {
    rewrite open_pin
} -returnCodes error -result {PIN Y of open_cell is not closed}

test lef-pins-open-port {an unterminated PORT is refused} -body {
    lef_pins::rewrite [cut_after {^\s+PORT}]
} -returnCodes error -result {PORT of pin A of zx_tia_1 is not closed}

test lef-pins-open-obs {an unterminated OBS is refused} -body {
    lef_pins::rewrite [cut_after {^\s+OBS}]
} -returnCodes error -result {OBS of zx_tia_1 is not closed}

test lef-pins-open-macro {an unterminated MACRO is refused} -body {
    lef_pins::rewrite [cut_after {^\s+END VSS}]
} -returnCodes error -result {MACRO zx_tia_1 is not closed}

test lef-pins-empty {empty text is refused} -body {
    rewrite empty
} -returnCodes error -result {LEF text is empty}

cleanupTests
