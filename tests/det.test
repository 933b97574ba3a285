source [file join $root tests helpers.tcl]

# HELPERS
set detGuard [file join $root build netlist guard.spice]
set detStandins [file join $root tests cases det_standins.spice]

# The guard at tt on ideal sources, its detector bias from the bias block.
# The case adds its pad sources.
proc detDeck {title circuit lines control} {
    set deck [list "* $title" {*}[guardModelLines] ".include $circuit" {*}[guardInstanceLines] \
        "vvddio vddio 0 3.3" "vvdd vdd 0 1.8" "varm arm 0 0" "vclear clear 0 0" \
        {*}$lines $control .end]
    join $deck \n
}

# Named figure of a run, which must be there exactly once and be a number
proc detFigure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
        error "figure $name is not one number: $values"
    }
    return [lindex $values 0]
}

# 1 when value lies within fraction of a positive reference
proc detAgrees {value reference fraction} {
    foreach number [list $value $reference $fraction] {
        if {![string is double -strict $number]} {
            error "not a number: $number"
        }
    }
    if {$reference <= 0 || $fraction < 0} {
        error "reference $reference or fraction $fraction out of range"
    }
    expr {abs($value - $reference) <= $fraction * $reference}
}

# DEVICES ON THE RATIOED NODE
# Instance paths below xguard.xdet and the kit model inside each subcircuit
set detDevices {
    pullup {xrp.xmp pfet}
    cascode {xrp.xmc nfet}
    input {xrp.xmn nfet}
    inverter_nmos {xmn_skew_p nfet}
    inverter_pmos {xmp_skew_p pfet}
    cascode_bias {xmpc pfet}
    bias_diode {xmpb pfet}
}

proc detDevice {device parameter} {
    global detDevices
    lassign [dict get $detDevices $device] path type
    return "@m.xguard.xdet.$path.msky130_fd_pr__${type}_g5v0d10v5\[$parameter\]"
}

# NODE CAPACITANCE AT MID-SWING
# The operating point has padp at 0 V and np held at 0.5 V. There the
# cascode (vcasc at about 1.48 V, vth about 0.96 V with its source at 0.5 V)
# is still just on, so x follows np through the lower half of the swing and
# the input NMOS's drain is charged with it. The cascode counts at both ends
# of its channel (cdd + cds at the drain, css + csd at the source, as both
# move together), with both junctions (capbd, capbs) and both overlaps. The
# input NMOS adds its drain junction and its gate overlap to padp, the
# pull-up its drain terms, and each skewed gate its intrinsic cgg and both
# overlaps, which the model's cgg leaves out. dp stays at vddio while np is
# under 0.7 V, so the skewed gates' overlap to dp counts once.
set detNodeTerms {
    cascode {cdd cds css csd capbd capbs cgdo cgso}
    input {cdd capbd cgdo}
    pullup {cdd capbd cgdo}
    inverter_nmos {cgg cgso cgdo}
    inverter_pmos {cgg cgso cgdo}
}

# np's own devices, printed for comparison
set detNodeOnlyTerms {
    cascode {cdd capbd cgdo}
    pullup {cdd capbd cgdo}
    inverter_nmos {cgg cgso cgdo}
    inverter_pmos {cgg cgso cgdo}
}

# Sum of the named terms in fF
proc detCapacitance {figures terms} {
    set capacitance 0.0
    dict for {device parameters} $terms {
        foreach parameter $parameters {
            set capacitance [expr {$capacitance + [detFigure $figures ${device}_${parameter}_ff]}]
        }
    }
    return $capacitance
}

# ngspice names the flattened node xguard.xdet.np, and a source on that name
# at the top level holds the guard's own node.
proc detMidSwingDeck {} {
    global detGuard detNodeTerms
    set control [list .control "set num_threads=1" op \
        "let np_v = v(xguard.xdet.np)" \
        "let x_v = v(xguard.xdet.xrp.x)" \
        "let vcasc_v = v(xguard.xdet.vcasc)" \
        "let overdrive_v = [detDevice cascode vgs] - [detDevice cascode vth]" \
        "let pullup_ua = [detDevice pullup id] * 1e6"]
    foreach name {np_v x_v vcasc_v overdrive_v pullup_ua} {
        lappend control "echo \"$name = \$&$name\""
    }
    dict for {device parameters} $detNodeTerms {
        foreach parameter $parameters {
            set name ${device}_${parameter}_ff
            lappend control "let $name = [detDevice $device $parameter] * 1e15" "echo \"$name = \$&$name\""
        }
    }
    lappend control .endc
    detDeck {ratioed node at mid-swing} $detGuard \
        {"vpadp padp 0 0" "vpadn padn 0 0" "vnp xguard.xdet.np 0 0.5"} [join $control \n]
}

# SLOPE ON THE RAMP
# padp falls from 3.3 V to 0 V in 4 ns from 10 ns, padn stays at 0 V, and
# the slope is 0.4 V over the time np takes to rise from 0.3 V to 0.7 V.
set detSlopeControl {.control
set num_threads=1
tran 10p 30n 0 10p
let t_low = -1
let t_high = -1
meas tran t_low when v(xguard.xdet.np)=0.3 rise=1 >> meas.log
meas tran t_high when v(xguard.xdet.np)=0.7 rise=1 >> meas.log
if t_low < 0 | t_high < 0
  echo "error: np never rose through 0.3 V and 0.7 V"
  quit 1
end
if t_high <= t_low
  echo "error: np rose through 0.7 V before 0.3 V"
  quit 1
end
let np_slope_v_ns = 0.4 / (t_high - t_low) * 1e-9
echo "np_slope_v_ns = $&np_slope_v_ns"
.endc}

proc detSlopeDeck {circuit {lines {}}} {
    global detSlopeControl
    detDeck {ratioed node on a falling padp} $circuit \
        [concat {"vpadp padp 0 pwl(0 3.3 10n 3.3 14n 0)" "vpadn padn 0 0"} $lines] $detSlopeControl
}

# A run that must end cleanly, as its figures
proc detCleanRun {name deck} {
    lassign [runStandin det $name $deck] code figures log
    if {$code != 0 || [regexp -line {^(error|Error)} $log]} {
        error "run $name failed with exit code $code"
    }
    return $figures
}

# Shared runs are made once, on first use.
proc detShared {name} {
    global detShared detGuard
    if {![info exists detShared($name)]} {
        switch $name {
            mid_swing {set deck [detMidSwingDeck]}
            ramp {set deck [detSlopeDeck $detGuard]}
            default {error "no shared run $name"}
        }
        set detShared($name) [detCleanRun $name $deck]
    }
    return $detShared($name)
}

# COMPARISON
test det-agree-inside {values just inside 30 % and 40 % of the reference, above and below, agree} -body {
    list [detAgrees 1.29 1.0 0.3] [detAgrees 0.71 1.0 0.3] [detAgrees 1.39 1.0 0.4] [detAgrees 0.61 1.0 0.4]
} -result {1 1 1 1}

test det-agree-outside {values just outside 30 % and 40 % of the reference, above and below, do not} -body {
    list [detAgrees 1.31 1.0 0.3] [detAgrees 0.69 1.0 0.3] [detAgrees 1.41 1.0 0.4] [detAgrees 0.59 1.0 0.4]
} -result {0 0 0 0}

test det-agree-missing {a missing value cannot be compared} -body {
    detAgrees missing 1.0 0.3
} -returnCodes error -result {not a number: missing}

test det-agree-garbled {a garbled reference cannot be compared} -body {
    detAgrees 1.0 1.6e9x 0.3
} -returnCodes error -result {not a number: 1.6e9x}

test det-agree-zero {a zero reference cannot be compared} -body {
    detAgrees 1.0 0 0.3
} -returnCodes error -match glob -result {reference 0 *}

# SLOPE MEASUREMENT ON THE STAND-IN
# np ramps at 2 V/ns, so its slope reads the same whatever the levels it
# starts and ends at, as long as it spans 0.3 V to 0.7 V.
proc detStandinSlope {name low high} {
    global detStandins
    runStandin det $name [detSlopeDeck $detStandins \
        [list ".param np_low=$low np_high=$high np_slope=2"]]
}

test det-standin-slope {a 2 V/ns ramp from 0.1 V to 3.3 V reads 2 V/ns} -body {
    lassign [detStandinSlope standin_known 0.1 3.3] code figures log
    list $code [near [figureValue $figures np_slope_v_ns] 2 0.01]
} -result {0 1}

test det-standin-high-inside {a ramp that ends at 0.71 V is measured} -body {
    lassign [detStandinSlope standin_high_inside 0.1 0.71] code figures log
    list $code [near [figureValue $figures np_slope_v_ns] 2 0.01]
} -result {0 1}

test det-standin-high-outside {a ramp that ends at 0.69 V stops the run} -body {
    stoppedRun [detStandinSlope standin_high_outside 0.1 0.69] {never rose}
} -result {1 0 1}

test det-standin-low-inside {a ramp that starts at 0.29 V is measured} -body {
    lassign [detStandinSlope standin_low_inside 0.29 3.3] code figures log
    list $code [near [figureValue $figures np_slope_v_ns] 2 0.01]
} -result {0 1}

test det-standin-low-outside {a ramp that starts at 0.31 V stops the run} -body {
    stoppedRun [detStandinSlope standin_low_outside 0.31 3.3] {never rose}
} -result {1 0 1}

# HAND SLOPE OF THE RATIOED NODE
test det-mid-swing-state {at the operating point np is at 0.5 V and the cascode is on, so x follows} -body {
    set figures [detShared mid_swing]
    set np [detFigure $figures np_v]
    puts [format "det: at the operating point vcasc is %.3f V, x %.3f V and the cascode's overdrive %.1f mV" \
        [detFigure $figures vcasc_v] [detFigure $figures x_v] [expr {1000 * [detFigure $figures overdrive_v]}]]
    list [near $np 0.5 0.001] [near [detFigure $figures x_v] $np 0.01] \
        [expr {[detFigure $figures overdrive_v] > 0}]
} -result {1 1 1}

test det-slope-hand {pull-up current over node capacitance is within 30 % of the simulated slope} -body {
    global detNodeTerms detNodeOnlyTerms
    set figures [detShared mid_swing]
    set current [detFigure $figures pullup_ua]
    set capacitance [detCapacitance $figures $detNodeTerms]
    set nodeOnly [detCapacitance $figures $detNodeOnlyTerms]
    set simulated [detFigure [detShared ramp] np_slope_v_ns]
    set hand [expr {$current / $capacitance}]
    puts [format "det: np slope by hand %.3f V/ns (%.2f uA over %.2f fF), simulated %.3f V/ns from 0.3 V to 0.7 V, hand/simulated %.3f" \
        $hand $current $capacitance $simulated [expr {$hand / $simulated}]]
    puts [format "det: np's own devices alone hold %.2f fF, which would give %.3f V/ns" \
        $nodeOnly [expr {$current / $nodeOnly}]]
    detAgrees $hand $simulated 0.3
} -result 1

test det-slope-doubled-capacitance {the hand slope with the capacitance doubled is outside 30 %} -body {
    global detNodeTerms
    set figures [detShared mid_swing]
    set hand [expr {[detFigure $figures pullup_ua] / (2 * [detCapacitance $figures $detNodeTerms])}]
    detAgrees $hand [detFigure [detShared ramp] np_slope_v_ns] 0.3
} -result 0

test det-slope-halved-current {the hand slope with the current halved is outside 30 %} -body {
    global detNodeTerms
    set figures [detShared mid_swing]
    set hand [expr {0.5 * [detFigure $figures pullup_ua] / [detCapacitance $figures $detNodeTerms]}]
    detAgrees $hand [detFigure [detShared ramp] np_slope_v_ns] 0.3
} -result 0

test det-capacitance-missing-term {a node capacitance with a term missing is not summed} -body {
    global detNodeTerms
    detCapacitance [dict remove [detShared mid_swing] input_capbd_ff] $detNodeTerms
} -returnCodes error -result {no figure input_capbd_ff}

test det-capacitance-garbled-term {a node capacitance with a garbled term is not summed} -body {
    global detNodeTerms
    detCapacitance [dict replace [detShared mid_swing] pullup_cdd_ff {{}}] $detNodeTerms
} -returnCodes error -match glob -result {figure pullup_cdd_ff is not one number*}

# STATIC CURRENT
# At rest in J, np is low, so the padp pull-up carries twice the diode's
# current (W=2 nf=2 against W=1) and mpc carries 0.42 of it. nn sits at
# vddio and the padn pull-up is off, and the skewed inverters, level-downs,
# window, upper detectors and disarmed comparator draw nothing. The hand
# sum has no channel-length modulation, although each mirror output sits
# further from vddio than the diode (about 3.2 V for the pull-up and 1.8 V
# for mpc, against 1.2 V), which adds current in these L = 0.5 um devices.
# So the detector's three branches must be within 40 % of the sum. The
# diode's current comes from the bias block, whose own supply current is
# part of the guard's and is printed beside it.
set detStaticControl [join [list .control "set num_threads=1" op \
    "let j_vddio_ua = -i(vvddio) * 1e6" "let j_vdd_ua = -i(vvdd) * 1e6" \
    "let j_pullup_ua = [detDevice pullup id] * 1e6" \
    "let j_vcasc_ua = [detDevice cascode_bias id] * 1e6" \
    "let j_diode_ua = [detDevice bias_diode id] * 1e6" \
    {echo "j_vddio_ua = $&j_vddio_ua"} {echo "j_vdd_ua = $&j_vdd_ua"} \
    {echo "j_pullup_ua = $&j_pullup_ua"} {echo "j_vcasc_ua = $&j_vcasc_ua"} \
    {echo "j_diode_ua = $&j_diode_ua"} \
    "alter vpadp dc=0" "alter vpadn dc=3.3" op \
    "let k_vddio_ua = -i(vvddio) * 1e6" "let k_vdd_ua = -i(vvdd) * 1e6" \
    {echo "k_vddio_ua = $&k_vddio_ua"} {echo "k_vdd_ua = $&k_vdd_ua"} .endc] \n]

test det-static-current {the detector's branches at rest in J within 40 % of the hand sum, the guard's J and K currents reported} -body {
    global detGuard detStaticControl
    set figures [detCleanRun static [detDeck {guard at rest in J and in K} $detGuard \
        {"vpadp padp 0 dc 3.3" "vpadn padn 0 dc 0"} $detStaticControl]]
    set j [expr {[detFigure $figures j_vddio_ua] + [detFigure $figures j_vdd_ua]}]
    set k [expr {[detFigure $figures k_vddio_ua] + [detFigure $figures k_vdd_ua]}]
    set diode [expr {abs([detFigure $figures j_diode_ua])}]
    set branches [expr {$diode + abs([detFigure $figures j_pullup_ua]) + abs([detFigure $figures j_vcasc_ua])}]
    set hand [expr {(1 + 2 + 0.42) * $diode}]
    puts [format "det: static current of the guard in J %.2f uA (vddio %.3f, vdd %.3g), in K %.2f uA (vddio %.3f, vdd %.3g)" \
        $j [detFigure $figures j_vddio_ua] [detFigure $figures j_vdd_ua] \
        $k [detFigure $figures k_vddio_ua] [detFigure $figures k_vdd_ua]]
    puts [format "det: in J the diode carries %.2f uA, the padp pull-up %.2f uA and mpc %.2f uA, %.2f uA against a hand sum of %.2f uA" \
        $diode [detFigure $figures j_pullup_ua] [detFigure $figures j_vcasc_ua] $branches $hand]
    expr {$diode > 0 && [detAgrees $branches $hand 0.4]}
} -result 1
