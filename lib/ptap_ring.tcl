# P-TAP RING
# The opening is the space inside the tap diffusion.

proc ptap_ring {cell args} {
    set p [dict merge {width 4 height 4 ring 0.6 port vss enclose "" margin 1.2} $args]
    ring_check ptap_ring $p

    load $cell -force
    units microns

    lassign [ring_opening $p] x1 y1 x2 y2
    tap_frame mvpsubdiff mvpsubdiffcont $x1 $y1 $x2 $y2 [dict get $p ring]
    ring_ports $p $x1 $y1 $x2 $y2

    select top cell
}

# PARAMETERS
# Sizes are whole multiples of 10 nm, so that half of each still falls on
# the 5 nm grid and the ring stays symmetric about the origin.

proc ring_check {generator p} {
    foreach key {width height ring} {
        set value [dict get $p $key]
        if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            error "$generator: $key must be a multiple of 0.01 um"
        }
    }
    if {[dict get $p ring] < 0.41} {
        error "$generator: ring must be at least 0.41 um to hold a contact"
    }
    if {[dict get $p width] < 1 || [dict get $p height] < 1} {
        error "$generator: the opening must be at least 1 um wide and high"
    }
}

# CONTACTED TAP FRAME
# Diffusion, local interconnect and metal1 each cover the whole frame, and the
# contact strips are inset by the tap's 0.12 um enclosure of a contact. The
# side strips stop 0.2 um short of the top and bottom ones, so that every
# strip stays a rectangle of its own in which Magic centres its cuts, and
# cuts of neighbouring strips keep the licon and mcon spacing.

proc tap_frame {diff cont x1 y1 x2 y2 ring} {
    set ox1 [expr {$x1 - $ring}]
    set oy1 [expr {$y1 - $ring}]
    set ox2 [expr {$x2 + $ring}]
    set oy2 [expr {$y2 + $ring}]

    foreach layer [list $diff locali metal1] {
        ring_frame $layer $x1 $y1 $x2 $y2 $ring
    }

    set inset 0.12
    set gap 0.2
    foreach layer [list $cont viali] {
        rect $layer [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$ox1 + $inset}] [expr {$y2 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]
        set sy1 [expr {$y1 - $inset + $gap}]
        set sy2 [expr {$y2 + $inset - $gap}]
        rect $layer [expr {$ox1 + $inset}] $sy1 [expr {$x1 - $inset}] $sy2
        rect $layer [expr {$x2 + $inset}] $sy1 [expr {$ox2 - $inset}] $sy2
    }
}

proc ring_frame {layer x1 y1 x2 y2 ring} {
    set ox1 [expr {$x1 - $ring}]
    set oy1 [expr {$y1 - $ring}]
    set ox2 [expr {$x2 + $ring}]
    set oy2 [expr {$y2 + $ring}]
    rect $layer $ox1 $oy1 $ox2 $y1
    rect $layer $ox1 $y2 $ox2 $oy2
    rect $layer $ox1 $y1 $x1 $y2
    rect $layer $x2 $y1 $ox2 $y2
}

# OPENING
# Around an enclosed cell the opening is its bounding box grown by margin.

proc ring_opening {p} {
    set enclose [dict get $p enclose]
    if {$enclose eq ""} {
        set x [expr {[dict get $p width] / 2.0}]
        set y [expr {[dict get $p height] / 2.0}]
        return [list [expr {-$x}] [expr {-$y}] $x $y]
    }
    getcell $enclose child 0 0 parent 0um 0um
    identify xcore
    select cell xcore
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set grow [dict get $p margin]
    list [on_grid [expr {$bx1 - $grow}]] [on_grid [expr {$by1 - $grow}]] \
         [on_grid [expr {$bx2 + $grow}]] [on_grid [expr {$by2 + $grow}]]
}

# PORTS
# A bare ring carries its own port on the bottom side. A ring around a cell
# labels every port of that cell again, in the same order, because ports
# must be labelled in the top cell, and ties itself to the port that its
# port parameter names with a metal3 strap to the nearer side.

proc ring_ports {p x1 y1 x2 y2} {
    set ring [dict get $p ring]
    set port [dict get $p port]
    set enclose [dict get $p enclose]
    if {$enclose eq ""} {
        pin $port metal1 [expr {$x1 - $ring}] [expr {$y1 - $ring}] [expr {$x2 + $ring}] $y1
        return
    }

    set label [enclosed_ports $enclose $port]
    if {$label eq ""} {
        error "ring: $enclose has no port $port to tie the ring to"
    }

    lassign $label - lx1 ly1 lx2 ly2
    set tx [expr {($lx1 + $lx2) / 2.0}]
    set ty [expr {($ly1 + $ly2) / 2.0}]
    if {$tx - $x1 < $x2 - $tx} {
        set side [expr {$x1 - $ring / 2.0}]
    } else {
        set side [expr {$x2 + $ring / 2.0}]
    }
    foreach x [list $tx $side] {
        via1_at $x $ty
        via2_at $x $ty
    }
    rect metal3 [expr {min($tx, $side) - 0.2}] [expr {$ty - 0.2}] [expr {max($tx, $side) + 0.2}] [expr {$ty + 0.2}]
}

# Labels every port of the enclosed cell again and returns the layer and
# label box of the port named, or nothing when the cell has no such port.

proc enclosed_ports {enclose port} {
    set found {}
    foreach label [mag_ports $enclose.mag] {
        lassign $label name layer lx1 ly1 lx2 ly2 class
        pin $name $layer $lx1 $ly1 $lx2 $ly2 $class
        if {$name eq $port} {
            set found [list $layer $lx1 $ly1 $lx2 $ly2]
        }
    }
    return $found
}
