package provide ocvolt::checkleakage 1.0
package require ocvolt::check
package require ocvolt::corners
package require ocvolt::cell
package require ocvolt::netlist
package require ocvolt::deck
package require ocvolt::runner
package require ocvolt::cache
package require ocvolt::liberty
package require ocvolt::build

namespace eval ocvolt::check {
    variable confirm_fraction 0.1
    variable power_units {W 1.0 mW 1e-3 uW 1e-6 nW 1e-9 pW 1e-12 fW 1e-15}
}

proc ocvolt::check::power_unit {library} {
    variable power_units
    set unit [ocvolt::liberty::attribute $library leakage_power_unit]
    if {![regexp {^([0-9.]+)\s*([a-zA-Z]+)$} $unit -> scale name] || ![dict exists $power_units $name]} {
        ocvolt::fail "unreadable leakage_power_unit \"$unit\""
    }
    return [expr {$scale * [dict get $power_units $name]}]
}

# base and flavour of a cell name that the flow writes
proc ocvolt::check::cell_origin {name} {
    foreach flavour {kit lvt mvt} {
        set prefix [ocvolt::cell::name "" $flavour]
        if {[string match $prefix* $name]} {
            return [list [string range $name [string length $prefix] end] $flavour]
        }
    }
    ocvolt::fail "cell $name is not of a flavour that the flow writes"
}

# the written states of every cell of a library: cell -> when -> watts
proc ocvolt::check::written_states {file} {
    set library [ocvolt::liberty::read_library $file]
    set unit [power_unit $library]
    set cells [dict create]
    foreach cell [ocvolt::liberty::groups $library cell] {
        set name [lindex $cell 2 0]
        set states [dict create]
        foreach group [ocvolt::liberty::groups $cell leakage_power] {
            set when [ocvolt::liberty::attribute $group when]
            set value [ocvolt::liberty::attribute $group value]
            if {![string is double -strict $value]} {
                ocvolt::fail "$file: $name state $when has value \"$value\""
            }
            if {[dict exists $states $when]} {
                ocvolt::fail "$file: $name lists state $when twice"
            }
            dict set states $when [expr {$value * $unit}]
        }
        dict set cells $name $states
    }
    return $cells
}

# written states keyed as the cell's own when strings, so that a state written in another order still matches
proc ocvolt::check::canonical {base name states} {
    set inputs [dict get [ocvolt::cell::load $base] inputs]
    set result [dict create]
    dict for {when value} $states {
        if {[catch {ocvolt::cell::parse_when $when $inputs} vector]} {
            set key $when
        } else {
            set key [ocvolt::cell::when $vector $inputs]
        }
        if {[dict exists $result $key]} {
            ocvolt::fail "$name lists the state $key twice"
        }
        dict set result $key $value
    }
    return $result
}

# one direct deck for a cell at a corner: every input vector set, solved and its output confirmed
proc ocvolt::check::direct_job {base name corner} {
    set cell [ocvolt::cell::load $base]
    set netlistfile [ocvolt::build_path netlists $name.spice]
    if {![file exists $netlistfile]} {
        ocvolt::fail "the netlist $netlistfile of $name is missing"
    }
    set netlist [ocvolt::netlist::read $netlistfile]
    set settings [ocvolt::corners::get $corner]
    set vdd [dict get $settings vdd]
    lassign [ocvolt::deck::models [dict get $settings process]] models modelfiles
    set inputs [dict get $cell inputs]
    set sources [lmap pin $inputs {string cat "vin_[string tolower $pin] [string tolower $pin] 0 0"}]
    set states {}
    set index 0
    foreach vector [ocvolt::cell::vectors $inputs] {
        set set {}
        set measures {}
        set echo {}
        foreach source {vpwr vpb vgnd vnb} {
            lappend measures "let current_$source = i(v$source)"
            lappend echo "$source \$&current_$source"
        }
        dict for {pin level} $vector {
            set node [string tolower $pin]
            lappend set "alter @vin_$node\[dc\] = [ocvolt::deck::number [expr {$level * $vdd}]]"
            lappend measures "let current_$node = i(vin_$node)"
            lappend echo "in_$pin \$&current_$node"
        }
        foreach pin [dict get $cell outputs] {
            set node [string tolower $pin]
            lappend measures "let level_$node = v($node)"
            lappend echo "out_$pin \$&level_$node"
        }
        lappend states [ocvolt::deck::fill [ocvolt::deck::template leakage_state.cmd] [dict create \
            WHEN [ocvolt::cell::when $vector $inputs] SET [join $set \n] INDEX $index \
            MEASURES [join $measures \n] ECHO [join $echo]]]
        incr index
    }
    set deck [ocvolt::deck::fill [ocvolt::deck::template leakage_direct.sp] [dict create \
        CELL $name CORNER $corner MODELS $models PORTS [join [lmap port [dict get $netlist ports] {string tolower $port}]] \
        SUBCKT [dict get $netlist subckt] VDD [ocvolt::deck::number $vdd] INPUTS [join $sources \n] \
        TEMP [ocvolt::deck::number [dict get $settings temp]] STATES [join $states \n]]]
    set text [ocvolt::read_text $netlistfile]
    return [dict create key [ocvolt::cache::key $deck $text $modelfiles] deck $deck netlist $text \
        label "$name $corner direct leakage" points $index]
}

# power of each state from the direct run, with its output confirmed
proc ocvolt::check::direct_states {base results vdd} {
    variable confirm_fraction
    set cell [ocvolt::cell::load $base]
    set inputs [dict get $cell inputs]
    set lines [dict create]
    set number 0
    set closed 0
    foreach line [split [string trimright [ocvolt::read_text $results] \n] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "end"} {
            set closed 1
            continue
        }
        if {[lindex $words 0] ne "state" || [llength $words] % 2 || $closed} {
            ocvolt::fail "$results line $number is not a state: \"$line\""
        }
        set values [dict create]
        foreach {name value} [lrange $words 2 end] {
            if {![string is double -strict $value]} {
                ocvolt::fail "$results line $number: \"$value\" is not a number"
            }
            dict set values $name $value
        }
        dict set lines [lindex $words 1] $values
    }
    if {!$closed} {
        ocvolt::fail "$results has no closing line"
    }
    set states [dict create]
    set index 0
    foreach vector [ocvolt::cell::vectors $inputs] {
        set when [ocvolt::cell::when $vector $inputs]
        if {![dict exists $lines $index]} {
            dict set states $when [dict create failed "no result"]
            incr index
            continue
        }
        set values [dict get $lines $index]
        set power [expr {$vdd * (-[dict get $values vpwr] - [dict get $values vpb])}]
        dict for {pin level} $vector {
            set power [expr {$power - $level * $vdd * [dict get $values in_$pin]}]
        }
        set state [dict create power $power]
        foreach pin [dict get $cell outputs] {
            set expected [expr {[ocvolt::cell::evaluate $base $pin $vector] * $vdd}]
            set level [dict get $values out_$pin]
            if {abs($level - $expected) > $confirm_fraction * $vdd} {
                dict set state failed "output $pin at [format %.3g $level] V, not [format %.3g $expected] V"
            }
        }
        dict set states $when $state
        incr index
    }
    return $states
}

proc ocvolt::check::leakage {args} {
    lassign [options $args [dict create -reports [ocvolt::build_path reports] -libdir [ocvolt::build_path lib] \
        -corners [ocvolt::build::setting corners [ocvolt::corners::sample]] -jobs 0]] settings libraries
    if {![llength $libraries]} {
        foreach corner [dict get $settings -corners] {
            lappend libraries {*}[lsort [glob -nocomplain -directory [file join [dict get $settings -libdir] $corner] *.lib]]
        }
    }
    if {![llength $libraries]} {
        return [verdict leakage 0 "no library under [dict get $settings -libdir]"]
    }

    # every written state, and one direct deck a cell and corner
    set work {}
    set jobs {}
    set failures {}
    foreach file $libraries {
        set corner [file tail [file dirname $file]]
        if {[catch {written_states $file} cells]} {
            lappend failures "$file: $cells"
            continue
        }
        dict for {name states} $cells {
            if {[catch {
                lassign [cell_origin $name] base flavour
                set states [canonical $base $name $states]
                set job [direct_job $base $name $corner]
            } message]} {
                lappend failures "$name at $corner: $message"
                continue
            }
            lappend jobs $job
            lappend work [list $name $base $corner $states [dict get $job key]]
        }
    }
    set results [dict create]
    if {[llength $jobs] && [catch {ocvolt::runner::run "check leakage" $jobs [dict get $settings -jobs]} results]} {
        lappend failures $results
        set results [dict create]
    }

    set rows {}
    set count 0
    foreach item $work {
        lassign $item name base corner written key
        if {![dict exists $results $key]} {
            lappend failures "$name at $corner: the direct run did not finish"
            continue
        }
        set vdd [dict get [ocvolt::corners::get $corner] vdd]
        if {[catch {direct_states $base [dict get $results $key] $vdd} direct]} {
            lappend failures "$name at $corner: $direct"
            continue
        }
        dict for {when state} $direct {
            incr count
            if {![dict exists $written $when]} {
                lappend failures "$name at $corner: state $when is not in the Liberty"
                lappend rows [list $name $corner $when absent [expr {[dict exists $state power] ? [dict get $state power] : "-"}] - fail]
                continue
            }
            set value [dict get $written $when]
            if {[dict exists $state failed]} {
                lappend failures "$name at $corner: state $when could not be run: [dict get $state failed]"
                lappend rows [list $name $corner $when $value - - fail]
                continue
            }
            set power [dict get $state power]
            set error [expr {$power != 0 ? 100.0 * ($value - $power) / abs($power) : 0}]
            set ok [leakage_within $power $value $vdd]
            lappend rows [list $name $corner $when [format %.6g $value] [format %.6g $power] [format %.2f $error] [expr {$ok ? "pass" : "fail"}]]
            puts [format "  %-26s %-13s %-10s written %-11.4g W direct %-11.4g W error %6.2f%%%s" $name $corner $when $value $power $error [expr {$ok ? "" : "  FAIL"}]]
            if {!$ok} {
                lappend failures "$name at $corner: state $when written [format %.4g $value] W, direct [format %.4g $power] W"
            }
        }
        foreach when [dict keys $written] {
            if {![dict exists $direct $when]} {
                lappend failures "$name at $corner: the Liberty state \"$when\" is no input vector of the cell"
            }
        }
    }
    report [dict get $settings -reports] leakage_check {cell corner when written_w direct_w error_pct result} $rows
    foreach failure $failures {
        puts $failure
    }
    return [verdict leakage [expr {![llength $failures] && $count > 0}] \
        "$count states of [llength $work] cells and corners, [llength $failures] failures"]
}
