package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template slice.tcl]
source [file join $root layout lib tap.tcl]

# GRID
test tap-1 {coordinates snap to the 5 nm grid} {
    list [layout::snap 0.5700000000000001] [layout::snap 0.4075] [layout::snap -0.07]
} {0.570 0.410 -0.070}

test tap-2 {a garbled coordinate is refused} -body {
    layout::snap 0.3x
} -returnCodes error -result {coordinate '0.3x' is not a number}

# CONTACT ROWS
test tap-3 {a row of exactly one pitch holds two contacts} {
    layout::cut_centres 0.42 0.76 0.34
} {0.420 0.760}

test tap-4 {a row one grid step short of a pitch is refused} -body {
    layout::cut_centres 0.42 0.755 0.34
} -returnCodes error -result {contact row from 0.42 to 0.755 is shorter than one pitch}

test tap-5 {a row of zero length holds one contact} {
    layout::cut_centres 1.25 1.25 0.34
} {1.250}

test tap-6 {the n-tie ring's column spreads evenly} {
    layout::cut_centres 2.15 3.44 0.34
} {2.150 2.580 3.010 3.440}

test tap-7 {uneven rows keep the pitch after snapping} {
    set short {}
    foreach to {1.025 1.03 1.355 1.36 1.695} {
        set centres [layout::cut_centres 0 $to 0.34]
        foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
            if {$b - $a < 0.34 - 1e-9} {
                lappend short "$to: $a $b"
            }
        }
    }
    set short
} {}

test tap-8 {a row that runs backwards is refused} -body {
    layout::cut_centres 1.0 0.5 0.34
} -returnCodes error -result {contact row from 1.0 to 0.5 runs backwards}

test tap-9 {a pitch that is not positive is refused} -body {
    layout::cut_centres 0 1 0
} -returnCodes error -result {contact pitch 0 is not positive}

test tap-10 {a garbled pitch is refused} -body {
    layout::cut_centres 0 1 {}
} -returnCodes error -result {'' is not a number}

cleanupTests
