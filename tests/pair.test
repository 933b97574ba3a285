source [file join $root tests helpers.tcl]

# HELPERS
set pairNetlist [file join $root build bench pair_tb.spice]
set pairStandins [file join $root tests cases pair_standins.spice]
set pairDefaults {
    vdd 1.8 vddio 3.3
    small_offset 3m small_fold 0 small_fold_at 0 small_leak 0
    large_offset -5m large_fold 0 large_fold_at 0 large_leak 0
}

proc pairRun {name {changes {}} {dropPattern {}}} {
    global pairNetlist pairStandins pairDefaults
    set deck [standinBench $pairNetlist $pairStandins {centroid_pair_} \
        [dict merge $pairDefaults $changes] $dropPattern]
    runStandin pair $name $deck
}

# KNOWN ANSWERS
# The sweep steps by 0.1 mV and the balance is read between steps.
test pair-known {offset_mv is the small example's, and each example reads its stand-in offset} -body {
    lassign [pairRun known] code figures log
    list $code [regexp -line {^error:} $log] \
        [allNear [dict get $figures offset_mv] {3} 0.01] \
        [near [dict get $figures offset_small_mv] 3 0.01] \
        [near [dict get $figures offset_large_mv] -5 0.01]
} -result {0 0 1 1 1}

test pair-known-swapped {the same offsets with the examples exchanged} -body {
    lassign [pairRun swapped {small_offset -5m large_offset 3m}] code figures log
    list $code [allNear [dict get $figures offset_mv] {-5} 0.01] \
        [near [dict get $figures offset_large_mv] 3 0.01]
} -result {0 1 1}

test pair-edge-inside {an offset of 59 mV is still read} -body {
    lassign [pairRun inside {small_offset 59m large_offset -59m}] code figures log
    list $code [near [dict get $figures offset_small_mv] 59 0.01] \
        [near [dict get $figures offset_large_mv] -59 0.01]
} -result {0 1 1}

# RUNS THAT MUST FAIL
test pair-edge-outside {an offset of 61 mV does not balance in the sweep} -body {
    stoppedRun [pairRun outside {large_offset -61m}] {does not balance}
} -result {1 0 1}

test pair-three-crossings {a balance that crosses zero three times is refused} -body {
    stoppedRun [pairRun folded {small_offset 0 small_fold 10000 small_fold_at 30m}] {more than once}
} -result {1 0 1}

test pair-tail-leak-inside {half a percent of the tail lost is still accepted} -body {
    lassign [pairRun leak_inside {large_leak 0.005}] code figures log
    list $code [near [dict get $figures offset_large_mv] -5 0.01]
} -result {0 1}

test pair-tail-leak-outside {two percent of the tail lost stops the run} -body {
    stoppedRun [pairRun leak_outside {small_leak 0.02}] {tail current}
} -result {1 0 1}

test pair-missing-ammeter {a bench without one drain ammeter ends with no figure} -body {
    lassign [pairRun no_ammeter {} {^vdb_large }] code figures log
    list [expr {$code != 0}] [countFigures $figures]
} -result {1 0}
