namespace eval leaf {
    variable cell {}
    variable contact 0.16
    variable tie_height 0.30    ;# the kit's tie strips under the rails
}

# Coordinates are in um in the cell's own frame, VSS rail on y = 0. Magic's
# commands are called through their namespace, because the imported names
# fail when called from a proc inside another namespace.
proc leaf::box {x1 y1 x2 y2} {
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc leaf::paint {layer x1 y1 x2 y2} {
    leaf::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# CELL

proc leaf::start {name} {
    variable cell
    set cell $name
    magic::units microns
    magic::snap internal
    magic::load $name -silent
    magic::select top cell
    magic::delete
    magic::select clear
}

# A column of square contacts of the given type, centred on x, from y1 to y2
proc leaf::contacts {type x y1 y2} {
    variable contact
    set half [expr {$contact / 2.0}]
    leaf::paint $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A vertical poly stripe of the given gate length, centred on x
proc leaf::gate {x y1 y2 {length 0.13}} {
    set half [expr {$length / 2.0}]
    leaf::paint poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# RAILS AND TIES

proc leaf::rails {width} {
    variable contact
    variable tie_height
    set height $slice::height
    set half [expr {$slice::rail_width / 2.0}]
    set tie [expr {$tie_height / 2.0}]
    set cut [expr {$contact / 2.0}]

    leaf::paint metal1 0 -$half $width $half
    leaf::paint metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]

    # Tie strips end at the cell's sides so that abutted ties merge into one
    # strip. One contact per site, centred in it, keeps abutted contacts apart.
    leaf::paint psd 0 -$tie $width $tie
    leaf::paint nsd 0 [expr {$height - $tie}] $width [expr {$height + $tie}]
    set count [expr {int(round($width / $slice::pitch))}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {($k + 0.5) * $slice::pitch}]
        leaf::contacts psc $x -$cut $cut
        leaf::contacts nsc $x [expr {$height - $cut}] [expr {$height + $cut}]
    }
}

# WELL AND IMPLANT

proc leaf::wells {width} {
    set side $slice::nwell_over_side
    leaf::paint nwell -$side $slice::nwell_bottom [expr {$width + $side}] \
        [expr {$slice::height + $slice::nwell_over_top}]

    # Magic grows pSD from the p-diffusions only, so the kit's bands, which run
    # past both sides, are given as mask hints. The values must be separate
    # words: Magic applies a hint given as one string to GDS but drops it from
    # the .mag file.
    set over $slice::psd_over_side
    set hints {}
    foreach band [list $slice::psd_tie $slice::psd_pdevice] {
        lassign $band bottom top
        lappend hints -$over $bottom [expr {$width + $over}] $top
    }
    magic::property MASKHINTS_PSD {*}$hints
}

# PORTS

# Labels a port; direction is input, output or inout, use is signal, power or ground
proc leaf::port {name index direction use layer x1 y1 x2 y2} {
    leaf::box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make $index
    magic::port class $direction
    magic::port use $use
}

# LEF PROPERTIES

proc leaf::properties {width} {
    magic::property FIXED_BBOX 0 0 $width $slice::height
    magic::property LEFclass CORE
    magic::property LEFsite CoreSite
    magic::property LEFsymmetry "X Y"
}

# OUTPUT

proc leaf::finish {} {
    variable cell
    file mkdir build/mag build/gds
    magic::select clear
    # Saving under a path name would rename the cell, so the path is set apart
    magic::cellname filepath $cell [file normalize build/mag]
    magic::save
    magic::gds write build/gds/$cell.gds
}
