namespace eval bisect {

    # SEARCH
    # The least value that passes, to within 'resolution', for a probe that
    # passes every value above some limit and fails every value below it. The
    # ends may come in either order; the upper one must pass and the lower one
    # must fail. 'probe' is a command prefix that takes a value and returns 1 or 0.
    proc search {probe first second resolution {most 64}} {
        foreach value [list $first $second $resolution] {
            if {![string is double -strict $value]} { error "search bound '$value' is not a number" }
        }
        if {$resolution <= 0} { error "search resolution must be above zero" }
        set low [expr {min($first, $second)}]
        set high [expr {max($first, $second)}]
        if {$high - $low <= $resolution} { error "search interval is no wider than its resolution" }

        if {![verdict [{*}$probe $high] $high]} {
            error "never passes: the upper end [format %.4g $high] fails"
        }
        if {[verdict [{*}$probe $low] $low]} {
            error "never fails: the lower end [format %.4g $low] passes"
        }
        set steps 0
        while {$high - $low > $resolution} {
            if {[incr steps] > $most} { error "search took more than $most steps" }
            set middle [expr {($low + $high) / 2.0}]
            if {[verdict [{*}$probe $middle] $middle]} {
                set high $middle
            } else {
                set low $middle
            }
        }
        return $high
    }

    proc verdict {result value} {
        if {$result ne "0" && $result ne "1"} {
            error "probe at [format %.4g $value] gave '$result', not 1 or 0"
        }
        return $result
    }

    # CRITERIA
    # Time from which a waveform stays within 'band' of 'level' to its end. A
    # waveform that ends outside the band never settles.
    proc settle_time {times values level band} {
        if {[llength $times] != [llength $values] || [llength $times] < 2} {
            error "waveform has no samples or columns of unequal length"
        }
        if {abs([lindex $values end] - $level) > $band} {
            error "the waveform ends at [format %.3g [lindex $values end]] V, outside [format %.3g $band] V of [format %.3g $level] V"
        }
        set index [expr {[llength $values] - 1}]
        while {$index > 0 && abs([lindex $values [expr {$index - 1}]] - $level) <= $band} {
            incr index -1
        }
        if {$index == 0} { return [lindex $times 0] }

        # Interpolate where the edge enters the band
        set outside [lindex $values [expr {$index - 1}]]
        set inside [lindex $values $index]
        set edge [expr {$outside > $level ? $level + $band : $level - $band}]
        set share [expr {($edge - $outside) / double($inside - $outside)}]
        set before [lindex $times [expr {$index - 1}]]
        return [expr {$before + $share * ([lindex $times $index] - $before)}]
    }

    # Whether a waveform keeps within 'band' of 'level' from time 'from' to its end
    proc holds {times values level band from} {
        if {[llength $times] != [llength $values] || [llength $times] < 2} {
            error "waveform has no samples or columns of unequal length"
        }
        if {[lindex $times end] <= $from} {
            error "the waveform ends at [format %.4g [lindex $times end]] s, before [format %.4g $from] s"
        }
        foreach time $times value $values {
            if {$time >= $from && abs($value - $level) > $band} { return 0 }
        }
        return 1
    }
}
