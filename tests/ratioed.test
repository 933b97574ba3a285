source [file join $root tests helpers.tcl]

# HELPERS
set benchNetlist [file join $root build bench ratioed_tb.spice]
set standins [file join $root tests cases ratioed_standins.spice]

# The small stand-in trips at 0.5 V after 2 ns and the large one at 0.8 V
# after 6 ns. The large one switches 0.4 V further down on a falling ramp,
# which adds 0.5 ns at 0.8 V/ns and 2.42 ns at 0.165 V/ns.
set standinDefaults {
    vdd 1.8 vddio 3.3
    small_trip 0.5 small_delay 2n small_shift 0
    large_trip 0.8 large_delay 6n large_shift 0.4
}

proc standinDeck {{changes {}} {dropPattern {}}} {
    global benchNetlist standins standinDefaults
    standinBench $benchNetlist $standins {ratioed_inverter_} [dict merge $standinDefaults $changes] $dropPattern
}

proc runDeck {name deck} {
    runStandin ratioed $name $deck
}

# KNOWN ANSWER
# The level-down gate adds under 0.1 ns to each stand-in delay.
lassign [runDeck known [standinDeck]] knownCode known knownLog

test ratioed-known-runs {the stand-in bench ends cleanly} -body {
    list $knownCode [regexp -line {^error:} $knownLog]
} -result {0 0}

test ratioed-known-trip {trip_mv is printed small then large, at the stand-in trips} -body {
    list [allNear [dict get $known trip_mv] {500 800} 5] \
        [near [dict get $known trip_small_mv] 500 5] \
        [near [dict get $known trip_large_mv] 800 5]
} -result {1 1 1}

test ratioed-known-delay {delay_ns runs small fast, small slow, large fast, large slow} -body {
    list [allNear [dict get $known delay_ns] {2.05 2.05 6.55 8.47} 0.1] \
        [near [dict get $known delay_small_fast_ns] 2.05 0.1] \
        [near [dict get $known delay_small_slow_ns] 2.05 0.1] \
        [near [dict get $known delay_large_fast_ns] 6.55 0.1] \
        [near [dict get $known delay_large_slow_ns] 8.47 0.1]
} -result {1 1 1 1 1}

# RUNS THAT MUST FAIL
test ratioed-no-dc-trip {a cell that never switches ends the run with no figure} -body {
    stoppedRun [runDeck no_trip [standinDeck {large_trip -1}]] {dc sweep}
} -result {1 0 1}

test ratioed-no-ramp-crossing {an output still high at the end of the ramp ends the run with no figure} -body {
    stoppedRun [runDeck late [standinDeck {small_delay 500n}]] {never fell}
} -result {1 0 1}

test ratioed-output-first {an output that falls before its input crosses the trip ends the run} -body {
    stoppedRun [runDeck early [standinDeck {small_delay 0.1n small_shift -0.4}]] {before its input}
} -result {1 0 1}

test ratioed-missing-ramp {a bench without its slow ramp source ends the run with no figure} -body {
    lassign [runDeck no_ramp [standinDeck {} {^vslow }]] code figures log
    list [expr {$code != 0}] [countFigures $figures]
} -result {1 0}

# GENERATOR
# The guard's two detectors are drawn with the cascode option, so their top
# cells label the six ports of cells/ratioed_det_p.sym and ratioed_det_n.sym
# on metal1. The two examples are drawn without it and have no vcasc.
proc magPorts {cell} {
    global root
    set text [readText [file join $root build mag $cell $cell.mag]]
    lmap {- layer name} [regexp -all -inline -line {^rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} $text] {
        list $layer $name
    }
}

test ratioed-cascode-ports {the guard's detectors label in, vbp, vcasc, out, vddio and vss on metal1} -body {
    lmap cell {ratioed_det_p ratioed_det_n} {lsort [magPorts $cell]}
} -result [lrepeat 2 [lmap name {in out vbp vcasc vddio vss} {list metal1 $name}]]

test ratioed-no-cascode {the examples, drawn without the option, have no vcasc} -body {
    lmap cell {ratioed_inverter_small ratioed_inverter_large} {
        expr {"vcasc" in [lmap port [magPorts $cell] {lindex $port 1}]}
    }
} -result {0 0}
