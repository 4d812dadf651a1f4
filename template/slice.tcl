namespace eval slice {

    # SITE AND RAILS
    variable pitch 0.48
    variable height 3.78
    variable rail_width 0.44

    # WELLS AND IMPLANTS
    # NWell runs from nwell_bottom to height + nwell_over_top, and nwell_over_side past each side
    variable nwell_bottom 1.75
    variable nwell_over_top 0.39
    variable nwell_over_side 0.24
    # pSD bands match the kit's cells, 0.07 um past both sides, so that leaves abut them
    variable psd_tie {-0.18 0.18}
    variable psd_pdevice {1.76 3.60}
    variable psd_over_side 0.07

    # INPUT LINE
    # Metal2 track reserved over every crosspoint, x in the crosspoint's own frame
    variable input_track_x 1.92
    variable input_width 0.20

    # HORIZONTAL TRACKS
    # Tracks 0 and 9 lie on the rails and carry the strap vias, so only 1 to 8 are routable
    variable track_pitch 0.42
    variable track_first 1
    variable track_last 8
    variable track_width 0.20

    variable metal3 {
        1 scan_hop
        2 scan_clock
        3 vss_shield
        4 output_line
        5 vss_shield
        6 row_return
        7 spare
        8 spare
    }
    variable metal5 {
        1 vss_stripe
        2 scan_en
        3 reset_b
        4 spare
        5 loopback
        6 spare
        7 spare
        8 vdd_stripe
    }

    # Nets of one slice and the layer each must use
    variable slice_nets {
        metal3 {scan_hop scan_clock output_line row_return}
        metal5 {scan_en reset_b loopback vss_stripe vdd_stripe}
    }

    # RAIL BAND
    # A block's power grid lands a via stack on the Metal1 rails wherever a
    # stripe crosses a row. Its Metal2 pad ends 0.145 um from the cell edge,
    # and the Metal2 space of 0.21 um beyond it gives 0.355 um, which also
    # clears the stack's Metal3 and Metal4 pads. Leaf cells keep these layers
    # out of the band at their top and bottom edges, because a shape there
    # would merge with the pad and neither DRC nor the router would see the
    # short. The band binds leaf cells only: the macro's own stripes, strap
    # vias and jumpers may use it.
    variable rail_band 0.355
    variable band_layers {metal2 metal3 metal4}

    # PIN ACCESS
    # Every signal pin of a leaf offers a Via1 site on the block's grid: x on
    # the Metal2 pitch from the cell's left edge, y on a Metal1 track k from
    # access_tracks. Metal1 of the pin encloses the cut by via1_enclosure
    # (all sides, and two opposite sides), and the least Metal2 landing, a
    # vertical wire of landing (width, length) centred on the cut, lies
    # wholly outside the rail band and metal2_space from every other Metal2
    # shape of the cell. The LEF gives internal Metal2 as obstruction, so
    # the pin's own internal wiring counts too.
    variable access_pitch 0.48
    variable access_tracks {2 3 4 5 6 7}
    variable via1_size 0.19
    variable via1_enclosure {0.01 0.05}
    variable landing {0.20 0.72}
    variable metal2_space 0.21

    # OpenROAD's detailed router meets Metal2's minimum area at a pin by a
    # patch that runs patch_reach um from the cut in one direction only,
    # not by the centred landing, so a site keeps room for it on one side
    variable patch_reach 0.57
    variable via1_metal2_end 0.145

    # STRAPS
    variable strap_layer metal4
    variable strap_width 0.20
    variable strap_pair_space 0.28

    # SLICE ENDS
    variable end_cell zx_tap_1
}

proc slice::track_y {k {flipped 0}} {
    variable track_pitch
    variable height
    variable track_first
    variable track_last
    if {![string is integer -strict $k] || $k < $track_first || $k > $track_last} {
        error "track $k is not a routable track"
    }
    if {$flipped} {
        return [expr {$height - $k * $track_pitch}]
    }
    return [expr {$k * $track_pitch}]
}

# A flipped slice mirrors its tracks about the middle, so track k becomes 9 - k
proc slice::flipped_track {k} {
    variable track_first
    variable track_last
    return [expr {$track_first + $track_last - $k}]
}

proc slice::track_of {layer net} {
    variable $layer
    set found {}
    foreach {k name} [set $layer] {
        if {$name eq $net} {
            lappend found $k
        }
    }
    if {[llength $found] == 0} {
        error "no $net track on $layer"
    }
    return $found
}

# Returns a list of faults in a track map; an empty list means the map is sound
proc slice::map_faults {layer map required} {
    variable track_first
    variable track_last
    variable track_pitch
    variable height

    set faults {}
    if {[catch {dict size $map}]} {
        return [list "$layer map is not a list of track and net pairs"]
    }

    # TRACK NUMBERS
    set seen {}
    foreach {k net} $map {
        if {![string is integer -strict $k]} {
            lappend faults "$layer track '$k' is not a number"
            continue
        }
        if {$k < $track_first || $k > $track_last} {
            lappend faults "$layer track $k of $net is not routable"
        }
        if {[dict exists $seen $k]} {
            lappend faults "$layer track $k holds both [dict get $seen $k] and $net"
        }
        dict set seen $k $net
    }
    if {abs(($track_last + 1) * $track_pitch - $height) > 1e-9} {
        lappend faults "slice height is not [expr {$track_last + 1}] track pitches"
    }

    # REQUIRED NETS
    foreach net $required {
        set count 0
        foreach {k name} $map {
            if {$name eq $net} {
                incr count
            }
        }
        if {$count != 1} {
            lappend faults "$layer carries $net on $count tracks"
        }
    }

    # SHIELDS
    dict for {k net} $seen {
        if {$net ne "output_line"} {
            continue
        }
        foreach side [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {![dict exists $seen $side] || [dict get $seen $side] ne "vss_shield"} {
                lappend faults "$layer output line on track $k has no shield on track $side"
            }
        }
    }
    return $faults
}

proc slice::faults {} {
    variable metal3
    variable metal5
    variable slice_nets
    return [concat \
        [map_faults metal3 $metal3 [dict get $slice_nets metal3]] \
        [map_faults metal5 $metal5 [dict get $slice_nets metal5]]]
}
