source [file join $root tests helpers.tcl]

# HELPERS
set trimNetlist [file join $root build bench trim_tb.spice]
set trimStandins [file join $root tests cases trim_standins.spice]
set trimDefaults {
    vdd 1.8 vddio 3.3
    small_unit 1k small_head 40 small_slope 1 small_reverse 0
    small_at1 10 small_dev1 0 small_at2 50 small_dev2 0
    large_unit 2k large_head 40 large_slope 1 large_reverse 0
    large_at1 10 large_dev1 0 large_at2 50 large_dev2 0
}

proc trimRun {name {changes {}} {dropPattern {}} {extra {}}} {
    global trimNetlist trimStandins trimDefaults
    set deck [standinBench $trimNetlist $trimStandins {trim_string_} \
        [dict merge $trimDefaults $changes] $dropPattern]
    if {$extra ne {}} {
        set deck [string map [list "\n.end\n" "\n$extra\n.end\n"] $deck]
    }
    runStandin trim $name $deck
}

# Step error and span of head + c + dev1 u(c - at1) + dev2 u(c - at2),
# worked out here the way the bench defines them.
proc trimExpected {head at1 dev1 at2 dev2} {
    set r {}
    for {set c 0} {$c < 64} {incr c} {
        lappend r [expr {$head + $c + ($c >= $at1 ? $dev1 : 0) + ($c >= $at2 ? $dev2 : 0)}]
    }
    set lsb [expr {([lindex $r 63] - [lindex $r 0]) / 63.0}]
    set worst 0
    for {set c 1} {$c < 64} {incr c} {
        set error [expr {abs(([lindex $r $c] - [lindex $r [expr {$c - 1}]]) / abs($lsb) - 1)}]
        set worst [expr {max($worst, $error)}]
    }
    list $worst [expr {100.0 * ([lindex $r 63] - [lindex $r 0]) / [lindex $r 32]}]
}

proc trimFigures {figures} {
    list [dict get $figures dnl_lsb] [dict get $figures span_pct]
}

# KNOWN ANSWERS
# Small: +0.3 LSB into code 10 and -0.2 LSB into code 50, so the worst step
# comes first and is positive. Large: -0.3 into code 10 and +0.35 into code
# 50, so the worst comes last and the early one is negative.
test trim-known {step error and span of two strings, worst steps in both orders} -body {
    set changes {small_dev1 0.3 small_dev2 -0.2 large_dev1 -0.3 large_dev2 0.35}
    lassign [trimRun known $changes] code figures log
    lassign [trimExpected 40 10 0.3 50 -0.2] smallDnl smallSpan
    lassign [trimExpected 40 10 -0.3 50 0.35] largeDnl largeSpan
    lassign [trimFigures $figures] dnl span
    puts [format "step error %s LSB, span %s %%" $dnl $span]
    list $code [regexp -line -nocase {^error} $log] \
        [allNear $dnl [list $smallDnl $smallDnl $largeDnl $largeDnl] 1e-4] \
        [allNear $span [list $smallSpan $smallSpan $largeSpan $largeSpan] 1e-3] \
        [near [dict get $figures lsb_small_ohm] [expr {1000 * 63.1 / 63}] 0.01] \
        [near [dict get $figures r32_large_kohm] [expr {2 * (40 + 32 - 0.3)}] 1e-4]
} -result {0 0 1 1 1 1}

# A step of 1.5174 LSB into code 32 reads 0.505 LSB against the end-point
# LSB, and one of 1.5070 LSB reads 0.495.
test trim-dnl-past {a step error just past the 0.5 LSB limit} -body {
    lassign [trimRun dnl_past {small_at1 32 small_dev1 0.51736}] code figures log
    list $code [near [lindex [dict get $figures dnl_lsb] 0] 0.505 2e-4]
} -result {0 1}

test trim-dnl-inside {a step error just inside the 0.5 LSB limit} -body {
    lassign [trimRun dnl_inside {large_at2 32 large_dev2 0.50703}] code figures log
    list $code [near [lindex [dict get $figures dnl_lsb] 2] 0.495 2e-4]
} -result {0 1}

# head 74 puts code 63 minus code 0 at 63 / 106 of code 32 (59.43 %), head
# 72 at 63 / 104 (60.58 %).
test trim-span-edges {a span just below and just above 60 %} -body {
    lassign [trimRun span_edges {small_head 74 large_head 72}] code figures log
    list $code [allNear [dict get $figures span_pct] {59.434 59.434 60.577 60.577} 1e-3]
} -result {0 1}

# A step of -0.4 LSB into code 20 makes the string non-monotonic.
test trim-nonmonotonic {a falling step reads as more than 1 LSB of error} -body {
    lassign [trimRun nonmonotonic {small_at1 20 small_dev1 -1.4}] code figures log
    lassign [trimExpected 40 20 -1.4 50 0] expected
    set dnl [lindex [dict get $figures dnl_lsb] 0]
    list $code [expr {$dnl > 1}] [near $dnl $expected 1e-4]
} -result {0 1 1}

# A string whose resistance falls with the code reads 2 LSB and a negative
# span, so a swapped code sense cannot pass either row.
test trim-reversed {a string that falls with the code} -body {
    lassign [trimRun reversed {large_reverse 1}] code figures log
    list $code [near [lindex [dict get $figures dnl_lsb] 2] 2 1e-4] \
        [expr {[lindex [dict get $figures span_pct] 2] < -60}]
} -result {0 1 1}

# FAILED RUNS
test trim-flat {a string that ignores the code stops the run} -body {
    stoppedRun [trimRun flat {small_slope 0}] {does not change}
} -result {1 0 1}

test trim-short-sweep {a sweep that misses code 63 stops the run} -body {
    stoppedRun [trimRun short_sweep {} {^\.include .*trim\.control} \
        [string map {".dc vcode 0 63 1" ".dc vcode 0 62 1"} [readText [file join $root benches trim trim.control]]]] \
        {64 points}
} -result {1 0 1}

test trim-offset-sweep {a sweep of 64 points from code 1 stops the run} -body {
    stoppedRun [trimRun offset_sweep {} {^\.include .*trim\.control} \
        [string map {".dc vcode 0 63 1" ".dc vcode 1 64 1"} [readText [file join $root benches trim trim.control]]]] \
        {from 0 to 63}
} -result {1 0 1}

test trim-missing-string {a bench with one string missing fails} -body {
    lassign [trimRun missing_string {} {^xlarge_high }] code figures log
    list [expr {$code != 0}] [dict exists $figures dnl_lsb]
} -result {1 0}

test trim-missing-source {a bench with one test current missing stops the run} -body {
    stoppedRun [trimRun missing_source {} {^ismall_high }] {could not be read|does not change}
} -result {1 0 1}

# HAND CALCULATION
# One unit of the PDK's nominal combined model: a head of 345.83 ohm/sq over
# a width of w - 0.001 + 0.1558 um and one square, and a body of 325 ohm/sq
# over l + 0.247 by w - 0.001 um with tc1 = 0.514e-3 from 30 C, at 27 C.
proc trimUnitOhm {w l} {
    set width [expr {$w - 0.001}]
    expr {345.8312 / ($width + 0.1558) + 325.0 * ($l + 0.247) / $width * (1 + 0.514e-3 * (27 - 30))}
}

# Code 63 holds resistors alone. Codes 32 and 0 add the switches of the
# shorted bits, 31 and 63 times the bit-0 switch, which the hand value leaves
# out, so those two are held more loosely.
test trim-hand {resistance at codes 0, 32 and 63 against the unit resistance by hand} -body {
    set deck [standinBench $trimNetlist {} {no_cell_} {vdd 1.8 vddio 3.3}]
    lassign [runStandin trim hand $deck] code figures log
    set result [list $code]
    foreach size {small large} w {0.69 1.41} l {2 8} {
        set unit [trimUnitOhm $w $l]
        set switch [expr {([dict get $figures r0_${size}_kohm] * 1e3 - 40 * $unit) / 63}]
        puts [format "%s: unit %.1f ohm, code 0, 32, 63 by hand %.2f %.2f %.2f kohm, simulated %s %s %s kohm, bit-0 switch %.1f ohm" \
            $size $unit [expr {40 * $unit / 1e3}] [expr {72 * $unit / 1e3}] [expr {103 * $unit / 1e3}] \
            [dict get $figures r0_${size}_kohm] [dict get $figures r32_${size}_kohm] \
            [dict get $figures r63_${size}_kohm] $switch]
        foreach index {0 32 63} units {40 72 103} tolerance {0.08 0.03 0.005} {
            set ratio [expr {[dict get $figures r${index}_${size}_kohm] * 1e3 / ($units * $unit)}]
            lappend result [expr {$ratio >= 1 - 0.001 && $ratio <= 1 + $tolerance}]
        }
    }
    set result
} -result {0 1 1 1 1 1 1}
