namespace eval threshold_hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach file {sim/corner.tcl sim/deck.tcl sim/pool.tcl study/common.tcl} {
    source [file join $threshold_hand::root $file]
}

namespace eval threshold_hand {

    # SETTINGS
    variable corners {typ_1p20V_25C slow_1p08V_125C}
    variable ratios {0.5 1.0 2.0 3.0}   ;# p to n width, the drawn ratio is added
    variable window 0.05                ;# half-width of the fit around VDD/2 (V)
    variable sweep_step 0.005           ;# V_GS step of the device sweeps (V)
    variable minimum_points 3

    # I-V TABLES
    # A table is two columns, V_GS and the magnitude of I_DS, V_GS rising
    proc read_table {path} {
        if {![file readable $path]} { error "no I-V table $path" }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set voltages {}
        set currents {}
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[string trim $line] eq ""} continue
            if {[catch {llength $line} size] || $size != 2} {
                error "$path:$number: expected V_GS and I_DS"
            }
            lassign $line voltage current
            set voltage [study::number $voltage $path:$number]
            set current [study::number $current $path:$number]
            if {[llength $voltages] > 0 && $voltage <= [lindex $voltages end]} {
                error "$path:$number: V_GS does not rise"
            }
            lappend voltages $voltage
            lappend currents $current
        }
        if {[llength $voltages] == 0} { error "$path holds no I-V points" }
        return [list $voltages $currents]
    }

    # Least-squares line through the points within the window around 'centre'.
    # Returns the slope and the fitted value at the centre.
    proc fit_line {voltages values centre what} {
        variable window
        variable minimum_points
        set xs {}
        set ys {}
        foreach voltage $voltages value $values {
            if {abs($voltage - $centre) <= $window + 1e-9} {
                lappend xs [expr {$voltage - $centre}]
                lappend ys $value
            }
        }
        set count [llength $xs]
        if {$count < $minimum_points} {
            error "$what: $count points lie within [expr {round($window * 1e3)}] mV of\
                [study::fixed $centre 3] V, $minimum_points are needed"
        }
        set sum_x 0.0
        set sum_y 0.0
        foreach x $xs y $ys {
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
        }
        set mean_x [expr {$sum_x / $count}]
        set mean_y [expr {$sum_y / $count}]
        set sxx 0.0
        set sxy 0.0
        foreach x $xs y $ys {
            set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
            set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        }
        if {$sxx <= 0} { error "$what: the points within the window share one V_GS" }
        set slope [expr {$sxy / $sxx}]
        if {$slope <= 0} { error "$what: the current does not rise with V_GS near [study::fixed $centre 3] V" }
        return [list $slope [expr {$mean_y - $slope * $mean_x}]]
    }

    # Short-channel law (A2.4): the tangent of I_DS at V_GS = VDD/2, extrapolated
    # to zero current, gives V_T, and its slope per W/L gives k_S
    proc short_channel {table vdd width length {what table}} {
        lassign $table voltages currents
        set centre [expr {$vdd / 2.0}]
        lassign [fit_line $voltages $currents $centre $what] slope current
        if {$current <= 0} { error "$what: no current at V_GS = VDD/2" }
        return [dict create vt [expr {$centre - $current / $slope}] \
            k [expr {$slope / ($width / double($length))}]]
    }

    # Long-channel law (A2.1): the same on the square root of I_DS, so that
    # I_DS = k'/2 (W/L) (V_GS - V_T)^2 near VDD/2
    proc long_channel {table vdd width length {what table}} {
        lassign $table voltages currents
        set roots {}
        foreach current $currents {
            if {$current < 0} { error "$what: a negative current in a table of magnitudes" }
            lappend roots [expr {sqrt($current)}]
        }
        set centre [expr {$vdd / 2.0}]
        lassign [fit_line $voltages $roots $centre $what] slope root
        if {$root <= 0} { error "$what: no current at V_GS = VDD/2" }
        return [dict create vt [expr {$centre - $root / $slope}] \
            k [expr {2.0 * $slope ** 2 / ($width / double($length))}]]
    }

    # LOGIC THRESHOLD
    # Gain ratio of A2.3 and A2.7, p over n
    proc beta_ratio {k_p aspect_p k_n aspect_n} {
        foreach name {k_p aspect_p k_n aspect_n} {
            set $name [study::number [set $name] "beta_R"]
            if {[set $name] <= 0} { error "gain factors and aspect ratios must be positive" }
        }
        return [expr {($k_p * $aspect_p) / ($k_n * $aspect_n)}]
    }

    # A2.6, short channel
    proc threshold_short {vdd vt_n vt_p beta} {
        if {$beta <= 0} { error "beta_R must be positive" }
        return [expr {($beta * $vdd + $vt_n - $beta * $vt_p) / (1.0 + $beta)}]
    }

    # A2.2, long channel
    proc threshold_long {vdd vt_n vt_p beta} {
        if {$beta <= 0} { error "beta_R must be positive" }
        set root [expr {sqrt($beta)}]
        return [expr {($root * $vdd + $vt_n - $root * $vt_p) / (1.0 + $root)}]
    }

    # A2.6 solved for beta_R: the ratio that would give a simulated threshold
    proc beta_for_threshold {vdd vt_n vt_p threshold} {
        set above [expr {$threshold - $vt_n}]
        set below [expr {$vdd - $threshold - $vt_p}]
        if {$above <= 0 || $below <= 0} {
            error "a threshold of [study::fixed $threshold 4] V leaves a device below its V_T"
        }
        return [expr {$above / $below}]
    }

    proc rises {values what} {
        set previous ""
        foreach value $values {
            if {$previous ne "" && $value <= $previous} {
                error "$what does not rise with the p to n ratio ([join $values {, }])"
            }
            set previous $value
        }
    }

    # The difference, simulation less prediction, of greatest magnitude
    proc worst_error {simulated predicted} {
        if {[llength $simulated] == 0 || [llength $simulated] != [llength $predicted]} {
            error "simulated and predicted thresholds do not pair up"
        }
        set worst ""
        foreach value $simulated prediction $predicted {
            set difference [expr {$value - $prediction}]
            if {$worst eq "" || abs($difference) > abs($worst)} { set worst $difference }
        }
        return $worst
    }

    proc ratio_tag {ratio} {
        return [string map {. p} [study::fixed $ratio 2]]
    }

    # DECK
    # One run per corner: the two device sweeps, the tied inverters of the ratio
    # sweep, the cell's own sense inverter tied, and the NOR2 tied on its S input
    proc deck {corner name devices widths} {
        variable sweep_step
        set vdd [dict get $corner vdd]
        set half [expr {$vdd / 2.0}]
        set n [study::device $devices MNA]
        set p [study::device $devices MPA]
        set length [dict get $n l]

        set lines [list [deck::header $corner $name]]
        lappend lines "vsupply vdd 0 $vdd"

        lappend lines "* DEVICE SWEEPS"
        lappend lines "vdn dn 0 $half" "vgn gn 0 0"
        lappend lines "xn dn gn 0 0 [dict get $n model] w=[dict get $n w]u l=${length}u ng=1 m=1"
        lappend lines "vdp dp 0 $half" "vgp gp 0 $vdd"
        lappend lines "xp dp gp vdd vdd [dict get $p model] w=[dict get $p w]u l=[dict get $p l]u ng=1 m=1"

        lappend lines "* RATIO SWEEP"
        set index 0
        foreach width $widths {
            lappend lines "xn$index t$index t$index 0 0 [dict get $n model] w=[dict get $n w]u l=${length}u ng=1 m=1"
            lappend lines "xp$index t$index t$index vdd vdd [dict get $p model] w=${width}u l=[dict get $p l]u ng=1 m=1"
            incr index
        }

        lappend lines "* CELL INVERTER AND NOR2"
        lappend lines {*}[study::instance_lines $devices {MNA MPA} inv_ {A ta sense ta VDD vdd VSS 0}]
        lappend lines {*}[study::instance_lines $devices {MPN1 MPN2 MNN1 MNN2} nor_ \
            {sense tn Y tn en_b 0 VDD vdd VSS 0}]

        lappend lines ".control" "set wr_singlescale" "op"
        for {set index 0} {$index < [llength $widths]} {incr index} {
            lappend lines "let vlt$index = v(t$index)" "print vlt$index"
        }
        lappend lines "let vlt_cell = v(ta)" "print vlt_cell" "let vlt_nor = v(tn)" "print vlt_nor"

        lappend lines "dc vgn 0 $vdd $sweep_step" "let vgs = v(gn)" "let ids = -i(vdn)" \
            "setscale vgs" "wrdata $name.nmos.txt ids"
        lappend lines "dc vgp $vdd 0 -$sweep_step" "let vgs = $vdd - v(gp)" "let ids = i(vdp)" \
            "setscale vgs" "wrdata $name.pmos.txt ids"
        lappend lines "quit" ".endc" ".end"
        return [join $lines \n]
    }

    # REPORT
    proc report {corner_name corner devices ratios widths values folder job} {
        set vdd [dict get $corner vdd]
        set n [study::device $devices MNA]
        set p [study::device $devices MPA]
        set aspect_n [expr {[dict get $n w] / [dict get $n l]}]
        set aspect_p [expr {[dict get $p w] / [dict get $p l]}]
        set lines {}
        set prefix $corner_name

        set nmos_table [read_table [file join $folder $job.nmos.txt]]
        set pmos_table [read_table [file join $folder $job.pmos.txt]]
        set short_n [short_channel $nmos_table $vdd [dict get $n w] [dict get $n l] "$job nMOS"]
        set short_p [short_channel $pmos_table $vdd [dict get $p w] [dict get $p l] "$job pMOS"]
        set long_n [long_channel $nmos_table $vdd [dict get $n w] [dict get $n l] "$job nMOS"]
        set long_p [long_channel $pmos_table $vdd [dict get $p w] [dict get $p l] "$job pMOS"]

        lappend lines "$prefix.vdd_V = $vdd"
        foreach {type short long} [list nmos $short_n $long_n pmos $short_p $long_p] {
            lappend lines "$prefix.$type.vt_V = [study::fixed [dict get $short vt] 4]"
            lappend lines "$prefix.$type.ks_uA_per_V = [study::fixed [expr {[dict get $short k] * 1e6}] 3]"
            lappend lines "$prefix.$type.vt_long_V = [study::fixed [dict get $long vt] 4]"
            lappend lines "$prefix.$type.kprime_uA_per_V2 = [study::fixed [expr {[dict get $long k] * 1e6}] 3]"
        }

        # Drawn sense inverter
        set beta_short [beta_ratio [dict get $short_p k] $aspect_p [dict get $short_n k] $aspect_n]
        set beta_long [beta_ratio [dict get $long_p k] $aspect_p [dict get $long_n k] $aspect_n]
        set short [threshold_short $vdd [dict get $short_n vt] [dict get $short_p vt] $beta_short]
        set long [threshold_long $vdd [dict get $long_n vt] [dict get $long_p vt] $beta_long]
        set doubled [threshold_short $vdd [dict get $short_n vt] [dict get $short_p vt] [expr {2 * $beta_short}]]
        set cell [results::require $values vlt_cell]
        lappend lines "$prefix.drawn.width_ratio = [study::fixed [expr {[dict get $p w] / [dict get $n w]}] 4]"
        lappend lines "$prefix.drawn.beta_r_a27 = [study::fixed $beta_short 4]"
        lappend lines "$prefix.drawn.beta_r_a23 = [study::fixed $beta_long 4]"
        lappend lines "$prefix.drawn.vlt_a26_V = [study::fixed $short 4]"
        lappend lines "$prefix.drawn.vlt_a22_V = [study::fixed $long 4]"
        lappend lines "$prefix.drawn.vlt_sim_V = [study::fixed $cell 4]"
        lappend lines "$prefix.drawn.vlt_offset_mV = [study::fixed [expr {($cell - $vdd / 2.0) * 1e3}] 1]"
        lappend lines "$prefix.drawn.a26_shift_beta_x2_mV = [study::fixed [expr {($doubled - $short) * 1e3}] 1]"

        # Ratio sweep
        set simulated {}
        set predicted_short {}
        set predicted_long {}
        set index 0
        foreach ratio $ratios width $widths {
            set aspect [expr {$width / [dict get $p l]}]
            set beta [beta_ratio [dict get $short_p k] $aspect [dict get $short_n k] $aspect_n]
            set beta_squared [beta_ratio [dict get $long_p k] $aspect [dict get $long_n k] $aspect_n]
            set value [results::require $values vlt$index]
            set short [threshold_short $vdd [dict get $short_n vt] [dict get $short_p vt] $beta]
            set long [threshold_long $vdd [dict get $long_n vt] [dict get $long_p vt] $beta_squared]
            set fitted [beta_for_threshold $vdd [dict get $short_n vt] [dict get $short_p vt] $value]
            set tag "$prefix.ratio_[ratio_tag $ratio]"
            lappend lines "$tag.vlt_sim_V = [study::fixed $value 4]"
            lappend lines "$tag.vlt_a26_V = [study::fixed $short 4]"
            lappend lines "$tag.vlt_a22_V = [study::fixed $long 4]"
            lappend lines "$tag.beta_fit_over_a27 = [study::fixed [expr {$fitted / $beta}] 3]"
            lappend simulated $value
            lappend predicted_short $short
            lappend predicted_long $long
            incr index
        }
        rises $simulated "the simulated threshold at $corner_name"
        rises $predicted_short "the A2.6 threshold at $corner_name"
        rises $predicted_long "the A2.2 threshold at $corner_name"
        lappend lines "$prefix.sweep.worst_a26_error_mV = [study::fixed [expr {[worst_error $simulated $predicted_short] * 1e3}] 1]"
        lappend lines "$prefix.sweep.worst_a22_error_mV = [study::fixed [expr {[worst_error $simulated $predicted_long] * 1e3}] 1]"

        set nor [results::require $values vlt_nor]
        lappend lines "$prefix.nor2.vlt_V = [study::fixed $nor 4]"
        lappend lines "$prefix.nor2.vlt_offset_mV = [study::fixed [expr {($nor - $vdd / 2.0) * 1e3}] 1]"
        return $lines
    }

    # MAIN
    proc options {arguments} {
        variable root
        return [study::options [dict create \
            limits [file join $root spec zexbar.limits.toml] \
            cell [file join $root cells zx_tia_1.cdl] \
            run [file join $root build study threshold_hand] \
            jobs 2] $arguments]
    }

    proc main {arguments} {
        variable corners
        variable ratios
        set options [options $arguments]
        set devices [study::devices [dict get $options cell] zx_tia_1]
        set n [study::device $devices MNA]
        set p [study::device $devices MPA]
        set drawn [expr {[dict get $p w] / [dict get $n w]}]
        set all_ratios [lsort -real -unique [concat $ratios [list $drawn]]]
        set widths [lmap ratio $all_ratios {
            expr {$ratio == $drawn ? [dict get $p w] : round($ratio * [dict get $n w] * 1000) / 1000.0}
        }]

        set jobs {}
        set found {}
        foreach name $corners {
            set corner [corner::lookup [dict get $options limits] $name]
            dict set found $name $corner
            set job "threshold_hand.$name"
            lappend jobs [dict create name $job deck [deck $corner $job $devices $widths] \
                expect [concat vlt_cell vlt_nor [lmap index [lsearch -all $all_ratios *] {string cat vlt $index}]]]
        }

        set results [study::run_jobs $options $jobs [dict get $found [lindex $corners 0]]]

        foreach name $corners {
            set job "threshold_hand.$name"
            set result [dict get $results $job]
            puts [join [report $name [dict get $found $name] $devices $all_ratios $widths \
                [dict get $result values] [dict get $result folder] $job] \n]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {threshold_hand::main $argv} message]} {
        puts stderr "threshold_hand: $message"
        exit 1
    }
}
