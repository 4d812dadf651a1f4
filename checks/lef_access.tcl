source [file join [file dirname [file dirname [file normalize [info script]]]] template slice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] layout lib lef_pins.tcl]

namespace eval lef_access {
    variable metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable cuts {Via1 Via2 Via3 Via4 TopVia1 TopVia2}
    variable header_statements {VERSION NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS}
    variable site_statements {CLASS SYMMETRY SIZE}
    # PROPERTY and NETEXPR come from the kit's cells
    variable macro_statements {CLASS FOREIGN SYMMETRY SITE PROPERTY}
    variable pin_statements {DIRECTION SHAPE NETEXPR}
    variable property_objects {LIBRARY MACRO PIN LAYER VIA VIARULE NONDEFAULTRULE COMPONENTPIN}
    variable tolerance 1e-6
}

# PARSER
# Returns the macros of one LEF text as a list of dicts. Every line inside a
# MACRO must be understood, and anything else (POLYGON, VIA, ITERATE, a
# statement over two lines, ORIGIN other than 0 0) is an error naming the line.
proc lef_access::parse {text} {
    variable metals
    variable cuts
    variable header_statements
    variable site_statements
    variable macro_statements
    variable pin_statements
    variable property_objects

    if {[string trim $text] eq ""} {
        error "LEF text is empty"
    }

    set macros {}
    set state top
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [words $line]
        set keyword [lindex $words 0]
        set where "line $number"
        if {$keyword eq ""} {
            continue
        }

        switch -- $state {
            top {
                switch -- $keyword {
                    MACRO {
                        count $where $words 2
                        set macro [dict create name [lindex $words 1] line $number \
                            size {} pins {} obs {}]
                        foreach known $macros {
                            if {[dict get $known name] eq [lindex $words 1]} {
                                error "$where: MACRO [lindex $words 1] is written twice"
                            }
                        }
                        set state macro
                    }
                    UNITS - PROPERTYDEFINITIONS {
                        count $where $words 1
                        set state $keyword
                    }
                    SITE {
                        count $where $words 2
                        set site [lindex $words 1]
                        set state site
                    }
                    END {
                        if {$words ne {END LIBRARY}} {
                            error "$where: '[join $words]' is not understood"
                        }
                        set state library
                    }
                    default {
                        statement $where $words [expr {$keyword in $header_statements}]
                    }
                }
            }

            UNITS {
                if {$words eq {END UNITS}} {
                    set state top
                } elseif {[llength $words] != 4 || [lrange $words 0 1] ne {DATABASE MICRONS}
                        || ![string is integer -strict [lindex $words 2]] || [lindex $words 3] ne ";"} {
                    error "$where: '[join $words]' in UNITS is not understood"
                }
            }

            PROPERTYDEFINITIONS {
                if {$words eq {END PROPERTYDEFINITIONS}} {
                    set state top
                } else {
                    statement $where $words [expr {$keyword in $property_objects}]
                }
            }

            site {
                if {$keyword eq "END"} {
                    close_block $where $words "SITE $site" $site
                    set state top
                } else {
                    statement $where $words [expr {$keyword in $site_statements}]
                }
            }

            library {
                error "$where: '[join $words]' follows END LIBRARY"
            }

            macro {
                set name [dict get $macro name]
                switch -- $keyword {
                    PIN {
                        count $where $words 2
                        set pin [dict create name [lindex $words 1] use SIGNAL ports 0 shapes {}]
                        set state pin
                    }
                    OBS {
                        count $where $words 1
                        set layer {}
                        set state obs
                    }
                    SIZE {
                        if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"
                                || ![positive [lindex $words 1]] || ![positive [lindex $words 3]]} {
                            error "$where: '[join $words]' is not understood"
                        }
                        if {[dict get $macro size] ne ""} {
                            error "$where: MACRO $name has a second SIZE"
                        }
                        dict set macro size [list [lindex $words 1] [lindex $words 3]]
                    }
                    ORIGIN {
                        if {[llength $words] != 4 || [lindex $words 3] ne ";"} {
                            error "$where: '[join $words]' is not understood"
                        }
                        foreach value [lrange $words 1 2] {
                            if {![string is double -strict $value] || $value != 0} {
                                error "$where: ORIGIN [join [lrange $words 1 2]] of $name is not handled"
                            }
                        }
                    }
                    END {
                        close_block $where $words "MACRO $name" $name
                        if {[dict get $macro size] eq ""} {
                            error "$where: MACRO $name has no SIZE"
                        }
                        lappend macros $macro
                        set state top
                    }
                    default {
                        statement $where $words [expr {$keyword in $macro_statements}]
                    }
                }
            }

            pin {
                set name [dict get $pin name]
                switch -- $keyword {
                    PORT {
                        count $where $words 1
                        set layer {}
                        dict incr pin ports
                        set state port
                    }
                    USE {
                        count $where $words 3
                        statement $where $words 1
                        dict set pin use [lindex $words 1]
                    }
                    END {
                        close_block $where $words "PIN $name" $name
                        foreach known [dict get $macro pins] {
                            if {[dict get $known name] eq $name} {
                                error "$where: PIN $name of [dict get $macro name] is written twice"
                            }
                        }
                        dict lappend macro pins $pin
                        set state macro
                    }
                    default {
                        statement $where $words \
                            [expr {$keyword in $pin_statements || [string match ANTENNA* $keyword]}]
                    }
                }
            }

            port - obs {
                switch -- $keyword {
                    LAYER {
                        count $where $words 3
                        statement $where $words 1
                        set layer [lindex $words 1]
                        if {$layer ni $metals && $layer ni $cuts} {
                            error "$where: layer $layer is not handled"
                        }
                    }
                    RECT {
                        if {$layer eq ""} {
                            error "$where: RECT comes before any LAYER"
                        }
                        set rect [rect $where $words]
                        if {$state eq "port"} {
                            dict lappend pin shapes [list $layer $rect]
                        } else {
                            dict lappend macro obs [list $layer $rect]
                        }
                    }
                    END {
                        count $where $words 1
                        set state [expr {$state eq "port" ? "pin" : "macro"}]
                    }
                    default {
                        set owner [expr {$state eq "port" ? "PORT of pin [dict get $pin name]" : "OBS"}]
                        error "$where: '[join $words]' in $owner of [dict get $macro name] is not understood"
                    }
                }
            }
        }
    }

    switch -- $state {
        top { error "the text ends without END LIBRARY" }
        library {}
        macro { error "MACRO [dict get $macro name] is not closed" }
        pin - port { error "PIN [dict get $pin name] of [dict get $macro name] is not closed" }
        obs { error "OBS of [dict get $macro name] is not closed" }
        default { error "$state block is not closed" }
    }
    if {[llength $macros] == 0} {
        error "LEF text holds no MACRO"
    }
    return $macros
}

# LINE CHECKS
# A comment runs from a word that starts with # to the end of its line
proc lef_access::words {line} {
    set words [regexp -all -inline {\S+} $line]
    set comment [lsearch -glob $words #*]
    if {$comment >= 0} {
        set words [lrange $words 0 [expr {$comment - 1}]]
    }
    return $words
}

proc lef_access::count {where words count} {
    if {[llength $words] != $count} {
        error "$where: '[join $words]' is not understood"
    }
}

proc lef_access::statement {where words known} {
    if {!$known || [llength $words] < 3 || [lindex $words end] ne ";"} {
        error "$where: '[join $words]' is not understood"
    }
}

proc lef_access::close_block {where words block name} {
    if {[llength $words] != 2 || [lindex $words 1] ne $name} {
        error "$where: '[join $words]' does not close $block"
    }
}

proc lef_access::positive {value} {
    return [expr {[string is double -strict $value] && $value > 0}]
}

# RECT with MASK keeps its corners; the mask colour does not change the rule
proc lef_access::rect {where words} {
    if {[lindex $words 1] eq "MASK" && [string is integer -strict [lindex $words 2]]} {
        set words [lreplace $words 1 2]
    }
    lassign [lef_pins::rect_line $where $words] x1 y1 x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# GEOMETRY
proc lef_access::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

proc lef_access::grow {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Cuts the target at every rectangle edge and tests the middle of each piece.
# The target is first shrunk by the tolerance, so that an edge that meets it
# exactly still covers it.
proc lef_access::covered {target rects} {
    variable tolerance
    lassign [grow $target -$tolerance -$tolerance] x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        foreach x [list $rx1 $rx2] {
            if {$x > $x1 && $x < $x2} { lappend xs $x }
        }
        foreach y [list $ry1 $ry2] {
            if {$y > $y1 && $y < $y2} { lappend ys $y }
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x [expr {([lindex $xs $i-1] + [lindex $xs $i]) / 2.0}]
        for {set j 1} {$j < [llength $ys]} {incr j} {
            set y [expr {([lindex $ys $j-1] + [lindex $ys $j]) / 2.0}]
            set inside 0
            foreach rect $rects {
                lassign $rect rx1 ry1 rx2 ry2
                if {$x >= $rx1 - $tolerance && $x <= $rx2 + $tolerance
                        && $y >= $ry1 - $tolerance && $y <= $ry2 + $tolerance} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# JUDGEMENT
# Returns a dict of the sites of every signal pin and of the faults of one macro
proc lef_access::judge {macro} {
    variable tolerance
    set name [dict get $macro name]
    lassign [dict get $macro size] width height
    set band $slice::rail_band
    set faults {}

    # SLICE HEIGHT
    if {abs($height - $slice::height) > $tolerance} {
        lappend faults [format "%s: height %.3f is not the slice height %.3f" \
            $name $height $slice::height]
    }

    # RAIL BAND
    # Every layer from Via1 up is held out of the band, a wider set than the
    # template's band_layers, because a cut there brings its own metal with it
    set shapes {}
    foreach pin [dict get $macro pins] {
        foreach shape [dict get $pin shapes] {
            lappend shapes "PIN [dict get $pin name]" $shape
        }
    }
    foreach shape [dict get $macro obs] {
        lappend shapes OBS $shape
    }
    foreach {owner shape} $shapes {
        lassign $shape layer rect
        lassign $rect x1 y1 x2 y2
        if {$layer ne "Metal1" && ($y1 < $band - $tolerance || $y2 > $height - $band + $tolerance)} {
            lappend faults "$name: $owner $layer [rect_text $rect] reaches into the rail band"
        }
    }

    # PINS
    set pins {}
    if {[llength [dict get $macro pins]] == 0} {
        lappend faults "$name: no PIN"
    }
    foreach pin [dict get $macro pins] {
        set pin_name [dict get $pin name]
        set metal1 [rects $pin Metal1]
        if {[llength $metal1] == 0} {
            lappend faults "$name: pin $pin_name has no Metal1 PORT rectangle"
        }
        if {[dict get $pin use] in {POWER GROUND}} {
            continue
        }
        set result [sites $metal1 [metal2 $macro $pin_name] $width $height]
        dict set pins $pin_name [dict get $result sites]
        if {[llength [dict get $result sites]] == 0} {
            lappend faults "$name: pin $pin_name has no Via1 site, [dict get $result why]"
        }
    }
    return [dict create pins $pins faults $faults]
}

proc lef_access::rects {pin layer} {
    set found {}
    foreach shape [dict get $pin shapes] {
        if {[lindex $shape 0] eq $layer} {
            lappend found [lindex $shape 1]
        }
    }
    return $found
}

# Metal2 that a landing of the named pin must clear: OBS and every other pin
proc lef_access::metal2 {macro pin_name} {
    set others {}
    foreach pin [dict get $macro pins] {
        if {[dict get $pin name] ne $pin_name} {
            lappend others {*}[rects $pin Metal2]
        }
    }
    foreach shape [dict get $macro obs] {
        if {[lindex $shape 0] eq "Metal2"} {
            lappend others [lindex $shape 1]
        }
    }
    return $others
}

proc lef_access::sites {metal1 others width height} {
    variable tolerance
    set band $slice::rail_band
    set half [expr {$slice::via1_size / 2.0}]
    lassign $slice::via1_enclosure least endcap
    lassign $slice::landing landing_width landing_length

    set found {}
    set enclosed 0
    set in_band 0
    set crowded 0
    set last [expr {int(floor($width / $slice::access_pitch + $tolerance))}]
    for {set i 0} {$i <= $last} {incr i} {
        set x [expr {$i * $slice::access_pitch}]
        foreach k $slice::access_tracks {
            set y [expr {$k * $slice::track_pitch}]
            set cut [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
            if {![covered [grow $cut $endcap $least] $metal1] && ![covered [grow $cut $least $endcap] $metal1]} {
                continue
            }
            incr enclosed

            set landing [list [expr {$x - $landing_width / 2.0}] [expr {$y - $landing_length / 2.0}] \
                [expr {$x + $landing_width / 2.0}] [expr {$y + $landing_length / 2.0}]]
            set good 1
            if {[lindex $landing 1] < $band - $tolerance || [lindex $landing 3] > $height - $band + $tolerance} {
                incr in_band
                set good 0
            }
            foreach rect $others {
                if {[distance $landing $rect] < $slice::metal2_space - $tolerance} {
                    incr crowded
                    set good 0
                    break
                }
            }
            if {$good} {
                lappend found [format "%.3f %.3f" $x $y]
            }
        }
    }

    if {$enclosed == 0} {
        set why "its Metal1 encloses a cut at no grid point"
    } else {
        set why [format "enclosed cuts %d, landings in the rail band %d, landings within %.3f of other Metal2 %d" \
            $enclosed $in_band $slice::metal2_space $crowded]
    }
    return [dict create sites [lsort -command compare_sites $found] why $why]
}

proc lef_access::compare_sites {a b} {
    foreach p $a q $b {
        if {$p < $q} { return -1 }
        if {$p > $q} { return 1 }
    }
    return 0
}

proc lef_access::rect_text {rect} {
    return [format "%.3f %.3f %.3f %.3f" {*}$rect]
}

# FILES
# Returns the report lines and the fault lines of the given files, with
# every macro judged, or only the named ones
proc lef_access::check {files {names {}}} {
    set lines {}
    set faults {}
    set found {}
    if {[llength $files] == 0} {
        lappend faults "no LEF file given"
    }
    foreach path $files {
        if {[catch {
            set channel [open $path]
            set text [read $channel]
            close $channel
        }]} {
            lappend faults "$path: cannot be read"
            continue
        }
        if {[catch {parse $text} macros]} {
            lappend faults "$path: $macros"
            continue
        }
        foreach macro $macros {
            set name [dict get $macro name]
            if {[llength $names] > 0 && $name ni $names} {
                continue
            }
            lappend found $name
            set result [judge $macro]
            if {[dict size [dict get $result pins]] == 0} {
                lappend lines "$name: no signal pin"
            }
            dict for {pin sites} [dict get $result pins] {
                set text [expr {[llength $sites] == 0 ? "none" : [join $sites ", "]}]
                lappend lines "$name $pin: $text"
            }
            lappend faults {*}[dict get $result faults]
        }
    }
    foreach name $names {
        if {$name ni $found} {
            lappend faults "MACRO $name is not in the files"
        }
    }
    if {[llength $faults] == 0 && [llength $found] == 0} {
        lappend faults "no macro was judged"
    }
    return [dict create lines $lines faults $faults]
}

proc lef_access::main {arguments} {
    set files {}
    set names {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "-macro"} {
            if {[llength $arguments] == 0} {
                puts stderr "usage: lef_access.tcl ?-macro NAME ...? FILE ..."
                return 1
            }
            set arguments [lassign $arguments name]
            lappend names $name
        } elseif {[string match -* $word]} {
            puts stderr "unknown option $word"
            puts stderr "usage: lef_access.tcl ?-macro NAME ...? FILE ..."
            return 1
        } else {
            lappend files $word
        }
    }

    set result [check $files $names]
    foreach line [dict get $result lines] {
        puts $line
    }
    foreach fault [dict get $result faults] {
        puts "fault: $fault"
    }
    set count [llength [dict get $result faults]]
    puts "lef access: $count [expr {$count == 1 ? "fault" : "faults"}]"
    return [expr {$count > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [lef_access::main $::argv]
}
