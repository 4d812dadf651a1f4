source [file join [file dirname [file normalize [info script]]] plan.tcl]
source [file join [file dirname [file normalize [info script]]] check.tcl]

namespace eval routed_run {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable iterations 8
    variable congestion_iterations 50
    variable seed 1
    variable threads 2
    variable row_cells {zx_xpt_1 zx_tia_1 zx_sedfr_dice_1}
}

proc routed_run::usage {} {
    return "usage: tclsh routed/run.tcl -run FOLDER ?-cells {CELL ...}? ?-lef FOLDER? ?-iterations COUNT?"
}

proc routed_run::options {arguments} {
    variable row_cells
    variable iterations
    variable root
    set options [dict create cells $row_cells lef [file join $root build lef] iterations $iterations]
    if {[llength $arguments] % 2} { error [usage] }
    foreach {key value} $arguments {
        switch -- $key {
            -run { dict set options run $value }
            -cells { dict set options cells $value }
            -lef { dict set options lef $value }
            -iterations {
                if {![string is integer -strict $value] || $value < 1} { error "-iterations takes a count of 1 or more" }
                dict set options iterations $value
            }
            default { error "unknown option $key\n[usage]" }
        }
    }
    if {![dict exists $options run]} { error [usage] }
    foreach cell [dict get $options cells] {
        if {$cell ni $row_cells} { error "$cell is not a row cell ([join $row_cells {, }])" }
    }
    if {[llength [dict get $options cells]] == 0} { error "no cell to place" }
    return $options
}

proc routed_run::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc routed_run::design_script {values} {
    set lines {}
    dict for {name value} $values { lappend lines [list set $name $value] }
    return "[join $lines \n]\n"
}

proc routed_run::main {arguments} {
    variable here
    variable congestion_iterations
    variable seed
    variable threads
    set options [options $arguments]
    set cells [dict get $options cells]
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    set kit_tech [file join $kit sg13g2_tech.lef]
    set kit_cells [file join $kit sg13g2_stdcell.lef]
    set cell_lefs {}
    foreach cell [concat $cells [list $routed_plan::end_cell]] {
        set path [file normalize [file join [dict get $options lef] $cell.lef]]
        if {![file exists $path]} { error "$path is missing; make lef builds it" }
        dict set cell_lefs $cell $path
    }
    foreach path [list $kit_tech $kit_cells] {
        if {![file exists $path]} { error "$path is missing" }
    }

    # PLAN
    set macros [routed_plan::read_cells $kit_cells $cell_lefs $cells]
    set block [routed_plan::build $macros $cells]
    set run [file normalize [dict get $options run]]
    file delete -force $run
    file mkdir $run
    write_text [file join $run routed.v] [routed_plan::verilog $block $macros]
    write_text [file join $run design.tcl] [design_script [dict create \
        kit_tech $kit_tech kit_cells $kit_cells cell_lefs [dict values $cell_lefs] \
        netlist [file join $run routed.v] row_cells $cells \
        die [lmap value [dict get $block die] {format %.3f $value}] \
        core [lmap value [dict get $block core] {format %.3f $value}] \
        placement [routed_plan::placement $block] \
        site $routed_plan::site track $routed_plan::track \
        stripe_layer $routed_plan::stripe_layer stripe_width $routed_plan::stripe_width \
        stripe_pitch $routed_plan::stripe_pitch stripe_offset $routed_plan::stripe_offset \
        threads $threads seed $seed iterations [dict get $options iterations] congestion_iterations $congestion_iterations \
        drc_report [file join $run drc.rpt] routed_def [file join $run routed.def] \
        dump [file join $run shapes.txt]]]
    puts "routed: [llength [dict get $block copies]] copies of [join $cells {, }],\
        [llength [dict get $block places]] cells in [dict get $block rows] rows"

    # ROUTE
    set log [file join $run openroad.log]
    set ::env(ROUTED_RUN) $run
    set start [clock milliseconds]
    set status [catch {
        exec openroad -exit -no_init [file join $here route.tcl] >& $log
    } message outcome]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set exit_code 0
    if {$status} {
        set code [dict get $outcome -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set exit_code [lindex $code 2] }
            CHILDKILLED { set exit_code "killed by [lindex $code 2]" }
            default { error "openroad did not run: $message" }
        }
    }
    puts [format "routed: openroad took %.0f s, exit %s" $seconds $exit_code]

    # CHECK
    set files [dict create log $log shapes [file join $run shapes.txt] drc [file join $run drc.rpt]]
    set result [routed_check::judge $files $exit_code $cells]
    write_text [file join $run report.txt] [dict get $result report]
    puts -nonewline [dict get $result report]
    return [dict get $result pass]
}

if {[info script] eq $argv0} {
    if {[catch {routed_run::main $argv} pass]} {
        puts stderr "routed: $pass"
        exit 1
    }
    exit [expr {!$pass}]
}
