package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template slice.tcl]
source [file join $root layout lib leaf.tcl]
source [file join $root layout lib ties.tcl]
source [file join $root layout lib row.tcl]

# Magic is not loaded here, so painting does nothing and only the
# compiler's own geometry and checks run
namespace eval ::magic {
    proc box {args} {}
    proc paint {args} {}
}

# An inverter, then a clocked inverter whose output drives a 0.20 um keeper
set inverter_columns {
    {a0 c VSS VDD}
    {a1 g A A 0.42 0.64}
    {a2 c w w}
    {b0 c VSS VDD}
    {b1 g w w 0.74 1.12}
    {b2 g CKB CK 0.74 1.12}
    {b3 c Y Y}
    {b4 g Z w 0.20 0.30}
    {b5 c VSS VDD}
    {c0 c Z Z}
    {c1 g Y Y 0.42 0.64}
    {c2 c VSS VDD}
}
set inverter_routing {
    w {{5 a2 b4}}
    Y {{2 b3 c1}}
    Z {{3 b4 c0}}
}

proc shapes_gap {layer gap {first a} {second b}} {
    set row::shapes [list \
        [list $layer $first 0 0 1 0.2] \
        [list $layer $second [expr {1 + $gap}] 0 2 0.2]]
    return [llength [row::clashes]]
}

# PLACEMENT
test row-place-1 {contact, gate and series gate pitches} {
    row::place {{a c VSS VDD} {b g A A 0.42 0.64} {c g B B 0.42 0.64} {d c Y Y} {e c VSS VDD}}
    lmap column $row::columns {dict get $column x}
} {0.300 0.760 1.240 1.700 2.210}

test row-place-2 {a gap widens the next step} {
    row::place {{a c VSS VDD} {. gap 0.02} {b g A A 0.42 0.64} {c c Y Y}}
    lmap column $row::columns {dict get $column x}
} {0.300 0.780 1.240}

test row-place-3 {the width is a whole number of sites} {
    row::place {{a c VSS VDD} {b g A A 0.42 0.64} {c c Y Y}}
    row::width
} 1.920

test row-place-4 {an unknown column kind fails} -body {
    row::place {{a c VSS VDD} {b q A A 0.42 0.64} {c c Y Y}}
} -returnCodes error -match glob -result {*kind 'q' is neither c nor g*}

test row-place-5 {a gate narrower than a device fails} -body {
    row::place {{a c VSS VDD} {b g A A 0.10 0.64} {c c Y Y}}
} -returnCodes error -match glob -result {*width '0.10' of A is not a device width*}

test row-place-6 {a cell must start with a contact column} -body {
    row::place {{b g A A 0.42 0.64} {c c Y Y}}
} -returnCodes error -match glob -result {*first column is not a contact column*}

test row-place-7 {a label used twice fails} -body {
    row::place {{a c VSS VDD} {a g A A 0.42 0.64} {c c Y Y}}
} -returnCodes error -match glob -result {*label a is used twice*}

# SPACING CHECK
test row-clash-1 {Metal2 just under its space is a fault} {
    shapes_gap metal2 0.205
} 1

test row-clash-2 {Metal2 at its space is not} {
    shapes_gap metal2 0.21
} 0

test row-clash-3 {the order of the two shapes does not matter} {
    list [shapes_gap metal2 0.205 b a] [shapes_gap metal2 0.21 b a]
} {1 0}

test row-clash-4 {Metal1 just under 0.18 is a fault and at 0.18 is not} {
    list [shapes_gap metal1 0.175] [shapes_gap metal1 0.18]
} {1 0}

test row-clash-5 {shapes of one net never clash} {
    shapes_gap metal2 0.0 a a
} 0

test row-clash-6 {corner to corner counts as a distance} {
    set row::shapes {{metal2 a 0 0 1 1} {metal2 b 1.14 1.14 2 2}}
    set near [llength [row::clashes]]
    set row::shapes {{metal2 a 0 0 1 1} {metal2 b 1.15 1.15 2 2}}
    list $near [llength [row::clashes]]
} {1 0}

# WHOLE CELLS
test row-draw-1 {a small cell draws with no fault} {
    lassign [row::draw $inverter_columns $inverter_routing {b1 high}] labels width
    list [dict size $labels] $width
} {12 6.240}

test row-draw-2 {a net left without a segment is in two pieces} -body {
    row::draw $inverter_columns [dict remove $inverter_routing Z] {b1 high}
} -returnCodes error -match glob -result {*Z is in 2 pieces*}

test row-draw-3 {a pin outside every segment leaves its net in pieces} -body {
    row::draw $inverter_columns [dict replace $inverter_routing w {{1 a2 b1}}] {b1 high}
} -returnCodes error -match glob -result {*w is in 2 pieces*}

test row-draw-4 {a drop across another net's segment is a clash} -body {
    row::draw $inverter_columns [dict replace $inverter_routing Z {{1 b4 c0}}] {b1 high}
} -returnCodes error -match glob -result {*metal2: Y and Z*}

test row-draw-5 {a segment that takes a single pin fails} -body {
    row::draw $inverter_columns [dict replace $inverter_routing Y {{2 b3 c1} {6 b3 b3}}] {b1 high}
} -returnCodes error -match glob -result {*segment 6 b3 b3 takes 1 pin*}

test row-draw-6 {an unknown track fails} -body {
    row::draw $inverter_columns [dict replace $inverter_routing Y {{9 b3 c1}}] {b1 high}
} -returnCodes error -match glob -result {*Y: no track 9*}

test row-draw-7 {a segment that runs backwards fails} -body {
    row::draw $inverter_columns [dict replace $inverter_routing Y {{2 c1 b3}}] {b1 high}
} -returnCodes error -match glob -result {*runs backwards*}

# POLY LINKS
set ring_columns {
    {a0 c VSS VDD}
    {a1 g Y m2 0.20 0.30 {high a3}}
    {. gap 0.02}
    {a2 c m3 m3}
    {a3 c m2 m2}
    {. gap 0.02}
    {a4 g m3 m1 0.20 0.30 {low a2}}
    {a5 c VSS VDD}
    {. gap 0.89}
    {b0 c VSS VDD}
    {b1 g m2 Y 0.20 0.30 {high b3}}
    {. gap 0.02}
    {b2 c m1 m1}
    {b3 c Y Y}
    {. gap 0.02}
    {b4 g m1 m3 0.20 0.30 {low b2}}
    {b5 c VSS VDD}
}
set ring_routing {
    Y {{2 a1 b3}}
    m2 {{3 a3 b1}}
    m1 {{4 a4 b2}}
    m3 {{5 a2 b4}}
}

test row-link-1 {a DICE ring with poly links routes on four tracks} {
    lassign [row::draw $ring_columns $ring_routing] labels width
    set width
} 7.200

test row-link-2 {a link across a gate column fails} -body {
    row::draw [lreplace $inverter_columns 10 10 {c1 g Y Y 0.42 0.64 {low b3}}] $inverter_routing {b1 high}
} -returnCodes error -match glob -result {*link to b3 would cross gate column 7*}

test row-link-3 {a link to a strap of another net fails} -body {
    row::draw [lreplace $ring_columns 1 1 {a1 g Y m2 0.20 0.30 {high a2}}] $ring_routing
} -returnCodes error -match glob -result {*column a2 has no strap of m2*}

test row-link-4 {a pad never drops past the other pad of a split gate} -body {
    row::draw [lreplace $ring_columns 6 6 {a4 g m3 m1 0.20 0.30}] $ring_routing
} -returnCodes error -match glob -result {*m3 is in 2 pieces*}

cleanupTests
