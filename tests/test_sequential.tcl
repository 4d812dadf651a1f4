package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {char/logic.tcl char/measure.tcl char/sequential.tcl} { source [file join $root $file] }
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

# PICKS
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
