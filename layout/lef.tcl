if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "lef.tcl: set CELL to the cell to write"
    exit 1
}
set cell $env(CELL)
set source build/mag/$cell.mag
if {![file exists $source]} {
    puts stderr "lef.tcl: $source is missing"
    exit 1
}

file mkdir build/lef
load $source
lef write build/lef/$cell.lef -toplayer
quit -noprompt
