# RATIOED INVERTER
# pullup starved takes the PMOS gate from the bias input vbp, pullup long
# ties it to vss. cascode 1 puts a one-finger NMOS of cw and cl in its own
# p-tap ring between the input NMOS and the PMOS: its source takes the input
# drains on a metal1 bar where the two rings' wells meet, its drain is out,
# and its gate is the metal1 port vcasc on the right.

proc ratioed_inverter {cell args} {
    set p [dict merge {
        nw 4 nl 0.5 nnf 2
        pw 1 pl 1 pnf 1
        pullup starved
        cascode 0 cw 1 cl 0.5
    } $args]
    if {[dict get $p pullup] ni {starved long}} {
        error "ratioed_inverter: pullup must be starved or long"
    }
    if {[dict get $p cascode] ni {0 1}} {
        error "ratioed_inverter: cascode must be 0 or 1"
    }
    set cascode [dict get $p cascode]

    load $cell -force
    units microns
    set mos_common {guard 1 full_metal 1 viagl 100 viagr 100 viagt 0 viagb 0}

    # DEVICES
    lassign [kit_device nfet_g5v0d10v5 [list w [dict get $p nw] l [dict get $p nl] \
        nf [dict get $p nnf] topc 0 botc 1 {*}$mos_common]] ndef n
    lassign [kit_device pfet_g5v0d10v5 [list w [dict get $p pw] l [dict get $p pl] \
        nf [dict get $p pnf] topc 1 botc 0 {*}$mos_common]] pdef pg
    if {$cascode} {
        lassign [kit_device nfet_g5v0d10v5 [list w [dict get $p cw] l [dict get $p cl] \
            nf 1 topc 1 botc 0 {*}$mos_common]] cdef c
    }

    lassign [dict get $n bbox] nbx1 nby1 nbx2 nby2
    lassign [dict get $pg bbox] pbx1 pby1 pbx2 pby2

    # The cascode's ring sits on the input ring, well edge to well edge, and
    # the bar of their shared net x straddles that edge between the two
    # rows of tap contacts.
    set below $nby2
    if {$cascode} {
        lassign [dict get $c bbox] cbx1 cby1 cbx2 cby2
        set x_y1 [expr {$nby2 - 0.2}]
        set x_y2 [expr {$nby2 + 0.2}]
        set yc [expr {$nby2 - $cby1}]
        set below [expr {$yc + $cby2}]
    }

    # output bar between the two rings
    set out_y1 [expr {$below + 0.3}]
    set out_y2 [expr {$out_y1 + 0.4}]
    set yp [expr {$out_y2 + 0.9 - $pby1}]

    kit_place $ndef xn 0 0
    kit_place $pdef xp 0 $yp
    if {$cascode} {
        kit_place $cdef xc 0 $yc
    }

    # INPUT DEVICE
    set nring [dict get $n ring]
    set nmid [mos_sources $n 0 vss]
    set gate_y [mos_gate_bar $n 0]
    set in_x [mos_middle_gate $n]
    set in_y [expr {$nby1 - 0.7}]
    rect metal1 [expr {$in_x - 0.15}] $in_y [expr {$in_x + 0.15}] $gate_y
    pin in metal1 [expr {$in_x - 0.25}] [expr {$in_y - 0.5}] [expr {$in_x + 0.25}] $in_y input

    # PULL-UP DEVICE
    set pmid [mos_sources $pg $yp vddio]
    set pgate_y [mos_gate_bar $pg $yp]
    set pg_x [mos_middle_gate $pg]
    set top_y [expr {$yp + $pby2 + 0.7}]
    rect metal1 [expr {$pg_x - 0.15}] $pgate_y [expr {$pg_x + 0.15}] $top_y

    # CASCODE DEVICE
    if {$cascode} {
        set lower [cascode_device $c $yc $n $nmid $x_y1 $x_y2 $out_y1]
    } else {
        set lower [mos_drains $n 0 $out_y1 up]
    }

    # OUTPUT
    set drains [concat $lower [mos_drains $pg $yp $out_y2 down]]
    set out_x1 [expr {min(0, [tcl::mathfunc::min {*}$drains]) - 0.3}]
    set out_x2 [expr {max(0, [tcl::mathfunc::max {*}$drains]) + 0.3}]
    pin out metal1 $out_x1 $out_y1 $out_x2 $out_y2 output

    # PULL-UP GATE
    if {[dict get $p pullup] eq "starved"} {
        pin vbp metal1 [expr {$pg_x - 0.25}] $top_y [expr {$pg_x + 0.25}] [expr {$top_y + 0.5}] input
    } else {
        # gate to vss by metal2 down the left side, joining the source strap
        set xl [expr {min($nbx1, $pbx1) - 0.8}]
        if {$cascode} {
            set xl [expr {min($xl, $cbx1 - 0.8)}]
        }
        set yv [expr {$top_y - 0.16}]
        via1_at $pg_x $yv
        rect metal2 [expr {$xl - 0.16}] [expr {$yv - 0.16}] $pg_x [expr {$yv + 0.16}]
        rect metal2 [expr {$xl - 0.16}] [expr {$nmid - 0.16}] [expr {$xl + 0.16}] [expr {$yv + 0.16}]
        rect metal2 [expr {$xl - 0.16}] [expr {$nmid - 0.16}] [lindex $nring 0] [expr {$nmid + 0.16}]
    }

    select top cell
}

# CASCODE
# The source column drops to the x bar, which the input drains rise to. The
# drain column rises to the output bar, its strap stepped right clear of the
# gate contact. The gate goes up a via1 to metal2 and out over the right side
# of the ring to vcasc. The ring is tied to vss by a via1 on its left side
# and metal2 down to the source strap of the input NMOS at nmid. Returns the
# x of the drain strap, for the output bar.

proc cascode_device {geometry y0 input nmid bar_y1 bar_y2 out_y1} {
    lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
    lassign [dict get $geometry columns] source drain

    # SOURCE TO x
    lassign $source x1 y1 x2 y2
    set sx [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$sx - 0.115}] $bar_y2 [expr {$sx + 0.115}] [expr {$y0 + $y1}]
    set xs [concat [mos_drains $input 0 $bar_y1 up] $sx]
    set bar_x1 [expr {min(0, [tcl::mathfunc::min {*}$xs]) - 0.3}]
    set bar_x2 [expr {max(0, [tcl::mathfunc::max {*}$xs]) + 0.3}]
    rect metal1 $bar_x1 $bar_y1 $bar_x2 $bar_y2

    # DRAIN TO out
    lassign $drain x1 y1 x2 y2
    set dx [expr {($x1 + $x2) / 2.0}]
    lassign [lindex [dict get $geometry gates] end] - - gx2
    set left [expr {max($dx - 0.115, $gx2 + 0.21)}]
    set right [expr {max($dx + 0.115, $left + 0.23)}]
    rect metal1 [expr {$dx - 0.115}] [expr {$y0 + $y1}] $right [expr {$y0 + $y2}]
    rect metal1 $left [expr {$y0 + $y1}] $right $out_y1

    # GATE TO vcasc
    set gate_y [mos_gate_bar $geometry $y0]
    set gate_x [mos_middle_gate $geometry]
    set via_y [expr {$gate_y + 0.05}]
    set pin_x [expr {$rx2 + 0.38}]
    via1_at $gate_x $via_y
    via1_at $pin_x $via_y
    rect metal2 [expr {$gate_x - 0.16}] [expr {$via_y - 0.16}] [expr {$pin_x + 0.16}] [expr {$via_y + 0.16}]
    pin vcasc metal1 [expr {$pin_x - 0.2}] [expr {$via_y - 0.25}] [expr {$pin_x + 0.2}] [expr {$via_y + 0.25}] input

    # RING TO vss
    set tie_x [expr {$rx1 + 0.085}]
    set tie_y [expr {$y0 + ($y1 + $y2) / 2.0}]
    set strap_x [expr {[lindex [dict get $input ring] 0] + 0.085}]
    via1_at $tie_x $tie_y
    rect metal2 [expr {$tie_x - 0.16}] [expr {$nmid - 0.16}] [expr {$tie_x + 0.16}] $tie_y
    rect metal2 [expr {min($tie_x, $strap_x) - 0.16}] [expr {$nmid - 0.16}] \
        [expr {max($tie_x, $strap_x) + 0.16}] [expr {$nmid + 0.16}]

    return [expr {($left + $right) / 2.0}]
}

# STRAPS
# Columns alternate source and drain from the left, so a device of nf
# fingers has its sources on the even columns.

proc mos_sources {geometry y0 net} {
    lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
    lassign [lindex [dict get $geometry columns] 0] - cy1 - cy2
    set ymid [expr {$y0 + ($cy1 + $cy2) / 2.0}]
    set left [expr {$rx1 + 0.085}]
    set right [expr {$rx2 - 0.085}]
    set index 0
    foreach column [dict get $geometry columns] {
        if {$index % 2 == 0} {
            lassign $column x1 y1 x2 y2
            via1_at [expr {($x1 + $x2) / 2.0}] $ymid
        }
        incr index
    }
    via1_at $left $ymid
    via1_at $right $ymid
    rect metal2 [expr {$left - 0.16}] [expr {$ymid - 0.16}] [expr {$right + 0.16}] [expr {$ymid + 0.16}]
    pin $net metal1 [expr {$left - 0.16}] [expr {$ymid - 0.16}] [expr {$left + 0.16}] [expr {$ymid + 0.16}]
    return $ymid
}

proc mos_drains {geometry y0 bar_y direction} {
    set xs {}
    set index 0
    foreach column [dict get $geometry columns] {
        if {$index % 2 == 1} {
            lassign $column x1 y1 x2 y2
            set cx [expr {($x1 + $x2) / 2.0}]
            if {$direction eq "up"} {
                rect metal1 [expr {$cx - 0.115}] [expr {$y0 + $y2}] [expr {$cx + 0.115}] $bar_y
            } else {
                rect metal1 [expr {$cx - 0.115}] $bar_y [expr {$cx + 0.115}] [expr {$y0 + $y1}]
            }
            lappend xs $cx
        }
        incr index
    }
    return $xs
}

proc mos_gate_bar {geometry y0} {
    set gates [dict get $geometry gates]
    lassign [lindex $gates 0] x1 y1
    lassign [lindex $gates end] - - x2 y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y0 + $y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y0 + $y2 + 0.03}]
    return [expr {$y0 + ($y1 + $y2) / 2.0}]
}

proc mos_middle_gate {geometry} {
    set gates [dict get $geometry gates]
    lassign [lindex $gates [expr {[llength $gates] / 2}]] x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}
