package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)]} {
    set env(PDK) sky130A
}
tcltest::configure -verbose {pass error}

# LISTED MISSES
# A case named in tests/misses (name, then the reason) still runs and is
# reported, but its failure does not fail the run.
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

# COUNTING
set passed 0
set failed 0
set missed {}

proc test {name args} {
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

# SUITES
set suites [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
if {$suites eq {}} {
    puts "no test suites under tests/"
    incr failed
}
foreach suite $suites {
    if {[catch {source $suite} message]} {
        puts "==== [file tail $suite] stopped: $message"
        incr failed
    }
}
tcltest::cleanupTests

foreach name $missed {
    puts "listed miss: $name ([dict get $misses $name])"
}
puts "tests: $passed passed, $failed failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
