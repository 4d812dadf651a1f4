namespace eval logic {

    variable cells {}

    # CELL DESCRIPTIONS
    proc cell {name body} {
        variable cells
        set description [dict create inputs {} pairs {} together {} outputs {} leakage {} \
            ff {} storage {} races {} pulses {} energy {}]
        foreach {key value} $body {
            if {![dict exists $description $key]} {
                error "cell $name: unknown key '$key'"
            }
            dict set description $key $value
        }
        foreach key {pairs together} {
            if {[llength [dict get $description $key]] % 2 != 0} {
                error "cell $name: $key must be a list of leader and follower"
            }
            foreach {leader follower} [dict get $description $key] {
                foreach pin [list $leader $follower] {
                    if {$pin ni [dict get $description inputs]} {
                        error "cell $name: pair pin $pin is not an input"
                    }
                }
            }
        }
        if {[dict size [dict get $description ff]] > 0} {
            foreach key {clocked_on next_state clear} {
                if {![dict exists $description ff $key]} {
                    error "cell $name: ff has no $key"
                }
            }
            foreach key {slave master} {
                if {![dict exists $description storage $key] || [llength [dict get $description storage $key]] != 2} {
                    error "cell $name: storage needs the $key nodes at the stored value and at its complement"
                }
            }
        }
        dict for {output entry} [dict get $description outputs] {
            if {![dict exists $entry function]} {
                error "cell $name: output $output has no function"
            }
            foreach pin [dict get $entry related] {
                if {$pin ni [dict get $description inputs]} {
                    error "cell $name: related pin $pin of $output is not an input"
                }
            }
        }
        if {[dict exists $cells $name]} { error "cell $name is described twice" }
        dict set cells $name $description
    }

    proc load {path} {
        variable cells
        set cells {}
        namespace eval ::logic::reader {}
        interp alias {} ::logic::reader::cell {} ::logic::cell
        if {[catch {namespace eval ::logic::reader [list source $path]} message]} {
            error "$path: $message"
        }
        return $cells
    }

    proc description {name} {
        variable cells
        if {![dict exists $cells $name]} { error "cell $name has no description" }
        return [dict get $cells $name]
    }

    # BOOLEAN EXPRESSIONS
    # Liberty's operators: ! and ' for not, & * and space for and, | + for or, ^ for xor
    proc evaluate {expression assignment} {
        set text [string map {* & + |} $expression]
        set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()']|\S} $text]
        set tcl ""
        set ended 0
        set openings {}
        set group_start ""
        foreach token $tokens {
            if {$token eq "'"} {
                # A postfix not applies to the operand just closed
                if {!$ended} { error "'$expression' has a ' with nothing before it" }
                set tcl "[string range $tcl 0 [expr {$group_start - 1}]]!([string range $tcl $group_start end])"
                continue
            }
            set starts [regexp {^([A-Za-z_]|[01!(]$)} $token]
            if {$ended && $starts} {
                # Two operands side by side are an AND in Liberty
                append tcl " && "
            }
            set here [string length $tcl]
            if {[regexp {^[A-Za-z_]} $token]} {
                if {![dict exists $assignment $token]} {
                    error "'$expression' names $token, which has no value"
                }
                append tcl [dict get $assignment $token]
                set group_start $here
            } else {
                switch -- $token {
                    0 - 1 { append tcl $token; set group_start $here }
                    ! { append tcl $token }
                    ( { lappend openings $here; append tcl $token }
                    ) {
                        if {[llength $openings] == 0} { error "'$expression' has an unbalanced )" }
                        set group_start [lindex $openings end]
                        set openings [lrange $openings 0 end-1]
                        append tcl $token
                    }
                    & { append tcl " && " }
                    | { append tcl " || " }
                    ^ { append tcl " ^ " }
                    default { error "'$expression' has an unknown symbol '$token'" }
                }
            }
            set ended [regexp {^([A-Za-z_]|[01)]$)} $token]
        }
        if {[catch {expr "bool($tcl)"} value]} {
            error "'$expression' cannot be evaluated: $value"
        }
        return [expr {$value ? 1 : 0}]
    }

    # LEGAL STATES
    proc followers {description} {
        set result {}
        foreach {leader follower} [dict get $description pairs] {
            dict set result $follower $leader
        }
        return $result
    }

    # Pins that always equal a leader
    proc copies {description} {
        set result {}
        foreach {leader follower} [dict get $description together] {
            dict set result $follower $leader
        }
        return $result
    }

    # Every legal input vector, followers set to the complement of their leaders
    # and copies to their leaders' value
    proc vectors {description} {
        set followers [followers $description]
        set copies [copies $description]
        set free [lmap pin [dict get $description inputs] {
            if {[dict exists $followers $pin] || [dict exists $copies $pin]} continue
            set pin
        }]
        set result {}
        set count [llength $free]
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set vector {}
            set index 0
            foreach pin $free {
                dict set vector $pin [expr {($code >> ($count - 1 - $index)) & 1}]
                incr index
            }
            dict for {follower leader} $followers {
                dict set vector $follower [expr {1 - [dict get $vector $leader]}]
            }
            dict for {follower leader} $copies {
                dict set vector $follower [dict get $vector $leader]
            }
            set ordered {}
            foreach pin [dict get $description inputs] {
                dict set ordered $pin [dict get $vector $pin]
            }
            lappend result $ordered
        }
        return $result
    }

    # The pins that move when one pin moves: the pin and its pair partner
    proc movers {description pin} {
        foreach {leader follower} [concat [dict get $description pairs] [dict get $description together]] {
            if {$pin eq $leader || $pin eq $follower} { return [list $leader $follower] }
        }
        return [list $pin]
    }

    proc flip {vector pins} {
        foreach pin $pins {
            dict set vector $pin [expr {1 - [dict get $vector $pin]}]
        }
        return $vector
    }

    proc enabled {entry vector} {
        if {![dict exists $entry three_state]} { return 1 }
        return [expr {![evaluate [dict get $entry three_state] $vector]}]
    }

    # ARCS
    # One arc per related pin, kind and output edge. Each holds the input vectors
    # before the edge ("starts") that show it; its table is the slowest of them.
    proc arcs {description output} {
        set entry [dict get $description outputs $output]
        set function [dict get $entry function]
        set arcs {}
        foreach pin [dict get $entry related] {
            set movers [movers $description $pin]
            set found {}
            foreach before [vectors $description] {
                set after [flip $before $movers]
                set on_before [enabled $entry $before]
                set on_after [enabled $entry $after]
                set pin_edge [expr {[dict get $after $pin] ? "rise" : "fall"}]
                if {$on_before && $on_after} {
                    set level_before [evaluate $function $before]
                    set level_after [evaluate $function $after]
                    if {$level_before == $level_after} continue
                    set kind combinational
                    set edge [expr {$level_after ? "rise" : "fall"}]
                } elseif {!$on_before && $on_after} {
                    set kind enable
                    set edge [expr {[evaluate $function $after] ? "rise" : "fall"}]
                } elseif {$on_before && !$on_after} {
                    # Liberty's disable rise is a low output let go, its fall a high one
                    set kind disable
                    set edge [expr {[evaluate $function $before] ? "fall" : "rise"}]
                } else {
                    continue
                }
                dict lappend found "$kind $edge" [list $before $pin_edge]
            }
            foreach key [lsort [dict keys $found]] {
                lassign $key kind edge
                set starts {}
                set pin_edges {}
                foreach item [dict get $found $key] {
                    lappend starts [lindex $item 0]
                    lappend pin_edges [lindex $item 1]
                }
                lappend arcs [dict create pin $pin movers $movers kind $kind edge $edge \
                    starts $starts pin_edges [lsort -unique $pin_edges]]
            }
        }
        return $arcs
    }

    # Timing sense of a pin's arcs of one kind, from the edges of the pin that show them
    proc sense {arcs pin kind} {
        set senses {}
        foreach arc $arcs {
            if {[dict get $arc pin] ne $pin || [dict get $arc kind] ne $kind} continue
            foreach pin_edge [dict get $arc pin_edges] {
                if {$kind eq "combinational"} {
                    lappend senses [expr {$pin_edge eq [dict get $arc edge] ? "positive_unate" : "negative_unate"}]
                } else {
                    lappend senses [expr {$pin_edge eq "rise" ? "positive_unate" : "negative_unate"}]
                }
            }
        }
        set senses [lsort -unique $senses]
        if {[llength $senses] == 1} { return [lindex $senses 0] }
        return non_unate
    }

    # A vector as a Liberty condition
    proc condition {vector} {
        set terms {}
        dict for {pin value} $vector {
            lappend terms [expr {$value ? $pin : "!$pin"}]
        }
        return [join $terms &]
    }
}
