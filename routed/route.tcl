set run $::env(ROUTED_RUN)
source [file join $run design.tcl]

# DESIGN
read_lef $kit_tech
read_lef $kit_cells
foreach path $cell_lefs { read_lef $path }
read_verilog $netlist
link_design routed
initialize_floorplan -die_area $die -core_area $core -site CoreSite

# TRACKS
# One grid from the die's origin on every layer, Metal2 and Metal4 at the
# site pitch, so a cell's left edge lies on a Metal2 track
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch $site -y_offset 0 -y_pitch $track
}

# PLACEMENT
foreach place $placement {
    lassign $place name x y orient
    place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
}
check_placement -verbose

# POWER
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer $stripe_layer -width $stripe_width -pitch $stripe_pitch \
    -spacing [expr {$stripe_pitch / 2.0 - $stripe_width}] -offset $stripe_offset -starts_with POWER
add_pdn_connect -grid grid -layers [list Metal1 $stripe_layer]
pdngen

# ROUTING
set_thread_count $threads
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations $congestion_iterations
# A router error, such as a pin without an access point, still leaves the
# placement and grid to write out, so it is raised only after the shapes
set stopped [catch {
    detailed_route -output_drc $drc_report -droute_end_iter $iterations -or_seed $seed -verbose 1
} message]
write_def $routed_def

# RESULTS
# Every shape the checker needs, in database units: the row cells' own
# Metal2 to Metal4, the stacks' pads on those layers, each signal pin's
# Metal1 and each net's wires and via boxes
proc box_line {words box} {
    return "[join $words] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}

# A via's boxes are relative to its origin, which the shape's box gives
# through the lowest box of the via
proc via_boxes {shape via} {
    set boxes [$via getBoxes]
    set x [expr {[$shape xMin] - [tcl::mathfunc::min {*}[lmap box $boxes {$box xMin}]]}]
    set y [expr {[$shape yMin] - [tcl::mathfunc::min {*}[lmap box $boxes {$box yMin}]]}]
    return [lmap box $boxes {
        list [[$box getTechLayer] getName] [expr {$x + [$box xMin]}] [expr {$y + [$box yMin]}] \
            [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]
    }]
}

# A master's box placed as the instance is
proc placed_box {inst box} {
    set bbox [$inst getBBox]
    set left [$bbox xMin]
    set bottom [$bbox yMin]
    set right [$bbox xMax]
    set top [$bbox yMax]
    set orient [$inst getOrient]
    if {$orient in {R0 MX}} {
        set x1 [expr {$left + [$box xMin]}]
        set x2 [expr {$left + [$box xMax]}]
    } else {
        set x1 [expr {$right - [$box xMax]}]
        set x2 [expr {$right - [$box xMin]}]
    }
    if {$orient in {R0 MY}} {
        set y1 [expr {$bottom + [$box yMin]}]
        set y2 [expr {$bottom + [$box yMax]}]
    } else {
        set y1 [expr {$top - [$box yMax]}]
        set y2 [expr {$top - [$box yMin]}]
    }
    return [list $x1 $y1 $x2 $y2]
}

set pad_layers {Metal2 Metal3 Metal4}
set block [ord::get_db_block]
set out [open $dump w]
puts $out "units [$block getDbUnitsPerMicron]"
puts $out [box_line die [$block getDieArea]]
puts $out "pitch [ord::microns_to_dbu $site] [ord::microns_to_dbu $track]"

set masters {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    puts $out [box_line [list inst [$inst getName] [$master getName] [$inst getOrient]] [$inst getBBox]]
    if {[$master getName] in $row_cells && [$master getName] ni $masters} {
        lappend masters [$master getName]
        set pins {}
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] eq "SIGNAL"} { lappend pins [$mterm getName] }
        }
        puts $out "cell [$master getName] [join $pins]"
    }
    if {[$master getName] ni $row_cells} { continue }
    set boxes [$master getObstructions]
    foreach mterm [$master getMTerms] {
        foreach mpin [$mterm getMPins] { lappend boxes {*}[$mpin getGeometry] }
    }
    foreach box $boxes {
        set layer [$box getTechLayer]
        if {$layer ne "NULL" && [$layer getName] in $pad_layers} {
            puts $out "metal [$inst getName] [$layer getName] [join [placed_box $inst $box]]"
        }
    }
}

foreach net [$block getNets] {
    if {[$net getSigType] ne "SIGNAL"} { continue }
    set name [$net getName]
    foreach iterm [$net getITerms] {
        foreach geometry [$iterm getGeometries] {
            lassign $geometry layer rect
            puts $out [box_line [list pin $name [[$iterm getInst] getName] [[$iterm getMTerm] getName] [$layer getName]] $rect]
        }
    }
    set wire [$net getWire]
    if {$wire eq "NULL"} { continue }
    set paths [odb::dbWirePathItr]
    set path [odb::dbWirePath]
    set path_shape [odb::dbWirePathShape]
    $paths begin $wire
    while {[$paths getNextPath $path]} {
        while {[$paths getNextShape $path_shape]} {
            set shape [$path_shape cget -shape]
            if {![$shape isVia]} {
                puts $out [box_line [list wire $name [[$shape getTechLayer] getName]] $shape]
                continue
            }
            foreach box [via_boxes $shape [$shape getTechVia]] {
                puts $out "via $name [join $box]"
            }
        }
    }
}

set pads {}
foreach name {VDD VSS} {
    foreach swire [[$block findNet $name] getSWires] {
        foreach sbox [$swire getWires] {
            if {![$sbox isVia]} { continue }
            set via [$sbox getBlockVia]
            if {$via eq "NULL"} { set via [$sbox getTechVia] }
            lassign [$sbox getViaXY] x y
            foreach box [$via getBoxes] {
                if {[[$box getTechLayer] getName] in $pad_layers} {
                    dict set pads "pad $name [[$box getTechLayer] getName] [expr {$x + [$box xMin]}] [expr {$y + [$box yMin]}]\
                        [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]" 1
                }
            }
        }
    }
}

foreach line [dict keys $pads] { puts $out $line }
if {$stopped} {
    puts $out "stopped [regsub -all {\s+} $message " "]"
} else {
    puts $out "violations [detailed_route_num_drvs]"
}
puts $out "end"
close $out
if {$stopped} { error $message }
