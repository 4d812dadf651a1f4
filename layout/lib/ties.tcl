# CONTACT ROWS
# Centres of contacts spread evenly from one centre to another, both ends
# included, no closer than pitch after snapping to the grid
proc leaf::cut_centres {from to pitch} {
    foreach value [list $from $to $pitch] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$pitch <= 0} {
        error "contact pitch $pitch is not positive"
    }
    set span [expr {$to - $from}]
    if {$span < 0} {
        error "contact row from $from to $to runs backwards"
    }
    # With the pitch on the grid, snapping never brings two centres closer
    # than the pitch
    set steps [expr {int(floor($span / $pitch + 1e-9))}]
    if {$steps == 0} {
        if {$span > 1e-9} {
            error "contact row from $from to $to is shorter than one pitch"
        }
        return [list [snap $from]]
    }
    set centres {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend centres [snap [expr {$from + $k * $span / $steps}]]
    }
    return $centres
}

# One square contact on every pair of centres
proc leaf::cuts {type xs ys} {
    variable contact
    set half [expr {$contact / 2.0}]
    foreach x $xs {
        foreach y $ys {
            contacts $type $x [expr {$y - $half}] [expr {$y + $half}]
        }
    }
}

# RAILS AND RAIL TIES
proc leaf::rails {width} {
    set height $slice::height
    set half [expr {$slice::rail_width / 2.0}]
    paint metal1 0 -$half $width $half
    paint metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]

    rail_tie psd psc $width 0
    rail_tie nsd nsc $width $height
}

# Tie strips end at the cell's sides so that abutted ties merge into one
# strip. Contacts sit at the middle of every site (x = 0.24 + 0.48 k), as in
# the kit's cells. The row across the shared rail has its contacts on the
# same grid, and any other place breaks Cnt.b there.
proc leaf::rail_tie {diffusion type width y} {
    variable tie_height
    set pitch $slice::pitch
    set half [expr {$tie_height / 2.0}]
    paint $diffusion 0 [expr {$y - $half}] $width [expr {$y + $half}]
    set sites [expr {int(round($width / $pitch))}]
    set xs {}
    for {set k 0} {$k < $sites} {incr k} {
        lappend xs [expr {($k + 0.5) * $pitch}]
    }
    cuts $type $xs [list $y]
}

# TIE RING
# Outer edge x1 y1 x2 y2, Metal1 over the whole ring, contacts on its centre
# line. The rail edge (bottom or top) takes the rail tie's contacts, so the
# side columns stop one contact pitch short of it.
proc leaf::tie_ring {diffusion type x1 y1 x2 y2 side rail} {
    variable contact_pitch
    set ix1 [expr {$x1 + $side}]
    set iy1 [expr {$y1 + $side}]
    set ix2 [expr {$x2 - $side}]
    set iy2 [expr {$y2 - $side}]
    if {$ix2 - $ix1 < 0.21 || $iy2 - $iy1 < 0.21} {
        error "tie ring $x1 $y1 $x2 $y2 has no room for its opening"
    }

    foreach layer [list $diffusion metal1] {
        paint $layer $x1 $y1 $x2 $iy1
        paint $layer $x1 $iy2 $x2 $y2
        paint $layer $x1 $iy1 $ix1 $iy2
        paint $layer $ix2 $iy1 $x2 $iy2
    }

    set half [expr {$side / 2.0}]
    set left [expr {$x1 + $half}]
    set right [expr {$x2 - $half}]
    set bottom [expr {$y1 + $half}]
    set top [expr {$y2 - $half}]
    switch -- $rail {
        bottom {
            set edge $top
            set column [cut_centres [expr {$bottom + $contact_pitch}] $top $contact_pitch]
        }
        top {
            set edge $bottom
            set column [cut_centres $bottom [expr {$top - $contact_pitch}] $contact_pitch]
        }
        default {
            error "rail edge '$rail' is neither bottom nor top"
        }
    }
    cuts $type [cut_centres $left $right $contact_pitch] [list $edge]
    cuts $type [list $left $right] [lsearch -all -inline -not -exact $column [snap $edge]]
}
