namespace eval check {

    # OPTIONS
    # -lib, -netlist, -deck and -run, each required
    proc options {usage arguments} {
        set options [dict create lib "" netlist "" deck "" run ""]
        if {[llength $arguments] % 2} { error $usage }
        foreach {flag value} $arguments {
            set key [string range $flag 1 end]
            if {[string index $flag 0] ne "-" || ![dict exists $options $key]} { error $usage }
            dict set options $key $value
        }
        dict for {key value} $options {
            if {$value eq ""} { error "-$key is required\n$usage" }
        }
        return $options
    }

    proc read_file {path} {
        if {![file readable $path]} { error "no file $path" }
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # DECK
    # A committed deck includes the netlist relative to its run folder, so its
    # one .include line is pointed at the netlist given
    proc deck_text {text netlist} {
        set lines [split $text \n]
        set found [lsearch -all -regexp $lines {^\.include\s}]
        if {[llength $found] != 1} {
            error "the deck has [llength $found] .include lines, not one"
        }
        return [join [lreplace $lines $found $found ".include \"$netlist\""] \n]
    }

    # LIBERTY
    # The library of the corner checked, in the units that the comparisons assume
    proc library {text name vdd} {
        set library [liberty_reader::parse $text]
        if {[dict get $library name] ne $name} {
            error "the library is [dict get $library name], not $name"
        }
        if {[liberty_reader::attribute $library time_unit] ne "1ns"} {
            error "the library's time unit is not 1ns"
        }
        if {[string map {" " ""} [liberty_reader::attribute $library capacitive_load_unit]] ne "1pf"} {
            error "the library's capacitance unit is not 1 pF"
        }
        if {[liberty_reader::attribute $library nom_voltage] != $vdd} {
            error "the library's supply is not $vdd V"
        }
        return $library
    }
}
