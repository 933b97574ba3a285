source [file join $root tests helpers.tcl]

# HELPERS
set searchFake [file join $root tests cases search_fake.sp]
set searchReadout [file join $root tests cases search_readout.sp]
set searchControl [file join $root benches trimcal search.control]

# A case deck with some .param values changed, lines dropped and text
# replaced. The include of the search is made absolute, because the deck
# runs in a folder of its own.
proc searchDeck {path {params {}} {dropPattern {}} {replacements {}}} {
    global root
    set lines {}
    set changed {}
    foreach line [split [readText $path] \n] {
        if {$dropPattern ne {} && [regexp $dropPattern $line]} {
            continue
        }
        dict for {name value} $params {
            if {[regsub "^(\\.param .*\\m$name)=\\S+" $line "\\1=$value" line]} {
                lappend changed $name
            }
        }
        regsub {^\.include benches/} $line ".include $root/benches/" line
        lappend lines $line
    }
    dict for {name value} $params {
        if {$name ni $changed} {
            error "no .param $name in $path"
        }
    }
    set deck [join $lines \n]
    foreach {old new} $replacements {
        if {[string first $old $deck] < 0} {
            error "no \"$old\" in $path"
        }
    }
    string map $replacements $deck
}

proc searchRun {name {params {}} {dropPattern {}} {replacements {}}} {
    global searchFake
    runStandin search $name [searchDeck $searchFake $params $dropPattern $replacements]
}

# Trials as the log gives them, a list of code and verdict pairs
proc searchTrials {log} {
    set trials {}
    foreach {- code verdict} [regexp -all -line -inline {^trim trial (\d+): slow (high|low)$} $log] {
        lappend trials $code $verdict
    }
    return $trials
}

# The largest code whose slow is low (0 when none is), by brute force over
# the 64 codes, and the trials that a search from the MSB makes, for a
# slow that is high above threshold.
proc searchExpected {threshold} {
    set best 0
    for {set code 0} {$code < 64} {incr code} {
        if {!($code > $threshold)} {
            set best $code
        }
    }
    set found 0
    set trials {}
    foreach weight {32 16 8 4 2 1} {
        set trial [expr {$found + $weight}]
        if {$trial > $threshold} {
            lappend trials $trial high
        } else {
            lappend trials $trial low
            set found $trial
        }
    }
    list $best $trials
}

# Exit code, code against the brute force, trim_at_end, the code the
# deck's own op runs at and the vector it reads, and the trials
proc searchChecked {result threshold} {
    lassign $result code figures log
    lassign [searchExpected $threshold] best trials
    list $code [expr {[figureValue $figures trim_code] eq $best}] \
        [figureValue $figures trim_at_end] \
        [expr {[figureValue $figures final_code] eq $best}] \
        [expr {[figureValue $figures found_code] eq $best}] \
        [expr {[searchTrials $log] eq $trials}]
}

# CODES
# 21 and 42 set and clear every bit between them.
test search-mid {a threshold in mid range against a brute force over the 64 codes} -body {
    concat [searchChecked [searchRun mid_21 {slow_above 21}] 21] \
        [searchChecked [searchRun mid_42 {slow_above 42}] 42]
} -result {0 1 0 1 1 1 0 1 0 1 1 1}

test search-past-low-end {slow high at every code keeps code 0 and does not fail} -body {
    lassign [searchRun past_low {slow_above -1}] code figures log
    list $code [figureValue $figures trim_code] [figureValue $figures trim_at_end] \
        [figureValue $figures final_code] [searchChecked [list $code $figures $log] -1]
} -result {0 0 1 0 {0 1 1 1 1 1}}

test search-past-high-end {slow low at every code keeps code 63 and does not fail} -body {
    lassign [searchRun past_high {slow_above 63}] code figures log
    list $code [figureValue $figures trim_code] [figureValue $figures trim_at_end] \
        [figureValue $figures final_code] [searchChecked [list $code $figures $log] 63]
} -result {0 63 1 63 {0 1 1 1 1 1}}

test search-inside-ends {thresholds at 62 and 1 are found and are not end codes} -body {
    set result {}
    foreach threshold {62 1} {
        lassign [searchRun inside_$threshold [list slow_above $threshold]] code figures log
        lappend result [figureValue $figures trim_code] [figureValue $figures trim_at_end] \
            [searchChecked [list $code $figures $log] $threshold]
    }
    set result
} -result {62 0 {0 1 0 1 1 1} 1 0 {0 1 0 1 1 1}}

# The deck runs an op of its own before the search, so the search starts
# from that plot rather than from the constant plot.
test search-after-analysis {a search after the deck's own analysis} -body {
    searchChecked [searchRun after_op {} {} {"let trim_high = 1.8" "op\nlet trim_high = 1.8"}] 40
} -result {0 1 0 1 1 1}

# DECISION LEVELS
# With the threshold at 40, code 32 is the first trial that reads the low
# level and code 48 the first that reads the high level.
test search-stuck-mid {slow stuck at half of vdd stops the deck} -body {
    stoppedRun [searchRun stuck_mid {slow_high_level 0.9 slow_low_level 0.9}] \
        {slow is 0.9 at code 32, neither high nor low}
} -result {1 0 1}

test search-high-inside-band {slow high at 0.79 of vdd stops the deck} -body {
    stoppedRun [searchRun high_079 {slow_high_level 1.422}] {at code 48, neither high nor low}
} -result {1 0 1}

test search-low-inside-band {slow low at 0.21 of vdd stops the deck} -body {
    stoppedRun [searchRun low_021 {slow_low_level 0.378}] {at code 32, neither high nor low}
} -result {1 0 1}

test search-levels-decide {slow at 0.81 and 0.19 of vdd decides} -body {
    searchChecked [searchRun levels_decide {slow_high_level 1.458 slow_low_level 0.342}] 40
} -result {0 1 0 1 1 1}

# MISSING INPUTS AND FAILED ANALYSES
test search-no-slow-vector {a deck without the slow vector stops} -body {
    stoppedRun [searchRun no_slow_vector {} {^bslow }] {v\(slow\) could not be read at code 32}
} -result {1 0 1}

test search-no-trim-slow {trim_slow not set stops the deck} -body {
    stoppedRun [searchRun no_trim_slow {} {^set trim_slow }] {trim_slow is not set}
} -result {1 0 1}

test search-no-trim-tran {trim_tran not set stops the deck} -body {
    stoppedRun [searchRun no_trim_tran {} {^set trim_tran }] {trim_tran is not set}
} -result {1 0 1}

test search-no-trim-high {trim_high not set stops the deck} -body {
    stoppedRun [searchRun no_trim_high {} {^let trim_high }] {trim_high is not set}
} -result {1 0 1}

# Without its read-back, alterparam would only warn and every trial would
# run at one code. A deck without the parameter does not load at all.
test search-no-trim-code {a deck without .param trim_code stops} -body {
    lassign [searchRun no_trim_code {} {^\.param trim_code=}] code figures log
    list [expr {$code != 0}] [countFigures $figures]
} -result {1 0}

test search-no-read-back {a deck without .csparam trim_code_set stops} -body {
    stoppedRun [searchRun no_read_back {} {^\.csparam trim_code_set}] {does not read back code 32}
} -result {1 0 1}

test search-analysis-error {an analysis that errors stops the deck} -body {
    stoppedRun [searchRun analysis_error {} {} {"tran 1n 10n" "tran 0 10n"}] \
        {did not run at code 32}
} -result {1 0 1}

test search-not-tran {an analysis that is not a transient stops the deck} -body {
    stoppedRun [searchRun not_tran {} {} {"tran 1n 10n" "op"}] {not of the form tran STEP STOP}
} -result {1 0 1}

# A source with no solution after 5 ns ends every trial there with a
# timestep too small, and the plot holds the first 5 ns of 10 ns. A stop
# breakpoint cannot stand in, because reset clears it.
test search-stops-early {an analysis that stops early stops the deck} -body {
    stoppedRun [searchRun stops_early {} {} {"vdd vdd 0 {supply}"
        "vdd vdd 0 {supply}\nbfail fail 0 v = time > 5n ? v(fail) + 1 : 0"}] {stopped early at code 32}
} -result {1 0 1}

# TRIM READOUT
# The deck holds the parameter, the slow source and a supply, and nothing
# else that the search could read.
test trim_readout-deck {the search finds the code on a deck of slow and a supply only} -body {
    global searchReadout
    set deck [searchDeck $searchReadout]
    set elements {}
    set inControl 0
    foreach line [lrange [split $deck \n] 1 end] {
        if {[regexp -nocase {^\.control} $line]} {
            set inControl 1
        } elseif {[regexp -nocase {^\.endc} $line]} {
            set inControl 0
        } elseif {!$inControl && [regexp {^([a-zA-Z]\S*)} $line -> element]} {
            lappend elements $element
        }
    }
    lassign [runStandin search readout $deck] code figures log
    list [lsort $elements] $code [figureValue $figures trim_code] [figureValue $figures trim_at_end] \
        [expr {[searchTrials $log] eq [lindex [searchExpected 26] 1]}]
} -result {{bslow vdd} 0 26 0 1}

# Outside its comments the search names no node, branch current or device
# quantity, and the only line that uses trim_slow, other than its messages,
# reads it into the trace.
test trim_readout-static {search.control reads the circuit only through trim_slow} -body {
    global searchControl
    set code {}
    set reads {}
    foreach line [split [readText $searchControl] \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        lappend code $line
        if {[regexp {\$trim_slow} $line] && ![regexp {^\s*echo } $line]} {
            lappend reads [string trim $line]
        }
    }
    set code [join $code \n]
    list [regexp -nocase {\m[vi]\s*\(} $code] [string first @ $code] $reads
} -result {0 -1 {{let trim_trace = {$trim_slow}}}}
