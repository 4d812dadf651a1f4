package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char sequential_check.tcl]

proc seqcheck_text {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc seqcheck_values {name} {
    return [results::parse [seqcheck_text $name] $name]
}

set seqcheck_lib_text [seqcheck_text seqcheck_ff.lib]
set seqcheck_lib [sequential_check::library $seqcheck_lib_text]

# Second figures at the case library's own, so that a test moves one at a time
proc seqcheck_matching {} {
    set capacitance {}
    foreach {pin state edge} $sequential_check::capacitance_edges {
        dict set capacitance [sequential_check::edge_name $pin $state $edge] \
            [sequential_check::liberty_capacitance $::seqcheck_lib $pin $edge]
    }
    return [dict create setup [sequential_check::liberty_setup $::seqcheck_lib] \
        rise [sequential_check::liberty_delay $::seqcheck_lib rise] fall [sequential_check::liberty_delay $::seqcheck_lib fall] \
        capacitance $capacitance]
}

proc seqcheck_misses {second {library ""}} {
    if {$library eq ""} { set library $::seqcheck_lib }
    lassign [sequential_check::compare $library $second] lines misses
    return $misses
}

proc seqcheck_shifted {name amount} {
    set second [seqcheck_matching]
    dict set second $name [expr {[dict get $second $name] + $amount}]
    return $second
}

proc seqcheck_scaled {name factor} {
    set second [seqcheck_matching]
    dict set second $name [expr {[dict get $second $name] * $factor}]
    return $second
}

# Deck capacitances scaled from the Liberty's, as edge name and factor
proc seqcheck_capacitance {args} {
    set second [seqcheck_matching]
    foreach {name factor} $args {
        dict set second capacitance $name [expr {[dict get $second capacitance $name] * $factor}]
    }
    return $second
}

proc seqcheck_recorded {} {
    return [seqcheck_values seqcheck_capacitance.txt]
}

# LIMITS
test seqcheck-match {every figure equal to the Liberty passes} { seqcheck_misses [seqcheck_matching] } 0

test seqcheck-setup-inside-high {the sweep 5.9 ps above the Liberty} { seqcheck_misses [seqcheck_shifted setup 5.9e-12] } 0
test seqcheck-setup-past-high {the sweep 6.1 ps above the Liberty} { seqcheck_misses [seqcheck_shifted setup 6.1e-12] } 1
test seqcheck-setup-inside-low {the sweep 5.9 ps below the Liberty} { seqcheck_misses [seqcheck_shifted setup -5.9e-12] } 0
test seqcheck-setup-past-low {the sweep 6.1 ps below the Liberty} { seqcheck_misses [seqcheck_shifted setup -6.1e-12] } 1

test seqcheck-rise-inside-high {the Liberty rise 2.9 % above the hand delay} { seqcheck_misses [seqcheck_scaled rise [expr {1 / 1.029}]] } 0
test seqcheck-rise-past-high {the Liberty rise 3.1 % above the hand delay} { seqcheck_misses [seqcheck_scaled rise [expr {1 / 1.031}]] } 1
test seqcheck-rise-inside-low {the Liberty rise 2.9 % below the hand delay} { seqcheck_misses [seqcheck_scaled rise [expr {1 / 0.971}]] } 0
test seqcheck-rise-past-low {the Liberty rise 3.1 % below the hand delay} { seqcheck_misses [seqcheck_scaled rise [expr {1 / 0.969}]] } 1
test seqcheck-fall-inside-high {the Liberty fall 2.9 % above the hand delay} { seqcheck_misses [seqcheck_scaled fall [expr {1 / 1.029}]] } 0
test seqcheck-fall-past-high {the Liberty fall 3.1 % above the hand delay} { seqcheck_misses [seqcheck_scaled fall [expr {1 / 1.031}]] } 1
test seqcheck-fall-inside-low {the Liberty fall 2.9 % below the hand delay} { seqcheck_misses [seqcheck_scaled fall [expr {1 / 0.971}]] } 0
test seqcheck-fall-past-low {the Liberty fall 3.1 % below the hand delay} { seqcheck_misses [seqcheck_scaled fall [expr {1 / 0.969}]] } 1

test seqcheck-cap-rise-inside {SE rising 1.9 % above the Liberty} { seqcheck_misses [seqcheck_capacitance se_rise_a 1.019] } 0
test seqcheck-cap-rise-past {SE rising 2.1 % above the Liberty} { seqcheck_misses [seqcheck_capacitance se_rise_a 1.021] } 1
test seqcheck-cap-fall-inside {CLK falling 1.9 % above the Liberty} { seqcheck_misses [seqcheck_capacitance clk_fall_c 1.019] } 0
test seqcheck-cap-fall-past {CLK falling 2.1 % above the Liberty} { seqcheck_misses [seqcheck_capacitance clk_fall_c 1.021] } 1
test seqcheck-cap-below {SE falling at 60 % of the Liberty} { seqcheck_misses [seqcheck_capacitance se_fall_b 0.6] } 0

test seqcheck-cap-greater-second {SE rising lighter in state a and past the limit in state b} {
    seqcheck_misses [seqcheck_capacitance se_rise_a 0.9 se_rise_b 1.021]
} 1

test seqcheck-cap-greater-first {SE rising past the limit in state a and lighter in state b} {
    seqcheck_misses [seqcheck_capacitance se_rise_a 1.021 se_rise_b 0.9]
} 1

test seqcheck-cap-most-inside {both SE rising states 2.9 % under the Liberty} {
    seqcheck_misses [seqcheck_capacitance se_rise_a 0.971 se_rise_b 0.971]
} 0

test seqcheck-cap-most-past {both SE rising states 3.1 % under the Liberty} {
    seqcheck_misses [seqcheck_capacitance se_rise_a 0.969 se_rise_b 0.969]
} 1

test seqcheck-cap-most-second {CLK falling light in state c and 1 % under in state d} {
    seqcheck_misses [seqcheck_capacitance clk_fall_c 0.5 clk_fall_d 0.99]
} 0

test seqcheck-cap-most-first {CLK falling 1 % under in state c and light in state d} {
    seqcheck_misses [seqcheck_capacitance clk_fall_c 0.99 clk_fall_d 0.5]
} 0

test seqcheck-cap-most-both-light {CLK falling 4 % and 50 % under in the two states, each order} {
    list [seqcheck_misses [seqcheck_capacitance clk_fall_c 0.96 clk_fall_d 0.5]] \
        [seqcheck_misses [seqcheck_capacitance clk_fall_c 0.5 clk_fall_d 0.96]]
} {1 1}

# FAULTS THE CHECK MUST SHOW
test seqcheck-cap-double {a Liberty with every capacitance twice the deck's} {
    seqcheck_misses [seqcheck_capacitance se_rise_a 0.5 se_fall_a 0.5 se_rise_b 0.5 se_fall_b 0.5 \
        clk_rise_c 0.5 clk_fall_c 0.5 clk_fall_d 0.5]
} 4

test seqcheck-cap-half {a Liberty with every capacitance half the deck's} {
    seqcheck_misses [seqcheck_capacitance se_rise_a 2 se_fall_a 2 se_rise_b 2 se_fall_b 2 \
        clk_rise_c 2 clk_fall_c 2 clk_fall_d 2]
} 7

test seqcheck-setup-half {a Liberty setup half the sweep's} { seqcheck_misses [seqcheck_scaled setup 2.0] } 1
test seqcheck-setup-double {a Liberty setup twice the sweep's} { seqcheck_misses [seqcheck_scaled setup 0.5] } 1

test seqcheck-swapped-liberty {cell_rise and cell_fall of Q exchanged in the Liberty} {
    set text [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $seqcheck_lib_text]
    seqcheck_misses [seqcheck_matching] [sequential_check::library $text]
} 2

test seqcheck-swapped-deck {the two hand delays exchanged} {
    set second [seqcheck_matching]
    seqcheck_misses [dict merge $second [dict create rise [dict get $second fall] fall [dict get $second rise]]]
} 2

test seqcheck-cap-recorded-misses {the recorded capacitances on the case library} {
    set second [seqcheck_matching]
    dict set second capacitance [sequential_check::capacitances [seqcheck_recorded]]
    seqcheck_misses $second
} 3

# SWEEP
test seqcheck-sweep-short {the first passing step of a hand-made sweep} {
    format %.1f [expr {1e12 * [dict get [sequential_check::sweep [seqcheck_values seqcheck_short.txt] 4] setup]}]
} 475.0

test seqcheck-sweep-descending {the same sweep printed from the longest setup down} {
    format %.1f [expr {1e12 * [dict get [sequential_check::sweep [seqcheck_values seqcheck_descending.txt] 4] setup]}]
} 475.0

test seqcheck-sweep-reference {the settling limits come from run 0} {
    set references [dict get [sequential_check::sweep [seqcheck_values seqcheck_short.txt] 4] references]
    format "%.1f %.1f" [expr {1e12 * [dict get $references q]}] [expr {1e12 * [dict get $references q_n]}]
} {308.0 406.0}

test seqcheck-sweep-never-passes {a sweep in which no step passes} -body {
    sequential_check::sweep [seqcheck_values seqcheck_never_passes.txt] 4
} -returnCodes error -result {no step of the sweep passes}

test seqcheck-sweep-never-fails {a sweep in which no step fails} -body {
    sequential_check::sweep [seqcheck_values seqcheck_never_fails.txt] 4
} -returnCodes error -result {no step of the sweep fails}

test seqcheck-sweep-q-n-late {Q in time but Q_N settling past the push} {
    set values [seqcheck_values seqcheck_short.txt]
    set references [sequential_check::references $values]
    dict set values q_n_settle_4 [expr {725e-12 + 1.1 * 406e-12 + 0.1e-12}]
    sequential_check::verdict $values 4 $references
} 0

test seqcheck-sweep-q-n-in-time {Q_N settling just inside the push} {
    set values [seqcheck_values seqcheck_short.txt]
    set references [sequential_check::references $values]
    dict set values q_n_settle_4 [expr {725e-12 + 1.1 * 406e-12 - 0.1e-12}]
    sequential_check::verdict $values 4 $references
} 1

test seqcheck-sweep-spacing {a sweep with a 10 ps gap} -body {
    set values [seqcheck_values seqcheck_short.txt]
    dict set values setup_4 4.8e-10
    sequential_check::sweep $values 4
} -returnCodes error -match glob -result {*not by 5e-12 s}

test seqcheck-sweep-no-capture {a reference run that does not capture} -body {
    set values [seqcheck_values seqcheck_short.txt]
    dict set values q_end_0 0.3
    sequential_check::sweep $values 4
} -returnCodes error -match glob -result {the reference run leaves q at 0.3 V}

test seqcheck-sweep-recorded {the recorded run on the typical library} {
    set second [sequential_check::second_figures [seqcheck_values seqcheck_run.txt] 50]
    format "%.0f %.0f %.2f %.2f" [expr {1e12 * [dict get $second failing]}] [expr {1e12 * [dict get $second setup]}] \
        [expr {1e12 * [dict get $second rise]}] [expr {1e12 * [dict get $second fall]}]
} {475 480 346.98 520.33}

# CAPACITANCE
test seqcheck-cap-recorded {capacitances of the recorded run, in fF} {
    set capacitances [sequential_check::capacitances [seqcheck_recorded]]
    join [lmap name {se_rise_a se_fall_a se_rise_b se_fall_b clk_rise_c clk_fall_c clk_fall_d} {
        format %.2f [expr {1e15 * [dict get $capacitances $name]}]
    }]
} {10.99 11.10 15.83 15.85 11.98 11.98 12.80}

test seqcheck-cap-static {a static current of 1 nA through the source in the window} {
    set values [seqcheck_recorded]
    dict set values se_rise_a_current0 1e-9
    dict set values se_rise_a_current1 1e-9
    dict set values se_rise_a_charge [expr {-13.2e-15 + 1e-9 * 1.45e-9}]
    format %.3f [expr {1e15 * [sequential_check::deck_capacitance $values se_rise_a rise]}]
} 11.000

test seqcheck-cap-negative {a rising edge whose source takes charge back} -body {
    set values [seqcheck_recorded]
    dict set values se_rise_a_charge 1.3e-14
    sequential_check::capacitances $values
} -returnCodes error -match glob -result {the capacitance of se_rise_a is -*, not above zero}

test seqcheck-cap-zero {an edge that draws no charge} -body {
    set values [seqcheck_recorded]
    dict set values clk_fall_d_charge 0
    dict set values clk_fall_d_current0 0
    dict set values clk_fall_d_current1 0
    sequential_check::capacitances $values
} -returnCodes error -result {the capacitance of clk_fall_d is 0.0 F, not above zero}

test seqcheck-cap-unsettled {a window that ends before the current dies away} -body {
    set values [seqcheck_recorded]
    dict set values se_fall_b_current1 1e-7
    sequential_check::capacitances $values
} -returnCodes error -result {the current of se_fall_b has not settled at the ends of its window}

test seqcheck-cap-output-moves {Q rising by 0.2 V in the window} -body {
    set values [seqcheck_recorded]
    dict set values se_rise_b_q_max 0.2
    sequential_check::capacitances $values
} -returnCodes error -match glob -result {q moves from * V to 0.2 V in the window of se_rise_b}

test seqcheck-cap-wrong-state {Q stored 0 where the state holds 1} -body {
    set values [seqcheck_recorded]
    foreach {name value} {q_min 0.0 q_max 0.001 q_n_min 1.199 q_n_max 1.2} {
        dict set values clk_rise_c_$name $value
    }
    sequential_check::capacitances $values
} -returnCodes error -result {q is not at 1.2 V in the window of clk_rise_c}

test seqcheck-cap-missing {a log without the end current of one window} -body {
    sequential_check::capacitances [dict remove [seqcheck_recorded] se_fall_b_current1]
} -returnCodes error -result {the deck gave no se_fall_b_current1}

test seqcheck-cap-not-number {a charge that is not a number} -body {
    set values [seqcheck_recorded]
    dict set values clk_fall_c_charge 14fC
    sequential_check::capacitances $values
} -returnCodes error -result {clk_fall_c_charge is '14fC', not a number}

test seqcheck-cap-required {a log without one charge fails the run's required values} -body {
    set values [dict merge [seqcheck_values seqcheck_short.txt] [seqcheck_recorded]]
    results::require [dict remove $values clk_fall_d_charge] [sequential_check::expected_names 4] seqcheck.log
} -returnCodes error -match glob -result {*no value for clk_fall_d_charge}

# HAND CROSSING
test seqcheck-crossing-rise {0.6 V between 0.592707 V and 0.601762 V, 1 ps apart} {
    format %.3f [expr {1e12 * [sequential_check::crossing 2.34617e-9 0.592707 2.34717e-9 0.601762 0.6 rise]}]
} 2346.975

test seqcheck-crossing-fall {0.6 V between 0.601262 V and 0.593111 V, 1 ps apart} {
    format %.3f [expr {1e12 * [sequential_check::crossing 4.52017e-9 0.601262 4.52117e-9 0.593111 0.6 fall]}]
} 4520.325

test seqcheck-crossing-wrong-way {samples that fall where Q should rise} -body {
    sequential_check::crossing 4.52017e-9 0.601262 4.52117e-9 0.593111 0.6 rise
} -returnCodes error -match glob -result {*do not rise through 0.6 V}

test seqcheck-crossing-clamped {the same sample twice, as ngspice gives past the end of a run} -body {
    sequential_check::crossing 2.8e-9 0.1 2.8e-9 0.1 0.6 rise
} -returnCodes error -match glob -result {*not in order}

test seqcheck-hand-delays {rise and fall delays of the hand-made log} {
    set values [seqcheck_values seqcheck_short.txt]
    format "%.2f %.2f" [expr {1e12 * [sequential_check::hand_delay $values rise]}] \
        [expr {1e12 * [sequential_check::hand_delay $values fall]}]
} {346.98 520.33}

# VALUES
test seqcheck-missing-settle {a step that ends in band with no last crossing} -body {
    sequential_check::sweep [seqcheck_values seqcheck_missing.txt] 4
} -returnCodes error -result {the deck gave no q_settle_3}

test seqcheck-missing-sample {a log without one of the printed samples} -body {
    set values [dict merge [seqcheck_values seqcheck_short.txt] [seqcheck_recorded]]
    results::require [dict remove $values q_time1_fall] [sequential_check::expected_names 4] seqcheck.log
} -returnCodes error -match glob -result {*no value for q_time1_fall}

test seqcheck-missing-step {a log that stops before the last step} -body {
    set values [dict merge [seqcheck_values seqcheck_short.txt] [seqcheck_recorded]]
    results::require $values [sequential_check::expected_names 5] seqcheck.log
} -returnCodes error -match glob -result {*no value for setup_5, clock_5, q_end_5, q_n_end_5}

test seqcheck-garbled {a value printed with its unit} -body {
    seqcheck_values seqcheck_garbled.txt
} -returnCodes error -match glob -result {*unparsed line 'q_end_2 = 1.2V'}

test seqcheck-not-number {a value that is not a number} -body {
    sequential_check::hand_delay [dict create clk_time0_rise fast] rise
} -returnCodes error -result {clk_time0_rise is 'fast', not a number}

test seqcheck-names {four values a run, sixteen samples of the two edges and nine values an edge of capacitance} {
    llength [sequential_check::expected_names 50]
} 283

# DECK
test seqcheck-deck-steps {the committed deck's step count} {
    set channel [open [file join $root doc sequential_check.sp]]
    set text [read $channel]
    close $channel
    sequential_check::sweep_steps $text
} 50

test seqcheck-deck-no-steps {a deck without its step count} -body {
    sequential_check::sweep_steps "* title\n.end"
} -returnCodes error -match glob -result {*step count*}

# LIBRARY
test seqcheck-library-figures {the case library's three figures} {
    format "%.2f %.2f %.2f" [expr {1e12 * [sequential_check::liberty_setup $seqcheck_lib]}] \
        [expr {1e12 * [sequential_check::liberty_delay $seqcheck_lib rise]}] [expr {1e12 * [sequential_check::liberty_delay $seqcheck_lib fall]}]
} {475.00 346.04 516.31}

test seqcheck-library-no-cell {a library without the flip-flop} -body {
    set library [sequential_check::library [string map {zx_sedfr_dice_1 zx_sedfr_1} $seqcheck_lib_text]]
    sequential_check::liberty_setup $library
} -returnCodes error -match glob -result {*no cell zx_sedfr_dice_1*}

test seqcheck-library-no-setup {a library without the setup arc of D} -body {
    set library [sequential_check::library [string map {setup_rising hold_rising} $seqcheck_lib_text]]
    sequential_check::liberty_setup $library
} -returnCodes error -result {pin D of zx_sedfr_dice_1 has no setup_rising arc from CLK}

test seqcheck-library-no-clock-arc {a library without the clock arc of Q} -body {
    set library [sequential_check::library [string map {rising_edge falling_edge} $seqcheck_lib_text]]
    sequential_check::liberty_delay $library rise
} -returnCodes error -result {pin Q of zx_sedfr_dice_1 has no rising_edge arc from CLK}

test seqcheck-library-no-table {a clock arc without cell_fall} -body {
    set library [sequential_check::library [string map {"cell_fall (" "cell_other ("} $seqcheck_lib_text]]
    sequential_check::liberty_delay $library fall
} -returnCodes error -match glob -result {liberty: 0 cell_fall groups*}

test seqcheck-library-index {a table without the 10 fF load} -body {
    set library [sequential_check::library [string map {"0.004, 0.01, 0.025" "0.004, 0.012, 0.025"} $seqcheck_lib_text]]
    sequential_check::liberty_delay $library rise
} -returnCodes error -match glob -result {*has no 0.01 in index_2}

test seqcheck-library-capacitance {the case library's capacitances of SE and CLK, in fF} {
    join [lmap {pin edge} {SE rise SE fall CLK rise CLK fall} {
        format %.4f [expr {1e15 * [sequential_check::liberty_capacitance $seqcheck_lib $pin $edge]}]
    }]
} {10.9893 11.0884 11.9757 11.9737}

test seqcheck-library-no-capacitance {SE without rise_capacitance} -body {
    set library [sequential_check::library [string map {"rise_capacitance : 0.0109893;" ""} $seqcheck_lib_text]]
    seqcheck_misses [seqcheck_matching] $library
} -returnCodes error -result {liberty: no rise_capacitance in pin SE}

test seqcheck-library-garbled-capacitance {CLK's fall_capacitance with its unit} -body {
    set library [sequential_check::library [string map {"fall_capacitance : 0.0119737;" "fall_capacitance : 0.0119737pf;"} $seqcheck_lib_text]]
    sequential_check::liberty_capacitance $library CLK fall
} -returnCodes error -result {liberty: fall_capacitance of zx_sedfr_dice_1 pin CLK is '0.0119737pf', not a positive number}

test seqcheck-library-zero-capacitance {CLK's rise_capacitance of zero} -body {
    set library [sequential_check::library [string map {"rise_capacitance : 0.0119757;" "rise_capacitance : 0;"} $seqcheck_lib_text]]
    sequential_check::liberty_capacitance $library CLK rise
} -returnCodes error -result {liberty: rise_capacitance of zx_sedfr_dice_1 pin CLK is '0', not a positive number}

test seqcheck-library-name {the slow library given in place of the typical} -body {
    sequential_check::library [string map {zexbar_typ_1p20V_25C zexbar_slow_1p08V_125C} $seqcheck_lib_text]
} -returnCodes error -match glob -result {*not zexbar_typ_1p20V_25C}

test seqcheck-library-garbled {a library cut short} -body {
    sequential_check::library [string range $seqcheck_lib_text 0 2000]
} -returnCodes error -match glob -result {liberty:*}

# FILES
test seqcheck-no-lib {a Liberty file that is not there} -body {
    sequential_check::main {-lib /nonexistent/typ.lib -netlist x.spice -deck x.sp -run x}
} -returnCodes error -result {no file /nonexistent/typ.lib}

test seqcheck-no-netlist {a netlist that is not there} -body {
    sequential_check::main [list -lib [file join $root tests cases seqcheck_ff.lib] \
        -netlist /nonexistent/ff.spice -deck x.sp -run x]
} -returnCodes error -result {no netlist /nonexistent/ff.spice}

test seqcheck-no-deck {a deck that is not there} -body {
    sequential_check::main [list -lib [file join $root tests cases seqcheck_ff.lib] \
        -netlist [file join $root tests cases char_cell.spice] -deck /nonexistent/check.sp -run x]
} -returnCodes error -result {no file /nonexistent/check.sp}

test seqcheck-options {an option left out} -body {
    sequential_check::main {-lib a.lib -netlist b.spice -deck c.sp}
} -returnCodes error -match glob -result {-run is required*}

cleanupTests
