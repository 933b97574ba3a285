source [file join [file dirname [info script]] ptap_ring.tcl]

# VERTICAL PNP ARRAY
# Unit A sits in the centre and every other unit belongs to B. Units are
# placed at the kit's array pitch, where neighbouring collector rings meet.
# Every base ring carries metal1 joined by bridges on all four sides to its
# neighbours or, at the edge, to a metal1 frame drawn where the next base
# ring would be, so every unit sees the same base wiring. The collector
# rings reach the outer p-tap ring through local interconnect under that
# frame. Emitters of a row are strapped in metal2 to metal3 spines on both
# sides, and A leaves on a metal3 column over the centre column.

proc pnp_bias {cell args} {
    set p [dict merge {
        device W3p40L3p40 cols 3 rows 3
        bridge 1 strap 0.8 ring 0.6 margin 0.6
    } $args]
    pnp_check $p
    set cols [dict get $p cols]
    set rows [dict get $p rows]
    set bridge [dict get $p bridge]
    set strap [dict get $p strap]
    set ring [dict get $p ring]
    set device sky130::sky130_fd_pr__pnp_05v5_[dict get $p device]
    set pitch [dict get [${device}_defaults] xstep]

    load $cell -force
    units microns

    # UNITS
    # Rows are counted from the top.
    set unit [pnp_unit $device]
    lassign [dict get $unit centre] cx cy
    set xs {}
    for {set j 0} {$j < $cols} {incr j} {
        lappend xs [expr {($j - $cols / 2) * $pitch}]
    }
    set ys {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend ys [expr {($rows / 2 - $i) * $pitch}]
    }
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            set x [on_grid [expr {[lindex $xs $j] - $cx}]]
            set y [on_grid [expr {[lindex $ys $i] - $cy}]]
            box ${x}um ${y}um ${x}um ${y}um
            magic::gencell $device [expr {$i == $rows / 2 && $j == $cols / 2 ? "xa" : "xb${i}_$j"}]
        }
    }
    select clear

    # OFFSETS FROM A UNIT CENTRE
    set collector [dict get $unit collector]
    lassign [dict get $unit base] base_in base_out
    set emitter [dict get $unit emitter]
    set via [expr {min(1.2, max(0.26, 2 * $emitter - 0.4))}]   ;# via1 field, 0.2 um inside the emitter metal1
    set pad [expr {$via / 2.0 + 0.03}]

    # FRAME AND RING
    # The b frame takes the place of the next base ring out, and the eb
    # spines and the ends of the ea column lie between it and the p-tap ring.
    set x_edge [expr {($cols / 2) * $pitch}]
    set y_edge [expr {($rows / 2) * $pitch}]
    set frame_x [expr {$x_edge + $pitch - $base_out}]
    set frame_y [expr {$y_edge + $pitch - $base_out}]
    set band [expr {$base_out - $base_in}]
    set spine_x1 [expr {$frame_x + $band + 0.4}]
    set spine_x2 [expr {$spine_x1 + $strap}]
    set spine_y1 [expr {$frame_y + $band + 0.4}]
    set spine_y2 [expr {$spine_y1 + $strap}]
    set ring_x [on_grid [expr {$spine_x2 + [dict get $p margin]}]]
    set ring_y [on_grid [expr {$spine_y2 + [dict get $p margin]}]]

    # BASE RINGS AND BRIDGES
    set half_bridge [expr {$bridge / 2.0}]
    set reach [expr {$pitch - $base_out}]
    foreach y $ys {
        foreach x $xs {
            base_tap $x $y $base_in $base_out
            rect metal1 [expr {$x + $base_in}] [expr {$y - $half_bridge}] [expr {$x + $reach}] [expr {$y + $half_bridge}]
            rect metal1 [expr {$x - $reach}] [expr {$y - $half_bridge}] [expr {$x - $base_in}] [expr {$y + $half_bridge}]
            rect metal1 [expr {$x - $half_bridge}] [expr {$y + $base_in}] [expr {$x + $half_bridge}] [expr {$y + $reach}]
            rect metal1 [expr {$x - $half_bridge}] [expr {$y - $reach}] [expr {$x + $half_bridge}] [expr {$y - $base_in}]
        }
    }
    ring_frame metal1 [expr {-$frame_x}] [expr {-$frame_y}] $frame_x $frame_y $band

    # COLLECTOR TIE
    # Local interconnect overlaps the outer collector rings by 0.2 um, well
    # clear of the base rings inside them.
    set array_x [expr {$x_edge + $collector}]
    set array_y [expr {$y_edge + $collector}]
    ring_frame locali [expr {-$array_x + 0.2}] [expr {-$array_y + 0.2}] \
        [expr {$array_x - 0.2}] [expr {$array_y - 0.2}] [expr {$ring_x - $array_x + 0.4}]
    tap_frame psubdiff psubdiffcont [expr {-$ring_x}] [expr {-$ring_y}] $ring_x $ring_y $ring

    # EMITTERS
    foreach y $ys {
        foreach x $xs {
            foreach layer {metal1 metal2} {
                rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
            }
            rect via1 [expr {$x - $via / 2.0}] [expr {$y - $via / 2.0}] [expr {$x + $via / 2.0}] [expr {$y + $via / 2.0}]
        }
    }

    # ROW STRAPS AND SPINES
    # The centre row stops at the pads of the B units beside A.
    set half_strap [expr {$strap / 2.0}]
    set spine [expr {($spine_x1 + $spine_x2) / 2.0}]
    foreach y $ys {
        if {$y == 0} {
            set inner [expr {$pitch - $pad}]
            set spans [list [list [expr {-$spine_x2}] [expr {-$inner}]] [list $inner $spine_x2]]
        } else {
            set spans [list [list [expr {-$spine_x2}] $spine_x2]]
        }
        foreach span $spans {
            lassign $span sx1 sx2
            if {$sx2 <= $sx1} {
                continue
            }
            rect metal2 $sx1 [expr {$y - $half_strap}] $sx2 [expr {$y + $half_strap}]
            foreach x [list [expr {-$spine}] $spine] {
                if {$x > $sx1 && $x < $sx2} {
                    via2_at $x $y
                }
            }
        }
    }
    foreach x [list [expr {-$spine}] $spine] {
        rect metal3 [expr {$x - $half_strap}] [expr {-$spine_y2}] [expr {$x + $half_strap}] $spine_y2
    }

    # COLUMN OF A
    via2_at 0 0
    rect metal3 [expr {-$half_strap}] [expr {-$spine_y2}] $half_strap $spine_y2

    # PORTS
    pin ea metal3 [expr {-$half_strap}] $spine_y1 $half_strap $spine_y2
    pin eb metal3 [expr {-$spine_x2}] $spine_y1 [expr {-$spine_x1}] $spine_y2
    pin b metal1 [expr {-$frame_x - $band}] [expr {-$frame_y - $band}] [expr {$frame_x + $band}] [expr {-$frame_y}]
    pin vss metal1 [expr {-$ring_x - $ring}] [expr {-$ring_y - $ring}] [expr {$ring_x + $ring}] [expr {-$ring_y}]

    select top cell
}

# PARAMETERS

proc pnp_check {p} {
    set device [dict get $p device]
    if {$device ni {W3p40L3p40 W0p68L0p68}} {
        error "pnp_bias: unknown device $device, the kit has W3p40L3p40 and W0p68L0p68"
    }
    foreach key {cols rows} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1 || $value % 2 == 0} {
            error "pnp_bias: $key must be an odd whole number, so that unit A sits in the centre"
        }
    }
    if {[dict get $p cols] * [dict get $p rows] == 1} {
        error "pnp_bias: a single unit leaves no B unit"
    }
    foreach key {bridge strap ring margin} {
        set value [dict get $p $key]
        if {![string is double -strict $value] || abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            error "pnp_bias: $key must be a multiple of 0.01 um"
        }
    }
    if {[dict get $p strap] < 0.4} {
        error "pnp_bias: strap must be at least 0.4 um to hold a via2"
    }
    if {[dict get $p ring] < 0.41} {
        error "pnp_bias: ring must be at least 0.41 um to hold a contact"
    }
}

# UNIT
# The kit cell is drawn once at the origin to learn its geometry and then
# removed. It is marked read-only as soon as it is loaded, because
# writeall would otherwise write it back into the PDK.

proc pnp_unit {device} {
    box 0um 0um 0um 0um
    magic::gencell $device kit_scratch
    set def [instance list celldef kit_scratch]
    cellname writeable $def false
    select cell kit_scratch
    delete
    pnp_geometry [pnp_kit_file $def]
}

# The geometry is read from the kit's .mag as distances from the unit
# centre: the outer edge of the collector ring, both edges of the base ring
# and half the width of the emitter metal1.

proc pnp_geometry {file} {
    set layers [mag_rects $file]
    foreach layer {pwell psubdiff nsubdiff metal1} {
        if {![dict exists $layers $layer]} {
            error "$file: no $layer found"
        }
    }
    lassign [pnp_bounds [dict get $layers pwell]] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]

    # The base ring is the span of the full-width nsubdiff strips on the
    # lower side, because the small device widens its ring at the corners.
    lassign [pnp_bounds [dict get $layers nsubdiff]] nx1 ny1 nx2
    set inner $ny1
    foreach r [dict get $layers nsubdiff] {
        lassign $r rx1 - rx2 ry2
        if {$rx1 == $nx1 && $rx2 == $nx2 && $ry2 < $cy} {
            set inner [expr {max($inner, $ry2)}]
        }
    }
    lassign [pnp_bounds [dict get $layers psubdiff]] px1
    set emitter_x1 [lindex [pnp_bounds [dict get $layers metal1]] 0]

    dict create \
        centre [list $cx $cy] \
        collector [expr {$cx - $px1}] \
        base [list [expr {$cy - $inner}] [expr {$cy - $ny1}]] \
        emitter [expr {$cx - $emitter_x1}]
}

# The kit's .mag is looked up on Magic's search path, skipping the
# working folder.

proc pnp_kit_file {def} {
    foreach folder [path search] {
        set file [file join $folder $def.mag]
        if {$folder ne "." && [file exists $file]} {
            return $file
        }
    }
    error "pnp_bias: $def.mag not found on Magic's search path"
}

proc pnp_bounds {rects} {
    list [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]] \
         [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]] \
         [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]] \
         [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
}

# BASE TAP
# Metal1 covers the base ring and mcon strips sit on its local interconnect,
# inset 0.06 um. The side strips stop 0.2 um short of the top and bottom
# ones, as in tap_frame.

proc base_tap {x y inner outer} {
    ring_frame metal1 [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}] \
        [expr {$outer - $inner}]
    set inset 0.06
    set far [expr {$outer - $inset}]
    set near [expr {$inner + $inset}]
    set side [expr {$near - 0.2}]
    rect viali [expr {$x - $far}] [expr {$y - $far}] [expr {$x + $far}] [expr {$y - $near}]
    rect viali [expr {$x - $far}] [expr {$y + $near}] [expr {$x + $far}] [expr {$y + $far}]
    rect viali [expr {$x - $far}] [expr {$y - $side}] [expr {$x - $near}] [expr {$y + $side}]
    rect viali [expr {$x + $near}] [expr {$y - $side}] [expr {$x + $far}] [expr {$y + $side}]
}
