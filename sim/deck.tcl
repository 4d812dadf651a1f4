namespace eval deck {

    # SOLVER
    # The same tolerances as signoff's re-simulation, so that our tables and its
    # spot checks share their numerical error as well as their models.
    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

    proc kit_root {kit} {
        if {$kit ne "ihp-sg13g2"} {
            error "no model set is known for kit '$kit'"
        }
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set root [file join $::env(PDK_ROOT) $kit]
        if {![file isdirectory $root]} {
            error "kit $kit is not under $::env(PDK_ROOT)"
        }
        return $root
    }

    # Model libraries and sections for a corner: MOS and diodes follow the process,
    # resistors, capacitors and bipolars their own keys (typical unless given)
    proc model_lines {corner} {
        set root [kit_root [dict get $corner kit]]
        set models [file join $root libs.tech ngspice models]
        set process [dict get $corner process]
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
        set hbt [expr {[dict exists $corner hbt] ? [dict get $corner hbt] : "typ"}]
        set lines {}
        foreach {file section} [list \
                cornerMOSlv.lib mos_$process \
                cornerMOShv.lib mos_$process \
                cornerRES.lib res_$res \
                cornerCAP.lib cap_$cap \
                cornerHBT.lib hbt_$hbt \
                cornerDIO.lib dio_$process] {
            set path [file join $models $file]
            if {![file readable $path]} { error "model file $path is missing" }
            lappend lines ".lib $path $section"
        }
        lappend lines ".include [file join $models sg13g2_bondpad.lib]"
        return $lines
    }

    # Title, models, seed, temperature, supply and options of a deck
    proc header {corner title {abstol ""}} {
        set vdd [dict get $corner vdd]
        set lines [list "* $title at [dict get $corner process], $vdd V, [dict get $corner temp] C"]
        lappend lines {*}[model_lines $corner]
        lappend lines ".option seed=1"
        lappend lines ".temp [dict get $corner temp]"
        lappend lines ".param vdd=$vdd"
        if {$abstol eq ""} { set abstol [expr {$vdd * 1e-9}] }
        variable options
        lappend lines ".option $options abstol=$abstol"
        return [join $lines \n]
    }

    # The kit's .spiceinit with the thread count pinned to one
    proc spiceinit {corner} {
        set root [kit_root [dict get $corner kit]]
        set path [file join $root libs.tech ngspice .spiceinit]
        if {![file readable $path]} { error "the kit has no $path" }
        set channel [open $path]
        set text [read $channel]
        close $channel
        return "$text\nset num_threads=1\n"
    }
}
