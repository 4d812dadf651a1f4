package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches threshold.tcl]
source $script

set cases [file join $root tests cases]

proc case {name} { return [file join $::cases amp_dc_$name.txt] }

proc offset {name vdd} {
    lassign [threshold::read_sweep [case $name]] inputs outputs
    return [format %.3f [threshold::offset_mV [threshold::threshold $inputs $outputs] $vdd]]
}

# Runs the script as signoff does, with only the given SIGNOFF variables set
proc run_script {environment args} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $environment
    set code [catch {exec tclsh $::script {*}$args} output]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    return [list $code $output]
}

# LIMITS
# Straight transfer curves around the crossing, so interpolation is exact
test threshold-past-high {a crossing 30.5 mV above VDD/2 at 1.2 V} { offset past_high 1.2 } 30.500
test threshold-inside-high {a crossing 29.5 mV above VDD/2 at 1.2 V} { offset inside_high 1.2 } 29.500
test threshold-past-low {a crossing 30.5 mV below VDD/2 at 1.08 V} { offset past_low 1.08 } -30.500
test threshold-inside-low {a crossing 29.5 mV below VDD/2 at 1.08 V} { offset inside_low 1.08 } -29.500

# CROSSING SHAPES
test threshold-on-sample {a crossing that falls on a sample} { offset on_sample 1.2 } 0.000

test threshold-descending {a sweep from VDD down to 0 gives the same threshold} {
    list [offset descending 1.2] [offset past_high 1.2]
} {30.500 30.500}

test threshold-rising-slow {an output rising slower than the input is still an inverting stage} {
    offset rising_slow 1.2
} -12.500

test threshold-rising-gain {an output rising faster than the input is refused} -body {
    offset rising_gain 1.2
} -returnCodes error -match glob -result {output minus input rises through zero at 0.6125 V*}

test threshold-twice {two crossings are refused} -body {
    offset twice 1.2
} -returnCodes error -match glob -result {the output crosses the input 2 times (at 0.6, 0.9*}

test threshold-none {a sweep that never crosses is refused} -body {
    offset none 1.2
} -returnCodes error -result {the output never crosses the input}

test threshold-flat {an output equal to the input over several samples is refused} -body {
    threshold::threshold {0.0 0.1 0.2 0.3 0.4} {0.3 0.1 0.2 0.3 0.1}
} -returnCodes error -match glob -result {the output equals the input from 0.1 to 0.3 V*}

test threshold-unsorted {an input that turns back is refused} -body {
    offset unsorted 1.2
} -returnCodes error -match glob -result {the input is not swept in one direction at 0.15 V}

test threshold-lengths {inputs and outputs of different lengths are refused} -body {
    threshold::crossings {0.0 0.1 0.2} {0.2 0.0}
} -returnCodes error -result {inputs and outputs differ in length}

# FILES
test threshold-missing {a missing file fails} -body {
    threshold::read_sweep [case absent]
} -returnCodes error -match glob -result {no sweep file *amp_dc_absent.txt}

test threshold-empty {an empty file fails} -body {
    threshold::read_sweep [case empty]
} -returnCodes error -match glob -result {*amp_dc_empty.txt holds no sweep}

test threshold-garbled {a field that is not a number fails} -body {
    threshold::read_sweep [case garbled]
} -returnCodes error -match glob -result {*amp_dc_garbled.txt:8: '1.0000000000e+00x' is not a number}

test threshold-nan {a nan fails} -body {
    threshold::read_sweep [case nan]
} -returnCodes error -match glob -result {*amp_dc_nan.txt:13: 'nan' is not a number}

test threshold-columns {a row with two columns fails} -body {
    threshold::read_sweep [case columns]
} -returnCodes error -match glob -result {*amp_dc_columns.txt:16: expected 3 columns}

# COMMAND LINE
test threshold-main {the figures as signoff reads them} -body {
    threshold::main [list -file [case past_high] -vdd 1.2]
} -output "threshold_V = 0.630500\nthreshold_offset_mV = 30.500\n"

test threshold-script-run-folder {the script reads the run folder and supply that signoff gives} -setup {
    set folder [makeDirectory amp_dc_run]
    file copy [case inside_low] [file join $folder transfer.txt]
} -body {
    run_script [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.08]
} -cleanup {
    removeDirectory amp_dc_run
} -result [list 0 "threshold_V = 0.510500\nthreshold_offset_mV = -29.500"]

test threshold-script-no-vdd {no supply fails with a message and a non-zero exit} {
    run_script {} -file [case past_high]
} {1 {threshold: no supply: set SIGNOFF_VDD or give -vdd}}

test threshold-script-no-file {no run folder and no -file fails} {
    run_script {SIGNOFF_VDD 1.2}
} {1 {threshold: no sweep file: set SIGNOFF_DIR or give -file}}

test threshold-script-missing {a missing file fails with a non-zero exit} -body {
    run_script {} -file [case absent] -vdd 1.2
} -match glob -result {1 {threshold: no sweep file *amp_dc_absent.txt}}

test threshold-script-bad-vdd {a supply that is not a positive number fails} {
    lmap vdd {nan -1.2 1.2V} { lindex [run_script {} -file [case past_high] -vdd $vdd] 0 }
} {1 1 1}

test threshold-script-option {an unknown option fails} {
    run_script {} -file [case past_high] -supply 1.2
} {1 {threshold: unknown option '-supply' (known: -file, -vdd)}}

cleanupTests
