set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template slice.tcl]
foreach file [lsort [glob [file join $root layout lib *.tcl]]] {
    source $file
}


leaf::build zx_tap_1 {
    set width [expr {3 * $slice::pitch}]
    set height $slice::height
    set side 0.30    ;# ring width: a 0.16 um contact and 0.07 um of Activ each side
    set strip [expr {$leaf::tie_height / 2.0}]

    # Upper pSD stubs at the cell sides reach one minimum pSD width (pSD.a)
    # from the outer edge of the band, and the n-tie ring stays 0.03 um (pSD.d1)
    # inside them. The p-tie ring keeps the same inset.
    set stub [expr {0.31 - $slice::psd_over_side}]
    set inset [expr {$stub + 0.03}]

    # WELL, RAILS AND RAIL TIES
    leaf::nwell $width
    leaf::rails $width

    # GUARD RINGS
    # The p-tie ring keeps 0.35 um from the NWell (NW.f) and the n-tie ring
    # sits 0.25 um inside it (NW.e)
    leaf::tie_ring psd psc $inset -$strip [expr {$width - $inset}] 1.40 $side bottom
    leaf::tie_ring nsd nsc $inset 2.00 [expr {$width - $inset}] [expr {$height + $strip}] $side top

    # IMPLANT
    # The band over p-devices is cut back to the stubs so that it never covers
    # the n-tie ring. Magic grows the pSD around the p-ties itself.
    lassign [leaf::psd_bands $width] tie band
    lassign $band band_left band_bottom band_right band_top
    leaf::mask_hints PSD [list $tie \
        [list $band_left $band_bottom $stub $band_top] \
        [list [expr {$width - $stub}] $band_bottom $band_right $band_top]]

    # PORTS
    set half [expr {$slice::rail_width / 2.0}]
    leaf::port VDD 1 inout power metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    leaf::port VSS 2 inout ground metal1 0 -$half $width $half

    leaf::properties $width "CORE WELLTAP"
}
