namespace eval corner {

    # TOML SUBSET
    # The limits file uses tables, arrays of tables, strings, numbers, booleans,
    # one-line arrays and inline tables. Anything else is refused rather than guessed.

    proc parse_value {text where} {
        set text [string trim $text]
        if {[regexp {^"([^"\\]*)"$} $text -> inner]} {
            return [list string $inner]
        }
        if {[regexp {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
            return [list number $text]
        }
        if {$text in {true false}} {
            return [list bool [expr {$text eq "true"}]]
        }
        if {[regexp {^\[(.*)\]$} $text -> inner]} {
            set items {}
            foreach part [split_top $inner , $where] {
                if {[string trim $part] eq ""} continue
                lappend items [lindex [parse_value $part $where] 1]
            }
            return [list array $items]
        }
        if {[regexp {^\{(.*)\}$} $text -> inner]} {
            set table {}
            foreach part [split_top $inner , $where] {
                if {[string trim $part] eq ""} continue
                if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=(.*)$} $part -> key rest]} {
                    error "$where: unreadable inline table entry '[string trim $part]'"
                }
                dict set table $key [lindex [parse_value $rest $where] 1]
            }
            return [list table $table]
        }
        error "$where: unreadable value '$text'"
    }

    # Splits on a separator outside brackets, braces and strings
    proc split_top {text separator where} {
        set parts {}
        set depth 0
        set quoted 0
        set current ""
        foreach char [split $text ""] {
            if {$char eq "\""} {
                set quoted [expr {!$quoted}]
            } elseif {!$quoted && $char in {[ \{}} {
                incr depth
            } elseif {!$quoted && $char in {] \}}} {
                incr depth -1
                if {$depth < 0} { error "$where: unbalanced brackets" }
            } elseif {!$quoted && $depth == 0 && $char eq $separator} {
                lappend parts $current
                set current ""
                continue
            }
            append current $char
        }
        if {$quoted || $depth != 0} { error "$where: unbalanced brackets or quotes" }
        lappend parts $current
        return $parts
    }

    # Returns a dict: top-level keys, and for each array of tables a list of dicts
    proc read_toml {path} {
        if {![file readable $path]} { error "cannot read $path" }
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel

        set document {}
        set section {}
        set array_name ""
        set number 0
        foreach line $lines {
            incr number
            set where "$path:$number"
            set line [string trim [strip_comment $line]]
            if {$line eq ""} continue

            if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
                finish document $array_name $section
                set array_name $name
                set section {}
                continue
            }
            if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
                finish document $array_name $section
                set array_name "=$name"
                set section {}
                continue
            }
            if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key rest]} {
                error "$where: unreadable line '$line'"
            }
            set value [lindex [parse_value $rest $where] 1]
            if {$array_name eq ""} {
                if {[dict exists $document $key]} { error "$where: key $key given twice" }
                dict set document $key $value
            } else {
                if {[dict exists $section $key]} { error "$where: key $key given twice" }
                dict set section $key $value
            }
        }
        finish document $array_name $section
        return $document
    }

    proc strip_comment {line} {
        set quoted 0
        set index 0
        foreach char [split $line ""] {
            if {$char eq "\""} { set quoted [expr {!$quoted}] }
            if {$char eq "#" && !$quoted} { return [string range $line 0 [expr {$index - 1}]] }
            incr index
        }
        return $line
    }

    proc finish {documentName array_name section} {
        upvar 1 $documentName document
        if {$array_name eq ""} return
        if {[string index $array_name 0] eq "="} {
            dict set document [string range $array_name 1 end] $section
        } else {
            dict lappend document $array_name $section
        }
    }

    # CORNERS
    # Returns name, process, vdd, temp and the optional res, cap and hbt of one corner
    proc lookup {limits_path name} {
        set document [read_toml $limits_path]
        if {![dict exists $document corner]} {
            error "$limits_path has no \[\[corner\]\] tables"
        }
        set known {}
        foreach entry [dict get $document corner] {
            foreach key {name process vdd temp} {
                if {![dict exists $entry $key]} {
                    error "$limits_path: a corner has no $key"
                }
            }
            lappend known [dict get $entry name]
            if {[dict get $entry name] ne $name} continue
            if {[dict get $entry process] ni {tt ss ff sf fs}} {
                error "$limits_path: corner $name has an unknown process '[dict get $entry process]'"
            }
            foreach key {vdd temp} {
                if {![string is double -strict [dict get $entry $key]]} {
                    error "$limits_path: corner $name has a $key that is not a number"
                }
            }
            if {[dict get $entry vdd] <= 0} {
                error "$limits_path: corner $name has no positive vdd"
            }
            set corner [dict create name $name]
            foreach key {process vdd temp res cap hbt} {
                if {[dict exists $entry $key]} { dict set corner $key [dict get $entry $key] }
            }
            dict set corner kit [expr {[dict exists $document kit] ? [dict get $document kit] : ""}]
            return $corner
        }
        error "corner $name is not in $limits_path (it has: [join $known {, }])"
    }
}
