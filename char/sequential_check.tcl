set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sim/results.tcl sim/pool.tcl sim/deck.tcl char/liberty_reader.tcl char/check.tcl} {
    source [file join $root $file]
}

namespace eval sequential_check {

    variable cell zx_sedfr_dice_1
    variable library_name zexbar_typ_1p20V_25C
    variable vdd 1.2

    # SETUP SWEEP
    # Band and push are the characteriser's criterion. The sweep's first passing
    # step lies up to one step above the true limit and the bisection up to its
    # resolution above, so the two may differ by a step plus the resolution.
    variable band 0.1
    variable push 1.1
    variable step 5e-12
    variable resolution 1e-12

    # CLOCK TO Q
    variable slew 0.08
    variable load 0.01
    variable delay_limit 0.03

    # PIN CAPACITANCE
    # Edges that the deck measures, as pin, state and edge, and the other pins
    # and stored Q of each state
    variable capacitance_edges {
        SE a rise  SE a fall  SE b rise  SE b fall
        CLK c rise  CLK c fall  CLK d fall
    }
    variable states {
        a {CLK 1 D 0 EN 1 SI 1 Q 1}
        b {CLK 1 D 1 EN 0 SI 0 Q 0}
        c {D 0 EN 1 SE 1 SI 1 Q 1}
        d {D 1 EN 1 SE 0 SI 0 Q 0}
    }
    # The Liberty's pin capacitance is the greatest over the legal states, so a
    # state may lie above it only by the noise of the method
    variable capacitance_limit 0.02
    # The states hold, within a few tenths of a percent, the heaviest of each
    # pin and edge, so the Liberty may not lie far above the greatest of them
    variable capacitance_below 0.03
    variable settled 0.005                  ;# end current times the window, share of the charge
    variable movement 0.1                   ;# output movement in a window, share of the supply

    proc usage {} {
        return "usage: tclsh char/sequential_check.tcl -lib TYPICAL.lib -netlist zx_sedfr_dice_1.spice -deck DECK.sp -run FOLDER"
    }

    proc options {arguments} {
        return [check::options [usage] $arguments]
    }

    # DECK
    # Runs of the sweep after the reference run, from the deck's own count
    proc sweep_steps {text} {
        set found [regexp -all -inline -line {^let steps = (\d+)\s*$} $text]
        if {[llength $found] != 2} { error "the deck does not give its step count once as 'let steps = N'" }
        set steps [lindex $found 1]
        if {$steps < 2} { error "a sweep of $steps steps cannot bracket a limit" }
        return $steps
    }

    # Values that every run prints. A last crossing is printed only for an
    # output that ends inside its band, and is asked for by the sweep itself.
    proc expected_names {steps} {
        variable capacitance_edges
        set names {}
        for {set k 0} {$k <= $steps} {incr k} {
            lappend names setup_$k clock_$k q_end_$k q_n_end_$k
        }
        foreach edge {rise fall} {
            foreach pin {clk q} {
                lappend names ${pin}_time0_$edge ${pin}_value0_$edge ${pin}_time1_$edge ${pin}_value1_$edge
            }
        }
        foreach {pin state edge} $capacitance_edges {
            foreach value {charge from to current0 current1 q_min q_max q_n_min q_n_max} {
                lappend names [edge_name $pin $state $edge]_$value
            }
        }
        return $names
    }

    proc value {values name} {
        if {![dict exists $values $name]} { error "the deck gave no $name" }
        set value [dict get $values $name]
        if {![string is double -strict $value]} { error "$name is '$value', not a number" }
        return $value
    }

    # LIBERTY
    proc library {text} {
        variable library_name
        variable vdd
        return [check::library $text $library_name $vdd]
    }

    # The timing group of a pin with the related pin and type given
    proc timing {library pin related type} {
        variable cell
        set group [liberty_reader::child [liberty_reader::child $library cell $cell] pin $pin]
        foreach timing [liberty_reader::children $group timing] {
            if {[string trim [liberty_reader::attribute $timing related_pin] \"] ne $related} continue
            if {[liberty_reader::attribute $timing timing_type none] ne $type} continue
            return $timing
        }
        error "pin $pin of $cell has no $type arc from $related"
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

    # Setup of D rising, in seconds
    proc liberty_setup {library} {
        set table [liberty_reader::only_child [timing $library D CLK setup_rising] rise_constraint]
        set rows [liberty_reader::table_values $table]
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
            error "the setup of D rising is not a scalar"
        }
        return [expr {[lindex $rows 0 0] * 1e-9}]
    }

    # Clock to Q for a rising or falling Q at the grid point, in seconds
    proc liberty_delay {library edge} {
        variable slew
        variable load
        set table [liberty_reader::only_child [timing $library Q CLK rising_edge] cell_$edge]
        set rows [liberty_reader::table_values $table]
        set value [lindex $rows [position $table index_1 $slew] [position $table index_2 $load]]
        if {$value eq ""} { error "cell_$edge of Q is shorter than its index" }
        return [expr {$value * 1e-9}]
    }

    # Rise or fall capacitance of an input, in farads
    proc liberty_capacitance {library pin edge} {
        variable cell
        return [liberty_reader::pin_capacitance $library $cell $pin ${edge}_capacitance]
    }

    # SWEEP
    # Whether a run captures within the push of the reference's settling. Q
    # rises and Q_N falls, and each must end inside its band having last
    # crossed into it by then.
    proc verdict {values k references} {
        variable band
        variable push
        variable vdd
        set clock [value $values clock_$k]
        set width [expr {$band * $vdd}]
        set passed 1
        foreach output {q q_n} level [list $vdd 0.0] {
            if {abs([value $values ${output}_end_$k] - $level) > $width} {
                set passed 0
                continue
            }
            set settle [expr {[value $values ${output}_settle_$k] - $clock}]
            if {$settle > $push * [dict get $references $output]} { set passed 0 }
        }
        return $passed
    }

    # Settling times of the reference run, which must capture
    proc references {values} {
        variable band
        variable vdd
        set result {}
        foreach output {q q_n} level [list $vdd 0.0] {
            if {abs([value $values ${output}_end_0] - $level) > $band * $vdd} {
                error "the reference run leaves $output at [value $values ${output}_end_0] V"
            }
            set settle [expr {[value $values ${output}_settle_0] - [value $values clock_0]}]
            if {$settle <= 0} { error "$output of the reference run settles before the clock" }
            dict set result $output $settle
        }
        return $result
    }

    # The least passing setup above every failing one, with the verdicts by setup
    proc sweep {values steps} {
        variable step
        set references [references $values]
        set runs {}
        for {set k 1} {$k <= $steps} {incr k} {
            set setup [value $values setup_$k]
            if {$setup >= [value $values setup_0]} {
                error "step $k has no less setup than the reference run"
            }
            lappend runs [list $setup [verdict $values $k $references]]
        }
        set runs [lsort -real -index 0 $runs]
        foreach earlier [lrange $runs 0 end-1] later [lrange $runs 1 end] {
            if {abs([lindex $later 0] - [lindex $earlier 0] - $step) > 1e-14} {
                error "the sweep steps from [lindex $earlier 0] s to [lindex $later 0] s, not by $step s"
            }
        }
        set failing [lsearch -all -index 1 $runs 0]
        set passing [lsearch -all -index 1 $runs 1]
        if {[llength $passing] == 0} { error "no step of the sweep passes" }
        if {[llength $failing] == 0} { error "no step of the sweep fails" }
        set last [lindex $failing end]
        if {$last == [llength $runs] - 1} { error "the longest setup of the sweep fails" }
        return [dict create setup [lindex $runs $last+1 0] failing [lindex $runs $last 0] \
            references $references runs $runs]
    }

    # CLOCK TO Q
    # Time at which the straight line through two samples reaches 'level'. The
    # samples must straddle it in the direction given.
    proc crossing {time0 value0 time1 value1 level direction} {
        foreach number [list $time0 $value0 $time1 $value1] {
            if {![string is double -strict $number]} { error "sample '$number' is not a number" }
        }
        if {$time1 <= $time0} { error "samples at $time0 s and $time1 s are not in order" }
        if {$direction eq "rise"} {
            set straddles [expr {$value0 < $level && $value1 >= $level}]
        } else {
            set straddles [expr {$value0 > $level && $value1 <= $level}]
        }
        if {!$straddles} {
            error "samples of $value0 V and $value1 V do not $direction through $level V"
        }
        return [expr {$time0 + ($level - $value0) / ($value1 - $value0) * ($time1 - $time0)}]
    }

    proc hand_delay {values edge} {
        variable vdd
        set level [expr {0.5 * $vdd}]
        set times {}
        foreach pin {clk q} direction [list rise $edge] {
            set samples [lmap name {time0 value0 time1 value1} {value $values ${pin}_${name}_$edge}]
            dict set times $pin [crossing {*}$samples $level $direction]
        }
        return [expr {[dict get $times q] - [dict get $times clk]}]
    }

    # PIN CAPACITANCE
    proc edge_name {pin state edge} {
        return [string tolower $pin]_${edge}_$state
    }

    # Both outputs must stay at the stored state through the window
    proc quiet {values name stored} {
        variable vdd
        variable movement
        set width [expr {$movement * $vdd}]
        foreach output {q q_n} level [list [expr {$stored * $vdd}] [expr {(1 - $stored) * $vdd}]] {
            set low [value $values ${name}_${output}_min]
            set high [value $values ${name}_${output}_max]
            if {$high - $low > $width} {
                error "$output moves from $low V to $high V in the window of $name"
            }
            if {abs($low - $level) > $width || abs($high - $level) > $width} {
                error "$output is not at $level V in the window of $name"
            }
        }
    }

    # Capacitance of one edge, in farads. ngspice counts a source's current
    # into its positive node, so a source that charges the pin gives a
    # negative integral. The static current is taken as the mean of the two
    # end currents over the window.
    proc deck_capacitance {values name edge} {
        variable vdd
        variable settled
        foreach key {charge from to current0 current1} {
            set $key [value $values ${name}_$key]
        }
        set window [expr {$to - $from}]
        if {$window <= 0} { error "the window of $name ends at $to s, before its start at $from s" }
        if {max(abs($current0), abs($current1)) * $window > $settled * abs($charge)} {
            error "the current of $name has not settled at the ends of its window"
        }
        set charge [expr {$charge - 0.5 * ($current0 + $current1) * $window}]
        if {$edge eq "rise"} { set charge [expr {-$charge}] }
        set capacitance [expr {$charge / $vdd}]
        if {$capacitance <= 0} { error "the capacitance of $name is $capacitance F, not above zero" }
        return $capacitance
    }

    # Capacitance by edge name, from windows in which no output moves
    proc capacitances {values} {
        variable capacitance_edges
        variable states
        set result {}
        foreach {pin state edge} $capacitance_edges {
            set name [edge_name $pin $state $edge]
            quiet $values $name [dict get $states $state Q]
            dict set result $name [deck_capacitance $values $name $edge]
        }
        return $result
    }

    # COMPARISON
    # Second figures: the sweep's first passing setup and the two hand delays
    proc second_figures {values steps} {
        set result [sweep $values $steps]
        foreach edge {rise fall} {
            dict set result $edge [hand_delay $values $edge]
        }
        return $result
    }

    # Returns the report lines and the count of misses
    proc compare {library second} {
        variable step
        variable resolution
        variable delay_limit
        variable capacitance_edges
        variable capacitance_limit
        variable capacitance_below
        variable states
        set lines {}
        set misses 0

        set liberty [liberty_setup $library]
        set sweep [dict get $second setup]
        set difference [expr {$liberty - $sweep}]
        set limit [expr {$step + $resolution}]
        set verdict ok
        if {abs($difference) > $limit + 1e-15} {
            set verdict MISS
            incr misses
        }
        lappend lines [format "%-14s liberty %8.2f ps  sweep %8.2f ps  %+7.2f ps (limit %g ps)  %s" \
            setup_d_rise [expr {$liberty * 1e12}] [expr {$sweep * 1e12}] [expr {$difference * 1e12}] \
            [expr {$limit * 1e12}] $verdict]

        foreach edge {rise fall} {
            set liberty [liberty_delay $library $edge]
            set hand [dict get $second $edge]
            if {$hand <= 0} { error "the hand delay of Q $edge is not above zero" }
            set difference [expr {($liberty - $hand) / $hand}]
            set verdict ok
            if {abs($difference) > $delay_limit} {
                set verdict MISS
                incr misses
            }
            lappend lines [format "%-14s liberty %8.2f ps  hand  %8.2f ps  %+7.2f %%  (limit %g %%)  %s" \
                clk_q_$edge [expr {$liberty * 1e12}] [expr {$hand * 1e12}] [expr {100 * $difference}] \
                [expr {100 * $delay_limit}] $verdict]
        }

        foreach {pin state edge} $capacitance_edges {
            set name [edge_name $pin $state $edge]
            set liberty [liberty_capacitance $library $pin $edge]
            set deck [dict get $second capacitance $name]
            set excess [expr {($deck - $liberty) / $liberty}]
            set verdict ok
            if {$excess > $capacitance_limit} {
                set verdict MISS
                incr misses
            }
            lappend lines [format "%-14s liberty %8.2f fF  deck  %8.2f fF  %+7.2f %%  (limit +%g %%)  %-4s  %s" \
                cap_$name [expr {$liberty * 1e15}] [expr {$deck * 1e15}] \
                [expr {100 * $excess}] [expr {100 * $capacitance_limit}] $verdict [dict get $states $state]]
        }

        set greatest {}
        foreach {pin state edge} $capacitance_edges {
            set deck [dict get $second capacitance [edge_name $pin $state $edge]]
            set key [list $pin $edge]
            if {![dict exists $greatest $key] || $deck > [dict get $greatest $key]} {
                dict set greatest $key $deck
            }
        }
        dict for {key deck} $greatest {
            lassign $key pin edge
            set liberty [liberty_capacitance $library $pin $edge]
            set difference [expr {($deck - $liberty) / $liberty}]
            set verdict ok
            if {$difference < -$capacitance_below} {
                set verdict MISS
                incr misses
            }
            lappend lines [format "%-14s liberty %8.2f fF  most  %8.2f fF  %+7.2f %%  (limit -%g %%)  %s" \
                cap_[string tolower $pin]_$edge [expr {$liberty * 1e15}] [expr {$deck * 1e15}] \
                [expr {100 * $difference}] [expr {100 * $capacitance_below}] $verdict]
        }
        return [list $lines $misses]
    }

    # The reference settling and the two steps either side of the limit
    proc sweep_lines {second} {
        variable push
        set lines {}
        dict for {output settle} [dict get $second references] {
            lappend lines [format "reference      %-3s settles %7.2f ps after the clock, limit %7.2f ps" \
                $output [expr {$settle * 1e12}] [expr {$push * $settle * 1e12}]]
        }
        lappend lines [format "sweep          last failing step %.0f ps, first passing step %.0f ps, of %d steps" \
            [expr {[dict get $second failing] * 1e12}] [expr {[dict get $second setup] * 1e12}] \
            [llength [dict get $second runs]]]
        return $lines
    }

    proc main {arguments} {
        variable cell
        variable capacitance_edges
        set options [options $arguments]
        set library [library [check::read_file [dict get $options lib]]]
        set netlist [file normalize [dict get $options netlist]]
        if {![file readable $netlist]} { error "no netlist $netlist" }
        set deck [check::read_file [dict get $options deck]]
        set steps [sweep_steps $deck]
        set text [check::deck_text $deck $netlist]

        # Read every Liberty figure first, so that a missing arc fails before the runs
        liberty_setup $library
        foreach edge {rise fall} { liberty_delay $library $edge }
        foreach {pin state edge} $capacitance_edges {
            liberty_capacitance $library $pin $edge
        }

        # The kit's .spiceinit finds its models through PDK
        set ::env(PDK) ihp-sg13g2
        set run [file normalize [dict get $options run]]
        file delete -force $run
        set job [dict create name seqcheck deck $text expect [expected_names $steps]]
        set results [pool::run $run [list $job] 1 [deck::spiceinit [dict create kit ihp-sg13g2]]]
        set values [dict get $results seqcheck values]
        set second [second_figures $values $steps]
        dict set second capacitance [capacitances $values]

        lassign [compare $library $second] lines misses
        puts [join [concat [sweep_lines $second] $lines] \n]
        if {$misses > 0} {
            puts "sequential_check: $misses of [llength $lines] figures of $cell outside their limits"
            return 1
        }
        puts "sequential_check: [llength $lines] figures of $cell within their limits"
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sequential_check::main $argv} status]} {
        puts stderr "sequential_check: $status"
        exit 1
    }
    exit $status
}
