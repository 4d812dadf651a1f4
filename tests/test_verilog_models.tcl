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

proc simulate {folder sources {compiler iverilog} {flags -g2005}} {
    set program [file join $folder sim.vvp]
    run_tool $compiler {*}$flags -o $program {*}$sources
    return [run_tool vvp -n $program]
}

set case_text [read_case liberty_xpt.lib]
set case_path [file join $root tests cases liberty_xpt.lib]
set case_library [liberty_reader::parse $case_text]
set seq_text [read_case verilog_seq_sedfr.lib]
set seq_library [liberty_reader::parse $seq_text]

proc seq_model {{text ""}} {
    if {$text eq ""} {
        return [verilog_models::model $::seq_library seq.lib zx_sedfr_dice_1]
    }
    return [verilog_models::model [liberty_reader::parse $text] seq.lib zx_sedfr_dice_1]
}

proc specify_line {text pattern} {
    regexp -inline -line "^ *$pattern.*;\$" $text
}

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

# FLIP-FLOP TIMING
test models-22 {clock paths take the middle of cell_rise and cell_fall} {
    set text [seq_model]
    concat [specify_line $text {\(posedge CLK => \(Q :}] [specify_line $text {\(posedge CLK => \(Q_N :}]
} {{    (posedge CLK => (Q : 1'bx)) = (0.3460, 0.5163);} {    (posedge CLK => (Q_N : 1'bx)) = (0.6225, 0.4325);}}

test models-23 {clear and preset paths use their one table for both delays} {
    set text [seq_model]
    concat [specify_line $text {\(negedge RESET_B1 => \(Q :}] [specify_line $text {\(negedge RESET_B2 => \(Q_N :}]
} {{    (negedge RESET_B1 => (Q : 1'b0)) = (0.2968, 0.2968);} {    (negedge RESET_B2 => (Q_N : 1'b1)) = (0.3868, 0.3868);}}

test models-24 {setup takes the fall constraint when it is the greater} {
    specify_line [seq_model] {\$setuphold\(posedge CLK, D,}
} {{    $setuphold(posedge CLK, D, 0.6186, -0.3617);}}

test models-25 {setup takes the rise constraint when it is the greater} {
    specify_line [seq_model] {\$setuphold\(posedge CLK, EN,}
} {{    $setuphold(posedge CLK, EN, 0.6684, -0.4105);}}

test models-26 {a negative hold keeps its sign} {
    set text [string map {{"-0.365625"} {"-0.0123"} {"-0.531641"} {"-0.0456"}} $seq_text]
    regexp {\$setuphold\(posedge CLK, SI, [^,]*, ([^)]*)\);} [seq_model $text] -> hold
    list $hold [expr {$hold < 0}]
} {-0.0123 1}

test models-27 {recovery, removal and pulse widths} {
    lsearch -all -inline -regexp [split [seq_model] \n] {\$(recrem|width)\(}
} {{    $width(posedge CLK, 0.4357);} {    $width(negedge CLK, 0.4628);} {    $recrem(posedge RESET_B1, posedge CLK, 0.1166, -0.0570);} {    $width(negedge RESET_B1, 0.2607);} {    $recrem(posedge RESET_B2, posedge CLK, 0.1166, -0.0570);} {    $width(negedge RESET_B2, 0.2607);}}

test models-28 {a setup with no hold} -body {
    set hold {timing \(\) \{\s*related_pin : "CLK" ;\s*timing_type : hold_rising ;[^\}]*\}[^\}]*\}\s*\}}
    seq_model [regsub $hold $seq_text ""]
} -returnCodes error -result {verilog: D has setup_rising from CLK but no hold_rising}

test models-29 {a constraint table with no values} -body {
    seq_model [string map {{values ("0.475") ;} {}} $seq_text]
} -returnCodes error -result {liberty: no values in rise_constraint scalar}

test models-30 {a constraint group with no table} -body {
    seq_model [string map {{fall_constraint (scalar) { values ("0.260732") ; }} {}} $seq_text]
} -returnCodes error -result {verilog: min_pulse_width on RESET_B1 has no constraint table}

test models-31 {an unknown timing type on an input} -body {
    seq_model [string map {recovery_rising recovery_falling} $seq_text]
} -returnCodes error -result {verilog: timing_type recovery_falling on input RESET_B1 is not understood}

test models-32 {an unknown timing type on an output} -body {
    seq_model [string map {rising_edge falling_edge} $seq_text]
} -returnCodes error -result {verilog: timing_type falling_edge from CLK to Q is not understood}

test models-33 {a clear arc with no unate sense} -body {
    seq_model [string map {positive_unate non_unate} $seq_text]
} -returnCodes error -result {verilog: clear arc from RESET_B1 to Q has timing_sense non_unate}

test models-34 {a garbled flip-flop Liberty writes nothing} -setup {
    set folder [scratch_folder]
} -body {
    set liberty [file join $folder cut.lib]
    write_text $liberty [string map {{timing_type : rising_edge} {timing_type rising_edge}} $seq_text]
    set out [file join $folder out]
    list [catch {verilog_models::main [list -lib $liberty -out $out zx_sedfr_dice_1]} message] $message [file exists $out]
} -cleanup {
    file delete -force $folder
} -result {1 {liberty: expected ':' or '(' after timing_type} 0}

test models-35 {a missing Liberty} -setup {
    set folder [scratch_folder]
} -body {
    verilog_models::main [list -lib [file join $folder none.lib] -out $folder zx_sedfr_dice_1]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {couldn't open *none.lib*}

test models-36 {Icarus applies the flip-flop paths and parses its timing checks} -setup {
    set folder [scratch_folder]
} -body {
    set model [file join $folder zx_sedfr_dice_1.v]
    write_text $model [seq_model]
    set output [simulate $folder [list $model [file join $root tests cases verilog_seq_tb.v]] iverilog {-g2012 -gspecify}]
    lsearch -all -inline -regexp [split $output \n] {^(mismatch|finished)}
} -cleanup {
    file delete -force $folder
} -result {{finished, 0 mismatches}}

cleanupTests
