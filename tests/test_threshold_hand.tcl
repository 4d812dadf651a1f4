package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study threshold_hand.tcl]

set cases [file join $root tests cases]
proc table {name} {
    return [threshold_hand::read_table [file join $::cases threshold_iv_$name.txt]]
}
proc rounded {values} {
    return [lmap value $values {format %.6f $value}]
}

# PARAMETER EXTRACTION
test hand-short-known {tangent at VDD/2 of I = 100 uA/V (V - 0.4 V), W/L = 5} {
    set fit [threshold_hand::short_channel [table linear] 1.2 0.65 0.13]
    rounded [list [dict get $fit vt] [expr {[dict get $fit k] * 1e6}]]
} {0.400000 20.000000}

test hand-long-known {square-root fit of I = 50 uA/V2 (V - 0.3 V)^2, W/L = 5} {
    set fit [threshold_hand::long_channel [table square] 1.2 0.65 0.13]
    rounded [list [dict get $fit vt] [expr {[dict get $fit k] * 1e6}]]
} {0.300000 20.000000}

test hand-window-in {points at exactly 50 mV from VDD/2 are used} {
    set fit [threshold_hand::short_channel [table window_in] 1.2 0.65 0.13]
    format %.4f [dict get $fit vt]
} 0.4000

test hand-window-out {points 51 mV from VDD/2 leave too few for a fit} -body {
    threshold_hand::short_channel [table window_out] 1.2 0.65 0.13
} -returnCodes error -result {table: 1 points lie within 50 mV of 0.600 V, 3 are needed}

test hand-falling {a current that falls with V_GS is refused} -body {
    threshold_hand::short_channel [table falling] 1.2 0.65 0.13
} -returnCodes error -match glob -result {*does not rise with V_GS*}

test hand-negative-long {a negative current has no square root} -body {
    threshold_hand::long_channel [table falling] 1.2 0.65 0.13
} -returnCodes error -match glob -result {*negative current*}

test hand-garbled {a garbled table fails} -body {
    table garbled
} -returnCodes error -match glob -result {*threshold_iv_garbled.txt:3: '2.5e-O5' is not a number}

test hand-unsorted {V_GS must rise down the table} -body {
    table unsorted
} -returnCodes error -match glob -result {*threshold_iv_unsorted.txt:3: V_GS does not rise}

test hand-missing {a missing table fails} -body {
    table no_such
} -returnCodes error -match glob -result {no I-V table *}

# LOGIC THRESHOLD
test hand-a26-balanced {A2.6 with beta_R = 1 and equal thresholds is VDD/2} {
    format %.6f [threshold_hand::threshold_short 1.2 0.4 0.4 1.0]
} 0.600000

test hand-a22-balanced {A2.2 with beta_R = 1 and equal thresholds is VDD/2} {
    format %.6f [threshold_hand::threshold_long 1.2 0.4 0.4 1.0]
} 0.600000

test hand-a26-known {A2.6, beta_R = 2, V_Tn = 0.3 V, |V_Tp| = 0.5 V} {
    format %.6f [threshold_hand::threshold_short 1.2 0.3 0.5 2.0]
} 0.566667

test hand-a22-known {A2.2 takes the root of beta_R, so beta_R = 4 gives the A2.6 figure for 2} {
    format %.6f [threshold_hand::threshold_long 1.2 0.3 0.5 4.0]
} 0.566667

test hand-beta-swapped {p over n and n over p give different thresholds} {
    set right [threshold_hand::beta_ratio 15e-6 7.7 23e-6 5.7]
    set swapped [threshold_hand::beta_ratio 23e-6 5.7 15e-6 7.7]
    set drawn [threshold_hand::threshold_short 1.2 0.5 0.49 $right]
    set wrong [threshold_hand::threshold_short 1.2 0.5 0.49 $swapped]
    list [format %.4f $right] [format %.1f [expr {($wrong - $drawn) * 1e3}]]
} {0.8810 13.3}

test hand-thresholds-swapped {exchanging V_Tn and |V_Tp| moves the threshold} {
    set right [threshold_hand::threshold_short 1.2 0.3 0.5 1.0]
    set swapped [threshold_hand::threshold_short 1.2 0.5 0.3 1.0]
    list [format %.3f $right] [format %.3f $swapped]
} {0.500 0.700}

test hand-beta-double {a factor of 2 in beta_R moves the A2.6 threshold} {
    set base [threshold_hand::threshold_short 1.2 0.5 0.49 0.87]
    set doubled [threshold_hand::threshold_short 1.2 0.5 0.49 1.74]
    format %.1f [expr {($doubled - $base) * 1e3}]
} 35.7

test hand-beta-inverse {A2.6 solved for beta_R returns the ratio it was given} {
    set threshold [threshold_hand::threshold_short 1.2 0.3 0.5 2.0]
    format %.6f [threshold_hand::beta_for_threshold 1.2 0.3 0.5 $threshold]
} 2.000000

test hand-beta-inverse-cutoff {a threshold below V_Tn has no beta_R} -body {
    threshold_hand::beta_for_threshold 1.2 0.5 0.5 0.45
} -returnCodes error -match glob -result {*below its V_T}

test hand-beta-zero {beta_R must be positive} -body {
    threshold_hand::threshold_short 1.2 0.4 0.4 0
} -returnCodes error -result {beta_R must be positive}

test hand-ratio-garbled {a gain factor that is not a number} -body {
    threshold_hand::beta_ratio 15e-6 7.7 x 5.7
} -returnCodes error -result {beta_R: 'x' is not a number}

# CHECKS AND PICKS
test hand-ratio-zero {a zero aspect ratio} -body {
    threshold_hand::beta_ratio 15e-6 0 23e-6 5.7
} -returnCodes error -result {gain factors and aspect ratios must be positive}

test hand-nan {NaN in a table is not a number} -body {
    threshold_hand::read_table [file join $::cases threshold_iv_nan.txt]
} -returnCodes error -match glob -result {*threshold_iv_nan.txt:2: 'nan' is not a number}

test hand-rises {a rising sweep passes} {
    threshold_hand::rises {0.55 0.58 0.60} sweep
} {}

test hand-rises-flat {two equal thresholds fail} -body {
    threshold_hand::rises {0.55 0.58 0.58} sweep
} -returnCodes error -match glob -result {sweep does not rise*}

test hand-rises-swapped {a falling sweep fails} -body {
    threshold_hand::rises {0.64 0.60 0.55} sweep
} -returnCodes error -match glob -result {sweep does not rise*}

test hand-worst-first {the larger error first} {
    format %.3f [threshold_hand::worst_error {0.5 0.7} {0.4 0.65}]
} 0.100

test hand-worst-last {the larger error last, and negative} {
    format %.3f [threshold_hand::worst_error {0.7 0.5} {0.65 0.6}]
} -0.100

test hand-worst-unpaired {unpaired lists fail} -body {
    threshold_hand::worst_error {0.5 0.7} {0.4}
} -returnCodes error -result {simulated and predicted thresholds do not pair up}

test hand-tag {ratio tags} {
    lmap ratio {0.5 1.3514 3} {threshold_hand::ratio_tag $ratio}
} {0p50 1p35 3p00}

test hand-options {an unknown option fails} -body {
    threshold_hand::options {-corner typ}
} -returnCodes error -result {unknown option -corner}

# REPORT
# Tables of a run named threshold_job: nMOS I = 100 uA/V (V - 0.4 V), pMOS 50 uA/V2 (V - 0.3 V)^2
set devices [study::devices [file join $root cells zx_tia_1.cdl] zx_tia_1]
set corner {vdd 1.2}
set ratios {0.5 1.0 1.3514 2.0 3.0}
set widths {0.37 0.74 1.0 1.48 2.22}
set values {vlt0 0.55 vlt1 0.58 vlt2 0.60 vlt3 0.62 vlt4 0.64 vlt_cell 0.601 vlt_nor 0.603}

test hand-report {one line per quantity, with the drawn inverter's figures} {
    set lines [threshold_hand::report probe $corner $devices $ratios $widths $values $cases threshold_job]
    list [llength $lines] [lsearch -inline $lines probe.drawn.vlt_offset_mV*] \
        [lsearch -inline $lines probe.nmos.vt_V*] [lsearch -inline $lines probe.nor2.vlt_offset_mV*]
} {41 {probe.drawn.vlt_offset_mV = 1.0} {probe.nmos.vt_V = 0.4000} {probe.nor2.vlt_offset_mV = 3.0}}

test hand-report-swapped {a simulated sweep that falls with the ratio fails} -body {
    set swapped [dict merge $values {vlt0 0.64 vlt1 0.62 vlt3 0.58 vlt4 0.55}]
    threshold_hand::report probe $corner $devices $ratios $widths $swapped $cases threshold_job
} -returnCodes error -match glob -result {the simulated threshold at probe does not rise*}

test hand-report-missing {a run without the NOR2 threshold fails} -body {
    threshold_hand::report probe $corner $devices $ratios $widths [dict remove $values vlt_nor] $cases threshold_job
} -returnCodes error -result {log: no value for vlt_nor}

cleanupTests
