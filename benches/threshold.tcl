namespace eval threshold {

    variable data_file transfer.txt
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # READING
    # Columns from wrdata: sweep, v(a), v(xdut.sense)
    proc read_sweep {path} {
        variable number_pattern
        if {![file readable $path]} { error "no sweep file $path" }
        set channel [open $path]
        set text [read $channel]
        close $channel

        set inputs {}
        set outputs {}
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[string trim $line] eq ""} continue
            if {[catch {llength $line} size] || $size != 3} {
                error "$path:$number: expected 3 columns"
            }
            foreach field $line {
                if {![regexp $number_pattern $field]} {
                    error "$path:$number: '$field' is not a number"
                }
            }
            lappend inputs [expr {double([lindex $line 1])}]
            lappend outputs [expr {double([lindex $line 2])}]
        }
        if {[llength $inputs] < 2} { error "$path holds no sweep" }
        return [list $inputs $outputs]
    }

    # CROSSINGS
    # Where output minus input changes sign, and whether it falls or rises there
    proc crossings {inputs outputs} {
        if {[llength $inputs] != [llength $outputs]} { error "inputs and outputs differ in length" }
        if {[llength $inputs] < 2} { error "a sweep needs two points or more" }

        set step [expr {[lindex $inputs 1] - [lindex $inputs 0]}]
        set previous [lindex $inputs 0]
        foreach input [lrange $inputs 1 end] {
            if {$step == 0 || ($input - $previous) * $step <= 0} {
                error "the input is not swept in one direction at [format %.6g $input] V"
            }
            set previous $input
        }

        set result {}
        set last ""
        set index 0
        foreach input $inputs output $outputs {
            set difference [expr {$output - $input}]
            if {$difference != 0} {
                if {$last ne "" && ($difference > 0) != ($last_difference > 0)} {
                    set gap [expr {$index - $last}]
                    if {$gap == 1} {
                        set share [expr {$last_difference / ($last_difference - $difference)}]
                        set at [expr {$last_input + $share * ($input - $last_input)}]
                    } elseif {$gap == 2} {
                        set at [lindex $inputs [expr {$index - 1}]]
                    } else {
                        error "the output equals the input from [format %.6g [lindex $inputs [expr {$last + 1}]]]\
                            to [format %.6g [lindex $inputs [expr {$index - 1}]]] V, so no single threshold is defined"
                    }
                    set falls [expr {($difference - $last_difference) * ($input - $last_input) < 0}]
                    lappend result [list $at [expr {$falls ? "fall" : "rise"}]]
                }
                set last $index
                set last_input $input
                set last_difference $difference
            }
            incr index
        }
        return $result
    }

    # THRESHOLD
    # Output minus input falls through zero at any inverting stage, even where
    # the feedback gate outweighs the inverter and the output itself rises
    # with the input. A difference that rises through zero needs a
    # non-inverting gain above one, so it is refused as a wrong probe or net.
    proc threshold {inputs outputs} {
        set found [crossings $inputs $outputs]
        if {[llength $found] == 0} {
            error "the output never crosses the input"
        }
        if {[llength $found] > 1} {
            set places [lmap crossing $found {format %.6g [lindex $crossing 0]}]
            error "the output crosses the input [llength $found] times (at [join $places {, }] V)"
        }
        lassign [lindex $found 0] at direction
        if {$direction ne "fall"} {
            error "output minus input rises through zero at [format %.6g $at] V, which no inverter gives"
        }
        return $at
    }

    proc offset_mV {threshold vdd} {
        return [expr {1000.0 * ($threshold - $vdd / 2.0)}]
    }

    # COMMAND LINE
    proc main {arguments} {
        variable data_file
        variable number_pattern
        global env

        set path ""
        set vdd ""
        if {[info exists env(SIGNOFF_DIR)]} { set path [file join $env(SIGNOFF_DIR) $data_file] }
        if {[info exists env(SIGNOFF_VDD)]} { set vdd $env(SIGNOFF_VDD) }
        if {[llength $arguments] % 2 != 0} { error "option '[lindex $arguments end]' has no value" }
        foreach {option value} $arguments {
            switch -- $option {
                -file { set path $value }
                -vdd { set vdd $value }
                default { error "unknown option '$option' (known: -file, -vdd)" }
            }
        }
        if {$path eq ""} { error "no sweep file: set SIGNOFF_DIR or give -file" }
        if {$vdd eq ""} { error "no supply: set SIGNOFF_VDD or give -vdd" }
        if {![regexp $number_pattern $vdd] || $vdd <= 0} { error "supply '$vdd' is not a positive voltage" }

        lassign [read_sweep $path] inputs outputs
        set at [threshold $inputs $outputs]
        puts [format "threshold_V = %.6f" $at]
        puts [format "threshold_offset_mV = %.3f" [offset_mV $at $vdd]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {threshold::main $argv} message]} {
        puts stderr "threshold: $message"
        exit 1
    }
}
