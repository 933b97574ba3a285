proc readText {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Project files are written into the deck, as signoff writes them, because
# in hsa mode a blank followed by $ starts a comment in an included file.
proc inlined {line} {
    global root
    if {![regexp {^\.include (benches/\S+)$} $line -> path]} {
        return [list $line]
    }
    set lines {}
    foreach included [split [string trimright [readText [file join $root $path]] \n] \n] {
        lappend lines {*}[inlined $included]
    }
    return $lines
}

proc fail {message} {
    puts "error: $message"
    exit 1
}

# A netlist's subcircuits as a dictionary from name to text, and its other lines
proc split_cells {text} {
    set cells [dict create]
    set rest {}
    set name {}
    foreach line [split $text \n] {
        if {$name eq {} && [regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set block [list $line]
            continue
        }
        if {$name ne {}} {
            lappend block $line
            if {[regexp -nocase {^\.ends} $line]} {
                if {![dict exists $cells $name]} {
                    dict set cells $name [join $block \n]
                }
                set name {}
            }
            continue
        }
        lappend rest $line
    }
    if {$name ne {}} {
        fail "subcircuit $name has no .ends"
    }
    list $cells $rest
}

if {[llength $argv] < 2} {
    fail "usage: tclsh benches/extracted.tcl BENCH_NETLIST CELL ..."
}
set root [pwd]
set bench [lindex $argv 0]
set drawn [lrange $argv 1 end]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT PDK} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
if {![file exists $bench]} {
    fail "no $bench, it is made by make benches"
}

# CELLS
# signoff's netlist of the bench's block comes first and the bench's own
# copies fill in the other blocks. signoff keeps a block without layout on
# its schematic down to the drawn cells, so their extractions go in here.
lassign [split_cells [readText $env(SIGNOFF_NETLIST)]] cells -
set lines [split [readText $bench] \n]
lassign [split_cells [join [lrange $lines 1 end] \n]] benchCells body
dict for {name text} $benchCells {
    if {![dict exists $cells $name]} {
        dict set cells $name $text
    }
}
foreach cell $drawn {
    if {![dict exists $cells $cell]} {
        fail "neither signoff's netlist nor $bench holds $cell"
    }
    set path [file join $root build extracted $cell.spice]
    if {![file exists $path]} {
        fail "no $path, it is made by make extracted"
    }
    dict set cells $cell [string trim [readText $path]]
}

# DECK
set deck [list [lindex $lines 0] [readText $env(SIGNOFF_HEADER)]]
foreach line $body {
    if {![regexp -nocase {^\.end\s*$} $line]} {
        lappend deck {*}[inlined $line]
    }
}
lappend deck {*}[dict values $cells]
set text [join $deck \n]
if {[regexp {sky130_fd_sc_hd__} $text] && ![regexp -nocase {\.subckt\s+sky130_fd_sc_hd__} $text]} {
    lappend deck ".include [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
}
lappend deck .end
set channel [open [file join $env(SIGNOFF_DIR) run.sp] w]
puts $channel [join $deck \n]
close $channel

# RUN
cd $env(SIGNOFF_DIR)
set status [catch {exec ngspice -b run.sp >@ stdout 2>@ stdout} result options]
if {$status} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        exit [lindex [dict get $options -errorcode] 2]
    }
    fail "ngspice did not run: $result"
}
