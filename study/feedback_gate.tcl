namespace eval feedback_gate {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach file {sim/corner.tcl sim/deck.tcl sim/pool.tcl study/common.tcl} {
    source [file join $feedback_gate::root $file]
}

namespace eval feedback_gate {

    # SETTINGS
    variable step 1e-3                  ;# DC step either side of the bias (V)
    variable frequency 1e9              ;# AC point for the capacitances (Hz)
    variable line_capacitance 8e-15     ;# 4-row output line, wire and four crosspoint drains (F)
    variable square_gate {1.0 1.0}      ;# nMOS and pMOS width of the comparison gate (um)

    # Case name, corner of the limits file, and what is changed from it
    variable cases {
        typ_1p20V_25C   typ_1p20V_25C   {}
        slow_1p08V_125C slow_1p08V_125C {}
        slow_1p08V_m40C slow_1p08V_125C {temp -40}
    }

    # SMALL SIGNAL
    # Conductance from the current that a source delivers at bias - step and
    # bias + step. Every conductance measured here is positive.
    proc conductance {current_minus current_plus step what} {
        foreach name {current_minus current_plus step} {
            set $name [study::number [set $name] $what]
        }
        if {$step <= 0} { error "$what: the step must be positive" }
        set value [expr {($current_plus - $current_minus) / (2.0 * $step)}]
        if {$value <= 0} { error "$what: the conductance is not positive ([format %.4g $value] S)" }
        return $value
    }

    # Capacitance from the imaginary part of an AC current at one volt
    proc capacitance {imaginary frequency what} {
        set imaginary [study::number $imaginary $what]
        set value [expr {$imaginary / (2.0 * acos(-1) * $frequency)}]
        if {$value <= 0} { error "$what: the capacitance is not positive ([format %.4g $value] F)" }
        return $value
    }

    # DAMPING
    # Critical damping of the transresistance amplifier (4.28), the condition
    # for a real G_f (4.30) and, where it holds, both roots of 4.29. zeta_full is
    # the damping factor of the two poles of the small-signal model of Figure 4.27
    # with C_f kept and no term dropped, because 4.28 assumes C_i/C_f >> g_m/G_o.
    # natural_frequency is that of the same pair of poles (Hz).
    proc damping {ci co cf gf go gm} {
        foreach name {ci co gf go gm} {
            set $name [study::number [set $name] damping]
            if {[set $name] <= 0} { error "capacitances and conductances must be positive" }
        }
        set cf [study::number $cf damping]
        if {$cf < 0} { error "C_f must not be negative" }
        set cap_ratio [expr {$ci / $co}]
        set gain [expr {$gm / $go}]
        set eq428 [expr {$ci * ($gf + $go) ** 2 / (4.0 * $co * $gm * $gf)}]
        set a [expr {$ci * $co + $cf * ($ci + $co)}]
        set b [expr {$ci * ($go + $gf) + $co * $gf + $cf * ($gm + $go)}]
        set c [expr {$gf * ($gm + $go)}]
        set result [dict create \
            cap_ratio $cap_ratio \
            gain $gain \
            eq428_ratio $eq428 \
            zeta_eq428 [expr {sqrt($eq428)}] \
            zeta_full [expr {$b / (2.0 * sqrt($a * $c))}] \
            natural_frequency [expr {sqrt($c / $a) / (2.0 * acos(-1))}] \
            eq430_holds [expr {$cap_ratio <= $gain}]]
        if {$cap_ratio <= $gain} {
            set share [expr {$co / $ci}]
            set centre [expr {$gm * (2.0 * $share - $go / $gm)}]
            set spread [expr {2.0 * $gm * sqrt(max(0.0, $share * ($share - $go / $gm)))}]
            dict set result gf_low [expr {$centre - $spread}]
            dict set result gf_high [expr {$centre + $spread}]
        }
        return $result
    }

    # Input resistance (4.26) and low-frequency transresistance (4.27)
    proc input_resistance {gf go gm} {
        lassign [lmap value [list $gf $go $gm] {study::number $value "input resistance"}] gf go gm
        return [expr {($go + $gf) / (($gm + $go) * $gf)}]
    }

    proc transresistance {gf go gm} {
        lassign [lmap value [list $gf $go $gm] {study::number $value transresistance}] gf go gm
        return [expr {($gf - $gm) / (($gm + $go) * $gf)}]
    }

    # DECK
    proc deck {corner name devices} {
        variable step
        variable frequency
        variable square_gate
        set vdd [dict get $corner vdd]
        set half [expr {$vdd / 2.0}]
        set n [study::device $devices MNF]
        set p [study::device $devices MPF]

        set lines [list [deck::header $corner $name]]
        lappend lines "vsupply vdd 0 $vdd" "ven en 0 $vdd" "vmid mid 0 $half"

        lappend lines "* FEEDBACK GATES"
        foreach {gate width_n width_p} [list drawn [dict get $n w] [dict get $p w] square {*}$square_gate] {
            foreach sign {minus plus} offset [list -$step $step] {
                set node ${gate}_$sign
                lappend lines "v$node $node 0 [expr {$half + $offset}]"
                lappend lines "xn$node $node vdd mid 0 [dict get $n model] w=${width_n}u l=[dict get $n l]u ng=1 m=1"
                lappend lines "xp$node $node 0 mid vdd [dict get $p model] w=${width_p}u l=[dict get $p l]u ng=1 m=1"
            }
        }

        # The stepped copies follow the tied inverter through unity-gain sources,
        # so one operating point holds every bias without a second run
        lappend lines "* SENSE INVERTER"
        set inverter {MNA MPA}
        lappend lines {*}[study::instance_lines $devices $inverter ref_ {A tref sense tref VDD vdd VSS 0}]
        foreach sign {minus plus} offset [list -$step $step] {
            lappend lines "egm_in_$sign gm_in_${sign}_bias 0 tref 0 1" \
                "vgm_in_$sign gm_in_$sign gm_in_${sign}_bias $offset" \
                "egm_out_$sign gm_out_${sign}_bias 0 tref 0 1" \
                "vgm_$sign gm_out_$sign gm_out_${sign}_bias 0"
            lappend lines {*}[study::instance_lines $devices $inverter gm_${sign}_ \
                [list A gm_in_$sign sense gm_out_$sign VDD vdd VSS 0]]
            lappend lines "ego_in_$sign go_in_$sign 0 tref 0 1" \
                "ego_out_$sign go_out_${sign}_bias 0 tref 0 1" \
                "vgo_$sign go_out_$sign go_out_${sign}_bias $offset"
            lappend lines {*}[study::instance_lines $devices $inverter go_${sign}_ \
                [list A go_in_$sign sense go_out_$sign VDD vdd VSS 0]]
        }

        lappend lines "* AMPLIFIER CAPACITANCES"
        set all [dict keys $devices]
        lappend lines {*}[study::instance_lines $devices $all amp_ {A aref sense sref EN en VDD vdd VSS 0}]
        foreach driven {a s} {
            set ac_a [expr {$driven eq "a" ? "ac 1" : "ac 0"}]
            set ac_s [expr {$driven eq "s" ? "ac 1" : "ac 0"}]
            lappend lines "ec${driven}_a c${driven}_a_bias 0 aref 0 1" \
                "vc${driven}_a c${driven}_a c${driven}_a_bias dc 0 $ac_a" \
                "ec${driven}_s c${driven}_s_bias 0 sref 0 1" \
                "vc${driven}_s c${driven}_s c${driven}_s_bias dc 0 $ac_s"
            lappend lines {*}[study::instance_lines $devices $all c${driven}_ \
                [list A c${driven}_a sense c${driven}_s EN en VDD vdd VSS 0]]
        }

        lappend lines ".control" "op"
        foreach gate {drawn square} {
            foreach sign {minus plus} {
                lappend lines "let ${gate}_$sign = -i(v${gate}_$sign)" "print ${gate}_$sign"
            }
        }
        foreach sign {minus plus} {
            lappend lines "let gm_$sign = -i(vgm_$sign)" "print gm_$sign" \
                "let go_$sign = -i(vgo_$sign)" "print go_$sign"
        }
        lappend lines "let vlt = v(tref)" "print vlt" "let amp_a = v(aref)" "print amp_a"
        lappend lines "ac lin 1 $frequency $frequency"
        foreach {vector source} {y_aa vca_a y_sa vca_s y_ss vcs_s y_as vcs_a} {
            lappend lines "let $vector = imag(-i($source))" "print $vector"
        }
        lappend lines "quit" ".endc" ".end"
        return [join $lines \n]
    }

    # REPORT
    proc report {case values} {
        variable step
        variable frequency
        variable line_capacitance
        set names {drawn_minus drawn_plus square_minus square_plus gm_minus gm_plus go_minus go_plus
            vlt amp_a y_aa y_sa y_ss y_as}
        foreach name $names value [results::require $values $names $case] {
            set $name $value
        }
        set gf [conductance $drawn_minus $drawn_plus $step "$case drawn gate"]
        set gf_square [conductance $square_minus $square_plus $step "$case square gate"]
        set gm [conductance $gm_minus $gm_plus $step "$case inverter gm"]
        set go [conductance $go_minus $go_plus $step "$case inverter Go"]

        # The A-side term of the pair carries no gm, so it gives C_f
        set cf [capacitance [expr {-$y_as}] $frequency "$case C_f"]
        set ci_amp [expr {[capacitance $y_aa $frequency "$case C at A"] - $cf}]
        set co [expr {[capacitance $y_ss $frequency "$case C at sense"] - $cf}]
        set ci [expr {$ci_amp + $line_capacitance}]
        set damping [damping $ci $co $cf $gf $go $gm]

        set lines {}
        lappend lines "$case.gate.gf_uS = [study::fixed [expr {$gf * 1e6}] 1]"
        lappend lines "$case.square_gate.gf_uS = [study::fixed [expr {$gf_square * 1e6}] 1]"
        lappend lines "$case.inverter.vlt_V = [study::fixed $vlt 4]"
        lappend lines "$case.inverter.gm_uS = [study::fixed [expr {$gm * 1e6}] 1]"
        lappend lines "$case.inverter.go_uS = [study::fixed [expr {$go * 1e6}] 1]"
        lappend lines "$case.amplifier.a_V = [study::fixed $amp_a 4]"
        lappend lines "$case.amplifier.gain = [study::fixed [expr {$gm / ($go + $gf)}] 2]"
        lappend lines "$case.amplifier.rieq_kohm = [study::fixed [expr {[input_resistance $gf $go $gm] * 1e-3}] 3]"
        lappend lines "$case.amplifier.rt_kohm = [study::fixed [expr {[transresistance $gf $go $gm] * 1e-3}] 3]"
        lappend lines "$case.cap.line_fF = [study::fixed [expr {$line_capacitance * 1e15}] 2]"
        lappend lines "$case.cap.amp_input_fF = [study::fixed [expr {$ci_amp * 1e15}] 2]"
        lappend lines "$case.cap.ci_fF = [study::fixed [expr {$ci * 1e15}] 2]"
        lappend lines "$case.cap.co_fF = [study::fixed [expr {$co * 1e15}] 2]"
        lappend lines "$case.cap.cf_fF = [study::fixed [expr {$cf * 1e15}] 3]"
        lappend lines "$case.damping.ci_over_co = [study::fixed [dict get $damping cap_ratio] 3]"
        lappend lines "$case.damping.gm_over_go = [study::fixed [dict get $damping gain] 3]"
        lappend lines "$case.damping.zeta_eq428 = [study::fixed [dict get $damping zeta_eq428] 3]"
        lappend lines "$case.damping.zeta_full = [study::fixed [dict get $damping zeta_full] 3]"
        lappend lines "$case.damping.fn_GHz = [study::fixed [expr {[dict get $damping natural_frequency] * 1e-9}] 3]"
        lappend lines "$case.damping.eq430_holds = [dict get $damping eq430_holds]"
        lappend lines "$case.damping.eq428_ratio = [study::fixed [dict get $damping eq428_ratio] 3]"
        if {[dict exists $damping gf_low]} {
            lappend lines "$case.damping.gf_low_uS = [study::fixed [expr {[dict get $damping gf_low] * 1e6}] 1]"
            lappend lines "$case.damping.gf_high_uS = [study::fixed [expr {[dict get $damping gf_high] * 1e6}] 1]"
        }
        return $lines
    }

    # MAIN
    proc options {arguments} {
        variable root
        return [study::options [dict create \
            limits [file join $root spec zexbar.limits.toml] \
            cell [file join $root cells zx_tia_1.cdl] \
            run [file join $root build study feedback_gate] \
            jobs 2] $arguments]
    }

    proc main {arguments} {
        variable cases
        set options [options $arguments]
        set devices [study::devices [dict get $options cell] zx_tia_1]

        set jobs {}
        foreach {case corner_name changes} $cases {
            set corner [dict merge [corner::lookup [dict get $options limits] $corner_name] $changes]
            set job "feedback_gate.$case"
            lappend jobs [dict create name $job deck [deck $corner $job $devices] expect {vlt y_aa}]
        }

        set results [study::run_jobs $options $jobs $corner]

        foreach {case corner_name changes} $cases {
            puts [join [report $case [dict get $results feedback_gate.$case values]] \n]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {feedback_gate::main $argv} message]} {
        puts stderr "feedback_gate: $message"
        exit 1
    }
}
