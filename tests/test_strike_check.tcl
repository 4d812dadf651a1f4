package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches strike check.tcl]

# CHARGE
# 1 pF from 1.2 V: 100 fC leaves 1.1 V, and 1 fC is 1 mV
test strike-check-charge-exact {100 fC taken from 1 pF} {
    strike_check::compare_charge 1.1 1.2
} {charge: 100.00 fC by ngspice, 100.00 fC by hand}

test strike-check-charge-inside {0.9 fC over the pulse passes} {
    string range [strike_check::compare_charge 1.0991 1.2] 0 19
} {charge: 100.90 fC by}

test strike-check-charge-over {1.1 fC over the pulse fails} -body {
    strike_check::compare_charge 1.0989 1.2
} -returnCodes error -result {ngspice's integral gives 101.10 fC for a pulse of 100 fC}

test strike-check-charge-under {1.1 fC under the pulse fails} -body {
    strike_check::compare_charge 1.1011 1.2
} -returnCodes error -result {ngspice's integral gives 98.90 fC for a pulse of 100 fC}

test strike-check-charge-half {a pulse of half the charge fails} -body {
    strike_check::compare_charge 1.15 1.2
} -returnCodes error -match glob -result {ngspice's integral gives 50.00 fC*}

# STRUCK NODE
test strike-check-extreme-inside {29 mV apart, either way round} {
    list [string match struck* [strike_check::compare_extreme -0.940 -0.911]] \
        [string match struck* [strike_check::compare_extreme -0.911 -0.940]]
} {1 1}

test strike-check-extreme-low {31 mV below the hand deck fails} -body {
    strike_check::compare_extreme -0.941 -0.910
} -returnCodes error -result {the bench takes the struck node to -0.941 V, the hand deck to -0.910 V}

test strike-check-extreme-high {31 mV above the hand deck fails} -body {
    strike_check::compare_extreme -0.910 -0.941
} -returnCodes error -result {the bench takes the struck node to -0.910 V, the hand deck to -0.941 V}

test strike-check-extreme-polarity {a node pushed up in place of down fails} -body {
    strike_check::compare_extreme 2.2 -0.935
} -returnCodes error -match glob -result {the bench takes the struck node to 2.200 V*}

# OUTPUT TIME
test strike-check-glitch-inside {9.9 % apart, either way round} {
    list [string match Q* [strike_check::compare_glitch 549.5e-12 500e-12]] \
        [string match Q* [strike_check::compare_glitch 450.5e-12 500e-12]]
} {1 1}

test strike-check-glitch-long {10.2 % over fails} -body {
    strike_check::compare_glitch 551e-12 500e-12
} -returnCodes error -result {the bench keeps Q wrong for 551 ps, the hand deck for 500 ps}

test strike-check-glitch-short {10.2 % under fails} -body {
    strike_check::compare_glitch 449e-12 500e-12
} -returnCodes error -result {the bench keeps Q wrong for 449 ps, the hand deck for 500 ps}

test strike-check-glitch-none {a hand deck whose output never went wrong fails} -body {
    strike_check::compare_glitch 500e-12 0
} -returnCodes error -result {the hand deck's output never went wrong, so nothing is compared}

# VERDICT
set strike_check_expected {s0 0 s1 1 Q 1}
set strike_check_held {s0_end 0.1 s1_end 1.1 q_end 1.19}

test strike-check-verdict-held {both held} {
    strike_check::compare_verdict 0 $strike_check_held $strike_check_expected 1.2
} {verdict: held in both}

test strike-check-verdict-bench-flip {a flip in the bench alone fails} -body {
    strike_check::compare_verdict 1 $strike_check_held $strike_check_expected 1.2
} -returnCodes error -result {the bench says flip, the hand deck has nothing wrong}

test strike-check-verdict-hand-flip {a node past VDD/2 in the hand deck alone fails} -body {
    strike_check::compare_verdict 0 [dict replace $strike_check_held s1_end 0.599] $strike_check_expected 1.2
} -returnCodes error -result {the bench says held, the hand deck has s1 wrong}

test strike-check-verdict-missing {a value the hand deck lacks fails} -body {
    strike_check::compare_verdict 0 [dict remove $strike_check_held q_end] $strike_check_expected 1.2
} -returnCodes error -result {the hand deck gives no q_end}

# DECK
test strike-check-deck-netlist {the cell's include line is pointed at the netlist} {
    strike_check::deck_text "* t\n.include \"../x/zx_sedfr_dice_1.spice\"\n.include \"sg13g2_stdcell.spice\"" /n/f.spice
} "* t\n.include \"/n/f.spice\"\n.include \"sg13g2_stdcell.spice\""

test strike-check-deck-twice {two includes of the cell fail} -body {
    strike_check::deck_text ".include a/zx_sedfr_dice_1.spice\n.include b/zx_sedfr_dice_1.spice" /n/f.spice
} -returnCodes error -result {the deck has 2 .include lines of zx_sedfr_dice_1, not one}

test strike-check-deck-none {a deck without the cell fails} -body {
    strike_check::deck_text ".include sg13g2_stdcell.spice" /n/f.spice
} -returnCodes error -result {the deck has 0 .include lines of zx_sedfr_dice_1, not one}

test strike-check-options {a missing option fails before any run} -body {
    strike_check::main {-lib a.lib -netlist b.spice -deck c.sp}
} -returnCodes error -match glob -result {-run is required*}

test strike-check-missing-library {a missing Liberty file fails} -body {
    strike_check::main [list -lib [file join $root tests cases no_such.lib] -netlist b.spice -deck c.sp -run [file join [temporaryDirectory] strike_check]]
} -returnCodes error -match glob -result {no file *no_such.lib}

cleanupTests
