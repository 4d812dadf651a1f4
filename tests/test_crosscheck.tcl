package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char crosscheck.tcl]

proc read_case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set case_text [read_case crosscheck_xpt.lib]
set case_library [crosscheck::library $case_text]

# Second figures equal to the case library's, so that a test moves one at a time
proc matching {} {
    set values {}
    foreach row $crosscheck::rows {
        lassign $row name locator second
        dict set values $second [crosscheck::liberty_figure $::case_library $locator]
    }
    return $values
}

proc misses {values} {
    lassign [crosscheck::compare $::case_library $values] lines misses
    return $misses
}

proc scaled {name factor} {
    set values [matching]
    dict set values $name [expr {[dict get $values $name] * $factor}]
    return $values
}

# LIMITS
test crosscheck-match {every figure equal to the Liberty passes} { misses [matching] } 0

test crosscheck-energy-past-high {the Liberty energy 5.1 % above the deck's} {
    misses [scaled energy_on_high [expr {1 / 1.051}]]
} 2

test crosscheck-energy-inside-high {the Liberty energy 4.9 % above the deck's} {
    misses [scaled energy_on_high [expr {1 / 1.049}]]
} 0

test crosscheck-energy-past-low {a negative Liberty energy 5.1 % below the deck's} {
    misses [scaled energy_off_low [expr {1 / 0.949}]]
} 2

test crosscheck-delay-past {the Liberty delay 2.1 % above the deck's} {
    misses [scaled delay_fall [expr {1 / 1.021}]]
} 1

test crosscheck-hand-past {the Liberty disable 26 % below the hand figure} {
    misses [scaled hand_rise [expr {1 / 0.74}]]
} 1

test crosscheck-hand-inside {the Liberty disable 24 % below the hand figure} {
    misses [scaled hand_rise [expr {1 / 0.76}]]
} 0

test crosscheck-slope-past {the Liberty load slope 5.1 % above the hand figure} {
    misses [scaled hand_slope_fall [expr {1 / 1.051}]]
} 1

# FAULTS THE CHECK MUST SHOW
test crosscheck-pair-twice {a pair's energy counted twice in the Liberty} {
    misses [scaled energy_on_low 0.5]
} 2

test crosscheck-disable-swapped {rise and fall disable figures exchanged} {
    set values [matching]
    set rise [dict get $values disable_rise]
    dict set values disable_rise [dict get $values disable_fall]
    dict set values disable_fall $rise
    misses $values
} 4

test crosscheck-disable-halved {a disable delay half the deck's} {
    misses [scaled disable_fall 2.0]
} 2

# HAND FIGURE
test crosscheck-hand-rise {50 kOhm into 11.8 fF from 0 V, to 0.12 V} {
    format %.2f [expr {1e12 * [crosscheck::hand_disable 0 1.8e-15 rise]}]
} 62.16

test crosscheck-hand-fall {the same fall from 1.2 V} {
    format %.2f [expr {1e12 * [crosscheck::hand_disable 1.2 1.8e-15 fall]}]
} 62.16

test crosscheck-hand-slope {the pull's growth with load from 0 V, in ps per fF} {
    format %.3f [expr {1e-3 * [crosscheck::hand_slope 0 rise]}]
} 5.268

test crosscheck-hand-no-room {an output already within 0.12 V of the pull's rail} -body {
    crosscheck::hand_disable 1.09 1.8e-15 rise
} -returnCodes error -match glob -result {*cannot rise*}

# SECOND FIGURES
test crosscheck-second-mean {the capacitance is the mean over biases and states} {
    set values {start_rise 0.05 start_fall 1.1}
    set k 0
    foreach bias $crosscheck::biases {
        dict set values zcap_a0_$bias [expr {1e-15 + $k * 1e-17}]
        dict set values zcap_a1_$bias [expr {1e-15 - $k * 1e-17}]
        incr k
    }
    format %.3e [dict get [crosscheck::second_figures $values $case_library] zcap_mean]
} 1.000e-15

test crosscheck-second-missing {a bias missing from the deck's values} -body {
    set values {start_rise 0.05 start_fall 1.1}
    foreach bias [lrange $crosscheck::biases 1 end] {
        dict set values zcap_a0_$bias 1e-15
        dict set values zcap_a1_$bias 1e-15
    }
    crosscheck::second_figures $values $case_library
} -returnCodes error -match glob -result {*no zcap_a0_0}

test crosscheck-log-garbled {a deck value that ngspice printed as nan} -body {
    results::parse "delay_fall = 9.6e-11\ndisable_rise = nan\n" crosscheck.log
} -returnCodes error -match glob -result {*ngspice says*}

test crosscheck-log-missing {a log without one of the expected values} -body {
    set values [dict create]
    foreach name [crosscheck::expected_names] { dict set values $name 1.0 }
    results::require [dict remove $values energy_off_high] [crosscheck::expected_names] crosscheck.log
} -returnCodes error -match glob -result {*no value for energy_off_high}

test crosscheck-zero {a second figure of zero} -body {
    crosscheck::difference 1e-12 0.0
} -returnCodes error -match glob -result {*zero*}

test crosscheck-not-number {a second figure that is not a number} -body {
    crosscheck::difference 1e-12 fast
} -returnCodes error -match glob -result {*not a number}

# DECK
test crosscheck-deck-include {the one .include line points at the netlist} {
    lindex [split [check::deck_text "* title\n.include \"old.spice\"\n.end" /x/zx_xpt_1.spice] \n] 1
} {.include "/x/zx_xpt_1.spice"}

test crosscheck-deck-none {a deck with no .include} -body {
    check::deck_text "* title\n.end" /x/zx_xpt_1.spice
} -returnCodes error -match glob -result {*0 .include lines*}

test crosscheck-deck-two {a deck with two .include lines} -body {
    check::deck_text "* title\n.include a\n.include b\n.end" /x/zx_xpt_1.spice
} -returnCodes error -match glob -result {*2 .include lines*}

# LIBRARY
test crosscheck-library-name {the slow library given in place of the typical} -body {
    crosscheck::library [string map {zexbar_typ_1p20V_25C zexbar_slow_1p08V_125C} $case_text]
} -returnCodes error -match glob -result {*not zexbar_typ_1p20V_25C}

test crosscheck-library-unit {a library in femtofarads} -body {
    crosscheck::library [string map {(1,pf) (1,ff)} $case_text]
} -returnCodes error -match glob -result {*capacitance unit*}

test crosscheck-library-garbled {a library cut short} -body {
    crosscheck::library [string range $case_text 0 600]
} -returnCodes error -match glob -result {liberty:*}

test crosscheck-library-index {a table without the 80 ps slew} -body {
    set library [crosscheck::library [string map {"0.03, 0.08, 0.2" "0.03, 0.09, 0.2"} $case_text]]
    crosscheck::liberty_figure $library {timing Z A combinational cell_fall}
} -returnCodes error -match glob -result {*has no 0.08 in index_1}

test crosscheck-library-slope {a disable table that stops short of 60 fF} -body {
    set library [crosscheck::library [string map {"0.01, 0.025, 0.06" "0.01, 0.025, 0.05"} $case_text]]
    crosscheck::liberty_figure $library {slope Z EN three_state_disable cell_rise}
} -returnCodes error -match glob -result {*has no 0.06 in index_2}

test crosscheck-library-arc {a library without the EN_B disable arc} -body {
    set library [crosscheck::library [string map {{related_pin : "EN_B";} {related_pin : "A_N";}} $case_text]]
    crosscheck::liberty_figure $library {timing Z EN_B three_state_disable cell_rise}
} -returnCodes error -match glob -result {*no three_state_disable arc from EN_B}

cleanupTests
