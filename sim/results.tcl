namespace eval results {

    # NGSPICE CHATTER
    # Lines that ngspice prints on every good run. Anything else in a log is
    # either a "name = value" result or a reason to stop.
    variable chatter {
        {^Note: No compatibility mode selected!$}
        {^Circuit: }
        {^Doing analysis at TEMP = [-+0-9.eE]+ and TNOM = [-+0-9.eE]+$}
        {^Using (KLU|SPARSE [0-9.]+) as Direct Linear Solver$}
        {^No\. of Data Rows : [0-9]+$}
        {^ngspice-[0-9]+ done$}
        {^Reference value : }
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
        {^Reset re-loads circuit }
    }

    variable number_pattern {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}

    # Reads a log: returns a dict of name and value, and fails on anything it does not know
    proc parse {text {source log}} {
        variable chatter
        variable number_pattern
        set values {}
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq ""} continue
            set known 0
            foreach pattern $chatter {
                if {[regexp $pattern $line]} { set known 1; break }
            }
            if {$known} continue
            if {[regexp -nocase {error|warning|abort|fail|too small|singular|\mnan\M|\minf\M} $line]} {
                error "$source:$number: ngspice says '$line'"
            }
            if {[regexp "^(\[A-Za-z_\]\[A-Za-z0-9_.\]*)\\s*=\\s*($number_pattern)\$" $line -> name value]} {
                if {[dict exists $values $name]} {
                    error "$source:$number: $name is given twice"
                }
                dict set values $name [expr {double($value)}]
                continue
            }
            error "$source:$number: unparsed line '$line'"
        }
        return $values
    }

    # The values a job expects, every one present
    proc require {values names {source log}} {
        set missing {}
        foreach name $names {
            if {![dict exists $values $name]} { lappend missing $name }
        }
        if {[llength $missing] > 0} {
            error "$source: no value for [join $missing {, }]"
        }
        return [lmap name $names {dict get $values $name}]
    }

    # WAVEFORMS
    # Reads wrdata output written with wr_singlescale: a time column, then one
    # column per vector. Returns a list of columns.
    proc read_columns {path count} {
        if {![file readable $path]} { error "no waveform file $path" }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set columns [lrepeat $count {}]
        set rows 0
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[string trim $line] eq ""} continue
            if {[catch {llength $line} size] || $size != $count} {
                error "$path:$number: expected $count columns"
            }
            set index 0
            foreach field $line {
                if {![string is double -strict $field]} {
                    error "$path:$number: '$field' is not a number"
                }
                lset columns $index end+1 $field
                incr index
            }
            incr rows
        }
        if {$rows < 2} { error "$path holds no waveform" }
        return $columns
    }
}
