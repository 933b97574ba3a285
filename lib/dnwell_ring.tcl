source [file join [file dirname [info script]] ptap_ring.tcl]

# DEEP N-WELL RING
# The opening is the hole in the n-well ring. The deep n-well fills the
# hole and runs under the ring, and ring is the width of the tap diffusion,
# which sits in the middle of the n-well.
#
# Inside the deep n-well the p-well is no longer the substrate. Magic draws
# it from GDS only round diffusion and closes gaps under 0.84 um, so the
# enclosed cell must tap its own nfets that closely, or their bodies float
# in the extraction.

proc dnwell_ring {cell args} {
    set p [dict merge {width 8 height 8 ring 0.6 port vddio enclose "" margin 1.0} $args]
    ring_check dnwell_ring $p

    load $cell -force
    units microns

    # The kit asks the n-well to overlap the deep n-well edge by 1.03 um
    # inside, here 1.1 um, and by 0.4 um outside. The tap gets at least the
    # 0.4 um of n-well that the other rings give it.
    set inside 1.1
    set outside 0.4
    set ring [dict get $p ring]
    set well [expr {max($ring + 0.8, $inside + $outside)}]
    lassign [ring_opening $p] x1 y1 x2 y2
    ring_frame nwell $x1 $y1 $x2 $y2 $well

    set deep [expr {$well - $outside}]
    rect dnwell [expr {$x1 - $deep}] [expr {$y1 - $deep}] [expr {$x2 + $deep}] [expr {$y2 + $deep}]

    set gap [expr {($well - $ring) / 2.0}]
    set x1 [expr {$x1 - $gap}]
    set y1 [expr {$y1 - $gap}]
    set x2 [expr {$x2 + $gap}]
    set y2 [expr {$y2 + $gap}]
    tap_frame mvnsubdiff mvnsubdiffcont $x1 $y1 $x2 $y2 $ring
    dnwell_ports $p $x1 $y1 $x2 $y2

    select top cell
}

# PORTS
# The ports of the enclosed cell are labelled again in the same order. A
# cell with no port of the ring's own name gets one on the bottom side of
# the ring, after its own ports.

proc dnwell_ports {p x1 y1 x2 y2} {
    set port [dict get $p port]
    set enclose [dict get $p enclose]
    set ring [dict get $p ring]
    if {$enclose eq ""} {
        ring_ports $p $x1 $y1 $x2 $y2
        return
    }

    set tie [enclosed_ports $enclose $port]
    if {$tie eq ""} {
        pin $port metal1 [expr {$x1 - $ring}] [expr {$y1 - $ring}] [expr {$x2 + $ring}] $y1
    } else {
        dnwell_tie $enclose $port $tie [expr {$x1 - $ring / 2.0}] [expr {$x2 + $ring / 2.0}]
    }
}

# TIE TO THE PORT
# The strap leaves the end of the port's label that is nearer a side of
# the ring and runs straight to that side, in metal2 or else in metal3,
# whichever keeps 0.3 um from every shape of the enclosed cell's top level.
# A strap from the middle of the label, as ring_ports draws it, would cross
# the input risers of a trim string. Shapes inside the kit's device cells
# are not looked at, so LVS has the last word.

proc dnwell_tie {enclose port label left right} {
    lassign $label layer lx1 ly1 lx2 ly2
    if {$layer ne "metal1" || $lx2 - $lx1 < 0.4 || $ly2 - $ly1 < 0.32} {
        error "dnwell_ring: port $port of $enclose must be labelled on metal1 at least 0.4 by 0.32 um to take a via"
    }
    set ty [expr {($ly1 + $ly2) / 2.0}]
    if {$lx1 - $left < $right - $lx2} {
        set tx [expr {$lx1 + 0.2}]
        set side $left
    } else {
        set tx [expr {$lx2 - 0.2}]
        set side $right
    }
    set strap [list [expr {min($tx, $side) - 0.2}] [expr {$ty - 0.2}] \
                    [expr {max($tx, $side) + 0.2}] [expr {$ty + 0.2}]]
    set pad [list [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]]

    set rects [mag_rects $enclose.mag]
    if {[dnwell_clear $rects metal2 $strap]} {
        foreach x [list $tx $side] {
            via1_at $x $ty
        }
        rect metal2 {*}$strap
    } elseif {[dnwell_clear $rects metal2 $pad] && [dnwell_clear $rects metal3 $strap]} {
        foreach x [list $tx $side] {
            via1_at $x $ty
            via2_at $x $ty
        }
        rect metal3 {*}$strap
    } else {
        error "dnwell_ring: no free metal2 or metal3 path from port $port of $enclose to the ring"
    }
}

proc dnwell_clear {rects layer box} {
    lassign $box x1 y1 x2 y2
    if {![dict exists $rects $layer]} {
        return 1
    }
    foreach r [dict get $rects $layer] {
        lassign $r rx1 ry1 rx2 ry2
        if {$rx1 < $x2 + 0.3 && $rx2 > $x1 - 0.3 && $ry1 < $y2 + 0.3 && $ry2 > $y1 - 0.3} {
            return 0
        }
    }
    return 1
}
