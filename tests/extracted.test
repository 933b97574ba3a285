source [file join $root tests helpers.tcl]

# HELPERS
# benches/extracted.tcl on a bench of two resistor cells from a 1 V
# source. signoff's netlist gives cell_b as 2 kohm and the bench's own copy
# 1 kohm, cell_a's schematic is 1 kohm and its extraction 3 kohm, so the
# probe reads 0.2 mA only with signoff's cell_b and the extracted cell_a.
# The probe's control quits with 3 above 0.3 mA.
set extractedCases [file join $root tests cases extracted]

# Runs the script in a root of its own and returns its exit code, its
# output and the deck it wrote. options: -netlist, -extraction (the file
# put in as build/extracted/cell_a.spice, or none), -bench, -unset (an
# environment variable left out).
proc extractedRun {name drawn args} {
    global root env extractedCases
    set options [dict merge [list -netlist netlist.spice -extraction cell_a.spice \
        -bench [file join $extractedCases bench.spice] -unset {}] $args]
    set folder [file join $root build test extracted $name]
    file delete -force $folder
    file mkdir [file join $folder build extracted] [file join $folder benches] [file join $folder run]
    file copy [file join $extractedCases benches probe.control] [file join $folder benches]
    if {[dict get $options -extraction] ne "none"} {
        file copy [file join $extractedCases [dict get $options -extraction]] \
            [file join $folder build extracted cell_a.spice]
    }
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SPICE_USERINIT_DIR}
    set saved [dict create]
    foreach variable $names {
        if {[info exists env($variable)]} {
            dict set saved $variable $env($variable)
        }
    }
    set env(SIGNOFF_HEADER) [file join $extractedCases header.spice]
    set env(SIGNOFF_NETLIST) [file join $extractedCases [dict get $options -netlist]]
    set env(SIGNOFF_DIR) [file join $folder run]
    set env(SPICE_USERINIT_DIR) [file join $extractedCases spice]
    foreach variable [dict get $options -unset] {
        unset env($variable)
    }
    set here [pwd]
    cd $folder
    set code [exitCode [info nameofexecutable] [file join $root benches extracted.tcl] \
        [dict get $options -bench] {*}$drawn > [file join $folder out.log] 2>@1]
    cd $here
    foreach variable $names {
        unset -nocomplain env($variable)
    }
    dict for {variable value} $saved {
        set env($variable) $value
    }
    set deck [file join $folder run run.sp]
    list $code [readText [file join $folder out.log]] [expr {[file exists $deck] ? [readText $deck] : {}}]
}

# CASES
test extracted-known {the extracted cell_a and signoff's cell_b give 0.2 mA} -body {
    lassign [extractedRun known cell_a] code log deck
    list $code [figureValue [logFigures $log] ib_ma] [regexp {R0 p q 3k} $deck] \
        [llength [regexp -all -inline {\.subckt cell_b} $deck]] [regexp {r1 p q 2k} $deck]
} -result {0 0.2 1 1 1}

test extracted-inlined {the bench's project include is written into the deck} -body {
    lassign [extractedRun inlined cell_a] code log deck
    list $code [regexp {\.include benches/} $deck] [regexp -line {^echo "ib_ma = \$&ib_ma"$} $deck]
} -result {0 0 1}

test extracted-exit-code {ngspice's own exit code comes back, here 3 for 0.4 mA} -body {
    lassign [extractedRun exit_code cell_a -extraction cell_a_low.spice] code log deck
    list $code [figureValue [logFigures $log] ib_ma]
} -result {3 0.4}

test extracted-no-cell {a drawn cell that no netlist holds stops the run} -body {
    lassign [extractedRun no_cell {cell_a cell_c}] code log deck
    list $code [regexp -line {^error: neither signoff's netlist nor .* holds cell_c$} $log] $deck
} -result {1 1 {}}

test extracted-no-extraction {a drawn cell without its extraction stops the run} -body {
    lassign [extractedRun no_extraction cell_a -extraction none] code log deck
    list $code [regexp -line {^error: no .*cell_a.spice, it is made by make extracted$} $log] $deck
} -result {1 1 {}}

test extracted-no-netlist {a missing SIGNOFF_NETLIST stops the run} -body {
    lassign [extractedRun no_netlist cell_a -unset SIGNOFF_NETLIST] code log deck
    list $code [regexp -line {^error: SIGNOFF_NETLIST is not set$} $log]
} -result {1 1}

test extracted-unterminated {a subcircuit without .ends stops the run} -body {
    lassign [extractedRun unterminated cell_a -netlist unterminated.spice] code log deck
    list $code [regexp -line {^error: subcircuit cell_b has no .ends$} $log] $deck
} -result {1 1 {}}

test extracted-no-bench {a missing bench netlist stops the run} -body {
    lassign [extractedRun no_bench cell_a -bench [file join $extractedCases nobench.spice]] code log deck
    list $code [regexp -line {^error: no .*nobench.spice, it is made by make benches$} $log]
} -result {1 1}
