package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study lane_sketch.tcl]

set cases [file join $root tests cases]

testConstraint pdk [info exists ::env(PDK_ROOT)]

proc lane_table {name {names {in y}}} {
    lane_sketch::read_waveform [file join $::cases $name] $names
}

# Delays of a two-column table (source and Y), Y inverted, VDD of 1
proc lane_edges {name} {
    set table [lane_table $name]
    set times [dict get $table time]
    lane_sketch::edge_delays [lane_sketch::crossings $times [dict get $table in] 0.5] \
        [lane_sketch::crossings $times [dict get $table y] 0.5] 1 [lindex $times end]
}

proc lane_missed {name bits frame} {
    set table [lane_table $name]
    lane_sketch::missed_bits [dict get $table time] [dict get $table y] $bits 10 1.0 1 0.1 $frame
}

# WAVEFORM TABLES
test lane-table {a wrdata table is read by column} {
    set table [lane_table lane_wave_good.txt {in line sense y}]
    list [dict keys $table] [dict get $table y] [llength [dict get $table time]]
} {{time in line sense y} {1.2 1.2 1.199} 3}

test lane-table-missing {a missing table fails} -body {
    lane_table lane_no_such.txt
} -returnCodes error -match glob -result {no waveform table *lane_no_such.txt}

test lane-table-garbled {a field that is not a number fails} -body {
    lane_table lane_wave_garbled.txt {in line sense y}
} -returnCodes error -match glob -result {*lane_wave_garbled.txt:2: '0.6O' is not a number}

test lane-table-columns {a short row fails} -body {
    lane_table lane_wave_columns.txt {in line sense y}
} -returnCodes error -match glob -result {*lane_wave_columns.txt:2: expected 5 columns*}

test lane-table-backwards {time that falls back fails} -body {
    lane_table lane_wave_backwards.txt {in line sense y}
} -returnCodes error -match glob -result {*lane_wave_backwards.txt:3: time does not rise}

test lane-table-names {a table read with the wrong column count fails} -body {
    lane_table lane_wave_good.txt {in y}
} -returnCodes error -match glob -result {*lane_wave_good.txt:1: expected 3 columns*}

# CROSSINGS
test lane-cross-past {a pulse just past VDD/2 crosses twice} {
    set table [lane_table lane_cross_past.txt y]
    lmap crossing [lane_sketch::crossings [dict get $table time] [dict get $table y] 0.5] {
        list [format %.4f [lindex $crossing 0]] [lindex $crossing 1]
    }
} {{1.9998 rise} {2.0002 fall}}

test lane-cross-short {a pulse just short of VDD/2 does not cross} {
    set table [lane_table lane_cross_short.txt y]
    lane_sketch::crossings [dict get $table time] [dict get $table y] 0.5
} {}

test lane-value-outside {a time past the table fails} -body {
    lane_sketch::value_at {0 1 2} {0 1 0} 2.5
} -returnCodes error -result {the waveform does not reach 2.5 s}

# SWING
test lane-swing-after {a peak just before the start is left out} {
    lane_sketch::swing {0 1 2 3 4} {0 0.9 0.5 0.4 0.6} 1.5
} {0.4 0.7}

test lane-swing-before {a peak just after the start is kept} {
    lane_sketch::swing {0 1 2 3 4} {0 0.9 0.5 0.4 0.6} 0.5
} {0.4 0.9}

test lane-swing-window {both ends interpolated} {
    lane_sketch::swing {0 1 2 3 4} {0 0.9 0.5 0.4 0.6} 1.5 2.5
} {0.45 0.7}

test lane-swing-reversed {a window that ends before it starts fails} -body {
    lane_sketch::swing {0 1 2 3 4} {0 0.9 0.5 0.4 0.6} 3 2
} -returnCodes error -result {the window ends before it starts}

# DELAYS
test lane-delay-first {the larger fall delay comes first} {
    set edges [lane_edges lane_delay_first.txt]
    list [lane_sketch::worst_delay $edges fall] [lane_sketch::worst_delay $edges rise] \
        [lmap edge $edges {dict get $edge direction}]
} {{4.0 0} {3.0 0} {fall rise fall rise}}

test lane-delay-last {the larger fall delay comes last} {
    set edges [lane_edges lane_delay_last.txt]
    list [lane_sketch::worst_delay $edges fall] [lane_sketch::worst_delay $edges rise]
} {{4.0 0} {3.0 0}}

test lane-delay-inside {a Y crossing just before the next source crossing counts} {
    set edges [lane_sketch::edge_delays {{10 rise} {20 fall}} {{19.9 fall} {25 rise}} 1 30]
    list [format %.1f [dict get [lindex $edges 0] delay]] [dict get [lindex $edges 1] delay]
} {9.9 5}

test lane-delay-outside {a Y crossing just after the next source crossing is a missed edge} {
    set edges [lane_sketch::edge_delays {{10 rise} {20 fall}} {{20.1 fall} {25 rise}} 1 30]
    list [dict get [lindex $edges 0] delay] [lane_sketch::worst_delay $edges fall]
} {missed {none 1}}

test lane-delay-direct {without inversion Y follows the source's direction} {
    set edges [lane_sketch::edge_delays {{10 rise}} {{12 fall} {13 rise}} 0 20]
    list [dict get [lindex $edges 0] direction] [dict get [lindex $edges 0] delay]
} {rise 3}

test lane-delay-missed {Y that turns short of VDD/2 misses both edges} {
    set edges [lane_edges lane_missed_bit.txt]
    list [lane_sketch::worst_delay $edges fall] [lane_sketch::worst_delay $edges rise]
} {{none 1} {none 1}}

# SETTLING
test lane-settle-inside {Y just within 10 % of the rail follows the bit} {
    list [lane_missed lane_settle_inside.txt {0 1 0} output] [lane_missed lane_settle_inside.txt {0 1 0} source]
} {{} {}}

test lane-settle-outside {Y just outside 10 % of the rail misses the bit} {
    list [lane_missed lane_settle_outside.txt {0 1 0} output] [lane_missed lane_settle_outside.txt {0 1 0} source]
} {1 1}

test lane-settle-late {Y that settles after the source edge but before it moves on} {
    list [lane_missed lane_settle_late.txt {0 1 0} output] [lane_missed lane_settle_late.txt {0 1 0} source]
} {{} 1}

test lane-settle-missed {a bit that Y misses is reported} {
    list [lane_missed lane_missed_bit.txt {0 0 1 0 0} output] [lane_missed lane_missed_bit.txt {0 0 1 0 0} source]
} {2 2}

test lane-settle-run {every bit of a run that Y misses is reported} {
    lane_sketch::missed_bits {0 100} {1 1} {0 1 1 0} 10 1.0 1 0.1 output
} {1 2}

test lane-settle-bits {a bit that is not 0 or 1 fails} -body {
    lane_missed lane_settle_inside.txt {0 2 0} output
} -returnCodes error -result {bit 1 is '2', not 0 or 1}

test lane-settle-empty {an empty pattern fails} -body {
    lane_missed lane_settle_inside.txt {} output
} -returnCodes error -result {the pattern has no bits}

test lane-settle-short {a table that ends before the pattern fails} -body {
    lane_missed lane_settle_inside.txt {0 1 0 1 0} source
} -returnCodes error -result {the waveform does not reach 50 s}

test lane-settle-frame {an unknown frame fails} -body {
    lane_missed lane_settle_inside.txt {0 1 0} sampled
} -returnCodes error -result {unknown frame 'sampled'}

# REPORT
test lane-report-missed {a missed bit and missed edges reach the report} -setup {
    set saved [list $lane_sketch::bits $lane_sketch::bit_time]
    set lane_sketch::bits {0 0 1 0 0}
    set lane_sketch::bit_time 10
} -body {
    set table [lane_table lane_missed_bit.txt]
    dict set table line [dict get $table y]
    dict set table sense [dict get $table in]
    set lines [lane_sketch::report probe $table 1.0]
    lsearch -all -inline -regexp $lines {probe\.(y\.(rise_delay|fall_edges|bits_missed|bits_followed)|sense\.crosses)}
} -cleanup {
    lassign $saved lane_sketch::bits lane_sketch::bit_time
} -result {{probe.sense.crosses_half = both} {probe.y.rise_delay_ps = none} {probe.y.fall_edges_missed = 1} {probe.y.bits_followed = 4} {probe.y.bits_missed = 2}}

# DECK
test lane-source {the source holds each run and ramps at each change} {
    lane_sketch::source_points {0 1 1 0} 10 1 1.0
} {0 0 10 0 11 1 30 1 31 0 50 0}

test lane-label {factor labels} {
    lmap factor {0.5 1 2} {lane_sketch::label $factor}
} {x0p5 x1 x2}

test lane-deck {the deck scales the feedback gate and loads the line} -constraints pdk -body {
    set corner [corner::lookup [file join $root spec zexbar.limits.toml] slow_1p08V_125C]
    set deck [lane_sketch::deck [dict merge $corner {temp -40}] probe \
        [study::devices [file join $root cells zx_xpt_1.cdl] zx_xpt_1] \
        [study::devices [file join $root cells zx_tia_1.cdl] zx_tia_1] 2]
    list [regexp {xamp_mnf line vdd sense 0 sg13_lv_nmos w=1.48u} $deck] \
        [regexp {xamp_mpf line amp_en_b sense vdd sg13_lv_pmos w=2.24u} $deck] \
        [regexp {xamp_mpa sense line vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=3} $deck] \
        [llength [regexp -all -inline -line {^x\S+_mns line} $deck]] \
        [regexp {xon_mns line vdd on_nlow} $deck] [regexp {xoff3_mps line vdd off3_phigh} $deck] \
        [regexp {cline line 0 8e-15} $deck] [regexp {tran 1e-12 4.4e-09 0 2e-12} $deck] [regexp {\.temp -40} $deck]
} -result {1 1 1 4 1 1 1 1 1}

# MAIN
test lane-main-cell {a missing schematic stops the run before any simulation} -body {
    lane_sketch::main [list -cell [file join $cases no_such.cdl]]
} -returnCodes error -match glob -result {cannot read *no_such.cdl}

test lane-main-option {an unknown option fails} -body {
    lane_sketch::main {-corner tt}
} -returnCodes error -result {unknown option -corner}

cleanupTests
