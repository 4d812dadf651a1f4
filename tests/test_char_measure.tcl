package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sim/results.tcl char/measure.tcl} { source [file join $root $file] }

set cases [file join $root tests cases]
set vdd 1.2

# Columns: time, input, then an output just past and just short of 20 %, 50 % and 80 %
proc threshold_case {edge} {
    return [results::read_columns [file join $::cases char_threshold_$edge.txt] 8]
}

proc crosses {edge share column} {
    set data [threshold_case $edge]
    set level [expr {$share * $::vdd}]
    return [measure::crossing [lindex $data 0] [lindex $data $column] $level $edge]
}

# THRESHOLD CROSSINGS
set index 0
foreach share [list $measure::slew_low $measure::delay_share $measure::slew_high] {
    set past [expr {2 + 2 * $index}]
    set short [expr {3 + 2 * $index}]
    foreach edge {rise fall} {
        test measure-$edge-$share-past "an edge just past [expr {round(100 * $share)}] % going $edge is found" {
            expr {[crosses $edge $share $past] > 0}
        } 1
        test measure-$edge-$share-short "an edge just short of [expr {round(100 * $share)}] % going $edge is an error" -body {
            crosses $edge $share $short
        } -returnCodes error -match glob -result {the waveform never passes*}
    }
    incr index
}

test measure-thresholds {the thresholds are 20, 50 and 80 %} {
    list $measure::slew_low $measure::delay_share $measure::slew_high
} {0.2 0.5 0.8}

# DELAY AND SLEW ON A STRAIGHT EDGE
set times {0 1 2 3 4 5 6 7 8 9 10}
set input {0 0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}
set falling {1.2 1.2 1.2 1.2 1.2 0.9 0.6 0.3 0 0 0}

test measure-delay {50 % to 50 %, interpolated} {
    measure::delay $times $input rise $falling fall $vdd
} 4.5

test measure-slew {80 % to 20 % of a falling edge} {
    format %.3f [measure::slew $times $falling fall $vdd]
} 2.400

test measure-integral {trapezoids, clipped to the window} {
    measure::integral {0 1 2} {0 2 2} 0.5 2
} 2.75

test measure-settled {an output that stops short of its rail fails} -body {
    measure::settled {0 0.6 1.0} 1.2 $vdd "z"
} -returnCodes error -match glob -result {z ends at 1 V*}

# PICKS
test measure-greatest-first {greatest, larger value first} { measure::greatest {3.5 2.0} } 3.5
test measure-greatest-last {greatest, larger value last} { measure::greatest {2.0 3.5} } 3.5
test measure-greatest-empty {nothing to pick from} -body {
    measure::greatest {}
} -returnCodes error -result {no values to pick from}

cleanupTests
