source [file join $root tests helpers.tcl]

# HELPERS
set mirrorNetlist [file join $root build bench mirror_tb.spice]
set mirrorStandins [file join $root tests cases mirror_standins.spice]
set mirrorDefaults {
    vdd 1.8 vddio 3.3
    small_a0 1 small_a1 0.5 small_a2 0 small_knee 0 small_knee_at 0
    large_a0 -1 large_a1 0.2 large_a2 -1 large_knee 0 large_knee_at 0
}

proc mirrorRun {name {changes {}} {dropPattern {}}} {
    global mirrorNetlist mirrorStandins mirrorDefaults
    set deck [standinBench $mirrorNetlist $mirrorStandins {cascode_mirror_} \
        [dict merge $mirrorDefaults $changes] $dropPattern]
    runStandin mirror $name $deck
}

# err(h) = a0 + a1 (h - 2) + a2 (h - 2)^2 over 1.2 V to 3.3 V.
proc parabolaRange {a0 a1 a2} {
    set values {}
    for {set step 0} {$step <= 210} {incr step} {
        set h [expr {2 + ($step * 0.01 + 1.2 - 2)}]
        lappend values [expr {$a0 + $a1 * ($h - 2) + $a2 * ($h - 2) ** 2}]
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# KNOWN ANSWERS
# Small: 1 + 0.5 (h - 2) runs from 0.6 % at 1.2 V to 1.65 % at 3.3 V. Large:
# -1 + 0.2 (h - 2) - (h - 2)^2 peaks at -0.99 % at 2.1 V and is least,
# -2.43 %, at 3.3 V. The output resistance is 1 / (ratio iref a1 / 100) at
# 2 V: 10 Mohm and 0.5 Mohm.
test mirror-known {least and greatest error of each example, and the output resistance} -body {
    lassign [mirrorRun known] code figures log
    list $code [regexp -line {^error:} $log] \
        [allNear [dict get $figures ratio_err_pct] \
            [concat [parabolaRange 1 0.5 0] [parabolaRange -1 0.2 -1]] 0.002] \
        [allNear [dict get $figures rout_mohm] {10 0.5} 0.01]
} -result {0 0 1 1}

# The least error now lies at the low end for small and at the high end for
# large, the reverse of the case above.
test mirror-known-reversed {the extremes in the other order along the sweep} -body {
    set changes {small_a0 0 small_a1 0.2 small_a2 -1 large_a0 2 large_a1 0.5 large_a2 0}
    lassign [mirrorRun reversed $changes] code figures log
    list $code [allNear [dict get $figures ratio_err_pct] \
        [concat [parabolaRange 0 0.2 -1] [parabolaRange 2 0.5 0]] 0.002] \
        [near [dict get $figures ratio_err_small_min_pct] -1.43 0.002] \
        [near [dict get $figures ratio_err_large_max_pct] 2.65 0.002]
} -result {0 1 1 1}

test mirror-knee-outside {a 10 % drop just below 1.2 V of headroom is not counted} -body {
    lassign [mirrorRun knee_outside {large_knee 10 large_knee_at 1.18}] code figures log
    list $code [near [dict get $figures ratio_err_large_min_pct] -2.43 0.01]
} -result {0 1}

test mirror-knee-inside {a 10 % drop reaching just above 1.2 V is counted} -body {
    lassign [mirrorRun knee_inside {small_knee 10 small_knee_at 1.22}] code figures log
    list $code [near [dict get $figures ratio_err_small_min_pct] -9.4 0.05]
} -result {0 1}

# RUNS THAT MUST FAIL
test mirror-falling-output {an output current that falls with headroom stops the run} -body {
    stoppedRun [mirrorRun falling {small_a1 -0.5}] {does not rise}
} -result {1 0 1}

test mirror-short-sweep {a vddio below the compliance range stops the run} -body {
    stoppedRun [mirrorRun short_sweep {vddio 1.1}] {below the compliance}
} -result {1 0 1}

test mirror-missing-ammeter {a bench without the large output ammeter ends with no figure} -body {
    lassign [mirrorRun no_ammeter {} {^vout_large }] code figures log
    list [expr {$code != 0}] [countFigures $figures]
} -result {1 0}

# OUTPUT RESISTANCE BY HAND
# The schematic cells at tt, with 2 V of headroom. Each output column is a
# cascode over a mirror unit, ro2 + ro4 + (gm4 + gmb4) ro4 ro2, and the
# columns are in parallel. The small-signal values come from an operating
# point, the resistance from the bench's own slope.
proc deviceValues {log device} {
    set values {}
    set inside 0
    foreach line [split $log \n] {
        if {[regexp {^\s+device\s+(\S+)} $line -> name]} {
            set inside [expr {[string first "m.$device.m" $name] == 0}]
            continue
        }
        if {$inside && [regexp {^\s+(gm|gds|gmbs)\s+(\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc columnRout {mirror cascode columns} {
    set ro2 [expr {1.0 / [dict get $mirror gds]}]
    set ro4 [expr {1.0 / [dict get $cascode gds]}]
    set gm4 [expr {[dict get $cascode gm] + [dict get $cascode gmbs]}]
    expr {($ro2 + $ro4 + $gm4 * $ro4 * $ro2) / $columns / 1e6}
}

test mirror-rout-hand {the bench's output resistance agrees with the small-signal formula} -body {
    set params {vdd 1.8 vddio 3.3}
    lassign [runStandin mirror rout_bench [standinBench $mirrorNetlist {} {no_cell_} $params]] \
        code figures log
    set control [join [list \
        ".param ref_small=5u ref_large=50u" \
        ".control" \
        "op" \
        "show m.xsmall.xm3\[0\].msky130_fd_pr__pfet_g5v0d10v5 : gm gds gmbs" \
        "show m.xsmall.xm4\[0\].msky130_fd_pr__pfet_g5v0d10v5 : gm gds gmbs" \
        "show m.xlarge.xm3\[0\].msky130_fd_pr__nfet_g5v0d10v5 : gm gds gmbs" \
        "show m.xlarge.xm4\[0\].msky130_fd_pr__nfet_g5v0d10v5 : gm gds gmbs" \
        "print v(vddio) - v(xsmall.no) v(xlarge.no)" \
        ".endc"] \n]
    set deck [standinBench $mirrorNetlist {} {no_cell_} $params {^(\.include .*mirror\.control|vhead )}]
    set deck [string map [list "\n.end\n" "\nvhead head 0 2\n$control\n.end\n"] $deck]
    lassign [runStandin mirror rout_op $deck] opCode - opLog

    set small [columnRout [deviceValues $opLog {xsmall.xm3[0]}] [deviceValues $opLog {xsmall.xm4[0]}] 4]
    set large [columnRout [deviceValues $opLog {xlarge.xm3[0]}] [deviceValues $opLog {xlarge.xm4[0]}] 40]
    lassign [dict get $figures rout_mohm] simSmall simLarge
    puts [format "rout by hand %.2f and %.3f Mohm, simulated %.2f and %.3f Mohm" $small $large $simSmall $simLarge]
    foreach {pattern label} {{v\(vddio\) - v\(xsmall.no\) = (\S+)} small {v\(xlarge.no\) = (\S+)} large} {
        if {[regexp -line $pattern $opLog -> value]} {
            puts [format "%s mirror units hold %.3f V" $label $value]
        }
    }
    list $code $opCode [expr {abs($simSmall / $small - 1) < 0.1}] [expr {abs($simLarge / $large - 1) < 0.1}]
} -result {0 0 1 1}
