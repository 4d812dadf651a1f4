namespace eval lane_sketch {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach file {sim/corner.tcl sim/deck.tcl sim/pool.tcl study/common.tcl} {
    source [file join $lane_sketch::root $file]
}

namespace eval lane_sketch {

    # SETTINGS
    variable bits {0 1 0 0 1 1 1 0 1 0}
    variable bit_time 400e-12
    variable edge_time 20e-12           ;# source rise and fall, 0 to 100 % (s)
    variable max_step 2e-12
    variable line_capacitance 8e-15     ;# wire and drains, an estimate and not extracted (F)
    variable load_capacitance 5e-15     ;# on Y (F)
    variable unselected 3               ;# disabled crosspoints on the line
    variable factors {0.5 1 2}          ;# feedback gate widths against the drawn ones
    variable settle_fraction 0.1        ;# band at each rail that Y must reach, of VDD

    # Case name, corner of the limits file, and what is changed from it
    variable cases {
        typ_1p20V_25C   typ_1p20V_25C   {}
        slow_1p08V_125C slow_1p08V_125C {}
        slow_1p08V_m40C slow_1p08V_125C {temp -40}
    }

    # WAVEFORM TABLES
    # Reads wrdata output (time, then one column per name) into a dict of name to
    # samples. Time must rise, and every field must be a finite number.
    proc read_waveform {path names} {
        if {![file readable $path]} { error "no waveform table $path" }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set columns [linsert $names 0 time]
        set count [llength $columns]
        set table [dict create]
        foreach column $columns { dict set table $column {} }
        set number 0
        set previous ""
        foreach line [split $text \n] {
            incr number
            if {[string trim $line] eq ""} continue
            if {[catch {llength $line} size] || $size != $count} {
                error "$path:$number: expected $count columns ([join $columns {, }])"
            }
            foreach column $columns field $line {
                dict lappend table $column [study::number $field $path:$number]
            }
            set time [lindex [dict get $table time] end]
            if {$previous ne "" && $time <= $previous} { error "$path:$number: time does not rise" }
            set previous $time
        }
        if {[llength [dict get $table time]] < 2} { error "$path holds no waveform" }
        return $table
    }

    # CROSSINGS
    # Times where 'values' passes 'level', linearly interpolated, each as
    # {time rise} or {time fall}. A sample on the level counts as above it.
    proc crossings {times values level} {
        set result {}
        set last_time [lindex $times 0]
        set last_value [lindex $values 0]
        set above [expr {$last_value >= $level}]
        foreach time [lrange $times 1 end] value [lrange $values 1 end] {
            set now [expr {$value >= $level}]
            if {$now != $above} {
                set at [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
                lappend result [list $at [expr {$now ? "rise" : "fall"}]]
                set above $now
            }
            set last_time $time
            set last_value $value
        }
        return $result
    }

    proc value_at {times values at} {
        if {$at < [lindex $times 0] || $at > [lindex $times end]} {
            error "the waveform does not reach [format %.4g $at] s"
        }
        set last_time [lindex $times 0]
        set last_value [lindex $values 0]
        foreach time $times value $values {
            if {$time >= $at} {
                if {$time == $last_time} { return $value }
                return [expr {$last_value + ($value - $last_value) * ($at - $last_time) / ($time - $last_time)}]
            }
            set last_time $time
            set last_value $value
        }
    }

    # SWING
    # Least and greatest value from 'start' to 'stop' (the end if not given),
    # with the end points interpolated
    proc swing {times values start {stop ""}} {
        if {$stop eq ""} { set stop [lindex $times end] }
        if {$start > $stop} { error "the window ends before it starts" }
        set first [value_at $times $values $start]
        set last [value_at $times $values $stop]
        set low [expr {min($first, $last)}]
        set high [expr {max($first, $last)}]
        foreach time $times value $values {
            if {$time <= $start} continue
            if {$time >= $stop} break
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
        return [list $low $high]
    }

    # DELAYS
    # Pairs every source crossing with the first crossing of Y in the expected
    # direction before the next source crossing, or end_time for the last. Y's
    # direction is the source's when 'inverted' is 0. Returns one dict per edge:
    # source time, Y's direction, and the delay, or "missed" where Y did not follow.
    proc edge_delays {source_crossings y_crossings inverted end_time} {
        set edges {}
        set count [llength $source_crossings]
        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $source_crossings $index] start direction
            if {$inverted} {
                set direction [expr {$direction eq "rise" ? "fall" : "rise"}]
            }
            set stop [expr {$index + 1 < $count ? [lindex $source_crossings $index+1 0] : $end_time}]
            set delay missed
            foreach crossing $y_crossings {
                lassign $crossing at way
                if {$at <= $start || $way ne $direction} continue
                if {$at < $stop} { set delay [expr {$at - $start}] }
                break
            }
            lappend edges [dict create time $start direction $direction delay $delay]
        }
        return $edges
    }

    # Largest delay of one direction over the edges that Y followed, and how many
    # edges of that direction it missed. The delay is "none" if it followed none.
    proc worst_delay {edges direction} {
        set worst none
        set missed 0
        foreach edge $edges {
            if {[dict get $edge direction] ne $direction} continue
            set delay [dict get $edge delay]
            if {$delay eq "missed"} {
                incr missed
            } elseif {$worst eq "none" || $delay > $worst} {
                set worst $delay
            }
        }
        return [list $worst $missed]
    }

    # SETTLING
    # Indices of the bits that Y did not follow. Bits are judged by runs of equal
    # bits, because a bit inside a run has no edge of its own. In the output frame
    # a run is followed if Y comes within fraction * VDD of the right rail before
    # it next crosses VDD/2 after the run ends, so Y's latency is not held against
    # it. In the source frame Y must already be there when the source next
    # changes (the last run at the end of the pattern).
    proc missed_bits {times values bits bit_time vdd inverted fraction frame} {
        if {[llength $bits] == 0} { error "the pattern has no bits" }
        if {$frame ni {output source}} { error "unknown frame '$frame'" }
        set count [llength $bits]
        set departures [lmap crossing [crossings $times $values [expr {$vdd / 2.0}]] {lindex $crossing 0}]
        set missed {}
        set first 0
        while {$first < $count} {
            set bit [lindex $bits $first]
            set next $first
            while {$next < $count && [lindex $bits $next] eq $bit} {
                if {$bit ni {0 1}} { error "bit $next is '$bit', not 0 or 1" }
                incr next
            }
            set high [expr {$inverted ? !$bit : $bit}]
            set end [expr {$next * $bit_time}]
            if {$frame eq "source"} {
                set level [value_at $times $values $end]
            } else {
                set stop [lindex $times end]
                foreach at $departures {
                    if {$at > $end} { set stop $at; break }
                }
                lassign [swing $times $values [expr {$first * $bit_time}] $stop] low top
                set level [expr {$high ? $top : $low}]
            }
            if {$high ? $level < (1.0 - $fraction) * $vdd : $level > $fraction * $vdd} {
                for {set index $first} {$index < $next} {incr index} { lappend missed $index }
            }
            set first $next
        }
        return $missed
    }

    # DECK
    proc source_points {bits bit_time edge_time vdd} {
        set points [list 0 [expr {[lindex $bits 0] * $vdd}]]
        set level [lindex $bits 0]
        set index 0
        foreach bit $bits {
            if {$bit != $level} {
                lappend points [expr {$index * $bit_time}] [expr {$level * $vdd}] \
                    [expr {$index * $bit_time + $edge_time}] [expr {$bit * $vdd}]
                set level $bit
            }
            incr index
        }
        lappend points [expr {([llength $bits] + 1) * $bit_time}] [expr {$level * $vdd}]
        return [lmap value $points {format %.6g $value}]
    }

    proc label {factor} {
        return x[string map {. p} [format %g $factor]]
    }

    proc deck {corner name crosspoint amplifier factor} {
        variable bits
        variable bit_time
        variable edge_time
        variable max_step
        variable line_capacitance
        variable load_capacitance
        variable unselected
        set vdd [dict get $corner vdd]
        # One bit past the pattern, so that Y can finish the last bit
        set stop [expr {([llength $bits] + 1) * $bit_time}]

        set lines [list [deck::header $corner $name]]
        lappend lines "vsupply vdd 0 $vdd"
        lappend lines "vin in 0 pwl([join [source_points $bits $bit_time $edge_time $vdd] { }])"

        lappend lines "* LINE"
        set names [dict keys $crosspoint]
        lappend lines {*}[study::instance_lines $crosspoint $names on_ {A in EN vdd EN_B 0 Z line VDD vdd VSS 0}]
        for {set index 1} {$index <= $unselected} {incr index} {
            lappend lines {*}[study::instance_lines $crosspoint $names off${index}_ \
                {A 0 EN 0 EN_B vdd Z line VDD vdd VSS 0}]
        }
        lappend lines "cline line 0 $line_capacitance"

        lappend lines "* AMPLIFIER"
        foreach device {MNF MPF} {
            set width [expr {[dict get $amplifier $device w] * $factor}]
            dict set amplifier $device w [format %.4g $width]
        }
        lappend lines {*}[study::instance_lines $amplifier [dict keys $amplifier] amp_ \
            {A line EN vdd Y y sense sense VDD vdd VSS 0}]
        lappend lines "cy y 0 $load_capacitance"

        lappend lines ".control" "set wr_singlescale"
        lappend lines "tran [format %g [expr {$max_step / 2.0}]] [format %g $stop] 0 [format %g $max_step]"
        lappend lines "wrdata $name.txt v(in) v(line) v(sense) v(y)"
        lappend lines "quit" ".endc" ".end"
        return [join $lines \n]
    }

    # REPORT
    proc report {prefix table vdd} {
        variable bits
        variable bit_time
        variable settle_fraction
        set times [dict get $table time]
        set half [expr {$vdd / 2.0}]
        set lines {}

        lassign [swing $times [dict get $table line] $bit_time] low high
        lappend lines "$prefix.line.min_pct = [study::fixed [expr {100.0 * $low / $vdd}] 1]"
        lappend lines "$prefix.line.max_pct = [study::fixed [expr {100.0 * $high / $vdd}] 1]"
        lappend lines "$prefix.line.swing_pct = [study::fixed [expr {100.0 * ($high - $low) / $vdd}] 1]"

        lassign [swing $times [dict get $table sense] $bit_time] low high
        set rises 0
        set falls 0
        foreach crossing [crossings $times [dict get $table sense] $half] {
            lassign $crossing at way
            if {$at < $bit_time} continue
            if {$way eq "rise"} { incr rises } else { incr falls }
        }
        lappend lines "$prefix.sense.min_V = [study::fixed $low 3]"
        lappend lines "$prefix.sense.max_V = [study::fixed $high 3]"
        lappend lines "$prefix.sense.half_rises = $rises"
        lappend lines "$prefix.sense.half_falls = $falls"
        lappend lines "$prefix.sense.crosses_half = [expr {$rises > 0 && $falls > 0 ? "both" : "no"}]"

        # The crosspoint inverts and the amplifier does not, so Y is the source's complement
        set source [crossings $times [dict get $table in] $half]
        set output [crossings $times [dict get $table y] $half]
        set edges [edge_delays $source $output 1 [lindex $times end]]
        foreach direction {rise fall} {
            lassign [worst_delay $edges $direction] worst missed
            set text [expr {$worst eq "none" ? "none" : [study::fixed [expr {$worst * 1e12}] 1]}]
            lappend lines "$prefix.y.${direction}_delay_ps = $text"
            lappend lines "$prefix.y.${direction}_edges_missed = $missed"
        }
        foreach frame {output source} name {bits bits_by_source_edge} {
            set missed [missed_bits $times [dict get $table y] $bits $bit_time $vdd 1 $settle_fraction $frame]
            lappend lines "$prefix.y.${name}_followed = [expr {[llength $bits] - [llength $missed]}]"
            lappend lines "$prefix.y.${name}_missed = [expr {[llength $missed] ? [join $missed ,] : "none"}]"
        }
        return $lines
    }

    # MAIN
    proc options {arguments} {
        variable root
        return [study::options [dict create \
            limits [file join $root spec zexbar.limits.toml] \
            cell [file join $root cells zx_tia_1.cdl] \
            crosspoint [file join $root cells zx_xpt_1.cdl] \
            run [file join $root build study lane_sketch] \
            jobs 2] $arguments]
    }

    proc main {arguments} {
        variable cases
        variable factors
        set options [options $arguments]
        set amplifier [study::devices [dict get $options cell] zx_tia_1]
        set crosspoint [study::devices [dict get $options crosspoint] zx_xpt_1]

        set jobs {}
        set runs {}
        foreach {case corner_name changes} $cases {
            set corner [dict merge [corner::lookup [dict get $options limits] $corner_name] $changes]
            foreach factor $factors {
                set job lane_sketch.$case.[label $factor]
                lappend jobs [dict create name $job deck [deck $corner $job $crosspoint $amplifier $factor]]
                lappend runs $job $case.[label $factor] [dict get $corner vdd]
            }
        }

        set results [study::run_jobs $options $jobs $corner]

        foreach {job prefix vdd} $runs {
            set folder [dict get $results $job folder]
            set table [read_waveform [file join $folder $job.txt] {in line sense y}]
            puts [join [report $prefix $table $vdd] \n]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lane_sketch::main $argv} message]} {
        puts stderr "lane_sketch: $message"
        exit 1
    }
}
