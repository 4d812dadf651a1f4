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
    # Tracks 0 and 8 lie over the rails and are reached only by drops from
    # gate pads. They keep 0.105 um from the cell's top and bottom, half the
    # Metal2 space, because a flipped row puts its own rail tracks opposite.
    # Straps reach 1 and 2 (nMOS), 5 to 7 (pMOS), or 1 to 7 where a strap
    # runs from an nMOS to a pMOS contact. The pad levels sit 0.07 um from
    # the diffusions (Gat.d) and 0.18 um apart (Gat.b) to make room for this.
    variable tracks {0 0.21 1 0.62 2 1.03 3 1.455 4 1.935 5 2.345 6 2.755 7 3.165 8 3.575}
    variable pad_track {low 3 high 4}
    variable reach {n {1 2} p {5 6 7} cross {1 2 3 4 5 6 7}}
    variable strap_span {n {0.455 1.165} p {2.25 3.325}}
    variable side_keepout 0.60 ;# no Metal2 on tracks 0 and 8 this close to a side

    # SPACINGS OF THE OWN CHECK
    variable space {metal1 0.18 metal2 0.21 poly 0.18}

    variable columns {}
    variable shapes {}
    variable pins {}
    variable bonds {}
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
    foreach entry $list {
        set entry [lassign $entry label kind]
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
            default {
                error "column $label: kind '$kind' is neither c nor g"
            }
        }

        if {$previous eq ""} {
            if {$kind ne "c"} { error "the first column is not a contact column" }
        } else {
            switch -- $previous$kind {
                cg - gc {set x [expr {$x + $contact_gate}]}
                gg {set x [expr {$x + $gate_gate}]}
                cc {set x [expr {$x + $contact_contact}]}
            }
            set x [expr {$x + $extra}]
            set extra 0.0
        }
        dict set column x [leaf::snap $x]
        dict set column label $label
        if {$label ne "."} {
            dict set labels $label [llength $columns]
        }
        lappend columns $column
        set previous $kind
    }
    if {$previous ne "c"} { error "the last column is not a contact column" }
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
    variable pad_track
    variable pad_y
    variable reach
    variable side_keepout
    variable space

    set width [width]
    set links {}
    set landings {}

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
            lappend pins [list $net $k jog:$low:$high]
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
                    set side [expr {$track <= 3 ? "low" : "high"}]
                    if {$part ne $side && [lsearch -index 2 -all -inline [lsearch -index 1 -all -inline -exact $pins $k] $other] ne ""} continue
                    set pad [dict get $pad_y $part]
                    cut $x $pad
                    if {$track == [dict get $pad_track $part]} {
                        shape metal2 $net [expr {$x - 0.15}] [expr {$pad - 0.10}] [expr {$x + 0.15}] [expr {$pad + 0.10}]
                    } else {
                        set far [expr {$y > $pad ? $pad - 0.15 : $pad + 0.15}]
                        shape metal2 $net [expr {$x - 0.10}] $far [expr {$x + 0.10}] $y
                    }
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
            if {$track in {0 8} && ($x1 < $side_keepout || $x2 > $width - $side_keepout)} {
                error "$net: segment $segment on a rail track runs too near a side"
            }
            shape metal2 $net $x1 [expr {$y - 0.10}] $x2 [expr {$y + 0.10}]
        }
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
            if {$other_layer ne $layer || $other eq $net} continue
            set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
            set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
            set gap [expr {hypot($dx, $dy)}]
            if {$gap < [dict get $space $layer] - 1e-6} {
                lappend faults [format "%s: %s and %s %.3f apart near x %.2f y %.2f" \
                    $layer $net $other $gap [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
            }
        }
    }
    return $faults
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
# linked level of a split gate that also gets a pad. Returns the labels and
# the cell width.
proc row::draw {list routing {pad_levels {}}} {
    variable shapes
    variable pins
    variable bonds
    set shapes {}
    set pins {}
    set bonds {}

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
    set links [routes $labels $routing]

    set faults [concat [connected $links] [clashes]]
    if {[llength $faults] > 0} {
        error "row: [llength $faults] faults\n[join $faults \n]"
    }

    foreach item [lrange $shapes 2 end] {
        lassign $item layer net x1 y1 x2 y2
        leaf::paint $layer $x1 $y1 $x2 $y2
    }
    return [list $labels $width]
}
