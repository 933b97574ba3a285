# STAND-IN DECKS
# A bench netlist with its own copies of the cells dropped, as signoff drops
# them, and stand-ins, parameters and the nominal models added in their place.
# With no stand-in file and a pattern that names no cell, the bench keeps
# the schematic cells that xschem netlisted into it. extraModels names more
# of the kit's continuous model files (models_bjt for a bipolar cell).

proc standinBench {benchNetlist standins cellPattern params {dropPattern {}} {extraModels {}}} {
    global env root
    set modelFolder [file join $env(PDK_ROOT) $env(PDK) libs.tech combined]
    set channel [open $benchNetlist]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list [lindex $lines 0] \
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach model [concat {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
            models_resistors models_capacitors} $extraModels] {
        lappend deck ".include [file join $modelFolder continuous $model.spice]"
    }
    lappend deck ".include [file join $modelFolder rescap res_typical__cap_typical.spice]"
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
