source [file join [file dirname [info script]] ptap_ring.tcl]

# CASCODE MIRROR
# Every column stacks a mirror unit on the rail side and a cascode unit on
# the output side. Within a row the unit nearer the bottom has its gate
# contacts below it and the upper one above, so the two units meet at a
# link free of gate contacts. A row with the mirror unit at the bottom has
# orientation 1, and a row turned upside down has orientation -1.

proc cascode_mirror {cell args} {
    set p [dict merge {
        form nmos ratio 4 ref_units 1 rows 1
        w 2 l 1 nf 1 cw "" cl ""
        ring 0.6 margin 0.5
    } $args]
    foreach key {cw cl} base {w l} {
        if {[dict get $p $key] eq ""} {
            dict set p $key [dict get $p $base]
        }
    }
    mirror_check $p

    load $cell -force
    units microns

    set form [dict get $p form]
    set device [dict get {nmos nfet_g5v0d10v5 pmos pfet_g5v0d10v5} $form]
    set rail [dict get {nmos vss pmos vddio} $form]
    set rows [dict get $p rows]
    set ring [dict get $p ring]

    # ROWS
    # Two rows put the mirror units outside and the cascodes in the middle,
    # where their gate bars meet. One PMOS row keeps its mirror units at the
    # top, next to vddio.
    if {$rows == 2} {
        set orientations {1 -1}
    } elseif {$form eq "pmos"} {
        set orientations {-1}
    } else {
        set orientations {1}
    }

    # COLUMNS
    set refs [expr {[dict get $p ref_units] / $rows}]
    set side [expr {[dict get $p ratio] * [dict get $p ref_units] / $rows / 2}]
    set order [concat dummy [lrepeat $side out] [lrepeat $refs ref] [lrepeat $side out] dummy]

    # UNITS
    # One kit cell for each unit and gate side, placed as often as needed.
    set units {}
    foreach unit {mirror cascode} width {w cw} length {l cl} {
        foreach contacts {bottom top} {
            if {![mirror_needs $unit $contacts $orientations]} {
                continue
            }
            set params [list w [dict get $p $width] l [dict get $p $length] nf [dict get $p nf] \
                topc [expr {$contacts eq "top"}] botc [expr {$contacts eq "bottom"}] \
                guard 0 full_metal 1]
            lassign [kit_device $device $params] def geometry
            dict set units $unit $contacts [dict create def $def geometry $geometry]
        }
    }

    # PITCH
    # Neighbouring units keep the 0.3 um spacing of MV diffusion.
    set half 0
    dict for {unit variants} $units {
        dict for {contacts variant} $variants {
            foreach column [dict get $variant geometry columns] {
                lassign $column x1 - x2
                set half [expr {max($half, abs($x1), abs($x2))}]
            }
        }
    }
    set pitch [expr {ceil((2 * ($half + 0.06) + 0.3) * 100 - 1e-6) / 100.0}]
    set count [llength $order]
    set xs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [on_grid [expr {($index - ($count - 1) / 2.0) * $pitch}]]
    }

    # PLAN
    set y 0
    set plans {}
    foreach orientation $orientations {
        set plan [mirror_plan $units $orientation $y]
        lappend plans $plan
        set y [dict get $plan top]
    }

    # RING
    set grow [dict get $p margin]
    set x1 [expr {floor(([lindex $xs 0] - $half - 0.06 - $grow) * 100 + 1e-6) / 100.0}]
    set x2 [expr {ceil(([lindex $xs end] + $half + 0.06 + $grow) * 100 - 1e-6) / 100.0}]
    set y1 [expr {floor(-$grow * 100 + 1e-6) / 100.0}]
    set y2 [expr {ceil(($y + $grow) * 100 - 1e-6) / 100.0}]
    if {$form eq "pmos"} {
        # The well reaches 0.4 um past the tap, where the kit asks 0.33 um.
        set well [expr {$ring + 0.4}]
        rect nwell [expr {$x1 - $well}] [expr {$y1 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
        tap_frame mvnsubdiff mvnsubdiffcont $x1 $y1 $x2 $y2 $ring
    } else {
        tap_frame mvpsubdiff mvpsubdiffcont $x1 $y1 $x2 $y2 $ring
    }

    # ARRAY
    set rings [list [expr {$x1 - $ring / 2.0}] [expr {$x2 + $ring / 2.0}]]
    set nets {}
    set row 0
    foreach plan $plans {
        incr row
        lappend nets [mirror_row $units $plan $order $xs $rings $row]
    }

    # ROWS JOINED
    # The vcasc bars of the cascodes meet in the middle. The iref and x straps
    # of the reference columns are carried on between the rows in metal3,
    # and iout and no over the output columns next to them.
    if {$rows == 2} {
        lassign $nets first second
        set columns [lsearch -all $order ref]
        set left [lindex $xs [expr {[lindex $columns 0] - 1}]]
        set right [lindex $xs [expr {[lindex $columns end] + 1}]]
        foreach {net x} [list iout $left no $right] {
            set low [dict get $first $net]
            set high [dict get $second $net]
            foreach level [list $low $high] {
                via2_at $x $level
            }
            rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        }

        lassign [dict get $first x] x low
        lassign [dict get $second x] - high
        foreach level [list $low $high] {
            via1_at $x $level
            via2_at $x $level
        }
        rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high

        lassign [dict get $first iref] x low
        lassign [dict get $second iref] - high
        rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }

    # PORTS
    set first [lindex $nets 0]
    pin iref metal1 {*}[dict get $first iref_bar]
    pin vcasc metal1 {*}[dict get $first vcasc_bar] input
    pin iout metal2 {*}[dict get $first iout_bus]
    pin $rail metal1 [expr {$x1 - $ring}] [expr {$y1 - $ring}] [expr {$x2 + $ring}] $y1

    select top cell
}

# PARAMETERS

proc mirror_check {p} {
    if {[dict get $p form] ni {nmos pmos}} {
        error "cascode_mirror: form must be nmos or pmos"
    }
    foreach key {ratio ref_units nf} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "cascode_mirror: $key must be a whole number of at least 1"
        }
    }
    set rows [dict get $p rows]
    if {$rows ni {1 2}} {
        error "cascode_mirror: rows must be 1 or 2"
    }
    set ref_units [dict get $p ref_units]
    if {$ref_units % $rows != 0} {
        error "cascode_mirror: $ref_units reference units do not split into $rows rows"
    }
    if {([dict get $p ratio] * $ref_units / $rows) % 2 != 0} {
        error "cascode_mirror: the output columns of a row must split evenly on both sides"
    }
    if {[dict get $p ring] < 0.41} {
        error "cascode_mirror: ring must be at least 0.41 um to hold a contact"
    }
    if {[dict get $p cw] < 1.5} {
        error "cascode_mirror: cw must be at least 1.5 um to fit the reference vias beside the iout bus"
    }
}

proc mirror_needs {unit contacts orientations} {
    foreach orientation $orientations {
        set lower [expr {$orientation == 1 ? "mirror" : "cascode"}]
        if {($unit eq $lower) == ($contacts eq "bottom")} {
            return 1
        }
    }
    return 0
}

# UNIT SHAPES
# Metal1 of the source and drain columns and of the gate contacts, placed
# at x, y. Columns alternate from the left, so the odd ones of both units
# face each other across the link.

proc mirror_unit_strips {geometry x y} {
    lmap column [dict get $geometry columns] {
        lassign $column x1 y1 x2 y2
        list [expr {$x + $x1 - 0.03}] [expr {$y + $y1 - 0.06}] [expr {$x + $x2 + 0.03}] [expr {$y + $y2 + 0.06}]
    }
}

proc mirror_unit_pads {geometry x y} {
    lmap gate [dict get $geometry gates] {
        lassign $gate x1 y1 x2 y2
        list [expr {$x + $x1 - 0.06}] [expr {$y + $y1 - 0.03}] [expr {$x + $x2 + 0.06}] [expr {$y + $y2 + 0.03}]
    }
}

proc mirror_extent {rects index function} {
    tcl::mathfunc::$function {*}[lmap r $rects {lindex $r $index}]
}

# ROW PLAN
# From the bottom: a 0.4 um gate bar, the lower unit, the link, the upper
# unit and its gate bar. The link leaves 0.14 um of metal1 space on both
# sides of a 0.32 um link bar.

proc mirror_plan {units orientation y0} {
    set link 0.7
    set bar 0.4
    if {$orientation == 1} {
        set lower [dict get $units mirror bottom]
        set upper [dict get $units cascode top]
        set names {mirror cascode}
    } else {
        set lower [dict get $units cascode bottom]
        set upper [dict get $units mirror top]
        set names {cascode mirror}
    }
    set lower_geometry [dict get $lower geometry]
    set upper_geometry [dict get $upper geometry]

    set lower_y [expr {$y0 + $bar - [mirror_extent [mirror_unit_pads $lower_geometry 0 0] 3 max]}]
    set link_y1 [expr {$lower_y + [mirror_extent [mirror_unit_strips $lower_geometry 0 0] 3 max]}]
    set link_y2 [expr {$link_y1 + $link}]
    set upper_y [expr {$link_y2 - [mirror_extent [mirror_unit_strips $upper_geometry 0 0] 1 min]}]
    set bar_y [expr {$upper_y + [mirror_extent [mirror_unit_pads $upper_geometry 0 0] 1 min]}]

    if {$orientation == 1} {
        set strips [mirror_unit_strips $lower_geometry 0 $lower_y]
    } else {
        set strips [mirror_unit_strips $upper_geometry 0 $upper_y]
    }

    dict create names $names \
        lower $lower upper $upper lower_y $lower_y upper_y $upper_y \
        lower_bar [list $y0 [expr {$y0 + $bar}]] \
        upper_bar [list $bar_y [expr {$bar_y + $bar}]] \
        link [list $link_y1 $link_y2] top [expr {$bar_y + $bar}] \
        rail [list [mirror_extent $strips 1 min] [mirror_extent $strips 3 max]]
}

# ROW
# Every output column is wired alike: mirror sources to the rail strap,
# the link to the no bus, cascode drains to the iout bus. In a reference
# column the link is x, and the cascode drains reach the mirror gate bar
# (iref). A dummy has every terminal on the ring.

proc mirror_row {units plan order xs rings row} {
    lassign [dict get $plan names] lower_name upper_name
    lassign [dict get $plan link] link_y1 link_y2
    set link_mid [expr {($link_y1 + $link_y2) / 2.0}]
    set bars [dict create $lower_name [dict get $plan lower_bar] $upper_name [dict get $plan upper_bar]]

    set vias {rail {} no {} iout {}}
    set gate_x {}
    set ref_link {}
    set ref_drains {}
    set ref_source {}
    set index 0
    foreach kind $order x $xs {
        set shapes {}
        foreach position {lower upper} name [list $lower_name $upper_name] {
            set unit [dict get $plan $position]
            set y [dict get $plan ${position}_y]
            kit_place [dict get $unit def] [string index $name 0]${row}_$index $x $y
            set geometry [dict get $unit geometry]
            dict set shapes $name strips [mirror_unit_strips $geometry $x $y]
            dict set shapes $name pads [mirror_unit_pads $geometry $x $y]
            dict set shapes $name position $position
        }

        # LINK
        set link {}
        foreach name {mirror cascode} {
            set column 0
            foreach strip [dict get $shapes $name strips] {
                if {$column % 2 == 1} {
                    lassign $strip sx1 sy1 sx2 sy2
                    if {[dict get $shapes $name position] eq "lower"} {
                        rect metal1 $sx1 $sy2 $sx2 [expr {$link_mid + 0.16}]
                    } else {
                        rect metal1 $sx1 [expr {$link_mid - 0.16}] $sx2 $sy1
                    }
                    lappend link $sx1 $sx2
                }
                incr column
            }
        }
        set link_x1 [tcl::mathfunc::min {*}$link]
        set link_x2 [tcl::mathfunc::max {*}$link]
        rect metal1 $link_x1 [expr {$link_mid - 0.16}] $link_x2 [expr {$link_mid + 0.16}]

        # TERMINALS
        set mirror_strips [dict get $shapes mirror strips]
        set cascode_strips [dict get $shapes cascode strips]
        switch $kind {
            out {
                dict lappend vias rail {*}[mirror_strip_vias $mirror_strips 0]
                dict lappend vias no [list [expr {($link_x1 + $link_x2) / 2.0}] $link_mid]
                dict lappend vias iout {*}[mirror_strip_vias $cascode_strips 0]
                lappend gate_x {*}[mirror_pad_span $shapes]
            }
            ref {
                dict lappend vias rail {*}[mirror_strip_vias $mirror_strips 0]
                lappend ref_drains {*}[mirror_end_vias $shapes 0 near]
                if {$ref_source eq ""} {
                    set ref_source [lindex [mirror_end_vias $shapes 1 far] 0]
                }
                lappend ref_link $link_x1 $link_x2
                lappend gate_x {*}[mirror_pad_span $shapes]
            }
            dummy {
                dict lappend vias rail {*}[mirror_strip_vias $mirror_strips 0] {*}[mirror_strip_vias $mirror_strips 1]
                mirror_strip_to_bar $shapes mirror 1 [dict get $bars mirror]
                mirror_strip_to_bar $shapes cascode 0 [dict get $bars cascode]
                set outline [concat [dict get $shapes mirror pads] [dict get $shapes cascode pads] \
                    $mirror_strips $cascode_strips]
                if {$index == 0} {
                    set span [list [lindex $rings 0] [mirror_extent $outline 2 max]]
                } else {
                    set span [list [mirror_extent $outline 0 min] [lindex $rings 1]]
                }
                foreach name {mirror cascode} {
                    lassign [dict get $bars $name] by1 by2
                    rect metal1 [lindex $span 0] $by1 [lindex $span 1] $by2
                }
            }
        }
        incr index
    }

    # GATE BARS
    set gx1 [tcl::mathfunc::min {*}$gate_x]
    set gx2 [tcl::mathfunc::max {*}$gate_x]
    set nets {}
    foreach name {mirror cascode} net {iref vcasc} {
        lassign [dict get $bars $name] by1 by2
        rect metal1 $gx1 $by1 $gx2 $by2
        dict set nets ${net}_bar [list $gx1 $by1 $gx2 $by2]
    }

    # REFERENCE
    # The links of all reference columns form x. Their cascode drains are
    # joined in metal2 beside the link, clear of the no and iout buses, and
    # a metal3 strap takes them over the mirror units to the iref bar.
    rect metal1 [tcl::mathfunc::min {*}$ref_link] [expr {$link_mid - 0.16}] \
        [tcl::mathfunc::max {*}$ref_link] [expr {$link_mid + 0.16}]
    dict set nets x $ref_source

    foreach point $ref_drains {
        via1_at {*}$point
    }
    lassign [lindex $ref_drains 0] ix iy
    rect metal2 [expr {[mirror_extent $ref_drains 0 min] - 0.16}] [expr {$iy - 0.16}] \
        [expr {[mirror_extent $ref_drains 0 max] + 0.16}] [expr {$iy + 0.16}]
    lassign [dict get $bars mirror] by1 by2
    set bar_y [expr {($by1 + $by2) / 2.0}]
    via2_at $ix $iy
    via1_at $ix $bar_y
    via2_at $ix $bar_y
    rect metal3 [expr {$ix - 0.2}] [expr {min($iy, $bar_y)}] [expr {$ix + 0.2}] [expr {max($iy, $bar_y)}]
    dict set nets iref [list $ix $iy]

    # RAIL STRAP
    # The strap covers the mirror columns but 0.3 um at each end and is tied
    # to the ring at both sides, so the source wiring stays short for every
    # column. Magic fills each via run with cuts.
    lassign [dict get $plan rail] sy1 sy2
    set reach [expr {max(0.16, ($sy2 - $sy1) / 2.0 - 0.3)}]
    set ry1 [expr {($sy1 + $sy2) / 2.0 - $reach}]
    set ry2 [expr {($sy1 + $sy2) / 2.0 + $reach}]
    foreach x [concat [lmap point [dict get $vias rail] {lindex $point 0}] $rings] {
        mirror_via_run $x $ry1 $ry2
    }
    rect metal2 [expr {[lindex $rings 0] - 0.16}] $ry1 [expr {[lindex $rings 1] + 0.16}] $ry2

    # BUSES
    # The no and iout buses run over the output columns only.
    foreach net {no iout} {
        set points [dict get $vias $net]
        foreach point $points {
            via1_at {*}$point
        }
        set bx1 [mirror_extent $points 0 min]
        set bx2 [mirror_extent $points 0 max]
        set by [lindex $points 0 1]
        set bus [list [expr {$bx1 - 0.16}] [expr {$by - 0.16}] [expr {$bx2 + 0.16}] [expr {$by + 0.16}]]
        rect metal2 {*}$bus
        dict set nets $net $by
        dict set nets ${net}_bus $bus
    }
    return $nets
}

proc mirror_via_run {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

# Via points at the middle of the even (0) or odd (1) columns.
proc mirror_strip_vias {strips parity} {
    set points {}
    set column 0
    foreach strip $strips {
        if {$column % 2 == $parity} {
            lassign $strip x1 y1 x2 y2
            lappend points [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
        incr column
    }
    return $points
}

proc mirror_pad_span {shapes} {
    set pads [concat [dict get $shapes mirror pads] [dict get $shapes cascode pads]]
    list [mirror_extent $pads 0 min] [mirror_extent $pads 2 max]
}

# Via points on the even (0) or odd (1) cascode columns, 0.2 um inside the
# end at the link (near) or at the gate bar (far).
proc mirror_end_vias {shapes parity end} {
    set lower [expr {[dict get $shapes cascode position] eq "lower"}]
    set points {}
    set column 0
    foreach strip [dict get $shapes cascode strips] {
        if {$column % 2 == $parity} {
            lassign $strip x1 y1 x2 y2
            if {$lower == ($end eq "near")} {
                set y [expr {$y2 - 0.2}]
            } else {
                set y [expr {$y1 + 0.2}]
            }
            lappend points [list [expr {($x1 + $x2) / 2.0}] $y]
        }
        incr column
    }
    return $points
}

# A strip reaches its unit's own gate bar, away from the link.
proc mirror_strip_to_bar {shapes name parity bar} {
    lassign $bar by1 by2
    set column 0
    foreach strip [dict get $shapes $name strips] {
        if {$column % 2 == $parity} {
            lassign $strip sx1 sy1 sx2 sy2
            if {[dict get $shapes $name position] eq "lower"} {
                rect metal1 $sx1 $by1 $sx2 $sy1
            } else {
                rect metal1 $sx1 $sy2 $sx2 $by2
            }
        }
        incr column
    }
}
