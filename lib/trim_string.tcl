# TRIMMED RESISTOR STRING
# The six binary segments run from b upwards, then head units up to a.
# The switch of bit k has 2^(5-k) fingers, so its on-resistance keeps the
# proportion of the segment it bypasses and the code steps stay equal.

proc trim_string {cell args} {
    set p [dict merge {
        form nmos w 0.69 l 2 head 40
        sw_w 1.5 sw_l 0.5 rows 3
        ring 0.6 margin 0.8 bus 1.5
    } $args]
    trim_check $p

    load $cell -force
    units microns

    set form [dict get $p form]
    set ring [dict get $p ring]

    # DEVICES
    set resistor [trim_resistor [dict get $p w] [dict get $p l]]
    set device [dict get {nmos nfet_g5v0d10v5 pmos pfet_g5v0d10v5} $form]
    set switches {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend switches [kit_device $device [list w [dict get $p sw_w] l [dict get $p sw_l] \
            nf [expr {1 << (5 - $bit)}] guard 0 topc 0 botc 1 full_metal 1]]
    }
    set inverter {}
    if {$form eq "nmos"} {
        dict set inverter n [kit_device nfet_g5v0d10v5 {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
        dict set inverter p [kit_device pfet_g5v0d10v5 {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
    }

    # SWITCH ROW
    set row [trim_switch_row $p $switches $inverter]

    # BANK AND ITS NODES
    lassign [dict get $row ring] sx1 - sx2 sy2
    set tracks [trim_tracks $p [expr {$sy2 + $ring}]]
    set bank_y [expr {[lindex $tracks 0 1] + [dict get $p bus] + 0.4}]
    set bank [trim_bank $p $resistor [expr {($sx1 + $sx2) / 2.0}] $bank_y]

    # CHANNEL
    set b_track [trim_channel $p $bank $row $tracks]

    # VSS BETWEEN THE RINGS
    # The switch ring of the NMOS form is tied to the bank ring by metal1
    # bars at the sides of the narrower ring.
    lassign [dict get $bank ring] bx1 by1 bx2 by2
    if {$form eq "nmos"} {
        foreach x [list [expr {max($sx1, $bx1) - $ring}] [expr {min($sx2, $bx2)}]] {
            rect metal1 $x $sy2 [expr {$x + $ring}] $by1
        }
    }

    # PORTS
    pin a metal1 {*}[dict get $bank a]
    pin b metal2 {*}$b_track
    for {set bit 0} {$bit < 6} {incr bit} {
        pin t$bit metal3 {*}[lindex [dict get $row inputs] $bit] input
    }
    pin vddio metal1 {*}[dict get $row vddio]
    pin vss metal1 [expr {$bx1 - $ring}] $by2 [expr {$bx2 + $ring}] [expr {$by2 + $ring}]

    select top cell
}

# PARAMETERS

proc trim_check {p} {
    if {[dict get $p form] ni {nmos pmos}} {
        error "trim_string: form must be nmos or pmos"
    }
    if {[lsearch -exact -real {0.35 0.69 1.41 2.85 5.73} [dict get $p w]] < 0} {
        error "trim_string: w must be one of the kit widths 0.35, 0.69, 1.41, 2.85 and 5.73"
    }
    # The kit draws a body 0.16 um shorter than l, and the body must be
    # 0.35 um long. A switch finger of 1.1 um holds two straps that can
    # each take a via2.
    foreach {key low} {l 0.51 sw_l 0.5 sw_w 1.1 ring 0.41 margin 0.5 bus 0.4} {
        set value [dict get $p $key]
        if {![string is double -strict $value] || $value < $low} {
            error "trim_string: $key must be a number of at least $low"
        }
        if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            error "trim_string: $key must be a multiple of 0.01 um"
        }
    }
    foreach key {head rows} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "trim_string: $key must be a whole number of at least 1"
        }
    }
    set slots [trim_slots $p]
    if {[dict get $p rows] * $slots - [trim_units $p] >= $slots} {
        error "trim_string: [trim_units $p] units leave the last of [dict get $p rows] rows empty"
    }
}

proc trim_units {p} {
    expr {63 + [dict get $p head]}
}

# Every row holds an odd number of slots, so the string leaves each row on
# the side where the next one starts.
proc trim_slots {p} {
    set rows [dict get $p rows]
    set slots [expr {([trim_units $p] + $rows - 1) / $rows}]
    if {$slots % 2 == 0} {
        incr slots
    }
    return $slots
}

# Node n lies after n units from b. Bit k bypasses the units between
# nodes 2^k - 1 and 2^(k+1) - 1.
proc trim_nodes {} {
    list 0 1 3 7 15 31 63
}

# RESISTOR UNIT
# magic::gencell draws the unit, and its end contacts and their metal1 are
# read back from the saved .mag.

proc trim_resistor {w l} {
    set device res_high_po_[string map {. p} [format %.2f $w]]
    set def [kit_cell $device [list w $w l $l guard 0]]
    set rects [mag_rects $def.mag]
    set contacts [expr {[dict exists $rects xpolycontact] ? [dict get $rects xpolycontact] : {}}]
    set metal [expr {[dict exists $rects metal1] ? [dict get $rects metal1] : {}}]
    if {[llength $contacts] != 2 || [llength $metal] == 0} {
        error "$def.mag: a unit with two end contacts was expected"
    }

    # the upper contact, from which the lower one is its mirror image
    lassign [lindex [lsort -real -index 1 $contacts] end] - - - cy2
    set mx 0
    set my1 1e9
    set my2 -1e9
    foreach r $metal {
        lassign $r x1 y1 x2 y2
        if {$y1 > 0} {
            set mx [expr {max($mx, abs($x1), abs($x2))}]
            set my1 [expr {min($my1, $y1)}]
            set my2 [expr {max($my2, $y2)}]
        }
    }
    dict create def $def half_width [expr {$w / 2.0}] top $cy2 \
        metal [list $mx $my1 $my2]
}

# SWITCH ROW
# Slots from the left hold bits 0 to 5, each wide enough for its switch,
# for two 1 um risers and, in the NMOS form, for its inverter below.
# Every switch has its gate contacts at the bottom. Two metal2 straps lie
# over its columns, the lower node on the lower strap and the upper node
# on the upper strap.

proc trim_switch_row {p switches inverter} {
    set form [dict get $p form]
    set ring [dict get $p ring]
    set margin [dict get $p margin]

    # SLOTS
    set gap 0.6
    set x 0
    set slots {}
    foreach switch $switches {
        lassign [dict get [lindex $switch 1] bbox] x1 - x2
        set width [expr {max($x2 - $x1, 2.3)}]
        lappend slots [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $gap}]
    }
    set x1 [expr {[lindex $slots 0 0] - $margin}]
    set x2 [expr {[lindex $slots end 1] + $margin}]

    # HEIGHTS
    # The NMOS form stacks from the ring up: the n-well with its tap bar
    # and the inverter PMOS, the inverter NMOS, the vss strap of their
    # sources and the switches. The PMOS form leaves room for the via
    # stacks that take the gates down to the inputs.
    if {$form eq "nmos"} {
        set stack [trim_inverter_heights $p $inverter]
        set bar_y1 [expr {[dict get $stack vss] + 0.35}]
    } else {
        set bar_y1 1.0
    }
    set results {}
    set top 0
    foreach switch $switches slot $slots bit {0 1 2 3 4 5} {
        lassign $switch def geometry
        lassign $slot lx1 lx2
        set cx [expr {($lx1 + $lx2) / 2.0}]
        set switch_y [expr {$bar_y1 - [lindex [dict get $geometry gates] 0 1] + 0.03}]
        kit_place $def xs$bit $cx $switch_y
        set result [trim_switch_wiring $geometry $cx $switch_y $lx1 $lx2]
        set top [expr {max($top, [dict get $result top])}]
        lappend results $result
    }
    set y2 [expr {$top + $margin}]

    # GATES AND INPUTS
    set inputs {}
    set pin_y [expr {-$ring - 0.3}]
    if {$form eq "nmos"} {
        set drives [trim_inverters $inverter $stack $slots]
        foreach result $results drive $drives {
            lassign [dict get $result bar] gx1 gy1 gx2 gy2
            lassign $drive out_x tk_x tk_y
            rect metal1 [expr {min($gx1, $out_x - 0.115)}] $gy1 [expr {max($gx2, $out_x + 0.115)}] $gy2
            rect metal1 [expr {$out_x - 0.115}] [dict get $stack n_top] [expr {$out_x + 0.115}] $gy1
            rect metal3 [expr {$tk_x - 0.2}] [expr {$pin_y - 0.5}] [expr {$tk_x + 0.2}] $tk_y
            lappend inputs [list [expr {$tk_x - 0.2}] [expr {$pin_y - 0.5}] [expr {$tk_x + 0.2}] $pin_y]
        }
        tap_frame mvpsubdiff mvpsubdiffcont $x1 0 $x2 $y2 $ring
        set vss_y [dict get $stack vss]
        foreach x [list [expr {$x1 - $ring / 2.0}] [expr {$x2 + $ring / 2.0}]] {
            via1_at $x $vss_y
        }
        rect metal2 [expr {$x1 - $ring / 2.0 - 0.16}] [expr {$vss_y - 0.2}] \
                    [expr {$x2 + $ring / 2.0 + 0.16}] [expr {$vss_y + 0.2}]
        set vddio [trim_inverter_well $stack $x1 $x2]
    } else {
        foreach result $results {
            lassign [dict get $result bar] gx1 gy1 gx2 gy2
            rect metal1 {*}[dict get $result bar]
            set tx [expr {($gx1 + $gx2) / 2.0}]
            set ty [expr {$gy1 - 0.45}]
            rect metal1 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] $gy1
            via1_at $tx $ty
            via2_at $tx $ty
            rect metal3 [expr {$tx - 0.2}] [expr {$pin_y - 0.5}] [expr {$tx + 0.2}] $ty
            lappend inputs [list [expr {$tx - 0.2}] [expr {$pin_y - 0.5}] [expr {$tx + 0.2}] $pin_y]
        }
        # The kit asks 0.33 um of n-well around a 3.3 V tap, 0.07 um is margin.
        set well [expr {$ring + 0.4}]
        rect nwell [expr {$x1 - $well}] [expr {-$well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
        tap_frame mvnsubdiff mvnsubdiffcont $x1 0 $x2 $y2 $ring
        set vddio [list [expr {$x1 - $ring}] [expr {-$ring}] [expr {$x2 + $ring}] 0]
    }

    dict create ring [list $x1 0 $x2 $y2] switches $results inputs $inputs vddio $vddio
}

# One switch: via runs from its columns to the two straps, and the gate bar.
# Its straps span the whole slot, so risers can be placed along it.

proc trim_switch_wiring {geometry cx y0 lx1 lx2} {
    set columns [dict get $geometry columns]
    lassign [lindex $columns 0] - cy1 - cy2
    set m1 [on_grid [expr {$y0 + $cy1 - 0.06}]]
    set m2 [on_grid [expr {$y0 + $cy2 + 0.06}]]
    set height [expr {min(1.2, floor(($m2 - $m1 - 0.3) * 100.0) / 200.0)}]
    set straps [dict create \
        lower [list $lx1 $m1 $lx2 [expr {$m1 + $height}]] \
        upper [list $lx1 [expr {$m2 - $height}] $lx2 $m2]]

    set index 0
    foreach column $columns {
        lassign $column x1 - x2
        set x [expr {$cx + ($x1 + $x2) / 2.0}]
        lassign [dict get $straps [expr {$index % 2 ? "upper" : "lower"}]] - y1 - y2
        trim_via1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        incr index
    }
    dict for {name strap} $straps {
        rect metal2 {*}$strap
    }

    set gates [dict get $geometry gates]
    lassign [lindex $gates 0] gx1 gy1
    lassign [lindex $gates end] - - gx2 gy2
    set bar [list [expr {$cx + $gx1 - 0.06}] [expr {$y0 + $gy1 - 0.03}] \
                  [expr {$cx + $gx2 + 0.06}] [expr {$y0 + $gy2 + 0.03}]]
    dict create straps $straps bar $bar top $m2 slot [list $lx1 $lx2]
}

# INVERTERS
# Heights from the ring up. The n-well clears the ring by the p-tap
# spacing, and its tap bar by the rule for MV diffusion in a well to a
# p-tap. The NMOS clears the well by the N-diffusion spacing and leaves
# room between the two gate contacts for the input via stack. The well
# covers the kit's own well of the PMOS, which reaches above the gate
# contacts, so that no notch is left between two inverters.

proc trim_inverter_heights {p inverter} {
    set ring [dict get $p ring]
    lassign [dict get $inverter n] - n
    lassign [dict get $inverter p] - pg
    set well_y1 0.45
    set tap_y1 [expr {$well_y1 + 0.4}]
    set tap_y2 [expr {$tap_y1 + $ring}]

    lassign [lindex [dict get $pg columns] 0] - pcy1 - pcy2
    set p_y [expr {$tap_y2 + 0.45 - $pcy1}]
    set p_gate_top [expr {$p_y + [lindex [dict get $pg gates] 0 3] + 0.03}]
    set well_y2 [expr {$p_y + max($pcy2 + 0.45, [lindex [dict get $pg bbox] 3])}]

    lassign [lindex [dict get $n columns] 0] - ncy1 - ncy2
    set n_gate_bottom [lindex [dict get $n gates] 0 1]
    set n_y [expr {max($well_y2 + 0.45 - $ncy1, $p_gate_top + 0.8 + 0.03 - $n_gate_bottom)}]
    set n_top [expr {$n_y + $ncy2 + 0.06}]

    dict create well [list $well_y1 $well_y2] tap [list $tap_y1 $tap_y2] \
        p_y $p_y n_y $n_y n_top $n_top vss [expr {$n_top + 0.45}] \
        link [list $p_gate_top [expr {$n_y + $n_gate_bottom - 0.03}]]
}

# Each inverter sits under its switch. Its NMOS source rises to the vss
# strap, its PMOS source falls to the tap bar, and the drains meet in
# metal2 past the two gate contacts. The input leaves the gate link by a
# via stack to the left of the gates, so that it keeps clear of the drain
# jumper, and goes down to the input pin in metal3.

proc trim_inverters {inverter stack slots} {
    lassign [dict get $inverter n] ndef n
    lassign [dict get $inverter p] pdef pg
    set n_y [dict get $stack n_y]
    set p_y [dict get $stack p_y]
    lassign [dict get $stack link] link_y1 link_y2
    lassign [dict get $stack tap] - tap_y2
    set vss_y [dict get $stack vss]

    set drives {}
    set bit 0
    foreach slot $slots {
        set cx [expr {([lindex $slot 0] + [lindex $slot 1]) / 2.0}]
        kit_place $ndef xn$bit $cx $n_y
        kit_place $pdef xp$bit $cx $p_y

        lassign [dict get $n columns] nsource ndrain
        lassign [dict get $pg columns] psource pdrain
        set source_x [expr {$cx + ([lindex $nsource 0] + [lindex $nsource 2]) / 2.0}]
        set drain_x [expr {$cx + ([lindex $ndrain 0] + [lindex $ndrain 2]) / 2.0}]

        # NMOS source to the vss strap
        set top [expr {$n_y + [lindex $nsource 3] + 0.06}]
        rect metal1 [expr {$source_x - 0.115}] $top [expr {$source_x + 0.115}] $vss_y
        via1_at $source_x $vss_y

        # PMOS source to the tap bar
        set bottom [expr {$p_y + [lindex $psource 1] - 0.06}]
        rect metal1 [expr {$source_x - 0.115}] [expr {$tap_y2 - 0.1}] [expr {$source_x + 0.115}] $bottom

        # drains
        set upper [expr {$n_y + [lindex $ndrain 1] + 0.1}]
        set lower [expr {$p_y + [lindex $pdrain 3] - 0.1}]
        via1_at $drain_x $upper
        via1_at $drain_x $lower
        rect metal2 [expr {$drain_x - 0.16}] [expr {$lower - 0.16}] [expr {$drain_x + 0.16}] [expr {$upper + 0.16}]

        # gate link and input
        set gx1 [expr {$cx + [lindex [dict get $n gates] 0 0] - 0.06}]
        set gx2 [expr {$cx + [lindex [dict get $n gates] 0 2] + 0.06}]
        set tk_x [expr {$cx - 0.35}]
        set tk_y [expr {($link_y1 + $link_y2) / 2.0}]
        rect metal1 [expr {min($gx1, $tk_x - 0.2)}] $link_y1 $gx2 $link_y2
        via1_at $tk_x $tk_y
        via2_at $tk_x $tk_y

        lappend drives [list $drain_x $tk_x $tk_y]
        incr bit
    }
    return $drives
}

# The n-well of the inverter PMOS, with its tap bar on vddio.
proc trim_inverter_well {stack x1 x2} {
    lassign [dict get $stack well] well_y1 well_y2
    lassign [dict get $stack tap] tap_y1 tap_y2
    set wx1 [expr {$x1 + 0.45}]
    set wx2 [expr {$x2 - 0.45}]
    rect nwell $wx1 $well_y1 $wx2 $well_y2
    set bar [list [expr {$wx1 + 0.4}] $tap_y1 [expr {$wx2 - 0.4}] $tap_y2]
    foreach layer {mvnsubdiff locali metal1} {
        rect $layer {*}$bar
    }
    lassign $bar bx1 by1 bx2 by2
    foreach layer {mvnsubdiffcont viali} {
        rect $layer [expr {$bx1 + 0.12}] [expr {$by1 + 0.12}] [expr {$bx2 - 0.12}] [expr {$by2 - 0.12}]
    }
    return $bar
}

# CHANNEL TRACKS
# Seven metal2 tracks above the switch ring, b at the bottom and node 63
# at the top. Track t holds node index 6 - t, listed from the top.

proc trim_tracks {p y0} {
    set bus [dict get $p bus]
    set tracks {}
    for {set t 0} {$t < 7} {incr t} {
        set y1 [expr {$y0 + 0.4 + (6 - $t) * ($bus + 0.3)}]
        lappend tracks [list $t $y1 [expr {$y1 + $bus}]]
    }
    return $tracks
}

# BANK
# Columns -1 and slots hold the dummies of every row. The unit of string
# position u lies in row u / slots, and odd rows run from the right. Its
# current enters at the bottom on even positions within the row.

proc trim_bank {p resistor xc y0} {
    set ring [dict get $p ring]
    set margin [dict get $p margin]
    set rows [dict get $p rows]
    set slots [trim_slots $p]
    set units [trim_units $p]

    set def [dict get $resistor def]
    set half [dict get $resistor half_width]
    set top [dict get $resistor top]
    lassign [dict get $resistor metal] mx my1 my2

    set pitch [expr {2 * $half + 0.48}]
    set row_pitch [expr {2 * $top + 0.52}]
    set x0 [expr {$xc - ($slots - 1) / 2.0 * $pitch}]

    set x1 [expr {$x0 - $pitch - $half - $margin}]
    set x2 [expr {$x0 + $slots * $pitch + $half + $margin}]
    set y1 [expr {$y0 + $ring}]
    set cy0 [expr {$y1 + $margin + $top}]
    set y2 [expr {$cy0 + ($rows - 1) * $row_pitch + $top + $margin}]

    # UNITS
    for {set r 0} {$r < $rows} {incr r} {
        for {set column -1} {$column <= $slots} {incr column} {
            kit_place $def xr${r}_[expr {$column + 1}] [expr {$x0 + $column * $pitch}] \
                [expr {$cy0 + $r * $row_pitch}]
        }
    }

    # places of the string
    set place {}
    for {set u 0} {$u < $rows * $slots} {incr u} {
        set r [expr {$u / $slots}]
        set c [expr {$u % $slots}]
        set column [expr {$r % 2 ? $slots - 1 - $c : $c}]
        lappend place [list $r $column [expr {$c % 2 ? "bottom" : "top"}]]
    }

    # contact metal of a unit end
    set contact [list apply {{x0 cy0 pitch row_pitch mx my1 my2 r column side} {
        set x [expr {$x0 + $column * $pitch}]
        set y [expr {$cy0 + $r * $row_pitch}]
        if {$side eq "top"} {
            list [expr {$x - $mx}] [expr {$y + $my1}] [expr {$x + $mx}] [expr {$y + $my2}]
        } else {
            list [expr {$x - $mx}] [expr {$y - $my2}] [expr {$x + $mx}] [expr {$y - $my1}]
        }
    }} $x0 $cy0 $pitch $row_pitch $mx $my1 $my2]

    # SERPENTINE
    # Within a row a unit meets the next on its exit side, and a row meets
    # the next by a link from the top of its last unit.
    set joints {}
    for {set u 1} {$u < $units} {incr u} {
        lassign [lindex $place [expr {$u - 1}]] r column side
        lassign [lindex $place $u] next_r next_column
        set here [{*}$contact $r $column $side]
        if {$next_r == $r} {
            set there [{*}$contact $r $next_column $side]
            set bridge [list [expr {min([lindex $here 0], [lindex $there 0])}] [lindex $here 1] \
                             [expr {max([lindex $here 2], [lindex $there 2])}] [lindex $here 3]]
        } else {
            set there [{*}$contact $next_r $next_column bottom]
            set bridge [list [lindex $here 0] [lindex $here 1] [lindex $there 2] [lindex $there 3]]
        }
        rect metal1 {*}$bridge
        dict set joints $u [list [lindex $here 0] [lindex $here 1] \
            [expr {$next_r == $r ? [lindex $bridge 2] : [lindex $here 2]}] [lindex $here 3]]
    }
    dict set joints 0 [{*}$contact 0 0 bottom]
    lassign [lindex $place [expr {$units - 1}]] r column side
    set a [{*}$contact $r $column $side]

    # DUMMIES
    # Both ends of every dummy go to the ring side next to it. The empty
    # places at the end of the last row join the dummy beyond them.
    for {set r 0} {$r < $rows} {incr r} {
        set last [expr {$r == $rows - 1 ? $units - $r * $slots : $slots}]
        foreach side {top bottom} {
            lassign [{*}$contact $r -1 $side] - cy1 cx2 cy2
            rect metal1 [expr {$x1 - $ring / 2.0}] $cy1 $cx2 $cy2
            if {$r % 2 == 0} {
                lassign [{*}$contact $r [expr {$last == $slots ? $slots : $last}] $side] cx1 cy1 - cy2
                rect metal1 $cx1 $cy1 [expr {$x2 + $ring / 2.0}] $cy2
            } else {
                lassign [{*}$contact $r $slots $side] cx1 cy1 - cy2
                rect metal1 $cx1 $cy1 [expr {$x2 + $ring / 2.0}] $cy2
                if {$last < $slots} {
                    lassign [{*}$contact $r [expr {$slots - 1 - $last}] $side] - - cx2
                    rect metal1 [expr {$x1 - $ring / 2.0}] $cy1 $cx2 $cy2
                }
            }
        }
    }

    tap_frame mvpsubdiff mvpsubdiffcont $x1 $y1 $x2 $y2 $ring

    # NODE VIA AREAS
    # The contact metal of the narrowest unit is too narrow for a via1, so
    # an area is at least as wide as the pad of via1_at.
    set nodes {}
    foreach n [trim_nodes] {
        lassign [dict get $joints $n] jx1 jy1 jx2 jy2
        set jx [expr {($jx1 + $jx2) / 2.0}]
        lappend nodes [list [expr {min($jx1 + 0.03, $jx - 0.16)}] [expr {$jy1 + 0.1}] \
                            [expr {max($jx2 - 0.03, $jx + 0.16)}] [expr {$jy2 - 0.1}]]
    }
    dict create ring [list $x1 $y1 $x2 $y2] a $a nodes $nodes \
        span [list [expr {$x0 - $pitch}] [expr {$x0 + $slots * $pitch}]] pitch $pitch
}

# TRUNKS, TRACKS AND RISERS
# Each node drops from its joint to its track in a metal3 trunk. Trunks
# reach below the bank, so no two share an x range. A trunk that cannot
# sit on its joint moves to the nearest free place along a metal2 jog.
# Risers take the switch straps up to the tracks in metal3 and keep clear
# of every trunk that reaches their track.

proc trim_channel {p bank row tracks} {
    set bus [dict get $p bus]

    # Joints two units apart still get a trunk each over their own bridge.
    set width [expr {min($bus, 2 * [dict get $bank pitch] - 0.32)}]
    lassign [dict get $bank span] low high

    # TRUNKS
    # Node b is placed last: its joint is on the lower side of the first
    # row, where its jog meets no other node.
    set trunks {}
    set bank_metal {}
    foreach index {1 2 3 4 5 6 0} {
        lassign [lindex [dict get $bank nodes] $index] jx1 jy1 jx2 jy2
        set jx [expr {($jx1 + $jx2) / 2.0}]
        set candidates [list $jx]
        dict for {other tx} $trunks {
            lappend candidates [expr {$tx - $width - 0.3}] [expr {$tx + $width + 0.3}]
        }
        set placed ""
        foreach x [lsort -real -command [list trim_nearer $jx] $candidates] {
            if {$x - $width / 2.0 < $low || $x + $width / 2.0 > $high} {
                continue
            }
            if {[trim_overlaps $x $width 0.3 [dict values $trunks]]} {
                continue
            }
            set jog [list [expr {min($jx1, $x - $width / 2.0)}] $jy1 \
                          [expr {max($jx2, $x + $width / 2.0)}] $jy2]
            if {[trim_hits $jog $bank_metal 0.14]} {
                continue
            }
            set placed $x
            break
        }
        if {$placed eq ""} {
            error "trim_string: no room for the trunk of node [lindex [trim_nodes] $index] in the bank"
        }
        set x $placed
        lappend bank_metal $jog
        trim_via1 $jx1 $jy1 $jx2 $jy2
        rect metal2 {*}$jog
        lassign [lindex $tracks [expr {6 - $index}]] - ty1 ty2
        trim_via2 [expr {$x - $width / 2.0}] $jy1 [expr {$x + $width / 2.0}] $jy2
        rect metal3 [expr {$x - $width / 2.0}] $ty1 [expr {$x + $width / 2.0}] $jy2
        trim_via2 [expr {$x - $width / 2.0}] $ty1 [expr {$x + $width / 2.0}] $ty2
        dict set trunks $index $x
    }

    # RISERS
    set spans {}
    dict for {node x} $trunks {
        dict set spans $node [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
    }
    # A slot that finds no room for both straps with 1 um risers, because
    # a trunk stands over it, takes narrower ones.
    set bit 0
    foreach switch [dict get $row switches] {
        lassign [dict get $switch slot] sx1 sx2
        foreach riser {1 0.6 0.4} {
            set risers [trim_risers $sx1 $sx2 $riser $width $trunks $bit]
            if {[llength $risers] > 0} {
                break
            }
        }
        if {[llength $risers] == 0} {
            error "trim_string: the trunks leave no room for the risers of bit $bit"
        }
        foreach {x strap node} $risers {
            lassign [dict get $switch straps $strap] - y1 - y2
            lassign [lindex $tracks [expr {6 - $node}]] - ty1 ty2
            trim_via2 [expr {$x - $riser / 2.0}] $y1 [expr {$x + $riser / 2.0}] $y2
            rect metal3 [expr {$x - $riser / 2.0}] $y1 [expr {$x + $riser / 2.0}] $ty2
            trim_via2 [expr {$x - $riser / 2.0}] $ty1 [expr {$x + $riser / 2.0}] $ty2
            lassign [dict get $spans $node] px1 px2
            dict set spans $node [list [expr {min($px1, $x - $riser / 2.0)}] [expr {max($px2, $x + $riser / 2.0)}]]
        }
        incr bit
    }

    # TRACKS
    for {set node 0} {$node < 7} {incr node} {
        lassign [dict get $spans $node] px1 px2
        lassign [lindex $tracks [expr {6 - $node}]] - ty1 ty2
        rect metal2 $px1 $ty1 $px2 $ty2
        if {$node == 0} {
            set b [list $px1 $ty1 $px2 $ty2]
        }
    }
    return $b
}

proc trim_nearer {x a b} {
    expr {abs($a - $x) < abs($b - $x) ? -1 : (abs($a - $x) > abs($b - $x) ? 1 : 0)}
}

# Whether a trunk at x comes closer than space to one of the others.
proc trim_overlaps {x width space trunks} {
    foreach trunk $trunks {
        if {abs($x - $trunk) < $width + $space - 1e-6} {
            return 1
        }
    }
    return 0
}

# RISERS OF A SLOT
# Risers alternate between the two straps along the slot. Where one cannot
# stand, the other strap is tried, and then a place 50 nm on. Both straps
# must get one, or none is returned.

proc trim_risers {sx1 sx2 riser width trunks bit} {
    set risers {}
    set used {lower 0 upper 0}
    set want lower
    set x [on_grid [expr {$sx1 + $riser / 2.0}]]
    while {$x + $riser / 2.0 <= $sx2 + 1e-6} {
        set placed ""
        foreach strap [list $want [expr {$want eq "lower" ? "upper" : "lower"}]] {
            set node [expr {$bit + ($strap eq "upper")}]
            if {[trim_riser_clear $x $riser $width $trunks $node]} {
                set placed $strap
                break
            }
        }
        if {$placed eq ""} {
            set x [on_grid [expr {$x + 0.05}]]
            continue
        }
        lappend risers $x $placed $node
        dict incr used $placed
        set want [expr {$placed eq "lower" ? "upper" : "lower"}]
        set x [on_grid [expr {$x + $riser + 0.3}]]
    }
    if {[dict get $used lower] == 0 || [dict get $used upper] == 0} {
        return {}
    }
    return $risers
}

# A riser keeps clear of every trunk that runs down to its track or past
# it, except that it may stand wholly under the trunk of its own node.
proc trim_riser_clear {x riser width trunks node} {
    dict for {other tx} $trunks {
        if {$other > $node} {
            continue
        }
        if {$other == $node && abs($x - $tx) <= ($width - $riser) / 2.0 + 1e-6} {
            continue
        }
        if {abs($x - $tx) < ($width + $riser) / 2.0 + 0.3 - 1e-6} {
            return 0
        }
    }
    return 1
}

proc trim_hits {box others space} {
    lassign $box x1 y1 x2 y2
    foreach other $others {
        lassign $other ox1 oy1 ox2 oy2
        if {$x1 < $ox2 + $space && $ox1 < $x2 + $space && $y1 < $oy2 + $space && $oy1 < $y2 + $space} {
            return 1
        }
    }
    return 0
}

# VIA AREAS
# Magic fills a drawn via area with cuts. The metal covers the area by
# 0.03 um for via1 and 0.06 um for via2, as in via1_at and via2_at.

proc trim_via1 {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}

proc trim_via2 {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}
