if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "lef.tcl: set CELL to the cell to write"
    exit 1
}
set cell $env(CELL)
set source build/mag/$cell.mag
set target build/lef/$cell.lef
if {![file exists $source]} {
    puts stderr "lef.tcl: $source is missing"
    exit 1
}

# Magic exits with status 0 after an uncaught error in its script, so every
# step is caught and the LEF is deleted before exit 1
if {[catch {
    source layout/lib/lef_pins.tcl
    file mkdir build/lef
    file delete $target
    load $source
    lef write $target

    # PINS ON METAL1
    # With -toplayer Magic gives a pin by its top metal and its poly, which
    # puts Metal1 under OBS where a jumper exists. The full abstract is
    # written instead and its pins are cut down to Metal1 here.
    set channel [open $target]
    set text [read $channel]
    close $channel
    set text [lef_pins::rewrite $text]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    file delete $target
    puts stderr "lef.tcl: $cell: $message"
    exit 1
}
quit -noprompt
