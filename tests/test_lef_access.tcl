package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks lef_access.tcl]

set cases [file join $root tests cases]

proc case_path {name} {
    return [file join $::cases lef_access_$name.lef]
}

# Report lines and faults of one case file, paths cut to the file name
proc access {name args} {
    set result [lef_access::check [list [case_path $name]] $args]
    set faults {}
    foreach fault [dict get $result faults] {
        lappend faults [string map [list "[case_path $name]: " ""] $fault]
    }
    return [list [dict get $result lines] $faults]
}

# Runs the body with one template figure changed, and puts it back after
proc with_figure {name value body} {
    set saved [set slice::$name]
    set slice::$name $value
    try {
        return [uplevel 1 $body]
    } finally {
        set slice::$name $saved
    }
}

# METAL1 ENCLOSURE
test lef-access-pad {a pad 0.05 past the cut left and right and 0.01 above and below} {
    access pad
} {{{pad A: 0.480 1.680}} {}}

# 2.1 - 0.105 comes out a hair below 1.995 in floating point
test lef-access-pad-track5 {the same pad on track 5} {
    access pad_track5
} {{{pad_track5 A: 0.480 2.100}} {}}

test lef-access-pad-short {a pad 0.045 past the cut on the left} {
    access pad_short
} {{{pad_short A: none}} {{pad_short: pin A has no Via1 site, its Metal1 encloses a cut at no grid point}}}

test lef-access-pad-tall {a pad 0.05 past the cut above and below and 0.01 at the sides} {
    access pad_tall
} {{{pad_tall A: 0.480 1.680}} {}}

test lef-access-pad-tall-short {a pad 0.045 past the cut below} {
    lindex [access pad_tall_short] 0
} {{pad_tall_short A: none}}

test lef-access-pad-thin {a pad 0.005 past the cut below} {
    lindex [access pad_thin] 0
} {{pad_thin A: none}}

test lef-access-joint {a cut over the joint of two abutting rectangles} {
    access joint
} {{{joint A: 0.480 1.680}} {}}

test lef-access-gap {a cut over a gap of 0.005 between two rectangles} {
    lindex [access gap] 0
} {{gap A: none}}

test lef-access-strips {sites come sorted whatever the order of the rectangles} {
    access strips
} {{{strips A: 0.480 0.840, 0.480 1.260, 0.480 1.680, 0.480 2.100, 0.960 0.840, 0.960 1.260, 0.960 1.680, 0.960 2.100}} {}}

# METAL2 SPACE
test lef-access-covered {OBS Metal2 over the only site} {
    access covered
} {{{covered A: none}} {{covered: pin A has no Via1 site, enclosed cuts 1, landings in the rail band 0, landings within 0.210 of other Metal2 1}}}

# The landing's top edge comes out a hair above 2.04 in floating point
test lef-access-metal2-far {OBS Metal2 moved up to 0.21 above the landing} {
    access metal2_far
} {{{metal2_far A: 0.480 1.680}} {}}

test lef-access-metal2-near {OBS Metal2 moved up to 0.205 above the landing} {
    lindex [access metal2_near] 0
} {{metal2_near A: none}}

test lef-access-near-first {Metal2 0.205 right and 0.21 left of the landing} {
    lindex [access metal2_near_first] 0
} {{metal2_near_first A: none}}

test lef-access-near-last {Metal2 0.21 left and 0.205 right of the landing} {
    lindex [access metal2_near_last] 0
} {{metal2_near_last A: none}}

test lef-access-diagonal-far {Metal2 0.15 off in both x and y is 0.212 away} {
    access diagonal_far
} {{{diagonal_far A: 0.480 1.680}} {}}

test lef-access-diagonal-near {Metal2 0.145 off in x and 0.15 in y is 0.209 away} {
    lindex [access diagonal_near] 0
} {{diagonal_near A: none}}

test lef-access-own-metal2 {Metal2 of the pin's own port beside the site} {
    access own_metal2
} {{{own_metal2 A: 0.480 1.680} {own_metal2 B: 1.440 1.680}} {}}

test lef-access-other-metal2 {the same Metal2 in the port of another pin} {
    access other_metal2
} {{{other_metal2 A: none} {other_metal2 B: 1.440 1.680}} {{other_metal2: pin A has no Via1 site, enclosed cuts 1, landings in the rail band 0, landings within 0.210 of other Metal2 1}}}

# LANDING AND RAIL BAND
# The template's landing stays 0.125 um clear of the band, so these cases
# stretch it to reach the band edge
test lef-access-band-low-edge {a landing ending exactly at the bottom band} {
    with_figure landing {0.20 0.97} { access band_low }
} {{{band_low A: 0.480 0.840}} {}}

test lef-access-band-low-in {a landing 0.005 into the bottom band} {
    with_figure landing {0.20 0.98} { access band_low }
} {{{band_low A: none}} {{band_low: pin A has no Via1 site, enclosed cuts 1, landings in the rail band 1, landings within 0.210 of other Metal2 0}}}

test lef-access-band-high-edge {a landing ending exactly at the top band} {
    with_figure landing {0.20 0.97} { access band_high }
} {{{band_high A: 0.480 2.940}} {}}

test lef-access-band-high-in {a landing 0.005 into the top band} {
    lindex [with_figure landing {0.20 0.98} { access band_high }] 0
} {{band_high A: none}}

test lef-access-figure-restored {the template's landing is put back} {
    set slice::landing
} {0.20 0.72}

test lef-access-metal3-band {OBS Metal3 0.005 into the bottom band} {
    access metal3_band
} {{{metal3_band A: 0.480 1.680}} {{metal3_band: OBS Metal3 0.000 0.350 0.960 0.550 reaches into the rail band}}}

test lef-access-metal3-edge {OBS Metal3 ending exactly at both band edges} {
    access metal3_edge
} {{{metal3_edge A: 0.480 1.680}} {}}

test lef-access-via2-band {OBS Via2 0.005 into the top band} {
    lindex [access via2_band] 1
} {{via2_band: OBS Via2 0.100 3.430 0.290 3.620 reaches into the rail band}}

test lef-access-pin-metal2-band {pin Metal2 in the band} {
    lindex [access pin_metal2_band] 1
} {{pin_metal2_band: PIN A Metal2 0.380 0.350 0.580 1.785 reaches into the rail band}}

# MACROS AND PINS
test lef-access-height {a macro 3.92 um high} {
    lindex [access height] 1
} {{height: height 3.920 is not the slice height 3.780}}

test lef-access-power {a power pin needs no site} {
    access power
} {{{power A: 0.480 1.680}} {}}

test lef-access-tap {a macro with power pins alone} {
    access tap
} {{{tap: no signal pin}} {}}

test lef-access-no-pin {a macro with no PIN} {
    lindex [access no_pin] 1
} {{no_pin: no PIN}}

test lef-access-no-metal1 {a pin with Metal2 alone} {
    lindex [access no_metal1] 1
} {{no_metal1: pin A has no Metal1 PORT rectangle} {no_metal1: pin A has no Via1 site, its Metal1 encloses a cut at no grid point}}

test lef-access-kit-style {header, SITE, PROPERTY, NETEXPR and comments as the kit writes them} {
    access kit_style
} {{{kit_style A: 0.480 1.680}} {}}

test lef-access-mask {RECT MASK is read in a port and in OBS} {
    access mask
} {{{mask A: none}} {{mask: pin A has no Via1 site, enclosed cuts 1, landings in the rail band 0, landings within 0.210 of other Metal2 1}}}

test lef-access-pick {only the named macro is judged} {
    access two_macros good
} {{{good A: 0.480 1.680}} {}}

test lef-access-pick-all {both macros without a name} {
    access two_macros
} {{{good A: 0.480 1.680} {bad A: none}} {{bad: pin A has no Via1 site, its Metal1 encloses a cut at no grid point}}}

test lef-access-pick-missing {a named macro that no file holds} {
    access two_macros good nokit_inv_1
} {{{good A: 0.480 1.680}} {{MACRO nokit_inv_1 is not in the files}}}

# REFUSED FILES
test lef-access-garbled {a RECT with three numbers} {
    access garbled
} {{} {{line 8: 'RECT 0.335 1.575 0.625 ;' is not understood}}}

test lef-access-two-lines {a RECT over two lines} {
    access two_lines
} {{} {{line 8: 'RECT 0.335 1.575' is not understood}}}

test lef-access-empty {an empty file} {
    access empty
} {{} {{LEF text is empty}}}

test lef-access-header-only {a file with no MACRO} {
    access header_only
} {{} {{LEF text holds no MACRO}}}

test lef-access-missing {a file that does not exist} {
    access missing
} {{} {{cannot be read}}}

test lef-access-no-file {no file at all} {
    dict get [lef_access::check {}] faults
} {{no LEF file given}}

test lef-access-polygon {POLYGON is refused} -body {
    lindex [access polygon] 1
} -match glob -result {{line 8: 'POLYGON *' in PORT of pin A of polygon is not understood}}

test lef-access-via {VIA is refused} {
    lindex [access via] 1
} {{line 13: 'VIA 0.480 2.520 Via1_VV ;' in OBS of via is not understood}}

test lef-access-origin {ORIGIN other than 0 0 is refused} {
    lindex [access origin] 1
} {{line 3: ORIGIN 0.480 0 of origin is not handled}}

test lef-access-gatpoly {a layer below Metal1 is refused} {
    lindex [access gatpoly] 1
} {{line 9: layer GatPoly is not handled}}

test lef-access-no-end {a file cut before END LIBRARY} {
    lindex [access no_end] 1
} {{the text ends without END LIBRARY}}

test lef-access-open-pin {a PIN that is not closed} {
    lindex [access open_pin] 1
} {{line 10: 'END open_pin' does not close PIN A}}

# COMMAND LINE
proc run_check {args} {
    set script [file join $::root checks lef_access.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code [lsearch -inline -glob [split $output \n] {lef access:*}]]
}

test lef-access-exit-pass {a passing file exits with 0} {
    run_check [case_path pad]
} {0 {lef access: 0 faults}}

test lef-access-exit-fault {a fault exits with 1} {
    run_check -macro bad [case_path two_macros]
} {1 {lef access: 1 fault}}

test lef-access-exit-missing {a missing file exits with 1} {
    run_check [case_path missing]
} {1 {lef access: 1 fault}}

test lef-access-exit-option {an unknown option exits with 1} {
    lindex [run_check -layer Metal2 [case_path pad]] 0
} 1

cleanupTests
