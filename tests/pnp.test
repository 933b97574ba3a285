source [file join $root tests helpers.tcl]

# HELPERS
set pnpNetlist [file join $root build bench pnp_tb.spice]
set pnpStandins [file join $root tests cases pnp_standins.spice]
set pnpDefaults {
    vdd 1.8 vddio 3.3
    small_is 1e-20 small_n 1 small_rs 0 small_unit 1 small_group 8
    large_is 1e-20 large_n 1 large_rs 0 large_unit 1 large_group 24
}
set pnpCases {small_1u small_10u large_1u large_10u}

proc pnpRun {name {changes {}} {dropPattern {}} {extra {}} {standins {}}} {
    global pnpNetlist pnpStandins pnpDefaults
    if {$standins eq {}} {
        set standins $pnpStandins
    }
    set deck [standinBench $pnpNetlist $standins {pnp_bias_} \
        [dict merge $pnpDefaults $changes] $dropPattern]
    if {$extra ne {}} {
        set deck [string map [list "\n.end\n" "\n$extra\n.end\n"] $deck]
    }
    runStandin pnp $name $deck
}

proc pnpVt {tempC} {
    expr {1.380649e-23 * ($tempC + 273.15) / 1.602176634e-19}
}

# Error of a stand-in group pair against kT/q ln N. The series resistance
# adds I rs (1 - 1/N) to dVBE, so it grows tenfold from 1 uA to 10 uA. The
# saturation current of 1e-20 A keeps every emitter inside the VBE window
# from -99 C to 199 C, and is small enough that the -1 of the diode law
# can be left out.
proc pnpExpected {n rs ratio current} {
    set vt [pnpVt 27]
    set dvbe [expr {$n * $vt * log($ratio) + $current * $rs * (1 - 1.0 / $ratio)}]
    expr {100 * ($dvbe / ($vt * log($ratio)) - 1)}
}

proc pnpFigures {figures names} {
    set values {}
    foreach name $names {
        lappend values [figureValue $figures $name]
    }
    return $values
}

# Saturation current that puts a diode of the given area at volts for the
# given current at 27 C
proc pnpSaturation {volts current area} {
    expr {$current / ($area * (exp($volts / [pnpVt 27]) - 1))}
}

# KNOWN ANSWERS
test pnp-known {ideal diodes with the drawn area ratios read no error} -body {
    lassign [pnpRun known] code figures log
    set vt [pnpVt 27]
    list $code [regexp -line {^error:} $log] \
        [allNear [dict get $figures dvbe_err_pct] {0 0 0 0} 1e-3] \
        [near [dict get $figures dvbe_small_1u_mv] [expr {1e3 * $vt * log(8)}] 1e-3] \
        [near [dict get $figures dvbe_large_10u_mv] [expr {1e3 * $vt * log(24)}] 1e-3] \
        [near [dict get $figures vbe_small_1u_mv] [expr {1e3 * $vt * log(1e-6 / 1e-20)}] 0.01] \
        [near [dict get $figures temp_c] 27 1e-6]
} -result {0 0 1 1 1 1 1}

# Small: n = 1.02 and 1 kohm, so 2 % plus 1.6 % at 1 uA and 16 % at
# 10 uA. Large: n = 1.03 alone, 3 % at both currents.
test pnp-unequal {unequal errors, small above large} -body {
    set changes {small_n 1.02 small_rs 1k large_n 1.03}
    lassign [pnpRun unequal $changes] code figures log
    set expected [list [pnpExpected 1.02 1e3 8 1e-6] [pnpExpected 1.02 1e3 8 1e-5] \
        [pnpExpected 1.03 0 24 1e-6] [pnpExpected 1.03 0 24 1e-5]]
    puts [format "dvbe_err_pct %s, expected %s" [dict get $figures dvbe_err_pct] $expected]
    list $code [allNear [dict get $figures dvbe_err_pct] $expected 1e-3] \
        [allNear [pnpFigures $figures {dvbe_err_small_1u_pct dvbe_err_small_10u_pct \
            dvbe_err_large_1u_pct dvbe_err_large_10u_pct}] $expected 1e-3]
} -result {0 1 1}

test pnp-unequal-reversed {unequal errors, large above small} -body {
    set changes {small_n 1.03 large_n 1.01 large_rs 2k}
    lassign [pnpRun unequal_reversed $changes] code figures log
    set expected [list [pnpExpected 1.03 0 8 1e-6] [pnpExpected 1.03 0 8 1e-5] \
        [pnpExpected 1.01 2e3 24 1e-6] [pnpExpected 1.01 2e3 24 1e-5]]
    list $code [allNear [dict get $figures dvbe_err_pct] $expected 1e-3]
} -result {0 1}

# n = 1.049 and 0.951 read 4.9 % and -4.9 %, n = 1.051 and 0.949 read
# 5.1 % and -5.1 %, just inside and just past the row.
test pnp-edges-high {errors just inside and just past +5 %} -body {
    lassign [pnpRun edges_high {small_n 1.049 large_n 1.051}] code figures log
    list $code [allNear [dict get $figures dvbe_err_pct] {4.9 4.9 5.1 5.1} 1e-3]
} -result {0 1}

test pnp-edges-low {errors just past and just inside -5 %} -body {
    lassign [pnpRun edges_low {small_n 0.949 large_n 0.951}] code figures log
    list $code [allNear [dict get $figures dvbe_err_pct] {-5.1 -5.1 -4.9 -4.9} 1e-3]
} -result {0 1}

# TEMPERATURE
# A deck that took 27 C for granted would read +32.6 % at 125 C and
# -22.3 % at -40 C from these ideal diodes.
test pnp-cold {a run at -40 C is judged against kT/q at -40 C} -body {
    lassign [pnpRun cold {} {} ".temp -40"] code figures log
    list $code [near [dict get $figures temp_c] -40 1e-6] \
        [allNear [dict get $figures dvbe_err_pct] {0 0 0 0} 1e-3] \
        [near [dict get $figures dvbe_large_1u_mv] [expr {1e3 * [pnpVt -40] * log(24)}] 1e-3]
} -result {0 1 1 1}

test pnp-hot {a run at 125 C is judged against kT/q at 125 C} -body {
    lassign [pnpRun hot {} {} ".temp 125"] code figures log
    list $code [near [dict get $figures temp_c] 125 1e-6] \
        [allNear [dict get $figures dvbe_err_pct] {0 0 0 0} 1e-3] \
        [near [dict get $figures dvbe_small_10u_mv] [expr {1e3 * [pnpVt 125] * log(8)}] 1e-3]
} -result {0 1 1 1}

# The deck reads temperatures from -100 C to 200 C.
test pnp-temp-inside {temperatures just inside the window are read} -body {
    set result {}
    foreach tempC {-99 199} {
        lassign [pnpRun temp_inside_$tempC {} {} ".temp $tempC"] code figures log
        lappend result $code [near [dict get $figures temp_c] $tempC 1e-6] \
            [allNear [dict get $figures dvbe_err_pct] {0 0 0 0} 1e-3]
    }
    set result
} -result {0 1 1 0 1 1}

test pnp-temp-past-low {a temperature just below the window stops the run} -body {
    stoppedRun [pnpRun temp_past_low {} {} ".temp -101"] {temperature of -101 C lies outside}
} -result {1 0 1}

test pnp-temp-past-high {a temperature just above the window stops the run} -body {
    stoppedRun [pnpRun temp_past_high {} {} ".temp 201"] {temperature of 201 C lies outside}
} -result {1 0 1}

test pnp-no-temperature {a bench without its temperature source stops the run} -body {
    stoppedRun [pnpRun no_temperature {} {^etemp }] {temperature could not be read}
} -result {1 0 1}

# VBE WINDOW
# The small unit at 10 uA is the highest emitter and the large group at
# 1 uA the lowest. Each is placed 10 mV either side of the window's edge.
test pnp-vbe-high-inside {a unit emitter at 1.19 V is read} -body {
    set changes [list small_is [pnpSaturation 1.19 1e-5 1]]
    lassign [pnpRun vbe_high_inside $changes] code figures log
    list $code [near [dict get $figures vbe_small_10u_mv] 1190 0.01] \
        [allNear [dict get $figures dvbe_err_pct] {0 0 0 0} 1e-3]
} -result {0 1 1}

test pnp-vbe-high-past {a unit emitter at 1.21 V stops the run} -body {
    stoppedRun [pnpRun vbe_high_past [list small_is [pnpSaturation 1.21 1e-5 1]]] \
        {unit emitter of small_10u does not conduct}
} -result {1 0 1}

# At 0.21 V the -1 of the diode law takes 0.009 % off the large example's
# error at 1 uA.
test pnp-vbe-low-inside {a group emitter at 0.21 V is read} -body {
    set saturation [pnpSaturation 0.21 1e-6 24]
    lassign [pnpRun vbe_low_inside [list large_is $saturation]] code figures log
    set vbe [expr {[dict get $figures vbe_large_1u_mv] - [dict get $figures dvbe_large_1u_mv]}]
    set dvbe [expr {log((1e-6 / $saturation + 1) / (1e-6 / (24 * $saturation) + 1))}]
    list $code [near $vbe 210 0.01] \
        [near [lindex [dict get $figures dvbe_err_pct] 2] [expr {100 * ($dvbe / log(24) - 1)}] 1e-4]
} -result {0 1 1}

test pnp-vbe-low-past {a group emitter at 0.19 V stops the run} -body {
    stoppedRun [pnpRun vbe_low_past [list large_is [pnpSaturation 0.19 1e-6 24]]] \
        {group emitter of large_1u does not conduct}
} -result {1 0 1}

# FAILED RUNS
# The open group is the stand-in file with the small group's diode taken
# out, written next to the run.
test pnp-open-group {an open group stops the run} -body {
    set folder [file join $root build test pnp]
    file mkdir $folder
    set standins [file join $folder open_standins.spice]
    set text [readText $pnpStandins]
    set count [regsub -line {^dgroup eb b dsmall .*$} $text {} text]
    set channel [open $standins w]
    puts -nonewline $channel $text
    close $channel
    concat $count [stoppedRun [pnpRun open_group {} {} {} $standins] {group emitter of small_1u does not conduct}]
} -result {1 1 0 1}

test pnp-exchanged {unit and group exchanged stop the run} -body {
    stoppedRun [pnpRun exchanged {large_unit 24 large_group 1}] {not positive}
} -result {1 0 1}

test pnp-missing-group-source {a bench without a group's test current stops the run} -body {
    stoppedRun [pnpRun missing_group_source {} {^ieb_large_10u }] {group emitter of large_10u does not conduct}
} -result {1 0 1}

test pnp-missing-unit-source {a bench without a unit's test current stops the run} -body {
    stoppedRun [pnpRun missing_unit_source {} {^iea_small_1u }] {unit emitter of small_1u does not conduct}
} -result {1 0 1}

# HAND CALCULATION
# The kit's sky130_fd_pr__pnp_05v5_W3p40L3p40 is a Gummel-Poon model with
# tnom = 30 C. At tt (sw_func_rdp = sw_nw_rs_mult = 1) and 27 C, dt = -3 K:
#   F   = (T/tnom - 1) eg / Vt + xti ln(T/tnom), with eg = 1.125 eV, xti = 5
#   is  = 7.119e-18 * 1.0046 exp(F) = 4.425e-18 A
#   nf  = 1.0009 (1 + tnf1 dt + tnf2 dt^2) = 1.000882
#   bf  = 16.603 * 1.1288 (T/tnom)^xtb = 18.43, with xtb = 1.692
#   ise = 1.031e-15 * 0.745 exp(F / ne) / (T/tnom)^xtb = 5.829e-16 A, ne = 1.64
#   ikf = 3.8589e-4 (1 + tikf1 dt) = 3.887e-4 A, with nkf = 0.426
#   var = 4.3 V, re = 5.385 ohm, rb = 73.32 ohm
# With base and collector at ground, one device carrying I at an inner
# junction voltage V obeys
#   If = is (exp(V / (nf Vt)) - 1)
#   qb = (1 + (1 + 4 If / ikf)^nkf) / 2 / (1 - V / var)
#   I  = If / qb + If / bf + ise (exp(V / (ne Vt)) - 1)
#   VEB = V + I re + rb (If / bf + ise (exp(V / (ne Vt)) - 1))
# which is solved for V by bisection. dVBE is VEB of the unit at I less VEB
# of one group device at I / N. Left out, each below 0.5 uV of dVBE:
#   the simulator's gmin of 1e-12 S across each junction, which takes
#   0.6 pA from a large group device at 42 nA (0.4 uV, the largest)
#   the collector resistance, which puts the base-collector junction
#   about 1 mV forward at 10 uA (about 0.2 uV through vaf)
#   the fall of rb with base current against irb = 0.2 mA (about 0.1 uV)
#
# Against nf Vt ln N (53.83 mV for N = 8 at 27 C) the terms, each left out
# of the solve in turn, are, for N = 8 at 1 uA and 10 uA:
#   var  +0.38 and +0.46 mV: the unit sits 54 mV higher, so its q1 is larger
#   ise  +0.17 and +0.07 mV: recombination takes a larger share of the
#        group's current
#   ikf  +0.05 and +0.52 mV: high injection in the unit
#   re, rb  +0.01 and +0.09 mV
# The hand and simulated values must agree within 1 uV, the sum of the
# terms left out and the 0.1 uV steps of the printed values.
proc pnpHandVeb {current temperature} {
    set tnom [expr {30 + 273.15}]
    set kelvin [expr {$temperature + 273.15}]
    set vt [pnpVt $temperature]
    set dt [expr {$kelvin - $tnom}]
    set factor [expr {($kelvin / $tnom - 1) * 1.125 / $vt + 5 * log($kelvin / $tnom)}]
    set betaFactor [expr {($kelvin / $tnom) ** 1.692}]
    set is [expr {7.1190e-18 * 1.0046 * exp($factor)}]
    set nf [expr {1.0009 * (1 + 5.972e-6 * $dt - 3.0e-8 * $dt * $dt)}]
    set bf [expr {16.603 * 1.1288 * $betaFactor}]
    set ne 1.64
    set ise [expr {1.0310e-15 * 0.745 * exp($factor / $ne) / $betaFactor}]
    set ikf [expr {0.00038589 * (1 - 0.002456 * $dt)}]
    set nkf 0.426
    set var 4.3
    set re 5.3848
    set rb 73.32

    set low 0.0
    set high 1.5
    for {set step 0} {$step < 100} {incr step} {
        set junction [expr {($low + $high) / 2}]
        set forward [expr {$is * (exp($junction / ($nf * $vt)) - 1)}]
        set base [expr {$forward / $bf + $ise * (exp($junction / ($ne * $vt)) - 1)}]
        set qb [expr {(1 + (1 + 4 * $forward / $ikf) ** $nkf) / 2 / (1 - $junction / $var)}]
        set emitter [expr {$forward / $qb + $base}]
        if {$emitter > $current} {
            set high $junction
        } else {
            set low $junction
        }
    }
    expr {$junction + $emitter * $re + $base * $rb}
}

test pnp-hand {dVBE of the schematic at tt against the Gummel-Poon model by hand} -body {
    set deck [standinBench $pnpNetlist {} {no_cell_} {vdd 1.8 vddio 3.3} {} {models_bjt}]
    lassign [runStandin pnp hand $deck] code figures log
    set result [list $code [near [dict get $figures temp_c] 27 1e-6]]
    foreach case $pnpCases ratio {8 8 24 24} current {1e-6 1e-5 1e-6 1e-5} {
        set hand [expr {1e3 * ([pnpHandVeb $current 27] - [pnpHandVeb [expr {$current / $ratio}] 27])}]
        set simulated [dict get $figures dvbe_${case}_mv]
        set ideal [expr {1e3 * [pnpVt 27] * log($ratio)}]
        puts [format "%s: dVBE by hand %.4f mV (%+.3f %%), simulated %s mV (%+.3f %%), kT/q ln N %.4f mV" \
            $case $hand [expr {100 * ($hand / $ideal - 1)}] $simulated [dict get $figures dvbe_err_${case}_pct] $ideal]
        lappend result [near $simulated $hand 0.001]
    }
    set result
} -result {0 1 1 1 1 1}

# The same solve at the temperatures of the two extreme corners, with the
# tt models, so that the temperature terms of is, ise, bf, nf and ikf are
# tested too.
test pnp-hand-temperature {dVBE of the schematic at -40 C and 125 C against the hand solve} -body {
    set result {}
    foreach temperature {-40 125} {
        set deck [standinBench $pnpNetlist {} {no_cell_} {vdd 1.8 vddio 3.3} {} {models_bjt}]
        set deck [string map [list "\n.end\n" "\n.temp $temperature\n.end\n"] $deck]
        lassign [runStandin pnp hand_$temperature $deck] code figures log
        lappend result $code [near [dict get $figures temp_c] $temperature 1e-6]
        foreach case $pnpCases ratio {8 8 24 24} current {1e-6 1e-5 1e-6 1e-5} {
            set hand [expr {1e3 * ([pnpHandVeb $current $temperature] \
                - [pnpHandVeb [expr {$current / $ratio}] $temperature])}]
            set simulated [dict get $figures dvbe_${case}_mv]
            puts [format "%s at %s C: dVBE by hand %.4f mV, simulated %s mV" $case $temperature $hand $simulated]
            lappend result [near $simulated $hand 0.001]
        }
    }
    set result
} -result {0 1 1 1 1 1 0 1 1 1 1 1}
