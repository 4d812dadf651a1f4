namespace eval strike {

    # SETTINGS
    variable charge 100e-15
    variable settle 0.2e-9          ;# from the .ic state to the first strike
    variable after 2e-9             ;# strike to judgement
    variable clock_slew 80e-12      ;# 20 % to 80 %
    variable edge_points 3
    # A node within this fraction of a rail sits there; between the two bands it
    # is struck both ways
    variable rail_band 0.1

    # Reset nets: the kit buffer that drives each one in the block, the pins on
    # it (the cell's own pin included) and the wire. Less wire deepens a dip, so
    # the figure is the low end of the block's estimate.
    variable driver sg13g2_buf_1
    variable reset_pins 20
    variable reset_wire 50e-15

    variable hardened {}

    proc hardened {cell body} {
        variable hardened
        set entry [dict create hold {} against {}]
        foreach {key value} $body {
            if {![dict exists $entry $key]} { error "hardened $cell: unknown key '$key'" }
            dict set entry $key $value
        }
        if {[dict exists $hardened $cell]} { error "hardened $cell is given twice" }
        dict set hardened $cell $entry
    }

    proc load_hardened {path} {
        variable hardened
        set hardened {}
        namespace eval ::strike::reader {}
        interp alias {} ::strike::reader::hardened {} ::strike::hardened
        if {[catch {namespace eval ::strike::reader [list source $path]} message]} {
            error "$path: $message"
        }
        return $hardened
    }

    # CELL FACTS
    # What the bench needs of one cell: its ports, clock, reset pins, holding
    # pins, storage nodes, outputs and the nets of its node file
    proc facts {cell description entry table ports} {
        if {[dict size [dict get $description ff]] == 0} { error "$cell has no ff in its description" }
        set clock [dict get $description ff clocked_on]
        set resets [dict get $description together]
        if {[llength $resets] != 2} { error "$cell needs two reset pins that move together, not '$resets'" }
        foreach pin [concat [list $clock] $resets [dict keys [dict get $entry hold]] [dict get $entry against]] {
            if {$pin ni $ports} { error "$cell has no port $pin" }
        }
        set outputs {}
        dict for {output body} [dict get $description outputs] {
            switch -- [dict get $body function] {
                IQ  { dict set outputs $output 1 }
                IQN { dict set outputs $output 0 }
                default { error "$cell: output $output is neither IQ nor IQN" }
            }
        }
        set storage {}
        foreach latch {slave master} {
            lassign [dict get $description storage $latch] same complement
            foreach node $same { dict set storage $node 1 }
            foreach node $complement { dict set storage $node 0 }
        }
        dict for {node sense} $storage {
            if {![dict exists $table $node]} { error "$cell: storage node $node is not in its node file" }
        }
        set path {}
        dict for {net body} $table {
            if {[dict get $body path] eq "yes"} { lappend path $net }
        }
        return [dict create cell $cell ports $ports clock $clock resets $resets \
            hold [dict get $entry hold] against [dict get $entry against] \
            outputs $outputs storage $storage nets [dict keys $table] path $path]
    }

    # Expected level of every judged name when the cell stores 'stored'
    proc expected {facts stored} {
        set levels {}
        foreach key {storage outputs} {
            dict for {name same} [dict get $facts $key] {
                dict set levels $name [expr {$same ? $stored : !$stored}]
            }
        }
        return $levels
    }

    # ngspice node of a net of the cell or of a pin
    proc node {facts net} {
        if {$net in [dict get $facts ports]} { return [string tolower $net] }
        return "xdut.$net"
    }

    # EDGE WINDOW
    # The largest setup and hold of any pin in the cell's Liberty group, in s.
    # check::library has held the library to ns and pF.
    proc window {library cell} {
        set group [liberty_reader::child $library cell $cell]
        set found {setup_rising {} hold_rising {}}
        foreach pin [liberty_reader::children $group pin] {
            foreach timing [liberty_reader::children $pin timing] {
                set type [liberty_reader::attribute $timing timing_type none]
                if {![dict exists $found $type]} continue
                foreach name {rise_constraint fall_constraint} {
                    foreach table [liberty_reader::children $timing $name] {
                        foreach row [liberty_reader::table_values $table] {
                            foreach value $row { dict lappend found $type $value }
                        }
                    }
                }
            }
        }
        dict for {type values} $found {
            if {[llength $values] == 0} { error "$cell has no $type constraint in its Liberty" }
        }
        set setup [expr {[tcl::mathfunc::max {*}[dict get $found setup_rising]] * 1e-9}]
        set hold [expr {[tcl::mathfunc::max {*}[dict get $found hold_rising]] * 1e-9}]
        if {$setup <= 0} { error "$cell has no positive setup time, so no window before its edge" }
        if {$hold <= -2 * $setup} { error "$cell's hold window ends before it starts" }
        return [dict create setup $setup hold $hold]
    }

    # Offsets from the clock edge, from twice the setup time before it to the
    # hold time after it
    proc offsets {window} {
        variable edge_points
        if {$edge_points < 2} { error "an edge window needs at least two strike times" }
        set start [expr {-2 * [dict get $window setup]}]
        set end [dict get $window hold]
        set result {}
        for {set index 0} {$index < $edge_points} {incr index} {
            lappend result [expr {$start + ($end - $start) * $index / ($edge_points - 1)}]
        }
        return $result
    }

    # TIMES
    # The run of each clock mode: the clock edge (if any), strike times and stop
    proc timing {window} {
        variable settle
        variable after
        set edge [expr {$settle + 2 * [dict get $window setup]}]
        set last [expr {$edge + [lindex [offsets $window] end]}]
        return [dict create \
            low  [dict create edge "" stop [expr {$settle + $after}]] \
            high [dict create edge "" stop [expr {$settle + $after}]] \
            edge [dict create edge $edge stop [expr {max($edge, $last) + $after}]]]
    }

    # PLAN
    # Every strike of a cell before its sense is known: holding strikes on every
    # net and output, edge strikes on the write path and outputs, and reset-net
    # strikes in both holding phases and at the edge times
    proc plan {facts window} {
        variable settle
        set outputs [dict keys [dict get $facts outputs]]
        set held [concat [dict get $facts nets] $outputs]
        set edged [concat [dict get $facts path] $outputs]
        set resets [dict get $facts resets]
        set offsets [offsets $window]
        set edge [dict get [timing $window] edge edge]

        set strikes {}
        foreach stored {0 1} {
            foreach clock {low high} {
                foreach net $held {
                    lappend strikes [dict create case hold net $net stored $stored clock $clock offset "" time $settle]
                }
            }
            foreach offset $offsets {
                foreach net $edged {
                    lappend strikes [dict create case edge net $net stored $stored clock edge \
                        offset $offset time [expr {$edge + $offset}]]
                }
            }
            foreach net $resets {
                foreach clock {low high} {
                    lappend strikes [dict create case reset net $net stored $stored clock $clock offset "" time $settle]
                }
                foreach offset $offsets {
                    lappend strikes [dict create case reset net $net stored $stored clock edge \
                        offset $offset time [expr {$edge + $offset}]]
                }
            }
        }
        return $strikes
    }

    # Senses from a node's level before the strike: down from 1, up from 0,
    # both from a level between the rail bands
    proc senses {level vdd} {
        variable rail_band
        if {![string is double -strict $level]} { error "a node level must be a number, not '$level'" }
        if {$level >= (1 - $rail_band) * $vdd} { return down }
        if {$level <= $rail_band * $vdd} { return up }
        return {down up}
    }

    # Each planned strike once for every sense its net's reference level asks
    # for; 'level' is a command that gives the level of a strike's net
    proc sensed {strikes vdd level} {
        set result {}
        foreach strike $strikes {
            foreach sense [senses [{*}$level $strike] $vdd] {
                lappend result [dict merge $strike [dict create sense $sense id [llength $result]]]
            }
        }
        return $result
    }

    # Judging times: 2 ns after the strike and the end of the run
    proc judge_times {strike timing} {
        variable after
        set stop [stop $strike $timing]
        set times [list [expr {[dict get $strike time] + $after}]]
        if {$stop > [lindex $times 0] + 1e-15} { lappend times $stop }
        return $times
    }

    proc stop {strike timing} {
        variable after
        set mode [dict get $timing [dict get $strike clock]]
        set edge [dict get $mode edge]
        set start [dict get $strike time]
        if {$edge ne "" && $edge > $start} { set start $edge }
        return [expr {$start + $after}]
    }
}
