source [file join $root tests helpers.tcl]

# HELPERS
set padsGuard [file join $root build netlist guard.spice]
set padsBuild [file join $root build test pads]
file delete -force $padsBuild
file mkdir $padsBuild

# Ports of the guard's .subckt line, continuation lines joined
proc padsPorts {} {
    global padsGuard
    if {![file exists $padsGuard]} {
        error "no $padsGuard, it is made by make netlists"
    }
    set header {}
    foreach line [split [readText $padsGuard] \n] {
        if {$header ne {}} {
            if {![regexp {^\+(.*)$} $line -> more]} {
                break
            }
            append header " $more"
        } elseif {[regexp -nocase {^\.subckt\s+guard\s} $line]} {
            set header $line
        }
    }
    if {$header eq {}} {
        error "no .subckt guard line in $padsGuard"
    }
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} $header] 2 end] {
        if {[string equal -nocase $word params:] || [string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    return $ports
}

# A top deck that places the guard with each port on a net of the same
# name, so padp and padn are the pads, and adds the extra lines.
proc padsDeck {name {extra {}}} {
    global padsGuard padsBuild
    set path [file join $padsBuild $name.sp]
    set channel [open $path w]
    puts $channel [join [list "guard pads, $name" ".include $padsGuard" \
        "xguard [join [padsPorts]] guard" {*}$extra .end] \n]
    close $channel
    return $path
}

proc padsCheck {deck} {
    global padsBuild
    set logFile [file join $padsBuild check.log]
    set code [exitCode env -u SIGNOFF_DIR tclsh tools/soa.tcl -netlist $deck -thick-pads -netlist-only >& $logFile]
    set log [readText $logFile]
    return [list $code [logFigures $log] $log]
}

# GUARD SCHEMATIC
test pads-guard-thick {every device with a terminal on padp or padn is a g5v0d10v5 device, and each pad faces one or more} -body {
    lassign [padsCheck [padsDeck guard]] code figures log
    list $code [regexp -line {^error:} $log] \
        [regexp -line {^soa: pad padp faces [1-9][0-9]* thick devices?$} $log] \
        [regexp -line {^soa: pad padn faces [1-9][0-9]* thick devices?$} $log] \
        [regexp -line {^soa: every device on a pad is a thick-oxide device$} $log]
} -result {0 0 1 1 1}

test pads-guard-core-caught {a core gate and a core drain added on the guard's pads are both caught} -body {
    lassign [padsCheck [padsDeck core_added {
        "xcore_gate d padp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        "xcore_drain padn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    }]] code figures log
    list [expr {$code != 0}] \
        [regexp -line {^error: .*xcore_gate \(sky130_fd_pr__nfet_01v8\) gate on padp} $log] \
        [regexp -line {^error: .*xcore_drain \(sky130_fd_pr__nfet_01v8\) drain on padn} $log]
} -result {1 1 1}
