package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sim/corner.tcl sim/deck.tcl sim/pool.tcl} { source [file join $root $file] }

set cases [file join $root tests cases]
proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

testConstraint pdk [info exists ::env(PDK_ROOT)]

# CORNERS
test runner-corner-read {the limits file gives both corners} {
    set limits [file join $root spec zexbar.limits.toml]
    set typical [corner::lookup $limits typ_1p20V_25C]
    set slow [corner::lookup $limits slow_1p08V_125C]
    list [dict get $typical process] [dict get $typical vdd] [dict get $typical temp] \
        [dict get $slow process] [dict get $slow vdd] [dict get $slow temp] [dict get $slow kit]
} {tt 1.2 25 ss 1.08 125 ihp-sg13g2}

test runner-corner-unknown {a corner that the limits file lacks} -body {
    corner::lookup [file join $root spec zexbar.limits.toml] fast_1p32V_m40C
} -returnCodes error -match glob -result {corner fast_1p32V_m40C is not in *}

test runner-corner-garbled {a garbled limits file} -body {
    corner::lookup [file join $cases char_limits_garbled.toml] typ_1p20V_25C
} -returnCodes error -match glob -result {*char_limits_garbled.toml:8: unreadable line 'temp 25'}

test runner-corner-vdd {a supply that is not a number} -body {
    corner::lookup [file join $cases char_limits_novdd.toml] typ_1p20V_25C
} -returnCodes error -match glob -result {*vdd that is not a number}

test runner-corner-missing {no limits file} -body {
    corner::lookup [file join $cases no_such.toml] typ_1p20V_25C
} -returnCodes error -match glob -result {cannot read *}

test runner-kit-unknown {a kit with no model set} -body {
    deck::header [corner::lookup [file join $cases char_limits_nokit.toml] typ_1p20V_25C] probe
} -returnCodes error -result {no model set is known for kit 'nokit'}

test runner-header {the header names the process's model sections} -constraints pdk -body {
    set header [deck::header [corner::lookup [file join $root spec zexbar.limits.toml] slow_1p08V_125C] probe]
    list [regexp {cornerMOSlv.lib mos_ss} $header] [regexp {\.temp 125} $header] [regexp {vdd=1.08} $header]
} -result {1 1 1}

# LOG PARSER
test runner-parse-good {a recorded leakage run} {
    set values [results::parse [case_text char_leakage_good.log]]
    results::require $values {leakage0 leakage3}
} {2.596089e-11 9.460844e-11}

test runner-parse-failed {a failed measurement stops the run} -body {
    results::parse [case_text char_leakage_failed.log] failed.log
} -returnCodes error -result {failed.log:14: ngspice says 'Error: no such vector leakage2'}

test runner-parse-missing {a missing value stops the run} -body {
    results::require [results::parse [case_text char_leakage_missing.log]] \
        {leakage0 leakage1 leakage2 leakage3} missing.log
} -returnCodes error -result {missing.log: no value for leakage3}

test runner-parse-garbled {a value with trailing text is not read} -body {
    results::parse [case_text char_leakage_garbled.log] garbled.log
} -returnCodes error -result {garbled.log:13: unparsed line 'leakage1 = 5.949421e-11 V'}

test runner-parse-nan {a value that is not a number} -body {
    results::parse "delay = nan" nan.log
} -returnCodes error -result {nan.log:1: ngspice says 'delay = nan'}

test runner-parse-twice {a name given twice} -body {
    results::parse "delay = 1\ndelay = 2" twice.log
} -returnCodes error -result {twice.log:2: delay is given twice}

test runner-columns-garbled {a waveform row with a missing column} -body {
    results::read_columns [makeFile " 0 1 2\n 1 1" short.txt] 3
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*short.txt:2: expected 3 columns}

# WORKER POOL
# A stand-in ngspice on PATH whose deck title picks its behaviour
proc fake_run {titles {workers 2}} {
    set saved $::env(PATH)
    set ::env(PATH) "[file join $::cases fake_ngspice]:$saved"
    set folder [file join [temporaryDirectory] pool]
    file delete -force $folder
    set jobs [lmap title $titles {dict create name $title deck "* $title" expect value}]
    set ::pool::max_lines 100
    try {
        return [pool::run $folder $jobs $workers ""]
    } finally {
        set ::env(PATH) $saved
        set ::pool::max_lines 20000
        file delete -force $folder
    }
}

test runner-pool-good {two workers, three jobs, each in a worker's folder} {
    set results [fake_run {good good_2 good_3}]
    list [lsort [dict keys $results]] [dict get $results good_2 values] \
        [llength [lsort -unique [lmap name [dict keys $results] {dict get $results $name folder}]]]
} {{good good_2 good_3} {value 1.5e-12} 2}

test runner-pool-status {a non-zero exit stops the run} -body {
    fake_run {good status}
} -returnCodes error -match glob -result {job status failed: ngspice ended with status 3*}

test runner-pool-flood {a run past the line limit is stopped} -body {
    fake_run {flood}
} -returnCodes error -match glob -result {job flood failed: printed more than 100 lines*}

test runner-pool-garbled {an unparsed line stops the run} -body {
    fake_run {garbled}
} -returnCodes error -match glob -result {job garbled failed: *unparsed line 'stray text'*}

test runner-pool-notes {ngspice notes on the error stream are known chatter} {
    dict get [fake_run {notes}] notes values
} {value 1.5e-12}

test runner-pool-stderr {an error on the error stream stops the run} -body {
    fake_run {good stderr}
} -returnCodes error -match glob -result {job stderr failed: *stderr.err:1: ngspice says 'Error: no such vector value2'*}

test runner-pool-leak {a value on the error stream stops the run} -body {
    fake_run {leak}
} -returnCodes error -match glob -result {job leak failed: *leak.err: values on the error stream*}

# A job with a command and files of its own
proc command_run {command} {
    set folder [file join [temporaryDirectory] pool_command]
    file delete -force $folder
    set job [dict create name probe deck "* probe" files {answer.txt "value = 2.5e-12"} \
        command $command expect value]
    try {
        return [pool::run $folder [list $job] 1 ""]
    } finally {
        file delete -force $folder
    }
}

test runner-pool-command {a command in place of ngspice reads a file written beside the deck} {
    dict get [command_run {cat answer.txt}] probe values
} {value 2.5e-12}

test runner-pool-command-fails {a command that exits non-zero stops the run} -body {
    command_run {sh -c {cat answer.txt; exit 1}}
} -returnCodes error -match glob -result {job probe failed: sh ended with status 1*}

test runner-pool-names {a job name given twice} -body {
    fake_run {good good}
} -returnCodes error -result {job good is given twice}

cleanupTests
