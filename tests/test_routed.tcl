package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root routed run.tcl]

proc routed_case {name} { file join $::root tests cases $name }

proc routed_read {name} {
    set channel [open [routed_case $name]]
    set text [read $channel]
    close $channel
    return $text
}

# A shapes file around the lines given, in a 10 um die
proc routed_shapes {lines {last "violations 0"}} {
    routed_check::read_shapes [join [concat {"units 1000" "die 0 0 10000 10000" "pitch 480 420"} \
        $lines [list $last end]] \n]
}

proc routed_files {shapes drc {log routed_clean_log.txt}} {
    dict create log [routed_case $log] shapes $shapes drc $drc
}

# The clean run's shapes with every line that matches a pattern dropped
proc routed_without {pattern} {
    set kept {}
    foreach line [split [routed_read routed_clean_shapes.txt] \n] {
        if {![regexp $pattern $line]} { lappend kept $line }
    }
    return [join $kept \n]
}

# OPTIONS
test routed-options-default {every row cell unless told otherwise} {
    dict get [routed_run::options {-run build/routed/rows}] cells
} {zx_xpt_1 zx_tia_1 zx_sedfr_dice_1}

test routed-options-cell {a cell that is no row cell fails} -body {
    routed_run::options {-run x -cells {zx_xpt_1 nokit_cell}}
} -returnCodes error -result {nokit_cell is not a row cell (zx_xpt_1, zx_tia_1, zx_sedfr_dice_1)}

test routed-options-iterations {no detailed routing iteration fails} -body {
    routed_run::options {-run x -iterations 0}
} -returnCodes error -result {-iterations takes a count of 1 or more}

test routed-options-folder {a run without its folder fails} -body {
    routed_run::options {-cells zx_xpt_1}
} -returnCodes error -match glob -result {usage: *}

# LEF
test routed-lef-cell {a cell's size, pins and Metal1 rectangles} {
    set macro [dict get [routed_lef::macros [routed_read routed_cell.lef] zx_cell] zx_cell]
    list [dict get $macro width] [routed_lef::signal_pins $macro] \
        [dict get $macro pins A rects] [dict get $macro pins Z direction]
} {1.920 {A Z} {{0.400 1.500 0.700 1.800} {1.300 1.500 1.600 1.800}} OUTPUT}

test routed-lef-absent {a macro not in the file fails} -body {
    routed_lef::macros [routed_read routed_cell.lef] {zx_cell zx_other}
} -returnCodes error -result {no MACRO zx_other}

test routed-lef-unknown {an unknown statement inside a macro fails} -body {
    routed_lef::macros [string map {"SITE CoreSite ;" "DENSITY 1 ;"} [routed_read routed_cell.lef]] zx_cell
} -returnCodes error -result {line 6: unknown statement in zx_cell: DENSITY 1 ;}

test routed-lef-polygon {a pin drawn as a polygon fails} -body {
    routed_lef::macros [string map {"RECT 0.900 0.600 1.060 3.200 ;" "POLYGON 0.9 0.6 1.0 0.6 1.0 3.2 ;"} \
        [routed_read routed_cell.lef]] zx_cell
} -returnCodes error -result {line 21: PIN Z of zx_cell has a POLYGON}

test routed-lef-cut {a file that ends inside a macro fails} -body {
    set text [routed_read routed_cell.lef]
    routed_lef::macros [string range $text 0 [string first "END zx_cell" $text]-1] zx_cell
} -returnCodes error -result {the file ends inside MACRO zx_cell}

# PLAN
test routed-plan-cover-edges {a rectangle exactly as wide as the pad is covered, 0.01 um more is not} {
    list [routed_plan::covers 0 {0.18 1.5 2.02 1.8} VDD] [routed_plan::covers 0 {0.17 1.5 2.02 1.8} VDD] \
        [routed_plan::covers 0 {0.18 1.5 2.03 1.8} VDD] [routed_plan::covers 3.84 {0.18 1.5 2.02 1.8} VSS] \
        [routed_plan::covers 3.84 {0.18 1.5 2.02 1.8} VDD]
} {1 0 0 1 0}

test routed-plan-offsets {the picked offsets meet every need of the cell} {
    set macro [dict get [routed_lef::macros [routed_read routed_cell.lef] zx_cell] zx_cell]
    set met {}
    foreach pick [routed_plan::offsets $macro] {
        lappend met {*}[routed_plan::cover_at $macro [expr {[lindex $pick 0] * $routed_plan::site}]]
    }
    expr {[lsort -unique $met] eq [lsort -unique [routed_plan::needs $macro]]}
} 1

test routed-plan-offsets-wide {a pin wider than the pad fails} -body {
    set text [string map {"RECT 0.900 0.600 1.060 3.200 ;" "RECT 0.000 0.600 1.900 3.200 ;"} \
        [routed_read routed_cell.lef]]
    routed_plan::offsets [dict get [routed_lef::macros $text zx_cell] zx_cell]
} -returnCodes error -result {no offset puts Z under a stripe}

test routed-plan-pack {cells are laid at or right of their wish} {
    routed_plan::pack {{a 10 4} {b 12 4} {c 0 3}} 3 20
} {{c 3 3} {a 10 4} {b 14 4}}

test routed-plan-pack-end {cells past the row end are pushed back} {
    routed_plan::pack {{a 10 4} {b 12 4} {c 0 3}} 3 16
} {{c 3 3} {a 8 4} {b 12 4}}

test routed-plan-pack-full {cells wider than the row fail} -body {
    routed_plan::pack {{a 3 8} {b 3 8}} 3 18
} -returnCodes error -result {the row is too short for its kit cells}

test routed-plan-pair {EN_B is driven by an inverter on the EN net} {
    set macro [dict create pins [dict create A {direction INPUT use SIGNAL rects {}} \
        EN {direction INPUT use SIGNAL rects {}} EN_B {direction INPUT use SIGNAL rects {}} \
        Z {direction OUTPUT use SIGNAL rects {}}]]
    lmap partner [routed_plan::partners zx_xpt_1 $macro c0] { lrange $partner 2 3 }
} {{sg13g2_buf_1 {X n_c0_A}} {sg13g2_inv_1 {Y n_c0_EN}} {sg13g2_inv_1 {A n_c0_EN Y n_c0_EN_B}} {sg13g2_buf_1 {A n_c0_Z}}}

test routed-plan-inout {a signal pin of direction INOUT fails} -body {
    routed_plan::partners zx_cell [dict create pins [dict create A {direction INOUT use SIGNAL rects {}}]] c0
} -returnCodes error -result {zx_cell pin A has direction "INOUT"}

test routed-plan-block {rows hold no overlap, copies take both orientations, and every pin has a net} {
    set macros [routed_lef::macros [routed_read routed_cell.lef] zx_cell]
    dict set macros zx_tap_1 [dict create width 1.44 pins {}]
    dict set macros sg13g2_buf_1 [dict create width 1.92 pins [dict create \
        A {direction INPUT use SIGNAL rects {{0.285 1.93 0.68 2.26}}} \
        X {direction OUTPUT use SIGNAL rects {{1.3 2.02 1.6 3.18}}}]]
    set block [routed_plan::build $macros zx_cell]
    set overlaps 0
    set spans {}
    foreach place [dict get $block places] {
        lassign $place name master x row
        set width [routed_plan::sites [dict get $macros $master width]]
        if {$x < 0 || $x + $width > [routed_plan::sites [expr {[lindex [dict get $block core] 2] - [lindex [dict get $block core] 0]}]]} {
            incr overlaps
        }
        if {[dict exists $spans $row]} {
            foreach span [dict get $spans $row] {
                if {$x < [lindex $span 1] && [lindex $span 0] < $x + $width} { incr overlaps }
            }
        }
        dict lappend spans $row [list $x [expr {$x + $width}]]
    }
    set orients {}
    foreach place [routed_plan::placement $block] {
        if {[string match zx_cell_c* [lindex $place 0]]} { lappend orients [lindex $place 3] }
    }
    set netlist [routed_plan::verilog $block $macros]
    set uses {}
    foreach net [regexp -all -inline {n_zx_cell_c\d+_[AZ]} $netlist] { dict incr uses $net }
    list $overlaps [lsort -unique $orients] [lsort -unique [dict values $uses]] \
        [expr {[dict size $uses] == 2 * [llength [dict get $block copies]]}]
} {0 {MX R0} 3 1}

# VIOLATION REPORT
test routed-drc-clean {an empty report holds no violation} {
    routed_check::read_violations ""
} {}

test routed-drc-one {one violation with its type, sources, layer and box} {
    set violation [lindex [routed_check::read_violations [routed_read routed_one_violation.rpt]] 0]
    list [dict get $violation type] [dict get $violation sources] [dict get $violation layer] [dict get $violation box]
} {Short {net:n_zx_xpt_1_c0_A inst:zx_xpt_1_c0} Metal2 {12.3800 5.3600 12.5800 5.5600}}

test routed-drc-garbled {a damaged box line fails} -body {
    routed_check::read_violations [routed_read routed_garbled.rpt]
} -returnCodes error -match glob -result {report line 3: *is not a box line}

test routed-drc-cut {a violation without its box line fails} -body {
    routed_check::read_violations "violation type: Short\n\tsrcs: net:a\n"
} -returnCodes error -result {report line 3: "" is not a box line}

test routed-drc-stray {a line that is no violation fails} -body {
    routed_check::read_violations "Number of violations = 0\n"
} -returnCodes error -result {report line 1: "Number of violations = 0" is not a violation type}

# SHAPES FILE
test routed-shapes-unended {a shapes file without its end line fails} -body {
    routed_check::read_shapes "units 1000\ndie 0 0 10 10\npitch 480 420\nviolations 0\n"
} -returnCodes error -result {the shapes file stops before its end line}

test routed-shapes-after-end {text after the end line fails} -body {
    routed_check::read_shapes "units 1000\ndie 0 0 10 10\npitch 480 420\nviolations 0\nend\nwire n Metal2 0 0 1 1\n"
} -returnCodes error -result {shapes line 6: text after the end line}

test routed-shapes-unknown {an unknown line fails} -body {
    routed_shapes {"track Metal2 0 480"}
} -returnCodes error -result {shapes line 4: unknown line "track Metal2 0 480"}

test routed-shapes-number {a coordinate in um fails} -body {
    routed_shapes {"wire n Metal2 0 0 1.5 1"}
} -returnCodes error -result {shapes line 4: "1.5" is not a whole number}

test routed-shapes-both {a run both stopped and counted fails} -body {
    routed_shapes {"violations 0"} "stopped DRT-0073"
} -returnCodes error -result {the shapes file needs either a violations or a stopped line}

test routed-shapes-neither {a run neither stopped nor counted fails} -body {
    routed_shapes {} "pitch 480 420"
} -returnCodes error -result {the shapes file needs either a violations or a stopped line}

# CONNECTIVITY
# Pins a and c joined by a Metal2 wire, pin b beside them
set routed_net {
    "pin n a X Metal1 0 0 300 300"
    "pin n b A Metal1 2000 0 2300 300"
    "pin n c A Metal1 4000 0 4300 300"
    "via n Via1 100 100 290 290"
    "via n Metal2 50 50 340 340"
    "wire n Metal2 50 50 4250 250"
    "via n Via1 2050 100 2240 290"
    "via n Via1 4050 100 4240 290"
}

test routed-open-joined {three pins joined through vias and a wire} {
    routed_check::opens [routed_shapes $routed_net]
} {}

test routed-open-cut {a pin without its via is open, listed first or last} {
    set lines [lreplace $routed_net 6 6]
    list [routed_check::opens [routed_shapes $lines]] \
        [routed_check::opens [routed_shapes [concat [lrange $lines 0 0] [lrange $lines 2 2] [lrange $lines 1 1] \
            [lrange $lines 3 end]]]]
} {{n b/A} {n b/A}}

test routed-open-gap {a wire 10 nm short of the far via leaves that pin open} {
    routed_check::opens [routed_shapes [lreplace $routed_net 5 5 "wire n Metal2 50 50 2250 250" \
        "wire n Metal2 2250 50 3990 250"]]
} {n c/A}

test routed-open-edge {a cut that only touches the pin's edge does not join it} {
    routed_check::opens [routed_shapes [lreplace $routed_net 3 3 "via n Via1 300 100 490 290"]]
} {n a/X}

test routed-open-layer {a Via2 cut does not join Metal1} {
    routed_check::opens [routed_shapes [lreplace $routed_net 3 3 "via n Via2 100 100 290 290"]]
} {n a/X}

test routed-open-unrouted {a net without wires is open} {
    routed_check::opens [routed_shapes [lrange $routed_net 0 1]]
} {n b/A}

# STRIPE COVER
set routed_copy {
    "inst zx_cell_c0 zx_cell R0 0 3780 1920 7560"
    "pin n zx_cell_c0 A Metal1 400 5280 700 5580"
    "pin n k A Metal1 3000 5280 3200 5580"
}

test routed-cover-exact {a pad exactly as wide as the rectangle covers it} {
    routed_check::cover [routed_shapes [concat $routed_copy {"pad VDD Metal2 400 7415 700 7705"}]] zx_cell
} {{A 0 VDD} zx_cell_c0 {A 0 VSS} {}}

test routed-cover-short {a pad 1 nm short of the rectangle does not cover it} {
    routed_check::cover [routed_shapes [concat $routed_copy {"pad VDD Metal2 401 7415 700 7705"}]] zx_cell
} {{A 0 VDD} {} {A 0 VSS} {}}

test routed-cover-rail {a pad on a rail of another row does not cover it} {
    routed_check::cover [routed_shapes [concat $routed_copy {"pad VSS Metal2 400 11195 700 11485"}]] zx_cell
} {{A 0 VDD} {} {A 0 VSS} {}}

test routed-cover-layer {a Metal3 pad does not count} {
    routed_check::cover [routed_shapes [concat $routed_copy {"pad VSS Metal3 400 3635 700 3925"}]] zx_cell
} {{A 0 VDD} {} {A 0 VSS} {}}

# PAD CLEARANCE
test routed-crowded-space {a pad 0.21 um from the cell's Metal2 is clear, 0.209 um is not} {
    list [llength [routed_check::crowded [routed_shapes [concat $routed_copy \
            {"metal zx_cell_c0 Metal2 0 5000 300 7205" "pad VDD Metal2 0 7415 1840 7705"}]] zx_cell_c0]] \
        [llength [routed_check::crowded [routed_shapes [concat $routed_copy \
            {"metal zx_cell_c0 Metal2 0 5000 300 7206" "pad VDD Metal2 0 7415 1840 7705"}]] zx_cell_c0]]
} {0 1}

test routed-crowded-corner {corner to corner, 0.212 um is clear and 0.209 um is not} {
    list [llength [routed_check::crowded [routed_shapes [concat $routed_copy \
            {"metal zx_cell_c0 Metal2 0 5000 300 7265" "pad VDD Metal2 450 7415 1840 7705"}]] zx_cell_c0]] \
        [llength [routed_check::crowded [routed_shapes [concat $routed_copy \
            {"metal zx_cell_c0 Metal2 0 5000 300 7267" "pad VDD Metal2 448 7415 1840 7705"}]] zx_cell_c0]]
} {0 1}

test routed-crowded-overlap {a pad over the cell's Metal3 is crowded, one on Metal2 beside Metal3 is not} {
    list [routed_check::crowded [routed_shapes [concat $routed_copy \
            {"metal zx_cell_c0 Metal3 0 7300 300 7500" "pad VDD Metal3 0 7415 1840 7705"}]] zx_cell_c0] \
        [routed_check::crowded [routed_shapes [concat $routed_copy \
            {"metal zx_cell_c0 Metal3 0 7300 300 7500" "pad VDD Metal2 0 7415 1840 7705"}]] zx_cell_c0]
} {{{VDD Metal3 0 7415}} {}}

# ACCESS
set routed_pin {
    "inst zx_cell_c0 zx_cell R0 0 3780 1920 7560"
    "pin n zx_cell_c0 A Metal1 380 5280 700 5580"
}

test routed-access-grid {a cut centred on the 0.48 um grid is on it, 0.12 um off is not} {
    list [routed_check::access [routed_shapes [concat $routed_pin {"via n Via1 385 5335 575 5525"}]] zx_cell_c0] \
        [routed_check::access [routed_shapes [concat $routed_pin {"via n Via1 505 5335 695 5525"}]] zx_cell_c0]
} {{A {{on 480.0 1650.0 1}}} {A {{off 600.0 1650.0 1}}}}

test routed-access-flipped {a flipped copy gives the cut in the cell's own coordinates} {
    routed_check::access [routed_shapes [list "inst zx_cell_c0 zx_cell MX 0 3780 1920 7560" \
        "pin n zx_cell_c0 A Metal1 380 5760 700 6060" "via n Via1 385 5815 575 6005"]] zx_cell_c0
} {A {{on 480.0 1650.0 1}}}

test routed-access-overhang {a cut 1 nm past the pin's Metal1 is partly off it} {
    routed_check::access [routed_shapes [list "inst zx_cell_c0 zx_cell R0 0 3780 1920 7560" \
        "pin n zx_cell_c0 A Metal1 386 5280 700 5580" "via n Via1 385 5335 575 5525"]] zx_cell_c0
} {A {{on 480.0 1650.0 0}}}

test routed-access-none {a pin reached by no Via1 has no access entry} {
    routed_check::access [routed_shapes [concat $routed_pin {"via n Via1 705 5335 895 5525"}]] zx_cell_c0
} {A {}}

# VERDICT
test routed-judge-clean {the clean run of zx_xpt_1 passes} {
    set result [routed_check::judge [routed_files [routed_case routed_clean_shapes.txt] \
        [routed_case routed_clean.rpt]] 0 zx_xpt_1]
    list [dict get $result pass] [lindex [split [dict get $result report] \n] end-1]
} {1 {verdict: PASS}}

test routed-judge-access {the clean run reports every pin of zx_xpt_1 on the grid} {
    set report [dict get [routed_check::judge [routed_files [routed_case routed_clean_shapes.txt] \
        [routed_case routed_clean.rpt]] 0 zx_xpt_1] report]
    regexp -all -line {^  access (A|EN|EN_B|Z): 4 on the grid of 4$} $report
} 4

test routed-judge-violation {one violation fails and is named beside its pin} -setup {
    set shapes [makeFile [string map {"violations 0" "violations 1"} [routed_read routed_clean_shapes.txt]] routed_one.txt]
} -body {
    set result [routed_check::judge [routed_files $shapes [routed_case routed_one_violation.rpt]] 0 zx_xpt_1]
    list [dict get $result pass] \
        [regexp -line {^  Short on Metal2 at \(12.380, 5.360\): net:n_zx_xpt_1_c0_A inst:zx_xpt_1_c0, beside zx_xpt_1_c0/A$} \
            [dict get $result report]] \
        [regexp -line {^FAIL: the router left 1 violations$} [dict get $result report]]
} -cleanup {
    removeFile routed_one.txt
} -result {0 1 1}

test routed-judge-count {a clean report against a count of one fails} -setup {
    set shapes [makeFile [string map {"violations 0" "violations 1"} [routed_read routed_clean_shapes.txt]] routed_count.txt]
} -body {
    set result [routed_check::judge [routed_files $shapes [routed_case routed_clean.rpt]] 0 zx_xpt_1]
    list [dict get $result pass] [regexp {FAIL: detailed_route counts 1 violations, its report 0} [dict get $result report]]
} -cleanup {
    removeFile routed_count.txt
} -result {0 1}

test routed-judge-open {a net whose wires are gone fails as open} -setup {
    set shapes [makeFile [routed_without {^(wire|via) n_zx_xpt_1_c0_A }] routed_open.txt]
} -body {
    set result [routed_check::judge [routed_files $shapes [routed_case routed_clean.rpt]] 0 zx_xpt_1]
    list [dict get $result pass] \
        [regexp -line {^FAIL: net n_zx_xpt_1_c0_A does not reach k_zx_xpt_1_c0_A/X$} [dict get $result report]]
} -cleanup {
    removeFile routed_open.txt
} -result {0 1}

test routed-judge-kitless {a copy's pin without a kit cell on its net fails} -setup {
    set shapes [makeFile [routed_without {^pin n_zx_xpt_1_c0_Z k_}] routed_kitless.txt]
} -body {
    set result [routed_check::judge [routed_files $shapes [routed_case routed_clean.rpt]] 0 zx_xpt_1]
    list [dict get $result pass] \
        [regexp -line {^FAIL: zx_xpt_1_c0/Z has no kit cell on its net$} [dict get $result report]]
} -cleanup {
    removeFile routed_kitless.txt
} -result {0 1}

test routed-judge-uncovered {a pin rectangle under no VSS pad fails} -setup {
    set shapes [makeFile [routed_without {^pad VSS }] routed_uncovered.txt]
} -body {
    set result [routed_check::judge [routed_files $shapes [routed_case routed_clean.rpt]] 0 zx_xpt_1]
    list [dict get $result pass] \
        [regexp -line {^FAIL: zx_xpt_1/A rectangle 1 lies under no VSS pad$} [dict get $result report]]
} -cleanup {
    removeFile routed_uncovered.txt
} -result {0 1}

test routed-judge-missing {a run without its violation report fails} {
    set result [routed_check::judge [routed_files [routed_case routed_clean_shapes.txt] \
        [routed_case routed_absent.rpt]] 0 zx_xpt_1]
    list [dict get $result pass] [regexp {FAIL: the violation report routed_absent.rpt is missing} [dict get $result report]]
} {0 1}

test routed-judge-garbled {a garbled violation report fails} {
    set result [routed_check::judge [routed_files [routed_case routed_clean_shapes.txt] \
        [routed_case routed_garbled.rpt]] 0 zx_xpt_1]
    list [dict get $result pass] [regexp {FAIL: the violation report is garbled} [dict get $result report]]
} {0 1}

test routed-judge-crash {a crash that cut the shapes file short fails} -setup {
    set shapes [makeFile [join [lrange [split [routed_read routed_clean_shapes.txt] \n] 0 199] \n] routed_crash.txt]
} -body {
    set result [routed_check::judge [routed_files $shapes [routed_case routed_absent.rpt]] "killed by SIGSEGV" zx_xpt_1]
    set report [dict get $result report]
    list [dict get $result pass] [regexp {FAIL: openroad exited with killed by SIGSEGV} $report] \
        [regexp {FAIL: the shapes file stops before its end line} $report]
} -cleanup {
    removeFile routed_crash.txt
} -result {0 1 1}

test routed-judge-exit {a nonzero exit fails on its own} {
    set result [routed_check::judge [routed_files [routed_case routed_clean_shapes.txt] \
        [routed_case routed_clean.rpt]] 1 zx_xpt_1]
    list [dict get $result pass] [regexp -all -line {^FAIL: } [dict get $result report]]
} {0 1}

test routed-judge-stopped {a router stopped by a pin without access fails and names the pins} -setup {
    set shapes [makeFile [string map {"violations 0" "stopped DRT-0073"} [routed_read routed_clean_shapes.txt]] routed_stopped.txt]
} -body {
    set result [routed_check::judge [routed_files $shapes [routed_case routed_absent.rpt] routed_stopped_log.txt] 1 zx_xpt_1]
    set report [dict get $result report]
    list [dict get $result pass] [regexp {FAIL: detailed_route stopped: DRT-0073} $report] \
        [regexp -all {FAIL: log: \[ERROR DRT-0073\] No access point for zx_sedfr_dice_1_c\d/CLK} $report] \
        [regexp {access A:} $report]
} -cleanup {
    removeFile routed_stopped.txt
} -result {0 1 2 0}

test routed-judge-log {an error line in the log fails a run that exited cleanly} -setup {
    set log [makeFile "[routed_read routed_clean_log.txt]\n\[ERROR GRT-0118\] Routing congestion too high." routed_error_log.txt]
} -body {
    set result [routed_check::judge [dict create log $log shapes [routed_case routed_clean_shapes.txt] \
        drc [routed_case routed_clean.rpt]] 0 zx_xpt_1]
    list [dict get $result pass] [regexp {FAIL: log: \[ERROR GRT-0118\]} [dict get $result report]]
} -cleanup {
    removeFile routed_error_log.txt
} -result {0 1}

test routed-judge-cell {a cell asked for but not placed fails} {
    set result [routed_check::judge [routed_files [routed_case routed_clean_shapes.txt] \
        [routed_case routed_clean.rpt]] 0 {zx_xpt_1 zx_tia_1}]
    list [dict get $result pass] [regexp {FAIL: no copy of zx_tia_1} [dict get $result report]]
} {0 1}

cleanupTests
