package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {char/bisect.tcl char/stimulus.tcl} { source [file join $root $file] }

# A probe that passes from 'limit' up and counts its calls
proc threshold_probe {limit value} {
    incr ::calls
    return [expr {$value >= $limit}]
}

proc garbled_probe {value} { return yes }

# SEARCH
test bisect-limit {the least passing value lies within the resolution above the limit} {
    set ::calls 0
    set found [bisect::search {threshold_probe 0.3137} 0.0 1.0 1e-3]
    list [expr {$found >= 0.3137 && $found - 0.3137 <= 1e-3}] $::calls
} {1 12}

test bisect-limit-past {a limit just past a step of the search is not rounded down} {
    set found [bisect::search {threshold_probe 0.5001} 0.0 1.0 1e-3]
    expr {$found >= 0.5001 && $found < 0.5001 + 1e-3}
} 1

test bisect-orders {the ends in either order give the same value} {
    list [bisect::search {threshold_probe 0.42} 1.0 0.0 1e-3] [bisect::search {threshold_probe 0.42} 0.0 1.0 1e-3]
} {0.4208984375 0.4208984375}

test bisect-negative-scaled {a negative hold in seconds} {
    set found [bisect::search {threshold_probe -4e-10} -1.6e-9 0.4e-9 1e-12]
    expr {$found >= -4e-10 && $found + 4e-10 <= 1e-12}
} 1

test bisect-never-passes {a run that fails at its passing end} -body {
    bisect::search {threshold_probe 2.0} 0.0 1.0 1e-3
} -returnCodes error -result {never passes: the upper end 1 fails}

test bisect-never-fails {a run that passes at its failing end} -body {
    bisect::search {threshold_probe -1.0} 0.0 1.0 1e-3
} -returnCodes error -result {never fails: the lower end 0 passes}

test bisect-garbled {a probe that returns neither 1 nor 0} -body {
    bisect::search garbled_probe 0.0 1.0 1e-3
} -returnCodes error -result {probe at 1 gave 'yes', not 1 or 0}

test bisect-narrow {an interval no wider than its resolution} -body {
    bisect::search {threshold_probe 0.5} 0.0 1e-3 1e-3
} -returnCodes error -result {search interval is no wider than its resolution}

test bisect-resolution {a resolution of zero} -body {
    bisect::search {threshold_probe 0.5} 0.0 1.0 0
} -returnCodes error -result {search resolution must be above zero}

test bisect-steps {a search held to a count of steps} -body {
    bisect::search {threshold_probe 0.5} 0.0 1.0 1e-9 8
} -returnCodes error -result {search took more than 8 steps}

test bisect-bound {an end that is not a number} -body {
    bisect::search {threshold_probe 0.5} 0.0 one 1e-3
} -returnCodes error -result {search bound 'one' is not a number}

# SETTLING
# Q rises through the band edge at 1.08 V between 2 ns and 3 ns
set times {0 1e-9 2e-9 3e-9 4e-9}
set rising {0.0 0.3 0.9 1.17 1.2}

test bisect-settle {interpolated entry into the band} {
    format %.4g [bisect::settle_time $times $rising 1.2 0.12]
} 2.667e-09

test bisect-settle-inside {a waveform inside the band from its start} {
    bisect::settle_time $times {1.2 1.19 1.18 1.2 1.2} 1.2 0.12
} 0

test bisect-settle-leaves {a waveform that leaves the band and comes back settles at its return} {
    format %.4g [bisect::settle_time $times {1.2 0.9 1.2 1.2 1.2} 1.2 0.12]
} 1.6e-09

test bisect-settle-outside {a waveform that ends outside the band} -body {
    bisect::settle_time $times {0.0 0.3 0.9 1.0 1.07} 1.2 0.12
} -returnCodes error -result {the waveform ends at 1.07 V, outside 0.12 V of 1.2 V}

test bisect-settle-columns {columns of unequal length} -body {
    bisect::settle_time $times {0.0 0.3} 1.2 0.12
} -returnCodes error -result {waveform has no samples or columns of unequal length}

# HOLDING
test bisect-holds-inside {just inside the band from the window on} {
    bisect::holds $times {0.0 0.3 1.081 1.2 1.2} 1.2 0.12 2e-9
} 1

test bisect-holds-past {just past the band at the window's start} {
    bisect::holds $times {0.0 0.3 1.079 1.2 1.2} 1.2 0.12 2e-9
} 0

test bisect-holds-glitch {a glitch after the window fails} {
    bisect::holds $times {1.2 1.2 1.2 1.05 1.2} 1.2 0.12 1e-9
} 0

test bisect-holds-before {a dip before the window does not count} {
    bisect::holds $times {1.2 0.5 1.2 1.2 1.2} 1.2 0.12 2e-9
} 1

test bisect-holds-short {a run that ends before its window} -body {
    bisect::holds $times $rising 1.2 0.12 5e-9
} -returnCodes error -result {the waveform ends at 4e-09 s, before 5e-09 s}

# EDGES
test stimulus-edge {a rising edge centred on its time} {
    stimulus::pwl 0 {1e-9} 1e-10 0 1.2
} {0 0 9.5e-10 0 1.05e-09 1.2 2.05e-09 1.2}

test stimulus-pulse {a pulse wider than its ramps} {
    stimulus::pwl 1 {1e-9 2e-9} 1e-10 0 1.2
} {0 1.2 9.5e-10 1.2 1.05e-09 0 1.95e-09 0 2.05e-09 1.2 3.05e-09 1.2}

test stimulus-runt {a pulse shorter than its ramp reaches only part of the swing} {
    stimulus::pwl 0 {1e-9 1.05e-9} 1e-10 0 1.2
} {0 0 9.5e-10 0 1e-09 0.6 1.05e-09 0.6 1.1e-09 0 2.1e-09 0}

test stimulus-early {an edge that would start before time zero} -body {
    stimulus::pwl 0 {1e-11} 1e-10 0 1.2
} -returnCodes error -result {an edge at 1e-11 s starts before 0}

test stimulus-times {the earlier event waits for a negative value} {
    lmap pair [list [stimulus::race_times 3e-10 1e-10] [stimulus::race_times -3e-10 1e-10]] {
        lmap time $pair {format %.3g $time}
    }
} {{1e-10 4e-10} {4e-10 1e-10}}

cleanupTests
