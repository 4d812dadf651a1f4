package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] template slice.tcl]

# TRACK MAP OF THE TEMPLATE
test slice-1 {the template's maps are sound} {
    slice::faults
} {}

test slice-2 {nine nets on Metal3 do not fit} {
    set map {1 scan_hop 2 scan_clock 3 vss_shield 4 output_line 5 vss_shield
             6 row_return 7 scan_en 8 reset_b 9 loopback}
    slice::map_faults metal3 $map {scan_hop scan_clock output_line row_return scan_en reset_b loopback}
} {{metal3 track 9 of loopback is not routable}}

test slice-3 {a net on the VSS rail track is refused} {
    slice::map_faults metal3 {0 scan_hop 1 spare} {scan_hop}
} {{metal3 track 0 of scan_hop is not routable}}

test slice-4 {two nets on one track} {
    slice::map_faults metal5 {2 scan_en 2 reset_b} {scan_en reset_b}
} {{metal5 track 2 holds both scan_en and reset_b}}

test slice-5 {a missing net} {
    slice::map_faults metal5 {2 scan_en} {scan_en loopback}
} {{metal5 carries loopback on 0 tracks}}

test slice-6 {an unshielded output line, shield below only} {
    slice::map_faults metal3 {3 vss_shield 4 output_line 5 spare} {output_line}
} {{metal3 output line on track 4 has no shield on track 5}}

test slice-7 {an unshielded output line, shield above only} {
    slice::map_faults metal3 {3 spare 4 output_line 5 vss_shield} {output_line}
} {{metal3 output line on track 4 has no shield on track 3}}

test slice-8 {a garbled map} {
    slice::map_faults metal3 {1 scan_hop 2} {scan_hop}
} {{metal3 map is not a list of track and net pairs}}

test slice-9 {a track that is not a number} {
    slice::map_faults metal3 {one scan_hop} {}
} {{metal3 track 'one' is not a number}}

# GEOMETRY
test slice-10 {tracks sit at 0.42 um steps} {
    list [slice::track_y 1] [slice::track_y 8]
} {0.42 3.36}

test slice-11 {a flipped slice mirrors its tracks} {
    set result {}
    foreach k {1 2 3 4 5 6 7 8} {
        set mirrored [slice::track_y [slice::flipped_track $k]]
        lappend result [expr {abs([slice::track_y $k 1] - $mirrored) < 1e-9}]
    }
    set result
} {1 1 1 1 1 1 1 1}

test slice-12 {the output line and its shields keep their order when flipped} {
    set line [slice::track_of metal3 output_line]
    list [slice::flipped_track $line] [lsort [lmap k [slice::track_of metal3 vss_shield] {slice::flipped_track $k}]]
} {5 {4 6}}

test slice-13 {track 9 is refused} -body {
    slice::track_y 9
} -returnCodes error -result {track 9 is not a routable track}

test slice-14 {track 0 is refused} -body {
    slice::track_y 0
} -returnCodes error -result {track 0 is not a routable track}

test slice-15 {the input track lies on the Metal2 pitch} {
    expr {abs(fmod($slice::input_track_x, $slice::pitch)) < 1e-9}
} 1

cleanupTests
