namespace eval measure {

    # THRESHOLDS
    # Shares of the swing: delays at 50 %, slews between 20 % and 80 %
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # Every time where the waveform passes 'level' going in 'direction'
    proc crossings {times values level direction} {
        if {[llength $times] != [llength $values]} { error "times and values differ in length" }
        if {$direction ni {rise fall}} { error "direction must be rise or fall, not '$direction'" }
        set result {}
        set previous_time ""
        foreach time $times value $values {
            if {$previous_time ne ""} {
                if {$direction eq "rise"} {
                    set passed [expr {$previous_value < $level && $value >= $level}]
                } else {
                    set passed [expr {$previous_value > $level && $value <= $level}]
                }
                if {$passed} {
                    set share [expr {($level - $previous_value) / double($value - $previous_value)}]
                    lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
                }
            }
            set previous_time $time
            set previous_value $value
        }
        return $result
    }

    # First crossing at or after 'from'
    proc crossing {times values level direction {from -1e99}} {
        foreach crossed [crossings $times $values $level $direction] {
            if {$crossed >= $from} { return $crossed }
        }
        error "the waveform never passes [format %.4g $level] going $direction"
    }

    # Last crossing at or before 'until'
    proc last_crossing {times values level direction until} {
        set found ""
        foreach crossed [crossings $times $values $level $direction] {
            if {$crossed <= $until} { set found $crossed }
        }
        if {$found eq ""} {
            error "the waveform never passes [format %.4g $level] going $direction before [format %.4g $until] s"
        }
        return $found
    }

    # Trapezoidal integral between two times
    proc integral {times values from to} {
        set total 0.0
        set count [llength $times]
        for {set index 1} {$index < $count} {incr index} {
            set left [lindex $times [expr {$index - 1}]]
            set right [lindex $times $index]
            if {$right <= $from || $left >= $to} continue
            set value_left [lindex $values [expr {$index - 1}]]
            set value_right [lindex $values $index]
            set slope [expr {($value_right - $value_left) / ($right - $left)}]
            set start [expr {max($left, $from)}]
            set end [expr {min($right, $to)}]
            set at_start [expr {$value_left + $slope * ($start - $left)}]
            set at_end [expr {$value_left + $slope * ($end - $left)}]
            set total [expr {$total + 0.5 * ($at_start + $at_end) * ($end - $start)}]
        }
        return $total
    }

    # Delay from an input's 50 % to an output's 50 %, the output searched from 'from'
    proc delay {times input input_edge output output_edge vdd {from -1e99} {input_level ""}} {
        variable delay_share
        set level [expr {$delay_share * $vdd}]
        if {$input_level eq ""} { set input_level $level }
        set start [crossing $times $input $input_level $input_edge $from]
        set end [crossing $times $output $level $output_edge $from]
        return [expr {$end - $start}]
    }

    # 20 % to 80 % time of the output edge whose 50 % crossing is the first after 'from'
    proc slew {times output edge vdd {from -1e99}} {
        variable delay_share
        variable slew_low
        variable slew_high
        set middle [crossing $times $output [expr {$delay_share * $vdd}] $edge $from]
        set low [expr {$slew_low * $vdd}]
        set high [expr {$slew_high * $vdd}]
        if {$edge eq "rise"} {
            set first [last_crossing $times $output $low rise $middle]
            set second [crossing $times $output $high rise $middle]
        } else {
            set first [last_crossing $times $output $high fall $middle]
            set second [crossing $times $output $low fall $middle]
        }
        return [expr {$second - $first}]
    }

    # The output must end within a tenth of the swing of its rail
    proc settled {values target vdd what} {
        set last [lindex $values end]
        if {abs($last - $target) > 0.1 * $vdd} {
            error "$what ends at [format %.3g $last] V, not near [format %.3g $target] V: the run is too short"
        }
    }

    # PICKS
    proc greatest {values} {
        if {[llength $values] == 0} { error "no values to pick from" }
        set best [lindex $values 0]
        foreach value $values {
            if {$value > $best} { set best $value }
        }
        return $best
    }
}
