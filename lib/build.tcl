# Draws one example cell, named by the CELL environment variable, into the
# current folder as .mag files and writes its GDS beside them.

set lib [file dirname [file normalize [info script]]]
source $lib/common.tcl
foreach generator {ratioed_inverter ptap_ring nwell_ring} {
    if {[file exists $lib/$generator.tcl]} {
        source $lib/$generator.tcl
    }
}
source $lib/examples.tcl

set cell $env(CELL)
if {![dict exists $examples $cell]} {
    puts stderr "build.tcl: no example named $cell"
    quit -noprompt
}
lassign [dict get $examples $cell] generator params
if {[catch {$generator $cell {*}$params} message]} {
    puts stderr "build.tcl: $cell: $message"
    exit 1
}
save $cell
writeall force
gds write $cell.gds
quit -noprompt
