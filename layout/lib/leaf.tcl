namespace eval leaf {
    variable grid 0.005         ;# manufacturing grid, um
    variable contact 0.16       ;# Cont size
    variable contact_pitch 0.34 ;# Cont size plus the 0.18 um space
    variable tie_height 0.30    ;# the kit's tie strips under the rails
}

# Coordinates are in um in the cell's own frame, VSS rail on y = 0. Magic's
# commands are called through their namespace, because the imported names
# fail when called from a proc inside another namespace.

# UNITS
# Coordinates are snapped and given with an um suffix, so that no float tail
# such as 0.5700000000000001 reaches Magic and no command depends on 'units'.
proc leaf::snap {value} {
    variable grid
    if {![string is double -strict $value]} {
        error "coordinate '$value' is not a number"
    }
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc leaf::um {value} {
    return "[snap $value]um"
}

# PAINT
proc leaf::box {x1 y1 x2 y2} {
    magic::box [um $x1] [um $y1] [um $x2] [um $y2]
}

proc leaf::paint {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# A column of contacts of the given type, centred on x, from y1 to y2
proc leaf::contacts {type x y1 y2} {
    variable contact
    set half [expr {$contact / 2.0}]
    paint $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A vertical poly stripe of the given gate length, centred on x
proc leaf::gate {x y1 y2 {length 0.13}} {
    set half [expr {$length / 2.0}]
    paint poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A Metal1 strap of the contact width, centred on x
proc leaf::strap {x y1 y2} {
    paint metal1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# A Metal1 pad centred on x y, 0.29 um square unless given
proc leaf::pad {x y {w 0.29} {h 0.29}} {
    paint metal1 [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# METAL2
# Magic cuts Via1 only from a contact area of at least 0.20 um, the cut and
# its 5 nm border, so a smaller one leaves the layers unjoined with no error
proc leaf::via1 {x y} {
    paint m2c [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    paint metal2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# A 0.20 um Metal2 wire between two points on one axis
proc leaf::wire2 {x1 y1 x2 y2} {
    paint metal2 [expr {min($x1, $x2) - 0.10}] [expr {min($y1, $y2) - 0.10}] \
        [expr {max($x1, $x2) + 0.10}] [expr {max($y1, $y2) + 0.10}]
}

# WELL AND IMPLANT
proc leaf::nwell {width} {
    set side $slice::nwell_over_side
    paint nwell -$side $slice::nwell_bottom [expr {$width + $side}] \
        [expr {$slice::height + $slice::nwell_over_top}]
}

# The kit's pSD bands, tie band first, as {x1 y1 x2 y2} running past both sides
proc leaf::psd_bands {width} {
    set over $slice::psd_over_side
    set bands {}
    foreach band [list $slice::psd_tie $slice::psd_pdevice] {
        lassign $band bottom top
        lappend bands [list -$over $bottom [expr {$width + $over}] $top]
    }
    return $bands
}

# Magic grows pSD from the p-diffusions only, so bands that run past the
# cell's sides are given as mask hints, which it ORs into the mask when it
# writes GDS. The values must be separate words with the um suffix. Given as
# one string the hint still reaches the GDS but is saved empty in the .mag,
# and bare numbers are read in whatever 'units' is set to.
proc leaf::mask_hints {mask rects} {
    set values {}
    foreach rect $rects {
        foreach value $rect {
            lappend values [um $value]
        }
    }
    magic::property MASKHINTS_$mask {*}$values
}

# PORTS
# Direction is input, output or inout, use is signal, power or ground
proc leaf::port {name index direction use layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make $index
    magic::port class $direction
    magic::port use $use
}

# LEF PROPERTIES
proc leaf::properties {width {class CORE}} {
    magic::property FIXED_BBOX [um 0] [um 0] [um $width] [um $slice::height]
    magic::property LEFclass $class
    magic::property LEFsite CoreSite
    magic::property LEFsymmetry "X Y"
}

# CELL
# Draws a cell from a fresh one, writes its GDS and .mag and leaves Magic.
# Old outputs are deleted first and any error exits with status 1, so that
# make never keeps a GDS or .mag from an earlier run.
proc leaf::build {cell body} {
    file delete build/gds/$cell.gds build/mag/$cell.mag
    if {[magic::tech name] ne "ihp-sg13g2"} {
        puts stderr "$cell: Magic runs with tech '[magic::tech name]', not ihp-sg13g2"
        exit 1
    }
    if {[catch {start $cell; uplevel #0 $body; finish $cell}]} {
        puts stderr "$cell: $::errorInfo"
        exit 1
    }
    magic::quit -noprompt
}

# The kit's .magicrc seeds Magic's random numbers from the clock, so a fixed
# seed keeps the written GDS the same from run to run
proc leaf::start {cell} {
    magic::random seed 1
    magic::units microns
    magic::snap internal
    magic::load $cell -silent
    magic::select top cell
    magic::delete
    magic::select clear
}

proc leaf::finish {cell} {
    file mkdir build/mag build/gds
    magic::select clear
    magic::gds write build/gds/$cell.gds

    # Saving under a path name would rename the cell, so the path is set apart
    magic::cellname filepath $cell [file normalize build/mag]
    magic::save

    foreach output [list build/gds/$cell.gds build/mag/$cell.mag] {
        if {![file exists $output]} {
            error "$output was not written"
        }
    }
}
