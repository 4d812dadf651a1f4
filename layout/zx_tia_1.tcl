set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template slice.tcl]
foreach file [lsort [glob [file join $root layout lib *.tcl]]] {
    source $file
}

# A Via1 with Metal1 and Metal2 drawn to the least enclosure. Each metal's
# 0.05 um ends run along h or v, and "-" leaves that metal to the caller.
# leaf::via1 draws a 0.29 um square on Metal2, which is too wide for the
# jumpers between the pin access landings.
proc jumper_via {x y metal1_ends metal2_ends} {
    foreach {layer ends side} [list metal1 $metal1_ends 0.105 metal2 $metal2_ends 0.10] {
        switch -- $ends {
            h { leaf::paint $layer [expr {$x - 0.145}] [expr {$y - $side}] [expr {$x + 0.145}] [expr {$y + $side}] }
            v { leaf::paint $layer [expr {$x - $side}] [expr {$y - 0.145}] [expr {$x + $side}] [expr {$y + 0.145}] }
            - {}
            default { error "via ends '$ends' are not h, v or -" }
        }
    }
    leaf::paint m2c [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

leaf::build zx_tia_1 {
    set width [expr {12 * $slice::pitch}]
    set height $slice::height

    # WELL, RAILS AND IMPLANT
    leaf::nwell $width
    leaf::rails $width
    leaf::mask_hints PSD [leaf::psd_bands $width]

    # COLUMNS
    # NOR2 | sense inverter, three fingers | feedback gate | pull-down | EN inverter.
    # Contact to gate is 0.255 at least. It is 0.285 where the next diffusion is
    # wider, to keep it 0.07 from the narrower gate's end cap, and 0.405 around
    # the feedback gate, where via pads sit between two straps. The 0.405
    # before en_b holds no via and keeps the enable inverter's drains as
    # characterised.
    set x(s0) 0.30
    set x(g1) [expr {$x(s0) + 0.255}]
    set x(s1) [expr {$x(g1) + 0.255}]
    set x(g2) [expr {$x(s1) + 0.42}]
    set x(s2) [expr {$x(g2) + 0.285}]
    set x(g3) [expr {$x(s2) + 0.285}]
    set x(s3) [expr {$x(g3) + 0.255}]
    set x(g4) [expr {$x(s3) + 0.255}]
    set x(s4) [expr {$x(g4) + 0.255}]
    set x(g5) [expr {$x(s4) + 0.255}]
    set x(s5) [expr {$x(g5) + 0.285}]
    set x(g6) [expr {$x(s5) + 0.405}]
    set x(s6) [expr {$x(g6) + 0.405}]
    set x(g7) [expr {$x(s6) + 0.29}]
    set x(g8) [expr {$x(g7) + 0.31}]
    set x(s7) [expr {$x(g8) + 0.285}]
    set x(g9) [expr {$x(s7) + 0.255}]
    set x(s8) [expr {$x(g9) + 0.405}]
    if {$x(s8) + 0.15 > $width - 0.105} {
        error "columns run past the cell's right side"
    }

    # Device rows meet the middle band: nMOS tops at n_top, pMOS bottoms at p_bottom
    set n_top 1.24
    set p_bottom 2.18
    set low 1.46     ;# gate contacts below the middle
    set via_low 1.50 ;# vias beside them, clear of the diffusion contacts
    set high 1.96    ;# gate contacts, vias and tracks above the middle

    # DIFFUSION
    # Each device from the contact before it to the contact after it, by width
    set ndevices [list \
        s0 s1 0.64   s1 s2 0.50   s2 s5 0.74   s5 s6 0.74 \
        s6 s7 0.30   s7 s8 0.50]
    foreach {from to w} $ndevices {
        leaf::paint ndiff [expr {$x($from) - 0.15}] [expr {$n_top - $w}] \
            [expr {$x($to) + 0.15}] $n_top
    }
    set pdevices [list s0 s2 1.12   s2 s5 1.00   s5 s6 1.12   s7 s8 0.74]
    foreach {from to w} $pdevices {
        leaf::paint pdiff [expr {$x($from) - 0.15}] $p_bottom \
            [expr {$x($to) + 0.15}] [expr {$p_bottom + $w}]
    }

    # SOURCE AND DRAIN CONTACTS
    # Each column stays inside the narrower of the two devices beside it, and
    # 0.05 short of its strap's ends, which Metal1 must cap (M1.c1)
    foreach {column w} {s0 0.64 s1 0.50 s2 0.50 s3 0.74 s4 0.74 s5 0.74 s6 0.74 s7 0.50 s8 0.50} {
        leaf::contacts ndc $x($column) [expr {$n_top - $w + 0.12}] [expr {$n_top - 0.12}]
    }
    foreach {column w} {s0 1.12 s2 1.00 s3 1.00 s4 1.00 s5 1.00 s6 1.12 s7 0.74 s8 0.74} {
        leaf::contacts pdc $x($column) [expr {$p_bottom + 0.12}] [expr {$p_bottom + $w - 0.12}]
    }

    # GATES
    set n_cap [expr {$n_top - 0.74 - 0.18}]
    set p_cap [expr {$p_bottom + 1.12 + 0.18}]
    foreach column {g1 g2 g3 g4 g5} {
        leaf::gate $x($column) $n_cap $p_cap
    }
    # Feedback gate: EN below the middle, en_b above, where it joins the comb
    leaf::gate $x(g6) $n_cap [expr {$low + 0.15}]
    leaf::gate $x(g6) [expr {$high - 0.15}] $p_cap
    # Pull-down gates rise from their narrow diffusion to the comb
    foreach column {g7 g8} {
        leaf::gate $x($column) [expr {$n_top - 0.30 - 0.18}] [expr {$high + 0.15}]
    }
    leaf::gate $x(g9) [expr {$n_top - 0.50 - 0.18}] [expr {$p_bottom + 0.74 + 0.18}]

    # GATE CONTACTS
    # NOR2 sense input, beside its gate where the Y strap stops short
    leaf::paint poly [expr {$x(g1) - 0.065}] [expr {$high - 0.15}] [expr {$x(s1) + 0.15}] [expr {$high + 0.15}]
    leaf::cuts pc [list $x(s1)] [list $high]
    # NOR2 en_b input
    leaf::paint poly [expr {$x(g2) - 0.15}] [expr {$low - 0.15}] [expr {$x(g2) + 0.15}] [expr {$low + 0.15}]
    leaf::cuts pc [list $x(g2)] [list $low]
    # Sense inverter input: one bar over the three fingers
    leaf::paint poly [expr {$x(g3) - 0.065}] [expr {$low - 0.15}] [expr {$x(g5) + 0.065}] [expr {$low + 0.15}]
    leaf::cuts pc [list $x(s4)] [list $low]
    # Feedback gate, EN side
    leaf::paint poly [expr {$x(g6) - 0.15}] [expr {$low - 0.15}] [expr {$x(g6) + 0.15}] [expr {$low + 0.15}]
    leaf::cuts pc [list $x(g6)] [list $low]
    # en_b comb: feedback gate's upper half and both pull-down gates
    set comb_x [expr {($x(g7) + $x(g8)) / 2.0}]
    leaf::paint poly [expr {$x(g6) - 0.065}] [expr {$high - 0.15}] [expr {$x(g8) + 0.065}] [expr {$high + 0.15}]
    leaf::cuts pc [list $comb_x] [list $high]
    # EN inverter
    leaf::paint poly [expr {$x(g9) - 0.15}] [expr {$low - 0.15}] [expr {$x(g9) + 0.15}] [expr {$low + 0.15}]
    leaf::cuts pc [list $x(g9)] [list $low]

    # METAL1
    set rail_half [expr {$slice::rail_width / 2.0}]
    # Rail straps
    foreach column {s0 s2 s4 s7} {
        leaf::strap $x($column) 0 [expr {$n_top - 0.07}]
    }
    foreach column {s2 s4 s7} {
        leaf::strap $x($column) [expr {$p_bottom + 0.07}] $height
    }

    # Walls from the nMOS contacts to the pMOS contacts: sense, A and en_b
    foreach {column w} {s3 1.00 s5 1.00 s6 1.12 s8 0.74} {
        leaf::strap $x($column) [expr {$n_top - 0.67}] [expr {$p_bottom + $w - 0.07}]
    }

    # Y: nMOS drains at s1, up to the low track, across to the pMOS drain at s0
    set y_track [list [expr {$x(s0) - 0.08}] [expr {$low - 0.08}] [expr {$x(s1) + 0.08}] [expr {$low + 0.08}]]
    leaf::strap $x(s1) [expr {$n_top - 0.43}] [expr {$low + 0.08}]
    leaf::paint metal1 {*}$y_track
    leaf::strap $x(s0) [expr {$low - 0.08}] [expr {$p_bottom + 1.05}]

    # sense: both walls to the NOR2 gate contact
    set sense_track [list [expr {$x(s1) - 0.13}] [expr {$high - 0.08}] [expr {$x(s5) + 0.08}] [expr {$high + 0.08}]]
    leaf::paint metal1 {*}$sense_track

    # Gate contact pads that take a via, stretched to the Metal1 minimum area
    # along whichever side has room
    leaf::pad $x(g2) $via_low 0.32 0.29
    leaf::pad $x(s4) $via_low 0.32 0.29
    leaf::pad $x(g6) $via_low 0.29 0.32

    # en_b: comb contact to the EN inverter's wall
    leaf::paint metal1 [expr {$comb_x - 0.08}] [expr {$high - 0.13}] [expr {$comb_x + 0.08}] [expr {$high + 0.13}]
    leaf::paint metal1 [expr {$comb_x - 0.08}] [expr {$high - 0.08}] [expr {$x(s8) + 0.08}] [expr {$high + 0.08}]

    # EN: from beside the A wall to the EN inverter's gate
    set enable [list [expr {$x(s6) + 0.26}] [expr {$low - 0.08}] [expr {$x(g9) + 0.13}] [expr {$low + 0.08}]]
    leaf::paint metal1 {*}$enable

    # METAL2 LEVELS
    # The jumpers keep 0.21 from the Metal2 landings of the pin access sites
    # below. EN crosses the A wall above the landing of the upper EN site, and
    # the A via sits 0.01 left of the strap's centre to keep clear of the
    # landing of the upper A site.
    set enable_via 1.545
    set enable_cross 1.94
    set enable_leg 3.70
    set line_cross 2.40
    set line_via [expr {$x(s6) - 0.01}]
    set enable_b_cross 2.82

    # en_b: a second comb contact left of the A wall, for the jumper to the NOR2
    leaf::paint poly [expr {$x(g6) - 0.15}] [expr {$high - 0.15}] [expr {$x(g6) + 0.15}] [expr {$high + 0.15}]
    leaf::cuts pc [list $x(g6)] [list $high]
    leaf::paint metal1 [expr {$x(g6) - 0.13}] [expr {$high - 0.08}] [expr {$x(g6) + 0.13}] [expr {$high + 0.08}]
    leaf::paint metal1 [expr {$x(g6) - 0.105}] [expr {$high - 0.08}] [expr {$x(g6) + 0.105}] [expr {$enable_b_cross + 0.145}]

    # PIN ACCESS
    # Metal1 around the Via1 sites of the block's grid: Y at x = 0.48 on
    # tracks 6 and 7, A at x = 3.84 on track 2 and x = 4.32 on track 7, EN at
    # x = 4.32 on tracks 2 and 3
    set near_x [expr {1 * $slice::access_pitch}]
    set line_x [expr {8 * $slice::access_pitch}]
    set far_x [expr {9 * $slice::access_pitch}]
    leaf::paint metal1 [expr {$x(s0) - 0.08}] [expr {[slice::track_y 6] - 0.145}] \
        [expr {$near_x + 0.105}] [expr {[slice::track_y 7] + 0.145}]
    leaf::paint metal1 [expr {$line_x - 0.105}] [expr {[slice::track_y 2] - 0.145}] \
        [expr {$x(s6) + 0.08}] [expr {[slice::track_y 2] + 0.145}]
    leaf::paint metal1 [expr {$x(s6) - 0.08}] [expr {[slice::track_y 7] - 0.145}] \
        [expr {$far_x + 0.105}] [expr {[slice::track_y 7] + 0.145}]
    leaf::paint metal1 [expr {$far_x - 0.145}] [expr {[slice::track_y 2] - 0.145}] \
        [expr {$far_x + 0.145}] [expr {$low - 0.08}]

    # METAL2 JUMPERS
    # The sense and A walls split the middle band, so EN, en_b and A each
    # cross them once on Metal2
    # A: inverter gate bar to the wall
    jumper_via $x(s4) $via_low v v
    jumper_via $line_via $line_cross v v
    leaf::wire2 $x(s4) $via_low $x(s4) $line_cross
    leaf::wire2 $x(s4) $line_cross $line_via $line_cross

    # EN: feedback gate, over the A wall and down to the EN strip
    jumper_via $x(g6) $enable_via - h
    jumper_via $x(s7) $enable_via h v
    leaf::wire2 $x(g6) $enable_via $enable_leg $enable_via
    leaf::wire2 $enable_leg $enable_via $enable_leg $enable_cross
    leaf::wire2 $enable_leg $enable_cross $x(s7) $enable_cross
    leaf::wire2 $x(s7) $enable_cross $x(s7) $enable_via

    # en_b: over the A jumper to the NOR2 gate
    jumper_via $x(g6) $enable_b_cross v h
    jumper_via $x(g2) $via_low - v
    leaf::wire2 $x(g6) $enable_b_cross $x(g2) $enable_b_cross
    leaf::wire2 $x(g2) $enable_b_cross $x(g2) $via_low

    # LABELS
    leaf::box {*}$sense_track
    magic::label sense c metal1

    # PORTS
    leaf::port A 1 input signal metal1 [expr {$x(s6) - 0.08}] [expr {$n_top - 0.67}] \
        [expr {$x(s6) + 0.08}] [expr {$p_bottom + 1.05}]
    leaf::port EN 2 input signal metal1 {*}$enable
    leaf::port Y 3 output signal metal1 {*}$y_track
    leaf::port VDD 4 inout power metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]
    leaf::port VSS 5 inout ground metal1 0 -$rail_half $width $rail_half

    leaf::properties $width
}
