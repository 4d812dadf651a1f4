package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sim/results.tcl sim/corner.tcl sim/deck.tcl char/levels.tcl char/logic.tcl char/measure.tcl char/bench.tcl
              char/plan.tcl char/figures.tcl char/liberty.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases]
logic::load [file join $cases char_cells.tcl]

proc brief {arcs} {
    lmap arc $arcs {list [dict get $arc pin] [dict get $arc kind] [dict get $arc edge] [dict get $arc movers]}
}

# CELL DESCRIPTIONS AND ARCS
test plan-vectors {EN_B follows EN in every legal vector} {
    logic::vectors [logic::description probe_xpt]
} {{A 0 EN 0 EN_B 1} {A 0 EN 1 EN_B 0} {A 1 EN 0 EN_B 1} {A 1 EN 1 EN_B 0}}

test plan-arcs-pair {enable and disable arcs move EN and EN_B together} {
    brief [lmap arc [logic::arcs [logic::description probe_xpt] Z] {
        if {[dict get $arc pin] ne "EN_B"} continue
        set arc
    }]
} {{EN_B disable fall {EN EN_B}} {EN_B disable rise {EN EN_B}} {EN_B enable fall {EN EN_B}} {EN_B enable rise {EN EN_B}}}

test plan-senses {senses of the three-state arcs follow the enabling edge} {
    set arcs [logic::arcs [logic::description probe_xpt] Z]
    list [logic::sense $arcs A combinational] [logic::sense $arcs EN enable] [logic::sense $arcs EN disable] \
        [logic::sense $arcs EN_B enable] [logic::sense $arcs EN_B disable]
} {negative_unate positive_unate negative_unate negative_unate positive_unate}

test plan-side-state {an AND gate's arc from A is shown only with EN high} {
    set arcs [logic::arcs [logic::description probe_and] Y]
    lmap arc $arcs {
        if {[dict get $arc pin] ne "A"} continue
        list [dict get $arc edge] [dict get $arc starts]
    }
} {{fall {{A 1 EN 1}}} {rise {{A 0 EN 1}}}}

test plan-expression {Liberty operators} {
    list [logic::evaluate "A B + !C" {A 1 B 0 C 0}] [logic::evaluate "(A ^ B)'" {A 1 B 1}] \
        [logic::evaluate "A * !(B | C)" {A 1 B 0 C 1}]
} {1 1 0}

test plan-expression-unknown {a pin with no value} -body {
    logic::evaluate "A & D" {A 1}
} -returnCodes error -result {'A & D' names D, which has no value}

test plan-description-bad-pair {a pair pin that is not an input} -body {
    logic::cell probe_bad {inputs {A} pairs {A B}}
} -returnCodes error -result {cell probe_bad: pair pin B is not an input}

# VIEWS
test plan-area {area from the cell's own SIZE line} {
    plan::area [file join $cases char_cell.lef] probe_xpt
} 10.8864

test plan-area-missing {a LEF without the cell} -body {
    plan::area [file join $cases char_cell.lef] probe_and
} -returnCodes error -match glob -result {*gives no SIZE for probe_and}

test plan-ports {port order, continuation lines joined} {
    plan::ports [file join $cases char_cell.spice] probe_xpt
} {A EN EN_B Z VDD VSS}

# WORST SIDE STATE
test plan-worst-first {the slower side state first} {
    figures::greatest_by_point {{5.0 7.0} {4.0 6.0}}
} {5.0 7.0}

test plan-worst-last {the slower side state last} {
    figures::greatest_by_point {{4.0 6.0} {5.0 7.0}}
} {5.0 7.0}

test plan-worst-mixed {each point takes its own slowest state} {
    figures::greatest_by_point {{4.0 7.0} {5.0 6.0}}
} {5.0 7.0}

# RECORDED TABLE RUN
# Point 0 of a crosspoint's A to Z table: A rises in 16.7 ps, Z falls into 1 fF
proc table_reader {count} {
    set arc [dict create pin A kind combinational edge fall movers A]
    set points [lrange {{0.01 0.001} {0.01 0.004}} 0 [expr {$count - 1}]]
    dict create type table prefix xpt_fall columns {v(a) v(z) i(vvdd)} output Z \
        arcs [list $arc] start {A 0 EN 1 EN_B 0} points $points
}

test plan-table-recorded {delay, slew and energy of a recorded point} {
    set result [figures::table [table_reader 1] [file join $cases char_table] {vdd 1.2}]
    lassign [lindex [dict get $result {A combinational fall}] 0] delay slew energy
    list [format %.2f [expr {$delay * 1e12}]] [format %.2f [expr {$slew * 1e12}]] \
        [format %.3f [expr {$energy * 1e15}]]
} {35.22 22.78 -0.141}

test plan-table-missing {a table whose second point left no waveform} -body {
    figures::table [table_reader 2] [file join $cases char_table] {vdd 1.2}
} -returnCodes error -match glob -result {no waveform file *xpt_fall_1.txt}

test plan-steps-missing {a point that printed no step count} -body {
    bench::check_steps {xpt_fall_0.steps 280} xpt_fall 2
} -returnCodes error -result {xpt_fall point 1 printed no step count}

test plan-steps-over {a point over the step limit} -body {
    bench::check_steps [list xpt_fall_0.steps [expr {$bench::max_steps + 1}]] xpt_fall 1
} -returnCodes error -match glob -result {xpt_fall point 0 took * steps, over *}

test plan-liberty-size {a table of the wrong size} -body {
    liberty::table cell_rise delay_template_5x5 {1 2 3} 8
} -returnCodes error -result {cell_rise table has 3 values}

cleanupTests
