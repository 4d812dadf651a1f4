set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach file {sim/corner.tcl sim/deck.tcl sim/pool.tcl sim/nodes.tcl char/logic.tcl char/plan.tcl
              char/liberty_reader.tcl char/check.tcl benches/strike/pulse.tcl benches/strike/judge.tcl
              benches/strike/plan.tcl benches/strike/deck.tcl} {
    source [file join $root $file]
}

namespace eval strike {

    variable workers 2

    proc environment {name} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: the bench runs under signoff, or with the SIGNOFF_ variables given"
        }
        return $::env($name)
    }

    proc write_text {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # JOBS
    proc pool_jobs {decks} {
        set jobs {}
        dict for {name entry} $decks {
            lassign $entry text runs
            lappend jobs [dict create name $name deck $text expect [lmap run $runs {format %s.steps $run}]]
        }
        return $jobs
    }

    proc check_steps {results decks} {
        variable max_steps
        dict for {name entry} $decks {
            set values [dict get $results $name values]
            foreach run [lindex $entry 1] {
                set steps [dict get $values $run.steps]
                if {$steps > $max_steps} { error "$name: $run took $steps steps, over $max_steps" }
            }
        }
    }

    # TABLE
    proc row_text {row outputs} {
        set offset [dict get $row offset]
        set glitches [dict get $row glitches]
        return [join [list [dict get $row cell] [dict get $row case] [dict get $row net] [dict get $row stored] \
            [dict get $row clock] [expr {$offset eq "" ? "-" : [format %.0f [expr {$offset * 1e12}]]}] \
            [dict get $row sense] [expr {[dict get $row flipped] ? "flip" : "held"}] \
            [expr {[llength [dict get $row wrong]] ? [join [dict get $row wrong] ,] : "-"}] \
            [expr {[dict get $row extreme] eq "" ? "-" : [format %.3f [dict get $row extreme]]}] \
            {*}[lmap output $outputs {
                expr {[dict exists $glitches $output] ? [format %.0f [expr {[dict get $glitches $output] * 1e12}]] : "-"}
            }]] \t]
    }

    proc table_text {rows outputs} {
        set lines [list [join [list cell case net stored clock offset_ps sense result wrong struck_extreme_V \
            {*}[lmap output $outputs {format %s_wrong_ps $output}]] \t]]
        foreach row $rows { lappend lines [row_text $row $outputs] }
        return "[join $lines \n]\n"
    }

    # SETUP
    # Facts, edge window, run times, struck nodes and circuit of one cell. Nets
    # of the node file that the netlist lacks are returned as absent.
    proc setup {cell netlist header vdd library entry kit} {
        set table [nodes::read [file join $::root cells $cell.nodes] [file join $::root cells $cell.cdl] $cell]
        set facts [facts $cell [logic::description $cell] $entry $table [plan::ports $netlist $cell]]
        set window [window $library $cell]
        set named [named_nets $netlist $cell]
        set absent [lmap net [dict get $facts nets] {expr {$net in $named ? [continue] : $net}}]
        dict set facts nets [lmap net [dict get $facts nets] {expr {$net in $named ? $net : [continue]}}]
        dict set facts path [lmap net [dict get $facts path] {expr {$net in $named ? $net : [continue]}}]
        set nodes [concat [dict get $facts nets] [dict keys [dict get $facts outputs]] [dict get $facts resets]]
        set circuit [circuit $facts "strike bench: $cell" $header $netlist $kit $vdd $library $nodes]
        return [dict create facts $facts window $window timing [timing $window] nodes $nodes circuit $circuit \
            absent $absent]
    }

    # One strike's row from its waveform file
    proc result {setup strike path vdd} {
        set facts [dict get $setup facts]
        set outputs [dict keys [dict get $facts outputs]]
        set wave [judge::waveform $path [concat [judged $facts] [list struck]]]
        set outcome [judge::outcome $wave [expected $facts [dict get $strike stored]] $outputs $vdd \
            [judge_times $strike [dict get $setup timing]] [dict get $strike time]]
        set extreme [judge::extreme $wave struck [dict get $strike sense] [dict get $strike time]]
        return [dict merge $strike [dict create cell [dict get $facts cell] extreme $extreme] $outcome]
    }

    # MAIN
    proc main {cells} {
        variable workers
        if {[llength $cells] == 0} { error "usage: run.tcl CELL ..." }
        set started [clock milliseconds]
        set folder [file normalize [environment SIGNOFF_DIR]]
        set netlist [file normalize [environment SIGNOFF_NETLIST]]
        set header [file normalize [environment SIGNOFF_HEADER]]
        set corner_name [environment SIGNOFF_CORNER]
        set vdd [environment SIGNOFF_VDD]
        set corner [corner::lookup [file join $::root spec zexbar.limits.toml] $corner_name]
        if {abs([dict get $corner vdd] - $vdd) > 1e-9} {
            error "corner $corner_name is at [dict get $corner vdd] V in the specification, not $vdd V"
        }
        foreach path [list $netlist $header] {
            if {![file readable $path]} { error "cannot read $path" }
        }

        set library [check::library [check::read_file [file join $::root lib zexbar_$corner_name.lib]] \
            zexbar_$corner_name $vdd]
        logic::load [file join $::root char cells.tcl]
        set entries [load_hardened [file join $::root benches strike cells.tcl]]
        set kit [kit_cells]

        # REFERENCE RUNS
        set setups {}
        set decks {}
        foreach cell $cells {
            if {![dict exists $entries $cell]} { error "$cell is not a hardened cell of the bench" }
            set setup [setup $cell $netlist $header $vdd $library [dict get $entries $cell] $kit]
            dict set setups $cell $setup
            dict with setup {
                dict set decks reference_$cell [reference_deck $facts $timing $circuit [concat [judged $facts] $nodes] $vdd]
            }
        }
        set spiceinit [deck::spiceinit $corner]
        set results [pool::run [file join $folder reference] [pool_jobs $decks] $workers $spiceinit]
        check_steps $results $decks

        # PLAN
        set strike_decks {}
        set rows {}
        dict for {cell setup} $setups {
            dict with setup {}
            set where [dict get $results reference_$cell folder]
            set names [concat [judged $facts] $nodes]
            set waves {}
            foreach stored {0 1} {
                foreach mode {low high edge} {
                    set wave [judge::waveform [file join $where ref_${stored}_$mode.txt] $names]
                    dict set waves $stored $mode $wave
                    set stop [dict get $timing $mode stop]
                    set outcome [judge::outcome $wave [expected $facts $stored] {} $vdd [list $stop] 0]
                    lappend rows [dict merge [dict create cell $cell case reference net - stored $stored clock $mode \
                        offset "" sense - extreme "" glitches {}] $outcome]
                }
            }
            set level [list apply {{waves facts strike} {
                set wave [dict get $waves [dict get $strike stored] [dict get $strike clock]]
                return [judge::value_at $wave [dict get $strike net] [dict get $strike time]]
            }} $waves $facts]
            set strikes [sensed [plan $facts $window] $vdd $level]
            # A net of the node file that the netlist lacks cannot be struck, so
            # it counts against the cell
            foreach net $absent {
                lappend rows [dict create cell $cell case absent net $net stored - clock - offset "" sense - \
                    extreme "" flipped 1 wrong - glitches {}]
            }
            dict set setups $cell strikes $strikes
            dict set strike_decks strike_$cell [strike_deck $facts $timing $circuit $nodes $strikes $vdd]
        }

        # STRIKES
        set results [pool::run [file join $folder strikes] [pool_jobs $strike_decks] $workers $spiceinit]
        check_steps $results $strike_decks
        set count 0
        dict for {cell setup} $setups {
            dict with setup {}
            set where [dict get $results strike_$cell folder]
            foreach strike $strikes {
                set path [file join $where strike_[dict get $strike id].txt]
                set row [result $setup $strike $path $vdd]
                lappend rows $row
                if {![dict get $row flipped]} { file delete $path }
                incr count
            }
        }

        # REPORT
        set outputs [lsort -unique [concat {*}[lmap {cell setup} $setups {dict keys [dict get $setup facts outputs]}]]]
        write_text [file join $folder strike_table.txt] [table_text $rows $outputs]
        set summary [judge::summary $rows]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        set absent [llength [lsearch -all -exact [lmap row $rows {dict get $row case}] absent]]
        set references [expr {[llength $rows] - $count - $absent}]
        puts "runs = [expr {$count + $references}]"
        puts "strikes = $count"
        puts "seconds = [format %.1f $seconds]"
        puts "unstruck_nets = $absent"
        puts "hard_flips = [dict get $summary flips]"
        puts "output_wrong_ps = [format %.1f [expr {[dict get $summary longest] * 1e12}]]"
        if {[llength [dict get $summary where]] > 0} {
            lassign [dict get $summary where] row output
            puts "longest wrong output: $output of [dict get $row cell], [dict get $row case] strike on\
                [dict get $row net] (clock [dict get $row clock], stored [dict get $row stored])"
        }
        puts "table: [file join $folder strike_table.txt]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {strike::main $argv} message]} {
        puts stderr "strike: $message"
        exit 1
    }
}
