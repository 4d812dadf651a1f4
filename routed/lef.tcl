namespace eval routed_lef {}

# The macros named, each as a dict of size, class and pins. A pin holds its
# direction, use and Metal1 rectangles in um, in the order of the file. Only
# the statements a cell LEF of this kit uses are known inside a macro, and any
# other line there is an error.
proc routed_lef::macros {text names} {
    set found {}
    set macro ""
    set pin ""
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {[^\s;]+} $line]
        if {[llength $words] == 0} { continue }
        set head [lindex $words 0]
        if {$macro eq ""} {
            if {$head eq "MACRO" && [lindex $words 1] in $names} {
                set macro [lindex $words 1]
                if {[dict exists $found $macro]} { error "line $number: MACRO $macro appears twice" }
                dict set found $macro [dict create width "" height "" class "" pins {}]
            }
            continue
        }
        if {$head eq "END"} {
            if {[lindex $words 1] eq $macro} {
                if {$pin ne ""} { error "line $number: $macro ends inside PIN $pin" }
                if {[dict get $found $macro width] eq ""} { error "line $number: $macro has no SIZE" }
                set macro ""
            } elseif {$pin ne "" && [lindex $words 1] eq $pin} {
                set pin ""
            }
            set layer ""
            continue
        }
        switch -- $head {
            SIZE {
                if {[llength $words] != 4 || [lindex $words 2] ne "BY"
                    || ![string is double -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 3]]} {
                    error "line $number: bad SIZE in $macro: [string trim $line]"
                }
                dict set found $macro width [lindex $words 1]
                dict set found $macro height [lindex $words 3]
            }
            CLASS {
                if {$pin eq ""} { dict set found $macro class [lrange $words 1 end] }
            }
            PIN {
                set pin [lindex $words 1]
                if {[dict exists $found $macro pins $pin]} { error "line $number: PIN $pin twice in $macro" }
                dict set found $macro pins $pin [dict create direction "" use SIGNAL rects {}]
            }
            DIRECTION - USE {
                if {$pin eq ""} { error "line $number: $head outside a PIN in $macro" }
                dict set found $macro pins $pin [string tolower $head] [lindex $words 1]
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {[llength $words] != 5} { error "line $number: bad RECT in $macro: [string trim $line]" }
                foreach value [lrange $words 1 end] {
                    if {![string is double -strict $value]} {
                        error "line $number: bad RECT in $macro: [string trim $line]"
                    }
                }
                if {$pin ne "" && $layer eq "Metal1"} {
                    dict with found $macro pins $pin { lappend rects [lrange $words 1 end] }
                }
            }
            POLYGON {
                if {$pin ne ""} { error "line $number: PIN $pin of $macro has a POLYGON" }
            }
            OBS - PORT - FOREIGN - ORIGIN - SYMMETRY - SITE - SHAPE - NETEXPR - PROPERTY
            - ANTENNAGATEAREA - ANTENNADIFFAREA - ANTENNAMODEL - ANTENNAPARTIALMETALAREA {}
            default {
                error "line $number: unknown statement in $macro: [string trim $line]"
            }
        }
    }
    if {$macro ne ""} { error "the file ends inside MACRO $macro" }
    foreach name $names {
        if {![dict exists $found $name]} { error "no MACRO $name" }
    }
    return $found
}

proc routed_lef::signal_pins {macro} {
    set names {}
    dict for {name pin} [dict get $macro pins] {
        if {[dict get $pin use] eq "SIGNAL"} { lappend names $name }
    }
    return $names
}
