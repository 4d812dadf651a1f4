namespace eval liberty_reader {}

# Parses Liberty text into nested groups. A group is a dict with keys
# type, name, attributes (a list of name value pairs, repeated names kept)
# and groups (a list of groups).
proc liberty_reader::parse {text} {
    # Comments and line continuations
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\\\n} $text " " text

    set tokens [tokenize $text]
    set position 0
    set top [parse_group_body tokens position 1]
    set groups [dict get $top groups]
    if {[llength $groups] != 1} {
        error "liberty: expected one library group, found [llength $groups]"
    }
    return [lindex $groups 0]
}

proc liberty_reader::tokenize {text} {
    set tokens {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        if {[string is space $char]} {
            incr i
            continue
        }
        if {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $char]
            incr i
            continue
        }
        if {$char eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                error "liberty: unterminated string"
            }
            lappend tokens [list string [string range $text [expr {$i + 1}] [expr {$end - 1}]]]
            set i [expr {$end + 1}]
            continue
        }
        if {![regexp -start $i -indices {[^\s(){}:;,"]+} $text range]} {
            error "liberty: unreadable text at character $i"
        }
        lassign $range first last
        lappend tokens [list word [string range $text $first $last]]
        set i [expr {$last + 1}]
    }
    return $tokens
}

proc liberty_reader::next_token {tokensVar positionVar} {
    upvar 1 $tokensVar tokens $positionVar position
    if {$position >= [llength $tokens]} {
        error "liberty: unexpected end of file"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc liberty_reader::expect {tokensVar positionVar punct} {
    upvar 1 $tokensVar tokens $positionVar position
    lassign [next_token tokens position] kind value
    if {$kind ne "punct" || $value ne $punct} {
        error "liberty: expected '$punct', found '$value'"
    }
}

proc liberty_reader::parse_group_body {tokensVar positionVar {top 0}} {
    upvar 1 $tokensVar tokens $positionVar position
    set attributes {}
    set groups {}
    while 1 {
        if {$position >= [llength $tokens]} {
            if {$top} {
                break
            }
            error "liberty: unexpected end of file inside a group"
        }
        lassign [next_token tokens position] kind value
        if {$kind eq "punct" && $value eq "\}" && !$top} {
            break
        }
        if {$kind ne "word"} {
            error "liberty: expected a name, found '$value'"
        }
        set name $value
        lassign [next_token tokens position] kind value
        if {$kind eq "punct" && $value eq ":"} {
            lassign [next_token tokens position] kind value
            if {$kind eq "punct"} {
                error "liberty: attribute $name has no value"
            }
            lappend attributes $name $value
            expect tokens position ";"
            continue
        }
        if {!($kind eq "punct" && $value eq "(")} {
            error "liberty: expected ':' or '(' after $name"
        }

        # Arguments up to the closing parenthesis
        set arguments {}
        while 1 {
            lassign [next_token tokens position] kind value
            if {$kind eq "punct" && $value eq ")"} {
                break
            }
            if {$kind eq "punct" && $value eq ","} {
                continue
            }
            if {$kind eq "punct"} {
                error "liberty: unexpected '$value' in the arguments of $name"
            }
            lappend arguments $value
        }

        lassign [next_token tokens position] kind value
        if {$kind eq "punct" && $value eq ";"} {
            lappend attributes $name $arguments
        } elseif {$kind eq "punct" && $value eq "\{"} {
            set body [parse_group_body tokens position]
            dict set body type $name
            dict set body name [join $arguments " "]
            lappend groups $body
        } else {
            error "liberty: expected ';' or '\{' after $name (...)"
        }
    }
    return [dict create type "" name "" attributes $attributes groups $groups]
}

# GROUP ACCESS
proc liberty_reader::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc liberty_reader::child {group type name} {
    foreach child [children $group $type] {
        if {[dict get $child name] eq $name} {
            return $child
        }
    }
    error "liberty: no $type $name in [dict get $group type] [dict get $group name]"
}

proc liberty_reader::only_child {group type} {
    set found [children $group $type]
    if {[llength $found] != 1} {
        error "liberty: [llength $found] $type groups in [dict get $group type] [dict get $group name]"
    }
    return [lindex $found 0]
}

proc liberty_reader::attribute {group name {default ""}} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    if {$default ne ""} {
        return $default
    }
    error "liberty: no $name in [dict get $group type] [dict get $group name]"
}

# A pin's capacitance attribute in farads, from a library in pF
proc liberty_reader::pin_capacitance {library cell pin {name capacitance}} {
    set value [attribute [child [child $library cell $cell] pin $pin] $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "liberty: $name of $cell pin $pin is '$value', not a positive number"
    }
    return [expr {$value * 1e-12}]
}

# A table's values as a list of rows of numbers
proc liberty_reader::table_values {table} {
    set rows {}
    foreach row [attribute $table values] {
        set numbers {}
        foreach field [split $row ","] {
            set field [string trim $field]
            if {![string is double -strict $field]} {
                error "liberty: '$field' in [dict get $table type] is not a number"
            }
            lappend numbers $field
        }
        lappend rows $numbers
    }
    if {[llength $rows] == 0} {
        error "liberty: [dict get $table type] has no values"
    }
    return $rows
}

# The entry at the middle of a table, the typical slew and load of its grid
proc liberty_reader::middle_value {table} {
    set rows [table_values $table]
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    return [lindex $row [expr {[llength $row] / 2}]]
}
