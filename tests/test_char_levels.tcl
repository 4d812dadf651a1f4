package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sim/results.tcl sim/corner.tcl sim/deck.tcl char/levels.tcl char/measure.tcl char/bench.tcl char/figures.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases]

proc rounded {pairs} {
    set result {}
    dict for {pin pair} $pairs {
        dict set result $pin [lmap value $pair {format %.3f $value}]
    }
    return $result
}

# READING
test levels-read {levels in vdd are evaluated at the corner's supply} {
    rounded [levels::read [file join $cases char_levels.toml] sense_cell 1.2]
} {A {0.450 0.750} B {0.000 1.200}}

test levels-read-slow {the same levels at 1.08 V} {
    rounded [levels::read [file join $cases char_levels.toml] sense_cell 1.08]
} {A {0.390 0.690} B {0.000 1.080}}

test levels-none {a cell without levels swings rail to rail} {
    levels::read [file join $cases char_levels.toml] plain_cell 1.2
} {}

test levels-project {the project's sense amplifier is driven over the line's swing} {
    rounded [levels::read [file join $root signoff zexbar.toml] zx_tia_1 1.2]
} {A {0.450 0.750}}

# REFUSALS
test levels-garbled {an expression with other words is refused} -body {
    levels::read [file join $cases char_levels_garbled.toml] sense_cell 1.2
} -returnCodes error -match glob -result {level 'vdd/2 - exec rm' is not a number*}

test levels-backwards {a low level above the high one is refused} -body {
    levels::read [file join $cases char_levels_backwards.toml] sense_cell 1.2
} -returnCodes error -match glob -result {*outside 0 to 1.2 V or backwards}

test levels-above {a high level just above vdd is refused} -body {
    levels::read [file join $cases char_levels_above.toml] sense_cell 1.2
} -returnCodes error -match glob -result {*outside 0 to 1.2 V or backwards}

test levels-single {one level alone is refused} -body {
    levels::read [file join $cases char_levels_single.toml] sense_cell 1.2
} -returnCodes error -match glob -result {*are not a low and a high}

test levels-missing {a missing configuration is refused} -body {
    levels::read [file join $cases no_such.toml] sense_cell 1.2
} -returnCodes error -match glob -result {cannot read *}

test levels-unbalanced {an unbalanced expression is refused} -body {
    levels::evaluate "(vdd/2" 1.2
} -returnCodes error -result {level '(vdd/2' cannot be evaluated}

# SOURCES
test levels-voltage {a pin with levels takes them, another the rails} {
    set levels {A {0.45 0.75}}
    list [levels::voltage $levels A 0 1.2] [levels::voltage $levels A 1 1.2] \
        [levels::voltage $levels EN 0 1.2] [levels::voltage $levels EN 1 1.2]
} {0.45 0.75 0.0 1.2}

test levels-ramp {a ramp over the levels keeps the full-rail ramp time} {
    set points [bench::source_points A 0 {A} 0.03 1.2 {A {0.45 0.75}}]
    list [lindex $points 1] [lindex $points 5] [format %.4g [expr {[lindex $points 4] - [lindex $points 2]}]]
} {0.45 0.75 5e-11}

test levels-ramp-fall {a falling ramp runs from the high level to the low one} {
    set points [bench::source_points A 1 {A} 0.03 1.2 {A {0.45 0.75}}]
    list [lindex $points 1] [lindex $points 5]
} {0.75 0.45}

test levels-leakage {every source above 0 V counts in leakage, at its own voltage} {
    set deck [bench::leakage_deck {vdd 1.2 process tt temp 25 kit ihp-sg13g2} title net.spice sense \
        {A EN Y VDD VSS} [list {A 0 EN 1}] {A {0.45 0.75}}]
    regexp {let leakage0 = ([^\n]*)} $deck -> terms
    set terms
} {- 1.2 * i(v.x0.vvdd) - 0.45 * i(v.x0.va) - 1.2 * i(v.x0.ven)}

# CAPACITANCE WITH A STATIC PATH
# A 10 fF pin with a 5 kOhm path to 0.2 V, ramped in 100 ps and held. ngspice's
# source current is negative where the source delivers charge.
proc rc_wave {from to resistance} {
    set capacitance 10e-15
    set times {}
    set volts {}
    set currents {}
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {$k * 1e-12}]
        if {$time < 50e-12} {
            set volt $from
            set slope 0
        } elseif {$time < 150e-12} {
            set volt [expr {$from + ($to - $from) * ($time - 50e-12) / 100e-12}]
            set slope [expr {($to - $from) / 100e-12}]
        } else {
            set volt $to
            set slope 0
        }
        lappend times $time
        lappend volts $volt
        set current [expr {$capacitance * $slope}]
        if {$resistance ne ""} { set current [expr {$current + ($volt - 0.2) / $resistance}] }
        lappend currents [expr {-$current}]
    }
    return [dict create time $times v(a) $volts i(va) $currents]
}

test levels-capacitance-rc {a resistive path is taken out of the charge} {
    format %.2f [expr {[figures::capacitance [rc_wave 0.45 0.75 5e3] A 1.2 0.3] * 1e15}]
} {10.00}

test levels-capacitance-rc-fall {the same pin falling} {
    format %.2f [expr {[figures::capacitance [rc_wave 0.75 0.45 5e3] A 1.2 0.3] * 1e15}]
} {10.00}

test levels-capacitance-plain {a pin with no static path is unchanged} {
    format %.2f [expr {[figures::capacitance [rc_wave 0.0 1.2 ""] A 1.2] * 1e15}]
} {10.00}

test levels-capacitance-short {a swing just under half the expected one is refused} -body {
    figures::capacitance [rc_wave 0.45 0.5995 5e3] A 1.2 0.3
} -returnCodes error -result {pin A did not swing}

# DELAY FROM A REDUCED SWING
# The input ramps 0.45 to 0.75 V from 50 to 150 ps, the output falls 1.2 to 0 V
# from 200 to 300 ps. Timed from the input's middle (100 ps) to the output's 50 %
# (250 ps); a 50 % of VDD threshold would miss an input that never reaches it.
test levels-delay {a reduced-swing input is timed from the middle of its swing} {
    set times {0 50e-12 150e-12 200e-12 300e-12 400e-12}
    set input {0.45 0.45 0.75 0.75 0.75 0.75}
    set output {1.2 1.2 1.2 1.2 0 0}
    format %.1f [expr {[measure::delay $times $input rise $output fall 1.2 -1e99 0.6] * 1e12}]
} {150.0}

test levels-delay-off-centre {levels off the middle of VDD move the input threshold with them} {
    set times {0 50e-12 150e-12 200e-12 300e-12 400e-12}
    set input {0.1 0.1 0.5 0.5 0.5 0.5}
    set output {1.2 1.2 1.2 1.2 0 0}
    set reader [dict create levels {A {0.1 0.5}}]
    format %.1f [expr {[measure::delay $times $input rise $output fall 1.2 -1e99 \
        [figures::middle $reader A 1.2]] * 1e12}]
} {150.0}
