namespace eval study {

    # DEVICES
    # Returns the MOS devices of one subcircuit in netlist order: a dict of device
    # name to drain, gate, source, body, model, m, and w and l in um
    proc devices {path cell} {
        if {![file readable $path]} { error "cannot read $path" }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set text [regsub -all {\n\+} $text " "]

        set devices {}
        set inside 0
        set found 0
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                set inside [expr {$name eq $cell}]
                if {$inside} { set found 1 }
                continue
            }
            if {[regexp -nocase {^\.ends} $line]} {
                set inside 0
                continue
            }
            if {!$inside} continue
            if {![regexp -nocase {^m} $line]} {
                error "$path:$number: only MOS devices are read, not '$line'"
            }
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 6} { error "$path:$number: a device needs four nodes and a model" }
            lassign $words name drain gate source body model
            set device [dict create drain $drain gate $gate source $source body $body model $model m 1]
            foreach word [lrange $words 6 end] {
                if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                    error "$path:$number: unreadable parameter '$word'"
                }
                set key [string tolower $key]
                if {$key in {w l}} {
                    if {![regexp -nocase {^([0-9]*\.?[0-9]+)u$} $value -> microns]} {
                        error "$path:$number: $key of $name is not in um ('$value')"
                    }
                    set value [expr {double($microns)}]
                } elseif {$key in {m ng} && ![string is integer -strict $value]} {
                    error "$path:$number: $key of $name is not a whole number ('$value')"
                }
                dict set device $key $value
            }
            foreach key {w l} {
                if {![dict exists $device $key]} { error "$path:$number: $name has no $key" }
            }
            if {[dict exists $devices $name]} { error "$path:$number: $name is given twice" }
            dict set devices $name $device
        }
        if {!$found} { error "$path has no subcircuit $cell" }
        if {[dict size $devices] == 0} { error "$path: $cell holds no devices" }
        return $devices
    }

    proc device {devices name} {
        if {![dict exists $devices $name]} { error "the schematic has no device $name" }
        return [dict get $devices $name]
    }

    # INSTANCES
    # SPICE lines for some of the devices, as kit subcircuits. Nodes are renamed
    # through 'nodes' and every other node gets 'prefix' in front of it.
    proc instance_lines {devices names prefix nodes} {
        set lines {}
        foreach name $names {
            set device [device $devices $name]
            set pins {}
            foreach pin {drain gate source body} {
                set node [dict get $device $pin]
                if {[dict exists $nodes $node]} {
                    lappend pins [dict get $nodes $node]
                } else {
                    lappend pins [string tolower $prefix$node]
                }
            }
            set line "x[string tolower $prefix$name] [join $pins { }] [dict get $device model]"
            append line " w=[dict get $device w]u l=[dict get $device l]u"
            append line " ng=[expr {[dict exists $device ng] ? [dict get $device ng] : 1}]"
            append line " m=[dict get $device m]"
            lappend lines $line
        }
        return $lines
    }

    # Fixed-point text that never reads -0.0
    proc fixed {value digits} {
        set text [format %.${digits}f $value]
        if {[regexp {^-0\.?0*$} $text]} { set text [string range $text 1 end] }
        return $text
    }

    # A finite number as a double. Tcl takes NaN and Inf for doubles, a log must not.
    proc number {value what} {
        if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} {
            error "$what: '$value' is not a number"
        }
        return [expr {double($value)}]
    }

    # OPTIONS
    # Every option takes a value and must be one of the defaults
    proc options {defaults arguments} {
        set options $defaults
        foreach {key value} $arguments {
            set key [string trimleft $key -]
            if {![dict exists $options $key]} { error "unknown option -$key" }
            if {$value eq ""} { error "option -$key needs a value" }
            dict set options $key $value
        }
        if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
            error "-jobs must be a positive whole number"
        }
        return $options
    }

    # RUNS
    # The kit's .spiceinit finds the OSDI models through $PDK, which the shell may not set
    proc run_jobs {options jobs corner} {
        set ::env(PDK) [dict get $corner kit]
        set run [file normalize [dict get $options run]]
        file delete -force $run
        return [pool::run $run $jobs [dict get $options jobs] [deck::spiceinit $corner]]
    }
}
