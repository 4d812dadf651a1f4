namespace eval layout {
    variable grid 0.005      ;# manufacturing grid, um
    variable cut 0.16        ;# Cont size
    variable cut_pitch 0.34  ;# Cont size plus the 0.18 um space
}

# UNITS
# Coordinates are snapped and printed with an um suffix, so that no float tail
# such as 0.5700000000000001 reaches Magic and no command depends on 'units'
proc layout::snap {value} {
    variable grid
    if {![string is double -strict $value]} {
        error "coordinate '$value' is not a number"
    }
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc layout::um {value} {
    return "[snap $value]um"
}

proc layout::select_box {x0 y0 x1 y1} {
    magic::box [um $x0] [um $y0] [um $x1] [um $y1]
}

# PAINT
proc layout::rect {type x0 y0 x1 y1} {
    select_box $x0 $y0 $x1 $y1
    magic::paint $type
}

# Centres of contacts spread evenly from one centre to another, both ends
# included, no closer than pitch after snapping to the grid
proc layout::cut_centres {from to pitch} {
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

proc layout::cuts {type xs ys} {
    variable cut
    set half [expr {$cut / 2.0}]
    foreach x $xs {
        foreach y $ys {
            rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# RAILS AND WELLS
proc layout::rails {width} {
    set half [expr {$slice::rail_width / 2.0}]
    rect metal1 0 -$half $width $half
    rect metal1 0 [expr {$slice::height - $half}] $width [expr {$slice::height + $half}]
}

proc layout::nwell {width} {
    set side $slice::nwell_over_side
    rect nwell -$side $slice::nwell_bottom [expr {$width + $side}] \
        [expr {$slice::height + $slice::nwell_over_top}]
}

# RAIL TIES
# Contacts sit at the middle of every site, as in the kit's cells. The row
# across the shared rail has its contacts on the same grid, and any other
# place breaks Cnt.b there.
proc layout::rail_tie {diffusion contact width y half_height} {
    set pitch $slice::pitch
    rect $diffusion 0 [expr {$y - $half_height}] $width [expr {$y + $half_height}]
    set sites [expr {int(round($width / $pitch))}]
    set xs {}
    for {set k 0} {$k < $sites} {incr k} {
        lappend xs [expr {($k + 0.5) * $pitch}]
    }
    cuts $contact $xs [list $y]
}

# TIE RING
# Outer edge x0 y0 x1 y1, Metal1 over the whole ring, contacts on its centre
# line. The rail edge (bottom or top) takes the rail tie's contacts, so the
# side columns stop one contact pitch short of it.
proc layout::tie_ring {diffusion contact x0 y0 x1 y1 side rail} {
    variable cut_pitch
    set ix0 [expr {$x0 + $side}]
    set iy0 [expr {$y0 + $side}]
    set ix1 [expr {$x1 - $side}]
    set iy1 [expr {$y1 - $side}]
    if {$ix1 - $ix0 < 0.21 || $iy1 - $iy0 < 0.21} {
        error "tie ring $x0 $y0 $x1 $y1 has no room for its opening"
    }

    foreach layer [list $diffusion metal1] {
        rect $layer $x0 $y0 $x1 $iy0
        rect $layer $x0 $iy1 $x1 $y1
        rect $layer $x0 $iy0 $ix0 $iy1
        rect $layer $ix1 $iy0 $x1 $iy1
    }

    set half [expr {$side / 2.0}]
    set left [expr {$x0 + $half}]
    set right [expr {$x1 - $half}]
    set bottom [expr {$y0 + $half}]
    set top [expr {$y1 - $half}]
    switch -- $rail {
        bottom {
            set edge $top
            set column [cut_centres [expr {$bottom + $cut_pitch}] $top $cut_pitch]
        }
        top {
            set edge $bottom
            set column [cut_centres $bottom [expr {$top - $cut_pitch}] $cut_pitch]
        }
        default {
            error "rail edge '$rail' is neither bottom nor top"
        }
    }
    cuts $contact [cut_centres $left $right $cut_pitch] [list $edge]
    cuts $contact [list $left $right] [lsearch -all -inline -not -exact $column [snap $edge]]
}

# MASK HINTS
# rects is a list of {x0 y0 x1 y1} in um. Magic ORs the hint into the mask
# after its own generation rules when it writes GDS.
# The values go as separate words with the um suffix. Given as one string the
# hint still reaches the GDS but is saved empty in the .mag, and bare numbers
# are read in whatever 'units' is set to.
proc layout::mask_hints {mask rects} {
    set values {}
    foreach r $rects {
        foreach value $r {
            lappend values [um $value]
        }
    }
    magic::property MASKHINTS_$mask {*}$values
}

# PORTS
proc layout::pin {name index use layer x0 y0 x1 y1} {
    select_box $x0 $y0 $x1 $y1
    magic::label $name c $layer
    magic::port make $index
    magic::port use $use
    magic::port class inout
}

# PROPERTIES
proc layout::row_cell {width class} {
    magic::property LEFclass $class
    magic::property LEFsite CoreSite
    magic::property LEFsymmetry "X Y"
    magic::property FIXED_BBOX [um 0] [um 0] [um $width] [um $slice::height]
}

# OUTPUT
# Draws a cell from a fresh one, writes its .mag and GDS and leaves Magic.
# An error in the drawing exits with status 1 before anything is written, so
# that make never keeps a GDS from an earlier run.
proc layout::build {cell body} {
    file delete build/gds/$cell.gds
    if {[magic::tech name] ne "ihp-sg13g2"} {
        puts stderr "$cell: Magic runs with tech '[magic::tech name]', not ihp-sg13g2"
        exit 1
    }
    if {[catch {magic::load $cell -silent; uplevel #0 $body} message]} {
        puts stderr "$cell: $::errorInfo"
        exit 1
    }
    file mkdir build/mag build/gds
    select_box 0 0 0 0
    # GDS goes first: saving under a path renames the cell in memory
    magic::gds write build/gds/$cell.gds
    if {![file exists build/gds/$cell.gds]} {
        puts stderr "$cell: no GDS written"
        exit 1
    }
    magic::save build/mag/$cell
    magic::quit -noprompt
}
