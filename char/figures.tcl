namespace eval figures {

    proc waveform {folder prefix k columns} {
        set path [file join $folder ${prefix}_$k.txt]
        set data [results::read_columns $path [expr {[llength $columns] + 1}]]
        set result [dict create time [lindex $data 0]]
        set index 1
        foreach column $columns {
            dict set result $column [lindex $data $index]
            incr index
        }
        return $result
    }

    proc node {pin} { return "v([string tolower $pin])" }
    proc current {pin} { return "i(v[string tolower $pin])" }

    # Supply energy of a run, less the leakage of its starting state
    proc internal_energy {wave vdd} {
        set times [dict get $wave time]
        set currents [dict get $wave i(vvdd)]
        set power [lmap current $currents {expr {-$vdd * $current}}]
        set span [expr {[lindex $times end] - [lindex $times 0]}]
        set total [measure::integral $times $power [lindex $times 0] [lindex $times end]]
        return [expr {$total - [lindex $power 0] * $span}]
    }

    # Charge delivered by a pin's source over its swing, which must reach at
    # least half of the expected one. A pin with a resistive path (a sense
    # amplifier's line) also draws static current, which is taken out as a
    # straight line in the pin's voltage between its two settled values.
    proc capacitance {wave pin vdd {expected ""}} {
        if {$expected eq ""} { set expected $vdd }
        set times [dict get $wave time]
        set currents [lmap current [dict get $wave [current $pin]] {expr {-$current}}]
        set values [dict get $wave [node $pin]]
        set swing [expr {[lindex $values end] - [lindex $values 0]}]
        if {abs($swing) < 0.5 * $expected} { error "pin $pin did not swing" }
        set charge [measure::integral $times \
            [static_removed $values $currents] [lindex $times 0] [lindex $times end]]
        return [expr {$charge / $swing}]
    }

    proc static_removed {values currents} {
        set first [lindex $values 0]
        set swing [expr {[lindex $values end] - $first}]
        set start [lindex $currents 0]
        set step [expr {[lindex $currents end] - $start}]
        return [lmap value $values current $currents {
            expr {$current - $start - $step * ($value - $first) / $swing}
        }]
    }

    # TABLE RUNS
    # Returns, for each arc the run shows, a list of point figures {delay slew energy}
    proc table {reader folder corner} {
        set vdd [dict get $corner vdd]
        set output [dict get $reader output]
        set columns [dict get $reader columns]
        set prefix [dict get $reader prefix]
        set result {}
        set k 0
        foreach point [dict get $reader points] {
            lassign $point slew load
            set wave [waveform $folder $prefix $k $columns]
            set times [dict get $wave time]
            set out [dict get $wave [node $output]]
            foreach arc [dict get $reader arcs] {
                set pin [dict get $arc pin]
                set pin_edge [expr {[dict get [dict get $reader start] $pin] ? "fall" : "rise"}]
                set edge [dict get $arc edge]
                set where "[dict get $reader prefix] point $k, from $pin"
                if {[catch {
                    switch -- [dict get $arc kind] {
                        combinational - enable {
                            set target [expr {$edge eq "rise" ? $vdd : 0.0}]
                            measure::settled $out $target $vdd "[string tolower $output]"
                            set delay [measure::delay $times [dict get $wave [node $pin]] $pin_edge \
                                $out $edge $vdd $bench::edge_start [middle $reader $pin $vdd]]
                            set slew [measure::slew $times $out $edge $vdd $bench::edge_start]
                            set energy [internal_energy $wave $vdd]
                            if {$edge eq "rise"} {
                                set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
                            }
                        }
                        disable {
                            set delay [disable_delay $times [dict get $wave [node $pin]] $pin_edge $out $edge $vdd]
                            set slew ""
                            set energy ""
                        }
                    }
                } message]} {
                    error "$where: $message"
                }
                dict lappend result [arc_key $arc] [list $delay $slew $energy]
            }
            incr k
        }
        return $result
    }

    proc pin_levels {reader pin vdd} {
        set levels [expr {[dict exists $reader levels] ? [dict get $reader levels] : {}}]
        return [list [levels::voltage $levels $pin 0 $vdd] [levels::voltage $levels $pin 1 $vdd]]
    }

    # An input's delay threshold is the middle of its own swing
    proc middle {reader pin vdd} {
        lassign [pin_levels $reader $pin $vdd] low high
        return [expr {($low + $high) / 2.0}]
    }

    proc arc_key {arc} {
        return [list [dict get $arc pin] [dict get $arc kind] [dict get $arc edge]]
    }

    # Disable: from the pin's 50 % to the output leaving its driven level by a
    # tenth of the swing, while a weak pull draws it to the other rail
    proc disable_delay {times pin_wave pin_edge out edge vdd} {
        set start [measure::crossing $times $pin_wave [expr {0.5 * $vdd}] $pin_edge]
        set before [lindex $out 0]
        if {$edge eq "rise"} {
            set end [measure::crossing $times $out [expr {$before + 0.1 * $vdd}] rise]
        } else {
            set end [measure::crossing $times $out [expr {$before - 0.1 * $vdd}] fall]
        }
        return [expr {$end - $start}]
    }

    # PIN RUNS
    # Capacitance of every moving pin at the probe slew, and the energy per slew
    proc pin {reader folder corner} {
        set vdd [dict get $corner vdd]
        set columns [dict get $reader columns]
        set prefix [dict get $reader prefix]
        set capacitances {}
        set energies {}
        set k 0
        foreach point [dict get $reader points] {
            lassign $point slew load
            set wave [waveform $folder $prefix $k $columns]
            if {[catch {
                if {$slew == $bench::probe_slew} {
                    foreach pin [dict get $reader movers] {
                        lassign [pin_levels $reader $pin $vdd] low high
                        dict set capacitances $pin [capacitance $wave $pin $vdd [expr {$high - $low}]]
                    }
                }
                lappend energies [internal_energy $wave $vdd]
            } message]} {
                error "$prefix point $k: $message"
            }
            incr k
        }
        if {[dict size $capacitances] == 0} { error "$prefix has no run at the probe slew" }
        return [dict create capacitances $capacitances energies $energies]
    }

    # Capacitance of a disabled output, driven from its own source
    proc off {reader folder corner} {
        set wave [waveform $folder [dict get $reader prefix] 0 [dict get $reader columns]]
        return [capacitance $wave [dict get $reader output] [dict get $corner vdd]]
    }

    # WORST CASES
    # Point by point, the greatest of several lists of equal length
    proc greatest_by_point {lists} {
        set count [llength [lindex $lists 0]]
        foreach list $lists {
            if {[llength $list] != $count} { error "tables of unequal size" }
        }
        set result {}
        for {set index 0} {$index < $count} {incr index} {
            lappend result [measure::greatest [lmap list $lists {lindex $list $index}]]
        }
        return $result
    }
}
