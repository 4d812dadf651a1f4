namespace eval bench {

    # TABLE INDEX
    # Input slew (20 % to 80 %, ns) by output load (pF). A crosspoint's input comes
    # from a line driver and its output drives one row line of a few tens of fF.
    variable slews {0.01 0.03 0.08 0.2 0.5}
    variable loads {0.001 0.004 0.01 0.025 0.06}

    # STIMULUS TIMING
    # Edges start at edge_start. The run then lasts the ramp, plus settle_fixed, plus
    # settle_per_farad times the load, which leaves a weak output 2 % from its rail.
    variable edge_start 50e-12
    variable settle_fixed 0.6e-9
    variable settle_per_farad 1.0e5
    variable steps_per_run 200
    variable max_steps 20000

    # Enabled outputs start at the other rail: a pull of this conductance holds them
    # there until it is let go before the edge.
    variable preset_conductance 1e-3
    variable preset_release {10e-12 30e-12}

    # A disabled output is pulled towards the other rail through this resistance
    variable disable_resistance 50e3

    # Mid-table point for capacitance and for the energy of a pin that moves no output
    variable probe_slew 0.08
    variable probe_load 0.01

    proc ramp_time {slew_ns} {
        variable ::measure::slew_low
        variable ::measure::slew_high
        return [expr {$slew_ns * 1e-9 / ($::measure::slew_high - $::measure::slew_low)}]
    }

    proc run_time {slew_ns load_pf} {
        variable edge_start
        variable settle_fixed
        variable settle_per_farad
        return [expr {$edge_start + [ramp_time $slew_ns] + $settle_fixed
            + $settle_per_farad * $load_pf * 1e-12}]
    }

    # The points of a full table, slew major
    proc table_points {} {
        variable slews
        variable loads
        set points {}
        foreach slew $slews {
            foreach load $loads {
                lappend points [list $slew $load]
            }
        }
        return $points
    }

    # DECK
    # A transient table: the cell with its supplies, a source on every input and a
    # load and pull on every output, and a control loop over the points. Every point
    # writes PREFIX_K.txt (time, then the vectors of 'columns') and prints its step count.
    #   start: input vector before the edge; movers: the inputs that ramp
    #   points: list of {slew_ns load_pf}; pulls: output -> {pull0 pwl, pull1 pwl}
    #   fixed: extra deck lines; driven: output -> source pwl points in place of a load
    #   levels: input -> {low high} where it does not swing rail to rail
    #   settle: time added to every point for a cell's own delay
    proc transient_deck {corner title netlist cell ports start movers points columns prefix args} {
        variable edge_start
        variable steps_per_run
        set options [dict merge {pulls {} fixed {} driven {} outputs {} levels {} settle 0} $args]
        set vdd [dict get $corner vdd]
        set levels [dict get $options levels]

        set lines [list [deck::header $corner $title]]
        lappend lines ".include \"$netlist\""
        lappend lines "xdut [string tolower [join $ports { }]] $cell"
        lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"

        lassign [lindex $points 0] first_slew first_load
        dict for {pin level} $start {
            set node [string tolower $pin]
            lappend lines "v$node $node 0 pwl([join [source_points $pin $level $movers $first_slew $vdd $levels] { }])"
        }
        foreach output [dict get $options outputs] {
            set node [string tolower $output]
            if {[dict exists $options driven $output]} {
                lappend lines "v$node $node 0 pwl([join [dict get $options driven $output] { }])"
                continue
            }
            lappend lines "cload_$node $node 0 [expr {$first_load * 1e-12}]"
            if {[dict exists $options pulls $output]} {
                lassign [dict get $options pulls $output] pull0 pull1
                lappend lines "vpull0_$node pull0_$node 0 pwl([join $pull0 { }])"
                lappend lines "vpull1_$node pull1_$node 0 pwl([join $pull1 { }])"
                lappend lines "bpull_$node $node 0 i=v(pull0_$node)*(v($node)-(0.0))+v(pull1_$node)*(v($node)-($vdd))"
            }
        }
        lappend lines {*}[dict get $options fixed]

        # ngspice takes a one-value vector for a scalar, which cannot be indexed
        set listed $points
        if {[llength $listed] == 1} { lappend listed [lindex $listed 0] }
        lappend lines ".control" "set wr_singlescale"
        lappend lines "compose point_ramp values [join [lmap point $listed {ramp_time [lindex $point 0]}] { }]"
        lappend lines "compose point_load values [join [lmap point $listed {expr {[lindex $point 1] * 1e-12}}] { }]"
        lappend lines "compose point_stop values [join [lmap point $listed {
            expr {[run_time {*}$point] + [dict get $options settle]}
        }] { }]"
        lappend lines "let k = 0"
        lappend lines "while k < [llength $points]"
        lappend lines "  let ramp_end = $edge_start + point_ramp\[k\]"
        foreach pin $movers {
            set node [string tolower $pin]
            lassign [swing $levels $pin [dict get $start $pin] $vdd] from to
            lappend lines "  alter @v$node\[pwl\] = \[ 0 $from $edge_start $from \$&ramp_end $to 1 $to \]"
        }
        lappend lines "  let cap = point_load\[k\]"
        foreach output [dict get $options outputs] {
            if {[dict exists $options driven $output]} continue
            lappend lines "  alter cload_[string tolower $output] = \$&cap"
        }
        lappend lines "  let stop = point_stop\[k\]"
        lappend lines "  let tmax = min(point_ramp\[k\] / 4, stop / $steps_per_run)"
        lappend lines "  tran \$&tmax \$&stop 0 \$&tmax"
        lappend lines "  set file = \"${prefix}_{\$&k}.txt\""
        lappend lines "  wrdata \$file [join $columns { }]"
        lappend lines "  let steps = length(time)"
        lappend lines "  echo \"${prefix}_{\$&k}.steps = \$&steps\""
        lappend lines "  destroy all"
        lappend lines "  let k = k + 1"
        lappend lines "end"
        lappend lines "quit" ".endc" ".end"
        return [join $lines \n]
    }

    # A straight ramp for a moving pin, a constant for the others. A pin with
    # its own levels keeps the ramp time of the full-rail slew, as sign-off does.
    proc source_points {pin level movers slew_ns vdd {levels {}}} {
        variable edge_start
        lassign [swing $levels $pin $level $vdd] from to
        if {$pin ni $movers} {
            return [list 0 $from 1 $from]
        }
        return [list 0 $from $edge_start $from [expr {$edge_start + [ramp_time $slew_ns]}] $to 1 $to]
    }

    # Voltages of a pin at its starting value and after it moves
    proc swing {levels pin level vdd} {
        return [list [levels::voltage $levels $pin $level $vdd] \
            [levels::voltage $levels $pin [expr {!$level}] $vdd]]
    }

    # The step counts of a table run, each under the limit
    proc check_steps {values prefix count} {
        variable max_steps
        for {set k 0} {$k < $count} {incr k} {
            set name ${prefix}_$k.steps
            if {![dict exists $values $name]} { error "$prefix point $k printed no step count" }
            if {[dict get $values $name] > $max_steps} {
                error "$prefix point $k took [dict get $values $name] steps, over $max_steps"
            }
        }
    }

    # LEAKAGE DECK
    # One instance per state, each with its own sources, and one operating point.
    # Every source that sits above 0 V counts, since a driven input such as a
    # sense amplifier's line can draw static current.
    proc leakage_deck {corner title netlist cell ports states {levels {}}} {
        set vdd [dict get $corner vdd]
        set lines [list [deck::header $corner $title]]
        lappend lines ".include \"$netlist\""
        set index 0
        foreach state $states {
            lappend lines ".subckt state$index"
            lappend lines "xdut [string tolower [join $ports { }]] $cell"
            lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
            dict for {pin level} $state {
                set node [string tolower $pin]
                lappend lines "v$node $node 0 [levels::voltage $levels $pin $level $vdd]"
            }
            lappend lines ".ends" "x$index state$index"
            incr index
        }
        lappend lines ".control" "op"
        set index 0
        foreach state $states {
            set terms [list "- $vdd * i(v.x$index.vvdd)"]
            dict for {pin level} $state {
                set voltage [levels::voltage $levels $pin $level $vdd]
                if {$voltage != 0} { lappend terms "- $voltage * i(v.x$index.v[string tolower $pin])" }
            }
            lappend lines "let leakage$index = [join $terms { }]"
            lappend lines "print leakage$index"
            incr index
        }
        lappend lines "quit" ".endc" ".end"
        return [join $lines \n]
    }
}
