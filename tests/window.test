source [file join $root tests helpers.tcl]

# HELPERS
set windowGuard [guardLeanNetlist window]
set windowCases tests/cases/window
set windowWaves [file join $root build test window waves]
file delete -force $windowWaves
file mkdir $windowWaves

set windowVectors {v(xguard.fire1) v(xguard.dp) v(xguard.dn)}

# WAVEFORM TABLE
# A wrdata file written with wr_singlescale and wr_vecnames: a line of
# vector names, then time and one value for each vector on every line.
proc windowNumber {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc windowTable {path names} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set lines [split [string trim [readText $path]] \n]
    set columns [concat time $names]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "waveform header is {$header}, not {$columns}"
    }
    if {[llength $lines] < 3} {
        error "waveform $path holds fewer than two points"
    }

    set table [dict create]
    set previous {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "unparsed waveform line: $line"
        }
        foreach value $values {
            if {![windowNumber $value]} {
                error "unparsed waveform line: $line"
            }
        }
        set time [lindex $values 0]
        if {$previous ne {} && $time < $previous} {
            error "waveform time runs backwards at $time"
        }
        set previous $time
        foreach column $columns value $values {
            dict lappend table $column $value
        }
    }
    return $table
}

# CROSSING COUNT
# Crossings of level by one vector, rise or fall, each timed by linear
# interpolation between its two points and counted when from <= time < to.
# The window must lie inside the table, so a run cut short is not read as a
# quiet one.
proc windowCrossings {table name level direction from to} {
    if {$direction ni {rise fall}} {
        error "direction $direction is neither rise nor fall"
    }
    if {![dict exists $table $name]} {
        error "no vector $name in the waveform"
    }
    foreach number [list $level $from $to] {
        if {![string is double -strict $number]} {
            error "not a number: $number"
        }
    }
    set times [dict get $table time]
    if {$from >= $to || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to is not inside the waveform"
    }

    set values [dict get $table $name]
    set count 0
    foreach timeBefore [lrange $times 0 end-1] time [lrange $times 1 end] \
            before [lrange $values 0 end-1] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$before < $level && $value >= $level}]
        } else {
            set crossed [expr {$before > $level && $value <= $level}]
        }
        if {!$crossed} {
            continue
        }
        set at [expr {$timeBefore + ($level - $before) / ($value - $before) * ($time - $timeBefore)}]
        if {$at >= $from && $at < $to} {
            incr count
        }
    }
    return $count
}

# Crossings of xguard.NAME through vddio/2, window in ns
proc windowCount {table name direction from to} {
    windowCrossings $table v(xguard.$name) 1.65 $direction [expr {$from / 1e9}] [expr {$to / 1e9}]
}

# TEST WAVEFORMS
proc windowHeader {} {
    global windowVectors
    return " [join [concat time $windowVectors]]"
}

proc windowRows {rows} {
    set lines [list [windowHeader]]
    foreach row $rows {
        lappend lines " [join $row]"
    }
    join $lines \n
}

proc windowWaveform {name text} {
    global windowWaves
    set channel [open [file join $windowWaves $name.txt] w]
    puts $channel $text
    close $channel
}

source [file join $windowCases waveforms.tcl]

proc windowWave {name} {
    global windowWaves windowVectors
    windowTable [file join $windowWaves $name.txt] $windowVectors
}

# GUARD RUNS
# The guard at tt on ideal sources, with the bias block, trim_shift and the
# replica as stand-ins (guardLeanNetlist). arm stays at 0 unless the case
# gives it a source. A source on the pgood node overrides the stand-in, so
# a case can hold it low.
proc windowDeck {title stop sources {vectors {}}} {
    global windowGuard windowVectors
    if {$vectors eq {}} {
        set vectors $windowVectors
    }
    set deck [list "* $title" {*}[guardModelLines] ".include $windowGuard" {*}[guardInstanceLines] \
        "vvddio vddio 0 3.3" "vvdd vdd 0 1.8"]

    # pgood is low and clear high for the first 5 ns, as after power-up,
    # so the latches start cleared
    set defaults {vpgood {pwl(0 0 5n 0 5.5n 3.3)} varm 0 vclear {pwl(0 3.3 5n 3.3 5.5n 0)}}
    dict for {name value} [dict merge $defaults $sources] {
        set node [dict get {vpadp padp vpadn padn vpgood xguard.pgood varm arm vclear clear} $name]
        lappend deck "$name $node 0 $value"
    }
    lappend deck .control "set num_threads=1" "tran 20p ${stop}n 0 20p" \
        "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt [join $vectors]" .endc .end
    join $deck \n
}

proc windowRun {name stop sources {vectors {}}} {
    global root windowVectors
    if {$vectors eq {}} {
        set vectors $windowVectors
    }
    lassign [runStandin window $name [windowDeck $name $stop $sources $vectors]] code figures log
    if {$code != 0 || [regexp -line {^(error|Error)} $log]} {
        error "run $name failed with exit code $code"
    }
    windowTable [file join $root build test window $name waves.txt] $vectors
}

proc windowLine {states} {
    set levels {J {3.3 0} K {0 3.3} SE0 {0 0}}
    lassign [dict get $levels [lindex $states 0]] padp padn
    set pointsP [list 0 $padp]
    set pointsN [list 0 $padn]
    foreach {time state} [lrange $states 1 end] {
        lassign [dict get $levels $state] nextP nextN
        lappend pointsP ${time}n $padp [expr {$time + 4}]n $nextP
        lappend pointsN ${time}n $padn [expr {$time + 4}]n $nextN
        set padp $nextP
        set padn $nextN
    }
    dict create vpadp "pwl([join $pointsP])" vpadn "pwl([join $pointsN])"
}

# CROSSING COUNTER
test window-count-pulses {two pulses count two rises and two falls} -body {
    set table [windowWave two_pulses]
    list [windowCrossings $table v(xguard.fire1) 1.65 rise 0 50e-9] \
        [windowCrossings $table v(xguard.fire1) 1.65 fall 0 50e-9] \
        [windowCrossings $table v(xguard.dp) 1.65 rise 0 50e-9] \
        [windowCrossings $table v(xguard.dp) 1.65 fall 0 50e-9]
} -result {2 2 0 1}

test window-count-level {a pulse to 10 mV under vddio/2 is not counted, one 10 mV over is} -body {
    list [windowCount [windowWave peak_under] fire1 rise 0 50] \
        [windowCount [windowWave peak_over] fire1 rise 0 50]
} -result {0 1}

test window-count-start {a rise at 10 ns counts in a window from 9.9 ns, not from 10.1 ns} -body {
    set table [windowWave edge_at_10n]
    list [windowCount $table fire1 rise 9.9 40] [windowCount $table fire1 rise 10.1 40]
} -result {1 0}

test window-count-end {a rise at 10 ns counts in a window to 10.1 ns, not to 9.9 ns} -body {
    set table [windowWave edge_at_10n]
    list [windowCount $table fire1 rise 0 10.1] [windowCount $table fire1 rise 0 9.9]
} -result {1 0}

test window-count-past-end {a window past the last point is not counted} -body {
    windowCount [windowWave edge_at_10n] fire1 rise 0 40.1
} -returnCodes error -match glob -result {window * is not inside the waveform}

test window-count-before-start {a window before the first point is not counted} -body {
    windowCount [windowWave edge_at_10n] fire1 rise -0.1 40
} -returnCodes error -match glob -result {window * is not inside the waveform}

test window-count-direction {a direction other than rise or fall is refused} -body {
    windowCount [windowWave edge_at_10n] fire1 both 0 40
} -returnCodes error -result {direction both is neither rise nor fall}

test window-count-vector {a vector not in the table is refused} -body {
    windowCount [windowWave edge_at_10n] fire2 rise 0 40
} -returnCodes error -result {no vector v(xguard.fire2) in the waveform}

test window-table-garbled {a value with trailing text is not read} -body {
    windowWave garbled_value
} -returnCodes error -match glob -result {unparsed waveform line: *3.3x*}

test window-table-short-row {a line with a value missing is not read} -body {
    windowWave short_row
} -returnCodes error -match glob -result {unparsed waveform line: *}

test window-table-nan {a line holding nan is not read} -body {
    windowWave not_a_number
} -returnCodes error -match glob -result {unparsed waveform line: *nan*}

test window-table-header {a table of other vectors is not read} -body {
    windowWave wrong_vector
} -returnCodes error -match glob -result {waveform header is *fire2*}

test window-table-empty {a table with no points is not read} -body {
    windowWave header_only
} -returnCodes error -match glob -result {waveform * holds fewer than two points}

test window-table-backwards {a table whose time runs backwards is not read} -body {
    windowWave time_backwards
} -returnCodes error -result {waveform time runs backwards at 9e-9}

test window-table-missing {a missing table is not read} -body {
    windowWave no_such_table
} -returnCodes error -match glob -result {no waveform file *}

# DRIVEN EDGES TO SE0
test window-j-se0 {a driven J-to-SE0 edge fires exactly once} -body {
    set table [windowRun j_se0 80 [windowLine {J 20 SE0}]]
    list [windowCount $table fire1 rise 0 20] [windowCount $table dp fall 20 40] \
        [windowCount $table fire1 rise 20 60]
} -result {0 1 1}

test window-k-se0 {a driven K-to-SE0 edge fires exactly once} -body {
    set table [windowRun k_se0 80 [windowLine {K 20 SE0}]]
    list [windowCount $table fire1 rise 0 20] [windowCount $table dn fall 20 40] \
        [windowCount $table fire1 rise 20 60]
} -result {0 1 1}

# EDGES THAT MUST NOT FIRE
# The line first goes to SE0 at 20 ns, which may fire, and returns to J at
# 100 ns. Only the window after the return is counted.
test window-se0-j {a driven SE0-to-J edge does not fire} -body {
    set table [windowRun se0_j 160 [windowLine {J 20 SE0 100 J}]]
    list [windowCount $table dp rise 100 120] [windowCount $table fire1 rise 100 150]
} -result {1 0}

test window-j-k {a driven J-to-K edge does not fire} -body {
    set table [windowRun j_k 80 [windowLine {J 20 K}]]
    list [windowCount $table dp fall 20 40] [windowCount $table dn rise 20 40] \
        [windowCount $table fire1 rise 0 60]
} -result {1 1 0}

test window-k-j {a driven K-to-J edge does not fire} -body {
    set table [windowRun k_j 80 [windowLine {K 20 J}]]
    list [windowCount $table dn fall 20 40] [windowCount $table dp rise 20 40] \
        [windowCount $table fire1 rise 0 60]
} -result {1 1 0}

# UNDRIVEN SE0
# The driver lets go of padp in J at 20 ns, and padp decays through the
# receiver's 15 kohm as 3.3 V exp(-(t - 20 ns) / 150 ns). The padp upper
# detector lets driven fall near 2.5 V at about 60 ns, and dp falls about
# 150 ns after that.
test window-undriven-se0 {padp decaying from an undriven J to SE0 does not fire} -body {
    set sources {
        vpadp {exp(3.3 0 20n 150n 1u 150n)}
        vpadn 0
    }
    set table [windowRun undriven_se0 500 $sources]
    list [windowCount $table dp fall 200 480] [windowCount $table fire1 rise 0 480]
} -result {1 0}

# HOLD-OFF
# After the J-to-SE0 fire, padn goes to 1.2 V for 3 ns at 40 ns, so the
# detectors see K and then SE0 again. The memory of the driven J still
# holds, so only the hold-off can keep the second falling edge from firing.
test window-holdoff-k-glitch {a K glitch in the SE0 after a fire does not fire again} -body {
    set sources [dict replace [windowLine {J 20 SE0}] vpadn {pwl(0 0 40n 0 41n 1.2 44n 1.2 45n 0)}]
    set table [windowRun holdoff_k_glitch 100 $sources]
    list [windowCount $table fire1 rise 20 40] [windowCount $table dn rise 40 50] \
        [windowCount $table dn fall 40 60] [windowCount $table fire1 rise 40 80]
} -result {1 1 1 0}

# POWER-GOOD
test window-pgood-low {pgood low through a J-to-SE0 edge blocks the fire} -body {
    set sources [dict replace [windowLine {J 20 SE0}] vpgood {pwl(0 3.3 10n 3.3 11n 0)}]
    set table [windowRun pgood_low 80 $sources]
    list [windowCount $table dp fall 20 40] [windowCount $table fire1 rise 0 60]
} -result {1 0}

# RELEASE
# The hold-off clears once padp passes the upper detector's trip, so the
# J-to-SE0 edge after a J fires again. A padp excursion inside SE0 that
# lifts dp but stays under that trip does not clear it.
test window-release-j {the J-to-SE0 edge after a J that ended an SE0 fires again} -body {
    set table [windowRun release_j 300 [windowLine {J 20 SE0 180 J 230 SE0}]]
    list [windowCount $table fire1 rise 20 100] [windowCount $table fire1 rise 180 300]
} -result {1 1}

test window-holdoff-j-glitch {a padp excursion to 1.2 V in the SE0 after a fire does not fire again} -body {
    set sources [dict replace [windowLine {J 20 SE0}] \
        vpadp {pwl(0 3.3 20n 3.3 24n 0 40n 0 41n 1.2 44n 1.2 45n 0)}]
    set table [windowRun holdoff_j_glitch 100 $sources]
    list [windowCount $table fire1 rise 20 40] [windowCount $table dp rise 40 50] \
        [windowCount $table dp fall 40 60] [windowCount $table fire1 rise 40 80]
} -result {1 1 1 0}

# COMPARATOR
# arm and clear follow the FSM's timing: arm rises 83 to 104 ns after SE0
# begins and falls, with a clear pulse, some tens of ns after the fire.
set comparatorVectors {v(xguard.fire2) v(xguard.cmp_ready) v(xguard.end_latch) v(xguard.cmp_out)}

test window-cmp-fire-once {armed in SE0, the comparator fires once at SE0 to J and the end latch holds until clear} -body {
    set sources [dict merge [windowLine {J 20 SE0 187 J}] {
        varm {pwl(0 0 124n 0 124.5n 3.3 225n 3.3 225.5n 0)}
        vclear {pwl(0 3.3 5n 3.3 5.5n 0 240n 0 240.5n 3.3 250n 3.3 250.5n 0)}
    }]
    set table [windowRun cmp_fire_once 300 $sources $comparatorVectors]
    list [windowCount $table cmp_ready rise 124 187] [windowCount $table fire2 rise 0 187] \
        [windowCount $table fire2 rise 187 300] [windowCount $table end_latch rise 187 200] \
        [windowCount $table end_latch fall 187 240] [windowCount $table end_latch fall 240 260]
} -result {1 0 1 1 0 1}

# A one-bit EOP after hub dribble: J is back at 102 ns and the FSM arms at
# 103 ns, 83 ns after SE0 began.
test window-cmp-one-bit-arm {a comparator armed with padp already back in J never fires} -body {
    set sources [dict merge [windowLine {J 20 SE0 102 J}] {
        varm {pwl(0 0 103n 0 103.5n 3.3 163n 3.3 163.5n 0)}
    }]
    set table [windowRun cmp_one_bit_arm 200 $sources $comparatorVectors]
    list [windowCount $table cmp_out rise 103 163] [windowCount $table cmp_ready rise 0 200] \
        [windowCount $table fire2 rise 0 200]
} -result {1 0 0}

# The same with a 20 ns padp edge, so padp is still under the detector
# trip for a few ns after arm rises.
test window-cmp-one-bit-slow {a comparator armed during a slow SE0-to-J edge never fires} -body {
    set sources {
        vpadp {pwl(0 3.3 20n 3.3 40n 0 102n 0 122n 3.3)}
        vpadn 0
        varm {pwl(0 0 103n 0 103.5n 3.3 163n 3.3 163.5n 0)}
    }
    set table [windowRun cmp_one_bit_slow 200 $sources $comparatorVectors]
    list [windowCount $table cmp_out rise 103 163] [windowCount $table cmp_ready rise 0 200] \
        [windowCount $table fire2 rise 0 200]
} -result {1 0 0}

test window-cmp-jk-disarmed {J/K traffic with arm low gives no fire2} -body {
    set table [windowRun cmp_jk_disarmed 420 [windowLine {J 20 K 100 J 180 K 260 J 340 K}] \
        $comparatorVectors]
    list [windowCount $table cmp_out rise 0 420] [windowCount $table fire2 rise 0 420]
} -result {0 0}
