set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {sim/results.tcl sim/session.tcl char/bisect.tcl char/stimulus.tcl} {
    source [file join $root $file]
}

namespace eval constraint {

    # CRITERION
    # An output must keep within this share of the swing of its rail. One that
    # switches must do so from the reference edge plus 'push' times the time it
    # took at the passing end of the interval, so that the limit lies where the
    # output settles that much later than with time to spare.
    variable band 0.1
    variable push 1.1

    variable job
    variable session
    variable results {}
    variable settle {}

    proc read_job {path} {
        if {![file readable $path]} { error "no job file $path" }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {dict size $text}]} { error "$path is not a dictionary" }
        foreach key {deck vdd ramp start tail step ends resolution first second levels reference outputs} {
            if {![dict exists $text $key]} { error "$path gives no $key" }
        }
        if {[dict size [dict get $text outputs]] == 0} { error "$path gives no outputs to judge" }
        return $text
    }

    # Event times and the PWL of every moving pin for one value of the constraint
    proc sources {value} {
        variable job
        lassign [stimulus::race_times $value [dict get $job start]] first second
        set edges {}
        foreach pin [dict get $job first] { dict lappend edges $pin $first }
        foreach pin [dict get $job second] { dict lappend edges $pin $second }
        set lines {}
        dict for {pin times} $edges {
            set points [stimulus::pwl [dict get $job levels $pin] $times [dict get $job ramp] 0 [dict get $job vdd]]
            lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [join $points { }] \]"
        }
        set reference [expr {[dict get $job reference] eq "first" ? $first : $second}]
        return [list $lines [expr {min($first, $second)}] [expr {max($first, $second)}] $reference]
    }

    proc simulate {value} {
        variable job
        variable session
        variable results
        lassign [sources $value] lines earliest latest reference
        set stop [expr {$latest + [dict get $job tail]}]
        set step [dict get $job step]
        set file "run[dict size $results].txt"
        file delete $file
        set outputs [dict keys [dict get $job outputs]]
        lappend lines "tran $step $stop 0 $step" \
            "wrdata $file [join [lmap pin $outputs {string cat v( [string tolower $pin] )}] { }]" \
            "destroy all"
        session::run session $lines
        set columns [results::read_columns $file [expr {[llength $outputs] + 1}]]
        if {[lindex $columns 0 end] < 0.999 * $stop} {
            error "run at [format %.4g $value] s stopped at [lindex $columns 0 end] s"
        }
        return [list $columns $earliest $reference]
    }

    # Pass or fail at one value. The first run, at the passing end, fixes
    # each switching output's settling time.
    proc probe {value} {
        variable job
        variable results
        variable settle
        variable band
        variable push
        if {[dict exists $results $value]} { return [dict get $results $value] }
        lassign [simulate $value] columns earliest reference
        set times [lindex $columns 0]
        set vdd [dict get $job vdd]
        set passed 1
        set index 1
        dict for {pin entry} [dict get $job outputs] {
            set values [lindex $columns $index]
            incr index
            set level [expr {[dict get $entry expected] ? $vdd : 0.0}]
            set width [expr {$band * $vdd}]
            if {[dict get $entry expected] == [dict get $entry start]} {
                set passed [expr {$passed && [bisect::holds $times $values $level $width $earliest]}]
                continue
            }
            if {![dict exists $settle $pin]} {
                dict set settle $pin [expr {[bisect::settle_time $times $values $level $width] - $reference}]
                puts "settle_[string tolower $pin] = [dict get $settle $pin]"
            }
            set from [expr {$reference + $push * [dict get $settle $pin]}]
            set passed [expr {$passed && [bisect::holds $times $values $level $width $from]}]
        }
        dict set results $value $passed
        return $passed
    }

    proc main {arguments} {
        variable job
        variable session
        variable results
        if {[llength $arguments] != 1} { error "usage: tclsh char/constraint.tcl JOB" }
        set job [read_job [lindex $arguments 0]]
        set session [session::start [pwd] [dict get $job deck]]
        session::run session {"set wr_singlescale"}
        lassign [dict get $job ends] fail pass
        if {[catch {
            set value [bisect::search constraint::probe $pass $fail [dict get $job resolution]]
        } message]} {
            session::stop session
            error $message
        }
        session::stop session
        puts "value = $value"
        puts "runs = [dict size $results]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {constraint::main $argv} message]} {
        puts stderr "constraint: $message"
        exit 1
    }
}
