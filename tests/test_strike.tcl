package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sim/results.tcl char/liberty_reader.tcl char/check.tcl char/plan.tcl benches/strike/pulse.tcl
              benches/strike/judge.tcl benches/strike/plan.tcl benches/strike/deck.tcl} {
    source [file join $root $file]
}
set strike_cases [file join $root tests cases]
set strike_script [file join $root benches strike run.tcl]


# Test bodies run at global level, so the work is done in procs to keep
# their variables local
proc strike_case {name} { return [file join $::strike_cases strike_$name] }

proc strike_wave {name names} { return [judge::waveform [strike_case wave_$name.txt] $names] }

proc strike_library {name} {
    set channel [open [strike_case $name.lib]]
    set text [read $channel]
    close $channel
    return [liberty_reader::parse $text]
}

proc strike_ns {seconds} { return [format %.3f [expr {$seconds * 1e9}]] }
proc strike_ps {seconds} { return [format %.3f [expr {$seconds * 1e12}]] }

# Three nets, two of them on the write path, two outputs and two reset pins
set strike_facts [dict create cell probe_dice clock CLK resets {RESET_B1 RESET_B2} \
    ports {CLK D SI RESET_B1 RESET_B2 Q Q_N VDD VSS} hold {} against {D SI} \
    outputs {Q 1 Q_N 0} storage {s1 1 s0 0} nets {s0 s1 mux} path {s0 mux}]
set strike_window {setup 0.5e-9 hold -0.3e-9}

# PULSE
# Simpson's rule over 0 to 1 ns in 0.1 ps steps
proc strike_charge {charge} {
    set amplitude [pulse::amplitude $charge]
    set step 0.1e-12
    set count 10000
    set sum [expr {[pulse::current $amplitude 0.0] + [pulse::current $amplitude [expr {$count * $step}]]}]
    for {set index 1} {$index < $count} {incr index} {
        set weight [expr {$index % 2 ? 4 : 2}]
        set sum [expr {$sum + $weight * [pulse::current $amplitude [expr {$index * $step}]]}]
    }
    return [expr {$sum * $step / 3.0}]
}

proc strike_peak {charge} {
    set amplitude [pulse::amplitude $charge]
    lassign [pulse::peak $amplitude] time current
    set before [pulse::current $amplitude [expr {$time - 1e-12}]]
    set after [pulse::current $amplitude [expr {$time + 1e-12}]]
    return [list [strike_ps $time] [format %.3f [expr {$current / $amplitude}]] \
        [format %.3f [expr {$current * 1e3}]] [expr {$before < $current && $after < $current}]]
}

test strike-pulse-amplitude {100 fC over the 50 ps and 5 ps time constants} {
    format %.4e [pulse::amplitude 100e-15]
} 2.2222e-03

test strike-pulse-charge {the current integrates to 100 fC within 0.5 %} {
    expr {abs([strike_charge 100e-15] - 100e-15) < 0.005 * 100e-15}
} 1

test strike-pulse-peak {the peak at ln(10) x 250/45 ps, with 0.697 of the amplitude} {
    strike_peak 100e-15
} {12.792 0.697 1.549 1}

test strike-pulse-before {no current before the strike} {
    list [pulse::current 1e-3 0.0] [pulse::current 1e-3 -1e-12]
} {0.0 0.0}

test strike-pulse-signed {a node at 1 is pulled down, a node at 0 is pushed up} {
    list [expr {[pulse::signed 100e-15 1] == [pulse::amplitude 100e-15]}] \
        [expr {[pulse::signed 100e-15 0] == -[pulse::amplitude 100e-15]}]
} {1 1}

test strike-pulse-level-two {a level of 2 is refused} -body {
    pulse::signed 100e-15 2
} -returnCodes error -result {a struck node sits at 1 or 0, not '2'}

test strike-pulse-level-unknown {an unknown level is refused} -body {
    pulse::signed 100e-15 x
} -returnCodes error -result {a struck node sits at 1 or 0, not 'x'}

test strike-pulse-zero {no charge is refused} -body {
    pulse::amplitude 0
} -returnCodes error -result {a strike charge must be a positive number, not '0'}

test strike-pulse-negative {a negative charge is refused} -body {
    pulse::amplitude -100e-15
} -returnCodes error -result {a strike charge must be a positive number, not '-100e-15'}

test strike-pulse-text {a charge with its unit attached is refused} -body {
    pulse::amplitude 100fC
} -returnCodes error -result {a strike charge must be a positive number, not '100fC'}

test strike-pulse-nan {a charge of NaN is refused} -body {
    pulse::amplitude NaN
} -returnCodes error -match glob -result {a strike charge must be a positive number*}

test strike-pulse-infinite {an infinite charge is refused} -body {
    pulse::amplitude 1e400
} -returnCodes error -match glob -result {a strike charge must be a positive number*}

test strike-pulse-shape {a rise time constant as long as the fall is refused} -setup {
    set strike_rise $pulse::rise
    set pulse::rise $pulse::fall
} -body {
    pulse::amplitude 100e-15
} -cleanup {
    set pulse::rise $strike_rise
} -returnCodes error -result {a pulse needs 0 < rise < fall time constants, not 50e-12 and 50e-12}

test strike-pulse-source {an exp source to ground with both delays at the strike} {
    pulse::source istrike3 xdut.s0 2e-3 1.2e-9
} {istrike3 xdut.s0 0 exp(0 2e-3 1.2e-9 5e-12 1.2e-9 50e-12)}

test strike-pulse-alter {the alter line sets the same six values} {
    pulse::alter istrike3 -2e-3 1.2e-9
} {alter @istrike3[exp] = [ 0 -2e-3 1.2e-9 5e-12 1.2e-9 50e-12 ]}

# FLIPS
# VDD 1.2 V puts the threshold at 0.6 V, and every run ends at 2.2 ns
proc strike_outcome {name names expected outputs times strike} {
    set outcome [judge::outcome [strike_wave $name $names] $expected $outputs 1.2 $times $strike]
    set glitches [dict map {output seconds} [dict get $outcome glitches] { strike_ps $seconds }]
    return [list [dict get $outcome flipped] [dict get $outcome wrong] $glitches]
}

proc strike_row {name names index} {
    return [dict map {name column} [strike_wave $name $names] { lindex $column $index }]
}

proc strike_values {name output times} {
    set wave [strike_wave $name {Q Q_N}]
    return [lmap time $times { format %.3f [judge::value_at $wave $output $time] }]
}

test strike-judge-past-down {a node stored at 1 that ends at 0.599 V has flipped} {
    strike_outcome past {s_high s_low} {s_high 1} {} {2.2e-9} 1e-9
} {1 s_high {}}

test strike-judge-past-up {a node stored at 0 that ends at 0.601 V has flipped} {
    strike_outcome past {s_high s_low} {s_low 0} {} {2.2e-9} 1e-9
} {1 s_low {}}

test strike-judge-inside-down {a node stored at 1 that ends at 0.601 V has held} {
    strike_outcome inside {s_high s_low} {s_high 1} {} {2.2e-9} 1e-9
} {0 {} {}}

test strike-judge-inside-up {a node stored at 0 that ends at 0.599 V has held} {
    strike_outcome inside {s_high s_low} {s_low 0} {} {2.2e-9} 1e-9
} {0 {} {}}

test strike-judge-both {both storage nodes past the threshold are named once} {
    strike_outcome past {s_high s_low} {s_high 1 s_low 0} {} {2e-9 2.2e-9} 1e-9
} {1 {s_high s_low} {}}

# Q falls through 0.6 V at 1.05 ns and stays low
test strike-judge-q {Q alone flips and is the only name given} {
    strike_outcome q {Q Q_N} {Q 1 Q_N 0} {Q Q_N} {2.2e-9} 0.5e-9
} {1 Q {Q 1150.000 Q_N 0.000}}

test strike-judge-qn {Q_N alone flips and is the only name given} {
    strike_outcome qn {Q Q_N} {Q 1 Q_N 0} {Q Q_N} {2.2e-9} 0.5e-9
} {1 Q_N {Q 0.000 Q_N 1150.000}}

# Q falls from 1.2 V to 0 over 1.00 to 1.04 ns, stays there to 1.10 ns and is
# back at 1.2 V by 1.14 ns
test strike-judge-glitch {Q wrong for 20 + 60 + 20 ps and back by the judging time} {
    strike_outcome glitch {Q Q_N} {Q 1 Q_N 0} {Q Q_N} {2.2e-9} 0.5e-9
} {0 {} {Q 100.000 Q_N 0.000}}

test strike-judge-glitch-from {only the time after the strike counts} {
    strike_ps [judge::wrong_time [strike_wave glitch {Q Q_N}] Q 1 0.6 1.07e-9]
} 50.000

test strike-judge-glitch-up {an output stored at 0 is wrong above the threshold} {
    strike_ps [judge::wrong_time [strike_wave glitch {Q Q_N}] Q 0 0.6 0]
} 2100.000

test strike-judge-value-between {values between samples lie on a straight line} {
    strike_values glitch Q {1.02e-9 1.1e-9 2.2e-9}
} {0.600 0.000 1.200}

test strike-judge-after-run {a judging time after the run is refused} -body {
    strike_outcome glitch {Q Q_N} {Q 1 Q_N 0} {Q Q_N} {3e-9} 0.5e-9
} -returnCodes error -result {Q has no value at 3e-09 s: the run covers 0 to 2.2e-09 s}

test strike-judge-before-run {a judging time before the run is refused} -body {
    strike_values glitch Q_N {-1e-9}
} -returnCodes error -result {Q_N has no value at -1e-09 s: the run covers 0 to 2.2e-09 s}

test strike-judge-level {an expected level other than 0 or 1 is refused} -body {
    strike_outcome glitch {Q Q_N} {Q 1 Q_N x} {} {2.2e-9} 0.5e-9
} -returnCodes error -result {Q_N is expected at 'x', not 0 or 1}

# WAVEFORM FILES
test strike-judge-wave-columns {the time and each name become a column} {
    strike_row glitch {Q Q_N} 2
} {time 1.04000000e-09 Q 0.00000000e+00 Q_N 0.00000000e+00}

test strike-judge-wave-missing {a missing waveform file fails} -body {
    strike_wave absent {Q Q_N}
} -returnCodes error -match glob -result {no waveform file *strike_wave_absent.txt}

test strike-judge-wave-garbled {a text field fails} -body {
    strike_wave garbled {Q Q_N}
} -returnCodes error -match glob -result {*strike_wave_garbled.txt:3: '1.20000000e+00V' is not a number}

test strike-judge-wave-short {a row with a column missing fails} -body {
    strike_wave columns {Q Q_N}
} -returnCodes error -match glob -result {*strike_wave_columns.txt:3: expected 3 columns}

test strike-judge-wave-names {more names than columns fails} -body {
    strike_wave glitch {Q Q_N s0}
} -returnCodes error -match glob -result {*strike_wave_glitch.txt:1: expected 4 columns}

test strike-judge-wave-backwards {a time that runs backwards fails} -body {
    strike_wave backwards {Q Q_N}
} -returnCodes error -match glob -result {*strike_wave_backwards.txt: time runs backwards at 9.00000000e-10}

test strike-judge-wave-nan {a sample of nan fails} -body {
    strike_wave nan {Q Q_N}
} -returnCodes error -match glob -result {*nan*}

# STRUCK NODE
# The node dips to 0.10 V and rises to 1.50 V before the strike at 1 ns
test strike-judge-extreme {lowest after the strike going down, highest going up} {
    list [format %.3f [judge::extreme [strike_wave struck struck] struck down 1e-9]] \
        [format %.3f [judge::extreme [strike_wave struck struck] struck up 1e-9]]
} {0.450 1.350}

test strike-judge-extreme-late {a strike after the last sample fails} -body {
    judge::extreme [strike_wave struck struck] struck down 3e-9
} -returnCodes error -result {struck has no samples after 3e-9 s}

test strike-judge-extreme-sense {a sense other than down or up is refused} -body {
    judge::extreme [strike_wave struck struck] struck sideways 1e-9
} -returnCodes error -match glob -result {*sideways*}

# SUMMARY
set strike_rows [list \
    [dict create net s0 flipped 0 glitches {Q 50e-12 Q_N 0.0}] \
    [dict create net s1 flipped 1 glitches {Q 120e-12 Q_N 80e-12}] \
    [dict create net mux flipped 1 glitches {}] \
    [dict create net Q flipped 0 glitches {Q 0.0 Q_N 90e-12}]]

proc strike_summary {rows} {
    set summary [judge::summary $rows]
    lassign [dict get $summary where] row output
    return [list [dict get $summary flips] [strike_ps [dict get $summary longest]] [dict get $row net] $output]
}

test strike-summary-forward {the longest time and its row} {
    strike_summary $strike_rows
} {2 120.000 s1 Q}

test strike-summary-reverse {the same pick with the rows the other way round} {
    strike_summary [lreverse $strike_rows]
} {2 120.000 s1 Q}

test strike-summary-none {no output wrong and nothing flipped} {
    judge::summary [list [dict create flipped 0 glitches {Q 0.0 Q_N 0.0}]]
} {flips 0 longest 0.0 where {}}

# SENSES
# 0.9 x 1.2 V is 1.08 V and 0.1 x 1.2 V is 0.12 V
proc strike_senses {levels} {
    return [lmap level $levels { strike::senses $level 1.2 }]
}

proc strike_sensed {levels} {
    set strikes [lmap net [dict keys $levels] { dict create net $net }]
    set level [list apply {{levels strike} { dict get $levels [dict get $strike net] }} $levels]
    return [lmap strike [strike::sensed $strikes 1.2 $level] {
        list [dict get $strike id] [dict get $strike net] [dict get $strike sense]
    }]
}

test strike-plan-senses {down near VDD, up near VSS, both between} {
    strike_senses {1.2 1.081 1.079 0.6 0.121 0.119 0.0}
} {down down {down up} {down up} {down up} up up}

test strike-plan-senses-garbled {a level that is not a number is refused} -body {
    strike::senses 1.1V 1.2
} -returnCodes error -result {a node level must be a number, not '1.1V'}

test strike-plan-sensed {every strike once for each sense, numbered in turn} {
    strike_sensed {s0 1.2 s1 0.6 mux 0.0}
} {{0 s0 down} {1 s1 down} {2 s1 up} {3 mux up}}

# EDGE WINDOW
# Setup 0.5 ns and hold -0.3 ns are the largest of each, on the first pin and
# table of probe_dice and on the last of probe_dice_swapped
proc strike_edges {library cell} {
    set window [strike::window [strike_library $library] $cell]
    return [list [strike_ns [dict get $window setup]] [strike_ns [dict get $window hold]]]
}

test strike-window-first {the largest setup and hold on the first pin} {
    strike_edges window probe_dice
} {0.500 -0.300}

test strike-window-last {the largest setup and hold on the last pin} {
    strike_edges window probe_dice_swapped
} {0.500 -0.300}

test strike-window-no-hold {a cell without a hold constraint fails} -body {
    strike_edges window probe_nohold
} -returnCodes error -result {probe_nohold has no hold_rising constraint in its Liberty}

test strike-window-no-setup {a cell whose setup times are all negative fails} -body {
    strike_edges window probe_nosetup
} -returnCodes error -result {probe_nosetup has no positive setup time, so no window before its edge}

test strike-window-early {a hold that ends the window before it starts fails} -body {
    strike_edges window probe_early
} -returnCodes error -result {probe_early's hold window ends before it starts}

test strike-window-no-cell {a cell missing from the Liberty fails} -body {
    strike_edges window probe_absent
} -returnCodes error -result {liberty: no cell probe_absent in library strike_window}

test strike-window-garbled {a constraint that is not a number fails} -body {
    strike_edges garbled probe_dice
} -returnCodes error -result {liberty: '0.5ns' in rise_constraint is not a number}

test strike-window-unit {a Liberty in ps is refused by the bench's reader} -body {
    set channel [open [strike_case window_ps.lib]]
    set text [read $channel]
    close $channel
    check::library $text strike_window_ps 1.2
} -returnCodes error -result {the library's time unit is not 1ns}

proc strike_offsets {window} {
    return [lmap offset [strike::offsets $window] { strike_ns $offset }]
}

test strike-window-offsets {from twice the setup before the edge to the hold} {
    strike_offsets $strike_window
} {-1.000 -0.650 -0.300}

# PLAN
proc strike_plan {facts window} {
    set counts {hold 0 edge 0 reset 0}
    set nets {hold {} edge {} reset {}}
    set times {hold {} edge {} reset {}}
    foreach strike [strike::plan $facts $window] {
        set case [dict get $strike case]
        dict incr counts $case
        dict lappend nets $case [dict get $strike net]
        dict lappend times $case [strike_ns [dict get $strike time]]
    }
    return [dict create counts $counts \
        nets [dict map {case list} $nets { lsort -unique $list }] \
        times [dict map {case list} $times { lsort -unique -real $list }]]
}

test strike-plan-counts {(3 + 2) x 2 x 2 hold, (2 + 2) x 2 x 3 edge and 2 x 2 x 5 reset strikes} {
    dict get [strike_plan $strike_facts $strike_window] counts
} {hold 20 edge 24 reset 20}

test strike-plan-nets {hold strikes on every net and output, edge strikes on the path and outputs} {
    dict get [strike_plan $strike_facts $strike_window] nets
} {hold {Q Q_N mux s0 s1} edge {Q Q_N mux s0} reset {RESET_B1 RESET_B2}}

test strike-plan-times {holding strikes after the settling time, edge strikes 1.0, 0.65 and 0.3 ns before 1.2 ns} {
    dict get [strike_plan $strike_facts $strike_window] times
} {hold 0.200 edge {0.200 0.550 0.900} reset {0.200 0.550 0.900}}

# TIMES
# Settle 0.2 ns, then 2 ns from the strike, or from the edge when the edge is later
proc strike_modes {window} {
    return [dict map {mode body} [strike::timing $window] {
        set edge [dict get $body edge]
        list [if {$edge eq ""} { string cat - } else { strike_ns $edge }] [strike_ns [dict get $body stop]]
    }]
}

proc strike_judged {strike window} {
    set timing [strike::timing $window]
    return [list [lmap time [strike::judge_times $strike $timing] { strike_ns $time }] \
        [strike_ns [strike::stop $strike $timing]]]
}

test strike-plan-timing {each clock mode's edge and stop} {
    strike_modes $strike_window
} {low {- 2.200} high {- 2.200} edge {1.200 3.200}}

test strike-plan-judge-hold {a holding strike is judged once, at its stop} {
    strike_judged {case hold clock low time 0.2e-9} $strike_window
} {2.200 2.200}

test strike-plan-judge-early {a strike before the edge is judged 2 ns on and 2 ns after the edge} {
    strike_judged {case edge clock edge time 0.2e-9} $strike_window
} {{2.200 3.200} 3.200}

test strike-plan-judge-late {a strike after the edge is judged once, 2 ns on, where the edge run stops} {
    list [strike_judged {case edge clock edge time 1.4e-9} {setup 0.5e-9 hold 0.2e-9}] \
        [strike_modes {setup 0.5e-9 hold 0.2e-9}]
} {{3.400 3.400} {low {- 2.200} high {- 2.200} edge {1.200 3.400}}}

# NETLISTS
test strike-netlist-nets {the nets of the device and capacitor lines, continuations joined} {
    lsort [strike::named_nets [strike_case cell.spice] probe_dice]
} {CLK D Q Q_N VDD VSS mux s0 s1}

test strike-netlist-other-cell {another subcircuit of the file is read on its own} {
    lsort [strike::named_nets [strike_case cell.spice] sg13g2_buf_1]
} {A VDD VSS X net1}

test strike-netlist-twice {a cell given twice fails} -body {
    strike::named_nets [strike_case cell_twice.spice] probe_dice
} -returnCodes error -match glob -result {*strike_cell_twice.spice holds 2 subcircuits probe_dice, not one}

test strike-netlist-absent {a cell that is not in the file fails} -body {
    strike::named_nets [strike_case cell.spice] probe_absent
} -returnCodes error -match glob -result {*strike_cell.spice holds 0 subcircuits probe_absent, not one}

test strike-netlist-device {a device letter the reader does not know fails} -body {
    strike::named_nets [strike_case cell_inductor.spice] probe_dice
} -returnCodes error -match glob -result {*strike_cell_inductor.spice: cannot read the line 'L0 Q VSS 1n' of probe_dice}

test strike-netlist-missing {a missing netlist fails} -body {
    strike::named_nets [strike_case cell_absent.spice] probe_dice
} -returnCodes error -match glob -result {no netlist *strike_cell_absent.spice}

test strike-netlist-kit-devices {diode and resistor subcircuits give only their nets} -body {
    lsort [strike::named_nets [strike_case cell_passive.spice] probe_dice]
} -result {CLK Q VDD VSS out}

# DECK
# strike_cell.spice also holds a stand-in sg13g2_buf_1 for the reset drivers
proc strike_circuit {} {
    return [strike::circuit $::strike_facts probe header.spice netlist.spice [strike_case cell.spice] 1.2 \
        [strike_library window] {s0 s1 mux}]
}

# Initial condition of each storage node, as volts for stored 0 and stored 1
proc strike_initial {} {
    set line [lsearch -inline -glob [strike_circuit] {.ic *}]
    set terms [lrange [regexp -all -inline {\S+} $line] 1 end]
    return [lmap stored {0 1} {
        lmap term $terms {
            regexp {^v\(([^)]+)\)=\{(.*)\}$} $term -> node expression
            format %s=%.2f $node [expr "[string map [list stored $stored vdd 1.2] $expression] + 0.0"]
        }
    }]
}

test strike-deck-initial {the .ic puts every storage node on its rail} -body {
    strike_initial
} -result {{xdut.s1=0.00 xdut.s0=1.20} {xdut.s1=1.20 xdut.s0=0.00}}

test strike-deck-same {a node that follows the stored value starts on its rail} {
    list [lindex [strike_initial] 0 0] [lindex [strike_initial] 1 0]
} {xdut.s1=0.00 xdut.s1=1.20}

test strike-deck-resets {each reset pin on a kit buffer, loaded by 19 more pins and the wire} {
    list [lsearch -inline -glob [strike_circuit] {xdrive_reset_b1 *}] \
        [lsearch -inline -glob [strike_circuit] {cload_reset_b1 *}]
} {{xdrive_reset_b1 reset_b1 reset_b1_in vdd vss sg13g2_buf_1} {cload_reset_b1 reset_b1 0 1.45e-13}}

# The reset load reads each pin's capacitance through the shared Liberty reader
proc strike_reset_library {from to} {
    set channel [open [strike_case window.lib]]
    set text [read $channel]
    close $channel
    set text [string map [list "pin (RESET_B1) \{\n      direction : input ;\n      $from" \
        "pin (RESET_B1) \{\n      direction : input ;\n      $to"] $text]
    return [strike::circuit $::strike_facts probe header.spice netlist.spice [strike_case cell.spice] 1.2 \
        [liberty_reader::parse $text] {s0 s1 mux}]
}

test strike-deck-reset-unchanged {the case library read through the same path gives the same load} {
    lsearch -inline -glob [strike_reset_library "capacitance : 0.005 ;" "capacitance : 0.005 ;"] {cload_reset_b1 *}
} {cload_reset_b1 reset_b1 0 1.45e-13}

test strike-deck-reset-missing {a reset pin without capacitance fails} -body {
    strike_reset_library "capacitance : 0.005 ;" ""
} -returnCodes error -result {liberty: no capacitance in pin RESET_B1}

test strike-deck-reset-zero {a reset pin of zero capacitance fails} -body {
    strike_reset_library "capacitance : 0.005 ;" "capacitance : 0 ;"
} -returnCodes error -result {liberty: capacitance of probe_dice pin RESET_B1 is '0', not a positive number}

test strike-deck-reset-garbled {a reset pin's capacitance with its unit attached fails} -body {
    strike_reset_library "capacitance : 0.005 ;" "capacitance : 0.005pf ;"
} -returnCodes error -result {liberty: capacitance of probe_dice pin RESET_B1 is '0.005pf', not a positive number}

test strike-deck-stop {the stop time of a run keeps the digits the judge reads it at} {
    set stop 3.583594e-09
    regexp {^tran \S+ (\S+) } [lindex [strike::run_lines ref_0_edge $stop {v(q)}] 0] -> written
    expr {abs($written - $stop) < 1e-18}
} 1

# COMMAND
# Runs the bench as signoff does, with only the given SIGNOFF variables set,
# and gives its exit code and whether its message matches
proc strike_run {environment pattern args} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $environment
    set code [catch {exec tclsh $::strike_script {*}$args} output]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    return [list $code [string match $pattern $output]]
}

# A readable netlist and header at the typical corner. Every case below stops
# before the reference runs, so ngspice is never started.
set strike_signoff [list \
    SIGNOFF_DIR [file join [temporaryDirectory] strike_signoff] \
    SIGNOFF_NETLIST [strike_case cell.spice] \
    SIGNOFF_HEADER [strike_case cell.spice] \
    SIGNOFF_CORNER typ_1p20V_25C \
    SIGNOFF_VDD 1.2]

test strike-command-no-dir {without SIGNOFF_DIR the bench stops and names it} {
    strike_run [dict remove $strike_signoff SIGNOFF_DIR] {*SIGNOFF_DIR is not set*} zx_sedfr_dice_1
} {1 1}

test strike-command-unset {with no SIGNOFF variable at all the bench stops} {
    strike_run {} {*SIGNOFF_DIR is not set*} zx_sedfr_dice_1
} {1 1}

test strike-command-no-netlist {a netlist that is not there stops the bench} {
    strike_run [dict replace $strike_signoff SIGNOFF_NETLIST [strike_case absent.spice]] \
        {*cannot read *strike_absent.spice*} zx_sedfr_dice_1
} {1 1}

test strike-command-no-header {a header that is not there stops the bench} {
    strike_run [dict replace $strike_signoff SIGNOFF_HEADER [strike_case absent.spice]] \
        {*cannot read *strike_absent.spice*} zx_sedfr_dice_1
} {1 1}

test strike-command-corner {an unknown corner stops the bench} {
    strike_run [dict replace $strike_signoff SIGNOFF_CORNER nokit] {*corner nokit is not in*} zx_sedfr_dice_1
} {1 1}

test strike-command-vdd {a supply that differs from the corner stops the bench} {
    strike_run [dict replace $strike_signoff SIGNOFF_VDD 1.08] \
        {*is at 1.2 V in the specification, not 1.08 V*} zx_sedfr_dice_1
} {1 1}

test strike-command-no-cell {no cell stops the bench} {
    strike_run $strike_signoff {*usage: run.tcl CELL*}
} {1 1}

test strike-command-unhardened {a cell the bench does not harden stops it before any run} -body {
    list {*}[strike_run $strike_signoff {*zx_sedfr_1 is not a hardened cell of the bench*} zx_sedfr_1] \
        [file exists [dict get $strike_signoff SIGNOFF_DIR]]
} -result {1 1 0}

test strike-command-environment {the SIGNOFF variables are put back after a run} -setup {
    set strike_saved [array get ::env SIGNOFF_*]
    foreach strike_name [array names ::env SIGNOFF_*] { unset ::env($strike_name) }
    set ::env(SIGNOFF_CORNER) slow_1p08V_125C
} -body {
    strike_run $strike_signoff *
    list [array names ::env SIGNOFF_*] $::env(SIGNOFF_CORNER)
} -cleanup {
    foreach strike_name [array names ::env SIGNOFF_*] { unset ::env($strike_name) }
    array set ::env $strike_saved
} -result {SIGNOFF_CORNER slow_1p08V_125C}

cleanupTests
