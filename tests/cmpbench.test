source [file join $root tests helpers.tcl]

# HELPERS
set cmpBuild [file join $root build test cmpbench]
set cmpStandin [file join $root tests cases cmp_standin.spice]
file delete -force $cmpBuild
file mkdir $cmpBuild

set cmpDefaults {
    vdd 1.8 vddio 3.3
    skew_0 0.10123 skew_300 0.13777 cmp_width 2m cmp_floor 0
    ready_delay 25n ready_gate 1 ready_floor 0 fire2_floor 0
    r_io 660k r_core 120k r_cmp_io 110k
}

# Every subcircuit of the bench netlist is dropped, whatever cells the
# blocks hold, and the stand-in takes the place of the detector block and
# the comparator. Project files are written into the deck, as signoff
# writes them, because in hsa mode a blank followed by $ starts a comment
# in an included file.
proc cmpDeck {{changes {}} {dropPattern {}} {standin {}}} {
    global root env cmpStandin cmpDefaults
    if {$standin eq {}} {
        set standin $cmpStandin
    }
    set deck [standinBench [file join $root build bench cmp_tb.spice] $standin {\S+} \
        [dict merge $cmpDefaults $changes] $dropPattern]
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]
                && ![string match [file join $env(PDK_ROOT) *] $path]} {
            lappend lines {*}[split [string trimright [readText [file join $root $path]] \n] \n]
        } else {
            lappend lines $line
        }
    }
    join $lines \n
}

proc cmpRun {name deck} {
    runStandin cmpbench $name $deck
}

proc cmpShared {name deckCommand} {
    global cmpShared
    if {![info exists cmpShared($name)]} {
        set cmpShared($name) [cmpRun $name [uplevel 1 $deckCommand]]
    }
    return $cmpShared($name)
}

# The deck with one of the comparator's output nets renamed on its
# instance line, so the bench's probe of that net finds nothing
proc cmpRenamed {net} {
    set count [regsub -line "^(xcmp .*)\\m$net\\M" [cmpDeck] "\\1${net}_gone" deck]
    if {$count != 1} {
        error "no net $net on the comparator's instance line"
    }
    return $deck
}

# SKEW
# The stand-in's cmp_out crosses half of vddio exactly at its skew, so the
# fine sweep's 0.5 mV steps bound the error.
test cmpbench-skew-known {skew at 0 V and at 0.3 V common mode, the higher at 0.3 V} -body {
    lassign [cmpShared known {cmpDeck}] code figures log
    list $code [regexp -line {^error:} $log] [allNear [figureValue $figures skew_mv] {101.23 137.77} 0.5] \
        [near [figureValue $figures skew_0_mv] 101.23 0.5] [near [figureValue $figures skew_300_mv] 137.77 0.5]
} -result {0 0 1 1 1}

test cmpbench-skew-reversed {skew at 0 V and at 0.3 V common mode, the higher at 0 V} -body {
    lassign [cmpRun reversed [cmpDeck {skew_0 0.13777 skew_300 0.10123}]] code figures log
    list $code [regexp -line {^error:} $log] [allNear [figureValue $figures skew_mv] {137.77 101.23} 0.5] \
        [near [figureValue $figures skew_0_mv] 137.77 0.5] [near [figureValue $figures skew_300_mv] 101.23 0.5]
} -result {0 0 1 1 1}

# The sweeps run from -300 mV to +500 mV. The top is tried at 0 V common
# mode and the bottom at 0.3 V, because a skew below 0 V at 0 V common mode
# puts cmp_out high in the SE0 of the transient.
test cmpbench-top-inside {a skew 10 mV below the sweep's top is found} -body {
    lassign [cmpRun top_inside [cmpDeck {skew_0 0.49}]] code figures log
    list $code [near [figureValue $figures skew_0_mv] 490 0.5]
} -result {0 1}

test cmpbench-top-past {a skew 10 mV above the sweep's top stops the run} -body {
    stoppedRun [cmpRun top_past [cmpDeck {skew_0 0.51}]] {not low at the start and high at the end of the sweep at 0 mV}
} -result {1 0 1}

test cmpbench-bottom-inside {a skew 10 mV above the sweep's bottom is found} -body {
    lassign [cmpRun bottom_inside [cmpDeck {skew_300 -0.29}]] code figures log
    list $code [near [figureValue $figures skew_300_mv] -290 0.5]
} -result {0 1}

test cmpbench-bottom-past {a skew 10 mV below the sweep's bottom stops the run} -body {
    stoppedRun [cmpRun bottom_past [cmpDeck {skew_300 -0.31}]] {not low at the start and high at the end of the sweep at 300 mV}
} -result {1 0 1}

# cmp_floor holds cmp_out at that fraction of vddio, just under or just
# over half, at the start of each sweep.
test cmpbench-start-under {cmp_out starting just under half of vddio leaves the skews as they are} -body {
    lassign [cmpRun start_under [cmpDeck {cmp_floor 0.49}]] code figures log
    list $code [allNear [figureValue $figures skew_mv] {101.23 137.77} 0.5]
} -result {0 1}

test cmpbench-start-over {cmp_out starting just over half of vddio stops the run} -body {
    stoppedRun [cmpRun start_over [cmpDeck {cmp_floor 0.51}]] {cmp_out is not low at the start}
} -result {1 0 1}

# READY TIME
# arm crosses half of vddio at 10.1 ns and the run ends at 210 ns. ready_ns
# is held to the deck's 100 ps largest step.
test cmpbench-ready-known {ready_ns at the stand-in's delay} -body {
    lassign [cmpShared known {cmpDeck}] code figures log
    list $code [near [figureValue $figures ready_ns] 25 0.1]
} -result {0 1}

test cmpbench-ready-late-inside {a ready 190 ns after arm is measured} -body {
    lassign [cmpRun ready_late_inside [cmpDeck {ready_delay 190n}]] code figures log
    list $code [near [figureValue $figures ready_ns] 190 0.1]
} -result {0 1}

test cmpbench-ready-late-past {a ready 205 ns after arm, past the run's end, stops the run} -body {
    stoppedRun [cmpRun ready_late_past [cmpDeck {ready_delay 205n}]] {cmp_ready never rose}
} -result {1 0 1}

test cmpbench-ready-never {a cmp_ready that never rises stops the run} -body {
    stoppedRun [cmpRun ready_never [cmpDeck {ready_gate 0}]] {cmp_ready never rose}
} -result {1 0 1}

# ready_floor holds cmp_ready at that fraction of vddio before arm rises.
test cmpbench-ready-early-under {cmp_ready just under half of vddio before arm leaves ready_ns as it is} -body {
    lassign [cmpRun ready_early_under [cmpDeck {ready_floor 0.49}]] code figures log
    list $code [near [figureValue $figures ready_ns] 25 0.1]
} -result {0 1}

test cmpbench-ready-early-over {cmp_ready just over half of vddio before arm stops the run} -body {
    stoppedRun [cmpRun ready_early_over [cmpDeck {ready_floor 0.51}]] {cmp_ready is high before arm rises}
} -result {1 0 1}

# A skew below 0 V puts cmp_out high with both pads at 0 V, so the
# stand-in's ready gate stays shut.
test cmpbench-ready-fired {a comparator high in SE0 stops the run} -body {
    stoppedRun [cmpRun ready_fired [cmpDeck {skew_0 -0.05}]] {cmp_ready never rose}
} -result {1 0 1}

# FIRE2
test cmpbench-fire2-quiet {fire2_max_v is 0 V when the comparator stays low} -body {
    lassign [cmpShared known {cmpDeck}] code figures log
    list $code [near [figureValue $figures fire2_max_v] 0 1e-6]
} -result {0 1}

test cmpbench-fire2-under {fire2 just under half of vddio is printed} -body {
    lassign [cmpRun fire2_under [cmpDeck {fire2_floor 0.49}]] code figures log
    list $code [near [figureValue $figures fire2_max_v] 1.617 0.001]
} -result {0 1}

test cmpbench-fire2-over {fire2 just over half of vddio stops the run} -body {
    stoppedRun [cmpRun fire2_over [cmpDeck {fire2_floor 0.51}]] {fire2 rose with both pads at 0 V}
} -result {1 0 1}

# SUPPLY CURRENT
# Disarmed, the supplies carry the bench's 5 uA bias through rbias, 5 uA in
# rio (660 kohm at 3.3 V) and 15 uA in rcore (120 kohm at 1.8 V), 25 uA in
# all. Armed, 30 uA in r_cmp_io (110 kohm) is added.
test cmpbench-current-known {i_disarmed_ua, i_armed_ua and i_cmp_ua against the stand-in's resistors} -body {
    lassign [cmpShared known {cmpDeck}] code figures log
    list $code [near [figureValue $figures i_disarmed_ua] 25 0.01] \
        [near [figureValue $figures i_armed_ua] 55 0.01] [near [figureValue $figures i_cmp_ua] 30 0.01]
} -result {0 1 1 1}

# 10 uA in rio (330 kohm), 10 uA in rcore (180 kohm) and the bias make
# 25 uA disarmed. Armed, 50 uA in r_cmp_io (66 kohm) is added.
test cmpbench-current-other {currents with the loads moved between the supplies} -body {
    lassign [cmpRun current_other [cmpDeck {r_io 330k r_core 180k r_cmp_io 66k}]] code figures log
    list $code [near [figureValue $figures i_disarmed_ua] 25 0.01] \
        [near [figureValue $figures i_armed_ua] 75 0.01] [near [figureValue $figures i_cmp_ua] 50 0.01]
} -result {0 1 1 1}

# COMMON MODE
# A source of shift volts in series with epadn moves the pads' common mode
# by half of it and leaves the measured pad difference as it was.
proc cmpShifted {shift} {
    set count [regsub -line {^epadn padn cm } [cmpDeck] "vshift shifted cm dc $shift\nepadn padn shifted " deck]
    if {$count != 1} {
        error "no epadn in the deck"
    }
    return $deck
}

test cmpbench-cm-inside {pads 0.95 mV off their common mode leave the skews as they are} -body {
    lassign [cmpRun cm_inside [cmpShifted 1.9m]] code figures log
    list $code [allNear [figureValue $figures skew_mv] {101.23 137.77} 0.5]
} -result {0 1}

test cmpbench-cm-past {pads 1.05 mV off their common mode stop the run} -body {
    stoppedRun [cmpRun cm_past [cmpShifted 2.1m]] {common mode at the crossing is not 0 mV}
} -result {1 0 1}

# MISSING INPUTS
# Each source dropped leaves a node that only the stand-in's B sources
# read, so the first operating point fails.
test cmpbench-no-vdiff {a bench without the difference source stops the run} -body {
    stoppedRun [cmpRun no_vdiff [cmpDeck {} {^vdiff }]] {the armed operating point failed}
} -result {1 0 1}

test cmpbench-no-epadn {a bench without the padn source stops the run} -body {
    stoppedRun [cmpRun no_epadn [cmpDeck {} {^epadn }]] {the armed operating point failed}
} -result {1 0 1}

test cmpbench-no-varm {a bench without the arm source stops the run} -body {
    stoppedRun [cmpRun no_varm [cmpDeck {} {^varm }]] {the armed operating point failed}
} -result {1 0 1}

test cmpbench-no-vvdd {a bench without the vdd source stops the run} -body {
    stoppedRun [cmpRun no_vvdd [cmpDeck {} {^vvdd }]] {no supply current with arm high}
} -result {1 0 1}

test cmpbench-no-net {a bench without cmp_out, cmp_ready or fire2 stops the run} -body {
    set result {}
    foreach net {cmp_out cmp_ready fire2} {
        lappend result {*}[stoppedRun [cmpRun no_$net [cmpRenamed $net]] \
            {holds no cmp_out, cmp_ready or fire2}]
    }
    return $result
} -result {1 0 1 1 0 1 1 0 1}
