set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {sim/corner.tcl sim/deck.tcl sim/pool.tcl char/levels.tcl char/logic.tcl char/measure.tcl
              char/bench.tcl char/plan.tcl char/figures.tcl char/sequential.tcl char/liberty.tcl} {
    source [file join $root $file]
}

namespace eval characterise {

    proc usage {} {
        return "usage: tclsh char/characterise.tcl -corner CORNER \[-jobs N\] -out FILE.lib\
            \[-limits FILE\] \[-config FILE\] \[-cells FILE\] \[-netlists DIR\] \[-lef DIR\] \[-run DIR\] CELL ..."
    }

    proc options {arguments} {
        set options [dict create corner "" jobs [pool::default_workers] out "" \
            limits spec/zexbar.limits.toml config signoff/zexbar.toml cells char/cells.tcl netlists build/extracted \
            lef build/lef run ""]
        set cells {}
        while {[llength $arguments] > 0} {
            set arguments [lassign $arguments word]
            if {[string index $word 0] eq "-"} {
                set key [string range $word 1 end]
                if {![dict exists $options $key] || [llength $arguments] == 0} {
                    error "unknown or incomplete option $word\n[usage]"
                }
                set arguments [lassign $arguments value]
                dict set options $key $value
            } else {
                lappend cells $word
            }
        }
        foreach key {corner out} {
            if {[dict get $options $key] eq ""} { error "-$key is required\n[usage]" }
        }
        if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
            error "-jobs must be a positive whole number"
        }
        if {[llength $cells] == 0} { error "no cells given\n[usage]" }
        if {[dict get $options run] eq ""} {
            dict set options run [file join build char [dict get $options corner]]
        }
        dict set options cells_list $cells
        return $options
    }

    # ASSEMBLY
    # Turns the runs of one cell into the figures that the Liberty writer takes
    proc assemble {cell description corner results area} {
        set vdd [dict get $corner vdd]
        set arcs {}
        set pins {}
        set off {}
        set leakage {}
        dict for {name reader} $plan::readers {
            if {![string match "$cell.*" $name]} continue
            if {![dict exists $results $name]} { error "job $name has no result" }
            set folder [dict get $results $name folder]
            set values [dict get $results $name values]
            switch -- [dict get $reader type] {
                table {
                    bench::check_steps $values [dict get $reader prefix] [llength [dict get $reader points]]
                    dict for {key points} [figures::table $reader $folder $corner] {
                        dict lappend arcs $key $points
                    }
                }
                pin {
                    bench::check_steps $values [dict get $reader prefix] [llength [dict get $reader points]]
                    lappend pins [dict merge $reader [figures::pin $reader $folder $corner]]
                }
                off {
                    bench::check_steps $values [dict get $reader prefix] 1
                    dict lappend off [dict get $reader output] [figures::off $reader $folder $corner]
                }
                leakage {
                    set index 0
                    foreach state [dict get $reader states] {
                        lappend leakage $state [dict get $values leakage$index]
                        incr index
                    }
                }
            }
        }

        set figures [dict create area $area inputs {} outputs {}]

        # Leakage: each condition is the mean of the legal states it covers
        set states_power {}
        foreach {state power} $leakage {
            lappend states_power [expr {$power * 1e12}]
        }
        if {[llength $states_power] == 0} { error "$cell: no leakage run" }
        dict set figures default_leakage [mean $states_power]
        set conditions {}
        foreach when [dict get $description leakage] {
            set matched {}
            foreach {state power} $leakage {
                if {[logic::evaluate $when $state]} { lappend matched [expr {$power * 1e12}] }
            }
            if {[llength $matched] == 0} { error "$cell: leakage condition '$when' matches no legal state" }
            lappend conditions $when [mean $matched]
        }
        dict set figures leakage $conditions

        # Inputs
        foreach pin [dict get $description inputs] {
            set rise {}
            set fall {}
            set groups {}
            foreach run $pins {
                if {$pin ni [dict get $run movers]} continue
                # With the amplifier enabled, its line's source current is the
                # transresistance current, not a charge, so only runs that move
                # no output give such a pin's capacitance
                if {[dict exists $run levels $pin] && ![dict get $run quiet]} continue
                set start [dict get $run start]
                set capacitance [expr {abs([dict get $run capacitances $pin]) * 1e12}]
                set edge [expr {[dict get $start $pin] ? "fall" : "rise"}]
                if {$edge eq "rise"} { lappend rise $capacitance } else { lappend fall $capacitance }
                if {[dict get $run quiet]} {
                    set side {}
                    dict for {other value} $start {
                        if {$other ni [dict get $run movers]} { dict set side $other $value }
                    }
                    dict set groups [logic::condition $side] $edge \
                        [lmap energy [dict get $run energies] {expr {$energy * 1e12}}]
                }
            }
            if {[llength $rise] == 0 || [llength $fall] == 0} {
                error "$cell: pin $pin has no capacitance run for both edges"
            }
            set power {}
            dict for {when edges} $groups {
                if {![dict exists $edges rise] || ![dict exists $edges fall]} continue
                if {$when eq ""} { set when 1 }
                lappend power [dict create when $when rise [dict get $edges rise] fall [dict get $edges fall]]
            }
            set rise_capacitance [measure::greatest $rise]
            set fall_capacitance [measure::greatest $fall]
            dict set figures inputs $pin [dict create \
                capacitance [measure::greatest [list $rise_capacitance $fall_capacitance]] \
                rise_capacitance $rise_capacitance fall_capacitance $fall_capacitance power $power]
        }

        # Outputs
        dict for {output entry} [dict get $description outputs] {
            set data [dict create function [dict get $entry function] timing {} power {}]
            if {[dict exists $entry three_state]} {
                dict set data three_state [dict get $entry three_state]
                if {![dict exists $off $output]} { error "$cell: no off-state run for $output" }
                dict set data capacitance [expr {[measure::greatest [dict get $off $output]] * 1e12}]
            }
            set cell_arcs [logic::arcs $description $output]
            foreach pin [dict get $entry related] {
                foreach {kind type} {combinational combinational enable three_state_enable disable three_state_disable} {
                    set group [dict create pin $pin type $type sense [logic::sense $cell_arcs $pin $kind]]
                    set energy {}
                    foreach edge {rise fall} {
                        set key [list $pin $kind $edge]
                        if {![dict exists $arcs $key]} continue
                        set starts [dict get $arcs $key]
                        set delays [lmap points $starts {lmap point $points {expr {[lindex $point 0] * 1e9}}}]
                        dict set group cell_$edge [figures::greatest_by_point $delays]
                        if {$kind eq "disable"} {
                            # OpenSTA wants a transition on every arc, and a released output
                            # has no edge of its own, so the delay table stands in for it
                            dict set group ${edge}_transition [dict get $group cell_$edge]
                        } else {
                            set slews [lmap points $starts {lmap point $points {expr {[lindex $point 1] * 1e9}}}]
                            set energies [lmap points $starts {lmap point $points {expr {[lindex $point 2] * 1e12}}}]
                            dict set group ${edge}_transition [figures::greatest_by_point $slews]
                            dict set energy $edge [figures::greatest_by_point $energies]
                        }
                    }
                    if {[dict size $group] == 3} continue
                    dict with data { lappend timing $group }
                    if {$kind eq "combinational" && [dict exists $energy rise] && [dict exists $energy fall]} {
                        dict with data {
                            lappend power [dict create pin $pin rise [dict get $energy rise] fall [dict get $energy fall]]
                        }
                    }
                }
            }
            dict set figures outputs $output $data
        }
        return $figures
    }

    proc mean {values} {
        set total 0.0
        foreach value $values { set total [expr {$total + $value}] }
        return [expr {$total / [llength $values]}]
    }

    # MAIN
    proc main {arguments} {
        set options [options $arguments]
        set corner [corner::lookup [dict get $options limits] [dict get $options corner]]
        set descriptions [logic::load [dict get $options cells]]
        set library "zexbar_[dict get $options corner]"

        set jobs {}
        set areas {}
        set plan::readers {}
        set sequential::readers {}
        foreach cell [dict get $options cells_list] {
            set description [logic::description $cell]
            set netlist [file normalize [file join [dict get $options netlists] $cell.spice]]
            set ports [plan::ports $netlist $cell]
            plan::check_ports $description $ports $cell
            dict set areas $cell [plan::area [file join [dict get $options lef] $cell.lef] $cell]
            set levels [levels::read [dict get $options config] $cell [dict get $corner vdd]]
            if {[sequential::is_sequential $description]} {
                lappend jobs {*}[sequential::jobs $cell $description $corner $netlist $ports]
            } else {
                lappend jobs {*}[plan::jobs $cell $description $corner $netlist $ports $levels]
            }
        }

        set started [clock milliseconds]
        set run [file normalize [dict get $options run]]
        file delete -force $run
        set results [pool::run $run $jobs [dict get $options jobs] [deck::spiceinit $corner]]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

        set lines [liberty::header $library $corner]
        foreach cell [dict get $options cells_list] {
            set description [logic::description $cell]
            if {[sequential::is_sequential $description]} {
                set figures [sequential::assemble $cell $description $corner $results [dict get $areas $cell]]
            } else {
                set figures [assemble $cell $description $corner $results [dict get $areas $cell]]
            }
            lappend lines {*}[liberty::cell $cell $figures]
        }
        lappend lines "\}"

        set out [dict get $options out]
        file mkdir [file dirname $out]
        set channel [open $out.part w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $out.part $out
        puts "wrote $out: [llength [dict get $options cells_list]] cells, [llength $jobs] ngspice runs\
            on [dict get $options jobs] workers in [format %.1f $seconds] s"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
