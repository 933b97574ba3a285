source [file join [file dirname [info script]] ptap_ring.tcl]

# COMMON-CENTROID PMOS PAIR
# units_a and units_b count the units of each side over the whole array.
# The n-well, its tap ring and every terminal of the dummies are on s.

proc centroid_pair {cell args} {
    set p [dict merge {
        w 5 l 2 nf 1
        units_a 2 units_b 2 rows 1
        ring 0.6 margin 0.6
    } $args]
    if {[dict get $p w] < 1.6} {
        error "centroid_pair: w must be at least 1.6 um to carry three straps"
    }
    set placement [centroid_rows [dict get $p units_a] [dict get $p units_b] [dict get $p rows]]

    load $cell -force
    units microns

    lassign [kit_device pfet_g5v0d10v5 [list w [dict get $p w] l [dict get $p l] \
        nf [dict get $p nf] guard 0 topc 1 botc 1 full_metal 1]] def unit
    set columns [dict get $unit columns]
    set odd_fingers [expr {[dict get $p nf] % 2}]

    # UNIT GEOMETRY
    lassign [lindex $columns 0] colx1 coly1
    lassign [lindex $columns end] - - colx2 coly2
    set col_mid [expr {($coly1 + $coly2) / 2.0}]
    set strap_offset [expr {max(0.6, ($coly2 - $coly1) / 4.0)}]
    lassign [gate_bar $unit top] - - - bar_top
    lassign [gate_bar $unit bottom] - bar_bottom
    set unit_x [lindex [dict get $unit bbox] 2]

    # PITCH AND BUSES
    # Pitches are rounded up to 10 nm so that the array stays symmetric
    # about the origin on the 5 nm grid.
    set pitch [expr {ceil(($colx2 - $colx1 + 0.8) * 100.0) / 100.0}]
    set width 0.4
    set ga_y1 [expr {$bar_top + 0.3}]
    set gb_y2 [expr {$bar_bottom - 0.3}]
    set row_pitch [expr {ceil(($ga_y1 - $gb_y2 + 2 * $width + 0.5) * 100.0) / 100.0}]

    set slots [expr {[llength [lindex $placement 0]] + 2}]
    set half_width [expr {($slots - 1) / 2.0 * $pitch + $unit_x}]
    set row_count [llength $placement]
    set joined [expr {$row_count > 1}]
    set inner [expr {$half_width + 0.7}]
    set outer [expr {$inner + 0.8}]

    # spans of the horizontal wires, with the joiner tracks of two rows
    if {$joined} {
        set span [dict create \
            ga [list [expr {-$outer - 0.2}] $half_width] \
            da [list [expr {-$inner - 0.2}] $half_width] \
            db [list [expr {-$half_width}] [expr {$inner + 0.2}]] \
            gb [list [expr {-$half_width}] [expr {$outer + 0.2}]]]
        set reach [expr {$outer + 0.2}]
    } else {
        set span {}
        foreach net {ga da db gb} {
            dict set span $net [list [expr {-$half_width}] $half_width]
        }
        set reach $half_width
    }

    # RING OPENING
    set top_bus [expr {($row_count - 1) / 2.0 * $row_pitch + $ga_y1 + $width}]
    set x2 [on_grid [expr {$reach + [dict get $p margin]}]]
    set y2 [on_grid [expr {$top_bus + [dict get $p margin]}]]
    set ring [dict get $p ring]
    set ring_x [expr {$x2 + $ring / 2.0}]

    # ROWS
    set wires {}
    set index 0
    foreach row $placement {
        set y0 [expr {(($row_count - 1) / 2.0 - $index) * $row_pitch}]
        set strap_y [dict create \
            da [expr {$y0 + $col_mid + $strap_offset}] \
            s [expr {$y0 + $col_mid}] \
            db [expr {$y0 + $col_mid - $strap_offset}]]
        set ga_y [expr {$y0 + $ga_y1 + $width / 2.0}]
        set gb_y [expr {$y0 + $gb_y2 - $width / 2.0}]

        set sequence [concat D $row D]
        for {set slot 0} {$slot < $slots} {incr slot} {
            set side [lindex $sequence $slot]
            set x0 [expr {($slot - ($slots - 1) / 2.0) * $pitch}]
            kit_place $def x${side}${index}_$slot $x0 $y0

            # dummy: one metal1 plate over every terminal
            if {$side eq "D"} {
                rect metal1 [expr {$x0 + $colx1 - 0.06}] [expr {$y0 + $bar_bottom}] \
                            [expr {$x0 + $colx2 + 0.06}] [expr {$y0 + $bar_top}]
                foreach column $columns {
                    lassign $column cx1 - cx2
                    via1_at [expr {$x0 + ($cx1 + $cx2) / 2.0}] [dict get $strap_y s]
                }
                continue
            }

            # Units of odd finger count are mirrored on every other slot,
            # so each side has as many drains on the left as on the right.
            # The first unit turns its source to the dummy, so that in ABBA
            # every drain faces a drain of the other side, not a dummy.
            set source_parity [expr {$odd_fingers && $slot % 2 == 0}]
            set drain [expr {$side eq "A" ? "da" : "db"}]
            set column_index 0
            foreach column $columns {
                lassign $column cx1 - cx2
                set net [expr {$column_index % 2 == $source_parity ? "s" : $drain}]
                via1_at [expr {$x0 + ($cx1 + $cx2) / 2.0}] [dict get $strap_y $net]
                incr column_index
            }

            # gate bars on both ends, A joins ga above and B joins gb below
            foreach end {top bottom} {
                lassign [gate_bar $unit $end] bx1 by1 bx2 by2
                rect metal1 [expr {$x0 + $bx1}] [expr {$y0 + $by1}] [expr {$x0 + $bx2}] [expr {$y0 + $by2}]
            }
            if {$side eq "A"} {
                lassign [gate_bar $unit top] bx1 - bx2 by2
                rect metal1 [expr {$x0 + $bx1}] [expr {$y0 + $by2}] [expr {$x0 + $bx2}] [expr {$y0 + $ga_y1}]
            } else {
                lassign [gate_bar $unit bottom] bx1 by1 bx2
                rect metal1 [expr {$x0 + $bx1}] [expr {$y0 + $gb_y2}] [expr {$x0 + $bx2}] [expr {$y0 + $by1}]
            }
        }

        # BUSES AND STRAPS
        foreach {net layer y} [list ga metal1 $ga_y gb metal1 $gb_y \
                                    da metal2 [dict get $strap_y da] db metal2 [dict get $strap_y db]] {
            lassign [dict get $span $net] sx1 sx2
            set wire [list $layer $sx1 [expr {$y - $width / 2.0}] $sx2 [expr {$y + $width / 2.0}]]
            rect {*}$wire
            dict lappend wires $net [concat $wire $y]
        }
        set sy [dict get $strap_y s]
        rect metal2 [expr {-$ring_x - 0.16}] [expr {$sy - $width / 2.0}] [expr {$ring_x + 0.16}] [expr {$sy + $width / 2.0}]
        via1_at [expr {-$ring_x}] $sy
        via1_at $ring_x $sy
        incr index
    }

    # JOINERS
    # Two rows are joined by metal3 tracks outside the array, ga and da on
    # the left, db and gb mirrored on the right, so every track is one row
    # pitch long and crosses the same number of wires.
    if {$joined} {
        foreach {net x} [list ga [expr {-$outer}] da [expr {-$inner}] db $inner gb $outer] {
            set ys {}
            foreach wire [dict get $wires $net] {
                set y [lindex $wire end]
                if {[lindex $wire 0] eq "metal1"} {
                    via1_at $x $y
                }
                via2_at $x $y
                lappend ys $y
            }
            rect metal3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
        }
    }

    # WELL AND RING
    # The kit asks 0.33 um of n-well around a 3.3 V tap, 0.07 um is margin.
    set well [expr {$ring + 0.4}]
    rect nwell [expr {-$x2 - $well}] [expr {-$y2 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
    tap_frame mvnsubdiff mvnsubdiffcont [expr {-$x2}] [expr {-$y2}] $x2 $y2 $ring

    # PORTS
    foreach {net class} {ga input gb input da output db output} {
        lassign [lindex [dict get $wires $net] 0] layer wx1 wy1 wx2 wy2
        pin $net $layer $wx1 $wy1 $wx2 $wy2 $class
    }
    pin s metal1 [expr {-$x2 - $ring}] [expr {-$y2 - $ring}] [expr {$x2 + $ring}] [expr {-$y2}]

    select top cell
}

# GATE BARS
# Joins the gate contacts of every finger on one end of a unit in metal1.

proc gate_bar {unit end} {
    set pads {}
    foreach gate [dict get $unit gates] {
        lassign $gate x1 y1 x2 y2
        if {($end eq "top") == ($y1 > 0)} {
            lappend pads $gate
        }
    }
    set x1 [tcl::mathfunc::min {*}[lmap pad $pads {lindex $pad 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap pad $pads {lindex $pad 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap pad $pads {lindex $pad 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap pad $pads {lindex $pad 3}]]
    list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
}

# PLACEMENT
# Every row is a palindrome where the counts allow, so both sides share
# the row's centre. Two rows split each side evenly. The second row is the
# first with A and B exchanged (ABBA over BAAB) when the sides are equal,
# and the first turned end for end otherwise, which holds the common
# centroid even where a row alone cannot be a palindrome.

proc centroid_rows {units_a units_b rows} {
    if {$units_a < 1 || $units_b < 1} {
        error "centroid_pair: units_a and units_b must be at least 1"
    }
    if {$rows == 1} {
        if {$units_a % 2 && $units_b % 2} {
            error "centroid_pair: one row cannot centre $units_a A and $units_b B units, because both counts are odd"
        }
        return [list [centroid_row $units_a $units_b]]
    }
    if {$rows != 2} {
        error "centroid_pair: rows must be 1 or 2"
    }
    if {$units_a % 2 || $units_b % 2} {
        error "centroid_pair: two rows need an even unit count on each side"
    }
    set first [centroid_row [expr {$units_a / 2}] [expr {$units_b / 2}]]
    if {$units_a == $units_b} {
        set second [string map {A B B A} $first]
    } else {
        set second [lreverse $first]
    }
    list $first $second
}

# One half is filled from the outer end inwards with the two sides spread
# evenly, A first. An odd side takes the centre, and when both sides are
# odd the centre holds one unit of each.

proc centroid_row {count_a count_b} {
    set half_a [expr {$count_a / 2}]
    set half_b [expr {$count_b / 2}]
    set half_length [expr {$half_a + $half_b}]
    set half {}
    set placed_a 0
    for {set i 0} {$i < $half_length} {incr i} {
        if {int(($i + 1) * $half_a / double($half_length) + 0.5) > $placed_a} {
            lappend half A
            incr placed_a
        } else {
            lappend half B
        }
    }
    set centre {}
    if {$count_a % 2} {
        lappend centre A
    }
    if {$count_b % 2} {
        lappend centre B
    }
    concat $half $centre [lreverse $half]
}
