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
} -returnCodes error -match glob -result {*kind 'q' is none of c, g, t, gap and align*}

test row-place-5 {a gate narrower than a device fails} -body {
    row::place {{a c VSS VDD} {b g A A 0.10 0.64} {c c Y Y}}
} -returnCodes error -match glob -result {*width '0.10' of A is not a device width*}

test row-place-6 {a cell must start with a contact column} -body {
    row::place {{b g A A 0.42 0.64} {c c Y Y}}
} -returnCodes error -match glob -result {*first column is neither a contact nor a terminal column*}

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

test row-clash-5 {shapes of one net that touch never clash} {
    shapes_gap metal2 0.0 a a
} 0

test row-clash-7 {shapes of one net 0.205 apart leave a notch and 0.21 apart do not} {
    list [shapes_gap metal2 0.205 a a] [shapes_gap metal2 0.21 a a]
} {1 0}

test row-clash-8 {a third shape of the net that fills the gap closes the notch} {
    set row::shapes {{metal2 a 0 0 1 0.2} {metal2 a 1.1 0 2 0.2} {metal2 a 0.9 0 1.2 0.2}}
    set bridged [llength [row::clashes]]
    set row::shapes {{metal2 a 0 0 1 0.2} {metal2 a 1.1 0 2 0.2} {metal2 a 0.9 0 1.2 0.1}}
    list $bridged [llength [row::clashes]]
} {0 1}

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
    row::draw $inverter_columns [dict replace $inverter_routing w {{2 a2 b1}}] {b1 high}
} -returnCodes error -match glob -result {*w is in 2 pieces*}

test row-draw-4 {a drop across another net's segment is a clash} -body {
    row::draw $inverter_columns [dict replace $inverter_routing Y {{5 b3 c1}} w {{6 a2 b4}}] {b1 high}
} -returnCodes error -match glob -result {*metal2: * and *}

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
    m1 {{5 a4 b2}}
    m3 {{6 a2 b4}}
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

test row-link-4 {a pad that drops past the other pad of a split gate clashes with its via} -body {
    row::draw [lreplace $ring_columns 6 6 {a4 g m3 m1 0.20 0.30}] $ring_routing
} -returnCodes error -match glob -result {*metal2: m* and m*}

test row-terminal-1 {a terminal at the end of the row carries a pad on each level} {
    row::draw {{a0 c VSS VDD} {a1 g A A 0.42 0.64} {a2 c Y Y} {t0 t A}} {A {{3 a1 t0}}} {a1 low t0 low}
    lsearch -all -inline -index 1 $row::pins 3
} {{A 3 low}}

test row-terminal-2 {a terminal inside the row fails} -body {
    row::place {{a0 c VSS VDD} {t0 t A} {a2 c Y Y}}
} -returnCodes error -match glob -result {*terminal column t0 is neither the first nor the last column*}

test row-terminal-3 {a terminal may start the row} {
    row::place {{t0 t A} {a0 c VSS VDD} {a1 g A A 0.42 0.64} {a2 c Y Y}}
    lmap column $row::columns {dict get $column x}
} {0.300 0.760 1.220 1.680}

# GRID, BAND AND PIN SITES
test row-align-1 {align moves the next column up to the next site} {
    row::place {{a c VSS VDD} {. align} {b g A A 0.42 0.64} {c c Y Y}}
    lmap column $row::columns {dict get $column x}
} {0.300 0.960 1.420}

test row-align-2 {align on a column already on the grid moves nothing} {
    row::place {{a c VSS VDD} {b g A A 0.42 0.64} {. gap 0.16} {. align} {c c Y Y}}
    lmap column $row::columns {dict get $column x}
} {0.300 0.760 1.440}

test row-align-3 {align takes no value} -body {
    row::place {{a c VSS VDD} {. align 0.1} {b g A A 0.42 0.64} {c c Y Y}}
} -returnCodes error -match glob -result {*align . takes no value*}

set site_columns {
    {a0 c VSS VDD}
    {a1 g A A 0.42 0.64}
    {. align}
    {a2 c Y Y}
    {a3 g B B 0.42 0.64}
    {a4 c VSS VDD}
}
set site_routing {}

test row-site-1 {a strap on the grid takes a site and its landing is clear} {
    row::draw $site_columns $site_routing {} {{Y a2 strap 4}}
    set row::sites
} {{Y 1.440 1.68}}

test row-site-2 {a site off the grid fails} -body {
    row::draw $site_columns $site_routing {} {{A a1 low 3}}
} -returnCodes error -match glob -result {*column a1 at x 0.760 is off the 0.48 um grid*}

test row-site-3 {a site on a track outside 2 to 7 fails} -body {
    row::draw $site_columns $site_routing {} {{Y a2 strap 8}}
} -returnCodes error -match glob -result {*track 8 takes no pin*}

test row-site-4 {a site on a net the column does not carry fails} -body {
    row::draw $site_columns $site_routing {} {{A a2 strap 4}}
} -returnCodes error -match glob -result {*column a2 has no * pin of A*}

test row-site-5 {a site 0.05 um off its column reaches the grid on a widened tab} {
    row::draw {{a0 c VSS VDD} {a1 g A A 0.42 0.64} {. gap 0.27} {a2 c Y Y} {a3 g B B 0.42 0.64} {a4 c VSS VDD}} {} {} {{Y a2 strap 4 -0.05}}
    set row::sites
} {{Y 1.440 1.68}}

test row-site-6 {an offset past 0.05 um fails} -body {
    row::draw {{a0 c VSS VDD} {a1 g A A 0.42 0.64} {. gap 0.28} {a2 c Y Y} {a3 g B B 0.42 0.64} {a4 c VSS VDD}} {} {} {{Y a2 strap 4 -0.06}}
} -returnCodes error -match glob -result {*offset '-0.06' is not a number within 0.05 um*}

test row-landing-1 {Metal2 0.21 from a landing passes and 0.205 fails} {
    set row::sites {{Y 0.96 1.68}}
    set row::shapes {{metal2 Z 1.27 1.5 2.0 1.7}}
    set clear [llength [lsearch -all -glob [row::landing_faults] "landing of *"]]
    set row::shapes {{metal2 Z 1.265 1.5 2.0 1.7}}
    list $clear [llength [lsearch -all -glob [row::landing_faults] "landing of *"]]
} {0 1}

test row-patch-1 {Metal2 above the site leaves the patch room below} {
    set row::sites {{Y 0.96 1.68}}
    set row::shapes {{metal2 Z 0.5 2.40 2.0 2.60}}
    row::landing_faults
} {}

test row-patch-2 {Metal2 within the patch's reach on both sides fails} {
    set row::sites {{Y 0.96 1.68}}
    set row::shapes {{metal2 Z 0.5 2.40 2.0 2.60} {metal2 Z 0.5 0.75 2.0 0.95}}
    row::landing_faults
} {{site of Y at x 0.96 y 1.68 leaves no side for the router's patch}}

test row-patch-3 {the side 0.21 um clear of Metal2 counts, in either order} {
    set row::sites {{Y 0.96 1.68}}
    set row::shapes {{metal2 Z 0.5 0.70 2.0 0.90} {metal2 Z 0.5 2.40 2.0 2.60}}
    set below [llength [row::landing_faults]]
    set row::shapes {{metal2 Z 0.5 2.46 2.0 2.66} {metal2 Z 0.5 0.75 2.0 0.95}}
    list $below [llength [row::landing_faults]]
} {0 0}

test row-patch-4 {a patch that would reach the band leaves only the other side} {
    set row::sites {{Y 0.96 0.84}}
    set row::shapes {{metal2 Z 0.5 1.55 2.0 1.75}}
    row::landing_faults
} {{site of Y at x 0.96 y 0.84 leaves no side for the router's patch}}

test row-landing-2 {the landing's own net counts as well} {
    set row::sites {{Y 0.96 1.68}}
    set row::shapes {{metal2 Y 0.96 1.0 2.0 1.2}}
    llength [row::landing_faults]
} 1

test row-landing-3 {a landing 0.005 um into the band fails and one at its edge passes} {
    set row::shapes {}
    set row::sites [list [list Y 0.96 [expr {0.355 + 0.36}]]]
    set edge [llength [row::landing_faults]]
    set row::sites [list [list Y 0.96 [expr {0.350 + 0.36}]]]
    list $edge [llength [row::landing_faults]]
} {0 1}

test row-band-1 {Metal2 0.005 um into either band fails, at its edge it passes} {
    set result {}
    foreach {y1 y2} {0.355 0.555 0.350 0.555 3.225 3.425 3.225 3.430} {
        set row::shapes [list [list metal2 Y 1.0 $y1 2.0 $y2]]
        lappend result [llength [row::band_faults]]
    }
    set result
} {0 1 0 1}

test row-budget-1 {tracks taken at a site count the landing's reach} {
    set row::sites {{Y 0.96 1.68}}
    set row::shapes {{metal2 A 0 0.355 3 0.555} {metal2 B 1.27 0.765 3 0.965} {metal2 C 1.28 2.805 3 3.005}}
    row::budget
} {3 1}

cleanupTests
