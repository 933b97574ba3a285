# MIM UNIT ARRAY
# A ring of dummy units one unit wide surrounds the active array. All units
# face the same way, so every top plate has the same neighbours whatever
# its group. A row reaches the metal4 tracks of its two groups in the
# channels above and below it, where a bot track runs between them. The
# tracks meet metal3 spines on both sides, with bot spines between the
# groups, so every group is wired alike and faces bot on every side.

proc mim_array {cell args} {
    set p [dict merge {
        unit 5 cols 4 rows 2 groups 2
        track 0.4 space 0.6
    } $args]
    mim_check $p
    set cols [dict get $p cols]
    set rows [dict get $p rows]
    set groups [dict get $p groups]
    set track [dict get $p track]
    set space [dict get $p space]
    set pattern [mim_pattern $cols $rows $groups]

    load $cell -force
    units microns

    lassign [mim_unit [dict get $p unit]] def shape
    lassign [dict get $shape capm] capm_x1 - capm_x2
    lassign [dict get $shape plate] plate_x1 plate_y1 plate_x2 plate_y2
    lassign [dict get $shape strip] strip_x1 - strip_x2 strip_y2
    lassign [dict get $shape bottom] bottom_x1 bottom_y1 bottom_x2 bottom_y2

    # PITCH
    # The contact strip keeps the 0.4 um spacing of wide metal4 from the
    # next top plate, and the capacitors keep the kit's 1.2 um array
    # spacing. A channel holds three tracks between the strips of the rows
    # on either side.
    set pitch_x [expr {max($strip_x2 - $plate_x1 + 0.4, $capm_x2 - $capm_x1 + 1.2)}]
    set pitch_x [expr {ceil($pitch_x * 100 - 1e-6) / 100.0}]
    set pitch_y [expr {2 * $strip_y2 + 4 * $space + 3 * $track}]

    # GRID
    # Grid rows are counted from the top and include the dummy rows.
    set across [expr {$cols + 2}]
    set down [expr {$rows + 2}]
    set xs {}
    for {set j 0} {$j < $across} {incr j} {
        lappend xs [on_grid [expr {($j - ($across - 1) / 2.0) * $pitch_x}]]
    }
    set ys {}
    for {set i 0} {$i < $down} {incr i} {
        lappend ys [on_grid [expr {(($down - 1) / 2.0 - $i) * $pitch_y}]]
    }
    set array_x1 [expr {[lindex $xs 0] + $bottom_x1}]
    set array_x2 [expr {[lindex $xs end] + $bottom_x2}]

    # CHANNELS
    # Channel c lies between grid rows c and c + 1. Its upper track is fed
    # from the row above and its lower track from the row below.
    set step [expr {$track + $space}]
    set slots {}
    set shields {}
    for {set c 0} {$c <= $rows} {incr c} {
        set middle [expr {([lindex $ys $c] + [lindex $ys [expr {$c + 1}]]) / 2.0}]
        lappend shields $middle
        if {$c > 0} {
            set upper [lindex [mim_row_groups [lindex $pattern [expr {$c - 1}]]] 1]
            if {$upper ne ""} {
                lappend slots [list $upper [expr {$middle + $step}]]
            }
        }
        if {$c < $rows} {
            set lower [lindex [mim_row_groups [lindex $pattern $c]] 0]
            lappend slots [list $lower [expr {$middle - $step}]]
        }
    }

    # UNITS
    # A dummy ties its top plate to its own bottom plate contacts. Stubs
    # and ties overlap a top plate by 5 nm, which is its metal4 rim, and
    # stay off the via3 field under it.
    set half [expr {$track / 2.0}]
    for {set i 0} {$i < $down} {incr i} {
        set y [lindex $ys $i]
        for {set j 0} {$j < $across} {incr j} {
            set x [lindex $xs $j]
            if {$i == 0 || $i == $down - 1 || $j == 0 || $j == $across - 1} {
                mim_place $def $shape xd${i}_$j $x $y
                rect metal4 [expr {$x + $plate_x2 - 0.005}] [expr {$y + $plate_y1}] [expr {$x + $strip_x1}] [expr {$y + $plate_y2}]
                continue
            }
            mim_place $def $shape xc${i}_$j $x $y
            set row [lindex $pattern [expr {$i - 1}]]
            set net [lindex $row [expr {$j - 1}]]
            if {$net == [lindex [mim_row_groups $row] 0]} {
                set slot_y [mim_slot $slots $net [expr {$y + $plate_y2}] above]
                rect metal4 [expr {$x - $half}] [expr {$y + $plate_y2 - 0.005}] [expr {$x + $half}] [expr {$slot_y + $half}]
            } else {
                set slot_y [mim_slot $slots $net [expr {$y + $plate_y1}] below]
                rect metal4 [expr {$x - $half}] [expr {$slot_y - $half}] [expr {$x + $half}] [expr {$y + $plate_y1 + 0.005}]
            }
        }
    }

    # BOTTOM PLATES
    # Neighbouring units already share their metal3 along a row. The dummy
    # columns join the rows, overlapping the units' own metal3 by 0.05 um
    # away from the capacitor layer.
    for {set i 0} {$i < $down} {incr i} {
        set y [lindex $ys $i]
        for {set j 0} {$j < $across - 1} {incr j} {
            set gap_x1 [expr {[lindex $xs $j] + $bottom_x2}]
            set gap_x2 [expr {[lindex $xs [expr {$j + 1}]] + $bottom_x1}]
            if {$gap_x2 > $gap_x1} {
                rect metal3 [expr {$gap_x1 - 0.05}] [expr {$y + $bottom_y1}] [expr {$gap_x2 + 0.05}] [expr {$y + $bottom_y2}]
            }
        }
    }
    set joins {}
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        for {set i 0} {$i < $down - 1} {incr i} {
            set join [list [expr {$x + $bottom_x1}] [expr {[lindex $ys [expr {$i + 1}]] + $bottom_y2 - 0.05}] \
                           [expr {$x + $bottom_x2}] [expr {[lindex $ys $i] + $bottom_y1 + 0.05}]]
            rect metal3 {*}$join
            lappend joins $join
        }
    }

    # SPINES
    # Each side holds bot and group spines in turn, starting and ending
    # with bot. The groups are in reverse order on the right, so the inner
    # spine of a group on one side pairs with an outer one on the other.
    # Unrelated metal3 keeps 1.34 um from a capacitor (capm.11).
    set left_gap [expr {max($space, 1.35 - ($capm_x1 - $bottom_x1))}]
    set right_gap [expr {max($space, 1.35 - ($bottom_x2 - $capm_x2))}]
    set lines [expr {2 * $groups + 1}]
    set lefts {}
    set rights {}
    for {set k 0} {$k < $lines} {incr k} {
        lappend lefts [on_grid [expr {$array_x1 - $left_gap - $half - $k * $step}]]
        lappend rights [on_grid [expr {$array_x2 + $right_gap + $half + $k * $step}]]
    }
    set bot_spines {}
    for {set k 0} {$k < $lines} {incr k 2} {
        lappend bot_spines [lindex $lefts $k] [lindex $rights $k]
    }
    set spines {}
    for {set g 0} {$g < $groups} {incr g} {
        dict set spines $g [list [lindex $lefts [expr {2 * $g + 1}]] [lindex $rights [expr {2 * ($groups - $g) - 1}]]]
    }
    set reach_x1 [expr {$array_x1 - $left_gap - $lines * $track - ($lines - 1) * $space}]
    set reach_x2 [expr {$array_x2 + $right_gap + $lines * $track + ($lines - 1) * $space}]
    set spine_y1 [expr {[lindex $shields end] - $half}]
    set spine_y2 [expr {[lindex $shields 0] + $half}]
    foreach sx [concat $bot_spines {*}[dict values $spines]] {
        rect metal3 [expr {$sx - $half}] $spine_y1 [expr {$sx + $half}] $spine_y2
    }

    # TRACKS
    set join_xs [list [expr {[lindex $xs 0] + ($bottom_x1 + $bottom_x2) / 2.0}] \
                      [expr {[lindex $xs end] + ($bottom_x1 + $bottom_x2) / 2.0}]]
    foreach ty $shields {
        rect metal4 $reach_x1 [expr {$ty - $half}] $reach_x2 [expr {$ty + $half}]
        foreach sx [concat $bot_spines $join_xs] {
            mim_via3 $sx $ty
        }
    }
    foreach slot $slots {
        lassign $slot net ty
        rect metal4 $reach_x1 [expr {$ty - $half}] $reach_x2 [expr {$ty + $half}]
        foreach sx [dict get $spines $net] {
            mim_via3 $sx $ty
        }
    }

    # PORTS
    for {set g 0} {$g < $groups} {incr g} {
        set sx [lindex [dict get $spines $g] 0]
        set ty [lindex [lsearch -index 0 -inline $slots $g] 1]
        pin [mim_port $g] metal4 [expr {$sx - $half}] [expr {$ty - $half}] [expr {$sx + $half}] [expr {$ty + $half}]
    }
    pin bot metal3 {*}[lindex $joins 0]

    select top cell
}

# PARAMETERS

proc mim_check {p} {
    foreach key {cols rows groups} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "mim_array: $key must be a whole number of at least 1"
        }
    }
    if {[dict get $p groups] < 2} {
        error "mim_array: groups must be at least 2"
    }
    foreach key {unit track space} {
        set value [dict get $p $key]
        if {![string is double -strict $value] || abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            error "mim_array: $key must be a multiple of 0.01 um"
        }
    }
    set unit [dict get $p unit]
    if {$unit < 2 || $unit > 30} {
        error "mim_array: unit must lie between 2 and 30 um, the kit's range"
    }
    if {[dict get $p track] < 0.4} {
        error "mim_array: track must be at least 0.4 um to hold a via3"
    }
    if {[dict get $p space] < 0.4} {
        error "mim_array: space must be at least 0.4 um, the spacing of wide metal"
    }
}

# PATTERN
# Rows are listed from the top, and each entry is a group index. Two
# groups form a checkerboard folded about the vertical axis (ABBA over
# BAAB), or a plain one where the folded board cannot be centred. More
# groups fill one quadrant in blocks, row by row, and the quadrant is
# mirrored about both axes.

proc mim_pattern {cols rows groups} {
    set units [expr {$cols * $rows}]
    if {$units % $groups != 0} {
        error "mim_array: $units units do not split into $groups equal groups"
    }
    if {$groups == 2} {
        set forms {folded plain}
    } else {
        if {$cols % 2 || $rows % 2} {
            error "mim_array: more than two groups need an even number of columns and rows"
        }
        if {($units / 4) % $groups != 0} {
            error "mim_array: a quadrant of [expr {$units / 4}] units does not split into $groups equal groups"
        }
        set forms {quadrant}
    }

    foreach form $forms {
        set pattern [mim_fill $cols $rows $groups $form]
        if {[mim_centred $pattern $groups]} {
            break
        }
        set pattern ""
    }
    if {$pattern eq ""} {
        error "mim_array: no common-centroid pattern of $groups groups fits $cols columns and $rows rows"
    }
    foreach row $pattern {
        if {[llength [lsort -unique $row]] > 2} {
            error "mim_array: a row holds more than two groups, which the channels cannot serve"
        }
    }
    return $pattern
}

proc mim_fill {cols rows groups form} {
    set quadrant [expr {$cols / 2}]
    set block [expr {max(1, $cols * $rows / 4 / $groups)}]
    set pattern {}
    for {set r 0} {$r < $rows} {incr r} {
        set fold_r [expr {min($r, $rows - 1 - $r)}]
        set row {}
        for {set c 0} {$c < $cols} {incr c} {
            set fold_c [expr {min($c, $cols - 1 - $c)}]
            switch $form {
                folded { lappend row [expr {($fold_c + $r) % 2}] }
                plain { lappend row [expr {($c + $r) % 2}] }
                quadrant { lappend row [expr {($fold_r * $quadrant + $fold_c) / $block}] }
            }
        }
        lappend pattern $row
    }
    return $pattern
}

# Equal counts, and every centroid at the centre of the array. Positions
# are counted in half pitches from the centre.

proc mim_centred {pattern groups} {
    set rows [llength $pattern]
    set cols [llength [lindex $pattern 0]]
    for {set g 0} {$g < $groups} {incr g} {
        set count 0
        set sum_x 0
        set sum_y 0
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $cols} {incr c} {
                if {[lindex $pattern $r $c] == $g} {
                    incr count
                    incr sum_x [expr {2 * $c - $cols + 1}]
                    incr sum_y [expr {2 * $r - $rows + 1}]
                }
            }
        }
        if {$count != $cols * $rows / $groups || $sum_x != 0 || $sum_y != 0} {
            return 0
        }
    }
    return 1
}

# The lower group of a row reaches up and the other one down. A row of one
# group reaches up only.

proc mim_row_groups {row} {
    set present [lsort -integer -unique $row]
    list [lindex $present 0] [lindex $present 1]
}

proc mim_port {group} {
    return c[string index abcdefghijklmnopqrstuvwxyz $group]
}

# Nearest track of a net above or below a height.

proc mim_slot {slots net y side} {
    set best ""
    foreach slot $slots {
        lassign $slot slot_net slot_y
        if {$slot_net ne $net} {
            continue
        }
        if {($side eq "above" && $slot_y > $y) || ($side eq "below" && $slot_y < $y)} {
            if {$best eq "" || abs($slot_y - $y) < abs($best - $y)} {
                set best $slot_y
            }
        }
    }
    if {$best eq ""} {
        error "mim_array: no $net track $side [format %.3f $y]"
    }
    return $best
}

# UNIT
# Shapes of the kit capacitor, relative to the centre of its capm: the
# capm, the top plate metal4, the metal4 strip over the bottom plate
# contacts, and the metal3 bottom plate.

proc mim_unit {unit} {
    set def [kit_cell cap_mim_m3_1 [list w $unit l $unit]]
    return [list $def [mim_geometry $def.mag]]
}

proc mim_geometry {file} {
    set layers [mag_rects $file]
    foreach layer {mimcap mimcapcontact metal3 via3 metal4} {
        if {![dict exists $layers $layer]} {
            dict set layers $layer {}
        }
    }
    set field [dict get $layers mimcapcontact]
    if {[llength $field] == 0} {
        error "$file: no MIM capacitor found"
    }

    # top plate metal4 lies over the capm, the rest is the contact strip
    set capm [concat [dict get $layers mimcap] $field]
    lassign [mim_union $capm] cx1 cy1 cx2 cy2
    set plate $field
    set strip [dict get $layers via3]
    foreach r [dict get $layers metal4] {
        set middle [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        if {$middle > $cx1 && $middle < $cx2} {
            lappend plate $r
        } else {
            lappend strip $r
        }
    }
    set bottom [concat $capm [dict get $layers metal3] [dict get $layers via3]]

    set cx [expr {($cx1 + $cx2) / 2.0}]
    set cy [expr {($cy1 + $cy2) / 2.0}]
    set geometry [dict create centre [list $cx $cy]]
    foreach key {capm plate strip bottom} {
        lassign [mim_union [set $key]] x1 y1 x2 y2
        dict set geometry $key [list [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]]
    }
    return $geometry
}

proc mim_union {rects} {
    list [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]] \
         [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]] \
         [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]] \
         [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
}

# PLACEMENT
# A unit is placed by the centre of its capm.

proc mim_place {def shape name x y} {
    lassign [dict get $shape centre] cx cy
    getcell $def child 0 0 parent [on_grid [expr {$x - $cx}]]um [on_grid [expr {$y - $cy}]]um
    identify $name
}

proc mim_via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
