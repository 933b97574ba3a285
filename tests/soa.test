source [file join $root tests helpers.tcl]

# HELPERS
set soaCases tests/cases/soa
set soaBuild [file join $root build test soa]
file delete -force $soaBuild
file mkdir $soaBuild

# TEST WAVEFORMS
# The checker's waveform inputs are written here as ngspice ASCII raw files
# from tests/cases/soa/waveforms.tcl. A plot is a dictionary of title, plot
# name, flags, variables and points, with count standing in for the number
# of points where a case needs the header to disagree. A point with fewer
# values than variables is written without its closing blank line, as a file
# cut off there.
set soaWaves [file join $soaBuild waves]
file mkdir $soaWaves

proc soaWaveform {name args} {
    global soaWaves
    set channel [open [file join $soaWaves $name.raw] w]
    fconfigure $channel -translation lf
    foreach plot $args {
        set variables [dict get $plot variables]
        set points [dict get $plot points]
        set count [expr {[dict exists $plot count] ? [dict get $plot count] : [llength $points]}]
        puts $channel "Title: [dict get $plot title]"
        puts $channel "Plotname: [dict get $plot plot]"
        puts $channel "Flags: [dict get $plot flags]"
        puts $channel "No. Variables: [llength $variables]"
        puts $channel "No. Points: $count"
        puts $channel "Variables:"
        set index 0
        foreach variable $variables {
            puts $channel "\t$index\t[join $variable \t]"
            incr index
        }
        puts $channel "Values:"
        set index 0
        foreach point $points {
            puts $channel " $index\t[join $point \n\t]"
            if {[llength $point] == [llength $variables]} {
                puts $channel ""
            }
            incr index
        }
    }
    close $channel
}

# A transient of voltages that hold their quiet values at the first two and
# the last two times and their pulse values at the two times between.
proc soaPulse {title voltages quiet pulse {times {0 1e-09 1.01e-09 1.31e-09 1.32e-09 2e-09}}} {
    set variables [list {time time}]
    foreach voltage $voltages {
        lappend variables [list $voltage voltage]
    }
    set points {}
    foreach time $times values [list $quiet $quiet $pulse $pulse $quiet $quiet] {
        lappend points [concat $time $values]
    }
    dict create title $title plot {Transient Analysis} flags real variables $variables points $points
}

# Value column of point row, time being column 0
proc soaSet {plot row column value} {
    set points [dict get $plot points]
    lset points $row $column $value
    dict replace $plot points $points
}

# The points before row and the first keep values of row, under a header
# that still counts every point
proc soaCut {plot row keep} {
    set count [llength [dict get $plot points]]
    set points [lrange [dict get $plot points] 0 $row]
    lset points $row [lrange [lindex $points $row] 0 [expr {$keep - 1}]]
    dict replace $plot points $points count $count
}

source [file join $soaCases waveforms.tcl]

# Runs the checker with the given changes to its environment and returns
# its exit code, its figures as a dictionary of value lists, and its log.
proc soaCheck {environment args} {
    global soaBuild
    set logFile [file join $soaBuild check.log]
    set code [exitCode env {*}$environment tclsh tools/soa.tcl {*}$args >& $logFile]
    set log [readText $logFile]
    return [list $code [logFigures $log] $log]
}

# A run that must not depend on the caller's sign-off folder
proc soaRun {args} {
    soaCheck {-u SIGNOFF_DIR} {*}$args
}

# Writes a binary raw file. Each plot is a title, a plot name, the vector
# names (time first for a transient) and the points as lists of values.
# A declared point count other than the real one makes a garbled file.
proc soaBinaryRaw {path plots} {
    set channel [open $path wb]
    foreach plot $plots {
        lassign $plot title plotname names points declared
        if {$declared eq {}} {
            set declared [llength $points]
        }
        set header "Title: $title\nPlotname: $plotname\nFlags: real\n"
        append header "No. Variables: [llength $names]\nNo. Points: $declared\nVariables:\n"
        set index 0
        foreach name $names {
            if {$name eq "time"} {
                append header "\t$index\ttime\ttime\n"
            } else {
                append header "\t$index\tv($name)\tvoltage\n"
            }
            incr index
        }
        append header "Binary:\n"
        puts -nonewline $channel $header
        puts -nonewline $channel [binary format q* [concat {*}$points]]
    }
    close $channel
}

# CORE LIMIT
test soa-core-vds-over {a core nfet with Vds of 1.99 V held 0.3 ns counts} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/core_n_vds_over.raw] code figures log
    list $code [figureValue $figures soa_violations] [regexp -line {^soa: violation xn vds } $log]
} -result {0 1 1}

test soa-core-vds-inside {a core nfet with Vds of 1.97 V held 0.3 ns does not count} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/core_n_vds_inside.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

test soa-core-vgs-over {a core pfet with Vgs of -1.99 V held 0.3 ns counts} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/core_p_vgs_over.raw] code figures log
    list $code [figureValue $figures soa_violations] [regexp -line {^soa: violation xp vgs } $log]
} -result {0 1 1}

test soa-core-vgs-inside {a core pfet with Vgs of -1.97 V held 0.3 ns does not count} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/core_p_vgs_inside.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

test soa-cell-over {a transistor of sky130_fd_sc_hd__inv_1, read from the PDK, counts at 1.99 V} -body {
    lassign [soaRun -netlist $soaCases/cell.sp -pads padp $soaWaves/cell_over.raw] code figures log
    list $code [figureValue $figures soa_violations] [regexp -line {^soa: violation xinv\.x0 vds } $log]
} -result {0 1 1}

test soa-cell-inside {the same inverter transistor at 1.97 V does not count} -body {
    lassign [soaRun -netlist $soaCases/cell.sp -pads padp $soaWaves/cell_inside.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

# THICK GATE AND DRAIN LIMITS
test soa-thick-vgs-over {a thick nfet with Vgs of 5.51 V counts} -body {
    lassign [soaRun -netlist $soaCases/thick.sp $soaWaves/thick_n_vgs_over.raw] code figures log
    list $code [figureValue $figures soa_violations] [regexp -line {^soa: violation xn vgs } $log]
} -result {0 1 1}

test soa-thick-vgs-inside {a thick nfet with Vgs of 5.49 V does not count} -body {
    lassign [soaRun -netlist $soaCases/thick.sp $soaWaves/thick_n_vgs_inside.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

test soa-thick-vgd-over {a thick pfet with Vgd of -5.51 V counts} -body {
    lassign [soaRun -netlist $soaCases/thick.sp $soaWaves/thick_p_vgd_over.raw] code figures log
    list $code [figureValue $figures soa_violations] [regexp -line {^soa: violation xp vgd } $log]
} -result {0 1 1}

test soa-thick-vgd-inside {a thick pfet with Vgd of -5.49 V does not count} -body {
    lassign [soaRun -netlist $soaCases/thick.sp $soaWaves/thick_p_vgd_inside.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

test soa-thick-vds-over {a thick nfet with Vds of 10.51 V counts} -body {
    lassign [soaRun -netlist $soaCases/thick.sp $soaWaves/thick_n_vds_over.raw] code figures log
    list $code [figureValue $figures soa_violations] [regexp -line {^soa: violation xn vds } $log]
} -result {0 1 1}

test soa-thick-vds-inside {a thick nfet with Vds of 10.49 V does not count} -body {
    lassign [soaRun -netlist $soaCases/thick.sp $soaWaves/thick_n_vds_inside.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

test soa-thick-vds-6v {a thick nfet with Vds of 6 V and its gate midway is legal} -body {
    lassign [soaRun -netlist $soaCases/thick.sp $soaWaves/thick_n_vds_6v.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

# DURATION
test soa-duration-long {2.5 V on a core device for 0.25 ns counts} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/duration_025.raw] code figures log
    list $code [figureValue $figures soa_violations] \
        [regexp -line {^soa: violation xn vds peak 2\.50 V for 0\.25 ns} $log]
} -result {0 1 1}

test soa-duration-short {2.5 V on a core device for 0.15 ns does not count} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/duration_015.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

test soa-duration-spike {a single point at 3 V between points 10 ps away does not count} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/spike.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

test soa-duration-split {two stays of 0.15 ns with a dip between do not add up} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/duration_split.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

test soa-duration-slow-edges {crossings are interpolated, so 0.3 ns beyond the limit counts with only 0.1 ns between samples} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/slow_edges.raw] code figures log
    list $code [figureValue $figures soa_violations] \
        [regexp -line {^soa: violation xn vds peak 3\.00 V for 0\.30 ns} $log]
} -result {0 1 1}

test soa-duration-flat-top {a top 0.05 ns beyond the limit between long edges does not count} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/flat_top.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

# WORST PICKS
test soa-forward-devices-first {the larger of two devices on a pad wins when it comes first} -body {
    lassign [soaRun -netlist $soaCases/forward_devices.sp -pads padp $soaWaves/forward_devices_ab.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] [regexp -line {^soa: .* at xa drain } $log]
} -result {0 500.0 1}

test soa-forward-devices-second {the larger of two devices on a pad wins when it comes second} -body {
    lassign [soaRun -netlist $soaCases/forward_devices.sp -pads padp $soaWaves/forward_devices_ba.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] [regexp -line {^soa: .* at xb drain } $log]
} -result {0 500.0 1}

test soa-forward-pairs-first {the larger of the drain and source junctions wins, drain larger} -body {
    lassign [soaRun -netlist $soaCases/forward_pairs.sp $soaWaves/padp_deeper.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] [regexp -line {^soa: .* at xc drain } $log]
} -result {0 500.0 1}

test soa-forward-pairs-second {the larger of the drain and source junctions wins, source larger} -body {
    lassign [soaRun -netlist $soaCases/forward_pairs.sp $soaWaves/padn_deeper.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] [regexp -line {^soa: .* at xc source } $log]
} -result {0 500.0 1}

test soa-forward-pads-first {the deeper of two pads wins when it is the first pad} -body {
    lassign [soaRun -netlist $soaCases/forward_pads.sp $soaWaves/padp_deeper.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] [regexp -line {^soa: .* at xp drain } $log]
} -result {0 500.0 1}

test soa-forward-pads-second {the deeper of two pads wins when it is the second pad} -body {
    lassign [soaRun -netlist $soaCases/forward_pads.sp $soaWaves/padn_deeper.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] [regexp -line {^soa: .* at xn drain } $log]
} -result {0 500.0 1}

test soa-forward-runs-first {the larger of two runs wins when its raw file comes first} -body {
    lassign [soaRun -netlist $soaCases/forward_devices.sp -pads padp \
        $soaWaves/forward_devices_ab.raw $soaWaves/forward_low.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] [regexp -line {^soa: .* in forward_devices_ab\.raw$} $log]
} -result {0 500.0 1}

test soa-forward-runs-second {the larger of two runs wins when its raw file comes second} -body {
    lassign [soaRun -netlist $soaCases/forward_devices.sp -pads padp \
        $soaWaves/forward_low.raw $soaWaves/forward_devices_ab.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] [regexp -line {^soa: .* in forward_devices_ab\.raw$} $log]
} -result {0 500.0 1}

test soa-forward-pmos {a PMOS junction is forward biased with its diffusion above its body} -body {
    lassign [soaRun -netlist $soaCases/forward_pmos.sp -pads padp $soaWaves/pmos_forward.raw] code figures log
    list $code [figureValue $figures soa_forward_mv]
} -result {0 500.0}

test soa-forward-negative {with no junction ever forward biased the figure is negative} -body {
    lassign [soaRun -netlist $soaCases/forward_pmos.sp -pads padp $soaWaves/pmos_reverse.raw] code figures log
    list $code [figureValue $figures soa_forward_mv]
} -result {0 -3300.0}

test soa-count-runs {a pair that violates in two runs counts once, in either order} -body {
    set counts {}
    foreach raws {count_1.raw count_2.raw {count_1.raw count_2.raw} {count_2.raw count_1.raw}} {
        lassign [soaRun -netlist $soaCases/count.sp {*}[lmap raw $raws {file join $soaWaves $raw}]] code figures log
        lappend counts $code [figureValue $figures soa_violations]
    }
    set counts
} -result {0 2 0 2 0 3 0 3}

test soa-peak-runs {a violation reports its larger peak of two runs, in either order} -body {
    set peaks {}
    foreach raws {{count_1.raw count_2.raw} {count_2.raw count_1.raw}} {
        lassign [soaRun -netlist $soaCases/count.sp {*}[lmap raw $raws {file join $soaWaves $raw}]] code figures log
        lappend peaks [regexp -line {^soa: violation xa vds peak 3\.00 V .* in count_2\.raw$} $log]
    }
    set peaks
} -result {1 1}

# HIERARCHY
test soa-nested {a device two subcircuits down is judged on nodes named as ngspice names them} -body {
    lassign [soaRun -netlist $soaCases/nested.sp $soaWaves/nested.raw] code figures log
    list $code [figureValue $figures soa_violations] [regexp -line {^soa: violation xdut\.xleg\.xm1 vds peak 2\.10 V} $log]
} -result {0 1 1}

test soa-forward-pad-only {an inner source pulled 0.6 V below its body is no pad junction, so the pads at 0 V set the figure} -body {
    lassign [soaRun -netlist $soaCases/nested.sp $soaWaves/nested.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] [regexp -line {^soa: largest .* source } $log]
} -result {0 0.0 0}

test soa-pieces {a PORT__1 piece of a pad port faces the pad, a piece of another port does not} -body {
    lassign [soaRun -netlist $soaCases/pieces.sp $soaWaves/pieces.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] [regexp -line {^soa: .* at xdut\.xm1 drain \(xdut\.pad_p__1\)} $log]
} -result {0 400.0 1}

test soa-netlist-syntax {continuations, comments, parameters, upper case, .control and .end are read as ngspice reads them} -body {
    lassign [soaRun -netlist $soaCases/syntax.sp $soaWaves/syntax.raw] code figures log
    list $code [figureValue $figures soa_violations] \
        [regexp -line {^soa: violation xdut\.xm1 vds } $log] [regexp -line {^soa: violation mn vds } $log]
} -result {0 2 1 1}

# PAD-FACING DEVICES
test soa-gates-only {with gates alone on both pads, violations are counted and no forward figure is printed} -body {
    lassign [soaRun -netlist $soaCases/gates.sp $soaWaves/gate_over.raw] code figures log
    list $code [figureValue $figures soa_violations] [figureValue $figures soa_forward_mv] \
        [regexp -line {^soa: violation xn vgs peak 5\.51 V for 0\.20 ns} $log] \
        [regexp -line {^soa: no pad faces a MOS drain or source, so .* soa_forward_mv is not printed$} $log]
} -result {0 1 missing 1 1}

test soa-gate-inside {a thick gate on a pad at 5.49 V held 0.2 ns does not count} -body {
    lassign [soaRun -netlist $soaCases/gates.sp $soaWaves/gate_inside.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

test soa-gate-short {a thick gate on a pad at 5.51 V held 0.19 ns does not count} -body {
    lassign [soaRun -netlist $soaCases/gates.sp $soaWaves/gate_short.raw] code figures log
    list $code [figureValue $figures soa_violations]
} -result {0 0}

test soa-pad-gate-only {a pad that reaches only a gate is judged, and the forward figure comes from the other pad} -body {
    lassign [soaRun -netlist $soaCases/core.sp -pads "padp gn" $soaWaves/core_n_vds_over.raw] code figures log
    list $code [figureValue $figures soa_violations] [figureValue $figures soa_forward_mv] \
        [regexp -line {^soa: pad gn faces gates only, so soa_forward_mv comes from padp$} $log]
} -result {0 1 0.0 1}

test soa-mixed-junction-first {a junction pad named first sets the forward figure, the gate-only pad adds nothing} -body {
    lassign [soaRun -netlist $soaCases/mixed.sp -pads "padp padn" $soaWaves/mixed.raw] code figures log
    list $code [figureValue $figures soa_violations] [figureValue $figures soa_forward_mv] \
        [regexp -line {^soa: pad padn faces gates only, so soa_forward_mv comes from padp$} $log] \
        [regexp -line {^soa: .* at xd drain \(padp\)} $log]
} -result {0 0 500.0 1 1}

test soa-mixed-junction-second {a junction pad named second sets the forward figure, the gate-only pad adds nothing} -body {
    lassign [soaRun -netlist $soaCases/mixed.sp -pads "padn padp" $soaWaves/mixed.raw] code figures log
    list $code [figureValue $figures soa_violations] [figureValue $figures soa_forward_mv] \
        [regexp -line {^soa: pad padn faces gates only, so soa_forward_mv comes from padp$} $log] \
        [regexp -line {^soa: .* at xd drain \(padp\)} $log]
} -result {0 0 500.0 1 1}

test soa-facing-classes {each pad's facing devices are noted by class} -body {
    lassign [soaRun -netlist $soaCases/core_gate.sp $soaWaves/core_gate.raw] code figures log
    list $code [figureValue $figures soa_violations] \
        [regexp -line {^soa: pad padp faces 1 thick device$} $log] \
        [regexp -line {^soa: pad padn faces 1 core device$} $log]
} -result {0 0 1 1}

test soa-kit-on-pad {a kit resistor on a pad is noted and judged by nothing without -thick-pads} -body {
    lassign [soaRun -netlist $soaCases/kit_pad.sp $soaWaves/padp_deeper.raw] code figures log
    list $code [figureValue $figures soa_forward_mv] \
        [regexp -line {^soa: pad padn touches xr, a sky130_fd_pr__res_high_po_0p35 with no SOA class$} $log]
} -result {0 500.0 1}

test soa-thick-pads-pass {-thick-pads passes thick devices on both pads and prints both figures} -body {
    lassign [soaRun -netlist $soaCases/thick.sp -thick-pads $soaWaves/thick_n_vgs_over.raw] code figures log
    list $code [figureValue $figures soa_violations] [expr {[figureValue $figures soa_forward_mv] ne "missing"}] \
        [regexp -line {^soa: every device on a pad is a thick-oxide device$} $log]
} -result {0 1 1 1}

test soa-netlist-only {-netlist-only judges the netlist alone and prints no figure} -body {
    lassign [soaRun -netlist $soaCases/thick.sp -thick-pads -netlist-only] code figures log
    list $code [countFigures $figures] [regexp -line {^soa: every device on a pad is a thick-oxide device$} $log] \
        [regexp -line {^soa: netlist only, no run judged$} $log]
} -result {0 0 1 1}

# RAW FORMATS
test soa-ascii-plots {every transient plot of an ASCII file is judged, an operating point is passed over} -body {
    lassign [soaRun -netlist $soaCases/core.sp $soaWaves/plots.raw] code figures log
    list $code [figureValue $figures soa_violations] [regexp -line {^soa: read 2 transient plots } $log]
} -result {0 1 1}

set coreNames {time padp gn padn gp vp}
set coreQuiet {1.8 1.8 1.8}
set corePoints {}
set coreStress {}
foreach time {0 1e-9 1.01e-9 1.31e-9 1.32e-9 2e-9} padp {0 0 1.99 1.99 0 0} {
    lappend corePoints [list $time 0 1.0 {*}$coreQuiet]
    lappend coreStress [list $time $padp 1.0 {*}$coreQuiet]
}
soaBinaryRaw [file join $soaBuild binary_plots.raw] [list \
    [list {operating point} {Operating Point} [lrange $coreNames 1 end] [list [list 0 1.0 {*}$coreQuiet]]] \
    [list {quiet transient} {Transient Analysis} $coreNames $corePoints] \
    [list {transient with a stress} {Transient Analysis} $coreNames $coreStress]]
soaBinaryRaw [file join $soaBuild binary_short.raw] [list \
    [list {one point fewer than the header says} {Transient Analysis} $coreNames [lrange $coreStress 0 end-1] 6]]
soaBinaryRaw [file join $soaBuild binary_long.raw] [list \
    [list {one point more than the header says} {Transient Analysis} $coreNames $coreStress 5]]

test soa-binary-plots {every transient plot of a binary file is judged} -body {
    lassign [soaRun -netlist $soaCases/core.sp [file join $soaBuild binary_plots.raw]] code figures log
    list $code [figureValue $figures soa_violations] [regexp -line {^soa: violation xn vds peak 1\.99 V for 0\.30 ns} $log]
} -result {0 1 1}

test soa-output-lines {only the two figures match name = number, every other line starts soa:} -body {
    lassign [soaRun -netlist $soaCases/count.sp $soaWaves/count_1.raw $soaWaves/count_2.raw] code figures log
    set other 0
    set names {}
    foreach line [split [string trimright $log \n] \n] {
        if {[regexp {^(\w+) = [-+0-9.eE]+$} $line -> name]} {
            lappend names $name
        } elseif {![string match "soa: *" $line] || [regexp {\s=\s*[-+.0-9]} $line]} {
            incr other
        }
    }
    list $code $names $other
} -result {0 {soa_violations soa_forward_mv} 0}

# NGSPICE RUN
# A deck laid out as signoff lays out a run: run.sp includes cells.spice by
# a relative path and the models by absolute paths, and writes a binary raw.
set ngspiceFolder [file join $soaBuild ngspice]
file mkdir $ngspiceFolder
file copy -force [file join $root $soaCases ngspice_cells.spice] [file join $ngspiceFolder cells.spice]
set channel [open [file join $ngspiceFolder .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $channel
set modelFolder [file join $env(PDK_ROOT) $env(PDK) libs.tech combined continuous]
set deck [list "soa checker run" \
    ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
foreach model {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet} {
    lappend deck ".include [file join $modelFolder $model.spice]"
}
lappend deck ".include cells.spice" \
    "vp padp 0 pwl(0 0 1n 0 1.1n 6 2n 6 2.1n -0.5 3n -0.5 3.1n 0 4n 0)" \
    "vn padn 0 pwl(0 0 1n 0 1.1n 1.9 2n 1.9 2.1n 0 4n 0)" \
    "vg gate 0 0" \
    "xdut padp padn gate guard" \
    ".control" "tran 10p 4n" "write soa_tran.raw" ".endc" ".end"
set channel [open [file join $ngspiceFolder run.sp] w]
puts $channel [join $deck \n]
close $channel
set here [pwd]
cd $ngspiceFolder
set ngspiceCode [catch {exec ngspice -b run.sp >& ngspice.log}]
cd $here

test soa-ngspice-run {a binary raw from ngspice, found from SIGNOFF_DIR, gives the expected figures} -body {
    lassign [soaCheck [list SIGNOFF_DIR=$ngspiceFolder]] code figures log
    list $ngspiceCode $code [figureValue $figures soa_violations] [figureValue $figures soa_forward_mv] \
        [regexp -line {^soa: violation xdut\.xm1 vgd peak 6\.00 V} $log]
} -result {0 0 1 500.0 1}

# RUNS THAT MUST FAIL
test soa-missing-netlist {a netlist that is not there ends the run with no figure} -body {
    stoppedRun [soaRun -netlist $soaCases/absent.sp $soaWaves/core_n_vds_over.raw] {netlist}
} -result {1 0 1}

test soa-missing-raw {a raw file that is not there ends the run with no figure} -body {
    stoppedRun [soaRun -netlist $soaCases/core.sp $soaWaves/absent.raw] {absent\.raw}
} -result {1 0 1}

test soa-empty-glob {a sign-off folder with no soa*.raw file ends the run with no figure} -body {
    set folder [file join $soaBuild empty]
    file mkdir $folder
    file copy -force $soaCases/core.sp [file join $folder run.sp]
    stoppedRun [soaCheck [list SIGNOFF_DIR=$folder]] {soa\*\.raw}
} -result {1 0 1}

test soa-no-signoff-dir {no files given and no SIGNOFF_DIR ends the run with no figure} -body {
    stoppedRun [soaRun] {SIGNOFF_DIR}
} -result {1 0 1}

test soa-garbled-cut {ASCII values cut off in the middle of a point end the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core.sp $soaWaves/garbled_cut.raw] {garbled_cut\.raw}
} -result {1 0 1}

test soa-garbled-points {ASCII values with one point more than the header says end the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core.sp $soaWaves/garbled_points.raw] {garbled_points\.raw}
} -result {1 0 1}

test soa-garbled-value {an ASCII value of nan ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core.sp $soaWaves/garbled_value.raw] {not a number}
} -result {1 0 1}

test soa-garbled-number {a malformed ASCII number ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core.sp $soaWaves/garbled_number.raw] {not a number}
} -result {1 0 1}

test soa-binary-short {binary data with one point fewer than the header says ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core.sp [file join $soaBuild binary_short.raw]] {cut short}
} -result {1 0 1}

test soa-binary-long {binary data with one point more than the header says ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core.sp [file join $soaBuild binary_long.raw]] {garbled}
} -result {1 0 1}

test soa-binary-cut {an ngspice binary raw with its last bytes cut off ends the run} -body {
    set channel [open [file join $ngspiceFolder soa_tran.raw] rb]
    set data [read $channel]
    close $channel
    set cut [file join $soaBuild soa_cut.raw]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
    stoppedRun [soaRun -netlist [file join $ngspiceFolder run.sp] $cut] {cut short}
} -result {1 0 1}

test soa-complex {a complex-valued raw file ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core.sp $soaWaves/complex.raw] {complex}
} -result {1 0 1}

test soa-no-time {a raw file with no transient plot ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core.sp $soaWaves/op_only.raw] {no time vector}
} -result {1 0 1}

test soa-missing-node {a node of a judged device missing from the raw file ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/nested.sp $soaWaves/nested_missing.raw] {xdut\.xleg\.mid}
} -result {1 0 1}

test soa-undefined-subckt {an instance of a subcircuit defined nowhere ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/undefined.sp $soaWaves/core_n_vds_over.raw] {guard_missing}
} -result {1 0 1}

test soa-unknown-model {a kit transistor with no limit in the table ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/unknown_model.sp $soaWaves/core_n_vds_over.raw] \
        {no SOA limit for sky130_fd_pr__nfet_05v0_nvt}
} -result {1 0 1}

test soa-unknown-mos {an M element with a model of its own ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/unknown_mos.sp $soaWaves/core_n_vds_over.raw] {no SOA limit for model nch}
} -result {1 0 1}

test soa-unparsed-line {an element letter the checker does not read ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/unparsed.sp $soaWaves/core_n_vds_over.raw] {z1 padp}
} -result {1 0 1}

test soa-pad-untouched {a pad name that no device touches ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core.sp -pads "padp nowhere" $soaWaves/core_n_vds_over.raw] {pad nowhere}
} -result {1 0 1}

test soa-pad-no-mos {a pad that reaches only a resistor and a capacitor ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/no_mos.sp $soaWaves/padp_deeper.raw] {no MOS gate, drain or source is on pad padn}
} -result {1 0 1}

test soa-thick-pads-core-second {with -thick-pads, a core gate on the second pad named ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core_gate.sp -thick-pads -pads "padp padn" $soaWaves/core_gate.raw] \
        {xc \(sky130_fd_pr__nfet_01v8\) gate on padn}
} -result {1 0 1}

test soa-thick-pads-core-first {with -thick-pads, a core gate on the first pad named ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/core_gate.sp -thick-pads -pads "padn padp" $soaWaves/core_gate.raw] \
        {xc \(sky130_fd_pr__nfet_01v8\) gate on padn}
} -result {1 0 1}

test soa-thick-pads-cell {with -thick-pads, a standard cell transistor on a pad ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/cell.sp -pads padp -thick-pads $soaWaves/cell_inside.raw] \
        {xinv\.x0 \(sky130_fd_pr__nfet_01v8\) source on padp}
} -result {1 0 1}

test soa-thick-pads-kit {with -thick-pads, a kit resistor on a pad ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/kit_pad.sp -thick-pads $soaWaves/padp_deeper.raw] \
        {xr \(sky130_fd_pr__res_high_po_0p35\) on padn}
} -result {1 0 1}

test soa-netlist-only-core {-netlist-only with -thick-pads still ends the run on a core gate} -body {
    stoppedRun [soaRun -netlist $soaCases/core_gate.sp -thick-pads -netlist-only] {xc }
} -result {1 0 1}

test soa-netlist-only-raw {-netlist-only with a raw file given ends the run} -body {
    stoppedRun [soaRun -netlist $soaCases/thick.sp -netlist-only $soaWaves/thick_n_vgs_over.raw] {netlist-only}
} -result {1 0 1}

test soa-no-kit {a standard cell with no PDK to read it from ends the run} -body {
    stoppedRun [soaCheck {-u SIGNOFF_DIR PDK=nokit} -netlist $soaCases/cell.sp -pads padp $soaWaves/cell_over.raw] \
        {standard cell library}
} -result {1 0 1}

# SIZE
# 150 node vectors by 20,000 points, with n0 at 2.5 V for 0.5 ns. The first
# device sees it on Vds and the last one on Vgs.
set largeFolder [file join $soaBuild large]
file mkdir $largeFolder
set nodeCount 150
set netlist {{many devices on many nodes}}
for {set index 0} {$index < $nodeCount} {incr index} {
    lappend netlist "xm$index n$index n[expr {($index + 1) % $nodeCount}] 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
}
set channel [open [file join $largeFolder run.sp] w]
puts $channel [join $netlist \n]
close $channel
set channel [open [file join $largeFolder soa_large.raw] wb]
set header "Title: large\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: [expr {$nodeCount + 1}]\n"
append header "No. Points: 20000\nVariables:\n\t0\ttime\ttime\n"
for {set index 0} {$index < $nodeCount} {incr index} {
    append header "\t[expr {$index + 1}]\tv(n$index)\tvoltage\n"
}
puts -nonewline $channel "${header}Binary:\n"
set quiet [lrepeat [expr {$nodeCount - 1}] 0.9]
for {set point 0} {$point < 20000} {incr point} {
    set n0 [expr {$point >= 10000 && $point < 10050 ? 2.5 : 0.9}]
    puts -nonewline $channel [binary format q* [list [expr {$point * 1e-11}] $n0 {*}$quiet]]
}
close $channel

test soa-large {150 vectors by 20,000 points are judged} -body {
    lassign [soaRun -netlist [file join $largeFolder run.sp] -pads n0 [file join $largeFolder soa_large.raw]] code figures log
    list $code [figureValue $figures soa_violations] \
        [regexp -line {^soa: violation xm0 vds } $log] [regexp -line "^soa: violation xm[expr {$nodeCount - 1}] vgs " $log]
} -result {0 2 1 1}
