source [file join $root tests helpers.tcl]

# HELPERS
set upperBench [file join $root build bench upper_tb.spice]
set upperNetlist [file join $root build netlist upper.spice]
set upperStandins [file join $root tests cases upper_standins.spice]
set upperWrapper [file join $root tests cases upper_wrapper.spice]
set upperDefaults {
    vddio 3.3 vdd 1.8
    rise_p 2.5 fall_p 2.3 rise_n 2.5 fall_n 2.3
    cross_p 0 cross_n 0 gate_p 1 gate_n 1 level_p 0 level_n 0
    i_se0 2n i_padp 5n i_padn 11n
}

# Every include of a project file is written into the deck, as signoff
# writes it, because in hsa mode a blank followed by $ starts a comment in
# an included file. The PDK's files stay included.
proc upperInline {deck} {
    global env
    set inlined {}
    foreach line [split $deck \n] {
        if {![regexp {^\.include (\S+)$} $line -> path]
                || [string match [file join $env(PDK_ROOT) *] $path]} {
            lappend inlined $line
            continue
        }
        lappend inlined {*}[split [string trimright [readText $path] \n] \n]
    }
    join $inlined \n
}

# The bench with the guard and the upper block taken from a stand-in file.
# With the wrapper, the bench keeps its own copy of the real upper block.
proc upperDeck {{changes {}} {dropPattern {}} {standins {}}} {
    global upperBench upperStandins upperDefaults
    if {$standins eq {}} {
        set standins $upperStandins
        set cells {(guard|det|window|upper|ratioed_det_[pn])\M}
    } else {
        set cells {(guard|det|window|ratioed_det_[pn])\M}
    }
    upperInline [standinBench $upperBench $standins $cells [dict merge $upperDefaults $changes] $dropPattern]
}

proc upperRun {name deck} {
    runStandin upper $name $deck
}

# Runs shared by several cases are made once, on first use.
proc upperShared {name deckCommand} {
    global upperShared
    if {![info exists upperShared($name)]} {
        set upperShared($name) [upperRun $name [uplevel 1 $deckCommand]]
    }
    return $upperShared($name)
}

# Trips of a run as {rise_p fall_p rise_n fall_n}, from its named figures
proc upperTrips {figures} {
    lmap name {rise_p_v fall_p_v rise_n_v fall_n_v} {figureValue $figures $name}
}

# KNOWN TRIPS
# The stand-in crosses half of vddio exactly at its trips, so the deck reads
# them to within the lag of the 0.066 mV/ns ramp.
test upper-known {rise and hysteresis of both detectors at the stand-in trips} -body {
    lassign [upperShared known {upperDeck}] code figures log
    list $code [regexp -line {^error:} $log] \
        [allNear [figureValue $figures rise_v] {2.5 2.5} 0.002] \
        [allNear [figureValue $figures hyst_mv] {200 200} 2] \
        [allNear [upperTrips $figures] {2.5 2.3 2.5 2.3} 0.002] \
        [allNear [concat [figureValue $figures hyst_p_mv] [figureValue $figures hyst_n_mv]] {200 200} 2]
} -result {0 0 1 1 1 1}

test upper-rise-p-higher {padp's trip above padn's is printed first} -body {
    lassign [upperRun rise_p_higher [upperDeck {rise_p 2.6 rise_n 2.4}]] code figures log
    list $code [allNear [figureValue $figures rise_v] {2.6 2.4} 0.002] \
        [allNear [figureValue $figures hyst_mv] {300 100} 2] \
        [near [figureValue $figures rise_p_v] 2.6 0.002] [near [figureValue $figures rise_n_v] 2.4 0.002]
} -result {0 1 1 1 1}

test upper-rise-n-higher {padn's trip above padp's is printed second} -body {
    lassign [upperRun rise_n_higher [upperDeck {rise_p 2.4 rise_n 2.6}]] code figures log
    list $code [allNear [figureValue $figures rise_v] {2.4 2.6} 0.002] \
        [allNear [figureValue $figures hyst_mv] {100 300} 2] \
        [near [figureValue $figures rise_p_v] 2.4 0.002] [near [figureValue $figures rise_n_v] 2.6 0.002]
} -result {0 1 1 1 1}

test upper-hyst-p-wider {padp's wider hysteresis is printed first} -body {
    lassign [upperRun hyst_p_wider [upperDeck {fall_p 2.0 fall_n 2.45}]] code figures log
    list $code [allNear [figureValue $figures hyst_mv] {500 50} 2] \
        [near [figureValue $figures hyst_p_mv] 500 2] [near [figureValue $figures hyst_n_mv] 50 2] \
        [allNear [upperTrips $figures] {2.5 2.0 2.5 2.45} 0.002]
} -result {0 1 1 1 1}

test upper-hyst-n-wider {padn's wider hysteresis is printed second} -body {
    lassign [upperRun hyst_n_wider [upperDeck {fall_p 2.45 fall_n 2.0}]] code figures log
    list $code [allNear [figureValue $figures hyst_mv] {50 500} 2] \
        [near [figureValue $figures hyst_p_mv] 50 2] [near [figureValue $figures hyst_n_mv] 500 2] \
        [allNear [upperTrips $figures] {2.5 2.45 2.5 2.0} 0.002]
} -result {0 1 1 1 1}

# A plain comparator, with the fall at the rise, has no hysteresis, and the
# deck prints that for the row to judge.
test upper-hyst-none {a fall trip at the rise trip prints no hysteresis} -body {
    lassign [upperRun hyst_none [upperDeck {fall_p 2.5}]] code figures log
    list $code [regexp -line {^error:} $log] [near [figureValue $figures hyst_p_mv] 0 2] \
        [near [figureValue $figures hyst_n_mv] 200 2]
} -result {0 0 1 1}

# SUPPLY CURRENT
test upper-current {supply current of the bench's own copy with the pads at rest, in J and in K} -body {
    lassign [upperShared known {upperDeck}] code figures log
    list $code [near [figureValue $figures i_upper_se0_na] 2 0.01] \
        [near [figureValue $figures i_upper_j_na] 7 0.01] [near [figureValue $figures i_upper_k_na] 13 0.01]
} -result {0 1 1 1}

# RAMP LIMITS
# The ramps run from 0 V to 3.3 V, so a trip 10 mV inside either end is
# found and one 10 mV outside stops the run.
test upper-top-inside {a padp trip 10 mV under the top of the ramp is found} -body {
    lassign [upperRun top_inside [upperDeck {rise_p 3.29}]] code figures log
    list $code [near [figureValue $figures rise_p_v] 3.29 0.002]
} -result {0 1}

test upper-top-past {a padp trip 10 mV over the top of the ramp stops the run} -body {
    stoppedRun [upperRun top_past [upperDeck {rise_p 3.31}]] {high_p is not low at the start, high at the top}
} -result {1 0 1}

test upper-bottom-inside {a padp fall 10 mV over 0 V is found} -body {
    lassign [upperRun bottom_inside [upperDeck {fall_p 0.01}]] code figures log
    list $code [near [figureValue $figures fall_p_v] 0.01 0.002]
} -result {0 1}

test upper-bottom-past {a padp fall 10 mV under 0 V stops the run} -body {
    stoppedRun [upperRun bottom_past [upperDeck {fall_p -0.01}]] {high_p is not low at the start, high at the top and low at the end}
} -result {1 0 1}

test upper-padn-top-inside {a padn trip 10 mV under the top of the ramp is found} -body {
    lassign [upperRun padn_top_inside [upperDeck {rise_n 3.29}]] code figures log
    list $code [near [figureValue $figures rise_n_v] 3.29 0.002]
} -result {0 1}

test upper-padn-top-past {a padn trip 10 mV over the top of the ramp stops the run} -body {
    stoppedRun [upperRun padn_top_past [upperDeck {rise_n 3.31}]] {high_n is not low at the start, high at the top}
} -result {1 0 1}

test upper-padn-bottom-inside {a padn fall 10 mV over 0 V is found} -body {
    lassign [upperRun padn_bottom_inside [upperDeck {fall_n 0.01}]] code figures log
    list $code [near [figureValue $figures fall_n_v] 0.01 0.002]
} -result {0 1}

test upper-padn-bottom-past {a padn fall 10 mV under 0 V stops the run} -body {
    stoppedRun [upperRun padn_bottom_past [upperDeck {fall_n -0.01}]] {high_n is not low at the start, high at the top and low at the end}
} -result {1 0 1}

# OUTPUT LEVELS
# level_p holds high_p up and gate_p holds it down, each just either side
# of half of vddio.
test upper-never-rises {a high_p that never rises stops the run} -body {
    stoppedRun [upperRun never_rises [upperDeck {gate_p 0}]] {high_p is not low at the start, high at the top}
} -result {1 0 1}

test upper-padn-never-rises {a high_n that never rises stops the run} -body {
    stoppedRun [upperRun padn_never_rises [upperDeck {gate_n 0}]] {high_n is not low at the start, high at the top}
} -result {1 0 1}

test upper-top-level-inside {a high_p that tops out at 0.51 of vddio is measured} -body {
    lassign [upperRun top_level_inside [upperDeck {gate_p 0.51}]] code figures log
    list $code [near [figureValue $figures rise_p_v] 2.5 0.005]
} -result {0 1}

test upper-top-level-past {a high_p that tops out at 0.49 of vddio stops the run} -body {
    stoppedRun [upperRun top_level_past [upperDeck {gate_p 0.49}]] {high_p is not low at the start, high at the top}
} -result {1 0 1}

test upper-start-level-inside {a high_p that rests at 0.49 of vddio is measured} -body {
    lassign [upperRun start_level_inside [upperDeck {level_p 0.49}]] code figures log
    list $code [near [figureValue $figures rise_p_v] 2.5 0.005]
} -result {0 1}

test upper-start-level-past {a high_p that rests at 0.51 of vddio stops the run} -body {
    stoppedRun [upperRun start_level_past [upperDeck {level_p 0.51}]] {high_p is not low at the start}
} -result {1 0 1}

test upper-padn-start-level-past {a high_n that rests at 0.51 of vddio stops the run} -body {
    stoppedRun [upperRun padn_start_level_past [upperDeck {level_n 0.51}]] {high_n is not low at the start}
} -result {1 0 1}

# CROSSTALK
# cross_p adds padn into the padp detector, so at the top of the padn ramp
# its input sits 10 mV either side of rise_p.
test upper-cross-inside {high_p just below its trip while padn ramps leaves the trips as they are} -body {
    lassign [upperRun cross_inside [upperDeck [list cross_p [expr {2.49 / 3.3}]]]] code figures log
    list $code [allNear [upperTrips $figures] {2.5 2.3 2.5 2.3} 0.002]
} -result {0 1}

test upper-cross-past {high_p rising while padn ramps stops the run} -body {
    stoppedRun [upperRun cross_past [upperDeck [list cross_p [expr {2.51 / 3.3}]]]] {high_p rose while padn ramped}
} -result {1 0 1}

test upper-padn-cross-inside {high_n just below its trip while padp ramps leaves the trips as they are} -body {
    lassign [upperRun padn_cross_inside [upperDeck [list cross_n [expr {2.49 / 3.3}]]]] code figures log
    list $code [allNear [upperTrips $figures] {2.5 2.3 2.5 2.3} 0.002]
} -result {0 1}

test upper-padn-cross-past {high_n rising while padp ramps stops the run} -body {
    stoppedRun [upperRun padn_cross_past [upperDeck [list cross_n [expr {2.51 / 3.3}]]]] {high_n rose while padp ramped}
} -result {1 0 1}

# MISSING SOURCES
test upper-no-vpadp {a bench without vpadp stops the run} -body {
    stoppedRun [upperRun no_vpadp [upperDeck {} {^vpadp }]] {the ramps gave no waveforms}
} -result {1 0 1}

test upper-grounded-vpadn {a bench whose padn source is a resistor to ground stops the run} -body {
    set count [regsub -line {^vpadn .*$} [upperDeck] {rpadn padn 0 1k} deck]
    list $count {*}[stoppedRun [upperRun grounded_vpadn $deck] {high_n is not low at the start, high at the top}]
} -result {1 1 0 1}

test upper-no-vupper {a bench without the supply of its own copy stops the run} -body {
    set count [regsub -line {^vupper .*$} [upperDeck] {rupper vddio_upper vddio 1} deck]
    list $count {*}[stoppedRun [upperRun no_vupper $deck] {no current read on vupper}]
} -result {1 1 0 1}

# REAL BLOCK AT TT
# The deck runs on the schematic netlist of the block. A second run holds
# the block alone 3 mV either side of each trip the deck found, each time
# for 2 us after the pad moved there from the far rail in 1 us. Below a
# rising trip the output must stay low and above it must rise, and above
# a falling trip it must stay high and below it must fall. The rising and
# falling trips lie hundreds of mV apart, far more than the 3 mV.
proc upperBracketDeck {trips offset} {
    global env upperNetlist
    set models [file join $env(PDK_ROOT) $env(PDK) libs.tech combined]
    set deck [list "* upper block alone, held either side of its trips" \
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach model {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
            models_resistors models_capacitors} {
        lappend deck ".include [file join $models continuous $model.spice]"
    }
    lappend deck ".include [file join $models rescap res_typical__cap_typical.spice]" \
        ".include $upperNetlist" \
        "xupper padp padn high_p high_n driven vddio 0 upper" \
        "vvddio vddio 0 3.3" "vpadp padp 0 0" "vpadn padn 0 0" \
        .control "set num_threads=1"
    foreach line {p n} pair [list [lrange $trips 0 1] [lrange $trips 2 3]] {
        lassign $pair rise fall
        foreach {name from level} [list \
                ${line}_below_rise 0 [expr {$rise - $offset}] ${line}_above_rise 0 [expr {$rise + $offset}] \
                ${line}_above_fall 3.3 [expr {$fall + $offset}] ${line}_below_fall 3.3 [expr {$fall - $offset}]] {
            lappend deck "alter @vpad$line\[pwl\] = \[ 0 $from 0.1u $from 1.1u $level 3.1u $level \]" \
                "tran 1n 3.1u 0 10n" \
                "let $name = v(high_$line)\[length(v(high_$line)) - 1\] / 3.3" \
                "echo \"$name = \$&$name\""
        }
        lappend deck "alter @vpad$line\[pwl\] = \[ 0 0 1 0 \]"
    }
    lappend deck .endc .end
    join $deck \n
}

# A run that must end cleanly, as its figures
proc upperCleanRun {name deck} {
    lassign [upperRun $name $deck] code figures log
    if {$code != 0 || [regexp -line {^(error|Error)} $log]} {
        error "run $name failed with exit code $code"
    }
    return $figures
}

# The deck on the real block, run once on first use
proc upperRealRamp {} {
    global upperRealFigures upperWrapper
    if {![info exists upperRealFigures]} {
        set upperRealFigures [upperCleanRun real_ramp [upperDeck {} {} $upperWrapper]]
    }
    return $upperRealFigures
}

# Output levels of a bracket run as fractions of vddio, rounded to 0 or 1
proc upperBracket {figures} {
    set levels {}
    foreach line {p n} {
        foreach where {below_rise above_rise above_fall below_fall} {
            set value [figureValue $figures ${line}_$where]
            if {![string is double -strict $value]} {
                error "no level ${line}_$where"
            }
            lappend levels [expr {$value > 0.5 ? 1 : 0}]
        }
    }
    return $levels
}

# LEVELS OF A BRACKET RUN
# Figures of a bracket run from eight levels, padp's four and then padn's
proc upperLevels {values} {
    set figures [dict create]
    foreach line {p p p p n n n n} where {below_rise above_rise above_fall below_fall
            below_rise above_rise above_fall below_fall} value $values {
        dict set figures ${line}_$where [list $value]
    }
    return $figures
}

test upper-levels-threshold {levels just either side of half of vddio read as 0 and 1} -body {
    upperBracket [upperLevels {0.49 0.51 0.51 0.49 0.01 0.99 0.99 0.01}]
} -result {0 1 1 0 0 1 1 0}

test upper-levels-missing {a bracket run with a level missing cannot be read} -body {
    upperBracket [dict remove [upperLevels {0 1 1 0 0 1 1 0}] n_above_fall]
} -returnCodes error -result {no level n_above_fall}

test upper-levels-garbled {a bracket run with a garbled level cannot be read} -body {
    upperBracket [dict replace [upperLevels {0 1 1 0 0 1 1 0}] p_below_rise {1.0x}]
} -returnCodes error -result {no level p_below_rise}

test upper-real-bracket {the deck's trips of the real block at tt hold to 3 mV when each pad is held still} -body {
    set ramp [upperRealRamp]
    set trips [upperTrips $ramp]
    puts [format "upper: at tt the deck gives rise %s fall %s (padp), rise %s fall %s (padn) V" {*}$trips]
    list [upperBracket [upperCleanRun real_bracket [upperBracketDeck $trips 0.003]]] \
        [allNear [figureValue $ramp rise_v] [list [lindex $trips 0] [lindex $trips 2]] 1e-6]
} -result {{0 1 1 0 0 1 1 0} 1}

# The same bracket around the trips swapped, or around half of them, gives
# another pattern, so the bracket would catch either.
test upper-real-bracket-swapped {the bracket around swapped trips does not give the expected pattern} -body {
    lassign [upperTrips [upperRealRamp]] riseP fallP riseN fallN
    upperBracket [upperCleanRun real_bracket_swapped [upperBracketDeck [list $fallP $riseP $fallN $riseN] 0.003]]
} -result {0 0 1 1 0 0 1 1}

test upper-real-bracket-halved {the bracket around halved trips does not give the expected pattern} -body {
    set trips [upperTrips [upperRealRamp]]
    upperBracket [upperCleanRun real_bracket_halved [upperBracketDeck [lmap trip $trips {expr {$trip / 2}}] 0.003]]
} -result {0 0 0 0 0 0 0 0}
