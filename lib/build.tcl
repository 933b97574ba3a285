set lib [file dirname [file normalize [info script]]]
source $lib/common.tcl
foreach generator {ratioed_inverter ptap_ring nwell_ring centroid_pair cascode_mirror mim_array trim_string \
        pnp_bias dnwell_ring} {
    source $lib/$generator.tcl
}
source $lib/examples.tcl

# An example that wraps another (enclose) reads that one's ports from its
# saved .mag, so the inner example is drawn and saved first. The guard's
# cells are drawn the same way.

proc build_example {cell} {
    global examples guard_cells
    set cells [dict merge $examples $guard_cells]
    if {![dict exists $cells $cell]} {
        error "no example or guard cell named $cell"
    }
    lassign [dict get $cells $cell] generator params
    if {[dict exists $params enclose]} {
        build_example [dict get $params enclose]
    }
    $generator $cell {*}$params
    save $cell
    writeall force
}

set cell $env(CELL)
if {[catch {build_example $cell} message]} {
    puts stderr "build.tcl: $cell: $message"
    exit 1
}
load $cell
gds write $cell.gds
quit -noprompt
