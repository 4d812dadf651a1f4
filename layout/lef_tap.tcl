# Reads the cell's .mag, which keeps the LEF properties that the GDS loses
set cell $env(CELL)
if {[catch {
    magic::load build/mag/$cell -silent
    file mkdir build/lef
    magic::lef write build/lef/$cell.lef
} message]} {
    puts stderr "$cell: $message"
    exit 1
}
if {![file exists build/lef/$cell.lef]} {
    puts stderr "$cell: no LEF written"
    exit 1
}
quit -noprompt
