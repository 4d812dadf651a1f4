source [file join [file dirname [file normalize [info script]]] lef.tcl]

namespace eval routed_plan {

    # GRID
    variable site 0.48           ;# Metal2 pitch in x
    variable track 0.42          ;# Metal1 pitch in y
    variable height 3.78
    variable margin {2.88 3.78}  ;# die to core, whole sites and rows

    # STRIPES
    # TopMetal1 as in the kit's platform grid, at the least space of 1.64 um
    # between a VDD and a VSS stripe, so a copy meets a stripe every 3.84 um.
    # A pin counts as under a stripe only when the stack's Metal2 pad spans
    # it, and pdngen draws that pad 1.84 um wide under a 2.2 um stripe (five
    # Via1 cuts at a 0.41 um pitch, enclosed by 0.005 um).
    variable stripe_layer TopMetal1
    variable stripe_width 2.2
    variable stripe_pitch 7.68
    variable stripe_offset 1.1   ;# core edge to the first VDD centre
    variable pad_width 1.84
    variable stripe_nets {VDD VSS}

    # CELLS
    variable end_cell zx_tap_1
    variable driver {sg13g2_buf_1 A X}
    variable load {sg13g2_buf_1 A X}
    variable inverter {sg13g2_inv_1 A Y}
    variable kit_cells {sg13g2_buf_1 sg13g2_inv_1}

    # Pins driven as a pair, the second from an inverter on the first
    variable pairs {zx_xpt_1 {EN EN_B}}
}

proc routed_plan::read_cells {kit_lef cell_lefs cells} {
    variable end_cell
    variable kit_cells
    set macros [routed_lef::macros [read_text $kit_lef] $kit_cells]
    foreach cell [concat $cells [list $end_cell]] {
        set path [dict get $cell_lefs $cell]
        set macros [dict merge $macros [routed_lef::macros [read_text $path] [list $cell]]]
    }
    return $macros
}

proc routed_plan::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc routed_plan::sites {length} {
    variable site
    set count [expr {round($length / $site)}]
    if {abs($count * $site - $length) > 1e-6} { error "$length um is not a whole number of sites" }
    return $count
}

# STRIPE COVER
# A copy at core x covers a rectangle for a net when the pad of one stripe
# of that net spans the rectangle in x. VDD stripes are centred at offset
# plus a whole number of pitches, VSS stripes half a pitch on.

proc routed_plan::covers {x rect net} {
    variable pad_width
    variable stripe_pitch
    variable stripe_offset
    set centre [expr {$stripe_offset + ($net eq "VSS" ? $stripe_pitch / 2.0 : 0.0)}]
    lassign $rect x1 y1 x2 y2
    set left [expr {$x + $x1}]
    set right [expr {$x + $x2}]
    set k [expr {int(floor((($left + $right) / 2.0 - $centre) / $stripe_pitch + 0.5))}]
    set middle [expr {$centre + $k * $stripe_pitch}]
    set half [expr {$pad_width / 2.0}]
    return [expr {$left >= $middle - $half - 1e-6 && $right <= $middle + $half + 1e-6}]
}

# Every Metal1 rectangle of every signal pin, once for each stripe net
proc routed_plan::needs {macro} {
    variable stripe_nets
    set needs {}
    foreach pin [routed_lef::signal_pins $macro] {
        set index 0
        foreach rect [dict get $macro pins $pin rects] {
            foreach net $stripe_nets { lappend needs [list $pin $index $net] }
            incr index
        }
    }
    return $needs
}

proc routed_plan::cover_at {macro x} {
    set covered {}
    foreach need [needs $macro] {
        lassign $need pin index net
        if {[covers $x [lindex [dict get $macro pins $pin rects] $index] $net]} { lappend covered $need }
    }
    return $covered
}

# Offsets in sites, within one stripe pitch, picked greedily until every
# need is met; the lowest offset wins a tie, so the pick is repeatable
proc routed_plan::offsets {macro} {
    variable site
    variable stripe_pitch
    set open [needs $macro]
    if {[llength $open] == 0} { error "the cell has no signal pin" }
    set count [sites $stripe_pitch]
    set picks {}
    while {[llength $open] > 0} {
        set best -1
        set best_new {}
        for {set offset 0} {$offset < $count} {incr offset} {
            set new {}
            foreach need [cover_at $macro [expr {$offset * $site}]] {
                if {$need in $open} { lappend new $need }
            }
            if {[llength $new] > [llength $best_new]} {
                set best $offset
                set best_new $new
            }
        }
        if {$best < 0} {
            set pins {}
            foreach need $open { lappend pins [lindex $need 0] }
            error "no offset puts [join [lsort -unique $pins] {, }] under a stripe"
        }
        lappend picks [list $best $best_new]
        set open [lmap need $open { expr {$need in $best_new ? [continue] : $need} }]
    }
    return $picks
}

# The rectangle a partner is placed beside: the first one this copy covers,
# so the router is drawn to the pin where it meets the stripe
proc routed_plan::target_rect {macro pin covered} {
    foreach need $covered {
        if {[lindex $need 0] eq $pin} {
            return [lindex [dict get $macro pins $pin rects] [lindex $need 1]]
        }
    }
    return [lindex [dict get $macro pins $pin rects] 0]
}

# PARTNERS
# Each signal pin of a copy gets a kit cell: a driver on an input, a load on
# an output, and an inverter pair on a complementary pair of inputs
proc routed_plan::partners {cell macro copy} {
    variable driver
    variable load
    variable inverter
    variable pairs
    set pair {}
    if {[dict exists $pairs $cell]} { set pair [dict get $pairs $cell] }
    set result {}
    foreach pin [routed_lef::signal_pins $macro] {
        set net n_${copy}_$pin
        set direction [dict get $macro pins $pin direction]
        if {$pin eq [lindex $pair 0]} {
            lassign $inverter master input output
            lappend result [list $pin k_${copy}_$pin $master [list $output $net] $output]
        } elseif {$pin eq [lindex $pair 1]} {
            lassign $inverter master input output
            lappend result [list $pin k_${copy}_$pin $master \
                [list $input n_${copy}_[lindex $pair 0] $output $net] $output]
        } elseif {$direction eq "INPUT"} {
            lassign $driver master input output
            lappend result [list $pin k_${copy}_$pin $master [list $output $net] $output]
        } elseif {$direction eq "OUTPUT"} {
            lassign $load master input output
            lappend result [list $pin k_${copy}_$pin $master [list $input $net] $input]
        } else {
            error "$cell pin $pin has direction \"$direction\""
        }
    }
    return $result
}

proc routed_plan::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Lays cells out from the left, each at or right of its wish, then pushes
# them back from the right end where they overrun it; all in sites
proc routed_plan::pack {wishes first last} {
    set order [lsort -integer -index 1 [lsort -index 0 $wishes]]
    set placed {}
    set cursor $first
    foreach wish $order {
        lassign $wish name x width
        set x [expr {max($cursor, $x)}]
        lappend placed [list $name $x $width]
        set cursor [expr {$x + $width}]
    }
    set limit $last
    for {set index [expr {[llength $placed] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $placed $index] name x width
        set x [expr {min($x, $limit - $width)}]
        if {$x < $first} { error "the row is too short for its kit cells" }
        lset placed $index [list $name $x $width]
        set limit $x
    }
    return $placed
}

# BLOCK
# Rows repeat as copy, kit, kit, copy, so copies sit in unflipped and in
# flipped rows alike, each with its partners in the row beside it
proc routed_plan::build {macros cells} {
    variable site
    variable height
    variable margin
    variable stripe_pitch
    variable end_cell

    set end_width [sites [dict get $macros $end_cell width]]
    set pitch [sites $stripe_pitch]
    set widest 0
    foreach cell $cells {
        set widest [expr {max($widest, [sites [dict get $macros $cell width]])}]
    }
    set row_sites [expr {2 * $end_width + $widest + $pitch}]
    set first $end_width
    set last [expr {$row_sites - $end_width}]

    # COPIES INTO ROWS
    # Copies of a cell take upright and flipped rows in turn. A copy goes to
    # the newest row of its kind, or opens rows until one of that kind is new.
    set copy_rows {}
    set fill {}
    foreach cell $cells {
        set macro [dict get $macros $cell]
        set width [sites [dict get $macro width]]
        set index 0
        foreach pick [offsets $macro] {
            lassign $pick offset covered
            set copy ${cell}_c$index
            set partners [partners $cell $macro $copy]
            set partner_width 0
            foreach partner $partners {
                incr partner_width [sites [dict get $macros [lindex $partner 2] width]]
            }
            set kind [expr {$index % 2}]
            set row [expr {[llength $copy_rows] - 1}]
            if {$row >= 0 && $row % 2 != $kind} { incr row -1 }
            set fits 0
            if {$row >= 0} {
                lassign [lindex $fill $row] cursor kit_width
                set x [expr {$cursor + ($offset - $cursor) % $pitch}]
                set fits [expr {$x + $width <= $last && $kit_width + $partner_width <= $last - $first}]
            }
            if {!$fits} {
                lappend copy_rows {}
                lappend fill [list $first 0]
                if {[llength $copy_rows] % 2 != ($kind + 1) % 2} {
                    lappend copy_rows {}
                    lappend fill [list $first 0]
                }
                set row [expr {[llength $copy_rows] - 1}]
                set x [expr {$first + ($offset - $first) % $pitch}]
                set kit_width 0
            }
            lset copy_rows $row [linsert [lindex $copy_rows $row] end [list $copy $cell $x $covered $partners]]
            lset fill $row [list [expr {$x + $width}] [expr {$kit_width + $partner_width}]]
            incr index
        }
    }
    while {[llength [lindex $copy_rows end]] == 0} {
        set copy_rows [lrange $copy_rows 0 end-1]
    }

    # ROWS
    set rows [expr {2 * [llength $copy_rows]}]
    set places {}
    set kits {}
    set index 0
    foreach row $copy_rows {
        set copy_row [expr {($index / 2) * 4 + ($index % 2 ? 3 : 0)}]
        set kit_row [expr {$copy_row + ($index % 2 ? -1 : 1)}]
        set wishes {}
        set masters {}
        foreach copy $row {
            lassign $copy name cell x covered partners
            set macro [dict get $macros $cell]
            lappend places [list $name $cell $x $copy_row]
            foreach partner $partners {
                lassign $partner pin kit master connections reach
                set rect [target_rect $macro $pin $covered]
                set reach_rect [lindex [dict get $macros $master pins $reach rects] 0]
                set wish [expr {round(($x * $site + [centre $rect] - [centre $reach_rect]) / $site)}]
                lappend wishes [list $kit $wish [sites [dict get $macros $master width]]]
                dict set masters $kit $master
                lappend kits [list $kit $master $connections]
            }
        }
        foreach placed [pack $wishes $first $last] {
            lassign $placed kit x
            lappend places [list $kit [dict get $masters $kit] $x $kit_row]
        }
        incr index
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend places [list end_${row}_l $end_cell 0 $row]
        lappend places [list end_${row}_r $end_cell $last $row]
    }

    set core_width [expr {$row_sites * $site}]
    set core_height [expr {$rows * $height}]
    lassign $margin margin_x margin_y
    set core [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
    set die [list 0 0 [expr {2 * $margin_x + $core_width}] [expr {2 * $margin_y + $core_height}]]
    return [dict create die $die core $core rows $rows places $places kits $kits copies [copy_list $copy_rows]]
}

proc routed_plan::copy_list {copy_rows} {
    set result {}
    foreach row $copy_rows {
        foreach copy $row {
            lassign $copy name cell x covered
            lappend result [list $name $cell $covered]
        }
    }
    return $result
}

# OUTPUT
proc routed_plan::verilog {block macros} {
    set wires {}
    set connections {}
    foreach kit [dict get $block kits] {
        lassign $kit name master pins
        dict set connections $name $pins
        foreach {pin net} $pins { lappend wires $net }
    }
    foreach copy [dict get $block copies] {
        lassign $copy name cell
        foreach pin [routed_lef::signal_pins [dict get $macros $cell]] {
            dict lappend connections $name $pin n_${name}_$pin
        }
    }
    set lines [list "module routed ();"]
    foreach wire [lsort -unique $wires] { lappend lines "  wire $wire;" }
    foreach place [dict get $block places] {
        lassign $place name master
        set ports {}
        if {[dict exists $connections $name]} {
            foreach {pin net} [dict get $connections $name] { lappend ports ".$pin\($net\)" }
        }
        lappend lines "  $master $name ([join $ports {, }]);"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# The placement as a Tcl list for the OpenROAD script: name, lower left in
# um and orientation, with even rows upright and odd rows flipped
proc routed_plan::placement {block} {
    variable site
    variable height
    lassign [dict get $block core] core_x core_y
    set result {}
    foreach place [dict get $block places] {
        lassign $place name master x row
        set orient [expr {$row % 2 ? "MX" : "R0"}]
        lappend result [list $name [format %.3f [expr {$core_x + $x * $site}]] \
            [format %.3f [expr {$core_y + $row * $height}]] $orient]
    }
    return $result
}
