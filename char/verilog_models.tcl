source [file join [file dirname [file normalize [info script]]] liberty_reader.tcl]

namespace eval verilog_models {

    # FUNCTIONS OF THE CELLS
    # Each entry gives the ports in order and the body of the model. An illegal
    # enable pair (EN equal to EN_B) gives X, because the transistors then fight
    # or pull the output to one rail. A floating row line (A = z) gives X on an
    # enabled amplifier through the AND itself.
    variable cells {
        zx_xpt_1 {
            summary "Crosspoint tri-state inverter."
            inputs {A EN EN_B}
            outputs {Z}
            body {
                "  assign Z = (EN & ~EN_B) ? ~A : (~EN & EN_B) ? 1'bz : 1'bx;"
            }
        }
        zx_tia_1 {
            summary "Sense amplifier with standby, Y = A & EN."
            inputs {A EN}
            outputs {Y}
            body {
                "  assign Y = A & EN;"
            }
        }
        zx_tap_1 {
            summary "Slice tap and end cell, no logic."
            inputs {}
            outputs {}
            body {}
        }
        zx_sedfr_dice_1 {
            summary "Hardened scan flip-flop with enable and two active-low resets."
            inputs {CLK D EN SE SI RESET_B1 RESET_B2}
            outputs {Q Q_N}
            body {
                "  reg state;"
                "  wire split = (RESET_B1 ^ RESET_B2) !== 1'b0;"
                "  wire clear = ~RESET_B1 & ~RESET_B2 & ~split;"
                ""
                "  // One reset driver alone may keep or flip the stored bit, so the state goes"
                "  // to X while RESET_B1 and RESET_B2 differ and stays X after they agree."
                "  // clear is gated by split so that the two wires give the same result in"
                "  // either update order when one pin moves."
                "  always @(posedge CLK or posedge split or posedge clear)"
                "    if (split)"
                "      state <= 1'bx;"
                "    else if (clear)"
                "      state <= 1'b0;"
                "    else"
                "      state <= SE ? SI : EN ? D : state;"
                ""
                "  assign Q = state;"
                "  assign Q_N = ~state;"
            }
        }
    }
}

proc verilog_models::format_delay {value} {
    if {![string is double -strict $value] || $value < 0} {
        error "verilog: delay '$value' is not a time"
    }
    return [format %.4f $value]
}

proc verilog_models::format_constraint {value} {
    if {![string is double -strict $value]} {
        error "verilog: constraint '$value' is not a number"
    }
    return [format %.4f $value]
}

# Specify lines of one output pin from its Liberty timing groups
proc verilog_models::specify_lines {pin_group output} {
    set lines {}
    set arcs {}
    set edge_lines {}
    foreach timing [liberty_reader::children $pin_group timing] {
        set related [liberty_reader::attribute $timing related_pin]
        set type [liberty_reader::attribute $timing timing_type combinational]
        switch -- $type {
            combinational - three_state_enable - three_state_disable {
                set rise [liberty_reader::middle_value [liberty_reader::only_child $timing cell_rise]]
                set fall [liberty_reader::middle_value [liberty_reader::only_child $timing cell_fall]]
                dict set arcs $related $type [list $rise $fall]
            }
            rising_edge {
                set rise [format_delay [liberty_reader::middle_value [liberty_reader::only_child $timing cell_rise]]]
                set fall [format_delay [liberty_reader::middle_value [liberty_reader::only_child $timing cell_fall]]]
                lappend edge_lines "    (posedge $related => ($output : 1'bx)) = ($rise, $fall);"
            }
            clear - preset {
                lappend edge_lines [reset_line $timing $type $related $output]
            }
            default {
                error "verilog: timing_type $type from $related to $output is not understood"
            }
        }
    }
    if {[dict size $arcs] == 0 && [llength $edge_lines] == 0} {
        error "verilog: pin $output has no timing in the Liberty"
    }

    dict for {related types} $arcs {
        if {[dict exists $types combinational]} {
            lassign [dict get $types combinational] rise fall
            lappend lines "    ($related => $output) = ([format_delay $rise], [format_delay $fall]);"
            continue
        }
        if {![dict exists $types three_state_enable] || ![dict exists $types three_state_disable]} {
            error "verilog: $related to $output needs both an enable and a disable arc"
        }

        # Order (01, 10, 0z, z1, 1z, z0); a disable arc's rise is 0 to z and its fall 1 to z
        lassign [dict get $types three_state_enable] enable_rise enable_fall
        lassign [dict get $types three_state_disable] disable_rise disable_fall
        set values {}
        foreach value [list $enable_rise $enable_fall $disable_rise $enable_rise $disable_fall $enable_fall] {
            lappend values [format_delay $value]
        }
        lappend lines "    ($related => $output) = ([join $values {, }]);"
    }
    return [concat $lines $edge_lines]
}

# Path from the active edge of a clear or preset pin
proc verilog_models::reset_line {timing type related output} {
    set edges {
        clear,positive_unate negedge
        clear,negative_unate posedge
        preset,positive_unate posedge
        preset,negative_unate negedge
    }
    set sense [liberty_reader::attribute $timing timing_sense none]
    if {![dict exists $edges $type,$sense]} {
        error "verilog: $type arc from $related to $output has timing_sense $sense"
    }
    lassign [dict get {clear {cell_fall cell_rise 1'b0} preset {cell_rise cell_fall 1'b1}} $type] table other level
    if {[llength [liberty_reader::children $timing $other]] > 0} {
        error "verilog: $type arc from $related to $output has a $other table"
    }

    # Rise and fall both take the one table, because the sign-off holds every
    # delay of a path to the tables of its pin pair.
    set delay [format_delay [liberty_reader::middle_value [liberty_reader::only_child $timing $table]]]
    return "    ([dict get $edges $type,$sense] $related => ($output : $level)) = ($delay, $delay);"
}

# Middle values of a constraint group, keyed by the edge of the constrained pin
proc verilog_models::constraint_values {timing input} {
    set values {}
    foreach {table edge} {rise_constraint posedge fall_constraint negedge} {
        if {[llength [liberty_reader::children $timing $table]] > 0} {
            dict set values $edge [liberty_reader::middle_value [liberty_reader::only_child $timing $table]]
        }
    }
    if {[dict size $values] == 0} {
        error "verilog: [liberty_reader::attribute $timing timing_type] on $input has no constraint table"
    }
    return $values
}

# Timing checks of one input pin from its Liberty constraint groups
proc verilog_models::check_lines {pin_group input} {
    set groups {}
    foreach timing [liberty_reader::children $pin_group timing] {
        set related [liberty_reader::attribute $timing related_pin]
        set type [liberty_reader::attribute $timing timing_type combinational]
        if {$type ni {setup_rising hold_rising recovery_rising removal_rising min_pulse_width}} {
            error "verilog: timing_type $type on input $input is not understood"
        }
        if {[dict exists $groups $related $type]} {
            error "verilog: two $type groups on $input from $related"
        }
        dict set groups $related $type $timing
    }

    set lines {}
    dict for {related types} $groups {
        foreach {first second} {setup_rising hold_rising hold_rising setup_rising recovery_rising removal_rising removal_rising recovery_rising} {
            if {[dict exists $types $first] && ![dict exists $types $second]} {
                error "verilog: $input has $first from $related but no $second"
            }
        }

        # Pulse widths
        if {[dict exists $types min_pulse_width]} {
            if {$related ne $input} {
                error "verilog: min_pulse_width on $input is related to $related"
            }
            dict for {edge width} [constraint_values [dict get $types min_pulse_width] $input] {
                lappend lines "    \$width($edge $input, [format_delay $width]);"
            }
        }

        # Setup and hold
        if {[dict exists $types setup_rising]} {
            set setup [tcl::mathfunc::max {*}[dict values [constraint_values [dict get $types setup_rising] $input]]]
            set hold [tcl::mathfunc::max {*}[dict values [constraint_values [dict get $types hold_rising] $input]]]
            lappend lines "    \$setuphold(posedge $related, $input, [format_constraint $setup], [format_constraint $hold]);"
        }

        # Recovery and removal
        if {[dict exists $types recovery_rising]} {
            set recovery [constraint_values [dict get $types recovery_rising] $input]
            set removal [constraint_values [dict get $types removal_rising] $input]
            if {[lsort [dict keys $recovery]] ne [lsort [dict keys $removal]]} {
                error "verilog: recovery_rising and removal_rising on $input constrain different edges"
            }
            dict for {edge value} $recovery {
                lappend lines "    \$recrem($edge $input, posedge $related, [format_constraint $value], [format_constraint [dict get $removal $edge]]);"
            }
        }
    }
    return $lines
}

proc verilog_models::liberty_cells {library_group} {
    set names {}
    foreach cell_group [liberty_reader::children $library_group cell] {
        lappend names [dict get $cell_group name]
    }
    return $names
}

proc verilog_models::model {library_group liberty_name cell {untimed 0}} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "verilog: no function is written for $cell"
    }
    set entry [dict get $cells $cell]
    set inputs [dict get $entry inputs]
    set outputs [dict get $entry outputs]

    # An untimed cell must be absent from the Liberty, or its timing would be dropped
    if {$untimed} {
        if {$cell in [liberty_cells $library_group]} {
            error "verilog: $cell is in $liberty_name and cannot be written untimed"
        }
    } else {
        set cell_group [liberty_reader::child $library_group cell $cell]
    }

    set lines [list "// [dict get $entry summary]" \
        "// Generated by char/verilog_models.tcl from $liberty_name; do not edit."]
    if {$untimed} {
        lappend lines "// No timing because $cell is not in $liberty_name yet."
    }
    lappend lines "`timescale 1ns/1ps" \
        "" \
        "module $cell ([join [concat $inputs $outputs] {, }]);"
    foreach port $inputs {
        lappend lines "  input $port;"
    }
    foreach port $outputs {
        lappend lines "  output $port;"
    }
    if {[llength [dict get $entry body]] > 0} {
        lappend lines ""
        lappend lines {*}[dict get $entry body]
    }

    set specify {}
    if {!$untimed} {
        # Every pin of the model must be a pin of the Liberty cell
        foreach port [concat $inputs $outputs] {
            liberty_reader::child $cell_group pin $port
        }
        foreach port $outputs {
            lappend specify {*}[specify_lines [liberty_reader::child $cell_group pin $port] $port]
        }
        set checks {}
        foreach port $inputs {
            lappend checks {*}[check_lines [liberty_reader::child $cell_group pin $port] $port]
        }
        if {[llength $checks] > 0} {
            lappend specify "" {*}$checks
        }
    }
    if {[llength $specify] > 0} {
        lappend lines "" "  specify" {*}$specify "  endspecify"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

proc verilog_models::main {argv} {
    set liberty ""
    set out ""
    set cell_names {}
    set untimed {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        switch -- $option {
            -lib {set argv [lassign $argv liberty]}
            -out {set argv [lassign $argv out]}
            -untimed {
                set argv [lassign $argv cell]
                lappend untimed $cell
            }
            default {lappend cell_names $option}
        }
    }
    if {$liberty eq "" || $out eq "" || [llength $cell_names] == 0} {
        error "usage: tclsh char/verilog_models.tcl -lib LIBERTY -out FOLDER ?-untimed CELL ...? CELL ..."
    }
    foreach cell $untimed {
        if {$cell ni $cell_names} {
            error "verilog: -untimed $cell is not among the cells to write"
        }
    }

    set channel [open $liberty]
    set library [liberty_reader::parse [read $channel]]
    close $channel

    # Every model is built before the first file is written
    set texts {}
    foreach cell $cell_names {
        dict set texts $cell [model $library [file tail $liberty] $cell [expr {$cell in $untimed}]]
    }

    file mkdir $out
    dict for {cell text} $texts {
        set channel [open [file join $out $cell.v] w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog_models::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
