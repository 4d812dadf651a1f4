package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# A setup search of D against CLK on a stand-in ngspice whose deck title
# picks its behaviour; its setup limit is 400 ps
proc search {title {changes {}}} {
    set folder [file join [temporaryDirectory] constraint_[incr ::count]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder probe.sp] w]
    puts $channel "* $title"
    close $channel
    set job [dict merge [dict create deck probe.sp vdd 1.2 ramp 8.333e-11 start 2.333e-10 tail 2.5e-9 \
        step 2e-11 ends {-0.4e-9 1.6e-9} resolution 1e-12 first D second CLK levels {D 0 CLK 0} \
        reference second outputs {Q {start 0 expected 1} Q_N {start 1 expected 0}}] $changes]
    set channel [open [file join $folder probe.job] w]
    puts $channel $job
    close $channel
    set saved $::env(PATH)
    set ::env(PATH) "[file join $::cases fake_ngspice_pipe]:$saved"
    try {
        set output [exec sh -c {cd "$1" && exec tclsh "$2" probe.job 2>&1} sh $folder [file join $::root char constraint.tcl]]
    } finally {
        set ::env(PATH) $saved
        file delete -force $folder
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    return $values
}

test constraint-setup {the search ends within a picosecond above the limit} {
    set values [search good]
    set value [dict get $values value]
    list [expr {$value >= 4e-10 && $value - 4e-10 <= 1e-12}] [dict get $values runs]
} {1 13}

test constraint-ends-swapped {the ends given the other way round} {
    set value [dict get [search good {ends {1.6e-9 -0.4e-9}}] value]
    expr {$value >= 4e-10 && $value - 4e-10 <= 1e-12}
} 1

# The stand-in takes the clock's time at the end of its ramp, 42 ps late
test constraint-settle {the settling time comes from the passing end} {
    format %.3g [dict get [search good] settle_q]
} 3.51e-10

test constraint-never-fails {a failing end that passes} -body {
    search good {ends {0.5e-9 1.6e-9}}
} -returnCodes error -match glob -result {*never fails: the lower end 5e-10 passes*}

test constraint-garbled {a waveform with a unit on its values} -body {
    search garbled
} -returnCodes error -match glob -result {*'1.2V' is not a number*}

test constraint-error {an error printed by ngspice} -body {
    search error
} -returnCodes error -match glob -result {*ngspice says 'Error: timestep too small'*}

test constraint-job {a job file without its outputs} -body {
    search good {outputs {}}
} -returnCodes error -match glob -result {*gives no outputs to judge*}

cleanupTests
