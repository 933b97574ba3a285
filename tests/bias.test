source [file join $root tests helpers.tcl]

# HELPERS
set biasNetlist [file join $root build bench bias_tb.spice]
set biasStandins [file join $root tests cases bias_standins.spice]
set biasCells {(bias|bias_r1|bias_r2|bias_sink|trim_shift|trimcal|rc_string|pnp_bias_large|mim_array_small)\M}
set biasDefaults {
    vdd 1.8 vddio 3.3
    i_det 5u trim_gain 0.01 knee_low 2.0 knee_high 2.5 i_off 0 en_on 0.9
    settle_dev 0 settle_tau 1u sweep_dev 0 sweep_level 1
    pg_io 2.61 ok_vdd 1.5 ok_gain 1 io_edge 2m vdd_edge 20m io_delay 0.3u core_delay 0.7u pg_level 1 pg_off 0
    blip_from 0 blip_to 0 blip_level 0
    glitch_low 0 glitch_high 0 short1_low 0 short1_high 0 short2_low 0 short2_high 0
    slow_above 27 r_io 330k r_core 180k stop_at 1
}

# Most cases hold clk at 0 V and run the search's trials at a 1 ns step.
# The stand-in replica ignores clk, and the clock's edges and the 200 ps
# step would otherwise set the time step of every run. The known answers
# run the bench as it is netlisted.
set biasQuickEdits {
    {^vclk clk 0 .*} {vclk clk 0 0}
    {^set trim_tran = "tran 200p 130n"$} {set trim_tran = "tran 1n 130n"}
}

# Every include of a project file is written into the deck, as signoff
# writes it, because in hsa mode a blank followed by $ starts a comment in
# an included file. The PDK's files stay included.
proc biasInline {lines} {
    global root env
    set inlined {}
    foreach line $lines {
        if {![regexp {^\.include (\S+)$} $line -> path]
                || [string match [file join $env(PDK_ROOT) *] $path]} {
            lappend inlined $line
            continue
        }
        lappend inlined {*}[split [string trimright [readText [file join $root $path]] \n] \n]
    }
    return $inlined
}

# The bench with its cells dropped and the stand-ins in their place. The
# options keep the bench as netlisted (-quick 0) and edit lines of the
# inlined deck (regsub pairs).
proc biasDeck {{changes {}} args} {
    global biasNetlist biasStandins biasCells biasDefaults biasQuickEdits
    set options [dict merge {-quick 1 -edits {}} $args]
    set edits [dict get $options -edits]
    if {[dict get $options -quick]} {
        set edits [concat $biasQuickEdits $edits]
    }
    set deck [standinBench $biasNetlist $biasStandins $biasCells [dict merge $biasDefaults $changes]]
    set lines {}
    foreach line [biasInline [split $deck \n]] {
        foreach {pattern replacement} $edits {
            regsub -- $pattern $line $replacement line
        }
        lappend lines $line
    }
    join $lines \n
}

proc biasRun {name {changes {}} args} {
    runStandin bias $name [biasDeck $changes {*}$args]
}

# A run that stops with its error line, before it prints the figure named
proc biasStopped {result pattern figure} {
    lassign $result code figures log
    list [expr {$code != 0}] [regexp -line "^error: .*$pattern" $log] [figureValue $figures $figure]
}

proc biasFigure {figures name} {
    set values [figureValue $figures $name]
    if {[llength $values] != 1 || ![string is double -strict $values]} {
        error "$name is not one number: $values"
    }
    return $values
}

# HAND VALUES
# The stand-ins' laws, worked out here from the same parameters
proc biasParams {changes} {
    global biasDefaults
    set params [dict create]
    dict for {name value} [dict merge $biasDefaults $changes] {
        dict set params $name [string map {meg e6 k e3 m e-3 u e-6 n e-9} $value]
    }
    return $params
}

proc biasEdge {x width} {
    expr {0.5 * (1 + tanh($x / $width))}
}

proc biasKnee {params level} {
    dict with params {
        expr {min(max(($level - $knee_low) / ($knee_high - $knee_low), 0.0), 1.0)}
    }
}

# Settling factor of the current at a time of the transient
proc biasSettle {params time} {
    dict with params {
        expr {1 - $settle_dev * exp(-$time / $settle_tau)}
    }
}

# Detector current in uA at the operating point
proc biasCurrent {params} {
    dict with params {
        set code $slow_above
        expr {$i_det * (1 + $trim_gain * ($code - 32)) * [biasKnee $params $vddio] * 1e6}
    }
}

# The vddio sweep, 1.5 V to the corner's vddio in 20 mV steps, read as the
# deck reads it. The first point sees time 0 and so no sweep terms.
proc biasSweep {params} {
    dict with params {
        set core [expr {[biasEdge [expr {$vdd - $ok_vdd}] $vdd_edge] * [biasEdge [expr {$vdd - $en_on}] 0.01]}]
        set greatest 0.0
        for {set k 0} {1.5 + 0.02 * $k <= $vddio + 1e-9} {incr k} {
            set v [expr {1.5 + 0.02 * $k}]
            set high [expr {[biasEdge [expr {$v - $pg_io}] $io_edge] * $core}]
            if {$k > 0} {
                set glitch [expr {[biasEdge [expr {$v - $glitch_low}] 1e-3] * [biasEdge [expr {$glitch_high - $v}] 1e-3]}]
                set high [expr {$sweep_level * max($high, $glitch)}]
                foreach {low top} [list $short1_low $short1_high $short2_low $short2_high] {
                    set high [expr {$high * (1 - [biasEdge [expr {$v - $low}] 1e-3] * [biasEdge [expr {$top - $v}] 1e-3])}]
                }
            }
            if {$high < 0.9} {
                set greatest $v
            }
        }
    }
    expr {$greatest + 0.02}
}

# Supply ramps of each order, in seconds
proc biasRamps {order} {
    if {$order eq "io_first"} {
        return {0.1e-6 2e-6}
    }
    return {2e-6 0.1e-6}
}

proc biasRamp {level start time} {
    expr {$level * min(max(($time - $start) / 1e-6, 0.0), 1.0)}
}

# pgood's rise: the later of vddio past pg_io and of vdd past ok_vdd and
# en_on, each with its own delay
proc biasPgoodTime {params order} {
    lassign [biasRamps $order] tIo tDd
    dict with params {
        expr {max($tIo + $pg_io / $vddio * 1e-6 + $io_delay, $tDd + max($ok_vdd, $en_on) / $vdd * 1e-6 + $core_delay)}
    }
}

# startup_err_pct and final_err_pct of one order with pgood at a time. The
# code and en are settled by then, so only the knee and the settling remain.
proc biasStartup {params order time} {
    lassign [biasRamps $order] tIo
    set atPgood [expr {[biasKnee $params [biasRamp [dict get $params vddio] $tIo $time]] * [biasSettle $params $time]}]
    set final [expr {[biasKnee $params [dict get $params vddio]] * [biasSettle $params 6e-6]}]
    list [expr {100 * ($atPgood / $final - 1)}] [expr {100 * ([biasSettle $params 6e-6] - 1)}]
}

# STAND-INS
test bias-ports {the stand-ins keep the cells' port lists and replace every cell of the bench} -body {
    set standins [readText $biasStandins]
    set result {}
    foreach cell {trim_shift bias trimcal} {
        set netlist [readText [file join $root build netlist $cell.spice]]
        set pattern "^\\.subckt $cell \[^\n\]*"
        lappend result [expr {[regexp -line $pattern $netlist real] && [regexp -line $pattern $standins standin]
            && $real eq $standin}]
    }
    set cells [regexp -all -inline -line {^\.subckt \S+} [biasDeck]]
    lappend result [lsort $cells]
} -result {1 1 1 {{.subckt bias} {.subckt trim_shift} {.subckt trimcal}}}

# KNOWN ANSWERS
# The search stops at slow_above (27), so the current is 5 uA x 0.95. The
# current settles as 1 - 0.5 exp(-t / 0.8 us), and the sweep reads it 3 %
# low at the top.
set biasKnown {
    slow_above 27 r_core 150k i_off 0.2u settle_dev 0.5 settle_tau 0.8u sweep_dev -0.03
}

test bias-known {every figure of the bench as netlisted against the stand-ins' laws} -body {
    lassign [biasRun known $biasKnown -quick 0] code figures log
    set params [biasParams $biasKnown]
    set idet [biasCurrent $params]
    set result [list $code [regexp -line {^error:} $log] [biasFigure $figures trim_code]]
    foreach {name value tolerance} [list \
            idet_ua $idet 1e-4 \
            i_en_ua [expr {$idet + 3.3 / 330e3 * 1e6 + 1.8 / 150e3 * 1e6}] 1e-4 \
            i_dis_ua [expr {0.2 + 3.3 / 330e3 * 1e6 + 1.8 / 150e3 * 1e6}] 1e-4 \
            i_dis_vddio_ua [expr {0.2 + 3.3 / 330e3 * 1e6}] 1e-4 \
            i_dis_vdd_ua [expr {1.8 / 150e3 * 1e6}] 1e-4 \
            idet_off_ua 0.2 1e-4 \
            pg_vddio_v [biasSweep $params] 1e-4 \
            sweep_err_pct -3 1e-4 \
            pg_vdd_v 1.5 0.005] {
        lappend result [list $name [near [biasFigure $figures $name] $value $tolerance]]
    }
    foreach order {io_first core_first} {
        set time [biasPgoodTime $params $order]
        set startup [lindex [biasStartup $params $order $time] 0]
        puts [format "bias %s: pgood %.4f us by hand, %s us simulated, startup error %.4f %% by hand, %s %% simulated" \
            $order [expr {$time * 1e6}] [biasFigure $figures pgood_${order}_us] $startup \
            [biasFigure $figures startup_err_${order}_pct]]
        lappend result [near [biasFigure $figures pgood_${order}_us] [expr {$time * 1e6}] 0.005] \
            [near [biasFigure $figures startup_err_${order}_pct] $startup 0.01]
    }
    lappend result [allNear [figureValue $figures final_err_pct] [lrepeat 2 [lindex [biasStartup $params io_first 0] 1]] 1e-4]
} -result {0 0 27 {idet_ua 1} {i_en_ua 1} {i_dis_ua 1} {i_dis_vddio_ua 1} {i_dis_vdd_ua 1} {idet_off_ua 1} {pg_vddio_v 1} {sweep_err_pct 1} {pg_vdd_v 1} 1 1 1 1 1}

test bias-thresholds {pg_vddio_v and pg_vdd_v follow the stand-in's thresholds} -body {
    set changes {pg_io 2.87 ok_vdd 1.23}
    lassign [biasRun thresholds $changes] code figures log
    list $code [near [biasFigure $figures pg_vddio_v] [biasSweep [biasParams $changes]] 1e-4] \
        [near [biasFigure $figures pg_vddio_v] 2.87 0.02] [near [biasFigure $figures pg_vdd_v] 1.23 0.005]
} -result {0 1 1 1}

# THE GREATEST SHORT POINT
# pgood drops out of vddio over two bands above its threshold (2.31 V).
# The deck must report the point above the higher band, whichever band the
# stand-in lists first.
test bias-short-upper-first {two short bands, the higher one listed first} -body {
    set changes {pg_io 2.31 short1_low 2.85 short1_high 2.95 short2_low 2.71 short2_high 2.75}
    lassign [biasRun short_upper_first $changes] code figures log
    list $code [biasSweep [biasParams $changes]] [near [biasFigure $figures pg_vddio_v] 2.96 1e-4]
} -result {0 2.96 1}

test bias-short-lower-first {two short bands, the lower one listed first} -body {
    set changes {pg_io 2.31 short1_low 2.41 short1_high 2.51 short2_low 3.01 short2_high 3.09}
    lassign [biasRun short_lower_first $changes] code figures log
    list $code [biasSweep [biasParams $changes]] [near [biasFigure $figures pg_vddio_v] 3.10 1e-4]
} -result {0 3.1 1}

# pgood reads high from 2.01 V to 2.29 V, under its threshold of 2.61 V.
test bias-glitch {a high band under the threshold does not move it} -body {
    lassign [biasRun glitch {glitch_low 2.01 glitch_high 2.29}] code figures log
    list $code [near [biasFigure $figures pg_vddio_v] 2.62 1e-4]
} -result {0 1}

# pgood high from 1 V up leaves no short point in the sweep, which must not
# read as a threshold inside it.
test bias-no-threshold {pgood high over the whole sweep reads under its start} -body {
    lassign [biasRun no_threshold {pg_io 1.0}] code figures log
    list $code [expr {[biasFigure $figures pg_vddio_v] < 1.5}]
} -result {0 1}

# LIMITS OF THE DECK'S RULES
test bias-current-above {1.01 mA of detector current stops the run} -body {
    biasStopped [biasRun current_above {i_det 1.01m trim_gain 0}] {no detector current} idet_ua
} -result {1 1 missing}

test bias-current-below {0.99 mA of detector current passes} -body {
    lassign [biasRun current_below {i_det 0.99m trim_gain 0}] code figures log
    list $code [near [biasFigure $figures idet_ua] 990 1e-3]
} -result {0 1}

test bias-current-floor {0.09 uA of detector current stops the run} -body {
    biasStopped [biasRun current_floor {i_det 0.09u trim_gain 0}] {no detector current} idet_ua
} -result {1 1 missing}

test bias-current-small {0.11 uA of detector current passes} -body {
    lassign [biasRun current_small {i_det 0.11u trim_gain 0}] code figures log
    list $code [near [biasFigure $figures idet_ua] 0.11 1e-5]
} -result {0 1}

test bias-op-low {pgood at 0.89 of vddio at the operating point stops the run} -body {
    biasStopped [biasRun op_low {pg_level 0.89}] {pgood low with en high} idet_ua
} -result {1 1 missing}

test bias-op-high {pgood at 0.91 of vddio at the operating point passes} -body {
    lassign [biasRun op_high {pg_level 0.91}] code figures log
    list $code [regexp -line {^error:} $log] [near [biasFigure $figures idet_ua] 4.75 1e-4]
} -result {0 0 1}

test bias-sweep-top-low {pgood at 0.89 of vddio over the sweep stops the run} -body {
    biasStopped [biasRun sweep_top_low {sweep_level 0.89}] {not high at the top of the vddio sweep} pg_vddio_v
} -result {1 1 missing}

test bias-sweep-top-high {pgood at 0.91 of vddio over the sweep passes} -body {
    lassign [biasRun sweep_top_high {sweep_level 0.91}] code figures log
    list $code [regexp -line {^error:} $log] [near [biasFigure $figures pg_vddio_v] 2.62 1e-4]
} -result {0 0 1}

# A short band around 3.28 V leaves pgood high at the top point alone, and
# one around 3.26 V leaves it high at the top two.
test bias-sweep-top-point {pgood high at the top point of the sweep alone stops the run} -body {
    biasStopped [biasRun sweep_top_point {short1_low 3.27 short1_high 3.29}] {not high at the top of the vddio sweep} \
        pg_vddio_v
} -result {1 1 missing}

test bias-sweep-top-two {pgood high at the top two points of the sweep passes} -body {
    set changes {short1_low 3.25 short1_high 3.27}
    lassign [biasRun sweep_top_two $changes] code figures log
    list $code [biasSweep [biasParams $changes]] [near [biasFigure $figures pg_vddio_v] 3.28 1e-4]
} -result {0 3.28 1}

# In the vddio-first run vddio is up from 1.1 us and pgood rises at
# 3.53 us. The blip from 1.5 us to 1.6 us reads 0.51 or 0.49 of vddio,
# just over or under the deck's level of half of vddio.
test bias-rise-twice {a blip through half of vddio before the rise stops the run} -body {
    biasStopped [biasRun rise_twice {blip_from 1.5u blip_to 1.6u blip_level 0.51}] {did not rise exactly once} \
        startup_err_io_first_pct
} -result {1 1 missing}

test bias-rise-once {a blip just under half of vddio passes} -body {
    set changes {blip_from 1.5u blip_to 1.6u blip_level 0.49}
    lassign [biasRun rise_once $changes] code figures log
    list $code [regexp -line {^error:} $log] \
        [near [biasFigure $figures pgood_io_first_us] [expr {[biasPgoodTime [biasParams $changes] io_first] * 1e6}] 0.005]
} -result {0 0 1}

# vdd passes ok_vdd at 2.83 us in the vddio-first run, so a core delay of
# 3.1 us puts the rise at 5.93 us and one of 3.5 us past the 6 us run.
test bias-rise-late {pgood rising 70 ns before the end of the run passes} -body {
    lassign [biasRun rise_late {core_delay 3.1u}] code figures log
    list $code [near [biasFigure $figures pgood_io_first_us] 5.9333 0.005]
} -result {0 1}

test bias-rise-never {pgood that never rises in the run stops it} -body {
    biasStopped [biasRun rise_never {core_delay 3.5u}] {did not rise exactly once} startup_err_io_first_pct
} -result {1 1 missing}

test bias-off-high {pgood at 0.11 of vddio with en low stops the run} -body {
    biasStopped [biasRun off_high {pg_off 0.11}] {not low with en low} i_dis_ua
} -result {1 1 missing}

test bias-off-low {pgood at 0.09 of vddio with en low passes} -body {
    lassign [biasRun off_low {pg_off 0.09}] code figures log
    list $code [regexp -line {^error:} $log] [near [biasFigure $figures i_dis_ua] 20 1e-4]
} -result {0 0 1}

# MISSING AND GARBLED INPUTS
test bias-no-pgood {pgood that stays low at the operating point stops the run} -body {
    biasStopped [biasRun no_pgood {pg_io 3.4}] {pgood low with en high} idet_ua
} -result {1 1 missing}

test bias-no-current {ibias_det left open stops the run} -body {
    biasStopped [biasRun no_current {i_det 0}] {no detector current} idet_ua
} -result {1 1 missing}

test bias-no-ammeter {a bench whose ammeter is renamed stops the run} -body {
    biasStopped [biasRun no_ammeter {} -edits {{^videt } {vammeter }}] {no detector current} idet_ua
} -result {1 1 missing}

# The current falls to about 6 ppm of its operating point by 6 us.
test bias-current-gone {a current gone in the start-up run stops it} -body {
    biasStopped [biasRun current_gone {settle_dev 1 settle_tau 1}] {with the current flowing} startup_err_io_first_pct
} -result {1 1 missing}

test bias-vdd-ok-never {vdd_ok that never rises stops the run} -body {
    biasStopped [biasRun vdd_ok_never {ok_gain 0}] {vdd detector did not turn on} pg_vdd_v
} -result {1 1 missing}

# vdd_ok follows vddio alone, so it rises while vdd is still at 0 V.
test bias-vdd-ok-early {vdd_ok that rises before vdd stops the run} -body {
    biasStopped [biasRun vdd_ok_early {ok_vdd -1}] {vdd detector did not turn on} pg_vdd_v
} -result {1 1 missing}

test bias-stops-early {a start-up run that stops at 4 us stops the deck} -body {
    biasStopped [biasRun stops_early {stop_at 4u}] {stopped early} startup_err_io_first_pct
} -result {1 1 missing}

# HAND CHECKS
# In the vdd-first run pgood rises 0.1 us after vddio passes 2.61 V, while
# vddio is still at 2.94 V on its ramp, and the current is still settling
# as 1 - 0.5 exp(-t / 0.8 us). With the knee from 2 V to 4 V that gives
# about -28.8 %, which a factor of 2, a swapped sign or the other order's
# value cannot match.
test bias-hand-startup {startup_err_pct by hand from the current law at the printed pgood time} -body {
    set changes {knee_low 2.0 knee_high 4.0 io_delay 0.1u settle_dev 0.5 settle_tau 0.8u}
    lassign [biasRun hand_startup $changes] code figures log
    set params [biasParams $changes]
    set hand {}
    foreach order {io_first core_first} {
        set time [expr {[biasFigure $figures pgood_${order}_us] * 1e-6}]
        dict set hand $order [lindex [biasStartup $params $order $time] 0]
    }
    set simulated [biasFigure $figures startup_err_core_first_pct]
    set expected [dict get $hand core_first]
    puts [format "bias: vdd-first startup error %.4f %% by hand at %s us, %s %% simulated, vddio-first %.4f %% by hand" \
        $expected [biasFigure $figures pgood_core_first_us] $simulated [dict get $hand io_first]]
    list $code [near [biasFigure $figures pgood_core_first_us] [expr {[biasPgoodTime $params core_first] * 1e6}] 0.005] \
        [near [biasFigure $figures startup_err_io_first_pct] [dict get $hand io_first] 1e-3] \
        [lmap candidate [list $expected [expr {2 * $expected}] [expr {$expected / 2}] [expr {-$expected}] \
            [dict get $hand io_first]] {near $simulated $candidate 1e-3}]
} -result {0 1 1 {1 0 0 0 0}}

# vdd passes 1.5 V at 2.833 us in the vddio-first run and vddio passes
# 2.61 V at 2.791 us in the vdd-first run. With 0.7 us behind vdd and
# 0.3 us behind vddio the rises come at 3.533 us and 3.091 us. Swapped
# orders, or delays applied to the wrong supply (3.133 us and 3.491 us),
# read otherwise.
test bias-hand-orders {the pgood time of each order against the stand-in's delays} -body {
    lassign [biasRun hand_orders] code figures log
    set params [biasParams {}]
    set swapped [dict merge $params {io_delay 0.7e-6 core_delay 0.3e-6}]
    set simulated [list [biasFigure $figures pgood_io_first_us] [biasFigure $figures pgood_core_first_us]]
    set right [list [biasPgoodTime $params io_first] [biasPgoodTime $params core_first]]
    set wrong [list [biasPgoodTime $swapped io_first] [biasPgoodTime $swapped core_first]]
    puts "bias: pgood at $simulated us simulated, [lmap time $right {format %.4f [expr {$time * 1e6}]}] us by hand"
    list $code [lmap candidate [list $right [lreverse $right] $wrong] {
        allNear $simulated [lmap time $candidate {expr {$time * 1e6}}] 0.005
    }]
} -result {0 {1 0 0}}

# DELTA-VBE TERM BY HAND
# The bias block alone at tt on ideal supplies, at the tt code, with the
# detector diode as its load. A second copy of bias_r1, outside the block,
# is held at the voltages that the block's R1 sees, so its current is
# R1's own current. The delta-VBE term is (kT/q) ln 24 over R1, where R1
# is 32 + code units of the PDK's nominal res_high_po 1.41 x 3.5 unit
# (head 345.83 ohm/sq over 1.409 + 0.1558 um, body 325 ohm/sq over 3.747
# by 1.409 um, less 0.15% for tc1 at 27 C), switches left out. The
# current through R1 also holds the part of V(nb) - V(na) that the wider
# mnb gives, which is printed beside it and not part of the comparison.
proc biasHandDeck {} {
    global root guardTrimCode
    set lines [list "* bias delta-VBE term" {*}[guardModelLines] \
        ".include [file join $root build netlist guard.spice]" \
        "vvddio vddio 0 3.3" "vvdd vdd 0 1.8" \
        "xb vdd tio5 tio4 tio3 tio2 tio1 tio0 ibias_det pgood pgood_lv vdd_ok vddio vdd 0 bias" \
        "xload ibias_det ibias_det vddio vddio sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1" \
        "xcopy ra rb tio0 tio1 tio2 tio3 tio4 tio5 vddio 0 bias_r1" "vra ra 0 0" "vrb rb 0 0"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "vtio$bit tio$bit 0 [expr {($guardTrimCode >> $bit) & 1 ? 3.3 : 0}]"
    }
    lappend lines .control "set num_threads=1" op \
        {let na = v(xb.na)} {let nb = v(xb.nb)} {let qe = v(xb.qe)} \
        {set na = "$&na"} {set nb = "$&nb"} {set qe = "$&qe"} \
        {alter vra dc = $nb} {alter vrb dc = $qe} op \
        {let i_r1 = -i(vra)} {let r1_kohm = ($nb - $qe) / i_r1 / 1e3} \
        {let dvbe_mv = ($na - $qe) * 1e3} {let k_mv = ($nb - $na) * 1e3} \
        {let i_dvbe_ua = dvbe_mv / r1_kohm} {let i_r1_ua = i_r1 * 1e6} \
        {echo "dvbe_mv = $&dvbe_mv"} {echo "k_mv = $&k_mv"} {echo "r1_kohm = $&r1_kohm"} \
        {echo "i_dvbe_ua = $&i_dvbe_ua"} {echo "i_r1_ua = $&i_r1_ua"} .endc .end
    join $lines \n
}

proc biasHandTerm {code} {
    set unit [expr {(345.83 / (1.409 + 0.1558) + 325.0 * 3.747 / 1.409) * (1 - 0.0015)}]
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set r1 [expr {(32 + $code) * $unit}]
    list [expr {$vt * log(24) * 1e3}] [expr {$r1 / 1e3}] [expr {$vt * log(24) / $r1 * 1e6}]
}

test bias-hand-dvbe {the delta-VBE term by hand within 10% of the simulated one at tt} -body {
    global guardTrimCode
    lassign [runStandin bias hand_dvbe [biasHandDeck]] code figures log
    lassign [biasHandTerm $guardTrimCode] hand_dvbe hand_r1 hand_i
    set simulated [biasFigure $figures i_dvbe_ua]
    puts [format "bias: delta-VBE %.3f mV by hand, %.3f mV simulated; R1 %.2f kohm by hand, %.2f kohm simulated" \
        $hand_dvbe [biasFigure $figures dvbe_mv] $hand_r1 [biasFigure $figures r1_kohm]]
    puts [format "bias: delta-VBE term %.4f uA by hand, %.4f uA simulated; R1 carries %.4f uA with %.2f mV from the wider mnb" \
        $hand_i $simulated [biasFigure $figures i_r1_ua] [biasFigure $figures k_mv]]
    list $code [expr {abs($hand_i / $simulated - 1) <= 0.10}] [expr {abs(2 * $hand_i / $simulated - 1) <= 0.10}]
} -result {0 1 0}

# FROZEN CODE
# The whole-guard decks, the test decks of the whole guard and both
# testbenches' frozen figures all take the code that the search finds at
# tt, which tests/trimcal.test holds against the trimcal testbench.
proc biasFrozenCodes {} {
    global root guardTrimCode
    set codes [list helpers $guardTrimCode]
    foreach {name path pattern} {
        trimcal benches/trimcal/trimcal_tb.sch {\.param trim_frozen=(\d+)}
        bias benches/bias/bias_tb.sch {\.param trim_frozen=(\d+)}
        eop benches/system/eop_guard.control {\.param trim_code=(\d+)}
        jk benches/system/jk_guard.control {\.param trim_code=(\d+)}
    } {
        if {![regexp $pattern [readText [file join $root $path]] - code]} {
            error "no frozen code in $path"
        }
        lappend codes $name $code
    }
    if {![regexp {lab=(\S+)\}} [lindex [regexp -all -inline -line {^C \{lab_pin.sym\} -90 -10 0 0 \{name=l5 lab=\S+\}$} \
            [readText [file join $root benches upper upper_tb.sch]]] 0] - bits]} {
        error "no trim bits on the guard in the upper testbench"
    }
    set code 0
    foreach bit [split $bits ,] {
        set code [expr {2 * $code + ($bit eq "vdd" ? 1 : 0)}]
    }
    lappend codes upper $code
    return $codes
}

test bias-frozen-code {every place that freezes the trim code holds the same code} -body {
    set codes [biasFrozenCodes]
    puts "bias: frozen codes $codes"
    llength [lsort -unique [dict values $codes]]
} -result 1

# THE BLOCK AT THE CI CORNERS
# The bias testbench at the three CI corners through `signoff sim`, which
# runs the trim search and then the deck, with the drawn cells from their
# extractions. pgood must let go with the detector current within 5% of
# its final value in both supply orders, and a slow vddio ramp must leave
# the reference within 1% of its operating point. No locked row holds
# these figures.
set biasCorners {tt ss_cold_low ff_hot_high}
set biasPvtCorners {sf_cold_low sf_cold_split_down}

# One `signoff sim` of the PVT configuration runs the CI corners and the sf
# corners below together, so that the runs share the cores.
proc biasSimLogs {} {
    global root biasCorners biasPvtCorners biasSimLogs
    if {[info exists biasSimLogs]} {
        return $biasSimLogs
    }
    set folder [file join $root build test bias_sim]
    file delete -force $folder
    file mkdir $folder
    set corners [concat $biasCorners $biasPvtCorners]
    exitCode signoff sim [file join $root signoff guard_pvt.toml] bias --corner [join $corners ,] \
        --out [file join $folder sim] > [file join $folder sim.out] 2>@1
    set biasSimLogs [dict create]
    foreach corner $corners {
        set log [file join $folder sim spec bias $corner command.log]
        dict set biasSimLogs $corner [expr {[file exists $log] ? [readText $log] : {}}]
    }
    return $biasSimLogs
}

proc biasSimValues {corner name} {
    set log [dict get [biasSimLogs] $corner]
    set values [figureValue [logFigures $log] $name]
    if {$values eq "missing"} {
        error "$corner printed no $name: [lsearch -all -inline -regexp [split $log \n] {^error}]"
    }
    return $values
}

foreach corner $biasCorners {
    test bias-corner-$corner "the start-up and the slow ramp at $corner" -body {
        set startup [biasSimValues $corner startup_err_pct]
        set sweep [biasSimValues $corner sweep_err_pct]
        puts "bias: $corner code [biasSimValues $corner trim_code], idet [biasSimValues $corner idet_ua] uA, startup error $startup %, sweep error $sweep %"
        list [llength $startup] [expr {max(abs([lindex $startup 0]), abs([lindex $startup 1])) <= 5}] \
            [expr {abs($sweep) <= 1}]
    } -result {2 1 1}
}

# THE BLOCK AT SF, COLD AND LOW VDDIO
# Slow NMOS, fast PMOS, -40 C, vddio 2.97 V and high passives, where the
# trimmed current is high. The deck stops when pgood is low at the code
# that the search finds, and pgood must stay high in the vddio sweep from
# 100 mV under the specification's lowest vddio upwards. The start-up is
# held to 5% in both supply orders, as at the CI corners.

foreach corner $biasPvtCorners {
    test bias-pvt-$corner "pgood is high at the searched code and from 2.87 V of vddio upwards at $corner" -body {
        set level [biasSimValues $corner pg_vddio_v]
        puts "bias: $corner code [biasSimValues $corner trim_code], idet [biasSimValues $corner idet_ua] uA, pgood from $level V"
        expr {$level <= 2.87}
    } -result 1

    test bias-pvt-startup-$corner "the start-up in both supply orders at $corner" -body {
        set startup [biasSimValues $corner startup_err_pct]
        puts "bias: $corner startup error $startup %"
        list [llength $startup] [expr {max(abs([lindex $startup 0]), abs([lindex $startup 1])) <= 5}]
    } -result {2 1}
}
