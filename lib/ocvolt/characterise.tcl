package provide ocvolt::characterise 1.0
package require ocvolt::corners
package require ocvolt::cell
package require ocvolt::netlist
package require ocvolt::deck
package require ocvolt::runner
package require ocvolt::sidestates
package require ocvolt::refine

namespace eval ocvolt::characterise {
    variable tables {cell_rise rise_transition cell_fall fall_transition rise_energy fall_energy}
    variable balance_fraction 0.01
    variable balance_floor 1e-12
    # every flavour's netlist is simulated under this name, so that equal device models give equal decks
    variable subcircuit ocvolt_cell
}

proc ocvolt::characterise::options {arguments defaults} {
    set options $defaults
    set words {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word] && [dict exists $defaults [string range $word 1 end]]} {
            if {![llength $arguments]} {
                ocvolt::fail "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options [string range $word 1 end] $value
        } elseif {[string match -* $word]} {
            ocvolt::fail "unknown option $word (known: [join [lmap key [dict keys $defaults] {string cat - $key}]])"
        } else {
            lappend words $word
        }
    }
    return [list $options $words]
}

# refine the grids of the cells again, in place of the committed ones; without names, the cells of
# every build
proc ocvolt::characterise::regrid {args} {
    lassign [options $args [dict create jobs 0]] options bases
    if {![llength $bases]} {
        package require ocvolt::build
        foreach build [dict keys $ocvolt::build::builds] {
            foreach base [dict get [ocvolt::build::get $build] cells] {
                if {$base ni $bases} {
                    lappend bases $base
                }
            }
        }
    }
    ocvolt::refine::grids $bases [dict get $options jobs] 1
    return 0
}

proc ocvolt::characterise::main {args} {
    if {[lindex $args 0] eq "-regrid"} {
        return [regrid {*}[lrange $args 1 end]]
    }
    package require ocvolt::build
    lassign [options $args [dict create flavours [ocvolt::build::setting flavours {kit lvt mvt}] \
        corners [ocvolt::build::setting corners [ocvolt::corners::sample]] jobs 0]] options cells
    if {![llength $cells]} {
        ocvolt::fail "name at least one cell"
    }
    run $cells [dict get $options flavours] [dict get $options corners] [dict get $options jobs]
    return 0
}

proc ocvolt::characterise::netlist_file {base flavour} {
    return [ocvolt::build_path netlists [ocvolt::cell::name $base $flavour].spice]
}

# corners by process, in the order given
proc ocvolt::characterise::by_process {corners} {
    set groups [dict create]
    foreach corner $corners {
        dict lappend groups [dict get [ocvolt::corners::get $corner] process] $corner
    }
    return $groups
}

proc ocvolt::characterise::arc_index {cell related pin} {
    set arcindex 0
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc related_pin] eq $related && [dict get $arc pin] eq $pin} {
            return $arcindex
        }
        incr arcindex
    }
    ocvolt::fail "[dict get $cell name] has no arc $related to $pin"
}

# a point's key in the results: its slew and load as the deck writes them
proc ocvolt::characterise::point_key {slew load} {
    return [list [ocvolt::deck::number $slew] [ocvolt::deck::number $load]]
}

# every point of a grid, row by row
proc ocvolt::characterise::grid_points {grid} {
    set points {}
    foreach slew [dict get $grid index_1] {
        foreach load [dict get $grid index_2] {
            lappend points [point_key $slew $load]
        }
    }
    return $points
}

# a digest of procedures' arguments, their defaults and their bodies without comment lines, with extra text
proc ocvolt::characterise::code_digest {extra names namespace} {
    set text $extra
    foreach name $names {
        set body [join [lmap line [split [info body ${namespace}::$name] \n] {
            expr {[regexp {^\s*#} $line] ? [continue] : $line}
        }] \n]
        set arguments [lmap argument [info args ${namespace}::$name] {
            expr {[info default ${namespace}::$name $argument value] ? [list $argument $value] : [list $argument]}
        }]
        append text \n $name \n $arguments \n $body
    }
    return [ocvolt::cache::sha256 $text]
}

# one job a process: the deck, its key and what it measures; points holds, by corner, the {slew load}
# points of each {arc state}
proc ocvolt::characterise::jobs {cell netlistfile label corners points leakage} {
    variable subcircuit
    set netlist [ocvolt::netlist::read $netlistfile]
    set flavourname [dict get $netlist subckt]
    set netlisttext [ocvolt::netlist::remodel [dict get $netlist text] $subcircuit {}]
    dict set netlist subckt $subcircuit
    set byprocess [dict create]
    foreach name $corners {
        set corner [ocvolt::corners::get $name]
        dict lappend byprocess [dict get $corner process] $corner
    }
    set jobs {}
    dict for {process list} $byprocess {
        set count 0
        set own [dict create]
        foreach corner $list {
            set name [dict get $corner name]
            if {[dict exists $points $name]} {
                dict set own $name [dict get $points $name]
                dict for {arcstate keys} [dict get $points $name] {
                    incr count [llength $keys]
                }
            }
        }
        set plan [dict create corners $list points $own leakage $leakage purpose $label]
        lassign [ocvolt::deck::session $cell $netlist $plan] deck modelfiles
        set key [ocvolt::cache::key $deck $netlisttext $modelfiles]
        lappend jobs [dict create key $key deck $deck netlist $netlisttext \
            label "$flavourname $process $label" points $count process $process]
    }
    return $jobs
}

proc ocvolt::characterise::number {value path number} {
    if {![string is double -strict $value]} {
        ocvolt::fail "$path line $number: \"$value\" is not a number"
    }
    return $value
}

# results of one session: points and leakage states by key
proc ocvolt::characterise::parse {path} {
    set text [ocvolt::read_text $path]
    set parsed [dict create point {} leakage {}]
    set number 0
    set closed 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {$closed} {
            ocvolt::fail "$path line $number follows the closing line"
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            point {set width 6}
            leakage {set width 2}
            end {
                set closed 1
                continue
            }
            default {ocvolt::fail "$path line $number is not a result: \"$line\""}
        }
        set key [lrange $words 1 $width]
        set pairs [lrange $words [expr {$width + 1}] end]
        if {[llength $key] != $width || [llength $pairs] == 0 || [llength $pairs] % 2} {
            ocvolt::fail "$path line $number is cut short: \"$line\""
        }
        set values [dict create]
        foreach {name value} $pairs {
            dict set values $name [number $value $path $number]
        }
        dict set parsed [lindex $words 0] $key $values
    }
    if {!$closed} {
        ocvolt::fail "$path has no closing line"
    }
    return $parsed
}

proc ocvolt::characterise::matrix {rows columns} {
    return [lrepeat $rows [lrepeat $columns {}]]
}

# the values written for a group of side states, from their figures by point and state: at each point
# and edge the greatest delay and the greatest transition over the states, each taken apart, as an STA
# default arc stands for every state, and the mean energy of the states run. An edge with no value in
# one of the states leaves its three tables without that point. Returns the tables by name and point,
# and the missing {table point}.
proc ocvolt::characterise::written {found} {
    set tables [dict create]
    set missing {}
    dict for {place states} $found {
        foreach edge {rise fall} {
            set group [list cell_$edge ${edge}_transition ${edge}_energy]
            set failed 0
            dict for {state figures} $states {
                foreach name [list ${edge}_bad {*}$group] {
                    if {![dict exists $figures $name]} {
                        ocvolt::fail "point $place in state $state has no $name"
                    }
                }
                if {[dict get $figures ${edge}_bad] != 0} {
                    set failed 1
                }
            }
            if {$failed} {
                foreach table $group {
                    lappend missing [list $table {*}$place]
                }
                continue
            }
            foreach table [lrange $group 0 1] {
                dict set tables $table $place [tcl::mathfunc::max {*}[lmap figures [dict values $states] {dict get $figures $table}]]
            }
            set energies [lmap figures [dict values $states] {dict get $figures ${edge}_energy}]
            dict set tables ${edge}_energy $place [expr {[tcl::mathop::+ {*}$energies] / double([llength $energies])}]
        }
    }
    return [list $tables $missing]
}

# tables of one arc on its grid over the side states given, as written
proc ocvolt::characterise::arc_tables {cell arc corner grid parsed states {when {}}} {
    variable tables
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    set entry [dict create related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
        timing_sense [dict get $arc sense] timing_type combinational when $when \
        index_1 $slews index_2 $loads]
    set found [dict create]
    for {set row 0} {$row < [llength $slews]} {incr row} {
        for {set column 0} {$column < [llength $loads]} {incr column} {
            foreach state $states {
                set key [list $corner [dict get $arc related_pin] [dict get $arc pin] $state \
                    {*}[point_key [lindex $slews $row] [lindex $loads $column]]]
                if {![dict exists $parsed point $key]} {
                    ocvolt::fail "no result for point $key"
                }
                dict set found [list $row $column] $state [dict get $parsed point $key]
            }
        }
    }
    lassign [written $found] values missing
    foreach table $tables {
        set matrix [matrix [llength $slews] [llength $loads]]
        if {[dict exists $values $table]} {
            dict for {place value} [dict get $values $table] {
                lset matrix {*}$place $value
            }
        }
        dict set entry $table $matrix
    }
    dict set entry missing $missing
    return $entry
}

proc ocvolt::characterise::leakage_state {key values inputs vector vdd} {
    variable balance_fraction
    variable balance_floor
    set supply [expr {-[dict get $values vpwr] - [dict get $values vpb]}]
    set power [expr {$vdd * $supply}]
    set balance [expr {[dict get $values vpwr] + [dict get $values vpb] + [dict get $values vgnd] + [dict get $values vnb]}]
    foreach pin $inputs {
        set current [dict get $values in_$pin]
        set power [expr {$power - [dict get $vector $pin] * $vdd * $current}]
        set balance [expr {$balance + $current}]
    }
    set current [expr {$power / $vdd}]
    set gate [dict get $values gate]
    set junction [dict get $values junction]
    set state [dict create when [ocvolt::cell::when $vector $inputs] power $power current $current \
        subthreshold [expr {$current - $gate - $junction}] gate $gate junction $junction balance $balance]
    set bound [expr {max($balance_fraction * abs($supply), $balance_floor)}]
    if {abs($balance) > $bound} {
        dict set state failed "currents of the pg_pins and inputs do not balance: [format %.4g $balance] A against [format %.4g $bound] A"
    }
    return $state
}

# the states of each arc that a session simulated at a corner, from the first point of the arc's grid
proc ocvolt::characterise::simulated {cell corner grids parsed} {
    set found {}
    foreach arc [dict get $cell arcs] grid $grids {
        set first [point_key [lindex [dict get $grid index_1] 0] [lindex [dict get $grid index_2] 0]]
        set states {}
        foreach state [ocvolt::sidestates::every_state $arc] {
            if {[dict exists $parsed point [list $corner [dict get $arc related_pin] [dict get $arc pin] $state {*}$first]]} {
                lappend states $state
            }
        }
        if {![llength $states]} {
            ocvolt::fail "no result for [dict get $arc related_pin] to [dict get $arc pin] at $corner"
        }
        lappend found $states
    }
    return $found
}

# the results of one cell at one operating point on its arcs' grids: each arc's table without when holds
# the greatest of the side states simulated, and each state that the screen found fastest somewhere has
# its own tables under its when; misses are the refinement's {flavour corner ...} misses between points
proc ocvolt::characterise::assemble {cell flavour corner grids parsed deck {selection {}} {misses {}}} {
    if {![llength $selection]} {
        set selection [ocvolt::sidestates::trivial_selection $cell]
    }
    set settings [ocvolt::corners::get $corner]
    set vdd [dict get $settings vdd]
    set results [dict create cell [ocvolt::cell::name [dict get $cell name] $flavour] \
        base [dict get $cell name] flavour $flavour corner $corner vdd $vdd temp [dict get $settings temp] \
        deck $deck]
    set timing {}
    set screen {}
    set screenfailed {}
    set simulated [simulated $cell $corner $grids $parsed]
    foreach arc [dict get $cell arcs] states $simulated choice $selection grid $grids {
        set fastest [dict get $choice fastest]
        foreach group [ocvolt::sidestates::sense_groups $arc] {
            set members [dict get $group states]
            set sensearc [dict replace $arc sense [dict get $group sense]]
            set written [lmap state $states {expr {$state in $members ? $state : [continue]}}]
            if {![llength $written]} {
                ocvolt::fail "no result for [dict get $arc related_pin] to [dict get $arc pin] ([dict get $group sense]) at $corner"
            }
            lappend timing [dict replace [arc_tables $cell $sensearc $corner $grid $parsed $written [dict get $group when]] group slowest]
            set own [lmap state $fastest {expr {$state in $members ? $state : [continue]}}]
            foreach state $own when [ocvolt::sidestates::whens $arc $own] {
                lappend timing [dict replace [arc_tables $cell $sensearc $corner $grid $parsed [list $state] $when] group fastest]
            }
        }
        if {[dict exists $choice failed]} {
            lappend screenfailed "[dict get $arc related_pin] to [dict get $arc pin]: [dict get $choice failed]"
        }
        lappend screen [dict create related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
            simulated [ocvolt::sidestates::whens $arc $states] slowest [ocvolt::sidestates::whens $arc [dict get $choice slowest]] \
            fastest [ocvolt::sidestates::whens $arc $fastest]]
    }
    dict set results timing $timing
    dict set results side_states $screen

    # each input's capacitance at the centre of the grid of its first arc
    set missing {}
    set capacitance [dict create]
    foreach pin [dict get $cell inputs] {
        foreach arc [dict get $cell arcs] states $simulated grid $grids {
            if {[dict get $arc related_pin] ne $pin} continue
            set slews [dict get $grid index_1]
            set loads [dict get $grid index_2]
            set key [list $corner $pin [dict get $arc pin] [lindex $states 0] \
                {*}[point_key [lindex $slews [expr {[llength $slews] / 2}]] [lindex $loads [expr {[llength $loads] / 2}]]]]
            if {![dict exists $parsed point $key]} break
            set values [dict get $parsed point $key]
            if {[dict get $values rise_bad] != 0 || [dict get $values fall_bad] != 0} break
            dict set capacitance $pin [dict create rise [dict get $values cap_rise] fall [dict get $values cap_fall]]
            break
        }
        if {![dict exists $capacitance $pin]} {
            lappend missing [list capacitance $pin]
        }
    }
    dict set results capacitance $capacitance

    set leakage {}
    foreach vector [ocvolt::cell::vectors [dict get $cell inputs]] {
        set key [list $corner [join [dict values $vector] ""]]
        if {![dict exists $parsed leakage $key]} {
            ocvolt::fail "no leakage result for $key"
        }
        set state [leakage_state $key [dict get $parsed leakage $key] [dict get $cell inputs] $vector $vdd]
        if {[dict exists $state failed]} {
            lappend missing [list leakage [dict get $state when] [dict get $state failed]]
        }
        lappend leakage $state
    }
    dict set results leakage $leakage

    # an arc that the refinement left missing between points leaves the cell out at that corner
    foreach miss $misses {
        lassign $miss missflavour misscorner related pin state table slew load percent picoseconds
        if {$missflavour eq $flavour && $misscorner eq $corner} {
            set group [expr {$state eq "slowest" ? "" : " when $state"}]
            lappend missing [list between "$related to $pin$group $table misses by $percent% ($picoseconds ps) between points near slew [format %.4g $slew] s, load [format %.4g $load] F"]
        }
    }
    foreach failure $screenfailed {
        lappend missing [list screen $failure]
    }
    dict set results missing $missing
    return $results
}

proc ocvolt::characterise::results_file {flavour corner base} {
    return [ocvolt::build_path results $flavour $corner $base.tcl]
}

proc ocvolt::characterise::write_results {results} {
    return [ocvolt::write_dict [results_file [dict get $results flavour] [dict get $results corner] [dict get $results base]] \
        "generated by ocvolt characterise from [dict get $results deck]" $results]
}

# sessions of the cells and flavours at the corners, then one results file a cell, flavour and corner;
# each arc is run on its own grid at each corner, in the states chosen there
proc ocvolt::characterise::run {bases flavours corners {workers 0}} {
    set all {}
    set owners {}
    ocvolt::refine::grids $bases $workers
    set requests {}
    set recorded [dict create]
    foreach base $bases {
        foreach flavour $flavours {
            set entry [ocvolt::refine::recorded_screen $base $flavour [netlist_file $base $flavour] $corners]
            if {[dict size $entry]} {
                dict set recorded $base $flavour $entry
                ocvolt::say "side states: [ocvolt::cell::name $base $flavour] from the screen that its grid records"
            } else {
                lappend requests [list $base $flavour [netlist_file $base $flavour] $corners]
            }
        }
    }
    set screens [ocvolt::sidestates::screen $requests $workers]
    dict for {base entries} $recorded {
        dict for {flavour entry} $entries {
            dict set screens $base $flavour $entry
        }
    }
    set grids [dict create]
    foreach base $bases {
        set cell [ocvolt::cell::load $base]
        set grid [ocvolt::refine::grid $base $workers]
        dict set grids $base misses [dict get $grid misses]
        foreach corner $corners {
            dict set grids $base $corner [ocvolt::refine::arc_grids $cell $grid $corner]
        }
        foreach flavour $flavours {
            set points [dict create]
            foreach corner $corners {
                set arcindex 0
                foreach choice [dict get $screens $base $flavour selection $corner] arcgrid [dict get $grids $base $corner] {
                    foreach state [ocvolt::sidestates::run_states $choice] {
                        dict set points $corner [list $arcindex $state] [grid_points $arcgrid]
                    }
                    incr arcindex
                }
            }
            foreach job [jobs $cell [netlist_file $base $flavour] characterise $corners $points 1] {
                lappend all $job
                lappend owners [list $base $flavour [dict get $job key] [dict get $job process]]
            }
        }
    }
    set results [ocvolt::runner::run characterise $all $workers]
    set written {}
    set parsedby [dict create]
    foreach owner $owners {
        lassign $owner base flavour key process
        set cell [ocvolt::cell::load $base]

        # flavours with equal device models share one session
        if {![dict exists $parsedby $key]} {
            dict set parsedby $key [parse [dict get $results $key]]
        }
        set parsed [dict get $parsedby $key]
        foreach corner $corners {
            if {[dict get [ocvolt::corners::get $corner] process] ne $process} continue
            set assembled [assemble $cell $flavour $corner [dict get $grids $base $corner] $parsed [file join build cache $key] \
                [dict get $screens $base $flavour selection $corner] [dict get $grids $base misses]]
            lappend written [write_results $assembled]
            foreach item [dict get $assembled missing] {
                ocvolt::say "characterise: [dict get $assembled cell] at $corner has no value for $item"
            }
        }
    }
    return $written
}
