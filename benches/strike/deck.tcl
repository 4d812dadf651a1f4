namespace eval strike {

    # SOLVER
    # A strike's outcome has hundreds of mV of margin, so the bench keeps
    # ngspice's own step control with a 50 ps ceiling. On 27 strikes at tt this
    # moved the struck node's extreme by at most 4 mV and an output's time on
    # the wrong side by at most 4 ps against a 10 ps ceiling with trtol=0.15,
    # in a third of the time.
    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16"
    variable tmax 50e-12
    variable max_steps 20000

    # NETLISTS
    # Nets named in a subcircuit's device and capacitor lines
    proc named_nets {path cell} {
        if {![file readable $path]} { error "no netlist $path" }
        set channel [open $path]
        set text [regsub -all {\n\s*\+} [read $channel] " "]
        close $channel
        set nets {}
        set inside 0
        set found 0
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set inside [string equal -nocase [lindex $words 1] $cell]
                if {$inside} { incr found }
                continue
            }
            if {$first eq ".ends"} { set inside 0; continue }
            if {!$inside || $first eq "" || [string index $first 0] eq "*"} continue
            # A subcircuit instance's nets run up to its model, the word before
            # the first parameter
            set kind [string index $first 0]
            if {$kind eq "x"} {
                set end [lsearch -glob [lrange $words 1 end] *=*]
                if {$end < 0} { set end [expr {[llength $words] - 1}] }
                set last [expr {$end - 1}]
            } elseif {[dict exists {m 4 c 2 r 2} $kind]} {
                set last [dict get {m 4 c 2 r 2} $kind]
            } else {
                error "$path: cannot read the line '$line' of $cell"
            }
            if {$last < 1} { error "$path: '$line' of $cell names no net" }
            foreach net [lrange $words 1 $last] { dict set nets $net 1 }
        }
        if {$found != 1} { error "$path holds $found subcircuits $cell, not one" }
        return [dict keys $nets]
    }

    # Kit cell netlist and the driver's port order
    proc kit_cells {} {
        return [file join [deck::kit_root ihp-sg13g2] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    }

    proc driver_ports {path} {
        variable driver
        set ports [plan::ports $path $driver]
        foreach port {X A VDD VSS} {
            if {$port ni $ports} { error "$driver in $path has no port $port" }
        }
        return $ports
    }

    # Clock corner points for a mode, four pairs so that every alter has the same length
    proc clock_points {mode edge vdd} {
        variable clock_slew
        set ramp [expr {$clock_slew / 0.6}]
        switch -- $mode {
            low  { return [list 0 0 1e-9 0 2e-9 0 1 0] }
            high { return [list 0 $vdd 1e-9 $vdd 2e-9 $vdd 1 $vdd] }
            edge {
                return [list 0 0 [expr {$edge - $ramp / 2}] 0 [expr {$edge + $ramp / 2}] $vdd 1 $vdd]
            }
        }
        error "no clock mode '$mode'"
    }

    # CIRCUIT
    # The cell holding, its reset pins on kit buffers with their load, the
    # state from .ic on the parameter 'stored', and an idle source on every
    # node that a strike may reach
    proc circuit {facts title header netlist kit vdd library nodes} {
        variable options
        variable driver
        variable reset_pins
        variable reset_wire
        set cell [dict get $facts cell]
        set ports [dict get $facts ports]

        set lines [list "* $title" ".include \"$header\"" ".option $options abstol=[expr {$vdd * 1e-9}]"]
        lappend lines ".include \"$netlist\"" ".include \"$kit\"" ".param stored=0"
        lappend lines "xdut [join [lmap port $ports {string tolower $port}] { }] $cell"
        lappend lines "vvdd vdd 0 \{vdd\}" "vvss vss 0 0"
        lappend lines "v[string tolower [dict get $facts clock]] [string tolower [dict get $facts clock]] 0\
            pwl([join [clock_points low "" $vdd] { }])"
        dict for {pin level} [dict get $facts hold] {
            lappend lines "v[string tolower $pin] [string tolower $pin] 0 [expr {$level ? "\{vdd\}" : 0}]"
        }
        foreach pin [dict get $facts against] {
            lappend lines "v[string tolower $pin] [string tolower $pin] 0 \{vdd*(1-stored)\}"
        }

        set order [driver_ports $kit]
        foreach pin [dict get $facts resets] {
            set net [string tolower $pin]
            set load [expr {($reset_pins - 1) * [liberty_reader::pin_capacitance $library $cell $pin] + $reset_wire}]
            set map [dict create X $net A ${net}_in VDD vdd VSS vss]
            lappend lines "xdrive_$net [join [lmap port $order {dict get $map $port}] { }] $driver"
            lappend lines "v${net}_in ${net}_in 0 \{vdd\}"
            lappend lines "cload_$net $net 0 [format %.6g $load]"
        }

        set terms {}
        dict for {name same} [dict get $facts storage] {
            lappend terms "v([node $facts $name])=\{[expr {$same ? "stored" : "(1-stored)"}]*vdd\}"
        }
        lappend lines ".ic [join $terms { }]"

        set index 0
        foreach net $nodes {
            lappend lines [pulse::source istrike$index [node $facts $net] 0 1]
            incr index
        }
        return $lines
    }

    # Vectors written for every run: judged names first, then the struck nets
    proc judged {facts} {
        return [concat [dict keys [dict get $facts storage]] [dict keys [dict get $facts outputs]]]
    }

    proc vectors {facts names} {
        return [join [lmap name $names {format "v(%s)" [node $facts $name]}] { }]
    }

    # The stop time keeps every digit, because the judge reads the run at it
    proc run_lines {name stop vectors} {
        variable tmax
        return [list \
            "tran 1e-12 [format %.15g $stop] 0 $tmax" \
            "wrdata $name.txt $vectors" \
            "let steps = length(time)" \
            "echo \"$name.steps = \$&steps\"" \
            "destroy all"]
    }

    # REFERENCE DECK
    # No strike: each stored value in each clock mode, every struckable node written
    proc reference_deck {facts timing circuit names vdd} {
        set lines $circuit
        lappend lines ".control" "set wr_singlescale"
        set clock [string tolower [dict get $facts clock]]
        set runs {}
        foreach stored {0 1} {
            lappend lines "alterparam stored=$stored" "reset"
            foreach mode {low high edge} {
                set points [clock_points $mode [dict get $timing $mode edge] $vdd]
                lappend lines "alter @v$clock\[pwl\] = \[ [join $points { }] \]"
                set name ref_${stored}_$mode
                lappend lines {*}[run_lines $name [dict get $timing $mode stop] [vectors $facts $names]]
                lappend runs $name
            }
        }
        lappend lines "quit" ".endc" ".end"
        return [list [join $lines \n] $runs]
    }

    # STRIKE DECK
    # Strikes grouped by stored value, so that the circuit is read again only
    # when the .ic state changes
    proc strike_deck {facts timing circuit nodes strikes vdd} {
        variable charge
        set lines $circuit
        lappend lines ".control" "set wr_singlescale"
        set clock [string tolower [dict get $facts clock]]
        set judged [judged $facts]
        set runs {}
        foreach stored {0 1} {
            lappend lines "alterparam stored=$stored" "reset"
            foreach strike $strikes {
                if {[dict get $strike stored] != $stored} continue
                set index [lsearch -exact $nodes [dict get $strike net]]
                if {$index < 0} { error "[dict get $strike net] has no strike source" }
                set mode [dict get $strike clock]
                set amplitude [pulse::signed $charge [expr {[dict get $strike sense] eq "down"}]]
                set name strike_[dict get $strike id]
                lappend lines "alter @v$clock\[pwl\] = \[ [join [clock_points $mode [dict get $timing $mode edge] $vdd] { }] \]"
                lappend lines [pulse::alter istrike$index $amplitude [dict get $strike time]]
                lappend lines {*}[run_lines $name [stop $strike $timing] [vectors $facts [concat $judged [list [dict get $strike net]]]]]
                lappend lines [pulse::alter istrike$index 0 1]
                lappend runs $name
            }
        }
        lappend lines "quit" ".endc" ".end"
        return [list [join $lines \n] $runs]
    }
}
