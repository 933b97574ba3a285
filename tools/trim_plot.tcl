# Draws resistance against code for both trim strings at the three corners,
# from the trim_codes.txt that the trim testbench writes at each corner.
# Usage: tclsh tools/trim_plot.tcl RUNS_FOLDER OUTPUT.svg caption...

proc read_codes {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set small {}
    set large {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 1]] ||
                ![string is double -strict [lindex $fields 3]]} {
            error "$path: unreadable line '$line'"
        }
        lappend small [expr {[lindex $fields 1] / 1e3}]
        lappend large [expr {[lindex $fields 3] / 1e3}]
    }
    if {[llength $small] != 64} {
        error "$path: [llength $small] codes instead of 64"
    }
    list $small $large
}

lassign $argv folder output
set caption [lrange $argv 2 end]
if {$output eq {}} {
    error "usage: trim_plot.tcl RUNS_FOLDER OUTPUT.svg caption..."
}
set corners {tt ss_cold_low ff_hot_high}
set colours {tt #1f4e9c ss_cold_low #2a8a3e ff_hot_high #c0392b}
set data {}
foreach corner $corners {
    dict set data $corner [read_codes [file join $folder $corner trim_codes.txt]]
}

# SCALES
set top 0
dict for {corner pair} $data {
    foreach values $pair {
        set top [expr {max($top, [tcl::mathfunc::max {*}$values])}]
    }
}
set top [expr {50 * ceil($top / 50.0)}]
set width 640
set height 420
set left 70
set right 170
set upper 30
set lower 70
set plotWidth [expr {$width - $left - $right}]
set plotHeight [expr {$height - $upper - $lower}]
proc px {code} { global left plotWidth; expr {$left + $plotWidth * $code / 63.0} }
proc py {kohm} { global upper plotHeight top; expr {$upper + $plotHeight * (1 - $kohm / $top)} }

# DRAWING
set svg {}
lappend svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"DejaVu Sans, sans-serif\" font-size=\"12\">"
lappend svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
for {set kohm 0} {$kohm <= $top} {set kohm [expr {$kohm + 50}]} {
    set y [format %.1f [py $kohm]]
    lappend svg "<line x1=\"$left\" y1=\"$y\" x2=\"[expr {$left + $plotWidth}]\" y2=\"$y\" stroke=\"#dddddd\"/>"
    lappend svg "<text x=\"[expr {$left - 8}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">[format %g $kohm]</text>"
}
foreach code {0 8 16 24 32 40 48 56 63} {
    set x [format %.1f [px $code]]
    lappend svg "<line x1=\"$x\" y1=\"$upper\" x2=\"$x\" y2=\"[expr {$upper + $plotHeight}]\" stroke=\"#eeeeee\"/>"
    lappend svg "<text x=\"$x\" y=\"[expr {$upper + $plotHeight + 18}]\" text-anchor=\"middle\">$code</text>"
}
lappend svg "<rect x=\"$left\" y=\"$upper\" width=\"$plotWidth\" height=\"$plotHeight\" fill=\"none\" stroke=\"black\"/>"
lappend svg "<text x=\"[expr {$left + $plotWidth / 2}]\" y=\"[expr {$upper + $plotHeight + 38}]\" text-anchor=\"middle\">code</text>"
lappend svg "<text transform=\"translate(20 [expr {$upper + $plotHeight / 2}]) rotate(-90)\" text-anchor=\"middle\">resistance (kohm)</text>"

set row 0
foreach corner $corners {
    lassign [dict get $data $corner] small large
    foreach values [list $small $large] dash {none 6,4} name {small large} {
        set points {}
        set code 0
        foreach value $values {
            lappend points "[format %.1f [px $code]],[format %.1f [py $value]]"
            incr code
        }
        lappend svg "<polyline fill=\"none\" stroke=\"[dict get $colours $corner]\" stroke-width=\"1.5\" stroke-dasharray=\"$dash\" points=\"[join $points { }]\"/>"
        set y [expr {$upper + 10 + 20 * $row}]
        set x [expr {$left + $plotWidth + 15}]
        lappend svg "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 25}]\" y2=\"$y\" stroke=\"[dict get $colours $corner]\" stroke-width=\"1.5\" stroke-dasharray=\"$dash\"/>"
        lappend svg "<text x=\"[expr {$x + 32}]\" y=\"[expr {$y + 4}]\">$name, $corner</text>"
        incr row
    }
}
if {$caption ne {}} {
    lappend svg "<text x=\"$left\" y=\"[expr {$height - 10}]\" font-size=\"10\">[string map {& &amp; < &lt; > &gt;} [join $caption { }]]</text>"
}
lappend svg "</svg>"

set channel [open $output w]
puts $channel [join $svg \n]
close $channel
