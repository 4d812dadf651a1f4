namespace eval routed_check {

    # The metals each cut joins
    variable cuts {
        Via1 {Metal1 Metal2} Via2 {Metal2 Metal3} Via3 {Metal3 Metal4}
        Via4 {Metal4 Metal5} TopVia1 {Metal5 TopMetal1} TopVia2 {TopMetal1 TopMetal2}
    }
    variable metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

    variable near 0.21   ;# um from a violation to a pin it is reported beside
    variable space 0.21  ;# least Metal2 to Metal4 space of the kit, um
}

# READERS
proc routed_check::numbers {words count where} {
    if {[llength $words] != $count} { error "$where: [llength $words] values, not $count" }
    foreach word $words {
        if {![string is integer -strict $word]} { error "$where: \"$word\" is not a whole number" }
    }
    return $words
}

proc routed_check::add {name key net item} {
    upvar $name shapes
    set items {}
    if {[dict exists $shapes $key $net]} { set items [dict get $shapes $key $net] }
    dict set shapes $key $net [linsert $items end $item]
}

# The shapes file of route.tcl, in database units. It must close with its
# end line, because OpenROAD writes that line last.
proc routed_check::read_shapes {text} {
    variable metals
    variable cuts
    set shapes [dict create insts {} cells {} pins {} wires {} pads {} metals {}]
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "shapes line $number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        if {$ended} { error "$where: text after the end line" }
        set rest [lrange $words 1 end]
        switch -- [lindex $words 0] {
            units { dict set shapes units [lindex [numbers $rest 1 $where] 0] }
            die { dict set shapes die [numbers $rest 4 $where] }
            pitch { dict set shapes pitch [numbers $rest 2 $where] }
            inst {
                lassign $rest name master orient
                if {$orient ni {R0 MX MY R180}} { error "$where: orientation \"$orient\"" }
                dict set shapes insts $name [list $master $orient [numbers [lrange $rest 3 end] 4 $where]]
            }
            cell {
                if {[llength $rest] < 2} { error "$where: a cell line needs its signal pins" }
                dict set shapes cells [lindex $rest 0] [lrange $rest 1 end]
            }
            pin {
                lassign $rest net inst pin layer
                if {$layer ni $metals} { error "$where: pin layer \"$layer\"" }
                add shapes pins $net [list $inst $pin $layer {*}[numbers [lrange $rest 4 end] 4 $where]]
            }
            wire - via {
                lassign $rest net layer
                if {$layer ni $metals && ![dict exists $cuts $layer]} { error "$where: layer \"$layer\"" }
                add shapes wires $net [list $layer {*}[numbers [lrange $rest 2 end] 4 $where]]
            }
            pad {
                lassign $rest net layer
                if {$net ni {VDD VSS}} { error "$where: pad of net \"$net\"" }
                if {$layer ni $metals} { error "$where: pad layer \"$layer\"" }
                add shapes pads $net [list $layer {*}[numbers [lrange $rest 2 end] 4 $where]]
            }
            metal {
                lassign $rest inst layer
                if {$layer ni $metals} { error "$where: metal layer \"$layer\"" }
                add shapes metals $inst [list $layer {*}[numbers [lrange $rest 2 end] 4 $where]]
            }
            violations { dict set shapes violations [lindex [numbers $rest 1 $where] 0] }
            stopped { dict set shapes stopped [join $rest] }
            end { set ended 1 }
            default { error "$where: unknown line \"$line\"" }
        }
    }
    if {!$ended} { error "the shapes file stops before its end line" }
    foreach key {units die pitch} {
        if {![dict exists $shapes $key]} { error "the shapes file has no $key line" }
    }
    if {[dict exists $shapes violations] == [dict exists $shapes stopped]} {
        error "the shapes file needs either a violations or a stopped line"
    }
    return $shapes
}

# The detailed router's violation report: a type line, a sources line and a
# box line for each violation. An empty report is a clean one.
proc routed_check::read_violations {text} {
    set violations {}
    set lines [split [string trimright $text] \n]
    if {[string trim $text] eq ""} { return {} }
    set box {^\s*bbox = \(\s*(-?[\d.]+),\s*(-?[\d.]+)\s*\) - \(\s*(-?[\d.]+),\s*(-?[\d.]+)\s*\) on Layer (\S+)\s*$}
    for {set index 0} {$index < [llength $lines]} {incr index 3} {
        set number [expr {$index + 1}]
        lassign [lrange $lines $index [expr {$index + 2}]] type_line sources_line box_line
        if {![regexp {^violation type: (.+)$} $type_line -> type]} {
            error "report line $number: \"$type_line\" is not a violation type"
        }
        if {![regexp {^\s*srcs:(.*)$} $sources_line -> sources]} {
            error "report line [expr {$number + 1}]: \"$sources_line\" is not a sources line"
        }
        if {![regexp $box $box_line -> x1 y1 x2 y2 layer]} {
            error "report line [expr {$number + 2}]: \"$box_line\" is not a box line"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} { error "report line [expr {$number + 2}]: \"$value\" is not a number" }
        }
        lappend violations [dict create type [string trim $type] sources [string trim $sources] \
            layer $layer box [list $x1 $y1 $x2 $y2]]
    }
    return $violations
}

# The log's error lines, OpenROAD's own and those of its Tcl
proc routed_check::log_errors {text} {
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^\[ERROR } $line] || [regexp {^Error: } $line]} { lappend errors [string trim $line] }
    }
    return $errors
}

# GEOMETRY
proc routed_check::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc routed_check::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Two shapes join on one metal where they touch, and a cut joins the
# metals below and above it where it overlaps them
proc routed_check::joined {a b} {
    variable cuts
    set layer_a [lindex $a 0]
    set layer_b [lindex $b 0]
    set box_a [lrange $a 1 4]
    set box_b [lrange $b 1 4]
    if {$layer_a eq $layer_b} {
        return [expr {![dict exists $cuts $layer_a] && [touch $box_a $box_b]}]
    }
    if {[dict exists $cuts $layer_a] && $layer_b in [dict get $cuts $layer_a]} {
        return [overlap $box_a $box_b]
    }
    if {[dict exists $cuts $layer_b] && $layer_a in [dict get $cuts $layer_b]} {
        return [overlap $box_a $box_b]
    }
    return 0
}

proc routed_check::find {parents node} {
    upvar $parents parent
    while {$parent($node) != $node} {
        set parent($node) $parent($parent($node))
        set node $parent($node)
    }
    return $node
}

# CONNECTIVITY
# Each terminal (instance and pin) of a net with the group its wires join
# it to. Every rectangle of one terminal counts as joined, as the router
# takes them.
proc routed_check::groups {pins wires} {
    set shapes {}
    set owners {}
    foreach pin $pins {
        lassign $pin inst name layer
        lappend shapes [list $layer {*}[lrange $pin 3 6]]
        lappend owners $inst/$name
    }
    foreach wire $wires {
        lappend shapes $wire
        lappend owners ""
    }
    set count [llength $shapes]
    for {set node 0} {$node < $count} {incr node} { set parent($node) $node }
    set first {}
    for {set node 0} {$node < $count} {incr node} {
        set owner [lindex $owners $node]
        if {$owner eq ""} { continue }
        if {[dict exists $first $owner]} {
            set parent([find parent $node]) [find parent [dict get $first $owner]]
        } else {
            dict set first $owner $node
        }
    }
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            if {[joined [lindex $shapes $a] [lindex $shapes $b]]} {
                set parent([find parent $a]) [find parent $b]
            }
        }
    }
    set result {}
    dict for {owner node} $first { dict set result $owner [find parent $node] }
    return $result
}

# Terminals cut off from the net's largest group, by net; of groups of one
# size the one holding the earliest terminal counts as the largest
proc routed_check::opens {shapes} {
    set result {}
    dict for {net pins} [dict get $shapes pins] {
        set wires {}
        if {[dict exists $shapes wires $net]} { set wires [dict get $shapes wires $net] }
        set groups [groups $pins $wires]
        set sizes {}
        dict for {terminal group} $groups { dict incr sizes $group }
        set main ""
        dict for {group size} $sizes {
            if {$main eq "" || $size > [dict get $sizes $main]} { set main $group }
        }
        dict for {terminal group} $groups {
            if {$group != $main} { dict lappend result $net $terminal }
        }
    }
    return $result
}

# COPIES
proc routed_check::copies {shapes cell} {
    set result {}
    dict for {name inst} [dict get $shapes insts] {
        if {[lindex $inst 0] eq $cell} { lappend result $name }
    }
    return [lsort -dictionary $result]
}

# The net and Metal1 rectangles of each signal pin of an instance
proc routed_check::terminals {shapes inst} {
    set result {}
    dict for {net pins} [dict get $shapes pins] {
        foreach pin $pins {
            lassign $pin owner name layer
            if {$owner ne $inst} { continue }
            if {![dict exists $result $name]} { dict set result $name [dict create net $net rects {}] }
            if {$layer eq "Metal1"} {
                set rects [dict get $result $name rects]
                dict set result $name rects [linsert $rects end [lrange $pin 3 6]]
            }
        }
    }
    return $result
}

# The copies whose rail pad of a net spans a pin rectangle in x, keyed by
# pin, rectangle index and net
proc routed_check::cover {shapes cell} {
    set result {}
    foreach copy [copies $shapes $cell] {
        lassign [lindex [dict get $shapes insts $copy] 2] x1 y1 x2 y2
        dict for {pin terminal} [terminals $shapes $copy] {
            set index 0
            foreach rect [dict get $terminal rects] {
                foreach net {VDD VSS} {
                    set key [list $pin $index $net]
                    if {![dict exists $result $key]} { dict set result $key {} }
                    if {![dict exists $shapes pads $net]} { continue }
                    foreach pad [dict get $shapes pads $net] {
                        lassign $pad layer px1 py1 px2 py2
                        if {$layer ne "Metal2"} { continue }
                        set middle [expr {($py1 + $py2) / 2}]
                        if {($middle == $y1 || $middle == $y2)
                            && $px1 <= [lindex $rect 0] && [lindex $rect 2] <= $px2} {
                            dict lappend result $key $copy
                            break
                        }
                    }
                }
                incr index
            }
        }
    }
    return $result
}

# How the router reached each pin of a copy: the Via1 cuts of its net that
# overlap the pin's Metal1, each on or off the Metal2 track grid, with the
# cut's centre in the cell's own coordinates and whether one rectangle of
# the pin holds the whole cut (else the router's own Metal1 patch does)
proc routed_check::access {shapes copy} {
    lassign [dict get $shapes die] die_x
    lassign [dict get $shapes pitch] pitch_x
    lassign [dict get $shapes insts $copy] master orient box
    lassign $box left bottom right top
    set result {}
    dict for {pin terminal} [terminals $shapes $copy] {
        set net [dict get $terminal net]
        set rects [dict get $terminal rects]
        set found {}
        if {[dict exists $shapes wires $net]} {
            foreach wire [dict get $shapes wires $net] {
                if {[lindex $wire 0] ne "Via1"} { continue }
                set cut [lrange $wire 1 4]
                if {1 ni [lmap rect $rects {overlap $cut $rect}]} { continue }
                lassign $cut x1 y1 x2 y2
                set inside 0
                foreach rect $rects {
                    lassign $rect rx1 ry1 rx2 ry2
                    if {$rx1 <= $x1 && $x2 <= $rx2 && $ry1 <= $y1 && $y2 <= $ry2} { set inside 1 }
                }
                set x [expr {($x1 + $x2) / 2.0}]
                set y [expr {($y1 + $y2) / 2.0}]
                set grid [expr {fmod($x - $die_x, $pitch_x) == 0 ? "on" : "off"}]
                set cell_x [expr {$orient in {R0 MX} ? $x - $left : $right - $x}]
                set cell_y [expr {$orient in {R0 MY} ? $y - $bottom : $top - $y}]
                lappend found [list $grid $cell_x $cell_y $inside]
            }
        }
        dict set result $pin $found
    }
    return $result
}

# Stack pads closer to the copy's own metal on their layer than the least
# space. The router takes both as fixed and reports no violation between
# them, though a pad that meets the cell's metal shorts it to the rail.
proc routed_check::crowded {shapes copy} {
    variable space
    set limit [expr {$space * [dict get $shapes units]}]
    set found {}
    if {![dict exists $shapes metals $copy]} { return {} }
    foreach net {VDD VSS} {
        if {![dict exists $shapes pads $net]} { continue }
        foreach pad [dict get $shapes pads $net] {
            lassign $pad pad_layer px1 py1 px2 py2
            foreach metal [dict get $shapes metals $copy] {
                lassign $metal layer x1 y1 x2 y2
                if {$layer ne $pad_layer} { continue }
                set dx [expr {max(0, max($x1, $px1) - min($x2, $px2))}]
                set dy [expr {max(0, max($y1, $py1) - min($y2, $py2))}]
                if {hypot($dx, $dy) < $limit} {
                    lappend found [list $net $layer $px1 $py1]
                    break
                }
            }
        }
    }
    return $found
}

# The row cell pins within reach of a violation
proc routed_check::beside {shapes violation cells} {
    variable near
    set units [dict get $shapes units]
    set box {}
    foreach value [dict get $violation box] { lappend box [expr {round($value * $units)}] }
    lassign $box x1 y1 x2 y2
    set reach [expr {round($near * $units)}]
    set wide [list [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]]
    set found {}
    foreach cell $cells {
        foreach copy [copies $shapes $cell] {
            dict for {pin terminal} [terminals $shapes $copy] {
                foreach rect [dict get $terminal rects] {
                    if {[touch $rect $wide]} {
                        lappend found $copy/$pin
                        break
                    }
                }
            }
        }
    }
    return $found
}

# CELL REPORT
# The lines and faults of one row cell: its copies' kit cells, the pads
# beside their own metal, the stripe cover of every pin rectangle and, once
# routed, the access to every pin
proc routed_check::cell_report {shapes cell routed} {
    variable space
    set lines {}
    set faults {}
    set names [copies $shapes $cell]
    if {[llength $names] == 0} {
        return [dict create lines {} faults [list "no copy of $cell"]]
    }
    if {![dict exists $shapes cells $cell]} {
        return [dict create lines {} faults [list "the shapes file names no signal pin of $cell"]]
    }
    set pins [dict get $shapes cells $cell]
    set units [dict get $shapes units]
    set orients [lsort -unique [lmap copy $names {lindex [dict get $shapes insts $copy] 1}]]
    lappend lines "" "$cell: [llength $names] copies, [join $orients { and }]"

    # KIT CELLS
    foreach copy $names {
        set terminals [terminals $shapes $copy]
        foreach pin $pins {
            if {![dict exists $terminals $pin]} {
                lappend faults "$copy/$pin is on no net"
                continue
            }
            set others 0
            foreach terminal [dict get $shapes pins [dict get $terminals $pin net]] {
                if {[lindex $terminal 0] ne $copy} { incr others }
            }
            if {$others == 0} { lappend faults "$copy/$pin has no kit cell on its net" }
        }
    }

    # PAD CLEARANCE
    set total 0
    foreach copy $names {
        set crowded [crowded $shapes $copy]
        if {[llength $crowded] == 0} { continue }
        incr total [llength $crowded]
        set where [lmap pad [lrange $crowded 0 2] {
            format "%s %s at (%.3f, %.3f)" {*}[lrange $pad 0 1] \
                [expr {[lindex $pad 2] / double($units)}] [expr {[lindex $pad 3] / double($units)}]
        }]
        lappend faults "$copy has its own metal within $space um of [llength $crowded] stack pads:\
            [join $where {, }][expr {[llength $crowded] > 3 ? ", ..." : ""}]"
    }
    lappend lines "  clearance: $total stack pads within $space um of the copies' own Metal2 to Metal4"

    # STRIPE COVER
    set cover [cover $shapes $cell]
    foreach pin $pins {
        set parts {}
        dict for {key under} $cover {
            lassign $key name index net
            if {$name ne $pin} { continue }
            set number [expr {$index + 1}]
            if {[llength $under] == 0} {
                lappend faults "$cell/$pin rectangle $number lies under no $net pad"
                set under none
            }
            dict lappend parts "rectangle $number" "$net [string map [list ${cell}_ ""] [join $under { }]]"
        }
        if {[llength $parts] == 0} {
            lappend faults "$cell/$pin has no Metal1 rectangle"
            continue
        }
        lappend lines "  cover $pin [join [lmap {rectangle nets} $parts {string cat "$rectangle: " [join $nets {, }]}] {; }]"
    }

    # ACCESS
    if {!$routed} { return [dict create lines $lines faults $faults] }
    set tally {}
    foreach copy $names {
        set reached [access $shapes $copy]
        foreach pin $pins {
            set vias {}
            if {[dict exists $reached $pin]} { set vias [dict get $reached $pin] }
            set kinds [lsort -unique [lmap via $vias {lindex $via 0}]]
            switch -- [llength $kinds] {
                0 { set kind none }
                1 { set kind [lindex $kinds 0] }
                default { set kind both }
            }
            dict lappend tally $pin $kind
            set detail [lmap via $vias {
                lassign $via grid x y inside
                string cat [format "%s the grid at (%.3f, %.3f)" $grid [expr {$x / double($units)}] \
                    [expr {$y / double($units)}]] [expr {$inside ? "" : ", cut partly off the pin"}]
            }]
            if {[llength $detail] == 0} { set detail [list "no Via1 on the pin"] }
            lappend lines "  access [string map [list ${cell}_ ""] $copy]/$pin: [join $detail {, }]"
        }
    }
    foreach pin $pins {
        set kinds [dict get $tally $pin]
        set counts {}
        foreach kind {on off both none} label {"on the grid" "off the grid" "on and off the grid" "with no Via1 on the pin"} {
            set count [llength [lsearch -all -exact $kinds $kind]]
            if {$count} { lappend counts "$count $label" }
        }
        lappend lines "  access $pin: [join $counts {, }] of [llength $kinds]"
    }
    return [dict create lines $lines faults $faults]
}

# VERDICT
# A run passes only when OpenROAD ran to the end line of its shapes file
# without an error, the router's report and its count both hold no
# violation, every terminal of every net is joined, every pin of every copy
# has a kit cell on its net, no stack pad crowds a copy's own metal, and
# every pin rectangle of each cell lies under a VDD and a VSS pad in some
# copy. Files is a dict of the log, shapes and drc paths.
proc routed_check::judge {files exit_code cells} {
    set lines {}
    set faults {}
    set texts {}
    foreach {key label} {log "OpenROAD log" shapes "shapes file" drc "violation report"} {
        set path [dict get $files $key]
        if {[file exists $path]} {
            set channel [open $path]
            dict set texts $key [read $channel]
            close $channel
        } else {
            lappend faults "the $label [file tail $path] is missing"
        }
    }

    # OPENROAD
    if {$exit_code ne "0"} { lappend faults "openroad exited with $exit_code" }
    if {[dict exists $texts log]} {
        # Threads print pin access errors in any order
        foreach error [lsort [log_errors [dict get $texts log]]] { lappend faults "log: $error" }
    }
    set shapes ""
    if {[dict exists $texts shapes]} {
        if {[catch {read_shapes [dict get $texts shapes]} message]} {
            lappend faults $message
        } else {
            set shapes $message
        }
    }

    # VIOLATIONS
    set violations {}
    if {[dict exists $texts drc]} {
        if {[catch {read_violations [dict get $texts drc]} message]} {
            lappend faults "the violation report is garbled: $message"
        } else {
            set violations $message
            lappend lines "violations: [llength $violations] in the report"
            if {[llength $violations] > 0} {
                lappend faults "the router left [llength $violations] violations"
            }
            if {$shapes ne "" && [dict exists $shapes violations]
                && [dict get $shapes violations] != [llength $violations]} {
                lappend faults "detailed_route counts [dict get $shapes violations] violations,\
                    its report [llength $violations]"
            }
        }
    }
    if {$shapes ne "" && [dict exists $shapes stopped]} {
        lappend faults "detailed_route stopped: [dict get $shapes stopped]"
    }
    foreach violation $violations {
        set pins {}
        if {$shapes ne ""} { set pins [beside $shapes $violation $cells] }
        set where [lmap value [lrange [dict get $violation box] 0 1] {format %.3f $value}]
        lappend lines "  [dict get $violation type] on [dict get $violation layer] at ([join $where {, }]):\
            [dict get $violation sources][expr {[llength $pins] ? ", beside [join $pins {, }]" : ""}]"
    }

    # CONNECTIVITY
    # Nothing is routed when the router stopped, so only the placement and
    # the stripe cover are reported then
    if {$shapes ne ""} {
        set routed [expr {![dict exists $shapes stopped]}]
        if {$routed} {
            set total 0
            dict for {net terminals} [opens $shapes] {
                incr total [llength $terminals]
                lappend faults "net $net does not reach [join $terminals {, }]"
            }
            lappend lines "nets: [dict size [dict get $shapes pins]] signal nets, $total terminals not reached"
        }
        foreach cell $cells {
            set part [cell_report $shapes $cell $routed]
            lappend lines {*}[dict get $part lines]
            lappend faults {*}[dict get $part faults]
        }
    }

    set pass [expr {[llength $faults] == 0}]
    set text ""
    foreach line [concat $lines [list ""]] { append text "$line\n" }
    foreach fault $faults { append text "FAIL: $fault\n" }
    append text "verdict: [expr {$pass ? "PASS" : "FAIL"}]\n"
    return [dict create pass $pass report $text]
}
