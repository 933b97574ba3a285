# STAND-IN DECKS
# A bench netlist with its own copies of the cells dropped, as signoff drops
# them, and stand-ins, parameters and the nominal models added in their place.
# With no stand-in file and a pattern that names no cell, the bench keeps
# the schematic cells that xschem netlisted into it. extraModels names more
# of the kit's continuous model files (models_bjt for a bipolar cell).

# The PDK's nominal models at tt, and any more of its continuous model files
proc nominalModelLines {{extraModels {}}} {
    global env
    set modelFolder [file join $env(PDK_ROOT) $env(PDK) libs.tech combined]
    set lines [list ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach model [concat {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
            models_resistors models_capacitors} $extraModels] {
        lappend lines ".include [file join $modelFolder continuous $model.spice]"
    }
    lappend lines ".include [file join $modelFolder rescap res_typical__cap_typical.spice]"
    return $lines
}

proc standinBench {benchNetlist standins cellPattern params {dropPattern {}} {extraModels {}}} {
    global env root
    set channel [open $benchNetlist]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list [lindex $lines 0] {*}[nominalModelLines $extraModels]]
    dict for {name value} $params {
        lappend deck ".param $name=$value"
    }
    if {$standins ne {}} {
        lappend deck ".include $standins"
    }

    set inCell 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase "^\\.subckt\\s+$cellPattern" $line]} {
            set inCell 1
        }
        if {$inCell} {
            if {[regexp -nocase {^\.ends} $line]} {
                set inCell 0
            }
            continue
        }
        if {$dropPattern ne {} && [regexp $dropPattern $line]} {
            continue
        }
        regsub {^\.include benches/} $line ".include $root/benches/" line
        lappend deck $line
    }
    return [join $deck \n]
}

# Runs one deck as run.sp in build/test/SUITE/NAME and returns its exit
# code, its figures as a dictionary of value lists, and its log.
proc runStandin {suite name deck} {
    global root
    set folder [file join $root build test $suite $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel $deck
    close $channel

    set here [pwd]
    cd $folder
    set code [exitCode ngspice -b run.sp >& run.log]
    cd $here
    set log [readText [file join $folder run.log]]
    return [list $code [logFigures $log] $log]
}

# RUNS AND FIGURES

proc readText {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The exit code of a command, or -1 when it could not be run at all
proc exitCode {args} {
    if {[catch {exec {*}$args} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            return [lindex $status 2]
        }
        return -1
    }
    return 0
}

# Every "name = number" line of a log, as a dictionary of value lists
proc logFigures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return $figures
}

proc figureValue {figures name} {
    if {![dict exists $figures $name]} {
        return missing
    }
    return [dict get $figures $name]
}

# A run that must stop: non-zero exit, no figure and an error line
proc stoppedRun {result pattern} {
    lassign $result code figures log
    list [expr {$code != 0}] [countFigures $figures] [regexp -line "^error: .*$pattern" $log]
}

proc near {value target tolerance} {
    expr {[string is double -strict $value] && abs($value - $target) <= $tolerance}
}

proc allNear {values targets tolerance} {
    if {[llength $values] != [llength $targets]} {
        return 0
    }
    foreach value $values target $targets {
        if {![near $value $target $tolerance]} {
            return 0
        }
    }
    return 1
}

proc countFigures {figures} {
    set count 0
    dict for {name values} $figures {
        incr count [llength $values]
    }
    return $count
}

# WHOLE-GUARD DECKS
# Decks of the whole guard at tt on ideal sources. The guard runs at the
# trim code that the search finds at tt (the trimcal bench's trim_frozen),
# with en high and clk and cal low.
set guardTrimCode 18

# Models of the guard's devices at tt, its PNPs included
proc guardModelLines {} {
    nominalModelLines models_bjt
}

# The guard with its pads on padp and padn, its supplies on vddio and vdd,
# arm and clear on nets of those names, and en and trim driven
proc guardInstanceLines {} {
    global guardTrimCode
    set bits {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($guardTrimCode >> $bit) & 1 ? "vdd" : "0"}]
    }
    list "xguard padp padn 0 vdd [join $bits] 0 arm clear slow vddio vdd 0 guard"
}

# The guard's schematic netlist with the bias block and trim_shift replaced
# by tests/cases/guard_bias_standins.spice, written to
# build/test/SUITE/guard_lean.spice. The strings cost most of a
# whole-guard transient, and the window and comparator cases do not
# depend on them.
proc guardLeanNetlist {suite} {
    global root
    set source [file join $root build netlist guard.spice]
    if {![file exists $source]} {
        error "no $source, it is made by make netlists"
    }
    set kept {}
    set dropped {}
    set inCell 0
    foreach line [split [readText $source] \n] {
        if {[regexp -nocase {^\.subckt\s+(bias|trim_shift)\s} $line -> cell]} {
            set inCell 1
            lappend dropped $cell
        }
        if {$inCell} {
            if {[regexp -nocase {^\.ends} $line]} {
                set inCell 0
            }
            continue
        }
        lappend kept $line
    }
    if {[lsort $dropped] ne {bias trim_shift}} {
        error "the guard netlist does not hold bias and trim_shift once each: $dropped"
    }
    set folder [file join $root build test $suite]
    file mkdir $folder
    set path [file join $folder guard_lean.spice]
    set channel [open $path w]
    puts $channel [join $kept \n]
    puts $channel ".include [file join $root tests cases guard_bias_standins.spice]"
    close $channel
    return $path
}
