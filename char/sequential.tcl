namespace eval sequential {

    # CONSTRAINT RUNS
    # Both pins of a constraint take a 50 ps slew, which is what sign-off gives the
    # edges of its own constraint runs, and the outputs carry the lightest load of
    # the tables. The first edge comes after the state set by .ic has settled.
    variable constraint_slew 0.05
    variable constraint_load 0.001
    variable constraint_start 0.15e-9
    variable constraint_tail 2e-9
    variable constraint_step 20e-12
    variable resolution 1e-12

    # Failing and passing ends of the search for each kind (s)
    variable intervals {
        setup {-0.4e-9 1.6e-9}
        hold {-1.6e-9 0.4e-9}
        recovery {-0.4e-9 1.6e-9}
        removal {-1.6e-9 0.4e-9}
        pulse {0.02e-9 2.0e-9}
    }

    # Time that a table run adds for the clock-to-output delay itself
    variable settle 1e-9

    # Most states sampled for each leakage condition and for each pin's own energy
    variable leakage_samples 6
    variable leakage_time 2e-9
    variable quiet_samples 1

    # Change of standing supply power (W) past which a run's energy is not taken
    variable standing_change 1e-6

    # MODEL
    proc is_sequential {description} {
        return [expr {[dict size [dict get $description ff]] > 0}]
    }

    proc levels {description vector q} {
        return [dict merge $vector [dict create IQ $q IQN [expr {1 - $q}]]]
    }

    proc next_value {description vector q} {
        return [logic::evaluate [dict get $description ff next_state] [levels $description $vector $q]]
    }

    proc cleared {description vector} {
        return [logic::evaluate [dict get $description ff clear] $vector]
    }

    proc clock {description} {
        return [dict get $description ff clocked_on]
    }

    # Stored value once the pins in 'moved' turn over
    proc step {description vector q moved} {
        set clock [clock $description]
        set after [logic::flip $vector $moved]
        if {[cleared $description $after]} { return [list $after 0] }
        if {$clock in $moved && ![dict get $vector $clock] && [dict get $after $clock]} {
            set q [next_value $description $vector $q]
        }
        return [list $after $q]
    }

    # Output levels in a state
    proc shown {description vector q} {
        set result {}
        dict for {output entry} [dict get $description outputs] {
            dict set result $output [logic::evaluate [dict get $entry function] [levels $description $vector $q]]
        }
        return $result
    }

    # Pins named in an expression
    proc names {expression} {
        return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression]]
    }

    # A whole input vector: pins the side leaves out hold the clock low and the
    # clear inactive, and 'pins' are set to 'level'
    proc vector {description side pins level} {
        set clear [names [dict get $description ff clear]]
        set high {}
        foreach pin $clear { dict set high $pin 1 }
        set inactive [expr {![logic::evaluate [dict get $description ff clear] $high]}]
        set result {}
        foreach pin [dict get $description inputs] {
            if {$pin in $pins} {
                dict set result $pin $level
            } elseif {[dict exists $side $pin]} {
                dict set result $pin [dict get $side $pin]
            } elseif {$pin in $clear} {
                dict set result $pin $inactive
            } else {
                dict set result $pin 0
            }
        }
        dict for {follower leader} [logic::copies $description] {
            dict set result $follower [dict get $result $leader]
        }
        return $result
    }

    # RACES
    # Every constrained pin, kind, edge and side state whose order against the
    # clock changes what is stored. Each race gives its start, the pins of its
    # two events, which event is the clock's edge, and the outputs before and after.
    proc races {description} {
        set clock [clock $description]
        set clear [names [dict get $description ff clear]]
        set result {}
        dict for {pin sides} [dict get $description races] {
            set movers [logic::movers $description $pin]
            set resets [expr {$pin in $clear}]
            set kinds [expr {$resets ? {recovery removal} : {setup hold}}]
            foreach kind $kinds {
                set found 0
                foreach edge {rise fall} {
                    set level [expr {$edge eq "rise"}]
                    set index 0
                    foreach side $sides {
                        set start [vector $description $side $movers [expr {!$level}]]
                        set race [race $description $kind $start $movers $clock]
                        if {$race eq ""} {
                            if {!$resets} {
                                error "$pin $kind $edge: side state $side is no race against $clock"
                            }
                            continue
                        }
                        lappend result [dict merge $race [dict create kind $kind pin $pin edge $edge index $index]]
                        incr index
                        set found 1
                    }
                }
                if {!$found} { error "$pin $kind: no side state makes a race" }
            }
        }
        return $result
    }

    # One race from a start vector, with the stored value picked so that the
    # outputs switch where they can; empty where the order makes no difference
    proc race {description kind start movers clock} {
        set first [expr {$kind in {setup recovery} ? $movers : [list $clock]}]
        set second [expr {$kind in {setup recovery} ? [list $clock] : $movers}]
        set choices {}
        foreach q {0 1} {
            if {[cleared $description $start] && $q} continue
            lassign [step $description $start $q $first] middle between
            lassign [step $description $middle $between $second] end works
            lassign [step $description $start $q $second] other_middle other_between
            lassign [step $description $other_middle $other_between $first] other_end lost
            if {$works == $lost} continue
            set before [shown $description $start $q]
            set after [shown $description $end $works]
            lappend choices [dict create start $start q $q first $first second $second \
                reference [expr {$kind in {setup recovery} ? "second" : "first"}] \
                before $before after $after switches [expr {$before ne $after}]]
        }
        foreach choice $choices {
            if {[dict get $choice switches]} { return $choice }
        }
        return [lindex $choices 0]
    }

    # Pulses: each listed side state and each direction whose pulse changes the outputs
    proc pulses {description} {
        set clock [clock $description]
        set result {}
        dict for {pin sides} [dict get $description pulses] {
            set movers [logic::movers $description $pin]
            set index 0
            foreach side $sides {
                if {![dict exists $side IQ]} { error "$pin pulse: side state $side gives no IQ" }
                set q [dict get $side IQ]
                set found 0
                foreach edge {rise fall} {
                    set level [expr {$edge eq "rise"}]
                    set start [vector $description [dict remove $side IQ] $movers [expr {!$level}]]
                    if {[cleared $description $start] && $q} continue
                    lassign [step $description $start $q $movers] middle between
                    lassign [step $description $middle $between $movers] end works
                    set before [shown $description $start $q]
                    set after [shown $description $end $works]
                    if {$before eq $after} continue
                    set reference [expr {$pin eq $clock && $edge eq "fall" ? "second" : "first"}]
                    lappend result [dict create kind pulse pin $pin edge $edge index $index start $start q $q \
                        first $movers second $movers reference $reference before $before after $after switches 1]
                    set found 1
                }
                if {!$found} { error "$pin pulse: side state $side changes no output in either direction" }
                incr index
            }
        }
        return $result
    }

    # STATES
    # .ic lines that set the two latches: the slave holds q, and the master holds
    # q with the clock high or the value it passes on with the clock low
    proc initial {description vector q vdd {instance xdut}} {
        set clock [clock $description]
        set master [expr {[dict get $vector $clock] ? $q : [next_value $description $vector $q]}]
        if {[cleared $description $vector]} {
            set master 0
        }
        set lines {}
        foreach {latch value} [list slave $q master $master] {
            lassign [dict get $description storage $latch] same complement
            set terms {}
            foreach node $same {
                lappend terms "v($instance.$node)=[expr {$value ? $vdd : 0}]"
            }
            foreach node $complement {
                lappend terms "v($instance.$node)=[expr {$value ? 0 : $vdd}]"
            }
            lappend lines ".ic [join $terms { }]"
        }
        return $lines
    }

    # Every legal input vector and stored value, in a fixed order
    proc all_states {description} {
        set result {}
        foreach vector [logic::vectors $description] {
            foreach q {0 1} {
                if {$q && [cleared $description $vector]} continue
                lappend result [list $vector $q]
            }
        }
        return $result
    }

    # At most 'count' items spread evenly over a list
    proc spread {items count} {
        set total [llength $items]
        if {$total <= $count} { return $items }
        if {$count == 1} { return [list [lindex $items [expr {($total - 1) / 2}]]] }
        set result {}
        for {set index 0} {$index < $count} {incr index} {
            lappend result [lindex $items [expr {($index * ($total - 1)) / ($count - 1)}]]
        }
        return $result
    }

    # States in which a pin turns over to 'level' and no output moves, under a condition
    proc quiet_states {description pin level when} {
        set movers [logic::movers $description $pin]
        set result {}
        foreach state [all_states $description] {
            lassign $state vector q
            if {[dict get $vector $pin] == $level} continue
            set conditions [dict merge $vector [shown $description $vector $q]]
            if {![logic::evaluate $when $conditions]} continue
            lassign [step $description $vector $q $movers] after stored
            if {[shown $description $vector $q] ne [shown $description $after $stored]} continue
            lappend result $state
        }
        return $result
    }

    # Every legal state in which a pin turns over to 'level' and no output
    # moves, less those in 'taken', grouped by the .ic lines that set their
    # latches, since one ngspice process can only run states that share them
    proc capacitance_groups {description pin level taken vdd} {
        set groups {}
        foreach state [quiet_states $description $pin $level 1] {
            if {$state in $taken} continue
            lassign $state vector q
            dict lappend groups [initial $description $vector $q $vdd] $state
        }
        return $groups
    }
}

namespace eval sequential {

    variable readers {}

    proc node {pin} { return [string tolower $pin] }

    # JOBS
    proc jobs {cell description corner netlist ports} {
        variable readers
        variable settle
        set vdd [dict get $corner vdd]
        set outputs [dict keys [dict get $description outputs]]
        set jobs {}

        # Tables: every pulse side state whose first edge alone moves the outputs
        set points [bench::table_points]
        foreach pulse [pulses $description] {
            set movers [logic::movers $description [dict get $pulse pin]]
            set start [dict get $pulse start]
            set q [dict get $pulse q]
            lassign [step $description $start $q $movers] after stored
            set before [shown $description $start $q]
            set shown [shown $description $after $stored]
            if {$before eq $shown} continue
            set name "$cell.table.[dict get $pulse pin].[dict get $pulse edge].[dict get $pulse index]"
            if {[dict exists $readers $name]} continue
            set prefix [plan::prefix $name]
            set columns [concat [lmap pin $movers {string cat "v(" [node $pin] ")"}] \
                [lmap output $outputs {string cat "v(" [node $output] ")"}] "i(vvdd)"]
            lappend jobs [dict create name $name \
                deck [bench::transient_deck $corner $name $netlist $cell $ports $start $movers $points $columns $prefix \
                    outputs $outputs fixed [initial $description $start $q $vdd] settle $settle] \
                expect {}]
            dict set readers $name [dict create type table prefix $prefix columns $columns points $points \
                pin [dict get $pulse pin] movers $movers edge [dict get $pulse edge] before $before after $shown]
        }

        # Each pin's own energy and capacitance, in quiet states under each condition
        set copies [logic::copies $description]
        set taken {}
        set clock [clock $description]
        set timed [concat [list $clock] [names [dict get $description ff clear]]]
        foreach pin [dict get $description inputs] {
            if {[dict exists $copies $pin]} continue
            if {![dict exists $description energy $pin]} { error "$cell: pin $pin has no energy conditions" }
            set movers [logic::movers $description $pin]
            set pin_points [expr {$pin in $timed ? [lmap slew $bench::slews {list $slew $bench::probe_load}] \
                : [list [list $bench::probe_slew $bench::probe_load]]}]
            set condition 0
            foreach when [dict get $description energy $pin] {
                foreach level {1 0} {
                    set states [quiet_states $description $pin $level $when]
                    if {[llength $states] == 0} { error "$cell: no quiet state turns $pin over under '$when'" }
                    set index 0
                    foreach state [spread $states $sequential::quiet_samples] {
                        lassign $state start q
                        set name "$cell.pin.$pin.$condition.$level.$index"
                        set prefix [plan::prefix $name]
                        set columns [concat [lmap mover $movers {string cat "v(" [node $mover] ")"}] \
                            [lmap mover $movers {string cat "i(v" [node $mover] ")"}] \
                            [lmap output $outputs {string cat "v(" [node $output] ")"}] "i(vvdd)"]
                        lappend jobs [dict create name $name \
                            deck [bench::transient_deck $corner $name $netlist $cell $ports $start $movers $pin_points \
                                $columns $prefix outputs $outputs fixed [initial $description $start $q $vdd] settle $settle] \
                            expect {}]
                        dict set readers $name [dict create type pin prefix $prefix columns $columns points $pin_points \
                            pin $pin movers $movers when $when edge [expr {$level ? "rise" : "fall"}] \
                            before [shown $description $start $q]]
                        dict lappend taken [list $pin $level] $state
                        incr index
                    }
                    incr condition
                }
            }
        }

        # Each pin's capacitance in the quiet states that no energy run takes
        foreach pin [dict get $description inputs] {
            if {[dict exists $copies $pin]} continue
            set movers [logic::movers $description $pin]
            set columns [concat [lmap mover $movers {string cat "v(" [node $mover] ")"}] \
                [lmap mover $movers {string cat "i(v" [node $mover] ")"}] \
                [lmap output $outputs {string cat "v(" [node $output] ")"}]]
            foreach level {1 0} {
                # States that an energy run above has already taken are left out,
                # so none runs twice: those runs measure the capacitance at the
                # same probe slew and load, and greatest_capacitances takes the
                # greatest over both kinds of run
                set skip [expr {[dict exists $taken [list $pin $level]] ? [dict get $taken [list $pin $level]] : {}}]
                set index 0
                dict for {fixed states} [capacitance_groups $description $pin $level $skip $vdd] {
                    set name "$cell.capacitance.$pin.$level.$index"
                    set prefix [plan::prefix $name]
                    lappend jobs [dict create name $name \
                        deck [capacitance_deck $corner $name $netlist $cell $ports $states $movers $columns $prefix \
                            $outputs $fixed] \
                        expect {}]
                    dict set readers $name [dict create type capacitance prefix $prefix columns $columns \
                        pin $pin movers $movers edge [expr {$level ? "rise" : "fall"}] \
                        before [lmap state $states {shown $description {*}$state}]]
                    incr index
                }
            }
        }

        # Constraints, each a search of its own
        foreach race [concat [races $description] [pulses $description]] {
            set name "$cell.[dict get $race kind].[dict get $race pin].[dict get $race edge].[dict get $race index]"
            lappend jobs [constraint_job $name $description $corner $netlist $cell $ports $race]
            dict set readers $name [dict create type constraint kind [dict get $race kind] pin [dict get $race pin] \
                edge [dict get $race edge]]
        }

        # Leakage, sampled in each condition
        set name "$cell.leakage"
        set states {}
        set owners {}
        foreach when [dict get $description leakage] {
            set matched {}
            foreach state [all_states $description] {
                lassign $state vector q
                if {[logic::evaluate $when [dict merge $vector [shown $description $vector $q]]]} {
                    lappend matched $state
                }
            }
            if {[llength $matched] == 0} { error "$cell: leakage condition '$when' matches no state" }
            foreach state [spread $matched $sequential::leakage_samples] {
                lappend states $state
                lappend owners $when
            }
        }
        lappend jobs [dict create name $name deck [leakage_deck $corner $name $netlist $cell $ports $description $states] \
            expect [concat [lmap index [lsearch -all $states *] {string cat leakage $index}] \
                [lmap index [lsearch -all $states *] {string cat stored $index}]]]
        dict set readers $name [dict create type leakage states $states owners $owners]
        return $jobs
    }

    # One constraint: a deck that ngspice holds open while the search alters
    # the moving pins' sources, and the search's own description
    proc constraint_job {name description corner netlist cell ports race} {
        variable constraint_slew
        variable constraint_load
        variable constraint_start
        variable constraint_tail
        variable constraint_step
        variable resolution
        variable intervals
        set vdd [dict get $corner vdd]
        set start [dict get $race start]
        set lines [list [deck::header $corner $name]]
        lappend lines ".include \"$netlist\""
        lappend lines "xdut [string tolower [join $ports { }]] $cell"
        lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
        dict for {pin level} $start {
            set volts [expr {$level ? $vdd : 0}]
            lappend lines "v[node $pin] [node $pin] 0 pwl(0 $volts 1 $volts)"
        }
        foreach output [dict keys [dict get $description outputs]] {
            lappend lines "cload_[node $output] [node $output] 0 [expr {$constraint_load * 1e-12}]"
        }
        lappend lines {*}[initial $description $start [dict get $race q] $vdd]
        lappend lines ".end"

        set levels {}
        foreach pin [concat [dict get $race first] [dict get $race second]] {
            dict set levels $pin [dict get $start $pin]
        }
        set outputs {}
        dict for {output level} [dict get $race after] {
            dict set outputs $output [dict create start [dict get $race before $output] expected $level]
        }
        set spec [dict create deck $name.sp vdd $vdd ramp [bench::ramp_time $constraint_slew] \
            start [expr {$constraint_start + [bench::ramp_time $constraint_slew]}] tail $constraint_tail \
            step $constraint_step ends [dict get $intervals [dict get $race kind]] resolution $resolution \
            first [dict get $race first] second [dict get $race second] levels $levels \
            reference [dict get $race reference] outputs $outputs]
        return [dict create name $name deck [join $lines \n] files [list $name.job $spec] \
            command [list tclsh [file join $::sequential::here constraint.tcl] $name.job] expect {value runs}]
    }

    # Quiet runs of one pin and edge from states that share their .ic lines,
    # one transient each at the probe slew and load. Every input's source is
    # altered to the next state between runs.
    proc capacitance_deck {corner title netlist cell ports states movers columns prefix outputs fixed} {
        variable settle
        set vdd [dict get $corner vdd]
        set slew $bench::probe_slew
        set load $bench::probe_load
        set lines [list [deck::header $corner $title]]
        lappend lines ".include \"$netlist\""
        lappend lines "xdut [string tolower [join $ports { }]] $cell"
        lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
        dict for {pin level} [lindex $states 0 0] {
            lappend lines "v[node $pin] [node $pin] 0 pwl([join [bench::source_points $pin $level $movers $slew $vdd] { }])"
        }
        foreach output $outputs {
            lappend lines "cload_[node $output] [node $output] 0 [expr {$load * 1e-12}]"
        }
        lappend lines {*}$fixed

        set stop [expr {[bench::run_time $slew $load] + $settle}]
        set tmax [expr {min([bench::ramp_time $slew] / 4, $stop / $bench::steps_per_run)}]
        lappend lines ".control" "set wr_singlescale"
        set k 0
        foreach state $states {
            dict for {pin level} [lindex $state 0] {
                lappend lines "alter @v[node $pin]\[pwl\] = \[ [join [bench::source_points $pin $level $movers $slew $vdd] { }] \]"
            }
            lappend lines "tran $tmax $stop 0 $tmax" "wrdata ${prefix}_$k.txt [join $columns { }]"
            lappend lines "let steps = length(time)" "echo \"${prefix}_$k.steps = \$&steps\"" "destroy all"
            incr k
        }
        lappend lines "quit" ".endc" ".end"
        return [join $lines \n]
    }

    # An instance for each state, its storage nodes set by .ic, and a quiet
    # transient long enough for every node to settle; the supplies' power at
    # its end is the state's leakage. An operating point from .nodeset alone
    # can settle a latch at the wrong value, so each instance also reports
    # its stored value.
    proc leakage_deck {corner title netlist cell ports description states} {
        variable leakage_time
        set vdd [dict get $corner vdd]
        set lines [list [deck::header $corner $title]]
        lappend lines ".include \"$netlist\""
        set index 0
        foreach state $states {
            lassign $state vector q
            lappend lines ".subckt state$index"
            lappend lines "xdut [string tolower [join $ports { }]] $cell"
            lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
            dict for {pin level} $vector {
                lappend lines "v[node $pin] [node $pin] 0 [expr {$level ? $vdd : 0}]"
            }
            lappend lines ".ends" "x$index state$index"
            lappend lines {*}[initial $description $vector $q $vdd x$index.xdut]
            incr index
        }
        set first [lindex [dict keys [dict get $description outputs]] 0]
        lappend lines ".control" "tran [expr {$leakage_time / 4}] $leakage_time"
        set index 0
        foreach state $states {
            lassign $state vector q
            set terms [list "- $vdd * i(v.x$index.vvdd)"]
            dict for {pin level} $vector {
                if {$level} { lappend terms "- $vdd * i(v.x$index.v[node $pin])" }
            }
            lappend lines "let power = [join $terms { }]" "let leakage$index = power\[length(power) - 1\]" \
                "print leakage$index"
            lappend lines "let level = v(x$index.[node $first])" "let stored$index = level\[length(level) - 1\]" \
                "print stored$index"
            incr index
        }
        lappend lines "quit" ".endc" ".end"
        return [join $lines \n]
    }
}

set ::sequential::here [file dirname [file normalize [info script]]]

namespace eval sequential {

    # FIGURES
    # Delay, slew and supply energy of each switching output at every point of a
    # table run. The energy is the event's, less leakage and the load's CV2.
    proc table_figures {reader folder corner} {
        set vdd [dict get $corner vdd]
        set pin [lindex [dict get $reader movers] 0]
        set pin_edge [dict get $reader edge]
        set result {}
        set k 0
        foreach point [dict get $reader points] {
            lassign $point slew load
            set wave [figures::waveform $folder [dict get $reader prefix] $k [dict get $reader columns]]
            set times [dict get $wave time]
            if {[catch {
                set energy ""
                if {[steady $wave $vdd]} {
                    set energy [expr {[figures::internal_energy $wave $vdd] - $load * 1e-12 * $vdd * $vdd}]
                }
                dict for {output level} [dict get $reader after] {
                    if {$level == [dict get $reader before $output]} continue
                    set edge [expr {$level ? "rise" : "fall"}]
                    set values [dict get $wave [figures::node $output]]
                    measure::settled $values [expr {$level ? $vdd : 0.0}] $vdd [node $output]
                    set delay [measure::delay $times [dict get $wave [figures::node $pin]] $pin_edge \
                        $values $edge $vdd $bench::edge_start]
                    set slew [measure::slew $times $values $edge $vdd $bench::edge_start]
                    dict lappend result [list $output $edge] [list $delay $slew $energy]
                }
            } message]} {
                error "[dict get $reader prefix] point $k: $message"
            }
            incr k
        }
        return $result
    }

    # Capacitance of each moving pin at the probe slew and the energy at every
    # point of a quiet run, whose outputs must stay within a tenth of the swing
    proc pin_figures {reader folder corner} {
        set vdd [dict get $corner vdd]
        set capacitances {}
        set energies {}
        set k 0
        foreach point [dict get $reader points] {
            lassign $point slew load
            set wave [figures::waveform $folder [dict get $reader prefix] $k [dict get $reader columns]]
            if {[catch {
                quiet_outputs $wave [dict get $reader before] $vdd
                if {$slew == $bench::probe_slew} {
                    foreach mover [dict get $reader movers] {
                        dict set capacitances $mover [figures::capacitance $wave $mover $vdd]
                    }
                }
                if {![steady $wave $vdd]} {
                    error "the supply current at the end differs from that at the start, so the energy is not the edge's"
                }
                lappend energies [figures::internal_energy $wave $vdd]
            } message]} {
                error "[dict get $reader prefix] point $k: $message"
            }
            incr k
        }
        if {[dict size $capacitances] == 0} { error "[dict get $reader prefix] has no run at the probe slew" }
        return [dict create capacitances $capacitances energies $energies]
    }

    # Capacitance of each moving pin in every state of a capacitance run
    proc capacitance_figures {reader folder corner} {
        set vdd [dict get $corner vdd]
        set result {}
        set k 0
        foreach before [dict get $reader before] {
            set wave [figures::waveform $folder [dict get $reader prefix] $k [dict get $reader columns]]
            if {[catch {
                quiet_outputs $wave $before $vdd
                foreach mover [dict get $reader movers] {
                    dict lappend result $mover [figures::capacitance $wave $mover $vdd]
                }
            } message]} {
                error "[dict get $reader prefix] state $k: $message"
            }
            incr k
        }
        return $result
    }

    # Every output of a quiet run within a tenth of the swing of its rail
    proc quiet_outputs {wave before vdd} {
        dict for {output level} $before {
            set target [expr {$level ? $vdd : 0.0}]
            foreach value [dict get $wave [figures::node $output]] {
                if {abs($value - $target) > 0.1 * $vdd} {
                    error "[node $output] leaves its rail in a run that should move no output"
                }
            }
        }
    }

    # Whether a run ends drawing the same standing current it started with. A
    # state change that starts or stops a fight between drivers does not.
    proc steady {wave vdd} {
        variable standing_change
        set currents [dict get $wave i(vvdd)]
        return [expr {abs([lindex $currents end] - [lindex $currents 0]) * $vdd < $standing_change}]
    }

    proc mean_by_point {lists} {
        set count [llength [lindex $lists 0]]
        set result {}
        for {set index 0} {$index < $count} {incr index} {
            set total 0.0
            foreach list $lists {
                if {[llength $list] != $count} { error "energy lists of unequal length" }
                set total [expr {$total + [lindex $list $index]}]
            }
            lappend result [expr {$total / [llength $lists]}]
        }
        return $result
    }

    # Leakage (pW) of each sampled state by condition. A state whose first
    # output ended at the wrong level has lost what it stored.
    proc leakage_figures {reader values description vdd} {
        set first [lindex [dict keys [dict get $description outputs]] 0]
        set result {}
        set index 0
        foreach state [dict get $reader states] when [dict get $reader owners] {
            foreach name [list leakage$index stored$index] {
                if {![dict exists $values $name]} { error "the leakage run gave no $name" }
            }
            set expected [dict get [shown $description {*}$state] $first]
            set stored [expr {[dict get $values stored$index] > $vdd / 2}]
            if {$stored != $expected} {
                error "leakage state $index lost its stored value"
            }
            dict lappend result $when [expr {[dict get $values leakage$index] * 1e12}]
            incr index
        }
        return $result
    }

    # The greatest value of each constraint over its side states
    proc worst_constraints {found} {
        set result {}
        foreach {key value} $found {
            if {![string is double -strict $value]} { error "constraint $key has no value" }
            if {![dict exists $result $key] || $value > [dict get $result $key]} {
                dict set result $key $value
            }
        }
        return $result
    }

    # ASSEMBLY
    proc assemble {cell description corner results area} {
        variable readers
        set vdd [dict get $corner vdd]
        set clock [clock $description]
        set copies [logic::copies $description]
        set tables {}
        set pins {}
        set quiet_capacitances {}
        set found {}
        set leakage {}
        dict for {name reader} $readers {
            if {![string match "$cell.*" $name]} continue
            if {![dict exists $results $name]} { error "job $name has no result" }
            set folder [dict get $results $name folder]
            set values [dict get $results $name values]
            switch -- [dict get $reader type] {
                table {
                    bench::check_steps $values [dict get $reader prefix] [llength [dict get $reader points]]
                    set pin [dict get $reader pin]
                    dict for {key points} [table_figures $reader $folder $corner] {
                        dict lappend tables [list $pin {*}$key] $points
                    }
                }
                pin {
                    bench::check_steps $values [dict get $reader prefix] [llength [dict get $reader points]]
                    lappend pins [dict merge $reader [pin_figures $reader $folder $corner]]
                }
                capacitance {
                    bench::check_steps $values [dict get $reader prefix] [llength [dict get $reader before]]
                    lappend quiet_capacitances [dict merge $reader \
                        [dict create capacitances [capacitance_figures $reader $folder $corner]]]
                }
                constraint {
                    lappend found [list [dict get $reader pin] [dict get $reader kind] [dict get $reader edge]] \
                        [dict get $values value]
                }
                leakage {
                    set leakage [leakage_figures $reader $values $description $vdd]
                }
            }
        }
        set constraints [worst_constraints $found]

        set figures [dict create area $area inputs {} outputs {}]
        dict set figures ff [dict merge {names {IQ IQN}} [dict get $description ff]]

        # Leakage: each condition is the mean of the states sampled in it
        set conditions {}
        set all {}
        dict for {when powers} $leakage {
            lappend conditions $when [characterise::mean $powers]
            lappend all [characterise::mean $powers]
        }
        if {[llength $all] == 0} { error "$cell: no leakage run" }
        dict set figures default_leakage [characterise::mean $all]
        dict set figures leakage $conditions

        # A pin's own energy at each edge, the mean of its quiet states
        set quiet {}
        foreach run $pins {
            dict lappend quiet [list [dict get $run pin] [dict get $run edge]] [dict get $run energies]
        }

        # Inputs; a pin that copies another takes its figures
        foreach pin [dict get $description inputs] {
            set leader [expr {[dict exists $copies $pin] ? [dict get $copies $pin] : $pin}]
            set groups {}
            foreach run $pins {
                if {[dict get $run pin] ne $leader} continue
                dict lappend groups [list [dict get $run when] [dict get $run edge]] [dict get $run energies]
            }
            if {[catch {greatest_capacitances [concat $pins $quiet_capacitances] $pin $leader} greatest]} {
                error "$cell: $greatest"
            }
            lassign $greatest rise_capacitance fall_capacitance
            set power {}
            foreach when [dict get $description energy $leader] {
                set group [dict create when $when]
                foreach edge {rise fall} {
                    set energies [mean_by_point [dict get $groups [list $when $edge]]]
                    dict set group $edge [lmap energy $energies {expr {$energy * 1e12}}]
                }
                dict set group template [expr {[llength [dict get $group rise]] == 1 ? "scalar" : "energy_template_5"}]
                lappend power $group
            }
            set entry [dict create capacitance [measure::greatest [list $rise_capacitance $fall_capacitance]] \
                rise_capacitance $rise_capacitance fall_capacitance $fall_capacitance power $power \
                clock [expr {$pin eq $clock}] constraints {}]
            foreach kind {setup hold recovery removal pulse} {
                set group [dict create]
                foreach edge {rise fall} {
                    set key [list $leader $kind $edge]
                    if {[dict exists $constraints $key]} {
                        dict set group $edge [expr {[dict get $constraints $key] * 1e9}]
                    }
                }
                if {[dict size $group] == 0} continue
                if {$kind eq "pulse"} {
                    dict set group related $pin
                    dict set group type min_pulse_width
                } else {
                    dict set group related $clock
                    dict set group type ${kind}_rising
                }
                dict lappend entry constraints $group
            }
            dict set figures inputs $pin $entry
        }

        # Outputs: one timing group for each related pin and kind of event
        dict for {output entry} [dict get $description outputs] {
            set data [dict create function [dict get $entry function] timing {} power {}]
            foreach pin [dict get $entry related] {
                set leader [expr {[dict exists $copies $pin] ? [dict get $copies $pin] : $pin}]
                set group [dict create pin $pin]
                set energy {}
                foreach edge {rise fall} {
                    set key [list $leader $output $edge]
                    if {![dict exists $tables $key]} continue
                    set starts [dict get $tables $key]
                    dict set group cell_$edge [figures::greatest_by_point \
                        [lmap points $starts {lmap point $points {expr {[lindex $point 0] * 1e9}}}]]
                    dict set group ${edge}_transition [figures::greatest_by_point \
                        [lmap points $starts {lmap point $points {expr {[lindex $point 1] * 1e9}}}]]

                    # The event's energy less the pin's own, shared by the outputs that switch
                    set pin_edge [expr {$pin eq $clock ? "rise" : [reader_edge $cell $leader]}]
                    set own [mean_by_point [dict get $quiet [list $leader $pin_edge]]]
                    set shares [llength [switching $description]]
                    set events {}
                    foreach points $starts {
                        if {"" in [lmap point $points {lindex $point 2}]} continue
                        lappend events [lmap point $points slew_own [expand $own [llength $points]] {
                            expr {([lindex $point 2] - $slew_own) / $shares * 1e12}
                        }]
                    }
                    if {[llength $events] == 0} { error "$cell: no run of $pin to $output $edge ends as it started" }
                    dict set energy $edge [figures::greatest_by_point $events]
                }
                if {[dict size $group] == 1} continue
                if {$pin eq $clock} {
                    dict set group type rising_edge
                    dict set group sense non_unate
                } else {
                    set out_edge [expr {[dict exists $group cell_fall] ? "fall" : "rise"}]
                    dict set group type [expr {$out_edge eq "fall" ? "clear" : "preset"}]
                    dict set group sense [expr {$out_edge eq [reader_edge $cell $leader] ? "positive_unate" : "negative_unate"}]
                }
                dict lappend data timing $group
                if {[dict size $energy] > 0} {
                    dict lappend data power [dict merge [dict create pin $pin] $energy]
                }
            }
            dict set figures outputs $output $data
        }
        return $figures
    }

    # A pin's greatest capacitance (pF) for each edge over the quiet runs of its
    # leader, energy runs with one figure each and capacitance runs with one
    # for every state
    proc greatest_capacitances {runs pin leader} {
        set found {rise {} fall {}}
        foreach run $runs {
            if {[dict get $run pin] ne $leader} continue
            foreach capacitance [dict get $run capacitances $pin] {
                dict lappend found [dict get $run edge] [expr {abs($capacitance) * 1e12}]
            }
        }
        if {[llength [dict get $found rise]] == 0 || [llength [dict get $found fall]] == 0} {
            error "pin $pin has no capacitance run for both edges"
        }
        return [list [measure::greatest [dict get $found rise]] [measure::greatest [dict get $found fall]]]
    }

    # Outputs that a stored value drives
    proc switching {description} {
        return [dict keys [dict get $description outputs]]
    }

    # The edge of a pin in its table runs
    proc reader_edge {cell pin} {
        variable readers
        dict for {name reader} $readers {
            if {[dict get $reader type] eq "table" && [dict get $reader pin] eq $pin && [string match "$cell.*" $name]} {
                return [dict get $reader edge]
            }
        }
        error "$cell: pin $pin has no table run"
    }

    # A pin's own energy by slew, one entry for each slew of a table of 'count' points
    proc expand {own count} {
        set loads [expr {$count / [llength $own]}]
        set result {}
        foreach value $own {
            lappend result {*}[lrepeat $loads $value]
        }
        if {[llength $result] != $count} { error "own energy has [llength $own] slews for a table of $count points" }
        return $result
    }
}
