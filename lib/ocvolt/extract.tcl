package provide ocvolt::extract 1.0
package require ocvolt
package require ocvolt::corners
package require ocvolt::netlist

namespace eval ocvolt::extract {
    variable library sky130_fd_sc_hd
    variable magic magic
    variable limit 120
}

proc ocvolt::extract::mag {base} {
    variable library
    return [ocvolt::corners::pdk sky130A libs.ref $library mag ${library}__$base.mag]
}

proc ocvolt::extract::main {args} {
    if {[llength $args] == 0} {
        ocvolt::fail "usage: ocvolt extract CELL..."
    }
    foreach base $args {
        set started [clock milliseconds]
        set file [cell $base]
        set count [llength [dict get [ocvolt::netlist::read $file] devices]]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        ocvolt::say "extract $base: $count devices, [ocvolt::relative $file], [format %.1f $seconds] s"
    }
    return 0
}

proc ocvolt::extract::cell {base {build ""}} {
    variable library
    variable magic
    variable limit
    if {$build eq ""} {
        set build [ocvolt::build_path]
    }
    set layout [mag $base]
    if {![file isfile $layout]} {
        ocvolt::fail "layout $layout not found"
    }
    set rcfile [ocvolt::corners::pdk sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} {
        ocvolt::fail "Magic startup file $rcfile not found"
    }
    foreach tool [list $magic timeout env] {
        if {[auto_execok $tool] eq ""} {
            ocvolt::fail "$tool not found on PATH"
        }
    }
    set template [ocvolt::path decks extract.tcl]
    if {![file isfile $template]} {
        ocvolt::fail "Magic script template $template not found"
    }

    # clean run folder and no stale netlist
    set name ${library}__$base
    set run [file normalize [file join $build extract $base]]
    set target [file join $build netlists $name.spice]
    file delete -force $run $target
    file mkdir $run [file dirname $target]

    set channel [open $template]
    set script [read $channel]
    close $channel
    set output [file join $run $name.spice]
    set script [string map [list @RUN@ $run @MAG@ [file normalize $layout] @NETLIST@ $output] $script]
    set channel [open [file join $run extract.tcl] w]
    puts -nonewline $channel $script
    close $channel

    # magic writes the .ext next to the layout unless told otherwise, so the
    # script sets the extract path and magic runs inside the run folder
    set log [file join $run magic.log]
    set here [pwd]
    cd $run
    try {
        set status [catch {
            exec timeout $limit env PDK_ROOT=[ocvolt::corners::pdk] $magic -dnull -noconsole \
                -rcfile $rcfile extract.tcl < /dev/null >& $log
        } message options]
    } finally {
        cd $here
    }
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && $code == 124} {
            ocvolt::fail "Magic did not finish $name within $limit s; see $log"
        }
        ocvolt::fail "Magic failed on $layout ($message); see $log"
    }
    if {![file isfile $output]} {
        ocvolt::fail "Magic wrote no netlist for $layout; see $log"
    }

    set netlist [ocvolt::netlist::read $output]
    if {[dict get $netlist subckt] ne $name} {
        ocvolt::fail "$output holds subcircuit [dict get $netlist subckt], not $name"
    }
    if {[llength [dict get $netlist devices]] == 0} {
        ocvolt::fail "$output holds no transistor"
    }
    set channel [open $target w]
    puts -nonewline $channel [canonical [ocvolt::read_text $output]]
    close $channel
    return $target
}

# Magic lists the coupling capacitors in a different order on each run, so they are sorted by
# their nodes and numbered again; the netlist, and every key made from it, is then the same each time
proc ocvolt::extract::canonical {text} {
    set lines {}
    set capacitors {}
    set place -1
    foreach line [split $text \n] {
        if {[regexp {^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            if {$place < 0} {
                set place [llength $lines]
            }
            lappend capacitors [list {*}[lsort [list $first $second]] $value]
            continue
        }
        lappend lines $line
    }
    if {$place < 0} {
        return $text
    }
    set number 0
    set sorted {}
    foreach capacitor [lsort -dictionary $capacitors] {
        lappend sorted "C$number [join $capacitor { }]"
        incr number
    }
    return [join [linsert $lines $place {*}$sorted] \n]
}

proc ocvolt::extract::area {base} {
    set layout [mag $base]
    if {![file isfile $layout]} {
        ocvolt::fail "layout $layout not found"
    }
    set channel [open $layout]
    set text [read $channel]
    close $channel
    if {![regexp -line {^tech\s+(\S+)} $text -> tech]} {
        ocvolt::fail "$layout names no technology"
    }
    set numerator 1
    set denominator 1
    regexp -line {^magscale\s+([0-9]+)\s+([0-9]+)} $text -> numerator denominator
    if {![regexp -line {^string\s+FIXED_BBOX\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(-?[0-9]+)\s*$} $text -> left bottom right top]} {
        ocvolt::fail "$layout has no FIXED_BBOX property"
    }

    set unit [expr {[lambda $tech] * $numerator / double($denominator) / 1000.0}]
    set area [expr {($right - $left) * ($top - $bottom) * $unit * $unit}]
    return [expr {round($area * 1e6) / 1e6}]
}

# nanometres per lambda from the first cifoutput style of the technology
proc ocvolt::extract::lambda {tech} {
    set file [ocvolt::corners::pdk sky130A libs.tech magic $tech.tech]
    if {![file isfile $file]} {
        ocvolt::fail "Magic technology file $file not found"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set start [lindex [regexp -inline -indices -line {^cifoutput\s*$} $text] 0 0]
    if {$start eq "" || ![regexp -start $start -line {^\s*scalefactor\s+([0-9.]+)\s*(nanometers|angstroms)?\s*$} $text -> factor unit]} {
        ocvolt::fail "$file has no cifoutput scalefactor"
    }
    switch -- $unit {
        nanometers {return $factor}
        angstroms {return [expr {$factor / 10.0}]}
        default {return [expr {$factor * 10.0}]}
    }
}
