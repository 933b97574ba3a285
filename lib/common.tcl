# PAINT IN MICRONS
# Coordinates are snapped to the 5 nm manufacturing grid before painting.

proc on_grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {class bidirectional}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port class $class
}

# VIAS
# A contact is painted with its metal pads (0.32 um square for via1, 0.4 um
# for via2), so the enclosure rules hold on any strap narrower than the cut.

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# KIT DEVICES
# magic::gencell draws the device cell. Its geometry is read back from the
# saved .mag, because the generator shifts the device when gate contacts sit
# on one side only. The cell is then placed with its origin at a known point.

proc kit_cell {device params} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device kit_scratch {*}$params
    set def [instance list celldef kit_scratch]
    select cell kit_scratch
    delete
    writeall force $def
    return $def
}

proc kit_device {device params} {
    set def [kit_cell $device $params]
    return [list $def [mag_geometry $def.mag]]
}

proc kit_place {def inst x y} {
    getcell $def child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $inst
}

# RECTANGLES OF A SAVED CELL
# Every rect of a .mag in microns, listed by layer in the file's order.
# checkpaint is left out.

proc mag_rects {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set layer ""
    set rects [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {$layer eq "checkpaint"
            || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        dict lappend rects $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                                        [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
    return $rects
}

proc mag_geometry {file} {
    set columns {}
    set gates {}
    set ring {}
    set bbox {1e9 1e9 -1e9 -1e9}
    dict for {layer rects} [mag_rects $file] {
        foreach r $rects {
            lassign $bbox bx1 by1 bx2 by2
            set bbox [list [expr {min($bx1, [lindex $r 0])}] [expr {min($by1, [lindex $r 1])}] \
                           [expr {max($bx2, [lindex $r 2])}] [expr {max($by2, [lindex $r 3])}]]
            switch -regexp -- $layer {
                {subdiffcont$} { lappend ring $r }
                {diffc$} { lappend columns $r }
                {^polycont$} { lappend gates $r }
            }
        }
    }
    if {[llength $columns] == 0 || [llength $gates] == 0} {
        error "$file: no diffusion or gate contacts found"
    }

    # guard ring contact extents, the left and right sides carry metal1
    set rx1 1e9; set ry1 1e9; set rx2 -1e9; set ry2 -1e9
    foreach r $ring {
        lassign $r x1 y1 x2 y2
        set rx1 [expr {min($rx1, $x1)}]
        set ry1 [expr {min($ry1, $y1)}]
        set rx2 [expr {max($rx2, $x2)}]
        set ry2 [expr {max($ry2, $y2)}]
    }

    dict create \
        columns [lsort -real -index 0 $columns] \
        gates [lsort -real -index 0 $gates] \
        ring [list $rx1 $ry1 $rx2 $ry2] \
        bbox $bbox
}

# PORTS OF A SAVED CELL
# Name, layer, label box and class of every port, in port order.

proc mag_ports {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set ports {}
    set label ""
    foreach line $lines {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> layer x1 y1 x2 y2 name]} {
            set label [list $name $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        } elseif {[regexp {^port (\d+) \S+ \S+ (\S+)} $line -> index class] && $label ne ""} {
            lappend ports [list $index [concat $label $class]]
            set label ""
        }
    }
    if {[llength $ports] == 0} {
        error "$file: no ports found"
    }
    lmap entry [lsort -integer -index 0 $ports] {lindex $entry 1}
}
