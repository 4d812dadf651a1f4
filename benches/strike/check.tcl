set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches strike run.tcl]

namespace eval strike_check {

    variable cell zx_sedfr_dice_1
    variable corner_name typ_1p20V_25C
    variable library_name zexbar_typ_1p20V_25C

    # The reference strike: s2 taken down while the cell holds 0, clock low
    variable strike {case hold net s2 stored 0 clock low offset "" sense down id 0}

    # LIMITS
    # The bench runs with a 50 ps step ceiling, the hand deck at 1 ps
    variable charge_limit 0.01      ;# fraction of the specification's charge
    variable extreme_limit 0.03     ;# V
    variable glitch_limit 0.1       ;# fraction of the hand deck's time
    variable capacitance 1e-12      ;# of the hand deck's charge check

    variable hand_names {s2_lowest charge_end q_wrong q_end q_n_end s0_end s1_end s2_end s3_end m0_end m1_end m2_end m3_end}

    proc usage {} {
        return "usage: tclsh benches/strike/check.tcl -lib TYPICAL.lib -netlist zx_sedfr_dice_1.spice -deck DECK.sp -run FOLDER"
    }

    # The hand deck's netlist line pointed at the netlist given; its kit cells
    # come from ngspice's source path
    proc deck_text {text netlist} {
        variable cell
        set lines [split $text \n]
        set found [lsearch -all -regexp $lines "^\\.include\\s.*$cell\\.spice"]
        if {[llength $found] != 1} {
            error "the deck has [llength $found] .include lines of $cell, not one"
        }
        return [join [lreplace $lines $found $found ".include \"$netlist\""] \n]
    }

    proc header {corner} {
        return [join [concat [deck::model_lines $corner] [list ".option seed=1" ".temp [dict get $corner temp]" \
            ".param vdd=[dict get $corner vdd]"]] \n]
    }

    # COMPARISONS
    # Each returns a line of the report, or fails with the reason
    proc compare_charge {charge_end vdd} {
        variable capacitance
        variable charge_limit
        set charge $strike::charge
        set simulated [expr {($vdd - $charge_end) * $capacitance}]
        set hand [expr {[pulse::amplitude $charge] * ($pulse::fall - $pulse::rise)}]
        foreach {name value} [list "ngspice's integral" $simulated "the bench's source" $hand] {
            if {abs($value - $charge) > $charge_limit * $charge} {
                error "$name gives [format %.2f [expr {$value * 1e15}]] fC for a pulse of\
                    [format %.0f [expr {$charge * 1e15}]] fC"
            }
        }
        return [format "charge: %.2f fC by ngspice, %.2f fC by hand" [expr {$simulated * 1e15}] [expr {$hand * 1e15}]]
    }

    proc compare_extreme {bench hand} {
        variable extreme_limit
        if {abs($bench - $hand) > $extreme_limit} {
            error "the bench takes the struck node to [format %.3f $bench] V, the hand deck to [format %.3f $hand] V"
        }
        return [format "struck node: %.3f V in the bench, %.3f V by hand" $bench $hand]
    }

    proc compare_glitch {bench hand} {
        variable glitch_limit
        if {$hand <= 0} { error "the hand deck's output never went wrong, so nothing is compared" }
        if {abs($bench - $hand) > $glitch_limit * $hand} {
            error "the bench keeps Q wrong for [format %.0f [expr {$bench * 1e12}]] ps,\
                the hand deck for [format %.0f [expr {$hand * 1e12}]] ps"
        }
        return [format "Q wrong: %.0f ps in the bench, %.0f ps by hand" [expr {$bench * 1e12}] [expr {$hand * 1e12}]]
    }

    # Every end value of the hand deck on its expected side, and the bench's verdict the same
    proc compare_verdict {flipped values expected vdd} {
        set wrong {}
        dict for {name level} $expected {
            set key [string tolower $name]_end
            if {![dict exists $values $key]} { error "the hand deck gives no $key" }
            if {([dict get $values $key] > $vdd / 2.0) != $level} { lappend wrong $name }
        }
        if {$flipped != ([llength $wrong] > 0)} {
            error "the bench says [expr {$flipped ? "flip" : "held"}], the hand deck has\
                [expr {[llength $wrong] ? [join $wrong {, }] : "nothing"}] wrong"
        }
        return "verdict: [expr {$flipped ? "flip" : "held"}] in both"
    }

    # MAIN
    proc main {arguments} {
        variable cell
        variable corner_name
        variable library_name
        variable strike
        variable hand_names
        set options [check::options [usage] $arguments]
        set corner [corner::lookup [file join $::root spec zexbar.limits.toml] $corner_name]
        set vdd [dict get $corner vdd]
        set library [check::library [check::read_file [dict get $options lib]] $library_name $vdd]
        set netlist [file normalize [dict get $options netlist]]
        set run [file normalize [dict get $options run]]
        file delete -force $run
        file mkdir $run
        set header [file join $run header.spice]
        strike::write_text $header "[header $corner]\n"

        logic::load [file join $::root char cells.tcl]
        set entries [strike::load_hardened [file join $::root benches strike cells.tcl]]
        set setup [strike::setup $cell $netlist $header $vdd $library [dict get $entries $cell] [strike::kit_cells]]
        if {[llength [dict get $setup absent]] > 0} {
            error "$netlist lacks [join [dict get $setup absent] {, }]"
        }
        dict set strike time $strike::settle
        lassign [strike::strike_deck [dict get $setup facts] [dict get $setup timing] [dict get $setup circuit] \
            [dict get $setup nodes] [list $strike] $vdd] bench_deck runs
        set hand_deck [deck_text [check::read_file [dict get $options deck]] $netlist]
        set jobs [list \
            [dict create name bench deck $bench_deck expect [lmap name $runs {format %s.steps $name}]] \
            [dict create name hand deck $hand_deck expect $hand_names]]
        set results [pool::run $run $jobs 2 [deck::spiceinit $corner]]

        set row [strike::result $setup $strike [file join [dict get $results bench folder] strike_0.txt] $vdd]
        set values [dict get $results hand values]
        set lines {}
        lappend lines [compare_charge [dict get $values charge_end] $vdd]
        lappend lines [compare_extreme [dict get $row extreme] [dict get $values s2_lowest]]
        lappend lines [compare_glitch [dict get $row glitches Q] [dict get $values q_wrong]]
        lappend lines [compare_verdict [dict get $row flipped] $values [strike::expected [dict get $setup facts] 0] $vdd]
        foreach line $lines { puts $line }
        puts "strike cross-check passed"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {strike_check::main $argv} message]} {
        puts stderr "strike check: $message"
        exit 1
    }
}
