namespace eval levels {

    # DRIVE LEVELS
    # An input whose [[cell]] entry in the sign-off configuration gives levels
    # is driven between those two voltages, as the sign-off simulations drive
    # it. Every other input swings from 0 to vdd.
    proc read {config cell vdd} {
        set document [corner::read_toml $config]
        set result {}
        if {![dict exists $document cell]} { return $result }
        foreach entry [dict get $document cell] {
            if {![dict exists $entry name] || [dict get $entry name] ne $cell} continue
            if {![dict exists $entry levels]} continue
            dict for {pin pair} [dict get $entry levels] {
                if {[llength $pair] != 2} {
                    error "$config: levels of $cell pin $pin are not a low and a high"
                }
                set low [evaluate [lindex $pair 0] $vdd]
                set high [evaluate [lindex $pair 1] $vdd]
                if {$low < 0 || $high > $vdd || $low >= $high} {
                    error "$config: levels of $cell pin $pin run from $low to $high V, outside 0 to $vdd V or backwards"
                }
                dict set result $pin [list $low $high]
            }
        }
        return $result
    }

    # A number, or an expression in vdd such as "vdd/2 + 0.15"
    proc evaluate {text vdd} {
        set text [string trim $text]
        if {![regexp {^(vdd|[0-9.eE]+|[-+*/() ]+)+$} $text]} {
            error "level '$text' is not a number or an expression in vdd"
        }
        set substituted [string map [list vdd "($vdd)"] $text]
        if {[catch {expr "double($substituted)"} value]} {
            error "level '$text' cannot be evaluated"
        }
        return $value
    }

    # Voltage of an input at a logic value
    proc voltage {levels pin value vdd} {
        if {[dict exists $levels $pin]} {
            return [lindex [dict get $levels $pin] [expr {$value ? 1 : 0}]]
        }
        return [expr {$value ? $vdd : 0.0}]
    }
}
