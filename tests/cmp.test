source [file join $root tests helpers.tcl]

# HELPERS
set cmpGuard [guardLeanNetlist cmp]

# The guard at tt on ideal sources, armed, with the bias block, trim_shift
# and the replica as stand-ins (guardLeanNetlist), and the pads at
# padp = d/2 and padn = -d/2.
proc cmpDeck {title control} {
    global cmpGuard
    set deck [list "* $title" {*}[guardModelLines] ".include $cmpGuard" {*}[guardInstanceLines] \
        "vvddio vddio 0 3.3" "vvdd vdd 0 1.8" "varm arm 0 3.3" "vclear clear 0 3.3" \
        "vdiff diff 0 0" "epadp padp 0 diff 0 0.5" "epadn padn 0 diff 0 -0.5" \
        $control .end]
    join $deck \n
}

# Unit counts of each side of the comparator's pair, read from the netlist
proc cmpUnits {} {
    global cmpGuard
    set text [readText $cmpGuard]
    if {![regexp {\n\.subckt cmp_pair ga gb da db s\n(.*?)\n\.ends} $text - body]} {
        error "no cmp_pair subcircuit in $cmpGuard"
    }
    set units {ga 0 gb 0}
    foreach line [split $body \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__pfet_g5v0d10v5 } $line - drain gate]} {
            if {$gate in {ga gb}} {
                dict incr units $gate
            }
        }
    }
    return $units
}

proc cmpDevice {path parameter} {
    return "@m.xguard.xcmp.$path.msky130_fd_pr__pfet_g5v0d10v5\[$parameter\]"
}

# Square law with the unit's transconductance factor taken from its own
# gm and current at the trip: each side carries half the tail there, so
# Vov = sqrt(I_tail / (beta n)) and the skew is the difference of the two.
proc cmpHandSkew {tail beta unitsA unitsB} {
    foreach number [list $tail $beta $unitsA $unitsB] {
        if {![string is double -strict $number] || $number <= 0} {
            error "not a positive number: $number"
        }
    }
    expr {sqrt($tail / $beta) * (1.0 / sqrt($unitsB) - 1.0 / sqrt($unitsA))}
}

# SKEW AT THE TRIP
set cmpTripControl [join [list .control "set num_threads=1" \
    "dc vdiff -0.3 0.5 1m" "let skew = -1" \
    "meas dc skew when v(xguard.cmp_out)=1.65 rise=1" \
    {echo "skew_v = $&skew"} "alter vdiff dc=\$&skew" op \
    "let tail_a = [cmpDevice xmp_tail id]" \
    "let unit_b_id = [cmpDevice xpair.xmb0 id]" "let unit_b_gm = [cmpDevice xpair.xmb0 gm]" \
    "let unit_a_id = [cmpDevice xpair.xma0 id]" \
    "let out_v = v(xguard.cmp_out)" \
    {echo "tail_a = $&tail_a"} {echo "unit_b_id = $&unit_b_id"} {echo "unit_b_gm = $&unit_b_gm"} \
    {echo "unit_a_id = $&unit_a_id"} {echo "out_v = $&out_v"} .endc] \n]

proc cmpTripFigures {} {
    global cmpTripControl
    lassign [runStandin cmp trip [cmpDeck {comparator at its trip} $cmpTripControl]] code figures log
    if {$code != 0 || [regexp -line {^(error|Error)} $log]} {
        error "comparator trip run failed with exit code $code"
    }
    return $figures
}

proc cmpFigure {figures name} {
    set value [figureValue $figures $name]
    if {[llength $value] != 1 || ![string is double -strict $value]} {
        error "figure $name is not one number: $value"
    }
    return $value
}

test cmp-units {the pair has twice the units on padp as on padn} -body {
    cmpUnits
} -result {ga 8 gb 4}

test cmp-hand-known {a known case: 116 uA, beta 0.3 mA/V2, 8 and 4 units gives 91.1 mV} -body {
    format %.4f [cmpHandSkew 116e-6 0.3e-3 8 4]
} -result 0.0911

test cmp-hand-swapped {the units in the other order give the negative skew} -body {
    format %.4f [cmpHandSkew 116e-6 0.3e-3 4 8]
} -result -0.0911

test cmp-hand-garbled {a garbled input is refused} -body {
    cmpHandSkew 116e-6 0.3m 8 4
} -returnCodes error -result {not a positive number: 0.3m}

test cmp-hand-zero {a zero current is refused} -body {
    cmpHandSkew 0 0.3e-3 8 4
} -returnCodes error -result {not a positive number: 0}

test cmp-hand-skew {the hand skew from the unit ratio and the tail current is within 30 % of the simulated one at tt} -body {
    set figures [cmpTripFigures]
    set units [cmpUnits]
    set skew [cmpFigure $figures skew_v]
    set tail [cmpFigure $figures tail_a]
    set id [cmpFigure $figures unit_b_id]
    set gm [cmpFigure $figures unit_b_gm]
    set beta [expr {$gm * $gm / (2.0 * abs($id))}]
    set hand [cmpHandSkew [expr {abs($tail)}] $beta [dict get $units ga] [dict get $units gb]]
    puts [format "cmp: skew %.2f mV simulated, %.2f mV by hand (tail %.1f uA, beta %.3g A/V2, out %.3f V at the trip)" \
        [expr {$skew * 1000}] [expr {$hand * 1000}] [expr {abs($tail) * 1e6}] $beta [cmpFigure $figures out_v]]
    list [expr {abs($hand - $skew) <= 0.3 * $skew}] [expr {abs(2 * $hand - $skew) <= 0.3 * $skew}] \
        [expr {abs($hand / 2 - $skew) <= 0.3 * $skew}]
} -result {1 0 0}

# HOT, LOW VDDIO
# The cmp bench at ss_hot_low with 6.73 uA out of ibias_det, the current
# that the bias block sinks there at the code that the trim search finds on
# the extracted cells (code 6). The run's log is read, not its exit code,
# because signoff sim also exits 1 for a stretch row.
proc cmpHotLowFigures {} {
    global root
    set folder [file join $root build test cmp_hot_low]
    file delete -force $folder
    file mkdir [file dirname $folder]
    exitCode signoff sim [file join $root signoff guard_pvt.toml] cmp --corner ss_hot_low \
        --samples 0 --at ibias_ua=6.73 --out $folder > $folder.out 2>@1
    set log [file join $folder spec cmp ss_hot_low_ibias_ua_6.73 run.log]
    if {![file exists $log]} {
        error "no run log at $log"
    }
    logFigures [readText $log]
}

test cmp-hot-low-skew {both skews at ss_hot_low with 6.73 uA of bias are within 30 to 200 mV} -body {
    set skews [figureValue [cmpHotLowFigures] skew_mv]
    puts "cmp: skew at ss_hot_low with 6.73 uA: $skews mV"
    set inside [expr {[llength $skews] == 2}]
    foreach skew $skews {
        if {![string is double -strict $skew] || $skew < 30 || $skew > 200} {
            set inside 0
        }
    }
    set inside
} -result 1
