namespace eval stimulus {

    # EDGES
    # PWL points of a pin that starts at 'level' (0 or 1) and turns over at each
    # of 'times', each time being the middle of a straight ramp of 'ramp' seconds.
    # Overlapping ramps add up, as a short pulse does, and the sum is kept
    # between the rails.
    proc pwl {level times ramp low high} {
        if {$ramp <= 0} { error "ramp must be above zero" }
        set times [lsort -real $times]
        set marks [list 0.0]
        foreach time $times {
            lappend marks [expr {$time - $ramp / 2.0}] [expr {$time + $ramp / 2.0}]
        }
        if {[lindex $marks 1] ne "" && [lindex $marks 1] < 0} {
            error "an edge at [format %.4g [lindex $times 0]] s starts before 0"
        }
        set end [expr {[lindex $marks end] + 1e-9}]
        lappend marks $end
        set points {}
        set previous ""
        foreach mark [lsort -real -unique $marks] {
            set share $level
            set sign [expr {$level ? -1 : 1}]
            foreach time $times {
                set part [expr {min(1.0, max(0.0, ($mark - $time) / $ramp + 0.5))}]
                set share [expr {$share + $sign * $part}]
                set sign [expr {-$sign}]
            }
            set share [expr {min(1.0, max(0.0, $share))}]
            set volts [expr {$low + $share * ($high - $low)}]
            lappend points [format %.6g $mark] [format %.6g $volts]
        }
        return $points
    }

    # RACE TIMES
    # Times of the two events of a constraint whose value is the second time less
    # the first, with the earlier of the two at 'start'
    proc race_times {value start} {
        set first [expr {$start + max(0.0, -$value)}]
        return [list $first [expr {$first + $value}]]
    }
}
