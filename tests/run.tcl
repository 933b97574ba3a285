package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)]} {
    set env(PDK) sky130A
}

# LISTED MISSES
# A case named in tests/misses (name, then the reason) still runs and is
# reported, but its failure does not fail the run.
proc readMisses {root} {
    set misses [dict create]
    set missFile [file join $root tests misses]
    if {[file exists $missFile]} {
        set channel [open $missFile]
        foreach line [split [read $channel] \n] {
            set line [string trim $line]
            if {$line eq {} || [string index $line 0] eq "#"} {
                continue
            }
            dict set misses [lindex $line 0] [lrange $line 1 end]
        }
        close $channel
    }
    return $misses
}

# ONE SUITE
# A worker sources one suite and ends with its own summary line, which the
# parent reads.
proc runSuite {suite} {
    global passed failed missed misses
    set misses [readMisses [file dirname [file dirname $suite]]]
    set passed 0
    set failed 0
    set missed {}

    proc ::test {name args} {
        global passed failed missed misses
        set failedBefore $tcltest::numTests(Failed)
        set skippedBefore $tcltest::numTests(Skipped)
        uplevel 1 [list tcltest::test $name {*}$args]
        if {$tcltest::numTests(Skipped) > $skippedBefore} {
            puts "skipped, counted as failed: $name"
            incr failed
            return
        }
        if {$tcltest::numTests(Failed) == $failedBefore} {
            incr passed
        } elseif {[dict exists $misses $name]} {
            lappend missed $name
        } else {
            incr failed
        }
    }

    tcltest::configure -verbose {pass error}
    if {[catch {uplevel #0 [list source $suite]} message]} {
        puts "==== [file tail $suite] stopped: $message"
        incr failed
    }
    tcltest::cleanupTests
    foreach name $missed {
        puts "listed miss: $name ([dict get $misses $name])"
    }
    puts "suite [file tail $suite]: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

if {[lindex $argv 0] eq "-suite"} {
    runSuite [file normalize [lindex $argv 1]]
}

# WORKERS
# Each suite runs in a tclsh of its own, as many at once as the CPUs that
# this process may use (nproc honours taskset), or TEST_JOBS. The suites
# keep their runs in folders of their own under build/test. Output is
# printed suite by suite in name order, whatever order they end in.
set suites [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
if {[info exists env(TEST_JOBS)]} {
    set jobs $env(TEST_JOBS)
} elseif {[catch {exec nproc} jobs]} {
    set jobs 1
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "no usable job count: $jobs"
    puts "tests: 0 passed, 1 failed"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set pending $suites
set running 0
set outputs [dict create]
set printed 0
set started [dict create]

proc startSuite {} {
    global pending running outputs started root
    set suite [lindex $pending 0]
    set pending [lrange $pending 1 end]
    set channel [open |[list [info nameofexecutable] [file join $root tests run.tcl] -suite $suite 2>@1] r]
    fconfigure $channel -blocking 0 -translation auto
    dict set outputs $suite {}
    dict set started $suite [clock milliseconds]
    fileevent $channel readable [list readSuite $channel $suite]
    incr running
}

proc readSuite {channel suite} {
    global outputs running done
    dict append outputs $suite [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    dict set outputs $suite [list [dict get $outputs $suite] $status [clock milliseconds]]
    incr running -1
    set done($suite) 1
}

# A worker that ends without its summary line, or whose last summary
# disagrees with its exit status, counts as one failure more.
proc printFinished {} {
    global suites printed done outputs passed failed started
    while {$printed < [llength $suites] && [info exists done([lindex $suites $printed])]} {
        set suite [lindex $suites $printed]
        lassign [dict get $outputs $suite] text status ended
        puts -nonewline $text
        set name [file tail $suite]
        puts [format "time %s: %.1f s" $name [expr {($ended - [dict get $started $suite]) / 1000.0}]]
        set summaries [regexp -all -inline -line "^suite [string map {. \\.} $name]: (\\d+) passed, (\\d+) failed$" $text]
        if {$summaries ne {}} {
            lassign [lrange $summaries end-2 end] - suitePassed suiteFailed
            incr passed $suitePassed
            incr failed $suiteFailed
            if {($suiteFailed > 0) != ($status != 0)} {
                puts "==== $name exited $status with $suiteFailed failed"
                incr failed
            }
        } else {
            puts "==== $name ended with no summary (exit $status)"
            incr failed
        }
        incr printed
    }
}

if {$suites eq {}} {
    puts "no test suites under tests/"
    incr failed
}
while {$printed < [llength $suites]} {
    while {$running < $jobs && $pending ne {}} {
        startSuite
    }
    vwait done
    printFinished
}

puts "tests: $passed passed, $failed failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
