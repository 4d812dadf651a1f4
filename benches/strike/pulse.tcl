namespace eval pulse {

    # SHAPE
    # I(t) = amplitude (exp(-t / fall) - exp(-t / rise)) from the strike time on,
    # whose integral is amplitude (fall - rise)
    variable rise 5e-12
    variable fall 50e-12

    proc check_shape {} {
        variable rise
        variable fall
        if {!($rise > 0 && $fall > $rise)} {
            error "a pulse needs 0 < rise < fall time constants, not $rise and $fall"
        }
    }

    proc amplitude {charge} {
        variable rise
        variable fall
        check_shape
        if {![string is double -strict $charge] || !($charge > 0) || $charge >= 1e300} {
            error "a strike charge must be a positive number, not '$charge'"
        }
        return [expr {$charge / ($fall - $rise)}]
    }

    proc current {amplitude t} {
        variable rise
        variable fall
        if {$t <= 0} { return 0.0 }
        return [expr {$amplitude * (exp(-$t / $fall) - exp(-$t / $rise))}]
    }

    # Peak time and current, where the two exponentials' slopes cancel
    proc peak {amplitude} {
        variable rise
        variable fall
        check_shape
        set time [expr {log($fall / $rise) * $rise * $fall / ($fall - $rise)}]
        return [list $time [current $amplitude $time]]
    }

    # SOURCE
    # ngspice's exp source with both delays at the strike time gives the double
    # exponential. A positive amplitude takes charge from the node to ground (a
    # node at 1 struck toward VSS); a negative one brings charge in from the
    # supply (a node at 0 struck toward VDD). The rails are ideal, so a source to
    # ground stands for either.
    proc values {amplitude time} {
        variable rise
        variable fall
        return [list 0 $amplitude $time $rise $time $fall]
    }

    proc source {name node amplitude time} {
        return "$name $node 0 exp([join [values $amplitude $time] { }])"
    }

    proc alter {name amplitude time} {
        return "alter @$name\[exp\] = \[ [join [values $amplitude $time] { }] \]"
    }

    # Signed amplitude for a node sitting at 'level' (1 or 0)
    proc signed {charge level} {
        set amplitude [amplitude $charge]
        switch -- $level {
            1 { return $amplitude }
            0 { return [expr {-$amplitude}] }
        }
        error "a struck node sits at 1 or 0, not '$level'"
    }
}
