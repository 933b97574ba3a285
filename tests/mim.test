source [file join $root tests helpers.tcl]

# HELPERS
set mimNetlist [file join $root build bench mim_tb.spice]
set mimStandins [file join $root tests cases mim_standins.spice]
set mimDefaults {
    vdd 1.8 vddio 3.3
    small_a 212f small_b 210f
    large_a 530f large_b 533f large_c 528f large_d 531f
}

proc mimRun {name {changes {}} {dropPattern {}}} {
    global mimNetlist mimStandins mimDefaults
    set deck [standinBench $mimNetlist $mimStandins {mim_array_} \
        [dict merge $mimDefaults $changes] $dropPattern]
    runStandin mim $name $deck
}

# KNOWN ANSWERS
# Small: 212 / 210 fF is +0.952 %. Large: a / b is -0.563 %, and the spread
# runs from c (528 fF) to b (533 fF) over the mean 530.5 fF, 0.943 %.
test mim-known {group capacitance, ratio error and spread} -body {
    lassign [mimRun known] code figures log
    list $code [regexp -line -nocase {^error} $log] \
        [near [dict get $figures ratio_err_pct] 0.95238 1e-4] \
        [near [dict get $figures ratio_err_large_pct] -0.56285 1e-4] \
        [near [dict get $figures spread_large_pct] 0.94251 1e-4] \
        [allNear [list [dict get $figures c_ff_small_a] [dict get $figures c_ff_large_d]] {212 531} 1e-3]
} -result {0 0 1 1 1 1}

# The sign follows the larger group, and the spread finds the greatest and
# least group wherever they sit: here d is greatest and a least (7 fF over
# the mean 530 fF).
test mim-known-reversed {the larger group and the extremes in other places} -body {
    set changes {small_a 210f small_b 212f large_a 527f large_b 530f large_c 529f large_d 534f}
    lassign [mimRun reversed $changes] code figures log
    list $code [near [dict get $figures ratio_err_pct] -0.94340 1e-4] \
        [near [dict get $figures ratio_err_large_pct] -0.56604 1e-4] \
        [near [dict get $figures spread_large_pct] 1.32075 1e-4]
} -result {0 1 1 1}

# FAILED RUNS
test mim-open-group {a group with no capacitance stops the run} -body {
    stoppedRun [mimRun open_group {large_c 0}] {no capacitance}
} -result {1 0 1}

test mim-missing-source {a bench with a test source missing fails} -body {
    lassign [mimRun missing_source {} {^vc_small_b }] code figures log
    list [expr {$code != 0}] [dict exists $figures ratio_err_pct]
} -result {1 0}

# HAND CALCULATION
# The PDK's nominal MIM capacitance is 2 fF/um2 over a plate grown by
# 0.15 um in each direction, so a group of four units of side u holds
# 8 (u + 0.15)^2 fF: 212.18 fF at 5 um and 531.38 fF at 8 um.
test mim-hand {group capacitance of the schematic against the plate area} -body {
    set deck [standinBench $mimNetlist {} {no_cell_} {vdd 1.8 vddio 3.3}]
    lassign [runStandin mim hand $deck] code figures log
    set small [expr {8 * (5 + 0.15) ** 2}]
    set large [expr {8 * (8 + 0.15) ** 2}]
    set values {}
    foreach group {small_a small_b large_a large_b large_c large_d} {
        lappend values [dict get $figures c_ff_$group]
    }
    puts [format "group capacitance by hand %.2f and %.2f fF, simulated %s fF" $small $large $values]
    list $code [allNear $values [list $small $small $large $large $large $large] 1.0]
} -result {0 1}
