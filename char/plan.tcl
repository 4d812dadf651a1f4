namespace eval plan {

    # CELL VIEWS
    # Port order of the extracted subcircuit
    proc ports {netlist cell} {
        if {![file readable $netlist]} { error "no extracted netlist $netlist" }
        set channel [open $netlist]
        set text [read $channel]
        close $channel
        set text [regsub -all {\n\+} $text " "]
        foreach line [split $text \n] {
            if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
                return [lmap port $rest {
                    if {[string first = $port] >= 0} break
                    set port
                }]
            }
        }
        error "$netlist has no subcircuit $cell"
    }

    # Area from the SIZE line of the cell's LEF macro
    proc area {lef cell} {
        if {![file readable $lef]} { error "no LEF $lef" }
        set channel [open $lef]
        set text [read $channel]
        close $channel
        set inside 0
        foreach line [split $text \n] {
            if {[regexp "^\\s*MACRO\\s+(\\S+)" $line -> name]} {
                set inside [expr {$name eq $cell}]
            }
            if {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
                if {![string is double -strict $width] || ![string is double -strict $height]} {
                    error "$lef: unreadable SIZE of $cell"
                }
                return [expr {round($width * $height * 1e6) / 1e6}]
            }
        }
        error "$lef gives no SIZE for $cell"
    }

    proc check_ports {description ports cell} {
        set described [concat [dict get $description inputs] [dict keys [dict get $description outputs]] VDD VSS]
        foreach pin $described {
            if {$pin ni $ports} { error "$cell: port $pin of the description is not in the netlist ($ports)" }
        }
        foreach port $ports {
            if {$port ni $described} {
                error "$cell: netlist port $port has no description"
            }
        }
    }

    # JOBS
    # Each job is one ngspice run. 'readers' keeps, for each job, what its
    # waveforms mean, so that collect can turn them into figures.
    variable readers

    # ngspice vector names take no dots or dashes
    proc prefix {name} {
        return [string tolower [string map {. _ - _} $name]]
    }

    proc key {vector} {
        return [join [lmap {pin value} $vector {string cat $pin $value}] _]
    }

    proc jobs {cell description corner netlist ports {levels {}}} {
        variable readers
        set vdd [dict get $corner vdd]
        set outputs [dict keys [dict get $description outputs]]
        set jobs {}
        set points [bench::table_points]

        # Tables: one run per stimulus, shared by the pins of a pair
        set stimuli {}
        foreach output $outputs {
            foreach arc [logic::arcs $description $output] {
                foreach start [dict get $arc starts] {
                    set name "$cell.$output.[dict get $arc kind].[key $start].[join [dict get $arc movers] -]"
                    if {![dict exists $stimuli $name]} {
                        dict set stimuli $name [dict create output $output start $start \
                            kind [dict get $arc kind] movers [dict get $arc movers] arcs {}]
                    }
                    dict with stimuli $name { lappend arcs $arc }
                }
            }
        }
        dict for {name stimulus} $stimuli {
            dict with stimulus {}
            set entry [dict get $description outputs $output]
            set after [logic::flip $start $movers]
            set pulls {}
            if {$kind eq "enable"} {
                # Start at the rail opposite to the one the output will reach
                set level [logic::evaluate [dict get $entry function] $after]
                dict set pulls $output [preset_pulls [expr {1 - $level}]]
            } elseif {$kind eq "disable"} {
                set level [logic::evaluate [dict get $entry function] $start]
                dict set pulls $output [release_pulls [expr {1 - $level}]]
            }
            set prefix [prefix $name]
            set columns [concat [lmap pin $movers {string cat "v(" [string tolower $pin] ")"}] \
                "v([string tolower $output])" "i(vvdd)"]
            lappend jobs [dict create name $name \
                deck [bench::transient_deck $corner $name $netlist $cell $ports $start $movers \
                    $points $columns $prefix outputs $outputs pulls $pulls levels $levels] \
                expect {}]
            dict set readers $name [dict create type table prefix $prefix columns $columns \
                output $output arcs $arcs start $start points $points levels $levels]
        }

        # Pins: every input group from every legal state, at the mid load over the slews
        set pin_points [lmap slew $bench::slews {list $slew $bench::probe_load}]
        set groups {}
        foreach pin [dict get $description inputs] {
            set movers [logic::movers $description $pin]
            if {$movers ni $groups} { lappend groups $movers }
        }
        foreach movers $groups {
            foreach start [logic::vectors $description] {
                set after [logic::flip $start $movers]
                set pulls {}
                set quiet 1
                foreach output $outputs {
                    set entry [dict get $description outputs $output]
                    set on_before [logic::enabled $entry $start]
                    set on_after [logic::enabled $entry $after]
                    if {$on_before && $on_after} {
                        if {[logic::evaluate [dict get $entry function] $start] != [logic::evaluate [dict get $entry function] $after]} {
                            set quiet 0
                        }
                    } elseif {!$on_before} {
                        # Hold a floating output where it will be driven, so that it does not move
                        set level [expr {$on_after ? [logic::evaluate [dict get $entry function] $after] : 0}]
                        dict set pulls $output [preset_pulls $level]
                    }
                }
                set name "$cell.pin.[key $start].[join $movers -]"
                set prefix [prefix $name]
                set columns [concat [lmap pin $movers {string cat "v(" [string tolower $pin] ")"}] \
                    [lmap pin $movers {string cat "i(v" [string tolower $pin] ")"}] \
                    [lmap output $outputs {string cat "v(" [string tolower $output] ")"}] "i(vvdd)"]
                lappend jobs [dict create name $name \
                    deck [bench::transient_deck $corner $name $netlist $cell $ports $start $movers \
                        $pin_points $columns $prefix outputs $outputs pulls $pulls levels $levels] \
                    expect {}]
                dict set readers $name [dict create type pin prefix $prefix columns $columns \
                    movers $movers start $start quiet $quiet points $pin_points levels $levels]
            }
        }

        # Three-state outputs: capacitance with the driver off, from the output's own source
        foreach output $outputs {
            set entry [dict get $description outputs $output]
            if {![dict exists $entry three_state]} continue
            foreach start [logic::vectors $description] {
                if {[logic::enabled $entry $start]} continue
                foreach level {0 1} {
                    set name "$cell.off.$output.[key $start].$level"
                    set prefix [prefix $name]
                    set node [string tolower $output]
                    set columns [list "v($node)" "i(v$node)"]
                    set others [lsearch -all -inline -not -exact $outputs $output]
                    lappend jobs [dict create name $name \
                        deck [bench::transient_deck $corner $name $netlist $cell $ports \
                            [dict merge $start [list $output $level]] [list $output] \
                            [list [list $bench::probe_slew $bench::probe_load]] $columns $prefix \
                            outputs $others] \
                        expect {}]
                    dict set readers $name [dict create type off prefix $prefix columns $columns \
                        output $output level $level]
                }
            }
        }

        # Leakage in every legal state
        set states [logic::vectors $description]
        if {[llength $states] == 0} { set states [list {}] }
        set name "$cell.leakage"
        lappend jobs [dict create name $name \
            deck [bench::leakage_deck $corner $name $netlist $cell $ports $states $levels] \
            expect [lmap index [lsearch -all $states *] {string cat leakage $index}]]
        dict set readers $name [dict create type leakage states $states]

        return $jobs
    }

    # Pull sources (conductance waveforms) that hold an output at a level, then let go
    proc preset_pulls {level} {
        set conductance $bench::preset_conductance
        lassign $bench::preset_release release_start release_end
        set held [list 0 $conductance $release_start $conductance $release_end 0 1 0]
        set idle [list 0 0 1 0]
        return [expr {$level ? [list $idle $held] : [list $held $idle]}]
    }

    # A steady pull towards a rail, for disabled outputs
    proc release_pulls {level} {
        set conductance [expr {1.0 / $bench::disable_resistance}]
        set steady [list 0 $conductance 1 $conductance]
        set idle [list 0 0 1 0]
        return [expr {$level ? [list $idle $steady] : [list $steady $idle]}]
    }
}
