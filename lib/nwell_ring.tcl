source [file join [file dirname [info script]] ptap_ring.tcl]

# N-WELL COLLECTOR RING
# The opening is the space inside the n-well, and ring is the width of the
# tap diffusion.

proc nwell_ring {cell args} {
    set p [dict merge {width 8 height 8 ring 0.6 port vddio enclose "" margin 1.0} $args]
    ring_check nwell_ring $p

    load $cell -force
    units microns

    # The kit asks 0.33 um of n-well around a 3.3 V tap, 0.07 um is margin.
    set overlap 0.4
    set ring [dict get $p ring]
    lassign [ring_opening $p] x1 y1 x2 y2
    ring_frame nwell $x1 $y1 $x2 $y2 [expr {$ring + 2 * $overlap}]

    set x1 [expr {$x1 - $overlap}]
    set y1 [expr {$y1 - $overlap}]
    set x2 [expr {$x2 + $overlap}]
    set y2 [expr {$y2 + $overlap}]
    tap_frame mvnsubdiff mvnsubdiffcont $x1 $y1 $x2 $y2 $ring
    ring_ports $p $x1 $y1 $x2 $y2

    select top cell
}
