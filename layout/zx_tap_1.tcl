source template/slice.tcl
source layout/lib/tap.tcl

random seed 1

layout::build zx_tap_1 {
    set width [expr {3 * $slice::pitch}]
    set height $slice::height
    set side 0.30    ;# ring width: a 0.16 um contact and 0.07 um of Activ each side
    set strip 0.15   ;# half height of the rail tie strips, as in the kit's cells

    # Upper pSD stubs at the cell sides reach one minimum pSD width (pSD.a)
    # from the outer edge of the band, and the n-tie ring stays 0.03 um (pSD.d1)
    # inside them. The p-tie ring keeps the same inset.
    set stub [expr {0.31 - $slice::psd_over_side}]
    set inset [expr {$stub + 0.03}]

    # WELL AND RAILS
    layout::nwell $width
    layout::rails $width

    # RAIL TIES
    layout::rail_tie psd psc $width 0 $strip
    layout::rail_tie nsd nsc $width $height $strip

    # GUARD RINGS
    # The p-tie ring keeps 0.35 um from the NWell (NW.f) and the n-tie ring
    # sits 0.25 um inside it (NW.e)
    layout::tie_ring psd psc $inset -$strip [expr {$width - $inset}] 1.40 $side bottom
    layout::tie_ring nsd nsc $inset 2.00 [expr {$width - $inset}] [expr {$height + $strip}] $side top

    # IMPLANT
    # The band over p-devices is cut back to the stubs so that it never covers
    # the n-tie ring. Magic grows the pSD around the p-ties itself.
    lassign $slice::psd_tie tie_bottom tie_top
    lassign $slice::psd_pdevice band_bottom band_top
    set over $slice::psd_over_side
    layout::mask_hints PSD [list \
        [list -$over $tie_bottom [expr {$width + $over}] $tie_top] \
        [list -$over $band_bottom $stub $band_top] \
        [list [expr {$width - $stub}] $band_bottom [expr {$width + $over}] $band_top]]

    # PORTS
    set half [expr {$slice::rail_width / 2.0}]
    layout::pin VDD 1 power metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    layout::pin VSS 2 ground metal1 0 -$half $width $half

    layout::row_cell $width "CORE WELLTAP"
}
