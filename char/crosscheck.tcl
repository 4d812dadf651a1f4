set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sim/results.tcl sim/pool.tcl sim/deck.tcl char/liberty_reader.tcl char/check.tcl} {
    source [file join $root $file]
}

namespace eval crosscheck {

    # THE POINT
    # Every figure is taken at 80 ps and 10 fF of the typical library
    variable slew 0.08
    variable load 0.01
    variable slope_loads {0.025 0.06}
    variable library_name zexbar_typ_1p20V_25C
    variable vdd 1.2

    # Pull and departure of the three_state_disable definition
    variable pull 50e3
    variable departure 0.1

    # COMPARISONS
    # Name, Liberty figure, second figure and the largest difference allowed. The
    # second figures come from doc/characterisation_check.sp, except the hand_
    # ones, which are worked out from the pull and the capacitances.
    variable rows {
        {a_cell_fall         {timing Z A combinational cell_fall}          delay_fall      0.02}
        {a_fall_transition   {timing Z A combinational fall_transition}    slew_fall       0.03}
        {z_capacitance       {capacitance Z}                               zcap_mean       0.05}
        {en_disable_rise     {timing Z EN three_state_disable cell_rise}   disable_rise    0.03}
        {en_disable_fall     {timing Z EN three_state_disable cell_fall}   disable_fall    0.03}
        {en_b_disable_rise   {timing Z EN_B three_state_disable cell_rise} disable_rise    0.03}
        {en_b_disable_fall   {timing Z EN_B three_state_disable cell_fall} disable_fall    0.03}
        {hand_disable_rise   {timing Z EN three_state_disable cell_rise}   hand_rise       0.25}
        {hand_disable_fall   {timing Z EN three_state_disable cell_fall}   hand_fall       0.25}
        {hand_slope_rise     {slope Z EN three_state_disable cell_rise}    hand_slope_rise 0.05}
        {hand_slope_fall     {slope Z EN three_state_disable cell_fall}    hand_slope_fall 0.05}
        {en_enable_a0        {energy EN !A rise_power}                     energy_on_low   0.05}
        {en_disable_a0       {energy EN !A fall_power}                     energy_off_low  0.05}
        {en_enable_a1        {energy EN A rise_power}                      energy_on_high  0.05}
        {en_disable_a1       {energy EN A fall_power}                      energy_off_high 0.05}
        {en_b_enable_a0      {energy EN_B !A fall_power}                   energy_on_low   0.05}
        {en_b_disable_a0     {energy EN_B !A rise_power}                   energy_off_low  0.05}
        {en_b_enable_a1      {energy EN_B A fall_power}                    energy_on_high  0.05}
        {en_b_disable_a1     {energy EN_B A rise_power}                    energy_off_high 0.05}
    }

    # Values the deck must print
    variable measured {
        delay_fall slew_fall start_rise start_fall disable_rise disable_fall
        energy_on_low energy_on_high energy_off_low energy_off_high
    }
    variable biases {0 0.15 0.3 0.45 0.6 0.75 0.9 1.05 1.2}

    proc usage {} {
        return "usage: tclsh char/crosscheck.tcl -lib TYPICAL.lib -netlist zx_xpt_1.spice -deck DECK.sp -run FOLDER"
    }

    proc options {arguments} {
        return [check::options [usage] $arguments]
    }

    proc expected_names {} {
        variable measured
        variable biases
        set names $measured
        foreach bias $biases {
            lappend names zcap_a0_$bias zcap_a1_$bias
        }
        return $names
    }

    # LIBERTY
    proc library {text} {
        variable library_name
        variable vdd
        return [check::library $text $library_name $vdd]
    }

    proc position {table index value} {
        set text [liberty_reader::attribute $table $index]
        set entries [lmap entry [split [lindex $text 0] ,] {string trim $entry}]
        foreach entry $entries position [lsearch -all $entries *] {
            if {[string is double -strict $entry] && abs($entry - $value) <= 1e-9 * abs($value)} {
                return $position
            }
        }
        error "[dict get $table type] has no $value in $index"
    }

    # A table's value at the slew and load of the point, in seconds or joules
    proc point {table scale {load ""}} {
        variable slew
        if {$load eq ""} { set load $crosscheck::load }
        set rows [liberty_reader::table_values $table]
        if {[liberty_reader::attribute $table index_2 none] eq "none"} {
            if {[llength $rows] != 1} { error "[dict get $table type] has one index and [llength $rows] rows" }
            set value [lindex $rows 0 [position $table index_1 $slew]]
        } else {
            set value [lindex $rows [position $table index_1 $slew] [position $table index_2 $load]]
        }
        if {$value eq ""} { error "[dict get $table type] is shorter than its index" }
        return [expr {$value * $scale}]
    }

    proc liberty_figure {library locator} {
        set cell [liberty_reader::child $library cell zx_xpt_1]
        set kind [lindex $locator 0]
        set pin [liberty_reader::child $cell pin [lindex $locator 1]]
        switch -- $kind {
            timing - slope {
                lassign $locator - - related type name
                foreach timing [liberty_reader::children $pin timing] {
                    if {[string trim [liberty_reader::attribute $timing related_pin] \"] ne $related} continue
                    if {[liberty_reader::attribute $timing timing_type combinational] ne $type} continue
                    set table [liberty_reader::only_child $timing $name]
                    if {$kind eq "timing"} { return [point $table 1e-9] }

                    # Seconds per farad between two loads
                    variable slope_loads
                    lassign $slope_loads low high
                    return [expr {([point $table 1e-9 $high] - [point $table 1e-9 $low])
                        / (($high - $low) * 1e-12)}]
                }
                error "pin [lindex $locator 1] has no $type arc from $related"
            }
            energy {
                lassign $locator - - when name
                foreach power [liberty_reader::children $pin internal_power] {
                    if {[string map {" " ""} [liberty_reader::attribute $power when none]] ne $when} continue
                    return [point [liberty_reader::only_child $power $name] 1e-12]
                }
                error "pin [lindex $locator 1] has no internal power when $when"
            }
            capacitance {
                return [expr {[liberty_reader::attribute $pin capacitance] * 1e-12}]
            }
        }
        error "unknown Liberty figure '$kind'"
    }

    # SECOND FIGURES
    # Time for a disabled output to leave its level by the departure, if the
    # switch opened at the enable's 50 % crossing: the pull charges the load and
    # the output's own capacitance from where the driver left it.
    proc hand_disable {start capacitance direction} {
        variable pull
        variable load
        return [expr {$pull * ($load * 1e-12 + $capacitance) * [hand_log $start $direction]}]
    }

    # The same delay's growth with load, in seconds per farad
    proc hand_slope {start direction} {
        variable pull
        return [expr {$pull * [hand_log $start $direction]}]
    }

    proc hand_log {start direction} {
        variable departure
        variable vdd
        set room [expr {$direction eq "rise" ? $vdd - $start : $start}]
        if {$room <= $departure * $vdd} {
            error "a disabled output starting at $start V cannot $direction by [expr {$departure * $vdd}] V"
        }
        return [expr {log($room / ($room - $departure * $vdd))}]
    }

    proc second_figures {values library} {
        variable biases
        set capacitances {}
        foreach bias $biases {
            foreach state {a0 a1} {
                set name zcap_${state}_$bias
                if {![dict exists $values $name]} { error "the deck gave no $name" }
                lappend capacitances [dict get $values $name]
            }
        }
        dict set values zcap_mean [expr {[tcl::mathop::+ {*}$capacitances] / [llength $capacitances]}]
        set capacitance [liberty_figure $library {capacitance Z}]
        foreach direction {rise fall} {
            if {![dict exists $values start_$direction]} { error "the deck gave no start_$direction" }
            set start [dict get $values start_$direction]
            dict set values hand_$direction [hand_disable $start $capacitance $direction]
            dict set values hand_slope_$direction [hand_slope $start $direction]
        }
        return $values
    }

    # JUDGEMENT
    # Difference of the Liberty figure from the second one, as a fraction of the second
    proc difference {liberty second} {
        foreach value [list $liberty $second] {
            if {![string is double -strict $value]} { error "'$value' is not a number" }
        }
        if {$second == 0} { error "a second figure of zero cannot judge a difference" }
        return [expr {($liberty - $second) / abs($second)}]
    }

    # Returns the report lines and the count of misses
    proc compare {library values} {
        variable rows
        set lines {}
        set misses 0
        foreach row $rows {
            lassign $row name locator second_name limit
            if {![dict exists $values $second_name]} { error "no second figure $second_name" }
            set liberty [liberty_figure $library $locator]
            set second [dict get $values $second_name]
            set difference [difference $liberty $second]
            set verdict ok
            if {abs($difference) > $limit} {
                set verdict MISS
                incr misses
            }
            lappend lines [format "%-20s liberty %11.4e  second %11.4e  %+7.2f %% (limit %g %%)  %s" \
                $name $liberty $second [expr {100 * $difference}] [expr {100 * $limit}] $verdict]
        }
        return [list $lines $misses]
    }

    proc main {arguments} {
        set options [options $arguments]
        set library [library [check::read_file [dict get $options lib]]]
        set netlist [file normalize [dict get $options netlist]]
        if {![file readable $netlist]} { error "no netlist $netlist" }
        set text [check::deck_text [check::read_file [dict get $options deck]] $netlist]

        # The kit's .spiceinit finds its models through PDK
        set ::env(PDK) ihp-sg13g2
        set run [file normalize [dict get $options run]]
        file delete -force $run
        set job [dict create name crosscheck deck $text expect [expected_names]]
        set results [pool::run $run [list $job] 1 [deck::spiceinit [dict create kit ihp-sg13g2]]]
        set values [second_figures [dict get $results crosscheck values] $library]

        lassign [compare $library $values] lines misses
        puts [join $lines \n]
        if {$misses > 0} {
            puts "crosscheck: $misses of [llength $lines] figures outside their limits"
            return 1
        }
        puts "crosscheck: [llength $lines] figures within their limits"
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crosscheck::main $argv} status]} {
        puts stderr "crosscheck: $status"
        exit 1
    }
    exit $status
}
