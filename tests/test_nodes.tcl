package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim nodes.tcl]
set cases [file join $root tests cases]

proc read_case {name {cdl nodes_cell.cdl} {cell nodes_cell}} {
    nodes::read [file join $::cases $name] [file join $::cases $cdl] $cell
}

# SCHEMATIC
test nodes-cdl-ports {ports are read across a continuation line} {
    dict get [nodes::subcircuit [file join $cases nodes_cell.cdl] nodes_cell] ports
} {D CLK RESET_B Q VDD VSS}

test nodes-cdl-internal {internal nets are the device nets that are not ports} {
    nodes::internal [file join $cases nodes_cell.cdl] nodes_cell
} {d_b m0 m1 m2 m3 rst1 rst2}

# READING
test nodes-forward {a small latch reads with its attributes} {
    set table [read_case nodes_forward.nodes]
    list [dict size $table] [dict get $table m2] [dict get $table d_b]
} {7 {kind storage latch master write yes partner m0 path yes} {kind other path yes}}

test nodes-pairs {partners give each pair once, sorted} {
    nodes::pairs [read_case nodes_forward.nodes]
} {{m0 m2} {m1 m3} {rst1 rst2}}

test nodes-pairs-reverse {pairs listed second first give the same list} {
    nodes::pairs [read_case nodes_reverse.nodes]
} {{m0 m2} {m1 m3} {rst1 rst2}}

test nodes-project {the flip-flop's node file matches its schematic} {
    set table [nodes::read [file join $root cells zx_sedfr_dice_1.nodes] \
        [file join $root cells zx_sedfr_dice_1.cdl] zx_sedfr_dice_1]
    set writers {}
    set off_path {}
    dict for {net entry} $table {
        if {[dict exists $entry write] && [dict get $entry write] eq "yes"} { lappend writers $net }
        if {[dict get $entry path] eq "no"} { lappend off_path $net }
    }
    list [dict size $table] [lsort $writers] [lsort $off_path] [llength [nodes::pairs $table]]
} {34 {m0 m2 s0 s2} {clk_s1 clk_s2 s1 s3 sw1_n sw1_p sw2_n sw2_p} 6}

# REFUSALS
test nodes-extra {a net that is not in the schematic is refused} -body {
    read_case nodes_extra.nodes
} -returnCodes error -match glob -result {*nodes_extra.nodes:8: clk_b is not an internal net of nodes_cell*}

test nodes-missing {an internal net left out is refused} -body {
    read_case nodes_missing.nodes
} -returnCodes error -match glob -result {*nodes_missing.nodes: internal nets of nodes_cell not listed: d_b}

test nodes-partner-kind {a storage node paired with a reset driver is refused} -body {
    read_case nodes_partner_kind.nodes
} -returnCodes error -match glob -result {*nodes_partner_kind.nodes:1: partner rst1 of m0 is of kind reset, not storage}

test nodes-asymmetric {a partner that names another net is refused} -body {
    read_case nodes_asymmetric.nodes
} -returnCodes error -match glob -result {*nodes_asymmetric.nodes:1: m0 names m2 as partner, but m2 names m1}

test nodes-write {write nodes that are not partners are refused} -body {
    read_case nodes_write.nodes
} -returnCodes error -match glob -result {*: write nodes m0 and m1 of the master latch are not partners}

test nodes-garbled {a word without an equals sign is refused} -body {
    read_case nodes_garbled.nodes
} -returnCodes error -match glob -result {*nodes_garbled.nodes:2: 'partner' is not key=value}

test nodes-value {a value outside its set is refused} -body {
    read_case nodes_value.nodes
} -returnCodes error -match glob -result {*nodes_value.nodes:4: write=maybe is not one of yes, no}

test nodes-twice {a net listed twice is refused} -body {
    read_case nodes_twice.nodes
} -returnCodes error -match glob -result {*nodes_twice.nodes:8: d_b is already listed on line 7}

test nodes-empty {a file of comments only is refused} -body {
    read_case nodes_empty.nodes
} -returnCodes error -match glob -result {*nodes_empty.nodes lists no nets}

test nodes-no-file {a missing node file is refused} -body {
    read_case nodes_none.nodes
} -returnCodes error -match glob -result {cannot read *nodes_none.nodes}

test nodes-no-cell {a schematic without the cell is refused} -body {
    read_case nodes_forward.nodes nodes_cell.cdl zx_sedfr_dice_1
} -returnCodes error -match glob -result {*nodes_cell.cdl has no subcircuit zx_sedfr_dice_1}
