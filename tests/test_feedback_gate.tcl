package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study feedback_gate.tcl]

set cases [file join $root tests cases]
set schematic [file join $root cells zx_tia_1.cdl]

testConstraint pdk [info exists ::env(PDK_ROOT)]

# SCHEMATIC
test gate-schematic {the feedback gate as drawn} {
    set devices [study::devices $schematic zx_tia_1]
    set n [study::device $devices MNF]
    set p [study::device $devices MPF]
    list [dict get $n gate] [dict get $n w] [dict get $p gate] [dict get $p w] [dict get $p l] [dict size $devices]
} {EN 0.74 en_b 1.12 0.13 12}

test gate-instances {devices become kit subcircuits with renamed nodes} {
    set devices [study::devices $schematic zx_tia_1]
    study::instance_lines $devices {MNA} inv_ {A t sense t VSS 0}
} {{xinv_mna t t 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=3}}

test gate-schematic-garbled {a width without a unit fails} -body {
    study::devices [file join $cases study_tia_garbled.cdl] zx_tia_1
} -returnCodes error -match glob -result {*study_tia_garbled.cdl:2: w of MNA is not in um ('0.74')}

test gate-schematic-other {a schematic without the cell fails} -body {
    study::devices [file join $root cells zx_xpt_1.cdl] zx_tia_1
} -returnCodes error -match glob -result {*has no subcircuit zx_tia_1}

test gate-schematic-missing {a missing schematic fails} -body {
    study::devices [file join $cases no_such.cdl] zx_tia_1
} -returnCodes error -match glob -result {cannot read *}

test gate-device-missing {a device that the schematic lacks} -body {
    study::device [study::devices $schematic zx_tia_1] MNX
} -returnCodes error -result {the schematic has no device MNX}

test gate-fixed {no negative zero} {
    list [study::fixed -0.01 1] [study::fixed -0.06 1] [study::fixed 0.5998 4]
} {0.0 -0.1 0.5998}

# SMALL SIGNAL
test gate-conductance {2 uA over a 2 mV step is 1 mS} {
    feedback_gate::conductance -1e-6 1e-6 1e-3 probe
} 0.001

test gate-conductance-swapped {currents in the wrong order give a negative conductance, which fails} -body {
    feedback_gate::conductance 1e-6 -1e-6 1e-3 probe
} -returnCodes error -match glob -result {probe: the conductance is not positive*}

test gate-conductance-step {a zero step fails} -body {
    feedback_gate::conductance -1e-6 1e-6 0 probe
} -returnCodes error -result {probe: the step must be positive}

test gate-conductance-garbled {a current that is not a number fails} -body {
    feedback_gate::conductance -1e-6 nan 1e-3 probe
} -returnCodes error -result {probe: 'nan' is not a number}

test gate-capacitance {10 fF at 1 GHz} {
    format %.3f [expr {[feedback_gate::capacitance [expr {2 * acos(-1) * 1e9 * 10e-15}] 1e9 probe] * 1e15}]
} 10.000

test gate-capacitance-negative {a negative capacitance fails} -body {
    feedback_gate::capacitance -1e-6 1e9 probe
} -returnCodes error -match glob -result {probe: the capacitance is not positive*}

# DAMPING
# C_i/C_o = g_m/G_o = 10 and G_f = G_o is exactly critical, with both roots of 4.29 at G_f
test gate-damping-critical {4.28 and 4.30 at their limit} {
    set result [feedback_gate::damping 10 1 0 1 1 10]
    lmap key {cap_ratio gain eq428_ratio zeta_eq428 eq430_holds gf_low gf_high} {
        format %.4f [dict get $result $key]
    }
} {10.0000 10.0000 1.0000 1.0000 1.0000 1.0000 1.0000}

test gate-damping-past {C_i just past g_m/G_o times C_o leaves no real G_f} {
    set result [feedback_gate::damping 10.01 1 0 1 1 10]
    list [dict get $result eq430_holds] [dict exists $result gf_low]
} {0 0}

test gate-damping-inside {C_i just inside the limit keeps both roots} {
    set result [feedback_gate::damping 9.99 1 0 1 1 10]
    list [dict get $result eq430_holds] [expr {[dict get $result gf_low] < [dict get $result gf_high]}]
} {1 1}

test gate-damping-roots {the roots of 4.29 satisfy 4.28} {
    set result [feedback_gate::damping 15e-15 13e-15 0 120e-6 44e-6 750e-6]
    lmap key {gf_low gf_high} {
        set gf [dict get $result $key]
        format %.6f [dict get [feedback_gate::damping 15e-15 13e-15 0 $gf 44e-6 750e-6] eq428_ratio]
    }
} {1.000000 1.000000}

test gate-damping-full {two-pole damping factor and natural frequency, C_f zero and not} {
    set bare [feedback_gate::damping 10 1 0 1 1 10]
    set loaded [feedback_gate::damping 10 1 1 1 1 10]
    list [format %.5f [dict get $bare zeta_full]] [format %.5f [dict get $loaded zeta_full]] \
        [format %.5f [dict get $bare natural_frequency]]
} {1.00114 1.05272 0.16692}

test gate-damping-negative {a negative capacitance fails} -body {
    feedback_gate::damping 10 -1 0 1 1 10
} -returnCodes error -result {capacitances and conductances must be positive}

test gate-damping-garbled {a garbled conductance fails} -body {
    feedback_gate::damping 10 1 0 1 x 10
} -returnCodes error -result {damping: 'x' is not a number}

test gate-damping-cf {a negative C_f fails} -body {
    feedback_gate::damping 10 1 -1 1 1 10
} -returnCodes error -result {C_f must not be negative}

test gate-resistances {4.26 and 4.27} {
    list [format %.4f [feedback_gate::input_resistance 1 1 10]] [format %.4f [feedback_gate::transresistance 1 1 10]]
} {0.1818 -0.8182}

# REPORT
set good {drawn_minus -120e-9 drawn_plus 120e-9 square_minus -140e-9 square_plus 140e-9
    gm_minus -0.75e-6 gm_plus 0.75e-6 go_minus -44e-9 go_plus 44e-9 vlt 0.6 amp_a 0.6
    y_aa 1.0e-4 y_sa -1.0e-5 y_ss 1.0e-4 y_as -1.0e-5}

test gate-report {the drawn gate's conductance and the damping lines} {
    set lines [feedback_gate::report probe $good]
    list [lindex $lines 0] [llength [lsearch -all $lines probe.damping.*]]
} {{probe.gate.gf_uS = 120.0} 9}

test gate-report-missing {a run without the AC values fails} -body {
    feedback_gate::report probe [dict remove $good y_ss]
} -returnCodes error -result {probe: no value for y_ss}

test gate-deck {the deck carries the drawn and the square gate} -constraints pdk -body {
    set corner [corner::lookup [file join $root spec zexbar.limits.toml] slow_1p08V_125C]
    set deck [feedback_gate::deck [dict merge $corner {temp -40}] probe [study::devices $schematic zx_tia_1]]
    list [regexp {xpdrawn_plus drawn_plus 0 mid vdd sg13_lv_pmos w=1.12u} $deck] \
        [regexp {xnsquare_minus square_minus vdd mid 0 sg13_lv_nmos w=1.0u} $deck] \
        [regexp {\.temp -40} $deck] [regexp {vdrawn_plus drawn_plus 0 0.541} $deck]
} -result {1 1 1 1}

cleanupTests
