namespace eval row {

    # COLUMN PITCHES
    # 0.46 from a contact to a gate leaves room for a 0.30 um gate pad beside
    # a strap with a via pad, and for a Metal2 drop beside a strap via
    variable contact_gate 0.46
    variable gate_gate 0.48
    variable contact_contact 0.51
    variable first_contact 0.30
    variable end_margin 0.30

    # DEVICE ROWS
    variable n_top 1.235
    variable p_bottom 2.18
    variable landing 0.35 ;# least diffusion height under a contact
    variable endcap 0.18  ;# poly past the diffusion

    # GATE PADS
    variable pad_y {low 1.455 high 1.935}
    variable pad_size 0.30

    # METAL2 TRACKS
    # Eight tracks at the Metal2 pitch between the rail bands, so that a
    # pin's landing on a Metal1 track of the block (y = 0.42 k) always leaves
    # five of them free. Straps reach 2 and 3 (nMOS), 5 to 7 (pMOS), or 2 to
    # 7 where a strap runs from an nMOS to a pMOS contact. Tracks 1 and 8 lie
    # too near the rails for a via on a strap and are reached by drops from
    # gate pads and by jogs. The pad levels lie between the tracks, 0.07 um
    # from the diffusions (Gat.d) and 0.18 um apart (Gat.b).
    variable tracks {1 0.455 2 0.865 3 1.275 4 1.685 5 2.095 6 2.505 7 2.915 8 3.325}
    variable reach {n {2 3} p {5 6 7} cross {2 3 4 5 6 7}}
    variable strap_span {n {0.455 1.165} p {2.25 3.325}}

    # SPACINGS OF THE OWN CHECK
    variable space {metal1 0.18 metal2 0.21 poly 0.18}

    variable columns {}
    variable shapes {}
    variable pins {}
    variable bonds {}
    variable sites {}
}

# COLUMNS
# Each column is {label kind ...}: "c N P" a contact column with the nets of
# its nMOS and pMOS contacts, "g N P WN WP ?LINKS?" a gate column with its
# gate nets and widths, "-" where a row has nothing. Two contact columns in
# a row end one diffusion island and start the next, and "gap W" widens the
# space before the next column by W. LINKS pairs a pad level with the label
# of a contact column whose strap carries the same net, or of a gate column
# with the same net at that level: the gate reaches it by a poly bar at
# that level instead of a pad.
proc row::place {list} {
    variable columns
    variable contact_gate
    variable gate_gate
    variable contact_contact
    variable first_contact

    set columns {}
    set labels {}
    set x $first_contact
    set previous ""
    set extra 0.0
    set align 0
    foreach entry $list {
        set entry [lassign $entry label kind]
        if {$kind eq "align"} {
            if {[llength $entry] != 0} {
                error "align $label takes no value"
            }
            set align 1
            continue
        }
        if {$kind eq "gap"} {
            if {$previous eq "" || [llength $entry] != 1 || ![string is double -strict [lindex $entry 0]]} {
                error "gap $label must follow a column and give one width"
            }
            set extra [expr {$extra + [lindex $entry 0]}]
            continue
        }
        if {$label ne "." && [dict exists $labels $label]} {
            error "column label $label is used twice"
        }
        switch -- $kind {
            c {
                if {[llength $entry] != 2} { error "contact column $label: '$entry' is not N P" }
                lassign $entry n p
                set column [dict create kind c n $n p $p]
            }
            g {
                if {[llength $entry] ni {4 5}} { error "gate column $label: '$entry' is not N P WN WP ?LINKS?" }
                lassign $entry n p wn wp links
                foreach {net width} [list $n $wn $p $wp] {
                    if {$net ne "-" && (![string is double -strict $width] || $width < 0.15)} {
                        error "gate column $label: width '$width' of $net is not a device width"
                    }
                }
                if {$n eq "-" && $p eq "-"} { error "gate column $label has no device" }
                if {[llength $links] % 2 != 0} { error "gate column $label: links '$links' are not LEVEL LABEL pairs" }
                set column [dict create kind g n $n p $p wn $wn wp $wp links $links]
            }
            t {
                if {[llength $entry] != 1} { error "terminal column $label: '$entry' is not one net" }
                set column [dict create kind t n [lindex $entry 0] p [lindex $entry 0]]
            }
            default {
                error "column $label: kind '$kind' is none of c, g, t, gap and align"
            }
        }

        if {$previous eq ""} {
            if {$kind ni {c t}} { error "the first column is neither a contact nor a terminal column" }
        } else {
            if {$previous eq "t" && [llength $columns] > 1} {
                error "terminal column [dict get [lindex $columns end] label] is neither the first nor the last column"
            }
            switch -- [string map {t g} $previous$kind] {
                cg - gc {set x [expr {$x + $contact_gate}]}
                gg {set x [expr {$x + $gate_gate}]}
                cc {set x [expr {$x + $contact_contact}]}
            }
            set x [expr {$x + $extra}]
            set extra 0.0
        }
        if {$align} {
            set x [expr {ceil($x / $slice::pitch - 1e-9) * $slice::pitch}]
            set align 0
        }
        dict set column x [leaf::snap $x]
        dict set column label $label
        if {$label ne "."} {
            dict set labels $label [llength $columns]
        }
        lappend columns $column
        set previous $kind
    }
    if {$previous eq "g"} { error "the last column is a gate column" }
    return $labels
}

proc row::width {} {
    variable columns
    variable end_margin
    set right [expr {[dict get [lindex $columns end] x] + $end_margin}]
    return [leaf::snap [expr {ceil($right / $slice::pitch - 1e-9) * $slice::pitch}]]
}

# SHAPES
# Every shape is kept with its net, painted at the end and checked for
# spacing against the shapes of other nets
proc row::shape {layer net x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer $net [leaf::snap [expr {min($x1, $x2)}]] [leaf::snap [expr {min($y1, $y2)}]] \
        [leaf::snap [expr {max($x1, $x2)}]] [leaf::snap [expr {max($y1, $y2)}]]]
}

# DIFFUSION
# Gates between two contact columns form one device segment, whose width
# must be the same for every gate in it. Each contact sits on a landing at
# least 0.35 um high, so that devices narrower than a contact get a dog-bone.
proc row::diffusion {} {
    variable columns
    variable n_top
    variable p_bottom
    variable landing

    set contacts {}
    for {set k 0} {$k < [llength $columns]} {incr k} {
        if {[dict get [lindex $columns $k] kind] eq "c"} { lappend contacts $k }
    }

    # Segments between neighbouring contact columns, per row
    set heights {}
    foreach row {n p} {
        foreach left [lrange $contacts 0 end-1] right [lrange $contacts 1 end] {
            if {$right == $left + 1} continue
            set widths {}
            set present 0
            for {set k [expr {$left + 1}]} {$k < $right} {incr k} {
                set gate [lindex $columns $k]
                if {[dict get $gate $row] ne "-"} {
                    incr present
                    lappend widths [dict get $gate w$row]
                }
            }
            set count [expr {$right - $left - 1}]
            if {$present == 0} continue
            if {$present != $count || [llength [lsort -unique -real $widths]] != 1} {
                error "$row row between columns $left and $right: gates differ in presence or width"
            }
            set width [lindex $widths 0]
            foreach end [list $left $right] {
                if {[dict get [lindex $columns $end] $row] eq "-"} {
                    error "$row row: column $end ends a device but has no $row contact"
                }
                dict lappend heights $row,$end $width
            }
            set x1 [expr {[dict get [lindex $columns $left] x] - 0.15}]
            set x2 [expr {[dict get [lindex $columns $right] x] + 0.15}]
            if {$row eq "n"} {
                leaf::paint ndiff $x1 [expr {$n_top - $width}] $x2 $n_top
            } else {
                leaf::paint pdiff $x1 $p_bottom $x2 [expr {$p_bottom + $width}]
            }
        }
    }

    # Landings and contacts
    foreach k $contacts {
        set column [lindex $columns $k]
        set x [dict get $column x]
        foreach row {n p} {
            set net [dict get $column $row]
            if {$net eq "-"} continue
            if {![dict exists $heights $row,$k]} {
                error "$row contact of $net in column $k has no device beside it"
            }
            set height [tcl::mathfunc::max $landing {*}[dict get $heights $row,$k]]
            if {$row eq "n"} {
                leaf::paint ndiff [expr {$x - 0.15}] [expr {$n_top - $height}] [expr {$x + 0.15}] $n_top
                leaf::contacts ndc $x [expr {$n_top - $height + 0.07}] [expr {$n_top - 0.12}]
            } else {
                leaf::paint pdiff [expr {$x - 0.15}] $p_bottom [expr {$x + 0.15}] [expr {$p_bottom + $height}]
                leaf::contacts pdc $x [expr {$p_bottom + 0.12}] [expr {$p_bottom + $height - 0.07}]
            }
        }
    }
}

# STRAPS
# A net on both contacts of a column runs through the middle band as one
# strap. Supply straps run to their rail. A signal on one contact only gets
# the full strap as well where neither neighbouring gate has a device in the
# other row, so that it reaches every track from 1 to 7.
proc row::straps {} {
    variable columns
    variable strap_span
    variable pins

    for {set k 0} {$k < [llength $columns]} {incr k} {
        set column [lindex $columns $k]
        if {[dict get $column kind] ne "c"} continue
        set x [dict get $column x]
        set x1 [expr {$x - 0.08}]
        set x2 [expr {$x + 0.08}]
        lassign [dict get $strap_span n] n_low n_high
        lassign [dict get $strap_span p] p_low p_high
        set n [dict get $column n]
        set p [dict get $column p]
        if {$n eq "VDD" || $p eq "VSS"} {
            error "column $k puts a supply on the wrong row"
        }
        if {$n eq $p && $n ne "-"} {
            shape metal1 $n $x1 $n_low $x2 $p_high
            lappend pins [list $n $k cross]
            continue
        }
        foreach {row other} {n p p n} {
            set net [dict get $column $row]
            if {[dict get $column $other] ne "-" || $net in {- VDD VSS} || ![lone $k $other]} continue
            shape metal1 $net $x1 $n_low $x2 $p_high
            lappend pins [list $net $k cross]
            set $row -
        }
        switch -- $n {
            - {}
            VSS {shape metal1 VSS $x1 0 $x2 $n_high}
            default {
                shape metal1 $n $x1 $n_low $x2 $n_high
                lappend pins [list $n $k n]
            }
        }
        switch -- $p {
            - {}
            VDD {shape metal1 VDD $x1 $p_low $x2 $slice::height}
            default {
                shape metal1 $p $x1 $p_low $x2 $p_high
                lappend pins [list $p $k p]
            }
        }
    }
}

# True where no gate column beside contact column k has a device in the row
proc row::lone {k row} {
    variable columns
    foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
        if {$j < 0 || $j >= [llength $columns]} continue
        set column [lindex $columns $j]
        if {[dict get $column kind] eq "g" && [dict get $column $row] ne "-"} {
            return 0
        }
    }
    return 1
}

# GATES
# A gate shared by both rows is one stripe with a pad at either level or
# both. A split gate stops in the middle band, nMOS at the low pad and pMOS
# at the high pad.
proc row::gates {pad_levels labels} {
    variable columns
    variable bonds
    variable n_top
    variable p_bottom
    variable endcap
    variable pad_y
    variable pad_size
    variable pins

    set half [expr {$pad_size / 2.0}]
    for {set k 0} {$k < [llength $columns]} {incr k} {
        set column [lindex $columns $k]
        if {[dict get $column kind] ne "g"} continue
        set x [dict get $column x]
        set n [dict get $column n]
        set p [dict get $column p]
        set bottom [expr {$n_top - [dict get $column wn] - $endcap}]
        set top [expr {$p_bottom + [dict get $column wp] + $endcap}]

        set pads {}
        if {$n ne "-" && $n eq $p} {
            shape poly $n [expr {$x - 0.065}] $bottom [expr {$x + 0.065}] $top
            set levels low
            if {[dict exists $pad_levels $k]} {
                set levels [dict get $pad_levels $k]
            }
            foreach level [dict keys [dict get $column links]] {
                if {$level ni $levels} {
                    lappend levels $level
                }
            }
            foreach level $levels {
                lappend pads $n $level
            }
        } else {
            if {$n ne "-"} {
                shape poly $n [expr {$x - 0.065}] $bottom [expr {$x + 0.065}] [dict get $pad_y low]
                lappend pads $n low
            }
            if {$p ne "-"} {
                shape poly $p [expr {$x - 0.065}] [dict get $pad_y high] [expr {$x + 0.065}] $top
                lappend pads $p high
            }
        }

        set links [dict get $column links]
        set extra_pads {}
        if {[dict exists $pad_levels $k]} {
            set extra_pads [dict get $pad_levels $k]
        }
        foreach {net level} $pads {
            set y [dict get $pad_y $level]
            if {[dict exists $links $level] && $level in $extra_pads && $n ne $p} {
                shape poly $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                shape metal1 $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                leaf::cuts pc [list $x] [list $y]
                lappend pins [list $net $k $level]
            }
            if {[dict exists $links $level]} {
                set target [link_target $labels $k $net $level [dict get $links $level]]
                set x2 [dict get [lindex $columns $target] x]
                shape poly $net [expr {min($x, $x2) - $half}] [expr {$y - $half}] \
                    [expr {max($x, $x2) + $half}] [expr {$y + $half}]
                lappend pins [list $net $k link]
                if {[dict get [lindex $columns $target] kind] eq "c"} {
                    leaf::cuts pc [list $x2] [list $y]
                    lappend bonds [list $net $k link] [list $net $target cross]
                } else {
                    lappend pins [list $net $target link]
                    lappend bonds [list $net $k link] [list $net $target link]
                }
                continue
            }
            shape poly $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            shape metal1 $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            leaf::cuts pc [list $x] [list $y]
            lappend pins [list $net $k $level]
        }
    }
}

# TERMINALS
# A terminal column at either end of the row carries a Metal1 pad of one net
# at each pad level it is given, with no device, for a pin that would have
# no room for its site beside its gates
proc row::terminals {pad_levels} {
    variable columns
    variable pad_y
    variable pad_size
    variable pins
    set half [expr {$pad_size / 2.0}]
    for {set k 0} {$k < [llength $columns]} {incr k} {
        set column [lindex $columns $k]
        if {[dict get $column kind] ne "t"} continue
        set x [dict get $column x]
        set net [dict get $column n]
        set levels {low high}
        if {[dict exists $pad_levels $k]} {
            set levels [dict get $pad_levels $k]
        }
        # With no gate to join them, the pads of both levels are one piece
        set ys [lmap level $levels {dict get $pad_y $level}]
        shape metal1 $net [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
        foreach level $levels {
            lappend pins [list $net $k $level]
        }
    }
}

# A poly link runs over contact columns only, to a strap of its own net
# that crosses the middle band or to a gate of its own net at that level
proc row::link_target {labels k net level label} {
    variable columns
    if {![dict exists $labels $label]} { error "gate column $k: no column labelled $label to link to" }
    set target [dict get $labels $label]
    set column [lindex $columns $target]
    if {[dict get $column kind] eq "c"} {
        if {[dict get $column n] ne $net || [dict get $column p] ne $net} {
            error "gate column $k: column $label has no strap of $net across the middle band"
        }
    } else {
        set row [expr {$level eq "low" ? "n" : "p"}]
        set common [expr {[dict get $column n] eq [dict get $column p]}]
        if {[dict get $column $row] ne $net && !($common && [dict get $column n] eq $net)} {
            error "gate column $k: gate column $label has no $net gate at the $level level"
        }
    }
    set first [expr {min($k, $target) + 1}]
    set last [expr {max($k, $target) - 1}]
    for {set j $first} {$j <= $last} {incr j} {
        if {[dict get [lindex $columns $j] kind] eq "g"} {
            error "gate column $k: the link to $label would cross gate column $j"
        }
    }
    return $target
}

# ROUTES
# Each net has segments {track from to}: a horizontal Metal2 wire on the
# track that takes every pin of the net in the columns from label to label
# that can reach it. A strap pin gets a via on the track. A pad pin gets a
# via on its pad and a Metal2 drop to the track, from the pad on the
# track's side where a shared gate has two. Pins left out of every segment
# show up in the connectivity check. A fourth element lists columns whose
# pins the segment passes by. {jog label track track} joins the segments of
# the net on the two tracks at that column.
proc row::routes {labels routing} {
    variable columns
    variable pins
    variable tracks
    variable pad_y
    variable reach
    variable space

    set links {}
    set landings {}
    set drops {}

    # Jogs join two segments of a net with a Metal2 rise at a column
    dict for {net segments} $routing {
        foreach segment $segments {
            if {[lindex $segment 0] ne "jog"} continue
            if {[llength $segment] != 4} { error "$net: jog '$segment' is not {jog label track track}" }
            lassign $segment - label low high
            if {![dict exists $labels $label]} { error "$net: no column labelled $label" }
            foreach track [list $low $high] {
                if {![dict exists $tracks $track]} { error "$net: no track $track" }
            }
            set k [dict get $labels $label]
            set x [dict get [lindex $columns $k] x]
            shape metal2 $net [expr {$x - 0.10}] [expr {[dict get $tracks $low] - 0.10}] \
                [expr {$x + 0.10}] [expr {[dict get $tracks $high] + 0.10}]
            set jog [list $net $k jog:$low:$high]
            lappend pins $jog

            # A jog on a strap of its own net takes the strap's via at an end
            # it reaches, so that no stub of track is needed for the via
            foreach pin $pins {
                lassign $pin pin_net j part
                if {$pin_net ne $net || $j != $k || $part ni {n p cross}} continue
                foreach track [list $low $high] {
                    if {$track ni [dict get $reach $part]} continue
                    set y [dict get $tracks $track]
                    cut $x $y
                    shape metal1 $net [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
                    shape metal2 $net [expr {$x - 0.15}] [expr {$y - 0.10}] [expr {$x + 0.15}] [expr {$y + 0.10}]
                    dict lappend landings [list $net $x] $y
                    lappend links [list $net $segment $jog] [list $net $segment $pin]
                }
            }
        }
    }

    dict for {net segments} $routing {
        foreach segment $segments {
            if {[lindex $segment 0] eq "jog"} continue
            if {[llength $segment] ni {3 4}} {
                error "$net: segment '$segment' is not {track from to ?skip?}"
            }
            lassign $segment track from to skip
            foreach label $skip {
                if {![dict exists $labels $label]} { error "$net: no column labelled $label to skip" }
            }
            set skipped [lmap label $skip {dict get $labels $label}]
            if {![dict exists $tracks $track]} { error "$net: no track $track" }
            foreach label [list $from $to] {
                if {![dict exists $labels $label]} { error "$net: no column labelled $label" }
            }
            set first [dict get $labels $from]
            set last [dict get $labels $to]
            if {$first > $last} { error "$net: segment $segment runs backwards" }
            set y [dict get $tracks $track]

            set attached {}
            foreach pin $pins {
                lassign $pin pin_net k part
                if {$pin_net ne $net || $k < $first || $k > $last || $part eq "link" || $k in $skipped} continue
                set x [dict get [lindex $columns $k] x]
                if {[string match jog:* $part]} {
                    if {$track ni [lrange [split $part :] 1 2]} continue
                } elseif {$part in {low high}} {
                    set other [expr {$part eq "low" ? "high" : "low"}]
                    set side [expr {$track <= 4 ? "low" : "high"}]
                    if {$part ne $side && [lsearch -exact $pins [list $net $k $other]] >= 0} continue
                    set pad [dict get $pad_y $part]
                    cut $x $pad
                    lappend drops [list $net $k $x $part $pad $y]
                } else {
                    if {$track ni [dict get $reach $part]} continue
                    cut $x $y
                    shape metal1 $net [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
                    dict lappend landings [list $net $x] $y
                    shape metal2 $net [expr {$x - 0.15}] [expr {$y - 0.10}] [expr {$x + 0.15}] [expr {$y + 0.10}]
                }
                lappend attached $x
                lappend links [list $net $segment $pin]
            }
            if {[llength $attached] < 2} {
                error "$net: segment $segment takes [llength $attached] pin"
            }

            # Metal2 of at least the minimum area, 0.144 um2 at 0.20 um
            set x1 [expr {[tcl::mathfunc::min {*}$attached] - 0.15}]
            set x2 [expr {[tcl::mathfunc::max {*}$attached] + 0.15}]
            set short [expr {0.72 - ($x2 - $x1)}]
            if {$short > 0} {
                set x1 [expr {$x1 - $short / 2.0}]
                set x2 [expr {$x2 + $short / 2.0}]
            }
            shape metal2 $net $x1 [expr {$y - 0.10}] $x2 [expr {$y + 0.10}]
        }
    }

    # A pad's via drops to its track on a wire of 0.20 um with its end
    # 0.05 um past the cut. Where both pads of a column take a via, those
    # ends would face each other 0.18 um apart, so the high pad's via gets a
    # pad of 0.30 um across instead, whose edge lies 0.005 um past the cut.
    foreach drop $drops {
        lassign $drop net k x part pad y
        set parts [lsort -unique [lmap other [lsearch -all -inline -index 1 -exact $drops $k] {lindex $other 3}]]
        set both [expr {[llength $parts] == 2}]
        if {$part eq "high" && $both} {
            shape metal2 $net [expr {$x - 0.15}] [expr {$pad - 0.10}] [expr {$x + 0.15}] [expr {$pad + 0.10}]
            set near [expr {$pad}]
        } else {
            set near [expr {$y > $pad ? $pad - 0.15 : $pad + 0.15}]
        }
        shape metal2 $net [expr {$x - 0.10}] [expr {min($near, $y - 0.10)}] [expr {$x + 0.10}] [expr {max($near, $y + 0.10)}]
    }

    # Via pads on neighbouring tracks of one strap leave a notch under the
    # Metal1 space beside the strap, so the pads are joined into one
    dict for {key ys} $landings {
        lassign $key net x
        set ys [lsort -real -unique $ys]
        foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
            if {$high - $low < 0.30 + [dict get $space metal1]} {
                shape metal1 $net [expr {$x - 0.11}] $low [expr {$x + 0.11}] $high
            }
        }
    }
    return $links
}

# VIA1
# The cut alone. Metal1 must pass it by 0.01 um across and 0.05 um along
# its strap, and Metal2 by 0.05 um at every line end (M2.c1), so the
# callers draw the metal around it.
proc row::cut {x y} {
    leaf::paint m2c [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# PIN SITES
# A site is a pin's Via1 point on the block's grid, at the pin's column and
# on Metal1 track k. The column must lie on the grid. The Metal1 around the
# cut is drawn from the pin's strap or pad. The Metal2 landing is a router's
# and is only checked, never painted.
proc row::site {labels net label part k {offset 0}} {
    variable columns
    variable pins
    variable pad_y
    variable sites

    if {![dict exists $labels $label]} { error "site of $net: no column labelled $label" }
    set index [dict get $labels $label]
    if {$part eq "strap"} {
        foreach candidate {cross n p} {
            if {[lsearch -exact $pins [list $net $index $candidate]] >= 0} {
                set part $candidate
                break
            }
        }
    }
    if {[lsearch -exact $pins [list $net $index $part]] < 0} {
        error "site of $net: column $label has no $part pin of $net"
    }
    set column_x [dict get [lindex $columns $index] x]
    if {![string is double -strict $offset] || abs($offset) > 0.05 + 1e-9} {
        error "site of $net: offset '$offset' is not a number within 0.05 um"
    }
    set x [leaf::snap [expr {$column_x + $offset}]]
    set steps [expr {$x / $slice::access_pitch}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "site of $net: column $label at x $x is off the $slice::access_pitch um grid"
    }
    if {$k ni $slice::access_tracks} { error "site of $net: track $k takes no pin" }
    set y [expr {$k * $slice::track_pitch}]

    lassign $slice::via1_enclosure side end
    set half [expr {$slice::via1_size / 2.0}]
    set across [expr {$half + $side}]
    set along [expr {$half + $end}]
    if {$part in {low high}} {
        set pad [dict get $pad_y $part]
        set y1 [expr {min($y - $along, $pad)}]
        set y2 [expr {max($y + $along, $pad)}]
    } else {
        lassign [pin_box $labels $label $part] left bottom right top
        if {$y < $bottom || $y > $top} {
            error "site of $net: track $k misses the $part strap of column $label"
        }
        set y1 [expr {$y - $along}]
        set y2 [expr {$y + $along}]
    }
    shape metal1 $net [expr {min($x, $column_x) - $across}] $y1 [expr {max($x, $column_x) + $across}] $y2
    lappend sites [list $net $x $y]
}

# Each site's landing must clear the band and every Metal2 shape of the
# cell, its own net's included, because the LEF gives those as obstruction.
# So must the router's one-sided patch, on at least one side of the cut.
proc row::landing_faults {} {
    variable sites
    variable shapes
    lassign $slice::landing width length
    set low $slice::rail_band
    set high [expr {$slice::height - $slice::rail_band}]
    set faults {}
    foreach site $sites {
        lassign $site net x y
        set x1 [expr {$x - $width / 2.0}]
        set x2 [expr {$x + $width / 2.0}]
        set y1 [expr {$y - $length / 2.0}]
        set y2 [expr {$y + $length / 2.0}]
        if {$y1 < $low - 1e-6 || $y2 > $high + 1e-6} {
            lappend faults [format "landing of %s at x %.2f y %.2f reaches the rail band" $net $x $y]
        }
        foreach shape $shapes {
            lassign $shape layer other bx1 by1 bx2 by2
            if {$layer ne "metal2"} continue
            set gap [gap [list $x1 $y1 $x2 $y2] [lrange $shape 2 5]]
            if {$gap < $slice::metal2_space - 1e-6} {
                lappend faults [format "landing of %s at x %.2f y %.2f is %.3f from Metal2 of %s" \
                    $net $x $y $gap $other]
            }
        }

        # The router's patch, above or below the cut
        set end $slice::via1_metal2_end
        set reach $slice::patch_reach
        set free 0
        foreach {py1 py2} [list [expr {$y - $end}] [expr {$y + $reach}] [expr {$y - $reach}] [expr {$y + $end}]] {
            if {$py1 < $low - 1e-6 || $py2 > $high + 1e-6} continue
            set clear 1
            foreach shape $shapes {
                if {[lindex $shape 0] ne "metal2"} continue
                if {[gap [list $x1 $py1 $x2 $py2] [lrange $shape 2 5]] < $slice::metal2_space - 1e-6} {
                    set clear 0
                    break
                }
            }
            if {$clear} { set free 1 }
        }
        if {!$free} {
            lappend faults [format "site of %s at x %.2f y %.2f leaves no side for the router's patch" $net $x $y]
        }
    }
    return $faults
}

proc row::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
    set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
    return [expr {hypot($dx, $dy)}]
}

proc row::band_faults {} {
    variable shapes
    set low $slice::rail_band
    set high [expr {$slice::height - $slice::rail_band}]
    set faults {}
    foreach shape $shapes {
        lassign $shape layer net x1 y1 x2 y2
        if {$layer ni $slice::band_layers} continue
        if {$y1 < $low - 1e-6 || $y2 > $high + 1e-6} {
            lappend faults [format "%s of %s at x %.2f to %.2f reaches the rail band" $layer $net $x1 $x2]
        }
    }
    return $faults
}

# METAL2 BUDGET
# Tracks taken at x by any Metal2 shape, and the most taken at any x and
# beside any site, where the landing and its space also count
proc row::taken {x1 x2} {
    variable shapes
    variable tracks
    set count 0
    dict for {track y} $tracks {
        foreach shape $shapes {
            lassign $shape layer net bx1 by1 bx2 by2
            if {$layer eq "metal2" && $bx2 > $x1 && $bx1 < $x2 && $by1 < $y && $by2 > $y} {
                incr count
                break
            }
        }
    }
    return $count
}

proc row::budget {} {
    variable shapes
    variable sites
    set most 0
    foreach shape $shapes {
        lassign $shape layer net x1 y1 x2 y2
        if {$layer ne "metal2"} continue
        foreach x [list $x1 $x2] {
            set most [expr {max($most, [taken [expr {$x - 1e-3}] [expr {$x + 1e-3}]])}]
        }
    }
    set beside 0
    set reach [expr {[lindex $slice::landing 0] / 2.0 + $slice::metal2_space}]
    foreach site $sites {
        set x [lindex $site 1]
        set beside [expr {max($beside, [taken [expr {$x - $reach}] [expr {$x + $reach}]])}]
    }
    return [list $most $beside]
}

# CONNECTIVITY
# Pins of one net must form one piece through segments, through straps that
# join both rows and through shared gates with two pads
proc row::connected {links} {
    variable pins
    variable bonds
    variable parent
    array unset parent
    foreach pin $pins {
        set parent($pin) $pin
    }

    set by_segment {}
    foreach link $links {
        lassign $link net segment pin
        dict lappend by_segment [list $net $segment] $pin
    }
    dict for {key members} $by_segment {
        foreach other [lrange $members 1 end] {
            unite [lindex $members 0] $other
        }
    }
    foreach pin $pins {
        lassign $pin net k part
        foreach other {high link} {
            if {$part ne $other && $part in {low high link} && [lsearch -exact $pins [list $net $k $other]] >= 0} {
                unite $pin [list $net $k $other]
            }
        }
    }
    foreach {gate strap} $bonds {
        unite $gate $strap
    }

    set pieces {}
    foreach pin $pins {
        dict set pieces [lindex $pin 0] [root $pin] 1
    }
    set faults {}
    dict for {net roots} $pieces {
        if {$net in {VDD VSS}} continue
        if {[dict size $roots] > 1} {
            lappend faults "$net is in [dict size $roots] pieces"
        }
    }
    return $faults
}

proc row::root {pin} {
    variable parent
    while {$parent($pin) ne $pin} {
        set pin $parent($pin)
    }
    return $pin
}

proc row::unite {a b} {
    variable parent
    set parent([root $a]) [root $b]
}

# OWN SPACING CHECK
# Shapes of different nets on one layer must keep the layer's space. The
# kit's deck is the real check; this one names the nets of a clash while
# the cell is being drawn.
proc row::clashes {} {
    variable shapes
    variable space
    set faults {}
    set count [llength $shapes]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $shapes $a] layer net ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $shapes $b] other_layer other bx1 by1 bx2 by2
            if {$other_layer ne $layer} continue
            set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
            set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
            set gap [expr {hypot($dx, $dy)}]

            # Shapes of one net that neither touch nor keep the space leave
            # a notch, which the kit's deck takes as a space fault too,
            # unless a third shape of the net fills the gap between them
            if {$other eq $net && ($gap < 1e-6 || [bridged $a $b])} continue
            if {$gap < [dict get $space $layer] - 1e-6} {
                lappend faults [format "%s: %s and %s %.3f apart near x %.2f y %.2f" \
                    $layer $net $other $gap [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
            }
        }
    }
    return $faults
}

proc row::bridged {a b} {
    variable shapes
    lassign [lindex $shapes $a] layer net ax1 ay1 ax2 ay2
    lassign [lindex $shapes $b] - - bx1 by1 bx2 by2
    set gx1 [expr {min(max($ax1, $bx1), min($ax2, $bx2))}]
    set gx2 [expr {max(max($ax1, $bx1), min($ax2, $bx2))}]
    set gy1 [expr {min(max($ay1, $by1), min($ay2, $by2))}]
    set gy2 [expr {max(max($ay1, $by1), min($ay2, $by2))}]
    set index 0
    foreach shape $shapes {
        lassign $shape other_layer other cx1 cy1 cx2 cy2
        if {$index != $a && $index != $b && $other_layer eq $layer && $other eq $net
                && $cx1 <= $gx1 + 1e-6 && $cx2 >= $gx2 - 1e-6 && $cy1 <= $gy1 + 1e-6 && $cy2 >= $gy2 - 1e-6} {
            return 1
        }
        incr index
    }
    return 0
}

# The M1 shape of a pin, for ports and labels
proc row::pin_box {labels label part} {
    variable columns
    variable pad_y
    variable pad_size
    variable strap_span
    if {![dict exists $labels $label]} { error "no column labelled $label" }
    set column [lindex $columns [dict get $labels $label]]
    set x [dict get $column x]
    set half [expr {$pad_size / 2.0}]
    switch -- $part {
        low - high {
            set y [dict get $pad_y $part]
            return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        }
        n - p {
            lassign [dict get $strap_span $part] y1 y2
            return [list [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2]
        }
        cross {
            return [list [expr {$x - 0.08}] [lindex [dict get $strap_span n] 0] \
                [expr {$x + 0.08}] [lindex [dict get $strap_span p] 1]]
        }
        default {
            error "pin part '$part' is none of low high n p cross"
        }
    }
}

# CELL
# Draws the rows, routes them, runs the own checks and paints the metal.
# pad_levels gives, by column label, the pad levels of a shared gate, or a
# linked level of a split gate that also gets a pad. pin_sites lists
# {net label part track ?offset?} of each pin's Via1 site, where part is
# low, high or strap, and offset moves the site off its column by up to
# 0.05 um onto the grid. Returns the labels and
# the cell width.
proc row::draw {list routing {pad_levels {}} {pin_sites {}}} {
    variable shapes
    variable pins
    variable bonds
    variable sites
    set shapes {}
    set pins {}
    set bonds {}
    set sites {}

    set labels [place $list]
    set width [width]

    # The rails take part in the spacing check only; leaf::rails draws them
    set half [expr {$slice::rail_width / 2.0}]
    shape metal1 VSS 0 -$half $width $half
    shape metal1 VDD 0 [expr {$slice::height - $half}] $width [expr {$slice::height + $half}]
    set levels {}
    dict for {label value} $pad_levels {
        if {![dict exists $labels $label]} { error "pad levels: no column labelled $label" }
        dict set levels [dict get $labels $label] $value
    }

    diffusion
    straps
    gates $levels $labels
    terminals $levels
    set links [routes $labels $routing]
    foreach site $pin_sites {
        if {[llength $site] ni {4 5}} { error "site '$site' is not {net label part track ?offset?}" }
        site $labels {*}$site
    }

    set faults [concat [connected $links] [clashes] [band_faults] [landing_faults]]
    if {[llength $faults] > 0} {
        error "row: [llength $faults] faults\n[join $faults \n]"
    }

    foreach item [lrange $shapes 2 end] {
        lassign $item layer net x1 y1 x2 y2
        leaf::paint $layer $x1 $y1 $x2 $y2
    }
    return [list $labels $width]
}
