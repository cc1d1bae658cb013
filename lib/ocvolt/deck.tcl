package provide ocvolt::deck 1.0
package require ocvolt::corners
package require ocvolt::cell

namespace eval ocvolt::deck {
    variable templates
    variable first_delay 100e-12
    variable first_slew 30e-12
    variable settle 0.02
    variable probe_window 200e-9
    variable probe_steps 200
    variable probe_ratio 3.0
    variable ramp_steps 50
}

proc ocvolt::deck::template {name} {
    variable templates
    set path [ocvolt::path decks $name]
    if {[info exists templates($path)]} {
        return $templates($path)
    }
    if {![file exists $path]} {
        ocvolt::fail "deck template $path is missing"
    }
    set channel [open $path]
    set templates($path) [read $channel]
    close $channel
    return $templates($path)
}

proc ocvolt::deck::fill {text values} {
    set map {}
    dict for {key value} $values {
        lappend map "@$key@" $value
    }
    set filled [string map $map $text]
    if {[regexp {@[A-Z][A-Z0-9]*@} $filled placeholder]} {
        ocvolt::fail "deck template leaves $placeholder unfilled"
    }
    return $filled
}

proc ocvolt::deck::number {value} {
    return [format %.6g $value]
}

# model lines of one process: the FET part of the combined section
proc ocvolt::deck::models {process} {
    set library [ocvolt::corners::models]
    if {![file exists $library]} {
        ocvolt::fail "model library $library is missing"
    }
    set directory [file dirname $library]
    set channel [open $library]
    set text [read $channel]
    close $channel
    if {![regexp -lineanchor "^\\.lib $process\$\n(.*?)^\\.endl $process\$" $text -> section]} {
        ocvolt::fail "section $process is missing from $library"
    }
    set lines {}
    set files {}
    foreach line [split $section \n] {
        if {[string match .param* $line]} {
            lappend lines $line
        } elseif {[regexp {^\.include\s+(continuous/(parameters_\S+|models_global\.spice|models_fet\.spice))} $line -> relative]} {
            set path [file join $directory $relative]
            lappend lines ".include \"$path\""
            lappend files $path
        }
    }
    if {[llength $files] < 3} {
        ocvolt::fail "section $process of $library has no FET model includes"
    }
    return [list [join $lines \n] $files]
}

proc ocvolt::deck::node {port} {
    return [string tolower $port]
}

proc ocvolt::deck::sense_in_state {cell pin output state} {
    set low [dict merge $state [list $pin 0]]
    set high [dict merge $state [list $pin 1]]
    set tree [ocvolt::cell::parse_function [dict get $cell function $output] [dict get $cell inputs]]
    set before [ocvolt::cell::value $tree $low]
    set after [ocvolt::cell::value $tree $high]
    if {$before == $after} {
        ocvolt::fail "side state $state does not sensitise $pin to $output"
    }
    return [expr {$after ? "positive" : "negative"}]
}

proc ocvolt::deck::constant {pin level} {
    set source v[node $pin]
    return "alter @$source\[pwl\] = \[ 0 $level 1 $level \]"
}

# one measured point: an input edge each way, each in its own transient with its own step
proc ocvolt::deck::point {key cell arc state corner slew load firstrow firstcolumn ratio {setsides 0}} {
    set vdd [dict get $corner vdd]
    set pin [dict get $arc related_pin]
    set output [dict get $arc pin]
    set direction [sense_in_state $cell $pin $output $state]
    set derate [dict get $corner derate]
    set span [expr {[dict get $corner slew_upper_rise] - [dict get $corner slew_lower_rise]}]
    set ramp [expr {$slew * $derate / $span}]

    # the other outputs carry only the cell's own capacitance
    set sides {}
    if {$firstcolumn || $setsides} {
        dict for {side level} $state {
            lappend sides [constant $side [number [expr {$level * $vdd}]]]
        }
        foreach other [dict get $cell outputs] {
            if {$other ne $output} {
                lappend sides "alter @cload_[node $other]\[capacitance\] = 0"
            }
        }
    }
    set estimate {}
    set keep {}
    foreach edge {rise fall} {
        if {$firstcolumn && $firstrow} {
            lappend estimate "set de_${edge}_v = $ocvolt::deck::first_delay" "set se_${edge}_v = $ocvolt::deck::first_slew"
        } elseif {$firstcolumn} {
            lappend estimate "set de_${edge}_v = \"\$row_de_${edge}_v\"" "set se_${edge}_v = \"\$row_se_${edge}_v\""
        } else {
            lappend estimate "let grown = \$de_${edge}_v*[number $ratio]" "set de_${edge}_v = \"\$&grown\""
        }
        if {$firstcolumn} {
            lappend keep "set row_de_${edge}_v = \"\$de_${edge}_v\"" "set row_se_${edge}_v = \"\$se_${edge}_v\""
        }
    }

    set edges {}
    set probes {}
    set number 0
    foreach inedge {rise fall} {
        incr number
        set rising [expr {$inedge eq "rise"}]
        set outrising [expr {$direction eq "positive" ? $rising : !$rising}]
        set edge [expr {$outrising ? "rise" : "fall"}]
        if {$outrising} {
            set slewfrom [dict get $corner slew_lower_rise]
            set slewto [dict get $corner slew_upper_rise]
        } else {
            set slewfrom [dict get $corner slew_upper_fall]
            set slewto [dict get $corner slew_lower_fall]
        }
        set levels [dict create EDGE $edge SOURCE v[node $pin] PIN [node $pin] OUT [node $output] \
            FROM [number [expr {(1 - $rising) * $vdd}]] TO [number [expr {$rising * $vdd}]] \
            INLEVEL [number [expr {[dict get $corner in_$inedge] * $vdd}]] INEDGE $inedge \
            OUTLEVEL [number [expr {[dict get $corner out_$edge] * $vdd}]] \
            SLEWFROM [number [expr {$slewfrom * $vdd}]] SLEWTO [number [expr {$slewto * $vdd}]]]
        if {($firstcolumn && $firstrow) || $ratio > $ocvolt::deck::probe_ratio} {
            set step [expr {$ocvolt::deck::probe_window / $ocvolt::deck::probe_steps}]
            lappend probes [fill [template probe.cmd] [dict merge $levels [dict create \
                RAMP [number $ramp] RAMP2 [number [expr {2 * $ramp}]] PROBESTEP [number $step] \
                PROBESTOP [number [expr {2 * $ramp + $ocvolt::deck::probe_window}]]]]]
        }
        set try [fill [template try.cmd] [dict merge $levels [dict create RAMP [number $ramp] \
            STEPFLOOR [number [expr {$ramp / $ocvolt::deck::ramp_steps}]] \
            START [number [expr {(1 - $outrising) * $vdd}]] END [number [expr {$outrising * $vdd}]] \
            SETTLE [number [expr {$ocvolt::deck::settle * $vdd}]]]]]
        lappend edges [fill [template edge.cmd] [dict merge $levels [dict create TRY $try N $number \
            VDD [number $vdd] SIGN [expr {$rising ? "-" : ""}] \
            LOADENERGY [number [expr {$outrising ? $load * $vdd * $vdd : 0}]]]]]
    }
    return [fill [template point.cmd] [dict create KEY $key SIDES [join $sides \n] \
        LOAD cload_[node $output] CLOAD [number $load] ESTIMATE [join [concat $estimate $probes] \n] \
        EDGE1 [lindex $edges 0] EDGE2 [lindex $edges 1] KEEP [join $keep \n]]]
}

proc ocvolt::deck::leakage {key cell vector corner devices} {
    set vdd [dict get $corner vdd]
    set state {}
    set currents {}
    set echo {}
    dict for {pin level} $vector {
        lappend state [constant $pin [number [expr {$level * $vdd}]]]
        set name i_[node $pin]
        lappend currents "let $name = i(v[node $pin])"
        lappend echo "in_$pin \$&$name"
    }
    set gate {}
    set junction {}
    foreach device $devices {
        set instance "@m.xdut.[string tolower [dict get $device name]].m[dict get $device model]"
        foreach part {igs igd igcs igcd igb} {
            lappend gate "$instance\[$part\]"
        }
        foreach part {ibd ibs} {
            lappend junction "abs($instance\[$part\])"
        }
    }
    if {![llength $gate]} {
        set gate 0
        set junction 0
    }
    return [fill [template leakage.cmd] [dict create KEY $key STATE [join $state \n] \
        INPUTCURRENTS [join $currents \n] INPUTECHO [join $echo] \
        GATE [join $gate " + "] JUNCTION [join $junction " + "]]]
}

# one session: a cell, a flavour and a process, over its operating points
#   plan: corners (corner dicts of one process), points (corner name -> {arc index, state} -> list of
#   {slew load}), leakage (0 or 1), purpose
proc ocvolt::deck::session {cell netlist plan} {
    set process [lsort -unique [lmap corner [dict get $plan corners] {dict get $corner process}]]
    if {[llength $process] != 1} {
        ocvolt::fail "a session holds one process, not $process"
    }
    lassign [models $process] modellines modelfiles

    set inputs {}
    foreach pin [dict get $cell inputs] {
        lappend inputs "v[node $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    set outputs {}
    foreach pin [dict get $cell outputs] {
        lappend outputs "cload_[node $pin] [node $pin] 0 1f"
    }
    set ports [lmap port [dict get $netlist ports] {node $port}]

    set body {}
    foreach corner [dict get $plan corners] {
        set name [dict get $corner name]
        lappend body [fill [template corner.cmd] [dict create CORNER $name \
            TEMP [number [dict get $corner temp]] VDD [number [dict get $corner vdd]]]]
        set arcs [dict get $cell arcs]
        set byarc [dict create]
        if {[dict exists $plan points $name]} {
            dict for {arcstate points} [dict get $plan points $name] {
                dict lappend byarc [lindex $arcstate 0] [list [lindex $arcstate 1] $points]
            }
        }

        # point by point, each side state of an arc in turn, so that a state's first estimate is the
        # state measured just before it at the same point
        foreach arcindex [lsort -integer [dict keys $byarc]] {
            set entries [dict get $byarc $arcindex]
            set arc [lindex $arcs $arcindex]
            set points [lindex $entries 0 1]
            foreach entry $entries {
                if {[lsort [lindex $entry 1]] ne [lsort $points]} {
                    ocvolt::fail "the side states of [dict get $arc related_pin] to [dict get $arc pin] are given different points"
                }
            }
            set several [expr {[llength $entries] > 1}]
            set ordered [lsort -real -index 0 [lsort -real -index 1 $points]]
            set firstslew [lindex $ordered 0 0]
            set previous {}
            foreach point $ordered {
                set slew [number [lindex $point 0]]
                set load [number [lindex $point 1]]
                set first [expr {$previous eq "" || $slew != [lindex $previous 0]}]
                set ratio 1.0
                if {!$first} {
                    set ratio [expr {max(1.0, $load / [lindex $previous 1])}]
                } elseif {$previous ne ""} {
                    set ratio [expr {max(1.0, $slew / $rowslew)}]
                }
                if {$first} {
                    set rowslew $slew
                }
                set firstrow [expr {$slew == $firstslew}]
                set leading 1
                foreach entry $entries {
                    set stateindex [lindex $entry 0]
                    set state [lindex [dict get $arc side_states] $stateindex]
                    set key [list $name [dict get $arc related_pin] [dict get $arc pin] $stateindex $slew $load]
                    if {$leading} {
                        lappend body [point $key $cell $arc $state $corner $slew $load $firstrow $first $ratio $several]
                    } else {
                        lappend body [point $key $cell $arc $state $corner $slew $load 0 0 1.0 1]
                    }
                    set leading 0
                }
                set previous $point
            }
        }
        if {[dict get $plan leakage]} {
            foreach vector [ocvolt::cell::vectors [dict get $cell inputs]] {
                set key [list $name [join [dict values $vector] ""]]
                lappend body [leakage $key $cell $vector $corner [dict get $netlist devices]]
            }
        }
    }

    set first [lindex [dict get $plan corners] 0]
    set text [fill [template session.sp] [dict create CELL [dict get $cell name] \
        PROCESS $process PURPOSE [dict get $plan purpose] MODELS $modellines \
        PORTS [join $ports] SUBCKT [dict get $netlist subckt] VDD [number [dict get $first vdd]] \
        INPUTS [join $inputs \n] LOADS [join $outputs \n] BODY [join $body \n]]]
    return [list $text $modelfiles]
}
