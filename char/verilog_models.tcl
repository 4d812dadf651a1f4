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

# Specify lines of one output pin from its Liberty timing groups
proc verilog_models::specify_lines {pin_group output} {
    set lines {}
    set arcs {}
    foreach timing [liberty_reader::children $pin_group timing] {
        set related [liberty_reader::attribute $timing related_pin]
        set type [liberty_reader::attribute $timing timing_type combinational]
        set rise [liberty_reader::middle_value [liberty_reader::only_child $timing cell_rise]]
        set fall [liberty_reader::middle_value [liberty_reader::only_child $timing cell_fall]]
        dict set arcs $related $type [list $rise $fall]
    }
    if {[dict size $arcs] == 0} {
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
