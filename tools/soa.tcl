package require Tcl 8.6

namespace eval soa {
    # LIMITS
    variable classOf {
        sky130_fd_pr__nfet_01v8 core
        sky130_fd_pr__pfet_01v8 core
        sky130_fd_pr__nfet_01v8_lvt core
        sky130_fd_pr__pfet_01v8_lvt core
        sky130_fd_pr__pfet_01v8_hvt core
        sky130_fd_pr__special_nfet_01v8 core
        sky130_fd_pr__special_pfet_01v8_hvt core
        sky130_fd_pr__nfet_g5v0d10v5 thick
        sky130_fd_pr__pfet_g5v0d10v5 thick
    }
    variable gateLimit {core 1.98 thick 5.5}    ;# V, on abs(Vgs) and abs(Vgd)
    variable drainLimit {core 1.98 thick 10.5}  ;# V, on abs(Vds)
    variable minimumTime 0.2e-9                 ;# s, held beyond the limit

    # NETLIST STATE
    variable subckts [dict create]
    variable topElements {}
    variable globals {}
    variable openSubckts {}
    variable skippedCards {
        .param .params .option .options .opt .temp .lib .endl .model .ic .nodeset
        .save .meas .measure .tran .op .dc .ac .noise .tf .sens .pz .disto .four
        .print .plot .probe .func .csparam .width .title .savecurrents
    }
    variable libraryText {}
    variable libraryPath {}

    # FLATTENED CIRCUIT
    variable devices {}
    variable padOf [dict create]
    variable unjudged [dict create]
    variable padKit {}  ;# kit devices with no SOA class on a pad
    variable notes {}
}

proc soa::fail {message} {
    return -code error -errorcode SOA $message
}

proc soa::note {line} {
    puts "soa: $line"
}

proc soa::plural {number word} {
    return "$number $word[expr {$number == 1 ? {} : {s}}]"
}

# NETLIST TEXT
proc soa::readText {file what} {
    if {![file isfile $file] || [catch {open $file r} channel]} {
        fail "cannot read $what $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Returns the logical lines of a deck as pairs of line number and text, with
# comments dropped and continuation lines joined.
proc soa::logicalLines {text file isTop} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$isTop && $number == 1} {
            continue
        }
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        regsub {(^|\s)(\$|;|//).*$} $line {} line
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$result eq {}} {
                fail "$file:$number: continuation line with no line to continue"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

proc soa::tokens {line} {
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {(?:[^\s{}'"]+|\{[^{}]*\}|'[^']*'|"[^"]*")+} $line]
}

# Node and name tokens of an element line, without its parameters.
proc soa::positional {tokens} {
    set result {}
    foreach token $tokens {
        if {[string first = $token] < 0 && $token ne "params:"} {
            lappend result $token
        }
    }
    return $result
}

proc soa::readDeck {file isTop} {
    set text [readText $file netlist]
    parseDeck $text $file $isTop 0
}

proc soa::parseDeck {text file isTop lineOffset} {
    variable subckts
    variable topElements
    variable globals
    variable openSubckts
    variable skippedCards
    variable notes

    set folder [file dirname [file normalize $file]]
    set inControl 0
    foreach entry [logicalLines $text $file $isTop] {
        lassign $entry number line
        set where "$file:[expr {$number + $lineOffset}]"
        set lower [string tolower $line]
        set card [lindex [regexp -inline {^\S+} $lower] 0]
        if {$inControl} {
            if {$card eq ".endc"} {
                set inControl 0
            }
            continue
        }
        switch -- $card {
            .control {
                set inControl 1
            }
            .end {
                break
            }
            .include - .inc {
                set path [string trim [string range $line [string length $card] end]]
                set path [string trim $path "\"'"]
                if {$path eq {}} {
                    fail "$where: .include without a file"
                }
                if {[file pathtype $path] ne "absolute"} {
                    readDeck [file join $folder $path] 0
                } elseif {![underKit $path]} {
                    readDeck $path 0
                }
            }
            .subckt {
                set words [tokens $lower]
                set name [lindex $words 1]
                if {$name eq {} || [string first = $name] >= 0} {
                    fail "$where: .subckt without a name"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                lappend openSubckts [list $name $ports {} $where]
            }
            .ends {
                if {$openSubckts eq {}} {
                    fail "$where: .ends with no open .subckt"
                }
                lassign [lindex $openSubckts end] name ports elements start
                set openSubckts [lrange $openSubckts 0 end-1]
                # ngspice keeps the first definition and ignores later ones.
                if {[dict exists $subckts $name]} {
                    lappend notes "second definition of $name at $start ignored"
                } else {
                    dict set subckts $name [dict create ports $ports elements $elements]
                }
            }
            .global {
                lappend globals {*}[lrange [tokens $lower] 1 end]
            }
            default {
                if {[string index $card 0] eq "."} {
                    if {$card ni $skippedCards} {
                        fail "$where: cannot read line \"$line\""
                    }
                    continue
                }
                set element [list [checkElement [tokens $lower] $line $where] $where]
                if {$openSubckts eq {}} {
                    lappend topElements $element
                } else {
                    set index [expr {[llength $openSubckts] - 1}]
                    set open [lindex $openSubckts $index]
                    lset open 2 [linsert [lindex $open 2] end $element]
                    lset openSubckts $index $open
                }
            }
        }
    }
    if {$inControl} {
        fail "$file: .control without .endc"
    }
}

proc soa::underKit {path} {
    global env
    set kit [file normalize [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]]
    set path [file normalize $path]
    return [string equal -length [string length $kit/] $kit/ $path]
}

proc soa::checkElement {words line where} {
    set letter [string index [lindex $words 0] 0]
    set fields [positional $words]
    switch -- $letter {
        x {
            if {[llength $fields] < 2} {
                fail "$where: cannot read instance line \"$line\""
            }
        }
        m {
            if {[llength $fields] != 6} {
                fail "$where: cannot read MOS line \"$line\" (expected d g s b model)"
            }
        }
        default {
            if {[string first $letter rclkvieghfbdqjtoswan] < 0 || [llength $words] < 2} {
                fail "$where: cannot read line \"$line\""
            }
        }
    }
    return $words
}

# STANDARD CELLS
proc soa::libraryCell {name} {
    variable libraryText
    variable libraryPath
    global env
    if {$libraryText eq {}} {
        set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
        set kit [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
        set libraryPath [file join $root $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        if {![file isfile $libraryPath] || [catch {open $libraryPath r} channel]} {
            fail "cannot read the standard cell library $libraryPath, needed for $name"
        }
        set libraryText "\n[string tolower [read $channel]]"
        close $channel
    }
    if {![regexp -indices "\n\\.subckt\[ \t\]+[regsub -all {\W} $name {\\&}]\[ \t\n\]" $libraryText found]} {
        return 0
    }
    set start [expr {[lindex $found 0] + 1}]
    set end [string first "\n.ends" $libraryText $start]
    if {$end < 0} {
        fail "$libraryPath: no .ends for $name"
    }
    set end [string first "\n" $libraryText [expr {$end + 1}]]
    if {$end < 0} {
        set end [string length $libraryText]
    }
    set offset [regexp -all \n [string range $libraryText 1 $start]]
    parseDeck [string range $libraryText $start $end] $libraryPath 0 $offset
    return 1
}

# FLATTENING
proc soa::flatNet {net prefix portMap} {
    variable globals
    variable padOf
    if {$net eq "0" || $net eq "gnd"} {
        return 0
    }
    if {[dict exists $portMap $net]} {
        return [dict get $portMap $net]
    }
    if {$prefix eq {} || $net in $globals} {
        return $net
    }
    set flat $prefix.$net

    # Magic names a piece of a resistively extracted net PORT__N.
    if {[regexp {^(.+)__[0-9]+$} $net -> port] && [dict exists $portMap $port]} {
        set outer [dict get $portMap $port]
        if {[dict exists $padOf $outer]} {
            dict set padOf $flat [dict get $padOf $outer]
        }
    }
    return $flat
}

proc soa::expand {elements prefix portMap stack} {
    variable subckts
    variable classOf
    variable devices
    variable unjudged
    variable padOf
    variable padKit

    foreach element $elements {
        lassign $element words where
        set name [lindex $words 0]
        set path [expr {$prefix eq {} ? $name : "$prefix.$name"}]
        set fields [positional $words]
        switch -- [string index $name 0] {
            m {
                lassign $fields - drain gate source body model
                regsub {(__model)?(\.[0-9]+)?$} $model {} base
                if {![dict exists $classOf $base]} {
                    fail "no SOA limit for model $model ($path, $where)"
                }
                addDevice $path $base [lrange $fields 1 4] $prefix $portMap
            }
            x {
                set cell [lindex $fields end]
                set nodes [lrange $fields 1 end-1]
                if {[dict exists $classOf $cell]} {
                    if {[llength $nodes] != 4} {
                        fail "$where: $cell needs four nodes (d g s b), $path has [llength $nodes]"
                    }
                    addDevice $path $cell $nodes $prefix $portMap
                    continue
                }
                if {[regexp {^sky130_fd_pr__(res|cap|pnp|npn|diode)_} $cell]} {
                    dict incr unjudged $cell
                    set onPads {}
                    foreach node $nodes {
                        set net [flatNet $node $prefix $portMap]
                        if {[dict exists $padOf $net]} {
                            lappend onPads [dict get $padOf $net]
                        }
                    }
                    foreach pad [lsort -unique $onPads] {
                        lappend padKit [list $path $cell $pad]
                    }
                    continue
                }
                if {[string match sky130_fd_pr__*fet_* $cell]} {
                    fail "no SOA limit for $cell ($path, $where)"
                }
                if {![dict exists $subckts $cell]
                        && !([string match sky130_fd_sc_hd__* $cell] && [libraryCell $cell])} {
                    fail "$where: $path instantiates $cell, which is neither defined nor a known device"
                }
                if {$cell in $stack} {
                    fail "$where: $cell instantiates itself"
                }
                set ports [dict get $subckts $cell ports]
                if {[llength $ports] != [llength $nodes]} {
                    fail "$where: $path has [llength $nodes] nodes but $cell has [llength $ports] ports"
                }
                set innerMap [dict create]
                foreach port $ports node $nodes {
                    dict set innerMap $port [flatNet $node $prefix $portMap]
                }
                expand [dict get $subckts $cell elements] $path $innerMap [linsert $stack end $cell]
            }
            default {
                dict incr unjudged [string index $name 0]
            }
        }
    }
}

proc soa::addDevice {path model nodes prefix portMap} {
    variable classOf
    variable devices
    set flat {}
    foreach node $nodes {
        lappend flat [flatNet $node $prefix $portMap]
    }
    set type [expr {[string match *pfet* $model] ? "p" : "n"}]
    lappend devices [list $path $model [dict get $classOf $model] $type {*}$flat]
}

# RAW FILES
# The reader keeps its channel and the text read past the end of an ASCII
# plot, which is consumed from an offset to avoid copying it line by line.
proc soa::rawLine {} {
    variable channel
    variable pending
    variable offset
    if {$offset < [string length $pending]} {
        set cut [string first \n $pending $offset]
        if {$cut < 0} {
            set line [string range $pending $offset end]
            set pending {}
            set offset 0
            if {[gets $channel more] >= 0} {
                append line $more
            }
        } else {
            set line [string range $pending $offset [expr {$cut - 1}]]
            set offset [expr {$cut + 1}]
        }
        return [list 1 [string trimright $line \r]]
    }
    if {[gets $channel line] < 0} {
        return {0 {}}
    }
    return [list 1 [string trimright $line \r]]
}

proc soa::takePending {} {
    variable pending
    variable offset
    set text [string range $pending $offset end]
    set pending {}
    set offset 0
    return $text
}

proc soa::readHeader {file first} {
    while 1 {
        lassign [rawLine] ok line
        if {!$ok} {
            return {}
        }
        if {[string trim $line] ne {}} {
            break
        }
    }
    if {![regexp {^Title:} $line]} {
        if {$first} {
            fail "$file is garbled: it does not begin with a Title line"
        }
        fail "$file is garbled: more data than the point count of a plot, or a plot with no Title line"
    }
    set header [dict create]
    while 1 {
        lassign [rawLine] ok line
        if {!$ok} {
            fail "$file is cut short inside a header"
        }
        if {[regexp {^Variables:\s*(.*)$} $line -> firstVariable]} {
            break
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):(.*)$} $line -> key value]} {
            fail "$file is garbled: unexpected header line \"$line\""
        }
        dict set header [string tolower $key] [string trim $value]
    }
    foreach key {plotname flags {no. variables} {no. points}} {
        if {![dict exists $header $key]} {
            fail "$file is garbled: a header has no \"$key\" line"
        }
    }
    set flags [string tolower [dict get $header flags]]
    if {[string match *complex* $flags]} {
        fail "$file holds complex values (plot [dict get $header plotname])"
    }
    if {$flags ne "real"} {
        fail "$file has flags \"$flags\", expected real"
    }
    set count [dict get $header {no. variables}]
    set points [dict get $header {no. points}]
    if {![string is integer -strict $count] || $count < 1
            || ![string is integer -strict $points] || $points < 0} {
        fail "$file is garbled: bad variable or point count"
    }

    # Variable list
    set names {}
    set types {}
    set line $firstVariable
    while 1 {
        if {[string trim $line] ne {}} {
            if {[regexp {^(Values|Binary):\s*$} $line -> format]} {
                break
            }
            if {![regexp {^\s*([0-9]+)\s+(\S+)\s+(\S+)} $line -> index name type]
                    || $index != [llength $names]} {
                fail "$file is garbled: bad variable line \"$line\""
            }
            lappend names [string tolower $name]
            lappend types [string tolower $type]
        }
        lassign [rawLine] ok line
        if {!$ok} {
            fail "$file is cut short inside a variable list"
        }
    }
    if {[llength $names] != $count} {
        fail "$file is garbled: [llength $names] variables listed, header says $count"
    }
    return [dict create plotname [dict get $header plotname] names $names types $types \
        count $count points $points format $format]
}

# Builds the loop that appends the wanted columns of a block of values to
# the lists ::soa::column::cINDEX and keeps their lowest and highest values
# in loINDEX and hiINDEX. Scalars are used because array elements are looked
# up by hash on every access. ASCII points carry their index first.
proc soa::extractor {count wanted ascii} {
    set names [lrepeat $count -]
    set links {}
    set body {}
    foreach index $wanted {
        lset names $index v$index
        foreach name [list c$index lo$index hi$index] {
            lappend links ::soa::column::$name $name
        }
        append body [string map [list @ $index] {
            lappend c@ $v@
            if {!($v@ <= $hi@ && $v@ >= $lo@)} {
                if {$v@ > $hi@} {set hi@ $v@}
                if {$v@ < $lo@} {set lo@ $v@}
                if {$v@ != $v@} {return -code error -errorcode {SOA VALUE} NaN}
            }
        }]
    }
    if {$ascii} {
        set names [linsert $names 0 index]
        set body "if {\$index != \$point} {return -code error -errorcode {SOA INDEX} \$index}\nincr point\n$body"
    }
    set script "foreach [list $names] \$values {$body}\nreturn \$point"
    if {$links ne {}} {
        set script "upvar #0 $links\n$script"
    }
    return [list {values point} $script ::soa]
}

proc soa::clearColumns {wanted} {
    namespace delete ::soa::column
    namespace eval ::soa::column {}
    foreach index $wanted {
        set ::soa::column::c$index {}
        set ::soa::column::lo$index Inf
        set ::soa::column::hi$index -Inf
    }
}

proc soa::readBinary {file plot wanted} {
    variable channel
    variable pending
    set count [dict get $plot count]
    set points [dict get $plot points]
    set size [expr {$count * $points * 8}]
    set data [takePending]
    if {[string length $data] > $size} {
        set pending [string range $data $size end]
        set data [string range $data 0 [expr {$size - 1}]]
    } else {
        # A garbled point count must not turn into one huge read.
        set rest [expr {$size - [string length $data]}]
        if {$rest > [file size $file] - [tell $channel]} {
            fail "$file is cut short: [dict get $plot plotname] should hold $points points of $count values"
        }
        append data [read $channel $rest]
    }
    if {[string length $data] != $size} {
        fail "$file is cut short: [dict get $plot plotname] should hold $points points of $count values"
    }
    if {$wanted eq {}} {
        return
    }
    set lambda [extractor $count $wanted 0]
    set block 4096
    for {set point 0} {$point < $points} {incr point $block} {
        set number [expr {min($block, $points - $point)}]
        binary scan $data @[expr {$point * $count * 8}]q[expr {$number * $count}] values
        if {[catch {apply $lambda $values $point} message options]} {
            if {[dict get $options -errorcode] ne {SOA VALUE}} {
                return -options $options $message
            }
            fail "$file holds a value that is not a number in [dict get $plot plotname]"
        }
    }
}

proc soa::readAscii {file plot wanted} {
    variable channel
    variable pending
    set count [dict get $plot count]
    set points [dict get $plot points]
    set lambda [extractor $count $wanted 1]
    set stride [expr {$count + 1}]
    set text [takePending]
    set left {}
    set point 0
    set done 0
    while {!$done} {
        # Whole lines only
        append text [read $channel 4000000]
        if {[eof $channel]} {
            set done 1
        } elseif {[gets $channel line] >= 0} {
            append text $line \n
        }

        # End of the values at the next plot
        set next [expr {[string match Title:* $text] ? 0 : [string first "\nTitle:" $text]}]
        if {$next >= 0} {
            set pending [string range $text $next end]
            set text [string range $text 0 [expr {$next - 1}]]
            set done 1
        }

        # Only number characters are let through, so the text is a valid list,
        # and lsearch -real then rejects any malformed number.
        if {[regexp {[^-+.0-9eE \t\r\n]} $text]
                || [catch {lsearch -all -real -exact [set values [list {*}$left {*}$text]] 1e300}]} {
            fail "$file is garbled: a value in [dict get $plot plotname] is not a number"
        }
        set text {}
        set whole [expr {[llength $values] / $stride * $stride}]
        if {$point + $whole / $stride > $points} {
            fail "$file is garbled: [dict get $plot plotname] holds more than its $points points"
        }
        if {[catch {apply $lambda [lrange $values 0 [expr {$whole - 1}]] $point} point options]} {
            if {[dict get $options -errorcode] ne {SOA INDEX}} {
                return -options $options $point
            }
            fail "$file is garbled: point index $point out of order"
        }
        set left [lrange $values $whole end]
    }
    if {$point != $points || $left ne {}} {
        fail "$file is cut short or garbled: [dict get $plot plotname] holds $point whole points, header says $points"
    }
}

proc soa::openRaw {file} {
    variable channel
    variable pending
    variable offset
    if {![file isfile $file] || [catch {open $file rb} channel]} {
        fail "cannot read raw file $file"
    }
    set pending {}
    set offset 0
}

# Calls judge with the time list and a dictionary of node lists for every
# transient plot of a raw file.
proc soa::eachPlot {file needed judge} {
    variable channel
    variable nodeUser
    namespace eval ::soa::column {}
    openRaw $file
    set plots 0
    set transient 0
    try {
        while {[set plot [readHeader $file [expr {$plots == 0}]]] ne {}} {
            incr plots
            set names [dict get $plot names]
            set isTransient [expr {[lindex $names 0] eq "time"}]
            set wanted {}
            set nodeColumn [dict create]
            if {$isTransient} {
                set wanted 0
                set columnOf [dict create]
                set index -1
                foreach name $names type [dict get $plot types] {
                    incr index
                    if {$type ne "voltage"} {
                        continue
                    }
                    regexp {^v\((.*)\)$} $name -> name
                    if {![dict exists $columnOf $name]} {
                        dict set columnOf $name $index
                    }
                }
                foreach node $needed {
                    if {![dict exists $columnOf $node]} {
                        fail "node $node of [dict get $nodeUser $node] is not in $file ([dict get $plot plotname])"
                    }
                    dict set nodeColumn $node [dict get $columnOf $node]
                    lappend wanted [dict get $columnOf $node]
                }
                set wanted [lsort -integer -unique $wanted]
            }
            clearColumns $wanted
            if {[dict get $plot format] eq "Binary"} {
                readBinary $file $plot $wanted
            } else {
                readAscii $file $plot $wanted
            }
            if {!$isTransient} {
                continue
            }
            if {[dict get $plot points] == 0} {
                fail "$file: [dict get $plot plotname] has no points"
            }
            incr transient
            set series [dict create]
            set bounds [dict create]
            dict for {node index} $nodeColumn {
                dict set series $node [set ::soa::column::c$index]
                set bound [list [set ::soa::column::lo$index] [set ::soa::column::hi$index]]
                if {[lindex $bound 0] < -1e30 || [lindex $bound 1] > 1e30} {
                    fail "node $node in $file holds a value that is not a finite number"
                }
                dict set bounds $node $bound
            }
            set times $::soa::column::c0
            clearColumns {}
            {*}$judge $file $times $series $bounds
        }
    } finally {
        close $channel
    }
    if {$plots == 0} {
        fail "$file holds no plot"
    }
    if {$transient == 0} {
        fail "$file has no time vector (no transient plot)"
    }
    return $transient
}

# JUDGING
# Returns the peak and duration of the longest stay beyond the limit that
# lasts long enough, or nothing. Crossings are interpolated linearly.
proc soa::longestStay {times values limit} {
    variable minimumTime

    # A stay of exactly the minimum time must count despite rounding in the
    # interpolated crossings.
    set shortest [expr {$minimumTime * (1 - 1e-9)}]
    set best {}
    set start {}
    set peak 0.0
    set bestPeak 0.0
    set bestTime 0.0
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    if {abs($previousValue) > $limit} {
        set start $previousTime
        set peak [expr {abs($previousValue)}]
    }
    foreach time $times value $values {
        if {$start ne {}} {
            if {($previousValue > 0 && $value > $limit) || ($previousValue < 0 && $value < -$limit)} {
                if {abs($value) > $peak} {
                    set peak [expr {abs($value)}]
                }
            } else {
                set edge [expr {$previousValue > 0 ? $limit : -$limit}]
                set end [expr {$previousTime + ($time - $previousTime) * ($previousValue - $edge) / ($previousValue - $value)}]
                if {$end - $start >= $shortest} {
                    set bestTime [expr {max($bestTime, $end - $start)}]
                    set bestPeak [expr {max($bestPeak, $peak)}]
                    set best 1
                }
                set start {}
                if {abs($value) > $limit} {
                    set edge [expr {-$edge}]
                    set start [expr {$previousTime + ($time - $previousTime) * ($previousValue - $edge) / ($previousValue - $value)}]
                    set peak [expr {abs($value)}]
                }
            }
        } elseif {abs($value) > $limit} {
            set edge [expr {$value > 0 ? $limit : -$limit}]
            set start [expr {$previousTime + ($time - $previousTime) * ($previousValue - $edge) / ($previousValue - $value)}]
            set peak [expr {abs($value)}]
        }
        set previousTime $time
        set previousValue $value
    }
    if {$start ne {} && $previousTime - $start >= $shortest} {
        set bestTime [expr {max($bestTime, $previousTime - $start)}]
        set bestPeak [expr {max($bestPeak, $peak)}]
        set best 1
    }
    if {$best eq {}} {
        return {}
    }
    return [list $bestPeak $bestTime]
}

proc soa::checkTime {times file} {
    set previous [lindex $times 0]
    foreach time $times {
        if {$time < $previous} {
            fail "$file is garbled: time runs backwards at $time s"
        }
        set previous $time
    }
}

proc soa::judgePlot {file times series bounds} {
    variable pairGroups
    variable junctionGroups
    variable violations
    variable forward

    checkTime $times $file
    dict set series 0 [lrepeat [llength $times] 0.0]
    dict set bounds 0 {0.0 0.0}

    # Terminal pairs
    dict for {key users} $pairGroups {
        lassign $key first second limit
        lassign [dict get $bounds $first] firstLow firstHigh
        lassign [dict get $bounds $second] secondLow secondHigh
        if {$firstHigh - $secondLow <= $limit && $secondHigh - $firstLow <= $limit} {
            continue
        }
        set difference [lmap a [dict get $series $first] b [dict get $series $second] {expr {$a - $b}}]
        set stay [longestStay $times $difference $limit]
        if {$stay eq {}} {
            continue
        }
        lassign $stay peak duration
        foreach user $users {
            set record [list $peak $duration $file]
            if {[dict exists $violations $user]} {
                lassign [dict get $violations $user] oldPeak oldDuration oldFile
                if {$peak <= $oldPeak} {
                    set record [list $oldPeak $oldDuration $oldFile]
                }
                lset record 1 [expr {max($duration, $oldDuration)}]
            }
            dict set violations $user $record
        }
    }

    # Pad junctions
    dict for {key users} $junctionGroups {
        lassign $key body diffusion type
        if {$type eq "n"} {
            set bias [lmap b [dict get $series $body] d [dict get $series $diffusion] {expr {$b - $d}}]
        } else {
            set bias [lmap b [dict get $series $body] d [dict get $series $diffusion] {expr {$d - $b}}]
        }
        set peak [lindex $bias 0]
        foreach value $bias {
            if {$value > $peak} {
                set peak $value
            }
        }
        if {$forward eq {} || $peak > [lindex $forward 0]} {
            set forward [list $peak [lindex $users 0] $file]
        }
    }
}

# MAIN
proc soa::main {arguments} {
    variable devices
    variable padOf
    variable unjudged
    variable padKit
    variable notes
    variable topElements
    variable openSubckts
    variable gateLimit
    variable drainLimit
    variable nodeUser
    variable pairGroups
    variable junctionGroups
    variable violations
    variable forward
    global env

    # Options
    set pads {padp padn}
    set netlist {}
    set raws {}
    set thickPads 0
    set netlistOnly 0
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        switch -glob -- $argument {
            -pads - -netlist {
                if {$index + 1 >= [llength $arguments]} {
                    fail "$argument needs a value"
                }
                set [string range $argument 1 end] [lindex $arguments [incr index]]
            }
            -thick-pads {
                set thickPads 1
            }
            -netlist-only {
                set netlistOnly 1
            }
            -- {
                lappend raws {*}[lrange $arguments [incr index] end]
                break
            }
            -* {
                fail "unknown option $argument"
            }
            default {
                lappend raws $argument
            }
        }
    }
    set pads [string tolower $pads]
    if {[llength $pads] == 0} {
        fail "no pad named"
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : {}}]
    if {$netlist eq {}} {
        if {$folder eq {}} {
            fail "no netlist given and SIGNOFF_DIR is not set"
        }
        set netlist [file join $folder run.sp]
    }
    if {$netlistOnly} {
        if {$raws ne {}} {
            fail "-netlist-only reads no raw file, but [lindex $raws 0] was given"
        }
    } elseif {$raws eq {}} {
        if {$folder eq {}} {
            fail "no raw file given and SIGNOFF_DIR is not set"
        }
        set raws [lsort [glob -nocomplain -types f -directory $folder soa*.raw]]
        if {$raws eq {}} {
            fail "no soa*.raw file in $folder"
        }
    }

    # Netlist
    readDeck $netlist 1
    if {$openSubckts ne {}} {
        fail "no .ends for [lindex $openSubckts end 0] ([lindex $openSubckts end 3])"
    }
    foreach pad $pads {
        dict set padOf $pad $pad
    }
    expand $topElements {} {} {}
    foreach line $notes {
        note $line
    }

    # Pairs and junctions
    set pairGroups [dict create]
    set junctionGroups [dict create]
    set nodeUser [dict create]
    set classCount {core 0 thick 0}
    foreach device $devices {
        lassign $device path model class type drain gate source body
        dict incr classCount $class
        foreach node [list $drain $gate $source $body] {
            if {$node ne "0" && ![dict exists $nodeUser $node]} {
                dict set nodeUser $node $path
            }
        }
        set gateVolts [dict get $gateLimit $class]
        set drainVolts [dict get $drainLimit $class]
        dict lappend pairGroups [list $gate $source $gateVolts] [list $path vgs]
        dict lappend pairGroups [list $gate $drain $gateVolts] [list $path vgd]
        dict lappend pairGroups [list $drain $source $drainVolts] [list $path vds]
        foreach terminal {drain source} node [list $drain $source] {
            if {[dict exists $padOf $node]} {
                dict lappend junctionGroups [list $body $node $type] [list $path $terminal $node]
            }
        }
    }
    note "judged [dict get $classCount core] core and [plural [dict get $classCount thick] "thick device"] in $netlist"
    if {[dict size $unjudged] > 0} {
        set kinds {}
        dict for {kind number} [lsort -stride 2 $unjudged] {
            if {[string length $kind] == 1} {
                lappend kinds [plural $number "[string toupper $kind] element"]
            } else {
                lappend kinds "$number $kind"
            }
        }
        note "not judged, no limit: [join $kinds {, }]"
    }

    # Pad-facing devices
    # A device faces a pad by its gate, drain or source. Only a drain or
    # source gives a junction, so a pad faced by gates alone adds nothing
    # to the forward bias.
    set facing [dict create]
    set junctionPads [dict create]
    set onPad {}
    foreach pad $pads {
        dict set facing $pad [dict create]
        dict set junctionPads $pad 0
    }
    foreach device $devices {
        lassign $device path model class type drain gate source body
        foreach terminal {drain gate source body} node [list $drain $gate $source $body] {
            if {![dict exists $padOf $node]} {
                continue
            }
            set pad [dict get $padOf $node]
            lappend onPad [list $path $model $class "$terminal on $pad"]
            if {$terminal ne "body"} {
                dict set facing $pad $path $class
            }
            if {$terminal in {drain source}} {
                dict set junctionPads $pad 1
            }
        }
    }
    foreach entry $padKit {
        lassign $entry path cell pad
        lappend onPad [list $path $cell none "on $pad"]
    }
    dict for {pad faced} $facing {
        if {[dict size $faced] == 0} {
            fail "no MOS gate, drain or source is on pad $pad"
        }
        set counts {}
        foreach class {core thick} {
            set number [llength [lsearch -all -exact [dict values $faced] $class]]
            if {$number > 0} {
                lappend counts "$number $class"
            }
        }
        lassign [lindex $counts end] number class
        lset counts end [plural $number "$class device"]
        note "pad $pad faces [join $counts { and }]"
    }
    foreach entry $padKit {
        lassign $entry path cell pad
        note "pad $pad touches $path, a $cell with no SOA class"
    }

    # Thick-oxide rule
    if {$thickPads} {
        set others {}
        foreach entry $onPad {
            lassign $entry path model class where
            if {$class ne "thick"} {
                lappend others "$path ($model) $where"
            }
        }
        if {$others ne {}} {
            fail "not a thick-oxide device, but on a pad: [join $others {, }]"
        }
        note "every device on a pad is a thick-oxide device"
    }

    # Forward bias pads
    set withJunctions [dict keys [dict filter $junctionPads value 1]]
    if {$withJunctions eq {}} {
        note "no pad faces a MOS drain or source, so no junction forward bias is formed and soa_forward_mv is not printed"
    } else {
        dict for {pad hasJunction} $junctionPads {
            if {!$hasJunction} {
                note "pad $pad faces gates only, so soa_forward_mv comes from [join $withJunctions { and }]"
            }
        }
    }
    if {$netlistOnly} {
        note "netlist only, no run judged"
        return
    }

    # Runs
    set violations [dict create]
    set forward {}
    set needed [lsort [dict keys $nodeUser]]
    set plots 0
    foreach raw $raws {
        incr plots [eachPlot $raw $needed soa::judgePlot]
    }
    note "read [plural $plots "transient plot"] from [plural [llength $raws] "raw file"]"

    # Report
    foreach user [lsort [dict keys $violations]] {
        lassign [dict get $violations $user] peak duration file
        note [format "violation %s %s peak %.2f V for %.2f ns in %s" {*}$user \
            $peak [expr {$duration * 1e9}] [file tail $file]]
    }
    set figures [list "soa_violations = [dict size $violations]"]
    if {$junctionGroups ne {}} {
        if {$forward eq {}} {
            fail "no junction forward bias was formed"
        }
        lassign $forward peak user file
        set millivolts [format %.1f [expr {$peak * 1000}]]
        if {$millivolts == 0} {
            set millivolts 0.0
        }
        lassign $user path terminal net
        note "largest junction forward bias of a pad-facing device at $path $terminal ($net) in [file tail $file]"
        lappend figures "soa_forward_mv = $millivolts"
    }
    puts [join $figures \n]
}

if {[catch {soa::main $argv} message options]} {
    if {[dict get $options -errorcode] ne "SOA"} {
        set message "internal: $message"
    }
    puts "error: $message"
    exit 1
}
exit 0
