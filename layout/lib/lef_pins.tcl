namespace eval lef_pins {
    variable dropped {GatPoly}
    variable stack {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable macro_statements {CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE}
    variable pin_statements {DIRECTION USE SHAPE}
}

# Rewrites the LEF text that Magic writes without -toplayer, so that every
# PIN holds Metal1 only. Pin metal above Metal1 joins the OBS of its layer,
# and GatPoly leaves the LEF, as in the kit's own cells. The parse is strict,
# and anything that Magic does not write for these cells is an error.
proc lef_pins::rewrite {text} {
    variable stack
    variable macro_statements
    variable pin_statements

    if {[string trim $text] eq ""} {
        error "LEF text is empty"
    }

    set out {}
    set state top
    set macros 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        set where "line $number"

        switch -- $state {
            top {
                if {$keyword eq "MACRO"} {
                    if {[llength $words] != 2} {
                        error "$where: '[string trim $line]' is not understood"
                    }
                    set macro [lindex $words 1]
                    set obs [dict create]
                    set obs_at -1
                    set state macro
                    incr macros
                }
                lappend out $line
            }

            macro {
                switch -- $keyword {
                    PIN {
                        if {[llength $words] != 2} {
                            error "$where: '[string trim $line]' is not understood"
                        }
                        set pin [lindex $words 1]
                        set pin_metal1 0
                        set state pin
                        lappend out $line
                    }
                    OBS {
                        if {[llength $words] != 1} {
                            error "$where: '[string trim $line]' is not understood"
                        }
                        if {$obs_at >= 0} {
                            error "$where: MACRO $macro has a second OBS"
                        }
                        set obs_at [llength $out]
                        set layer {}
                        set state obs
                    }
                    END {
                        close_block $where $words "MACRO $macro" $macro
                        set block [obs_lines $obs]
                        if {$obs_at < 0} {
                            set obs_at [llength $out]
                        }
                        if {[llength $block] > 0} {
                            set out [linsert $out $obs_at {*}$block]
                        }
                        lappend out $line
                        set state top
                    }
                    "" {
                        lappend out $line
                    }
                    default {
                        statement $where $line $words "MACRO $macro" \
                            [expr {$keyword in $macro_statements}]
                        lappend out $line
                    }
                }
            }

            pin {
                switch -- $keyword {
                    PORT {
                        if {[llength $words] != 1} {
                            error "$where: '[string trim $line]' is not understood"
                        }
                        set port {}
                        set layer {}
                        set state port
                    }
                    END {
                        close_block $where $words "PIN $pin" $pin
                        if {$pin_metal1 == 0} {
                            error "$where: pin $pin of $macro has no Metal1 shape"
                        }
                        lappend out $line
                        set state macro
                    }
                    "" {
                        lappend out $line
                    }
                    default {
                        statement $where $line $words "PIN $pin" \
                            [expr {$keyword in $pin_statements || [string match ANTENNA* $keyword]}]
                        lappend out $line
                    }
                }
            }

            port - obs {
                switch -- $keyword {
                    LAYER {
                        set layer [layer_name $where $words]
                    }
                    RECT {
                        set rect [rect_line $where $words]
                        if {$layer eq ""} {
                            error "$where: RECT comes before any LAYER"
                        }
                        if {$state eq "port" && $layer eq "Metal1"} {
                            lappend port $rect
                        } elseif {$layer in $stack} {
                            dict lappend obs $layer $rect
                        }
                    }
                    END {
                        if {[llength $words] != 1} {
                            error "$where: '[string trim $line]' does not close [string toupper $state]"
                        }
                        if {$state eq "port"} {
                            if {[llength $port] == 0} {
                                error "$where: a port of pin $pin of $macro has no Metal1 shape"
                            }
                            lappend out {*}[port_lines $port]
                            incr pin_metal1 [llength $port]
                            set state pin
                        } else {
                            set state macro
                        }
                    }
                    "" {}
                    default {
                        set owner [expr {$state eq "port" ? "PORT of pin $pin" : "OBS of $macro"}]
                        error "$where: '[string trim $line]' in $owner is not understood"
                    }
                }
            }
        }
    }

    switch -- $state {
        macro { error "MACRO $macro is not closed" }
        pin { error "PIN $pin of $macro is not closed" }
        port { error "PORT of pin $pin of $macro is not closed" }
        obs { error "OBS of $macro is not closed" }
    }
    if {$macros == 0} {
        error "LEF text holds no MACRO"
    }
    return [join $out \n]
}

# LINE CHECKS
proc lef_pins::statement {where line words owner known} {
    if {!$known || [llength $words] < 3 || [lindex $words end] ne ";"} {
        error "$where: '[string trim $line]' in $owner is not understood"
    }
}

proc lef_pins::close_block {where words block name} {
    if {[llength $words] != 2 || [lindex $words 1] ne $name} {
        error "$where: '[join $words]' does not close $block"
    }
}

proc lef_pins::layer_name {where words} {
    variable dropped
    variable stack
    if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
        error "$where: '[join $words]' is not understood"
    }
    set layer [lindex $words 1]
    if {$layer ni $stack && $layer ni $dropped} {
        error "$where: layer $layer is not handled"
    }
    return $layer
}

# Returns the four corners as written, so that numbers keep Magic's format
proc lef_pins::rect_line {where words} {
    set corners [lrange $words 1 4]
    if {[llength $words] != 6 || [lindex $words 5] ne ";"} {
        error "$where: '[join $words]' is not understood"
    }
    foreach value $corners {
        if {![string is double -strict $value]} {
            error "$where: '[join $words]' is not understood"
        }
    }
    return $corners
}

# OUTPUT
# Indents follow Magic's, so that a second pass returns the same text
proc lef_pins::port_lines {rects} {
    set lines [list "    PORT" "      LAYER Metal1 ;"]
    foreach rect $rects {
        lappend lines "        RECT [join $rect] ;"
    }
    lappend lines "    END"
    return $lines
}

proc lef_pins::obs_lines {obs} {
    variable stack
    set lines {}
    foreach layer $stack {
        if {![dict exists $obs $layer]} {
            continue
        }
        lappend lines "      LAYER $layer ;"
        set seen {}
        foreach rect [dict get $obs $layer] {
            if {$rect in $seen} {
                continue
            }
            lappend seen $rect
            lappend lines "        RECT [join $rect] ;"
        }
    }
    if {[llength $lines] == 0} {
        return {}
    }
    return [list "  OBS" {*}$lines "  END"]
}
