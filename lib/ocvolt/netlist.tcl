package provide ocvolt::netlist 1.0
package require ocvolt
package require ocvolt::corners

namespace eval ocvolt::netlist {
    # faster flavours of each model, fastest first
    variable faster {
        nfet_01v8 {nfet_01v8_lvt}
        pfet_01v8_hvt {pfet_01v8_lvt pfet_01v8}
        pfet_01v8 {pfet_01v8_lvt}
    }
    variable bins ""
}

proc ocvolt::netlist::statements {text source} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words {}
        set places {}
        foreach range [regexp -all -inline -indices {\S+} $line] {
            lassign $range start end
            lappend words [string range $line $start $end]
            lappend places [list [expr {$number - 1}] $start $end]
        }
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue

        if {[string index [lindex $words 0] 0] eq "+"} {
            if {[llength $statements] == 0} {
                ocvolt::fail "$source line $number: continuation with no line before it"
            }
            lassign [lindex $places 0] row start end
            if {[lindex $words 0] eq "+"} {
                set words [lrange $words 1 end]
                set places [lrange $places 1 end]
            } else {
                lset words 0 [string range [lindex $words 0] 1 end]
                lset places 0 [list $row [expr {$start + 1}] $end]
            }
            set last [lindex $statements end]
            dict lappend last words {*}$words
            dict lappend last places {*}$places
            lset statements end $last
        } else {
            lappend statements [dict create number $number words $words places $places]
        }
    }
    return $statements
}

proc ocvolt::netlist::structure {text source} {
    set subckt ""
    set ports {}
    set devices {}
    set inside 0
    set closed 0
    set places [dict create models [dict create]]
    foreach statement [statements $text $source] {
        set words [dict get $statement words]
        set number [dict get $statement number]
        set first [string tolower [lindex $words 0]]

        if {$first eq ".subckt"} {
            if {$subckt ne ""} {
                ocvolt::fail "$source holds several subcircuits (line $number); one is expected"
            }
            if {[llength $words] < 2} {
                ocvolt::fail "$source line $number: .subckt without a name"
            }
            set subckt [lindex $words 1]
            set ports [lrange $words 2 end]
            if {[lsearch -glob $ports *=*] >= 0} {
                ocvolt::fail "$source line $number: parameters on the .subckt line are not read"
            }
            dict set places subckt [lindex [dict get $statement places] 1]
            set inside 1
        } elseif {$first eq ".ends"} {
            if {!$inside} {
                ocvolt::fail "$source line $number: .ends without .subckt"
            }
            if {[llength $words] > 1} {
                dict set places ends [lindex [dict get $statement places] 1]
            }
            set inside 0
            set closed 1
        } elseif {$first eq ".end" && !$inside} {
            continue
        } elseif {$inside && [string index $first 0] eq "x"} {
            set device [device $words $source $number]
            dict set places models [dict get $device name] [lindex [dict get $statement places] 5]
            lappend devices $device
        } elseif {$inside && [string index $first 0] eq "c" && [llength $words] == 4
                  && [regexp {^[0-9.eE+-]+[a-zA-Z]*$} [lindex $words 3]]} {
            continue
        } else {
            ocvolt::fail "$source line $number: cannot read \"[join $words]\""
        }
    }
    if {$subckt eq ""} {
        ocvolt::fail "$source holds no subcircuit"
    }
    if {!$closed} {
        ocvolt::fail "$source: subcircuit $subckt has no .ends"
    }
    return [dict create subckt $subckt ports $ports devices $devices places $places]
}

proc ocvolt::netlist::device {words source number} {
    set name [lindex $words 0]
    set positional {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params] > 0} {
            ocvolt::fail "$source line $number: $name has \"$word\" after its parameters"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != 5} {
        ocvolt::fail "$source line $number: $name has [expr {[llength $positional] - 1}] nodes; a transistor has 4"
    }
    foreach key {w l} {
        if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
            ocvolt::fail "$source line $number: $name has no numeric $key"
        }
    }
    lassign $positional drain gate source_node bulk model
    return [dict create name $name nodes [dict create d $drain g $gate s $source_node b $bulk] \
        model $model params $params]
}

proc ocvolt::netlist::read {file} {
    if {![file isfile $file]} {
        ocvolt::fail "netlist $file not found"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    set netlist [dict remove [structure $text $file] places]
    dict set netlist text $text
    return $netlist
}

proc ocvolt::netlist::flavours {file} {
    set flavours [dict create]
    foreach device [dict get [read $file] devices] {
        dict set flavours [dict get $device name] [dict get $device model]
    }
    return $flavours
}

proc ocvolt::netlist::remodel {text name models} {
    set places [dict get [structure $text "netlist text"] places]
    set edits [list [list {*}[dict get $places subckt] $name]]
    if {[dict exists $places ends]} {
        lappend edits [list {*}[dict get $places ends] $name]
    }
    dict for {device model} $models {
        if {![dict exists $places models $device]} {
            ocvolt::fail "netlist text has no device $device"
        }
        lappend edits [list {*}[dict get $places models $device] $model]
    }

    # apply from the end of each line so that earlier places stay valid
    set lines [split $text \n]
    foreach edit [lsort -integer -decreasing -index 1 [lsort -integer -index 0 $edits]] {
        lassign $edit row start end word
        lset lines $row [string replace [lindex $lines $row] $start $end $word]
    }
    return [join $lines \n]
}

proc ocvolt::netlist::load_bins {} {
    variable bins
    variable faster
    if {$bins ne ""} {
        return $bins
    }
    set file [ocvolt::corners::pdk sky130A libs.tech combined continuous models_fet.spice]
    if {![file isfile $file]} {
        ocvolt::fail "device models $file not found"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel

    set found [dict create]
    foreach model [lsort -unique [concat {*}[dict values $faster]]] {
        set start [string first "sky130_fd_pr__$model " $text]
        while {$start >= 0 && ![regexp {^\.subckt\s+$} [string range $text [string last \n $text $start]+1 $start-1]]} {
            set start [string first "sky130_fd_pr__$model " $text $start+1]
        }
        if {$start < 0} {
            ocvolt::fail "$file has no subcircuit sky130_fd_pr__$model"
        }
        set end [string first "\n.ends" $text $start]
        set block [string range $text $start $end]

        set cards [regexp -all -inline -indices -line {^\.model\s+\S+\s+[np]mos} $block]
        lappend cards [list [string length $block] 0]
        set limits {}
        foreach card [lrange $cards 0 end-1] next [lrange $cards 1 end] {
            set body [string range $block [lindex $card 0] [lindex $next 0]-1]
            set bin {}
            foreach key {lmin lmax wmin wmax} {
                if {![regexp -nocase "\[\\s+\]$key\\s*=\\s*(\[-+0-9.eE\]+)" $body -> value]} {
                    ocvolt::fail "$file: a model card of sky130_fd_pr__$model has no $key"
                }
                lappend bin $value
            }
            lappend limits $bin
        }
        if {[llength $limits] == 0} {
            ocvolt::fail "$file: sky130_fd_pr__$model has no model bins"
        }
        dict set found $model $limits
    }
    set bins $found
    return $bins
}

# a size on a bin's upper limit belongs to the next bin, by the rule min <= value < max
proc ocvolt::netlist::in_bin {value low high} {
    set tolerance [expr {1e-9 * $value}]
    return [expr {$value > $low - $tolerance && $value < $high - $tolerance}]
}

proc ocvolt::netlist::has_bin {model width length} {
    set width [expr {$width * 1e-6}]
    set length [expr {$length * 1e-6}]
    foreach bin [dict get [load_bins] $model] {
        lassign $bin lmin lmax wmin wmax
        if {[in_bin $length $lmin $lmax] && [in_bin $width $wmin $wmax]} {
            return 1
        }
    }
    return 0
}

proc ocvolt::netlist::fast_model {model width length} {
    variable faster
    foreach value [list $width $length] {
        if {![string is double -strict $value] || $value <= 0} {
            ocvolt::fail "device size \"$value\" is not a positive number of um"
        }
    }
    set prefix ""
    set flavour $model
    if {[string match sky130_fd_pr__* $model]} {
        set prefix sky130_fd_pr__
        set flavour [string range $model [string length $prefix] end]
    }
    if {![dict exists $faster $flavour]} {
        return $model
    }
    foreach candidate [dict get $faster $flavour] {
        if {[has_bin $candidate $width $length]} {
            return $prefix$candidate
        }
    }
    return $model
}

# each device's model in the twin: the fastest flavour with a bin at its size
proc ocvolt::netlist::twin_models {netlist} {
    set models [dict create]
    foreach device [dict get $netlist devices] {
        dict set models [dict get $device name] [fast_model [dict get $device model] \
            [dict get $device params w] [dict get $device params l]]
    }
    return $models
}

# a netlist of the same cell with the given device models, under a new subcircuit name, written to path
proc ocvolt::netlist::derive {source name models path} {
    set text [remodel [ocvolt::read_text $source] $name $models]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
