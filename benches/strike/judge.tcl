namespace eval judge {

    # WAVEFORMS
    # A wrdata file of 'names' (time first) as a dict of name to values, with
    # the time column under 'time'. Any gap, text or disorder fails.
    proc waveform {path names} {
        set columns [results::read_columns $path [expr {[llength $names] + 1}]]
        set times [lindex $columns 0]
        set previous -inf
        foreach time $times {
            if {$time < $previous} { error "$path: time runs backwards at $time" }
            set previous $time
        }
        foreach column $columns {
            foreach value $column {
                if {!($value > -1e30 && $value < 1e30)} { error "$path: a sample of $value" }
            }
        }
        set wave [dict create time $times]
        foreach name $names column [lrange $columns 1 end] {
            dict set wave $name $column
        }
        return $wave
    }

    proc value_at {wave name time} {
        set times [dict get $wave time]
        set values [dict get $wave $name]
        set last [expr {[llength $times] - 1}]
        set slack 1e-15
        if {$time < [lindex $times 0] - $slack || $time > [lindex $times end] + $slack} {
            error "$name has no value at [format %.4g $time] s: the run covers\
                [format %.4g [lindex $times 0]] to [format %.4g [lindex $times end]] s"
        }
        for {set index 1} {$index <= $last} {incr index} {
            if {[lindex $times $index] >= $time} break
        }
        if {$index > $last} { return [lindex $values end] }
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$t1 == $t0} { return $v1 }
        return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }

    # Time that a node spends on the far side of VDD/2 from its expected level
    # after 'from', with crossings placed by straight lines between samples
    proc wrong_time {wave name expected half from} {
        set times [dict get $wave time]
        set values [dict get $wave $name]
        set total 0.0
        set count [llength $times]
        for {set index 1} {$index < $count} {incr index} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            if {$t1 <= $from} continue
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            if {$t0 < $from} {
                set v0 [expr {$v0 + ($v1 - $v0) * ($from - $t0) / ($t1 - $t0)}]
                set t0 $from
            }
            set d0 [expr {$expected ? $half - $v0 : $v0 - $half}]
            set d1 [expr {$expected ? $half - $v1 : $v1 - $half}]
            if {$d0 > 0 && $d1 > 0} {
                set total [expr {$total + $t1 - $t0}]
            } elseif {$d0 > 0 || $d1 > 0} {
                set inside [expr {$d0 > 0 ? $d0 : $d1}]
                set total [expr {$total + ($t1 - $t0) * $inside / (abs($d0) + abs($d1))}]
            }
        }
        return $total
    }

    # FLIPS
    # expected: node or output to 0 or 1. A flip is any of them on the wrong
    # side of VDD/2 at any judging time, where exactly VDD/2 counts as wrong.
    # Returns flipped, the wrong names, and
    # each output's time on the wrong side from the strike on.
    proc outcome {wave expected outputs vdd times strike} {
        set half [expr {$vdd / 2.0}]
        set wrong {}
        foreach time $times {
            dict for {name level} $expected {
                if {$level ni {0 1}} { error "$name is expected at '$level', not 0 or 1" }
                set value [value_at $wave $name $time]
                if {($level ? $value <= $half : $value >= $half) && $name ni $wrong} {
                    lappend wrong $name
                }
            }
        }
        set glitches {}
        foreach output $outputs {
            dict set glitches $output [wrong_time $wave $output [dict get $expected $output] $half $strike]
        }
        return [dict create flipped [expr {[llength $wrong] > 0}] wrong $wrong glitches $glitches]
    }

    # Lowest or highest value after 'from', the way the node was pushed
    proc extreme {wave name sense from} {
        if {$sense ni {down up}} { error "a strike goes down or up, not '$sense'" }
        set found ""
        foreach time [dict get $wave time] value [dict get $wave $name] {
            if {$time < $from} continue
            if {$found eq "" || ($sense eq "down" ? $value < $found : $value > $found)} {
                set found $value
            }
        }
        if {$found eq ""} { error "$name has no samples after $from s" }
        return $found
    }

    # SUMMARY
    # Flip count, and the longest time any output spent on the wrong side with
    # the row that gave it. Rows are dicts with flipped and glitches.
    proc summary {rows} {
        set flips 0
        set longest 0.0
        set where {}
        foreach row $rows {
            if {[dict get $row flipped]} { incr flips }
            dict for {output seconds} [dict get $row glitches] {
                if {$seconds > $longest} {
                    set longest $seconds
                    set where [list $row $output]
                }
            }
        }
        return [dict create flips $flips longest $longest where $where]
    }
}
