source [file join [file dirname [info script]] results.tcl]

namespace eval pool {

    # LIMITS
    # A run that prints more than this is killed and counted as a failure. ngspice
    # itself stops a transient whose step collapses, so no clock time is needed.
    variable max_lines 20000

    variable state

    proc default_workers {} {
        # nproc follows OMP_NUM_THREADS, which is 1 for every ngspice run
        if {![catch {exec env -u OMP_NUM_THREADS nproc} count] && [string is integer -strict $count] && $count > 0} {
            return $count
        }
        return 1
    }

    # Runs every job, at most 'workers' ngspice processes at a time, each in the
    # run folder of its worker. A job is a dict: name, deck, and expect (the values
    # its log must give), and optionally files (name to text, written beside the
    # deck) and command (run in the folder in place of ngspice on the deck).
    # Returns a dict of job name to {values .. folder ..}.
    proc run {root jobs workers spiceinit} {
        variable state
        if {$workers < 1} { error "a pool needs at least one worker" }
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
        set ::env(OMP_NUM_THREADS) 1

        set names {}
        foreach job $jobs {
            set name [dict get $job name]
            if {![regexp {^[A-Za-z0-9_.-]+$} $name]} { error "job name '$name' is not a plain word" }
            if {$name in $names} { error "job $name is given twice" }
            lappend names $name
        }

        array unset state
        set state(queue) $jobs
        set state(results) {}
        set state(running) 0
        set state(failure) ""
        set state(free) {}
        for {set worker 0} {$worker < $workers} {incr worker} {
            set folder [file join $root w$worker]
            file mkdir $folder
            set channel [open [file join $folder .spiceinit] w]
            puts -nonewline $channel $spiceinit
            close $channel
            lappend state(free) $folder
        }

        start_more
        while {$state(running) > 0} {
            vwait ::pool::state(running)
        }
        if {$state(failure) ne ""} {
            error $state(failure)
        }
        return $state(results)
    }

    proc start_more {} {
        variable state
        while {$state(failure) eq "" && [llength $state(queue)] > 0 && [llength $state(free)] > 0} {
            set job [lindex $state(queue) 0]
            set state(queue) [lrange $state(queue) 1 end]
            set folder [lindex $state(free) 0]
            set state(free) [lrange $state(free) 1 end]
            start $job $folder
        }
    }

    proc start {job folder} {
        variable state
        set name [dict get $job name]
        set deck [file join $folder $name.sp]
        set channel [open $deck w]
        puts $channel [dict get $job deck]
        close $channel
        if {[dict exists $job files]} {
            dict for {file text} [dict get $job files] {
                set channel [open [file join $folder $file] w]
                puts $channel $text
                close $channel
            }
        }
        file delete [file join $folder $name.log] [file join $folder $name.err]

        # ngspice's notes on stderr interleave with stdout mid-line, so each
        # stream is kept and parsed on its own. A job with a command of its own
        # (a search that drives ngspice) runs that in place of ngspice.
        set program [list ngspice -b $name.sp]
        if {[dict exists $job command]} { set program [dict get $job command] }
        set command [list sh -c {cd "$1" && shift && exec "$@" 2>"$0"} $name.err $folder {*}$program]
        set pipe [open |$command r]
        fconfigure $pipe -blocking 0 -buffering line
        set state(log,$pipe) ""
        set state(lines,$pipe) 0
        set state(job,$pipe) $job
        set state(folder,$pipe) $folder
        incr state(running)
        fileevent $pipe readable [list ::pool::readable $pipe]
    }

    proc readable {pipe} {
        variable state
        variable max_lines
        while {[gets $pipe line] >= 0} {
            append state(log,$pipe) $line \n
            if {[incr state(lines,$pipe)] > $max_lines} {
                catch {exec kill [pid $pipe]}
                finish $pipe "printed more than $max_lines lines and was stopped"
                return
            }
        }
        if {[eof $pipe]} {
            finish $pipe ""
        }
    }

    proc finish {pipe reason} {
        variable state
        fileevent $pipe readable {}
        set job $state(job,$pipe)
        set name [dict get $job name]
        set folder $state(folder,$pipe)
        set log $state(log,$pipe)
        fconfigure $pipe -blocking 1
        set status 0
        if {[catch {close $pipe} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set status [lindex $code 2]
            } elseif {[lindex $code 0] eq "CHILDKILLED"} {
                set status "killed by [lindex $code 2]"
            }
        }
        set channel [open [file join $folder $name.log] w]
        puts -nonewline $channel $log
        close $channel
        unset state(log,$pipe) state(lines,$pipe) state(job,$pipe) state(folder,$pipe)

        set where [file join $folder $name.log]
        if {$reason eq "" && $status ne "0"} {
            set program [expr {[dict exists $job command] ? [lindex [dict get $job command] 0] : "ngspice"}]
            set reason "$program ended with status $status"
        }
        if {$reason eq ""} {
            if {[catch {
                set errors [file join $folder $name.err]
                set channel [open $errors]
                set error_text [read $channel]
                close $channel
                if {[dict size [results::parse $error_text $errors]] > 0} {
                    error "$errors: values on the error stream"
                }
                set values [results::parse $log $where]
                if {[dict exists $job expect]} {
                    results::require $values [dict get $job expect] $where
                }
            } message]} {
                set reason $message
            }
        }
        if {$reason ne ""} {
            if {$state(failure) eq ""} {
                set state(failure) "job $name failed: $reason (see $where)"
            }
        } else {
            dict set state(results) $name [dict create values $values folder $folder]
        }
        lappend state(free) $folder
        start_more
        incr state(running) -1
    }
}
