package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char verilog_models.tcl]

proc read_case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc scratch_folder {} {
    set folder [file join /tmp zexbar_models_[pid]_[clock clicks]]
    file mkdir $folder
    return $folder
}

# A tool counts as failed on a non-zero exit status, not on text in stderr
proc run_tool {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[lindex $args 0] failed: $output"
    }
    return $output
}

proc simulate {folder sources {compiler iverilog}} {
    set program [file join $folder sim.vvp]
    run_tool $compiler -g2005 -o $program {*}$sources
    return [run_tool vvp -n $program]
}

set case_text [read_case liberty_xpt.lib]
set case_path [file join $root tests cases liberty_xpt.lib]
set case_library [liberty_reader::parse $case_text]

# MODEL TEXT
test models-1 {a combinational arc keeps rise before fall} {
    set text [verilog_models::model $case_library case.lib zx_xpt_1]
    regexp -inline {\(A => Z\) = [^;]*;} $text
} {{(A => Z) = (0.0500, 0.1500);}}

test models-2 {enable and disable arcs fill the six transitions in order} {
    set text [verilog_models::model $case_library case.lib zx_xpt_1]
    regexp -inline {\(EN => Z\) = [^;]*;} $text
} {{(EN => Z) = (0.0210, 0.0220, 0.0310, 0.0210, 0.0320, 0.0220);}}

test models-3 {an illegal enable pair gives X} {
    string match "*: 1'bx;*" [verilog_models::model $case_library case.lib zx_xpt_1]
} 1

test models-4 {the middle of an odd table} {
    liberty_reader::middle_value [dict create type cell_rise name t attributes {values {"1, 2, 3" "4, 5, 6" "7, 8, 9"}} groups {}]
} 5

test models-5 {the middle of a 5 x 5 table with unequal rows} {
    set rows {"9, 8, 7, 6, 5" "4, 3, 2, 1, 0" "10, 11, 12, 13, 14" "0, 0, 0, 0, 0" "1, 1, 1, 1, 1"}
    liberty_reader::middle_value [dict create type cell_rise name t attributes [list values $rows] groups {}]
} 12

# FAULTS IN THE INPUT
test models-6 {a cell with no written function} -body {
    verilog_models::model $case_library case.lib zx_nokit_1
} -returnCodes error -result {verilog: no function is written for zx_nokit_1}

test models-7 {a cell missing from the Liberty} -body {
    verilog_models::model $case_library case.lib zx_tap_1
} -returnCodes error -result {liberty: no cell zx_tap_1 in library zexbar_case}

test models-8 {an enable arc without its disable arc} -body {
    set text [string map {three_state_disable three_state_enable} $case_text]
    verilog_models::model [liberty_reader::parse $text] case.lib zx_xpt_1
} -returnCodes error -result {verilog: EN to Z needs both an enable and a disable arc}

test models-9 {a missing semicolon} -body {
    liberty_reader::parse [string map {{area : 8.1648 ;} {area : 8.1648}} $case_text]
} -returnCodes error -result {liberty: expected ';', found 'pin'}

test models-10 {a file cut short} -body {
    liberty_reader::parse [string range $case_text 0 400]
} -returnCodes error -match glob -result {liberty: *}

test models-11 {a table entry that is not a number} -body {
    set text [string map {{"0.04, 0.05, 0.06"} {"0.04, nan?, 0.06"}} $case_text]
    verilog_models::model [liberty_reader::parse $text] case.lib zx_xpt_1
} -returnCodes error -result {liberty: 'nan?' in cell_rise is not a number}

test models-12 {a negative delay} -body {
    set text [string map {{"0.04, 0.05, 0.06"} {"0.04, -0.05, 0.06"}} $case_text]
    verilog_models::model [liberty_reader::parse $text] case.lib zx_xpt_1
} -returnCodes error -result {verilog: delay '-0.05' is not a time}

test models-13 {an output pin with no timing} -body {
    set text [regsub {timing \(\) \{.*\n    \}\n  \}\n\}} $case_text "\}\n  \}\n\}"]
    verilog_models::model [liberty_reader::parse $text] case.lib zx_xpt_1
} -returnCodes error -result {verilog: pin Z has no timing in the Liberty}

# THE MODEL COMPILES
test models-14 {Icarus reads the model with its specify block} -body {
    set folder [makeDirectory models_out]
    set path [file join $folder zx_xpt_1.v]
    set channel [open $path w]
    puts -nonewline $channel [verilog_models::model $case_library case.lib zx_xpt_1]
    close $channel
    exec iverilog -gspecify -o [file join $folder a.out] $path
    file exists [file join $folder a.out]
} -cleanup {
    removeDirectory models_out
} -result 1

# UNTIMED CELLS
test models-15 {an untimed cell has no specify block and names the Liberty} -setup {
    set folder [scratch_folder]
} -body {
    verilog_models::main [list -lib $case_path -out $folder zx_xpt_1 zx_sedfr_dice_1 -untimed zx_sedfr_dice_1]
    set timed [read_text [file join $folder zx_xpt_1.v]]
    set untimed [read_text [file join $folder zx_sedfr_dice_1.v]]
    list [string match *specify* $timed] [string match *specify* $untimed] [lindex [split $untimed \n] 2]
} -cleanup {
    file delete -force $folder
} -result {1 0 {// No timing because zx_sedfr_dice_1 is not in liberty_xpt.lib yet.}}

test models-16 {-untimed for a cell that the Liberty holds} -setup {
    set folder [scratch_folder]
} -body {
    verilog_models::main [list -lib $case_path -out $folder zx_xpt_1 -untimed zx_xpt_1]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {verilog: zx_xpt_1 is in liberty_xpt.lib and cannot be written untimed}

test models-17 {-untimed for a cell that is not written} -setup {
    set folder [scratch_folder]
} -body {
    verilog_models::main [list -lib $case_path -out $folder zx_xpt_1 -untimed zx_sedfr_dice_1]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {verilog: -untimed zx_sedfr_dice_1 is not among the cells to write}

test models-18 {a timed cell missing from the Liberty is still refused} -setup {
    set folder [scratch_folder]
} -body {
    verilog_models::main [list -lib $case_path -out $folder zx_xpt_1 zx_sedfr_dice_1]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {liberty: no cell zx_sedfr_dice_1 in library zexbar_case}

# FLIP-FLOP MODEL IN SIMULATION
test models-19 {the flip-flop model passes its testbench} -setup {
    set folder [scratch_folder]
} -body {
    set model [file join $folder zx_sedfr_dice_1.v]
    write_text $model [verilog_models::model $case_library case.lib zx_sedfr_dice_1 1]
    set output [simulate $folder [list $model [file join $root tests cases sedfr_model_tb.v]]]
    lsearch -all -inline -regexp [split $output \n] {^(mismatch|finished)}
} -cleanup {
    file delete -force $folder
} -result {{finished, 0 mismatches}}

test models-20 {a missing compiler fails the run} -setup {
    set folder [scratch_folder]
} -body {
    set model [file join $folder zx_sedfr_dice_1.v]
    write_text $model [verilog_models::model $case_library case.lib zx_sedfr_dice_1 1]
    simulate $folder [list $model [file join $root tests cases sedfr_model_tb.v]] zexbar_no_iverilog
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {zexbar_no_iverilog failed: *}

test models-21 {a compile error fails the run} -setup {
    set folder [scratch_folder]
} -body {
    set broken [file join $folder broken.v]
    write_text $broken "module broken (;\nendmodule\n"
    simulate $folder [list $broken]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {iverilog failed: *}

cleanupTests
