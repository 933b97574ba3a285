source [file join $root tests helpers.tcl]

# HELPERS
# A copy of the runner in a folder of its own, with made-up suites, so the
# root it finds is that folder.
set runnerBuild [file join $root build test runner]
file delete -force $runnerBuild

proc runnerTree {name suites {misses {}}} {
    global root runnerBuild
    set folder [file join $runnerBuild $name]
    file mkdir [file join $folder tests]
    file copy -force [file join $root tests run.tcl] [file join $folder tests run.tcl]
    dict for {suite body} $suites {
        set channel [open [file join $folder tests $suite.test] w]
        puts $channel $body
        close $channel
    }
    if {$misses ne {}} {
        set channel [open [file join $folder tests misses] w]
        puts $channel $misses
        close $channel
    }
    return $folder
}

# Runs the copied runner and returns its exit code and output.
proc runnerRun {folder {jobs 2}} {
    set code [exitCode env TEST_JOBS=$jobs tclsh [file join $folder tests run.tcl] \
        > [file join $folder out.txt] 2>@1]
    list $code [readText [file join $folder out.txt]]
}

proc runnerTotals {output} {
    if {![regexp -line {^tests: (\d+) passed, (\d+) failed$} $output -> passed failed]} {
        return none
    }
    list $passed $failed
}

set runnerPass {
    test pass-one {} -body {expr {1 + 1}} -result 2
    test pass-two {} -body {expr {2 + 2}} -result 4
}
set runnerFail {
    test fail-one {} -body {expr {1 + 1}} -result 3
}

# COUNTS
test runner-counts {passes and failures of several suites add up} -body {
    set folder [runnerTree counts [list alpha $runnerPass beta $runnerFail]]
    lassign [runnerRun $folder] code output
    list $code [runnerTotals $output] [regexp -line {^2 passed, 1 failed$} $output]
} -result {1 {2 1} 1}

test runner-all-pass {suites that all pass end with exit 0} -body {
    set folder [runnerTree all_pass [list alpha $runnerPass beta $runnerPass]]
    lassign [runnerRun $folder] code output
    list $code [runnerTotals $output]
} -result {0 {4 0}}

test runner-miss {a failing case named in tests/misses is listed and not counted} -body {
    set folder [runnerTree miss [list alpha $runnerPass beta $runnerFail] "fail-one a known weakness"]
    lassign [runnerRun $folder] code output
    list $code [runnerTotals $output] [regexp -line {^listed miss: fail-one \(a known weakness\)$} $output]
} -result {0 {2 0} 1}

# SUITES THAT END BADLY
test runner-stopped {a suite that stops with an error counts one failure} -body {
    set folder [runnerTree stopped [list alpha $runnerPass beta "$runnerPass\nerror broken"]]
    lassign [runnerRun $folder] code output
    list $code [runnerTotals $output] [regexp -line {^==== beta.test stopped: broken$} $output]
} -result {1 {4 1} 1}

test runner-no-summary {a suite that exits before its summary counts one failure} -body {
    set folder [runnerTree no_summary [list alpha $runnerPass beta "$runnerPass\nexit 0"]]
    lassign [runnerRun $folder] code output
    list $code [runnerTotals $output] [regexp -line {^==== beta.test ended with no summary} $output]
} -result {1 {2 1} 1}

test runner-false-summary {a summary of no failures with a failing exit counts one failure} -body {
    set folder [runnerTree false_summary [list alpha $runnerPass \
        beta "puts {suite beta.test: 3 passed, 0 failed}\nexit 1"]]
    lassign [runnerRun $folder] code output
    list $code [runnerTotals $output] [regexp -line {^==== beta.test exited 1 with 0 failed$} $output]
} -result {1 {5 1} 1}

# A summary line printed by the suite itself comes before the worker's own.
test runner-last-summary {only the worker's last summary line is counted} -body {
    set folder [runnerTree last_summary [list alpha $runnerPass \
        beta "puts {suite beta.test: 9 passed, 0 failed}\n$runnerFail"]]
    lassign [runnerRun $folder] code output
    list $code [runnerTotals $output]
} -result {1 {2 1}}

test runner-no-suites {a folder with no suites fails} -body {
    set folder [runnerTree no_suites {}]
    lassign [runnerRun $folder] code output
    list $code [runnerTotals $output]
} -result {1 {0 1}}

test runner-bad-jobs {a job count that is not a positive number fails} -body {
    set folder [runnerTree bad_jobs [list alpha $runnerPass]]
    set result {}
    foreach jobs {0 two} {
        lassign [runnerRun $folder $jobs] code output
        lappend result $code [runnerTotals $output]
    }
    return $result
} -result {1 {0 1} 1 {0 1}}

# ORDER
# The first suite ends last, and its output still comes first.
test runner-order {output follows the suites' names, not the order they end in} -body {
    set folder [runnerTree order [list alpha "after 1500\nputs marker-alpha\n$runnerPass" \
        beta "puts marker-beta\n$runnerPass"]]
    lassign [runnerRun $folder] code output
    list $code [expr {[string first marker-alpha $output] < [string first marker-beta $output]}] \
        [expr {[string first marker-alpha $output] >= 0}]
} -result {0 1 1}

test runner-one-job {one job at a time gives the same totals} -body {
    set folder [runnerTree one_job [list alpha $runnerPass beta $runnerFail gamma $runnerPass]]
    lassign [runnerRun $folder 1] code output
    list $code [runnerTotals $output]
} -result {1 {4 1}}
