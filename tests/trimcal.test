source [file join $root tests helpers.tcl]

# HELPERS
set trimcalBench [file join $root build bench trimcal_tb.spice]
set trimcalCorners {tt ss_cold_low ff_hot_high}

# The trimcal bench at the three CI corners, through `signoff sim`, which
# runs the project's trim search and then the deck's own figures. It runs
# once, on first use, and every case below reads its logs.
proc trimcalLogs {} {
    global root trimcalCorners trimcalLogs
    if {[info exists trimcalLogs]} {
        return $trimcalLogs
    }
    set folder [file join $root build test trimcal]
    file delete -force $folder
    file mkdir $folder
    exitCode signoff sim [file join $root signoff guard.toml] trimcal > [file join $folder sim.out] 2>@1
    set trimcalLogs [dict create]
    foreach corner $trimcalCorners {
        set log [file join $root build signoff guard.sim.trimcal spec trimcal $corner command.log]
        dict set trimcalLogs $corner [expr {[file exists $log] ? [readText $log] : {}}]
    }
    return $trimcalLogs
}

# One figure of one corner's run, or an error when it was not printed once
proc trimcalFigure {corner name} {
    set log [dict get [trimcalLogs] $corner]
    set value [figureValue [logFigures $log] $name]
    if {[llength $value] != 1 || ![string is double -strict $value]} {
        error "$name at $corner is not one number: $value"
    }
    return $value
}

# The frozen code as the bench's netlist holds it
proc trimcalFrozen {} {
    global trimcalBench
    if {![regexp -line {^\.param trim_frozen=(\d+)$} [readText $trimcalBench] - code]} {
        error "no .param trim_frozen in $trimcalBench"
    }
    return $code
}

# HAND CALCULATION
# One res_high_po unit of 1.41 x 8 um from the PDK's nominal model at 27 C,
# as doc/library.md works it out: 2120.3 ohm.
proc trimcalUnitOhm {} {
    set width [expr {1.41 - 0.001}]
    expr {345.8312 / ($width + 0.1558) + 325.0 * (8 + 0.247) / $width * (1 + 0.514e-3 * (27 - 30))}
}

# Code c holds 32 + c units in series and the switches of the low bits,
# which add 63 - c bit-0 switches. The bit-0 switch is taken as half the
# 47.0 ohm measured for the W = 1.5 um switches of trim_string_small. Each
# unit's poly also sits on 1.06e-4 F/m2 over w x (l + 2.08) to the
# substrate, spread along the string, so a third of it adds to the 2 x
# 212.18 fF of MIM at the node and the 2 x 33.94 fF of wiring that the
# array's extraction gives each group towards bot (doc/library.md).
proc trimcalHandTau {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "not a code: $code"
    }
    set units [expr {32 + $code}]
    set resistance [expr {$units * [trimcalUnitOhm] + (63 - $code) * 47.0 / 2}]
    set poly [expr {1.06e-4 * (1.41 - 0.001) * (8 + 2.08) * 1e-12}]
    expr {$resistance * (2 * (212.18e-15 + 33.94e-15) + $units * $poly / 3)}
}

# SENSE OF THE VERDICT
# The bench at tt with the search and the deck's own figures left out, run
# at codes 0 and 63. slow at 130 ns is the first verdict. cal falls at
# 150 ns, and at 200 ns slow must still hold that verdict.
proc trimcalSenseDeck {} {
    global env trimcalBench
    set combined [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set cells [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [split [readText $trimcalBench] \n]
    set deck [list [lindex $lines 0] ".lib $combined tt" ".include $cells" ".param vdd=1.8 vddio=3.3"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include benches/trimcal/} $line] || [string tolower [string trim $line]] eq ".end"} {
            continue
        }
        if {[regexp {^vcal } $line]} {
            if {![regsub {pwl\(0 0 2n 0 2\.1n \{vdd\}\)} $line {pwl(0 0 2n 0 2.1n {vdd} 150n {vdd} 150.1n 0)} line]} {
                error "no cal source of the expected form in $trimcalBench"
            }
        }
        lappend deck $line
    }
    lappend deck .control "set num_threads=1" "foreach code 0 63" "  alterparam trim_code=\$code" "  reset" \
        "  tran 200p 200n" "  meas tran slow_first find v(slow) at=130n" {  echo "slow_v = $&slow_first"} \
        "  let slow_end = v(slow)\[length(time) - 1\]" {  echo "slow_held = $&slow_end"} \
        "end" .endc .end
    join $deck \n
}

# SEARCH AT THE CI CORNERS
foreach corner $trimcalCorners {
    test trimcal-search-$corner "the search finds a code inside the range at $corner and the time constant is within 5 % of 60.11 ns" -body {
        set log [dict get [trimcalLogs] $corner]
        set code [trimcalFigure $corner trim_code]
        set error [trimcalFigure $corner err_pct]
        puts [format "trimcal %s: code %s, tau %.3f ns, error %.2f %%, frozen %.3f ns, %.2f %%" $corner $code \
            [trimcalFigure $corner tau_ns] $error [trimcalFigure $corner tau_frozen_ns] [trimcalFigure $corner err_frozen_pct]]
        list [regexp -line {^error:} $log] [trimcalFigure $corner trim_at_end] \
            [expr {$code > 0 && $code < 63}] [expr {abs($error) <= 5}]
    } -result {0 0 1 1}
}

test trimcal-frozen {the tt search still finds the code that the bench freezes} -body {
    set found [trimcalFigure tt trim_code]
    set frozen [trimcalFrozen]
    puts "trimcal: code $found found at tt, $frozen frozen"
    expr {$found == $frozen}
} -result 1

# The replica draws only leakage before cal rises, so a precharge or a
# divider left on (tens of uA) cannot pass.
test trimcal-idle {vdd and vddio currents with cal low are under 2 uA at every corner} -body {
    lmap corner $trimcalCorners {
        expr {[trimcalFigure $corner idle_vdd_na] + [trimcalFigure $corner idle_vddio_na] < 2000}
    }
} -result {1 1 1}

test trimcal-hand-known {the hand time constant at code 18} -body {
    format %.2f [expr {[trimcalHandTau 18] * 1e9}]
} -result 55.39

test trimcal-hand-garbled {a code outside the range is refused} -body {
    trimcalHandTau 64
} -returnCodes error -result {not a code: 64}

test trimcal-hand {the hand time constant at the code found at tt is within 10 % of the simulated one, and twice or half of it is not} -body {
    set code [trimcalFigure tt trim_code]
    set tau [expr {[trimcalFigure tt tau_ns] * 1e-9}]
    set hand [trimcalHandTau $code]
    puts [format "trimcal: code %d, tau %.3f ns simulated, %.3f ns by hand (unit %.1f ohm)" \
        $code [expr {$tau * 1e9}] [expr {$hand * 1e9}] [trimcalUnitOhm]]
    lmap factor {1 2 0.5} {expr {abs($factor * $hand / $tau - 1) <= 0.1}}
} -result {1 0 0}

test trimcal-sense {slow is low at code 0 and high at code 63 at tt, and holds its verdict after cal falls} -body {
    lassign [runStandin trimcal sense [trimcalSenseDeck]] code figures log
    set levels [figureValue $figures slow_v]
    set held [figureValue $figures slow_held]
    list $code [regexp -line {^(error|Error)} $log] [llength $levels] [llength $held] \
        [expr {[lindex $levels 0] < 0.2}] [expr {[lindex $levels 1] > 1.6}] \
        [expr {[lindex $held 0] < 0.2}] [expr {[lindex $held 1] > 1.6}]
} -result {0 0 2 2 1 1 1 1}
