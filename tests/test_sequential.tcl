package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sim/results.tcl sim/deck.tcl char/levels.tcl char/logic.tcl char/measure.tcl char/bench.tcl char/figures.tcl
              char/sequential.tcl} {
    source [file join $root $file]
}
testConstraint pdk [info exists ::env(PDK_ROOT)]
set cases [file join $root tests cases]
logic::load [file join $cases seq_cells.tcl]
set flop [logic::description probe_flop]

proc brief {races} {
    lmap race $races {
        list [dict get $race kind] [dict get $race pin] [dict get $race edge] [dict get $race q] [dict get $race switches]
    }
}

# MODEL
test sequential-capture {a rising clock edge stores the selected input} {
    set vector {CLK 0 D 1 SE 0 RESET_B 1}
    list [lindex [sequential::step $flop $vector 0 CLK] 1] [lindex [sequential::step $flop [dict set vector SE 1] 0 CLK] 1]
} {1 0}

test sequential-falling {a falling clock edge stores nothing} {
    lindex [sequential::step $flop {CLK 1 D 1 SE 0 RESET_B 1} 0 CLK] 1
} 0

test sequential-clear {a clear wins over the clock} {
    lindex [sequential::step $flop {CLK 0 D 1 SE 0 RESET_B 1} 1 {CLK RESET_B}] 1
} 0

test sequential-vector {pins left out hold the clock low and the clear released} {
    sequential::vector $flop {D 1} {} 0
} {CLK 0 D 1 SE 0 RESET_B 1}

# RACES
test sequential-races {setup and hold of D, both edges, with the output switching} {
    brief [lrange [sequential::races $flop] 0 3]
} {{setup D rise 0 1} {setup D fall 1 1} {hold D rise 1 1} {hold D fall 0 1}}

test sequential-recovery {the clear's release races the clock; its removal keeps the output} {
    brief [lrange [sequential::races $flop] 4 end]
} {{recovery RESET_B rise 0 1} {removal RESET_B rise 0 0}}

test sequential-reference {setup ends on the clock's edge, hold starts on it} {
    lmap race [lrange [sequential::races $flop] 0 3] {list [dict get $race first] [dict get $race reference]}
} {{D second} {D second} {CLK first} {CLK first}}

test sequential-no-race {a side state in which the order does not matter} -body {
    sequential::races [logic::description probe_flop_idle]
} -returnCodes error -result {D setup rise: side state SE 1 SI 0 is no race against CLK}

test sequential-pulses {a clock pulse each way, and the clear's low pulse only} {
    lmap pulse [sequential::pulses $flop] {list [dict get $pulse pin] [dict get $pulse edge] [dict get $pulse reference]}
} {{CLK rise first} {CLK fall second} {RESET_B fall first}}

test sequential-pulse-iq {a pulse side state without its stored value} -body {
    sequential::pulses [logic::description probe_flop_noiq]
} -returnCodes error -result {CLK pulse: side state D 1 gives no IQ}

# STATES
test sequential-initial-low {with the clock low the master holds what the edge will pass on} {
    sequential::initial $flop {CLK 0 D 1 SE 0 RESET_B 1} 0 1.2
} {{.ic v(xdut.s1)=0 v(xdut.s0)=1.2} {.ic v(xdut.m1)=1.2 v(xdut.m0)=0}}

test sequential-initial-high {with the clock high the master holds the stored value} {
    sequential::initial $flop {CLK 1 D 1 SE 0 RESET_B 1} 0 1.2
} {{.ic v(xdut.s1)=0 v(xdut.s0)=1.2} {.ic v(xdut.m1)=0 v(xdut.m0)=1.2}}

test sequential-quiet {quiet clock edges store what is already held} {
    set states [sequential::quiet_states $flop CLK 1 "RESET_B"]
    list [llength $states] [lsort -unique [lmap state $states {
        lassign $state vector q
        expr {(![dict get $vector SE] && [dict get $vector D]) == $q}
    }]]
} {4 1}

test sequential-spread {evenly spread samples, and the middle one alone} {
    list [sequential::spread {a b c d e f g} 3] [sequential::spread {a b c d e f g} 1] [sequential::spread {a b} 3]
} {{a d g} d {a b}}

test sequential-capacitance-groups {every quiet state of a pin, by the .ic lines of its latches} {
    lmap {fixed states} [sequential::capacitance_groups $flop D 1 {} 1.2] {llength $states}
} {8 2 2}

test sequential-capacitance-taken {a state that an energy run takes is left out} {
    set groups [sequential::capacitance_groups $flop D 1 {{{CLK 0 D 0 SE 0 RESET_B 1} 0}} 1.2]
    list [lmap {fixed states} $groups {llength $states}] \
        [expr {{{CLK 0 D 0 SE 0 RESET_B 1} 0} in [concat {*}[dict values $groups]]}]
} {{7 2 2} 0}

# CAPACITANCE RUNS
test sequential-capacitance-deck {one run for each state under one set of .ic lines, the pin ramping in each} -constraints pdk -body {
    set states {{{CLK 0 D 0 SE 0 RESET_B 1} 0} {{CLK 1 D 0 SE 1 RESET_B 1} 0}}
    set fixed {{.ic v(xdut.s1)=0 v(xdut.s0)=1.2} {.ic v(xdut.m1)=0 v(xdut.m0)=1.2}}
    set corner {kit ihp-sg13g2 process tt vdd 1.2 temp 25}
    set lines [split [sequential::capacitance_deck $corner probe netlist.spice probe_flop {CLK D SE RESET_B Q VDD VSS} \
        $states D {v(d) i(vd) v(q)} probe {Q} $fixed] \n]
    list [llength [lsearch -all -regexp $lines {^\.ic }]] [llength [lsearch -all -regexp $lines {^tran }]] \
        [lsearch -inline -all -regexp $lines {^alter @v(d|se)\[}] [lsearch -inline -regexp $lines {^cload_q }]
} -result {2 2 {{alter @vd[pwl] = [ 0 0.0 50e-12 0.0 1.8333333333333335e-10 1.2 1 1.2 ]} {alter @vse[pwl] = [ 0 0.0 1 0.0 ]}\
 {alter @vd[pwl] = [ 0 0.0 50e-12 0.0 1.8333333333333335e-10 1.2 1 1.2 ]} {alter @vse[pwl] = [ 0 1.2 1 1.2 ]}} {cload_q q 0 1e-14}}

set capacitance_reader [dict create prefix seq_cap columns {v(d) i(vd) v(q)} movers D before {{Q 0} {Q 0}}]

test sequential-capacitance-states {charge over swing of each state, rising and falling} {
    lmap value [dict get [sequential::capacitance_figures $capacitance_reader $cases {vdd 1.2}] D] {
        format %.2f [expr {$value * 1e15}]
    }
} {9.99 11.99}

test sequential-capacitance-moved {an output 0.121 V off its rail in a quiet run, past the band} -body {
    sequential::capacitance_figures [dict replace $capacitance_reader prefix seq_cap_moved before {{Q 0}}] $cases {vdd 1.2}
} -returnCodes error -result {seq_cap_moved state 0: q leaves its rail in a run that should move no output}

test sequential-capacitance-inside {an output 0.119 V off its rail, inside the band of 0.12 V} {
    llength [dict get [sequential::capacitance_figures [dict replace $capacitance_reader prefix seq_cap_inside before {{Q 0}}] \
        $cases {vdd 1.2}] D]
} 1

test sequential-capacitance-flat {a pin that does not swing} -body {
    sequential::capacitance_figures [dict replace $capacitance_reader prefix seq_cap_flat before {{Q 0}}] $cases {vdd 1.2}
} -returnCodes error -result {seq_cap_flat state 0: pin D did not swing}

test sequential-capacitance-garbled {a waveform with a value that is not a number} -body {
    sequential::capacitance_figures [dict replace $capacitance_reader prefix seq_cap_garbled before {{Q 0}}] $cases {vdd 1.2}
} -returnCodes error -match glob -result {*seq_cap_garbled_0.txt:2: '0.0.1' is not a number}

test sequential-capacitance-missing {a state with no waveform} -body {
    sequential::capacitance_figures [dict replace $capacitance_reader before {{Q 0} {Q 0} {Q 0}}] $cases {vdd 1.2}
} -returnCodes error -match glob -result {no waveform file *seq_cap_2.txt}

# PICKS
set energy_runs [list \
    [dict create pin D edge rise capacitances {D 10e-15}] \
    [dict create pin D edge fall capacitances {D -11e-15}]]
set state_runs [list \
    [dict create pin D edge rise capacitances {D {9e-15 15e-15}}] \
    [dict create pin D edge fall capacitances {D {-12e-15 -10e-15}}] \
    [dict create pin SE edge rise capacitances {SE {40e-15}}]]

test sequential-capacitance-greatest-last {the greatest of each edge lies in a later run} {
    lmap value [sequential::greatest_capacitances [concat $energy_runs $state_runs] D D] { format %.0f [expr {$value * 1e3}] }
} {15 12}

test sequential-capacitance-greatest-first {the greatest of each edge lies in an earlier run} {
    lmap value [sequential::greatest_capacitances [concat $state_runs $energy_runs] D D] { format %.0f [expr {$value * 1e3}] }
} {15 12}

test sequential-capacitance-energy-greatest {the energy run's state is the greatest} {
    set runs [list [dict create pin D edge rise capacitances {D {9e-15 8e-15}}] \
        [dict create pin D edge fall capacitances {D {-10e-15}}] {*}$energy_runs]
    lmap value [sequential::greatest_capacitances $runs D D] { format %.0f [expr {$value * 1e3}] }
} {10 11}

test sequential-capacitance-follower {a pin that copies another takes its own figures from the leader's runs} {
    set runs [list [dict create pin R edge rise capacitances {R 2e-15 R2 3e-15}] \
        [dict create pin R edge fall capacitances {R {-2e-15} R2 {-4e-15}}]]
    lmap value [sequential::greatest_capacitances $runs R2 R] { format %.0f [expr {$value * 1e3}] }
} {3 4}

test sequential-capacitance-one-edge {a pin with no falling run} -body {
    sequential::greatest_capacitances [list [lindex $energy_runs 0]] D D
} -returnCodes error -result {pin D has no capacitance run for both edges}

test sequential-worst-first {the greater constraint of two side states, greater first} {
    sequential::worst_constraints {{D setup rise} 5e-10 {D setup rise} 4e-10}
} {{D setup rise} 5e-10}

test sequential-worst-last {the greater constraint of two side states, greater last} {
    sequential::worst_constraints {{D setup rise} 4e-10 {D setup rise} 5e-10}
} {{D setup rise} 5e-10}

test sequential-worst-negative {the greater of two negative holds} {
    sequential::worst_constraints {{D hold fall} -6e-10 {D hold fall} -4e-10}
} {{D hold fall} -4e-10}

test sequential-worst-garbled {a constraint with no number} -body {
    sequential::worst_constraints {{D hold fall} none}
} -returnCodes error -result {constraint D hold fall has no value}

test sequential-mean {mean energy of two quiet states at each slew} {
    sequential::mean_by_point {{1.0 2.0} {3.0 6.0}}
} {2.0 4.0}

test sequential-mean-unequal {energy lists of unequal length} -body {
    sequential::mean_by_point {{1.0 2.0} {3.0}}
} -returnCodes error -result {energy lists of unequal length}

test sequential-expand {a pin's own energy by slew spread over a table} {
    sequential::expand {1 2} 4
} {1 1 2 2}

test sequential-expand-short {own energy that does not fit the table} -body {
    sequential::expand {1 2 3} 4
} -returnCodes error -result {own energy has 3 slews for a table of 4 points}

# LEAKAGE
set leakage_reader [dict create states {{{CLK 0 D 0 SE 0 RESET_B 1} 0} {{CLK 0 D 1 SE 0 RESET_B 1} 1}} \
    owners {"RESET_B & !Q" "RESET_B & Q"}]

test sequential-leakage {each state's power under its condition} {
    lmap value [sequential::leakage_figures $leakage_reader {leakage0 1e-9 stored0 0.001 leakage1 2e-9 stored1 1.199} $flop 1.2] {
        if {[string is double -strict $value]} { format %.0f $value } else { set value }
    }
} {{RESET_B & !Q} 1000 {RESET_B & Q} 2000}

test sequential-leakage-lost {a state that settled at the other value} -body {
    sequential::leakage_figures $leakage_reader {leakage0 1e-9 stored0 0.001 leakage1 2e-9 stored1 0.4} $flop 1.2
} -returnCodes error -result {leakage state 1 lost its stored value}

test sequential-leakage-missing {a state with no power printed} -body {
    sequential::leakage_figures $leakage_reader {leakage0 1e-9 stored0 0.001 stored1 1.199} $flop 1.2
} -returnCodes error -result {the leakage run gave no leakage1}

# STANDING CURRENT
test sequential-steady-inside {a run that ends drawing just under the limit more} {
    sequential::steady [dict create i(vvdd) [list -1e-9 -5e-9 [expr {-1e-9 - 0.99e-6 / 1.2}]]] 1.2
} 1

test sequential-steady-past {a run that ends drawing just past the limit more, as a fight does} {
    sequential::steady [dict create i(vvdd) [list -1e-9 -5e-9 [expr {-1e-9 - 1.01e-6 / 1.2}]]] 1.2
} 0

test sequential-steady-stops {a run that ends a fight it started with} {
    sequential::steady [dict create i(vvdd) [list -3e-4 -5e-9 -1e-9]] 1.2
} 0

cleanupTests
