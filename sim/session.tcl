namespace eval session {

    # LIMITS
    # A command that prints more than this many lines is taken as a runaway
    variable max_lines 5000

    variable count 0

    # An interactive ngspice on a deck, in its own run folder. Its standard error
    # goes to a file that every command reads again.
    proc start {folder deck} {
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
        set errors [file join $folder [file rootname [file tail $deck]].err]
        set command [list sh -c {cd "$1" && exec ngspice -p "$2" 2>"$3"} sh $folder [file tail $deck] $errors]
        set channel [open |$command r+]
        fconfigure $channel -buffering line -translation lf
        return [dict create channel $channel errors $errors seen 0]
    }

    # Sends the lines and returns what ngspice printed for them. Any error or
    # warning on either stream fails the command.
    proc run {sessionVar lines} {
        upvar 1 $sessionVar session
        variable max_lines
        variable count
        set channel [dict get $session channel]
        set marker "session_done_[incr count]"
        foreach line $lines {
            puts $channel $line
        }
        puts $channel "echo $marker"
        set output {}
        while {1} {
            if {[gets $channel line] < 0} {
                error "ngspice ended before '[lindex $lines end]' finished"
            }
            if {[string trim $line] eq $marker} break
            lappend output $line
            if {[llength $output] > $max_lines} {
                error "ngspice printed more than $max_lines lines for one command"
            }
        }
        foreach line $output {
            # The prompt echoes each command, which names no error
            if {[regexp {^ngspice \d+ -> } $line]} continue
            if {[regexp -nocase {error|warning|abort|singular|too small|\mnan\M|\minf\M} $line]} {
                error "ngspice says '[string trim $line]'"
            }
        }
        set text [errors session]
        if {[regexp -nocase {error|warning|abort|singular|too small} $text]} {
            error "ngspice says '[string trim $text]' on its error stream"
        }
        return $output
    }

    # What the error stream gained since the last look
    proc errors {sessionVar} {
        upvar 1 $sessionVar session
        set path [dict get $session errors]
        if {![file exists $path]} { return "" }
        set channel [open $path]
        seek $channel [dict get $session seen]
        set text [read $channel]
        dict set session seen [tell $channel]
        close $channel
        return $text
    }

    proc stop {sessionVar} {
        upvar 1 $sessionVar session
        set channel [dict get $session channel]
        catch {puts $channel quit}
        catch {close $channel}
    }
}
