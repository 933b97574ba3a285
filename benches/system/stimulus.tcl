# Writes the TX sources of the system testbench as PWL sources. Edge times
# are fixed, only the ramps follow the trise parameter, so one file serves
# every rise time.
#   tclsh benches/system/stimulus.tcl eop|jk OUTPUT

set bitTime [expr {1 / 12e6}]
set level 3.3          ;# the TX is the far end, always at 3.3 V

# LINE STATES
proc lineLevels {state} {
    switch -- $state {
        J   {return {1 0}}
        K   {return {0 1}}
        SE0 {return {0 0}}
        default {error "unknown line state $state"}
    }
}

# EOP SEQUENCE
# A J-ended EOP, a K-ended EOP and a one-bit EOP after hub dribble. Without
# the guard clk changes nothing, so the disabled run needs no other phase.
proc eopSequence {} {
    global bitTime
    set se0 [expr {2 * $bitTime}]
    return [list \
        J 50e-9 \
        SE0 $se0 J 150e-9 \
        K $bitTime SE0 $se0 J 150e-9 \
        SE0 82e-9 J 60e-9]
}

# J/K SEQUENCE
# 32 bits from idle J, with single bits and runs of two to six.
set jkPattern JKJKKJJJKKKKJJJJJKKKKKKJKJJKKJKJ

proc jkSequence {} {
    global bitTime jkPattern
    set sequence [list J 50e-9]
    foreach state [split $jkPattern {}] {
        lappend sequence $state $bitTime
    }
    lappend sequence J 100e-9
    return $sequence
}

# PWL WRITER
# Each level change is a linear ramp of trise (slow times trise on padn),
# starting at the state boundary.
proc pwlPoints {sequence line slow} {
    global level
    set ramp [expr {$line == 0 || $slow == 1 ? "trise" : "$slow*trise"}]
    set start [lindex [lineLevels [lindex $sequence 0]] $line]
    set points [list 0 [volts $start]]
    set time 0.0
    set previous $start
    foreach {state duration} $sequence {
        set now [lindex [lineLevels $state] $line]
        if {$now != $previous} {
            set at [seconds $time]
            lappend points $at [volts $previous] "{$at+$ramp}" [volts $now]
            set previous $now
        }
        set time [expr {$time + $duration}]
    }
    lappend points [seconds $time] [volts $previous]
    return $points
}

# Times are rounded to 0.1 ps so that sums of bit times print short.
proc seconds {time} {
    format %.10g [expr {round($time * 1e13) / 1e13}]
}

proc volts {high} {
    global level
    format %g [expr {$high * $level}]
}

proc edgeTimes {sequence} {
    set times {}
    set time 0.0
    set previous [lindex $sequence 0]
    foreach {state duration} $sequence {
        if {$state ne $previous} {
            lappend times $previous $state $time
            set previous $state
        }
        set time [expr {$time + $duration}]
    }
    return [list $times $time]
}

proc wrap {source points} {
    set lines {}
    set line "$source pwl("
    foreach {time value} $points {
        if {[string length $line] > 70} {
            lappend lines $line
            set line "+"
        }
        append line " $time $value"
    }
    append line " )"
    lappend lines $line
    return [join $lines \n]
}

# OUTPUT
lassign $argv kind output
switch -- $kind {
    eop {set sequence [eopSequence]; set slow 1}
    jk  {set sequence [jkSequence]; set slow 1.1}
    default {
        puts stderr "usage: stimulus.tcl eop|jk OUTPUT"
        exit 1
    }
}
lassign [edgeTimes $sequence] edges stop

set channel [open $output w]
puts $channel "* $kind stimulus, written by benches/system/stimulus.tcl"
puts $channel [wrap "vtxp txp 0" [pwlPoints $sequence 0 $slow]]
puts $channel [wrap "vtxn txn 0" [pwlPoints $sequence 1 $slow]]

# EDGE TIMES FOR THE CONTROL SECTION
set index 0
foreach {from to time} $edges {
    incr index
    puts $channel ".csparam t_edge$index=[seconds $time]"
}
puts $channel ".csparam edge_count=$index"
puts $channel ".param t_stop=[seconds $stop]"
puts $channel ".csparam t_stop={t_stop}"
close $channel
