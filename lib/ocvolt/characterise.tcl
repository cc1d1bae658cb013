package provide ocvolt::characterise 1.0
package require ocvolt::corners
package require ocvolt::cell
package require ocvolt::netlist
package require ocvolt::deck
package require ocvolt::runner

namespace eval ocvolt::characterise {
    variable tables {cell_rise rise_transition cell_fall fall_transition rise_energy fall_energy}
    variable edges {cell_rise rise cell_fall fall}
    variable balance_fraction 0.01
    variable balance_floor 1e-12
    variable refine_fraction 0.025
    variable refine_floor 1e-12
    variable refine_passes 3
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

# refine the grids of the cells again, in place of the committed ones
proc ocvolt::characterise::regrid {args} {
    lassign [options $args [dict create jobs 0]] options bases
    if {![llength $bases]} {
        ocvolt::fail "name at least one cell"
    }
    grids $bases [dict get $options jobs] 1
    return 0
}

proc ocvolt::characterise::main {args} {
    if {[lindex $args 0] eq "-regrid"} {
        return [regrid {*}[lrange $args 1 end]]
    }
    lassign [options $args [dict create flavours {kit lvt mvt} corners [ocvolt::corners::sample] jobs 0]] options cells
    if {![llength $cells]} {
        ocvolt::fail "name at least one cell"
    }
    run $cells [dict get $options flavours] [dict get $options corners] [dict get $options jobs]
    return 0
}

proc ocvolt::characterise::netlist_file {base flavour} {
    return [ocvolt::path build netlists [ocvolt::cell::name $base $flavour].spice]
}

# the same points for every arc and side state
proc ocvolt::characterise::every_arc {cell chosen} {
    set points [dict create]
    set arcindex 0
    foreach arc [dict get $cell arcs] {
        for {set state 0} {$state < [llength [dict get $arc side_states]]} {incr state} {
            dict set points [list $arcindex $state] $chosen
        }
        incr arcindex
    }
    return $points
}



proc ocvolt::characterise::grid_file {base} {
    return [ocvolt::path cells grids $base.tcl]
}

# the corners of the written libraries, where every flavour is refined
proc ocvolt::characterise::refine_corners {} {
    return [ocvolt::corners::sample]
}

# the kit's index, refined where bilinear interpolation misses a simulated midpoint or centre
proc ocvolt::characterise::grid {base {workers 0}} {
    set path [grid_file $base]
    if {![file exists $path]} {
        grids [list $base] $workers
    }
    set grid [ocvolt::read_dict $path {index_1 index_2}]
    foreach key {index_1 index_2} {
        if {[llength [dict get $grid $key]] < 2} {
            ocvolt::fail "$path has no $key"
        }
    }
    if {![dict exists $grid misses]} {
        dict set grid misses {}
    }
    return $grid
}

# refine the grids of the cells that have none, or of every cell named when renewing, pass by pass:
# a pass judges the whole grid, and the next one judges the grid with the points that the last one
# added; a grid file is written only when its refinement is done
proc ocvolt::characterise::grids {bases {workers 0} {renew 0}} {
    variable refine_passes
    set active [dict create]
    foreach base $bases {
        if {!$renew && [file exists [grid_file $base]]} continue
        dict set active $base [dict create grid [ocvolt::corners::kit_index $base] passes {} misses {} worst {}]
    }
    for {set pass 1} {$pass <= $refine_passes && [dict size $active]} {incr pass} {
        set plans [dict create]
        set jobs {}
        dict for {base item} $active {
            set plan [refine_plan $base [dict get $item grid]]
            dict set plans $base $plan
            lappend jobs {*}[dict get $plan jobs]
        }
        set results [ocvolt::runner::run "refine pass $pass" $jobs $workers]
        dict for {base plan} $plans {
            set grid [dict get $active $base grid]
            set judged [refine_additions [dict get $plan wide] [dict get $plan chosen] [refine_values $plan $results]]
            dict set active $base passes [linsert [dict get $active $base passes] end [dict create \
                index_1 [dict get $grid index_1] index_2 [dict get $grid index_2] \
                keys [lmap job [dict get $plan jobs] {dict get $job key}]]]
            dict set active $base worst [dict get $judged worst]
            set misses [dict get $judged misses]
            ocvolt::say "refine: $base pass $pass, [llength [dict get $grid index_1]] x [llength [dict get $grid index_2]] points, [llength $misses] judged points miss, worst [lindex [dict get $judged worst] end-1]% ([lindex [dict get $judged worst] end] ps)"
            if {![llength $misses]} {
                write_grid $base [dict get $active $base]
                dict unset active $base
            } elseif {$pass == $refine_passes} {
                dict set active $base misses $misses
                write_grid $base [dict get $active $base]
                dict unset active $base
            } else {
                foreach key {index_1 index_2} {
                    dict set active $base grid $key [lsort -real -unique [concat [dict get $grid $key] [dict get $judged $key]]]
                }
            }
        }
    }
}

proc ocvolt::characterise::write_grid {base item} {
    variable refine_passes
    set kit [ocvolt::corners::kit_index $base]
    set grid [dict get $item grid]
    set values [dict create index_1 [dict get $grid index_1] index_2 [dict get $grid index_2]]
    foreach key {index_1 index_2} {
        dict set values added_$key [lmap value [dict get $grid $key] {
            expr {$value in [dict get $kit $key] ? [continue] : $value}
        }]
    }
    dict set values worst [dict get $item worst]
    dict set values misses [dict get $item misses]
    dict set values passes [dict get $item passes]
    foreach miss [dict get $item misses] {
        lassign $miss flavour corner related pin state table slew load percent picoseconds
        ocvolt::say "refine: $base $flavour $related to $pin $table at $corner misses by $percent% ($picoseconds ps) between points after $refine_passes passes; list sample:liberty:[ocvolt::cell::name $base $flavour]/$corner/present in signoff/pending"
    }
    ocvolt::write_dict [grid_file $base] "generated by ocvolt characterise -regrid: the kit's index of $base, refined in every flavour at [join [refine_corners] {, }]" $values
}

# midpoints to six digits, as the Liberty index is written, so that a point added is simulated where it is written
proc ocvolt::characterise::interleave {values} {
    set result [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [format %.6g [expr {($low + $high) / 2.0}]] $high
    }
    return $result
}

proc ocvolt::characterise::misses {simulated interpolated} {
    variable refine_fraction
    variable refine_floor
    set error [expr {abs($simulated - $interpolated)}]
    return [expr {$error > $refine_fraction * abs($simulated) && $error > $refine_floor}]
}

# the points judged on a grid, on the interleaved grid: every index point, the midpoints along each axis
# on the first, middle and last rows and columns, and the centre of every cell that touches one of
# them, because at a centre the errors of both axes add
proc ocvolt::characterise::refine_layout {slews loads} {
    set rows [llength $slews]
    set columns [llength $loads]
    set checkedrows [lsort -unique -integer [list 0 [expr {$rows / 2}] [expr {$rows - 1}]]]
    set checkedcolumns [lsort -unique -integer [list 0 [expr {$columns / 2}] [expr {$columns - 1}]]]
    set chosen {}
    for {set row 0} {$row <= 2 * ($rows - 1)} {incr row} {
        for {set column 0} {$column <= 2 * ($columns - 1)} {incr column} {
            set low [expr {$row / 2}]
            set left [expr {$column / 2}]
            if {$row % 2 == 0 && $column % 2 == 0} {
                set judged 1
            } elseif {$row % 2 == 0} {
                set judged [expr {$low in $checkedrows}]
            } elseif {$column % 2 == 0} {
                set judged [expr {$left in $checkedcolumns}]
            } else {
                set judged [expr {$low in $checkedrows || $low + 1 in $checkedrows
                    || $left in $checkedcolumns || $left + 1 in $checkedcolumns
                    || ($low == $rows - 2 && $left == $columns - 2)}]
            }
            if {$judged} {
                lappend chosen [list $row $column]
            }
        }
    }
    return [dict create wide [dict create index_1 [interleave $slews] index_2 [interleave $loads]] chosen $chosen]
}

# the kit cell, its twin and the claimed variant, each a library the grid serves
proc ocvolt::characterise::refine_netlists {base} {
    set kit [netlist_file $base kit]
    if {![file exists $kit]} {
        ocvolt::fail "$kit is missing; run ocvolt extract $base first"
    }
    set flavours [dict create lvt [ocvolt::netlist::twin_models [ocvolt::netlist::read $kit]]]
    set claim [ocvolt::path variants $base.tcl]
    if {[file exists $claim]} {
        set recipe [ocvolt::read_dict $claim {accepted devices}]
        if {[dict get $recipe accepted]} {
            set models [dict create]
            dict for {device figures} [dict get $recipe devices] {
                dict set models $device [dict get $figures variant]
            }
            dict set flavours mvt $models
        }
    }
    set netlists [dict create kit $kit]
    dict for {flavour models} $flavours {
        set name [ocvolt::cell::name $base $flavour]
        dict set netlists $flavour [ocvolt::netlist::derive $kit $name $models [ocvolt::path build grids netlists $name.spice]]
    }
    return $netlists
}

# one pass of a cell's refinement: the judged points of every arc, in every flavour at every corner
proc ocvolt::characterise::refine_plan {base grid} {
    set cell [ocvolt::cell::load $base]
    set layout [refine_layout [dict get $grid index_1] [dict get $grid index_2]]
    set points [every_arc $cell [dict get $layout chosen]]
    set jobs {}
    dict for {flavour path} [refine_netlists $base] {
        foreach job [jobs $cell $path "refine $flavour" [refine_corners] [dict get $layout wide] $points 0] {
            lappend jobs [dict replace $job flavour $flavour]
        }
    }
    return [dict merge $layout [dict create jobs $jobs]]
}

# values of a pass by series (flavour corner related_pin pin group table), each by {row column}, taken
# as the Liberty writer takes them: the table without when holds at each point and edge the slowest
# side state, and its transition is that state's
proc ocvolt::characterise::refine_values {plan results} {
    set states [dict create]
    foreach job [dict get $plan jobs] {
        set flavour [dict get $job flavour]
        dict for {key point} [dict get [parse [dict get $results [dict get $job key]]] point] {
            lassign $key corner related pin state row column
            foreach edge {rise fall} {
                if {[dict get $point ${edge}_bad] != 0} {
                    ocvolt::fail "refining: $flavour point $key has no $edge value"
                }
            }
            set arc [list $flavour $corner $related $pin]
            set place [list $row $column]
            set found [expr {[dict exists $states $arc $place] ? [dict get $states $arc $place] : {}}]
            dict set states $arc $place [linsert $found end $point]
        }
    }
    set values [dict create]
    dict for {arc points} $states {
        dict for {place found} $points {
            foreach edge {rise fall} {
                set slowest [lindex [lsort -real -decreasing -index 1 \
                    [lmap point $found {list $point [dict get $point cell_$edge]}]] 0 0]
                foreach table [list cell_$edge ${edge}_transition] {
                    dict set values [list {*}$arc slowest $table] $place [dict get $slowest $table]
                }
            }
        }
    }
    return $values
}

# index points to add where interpolation misses a judged point: a midpoint adds its own axis's
# value and a centre both; a miss is {series slew load error_pct error_ps}, and the worst point is
# the one whose error is the largest share of its bound
proc ocvolt::characterise::refine_additions {wide chosen values} {
    variable refine_fraction
    variable refine_floor
    set slews {}
    set loads {}
    set misses {}
    set worst {}
    set worstshare -1.0
    dict for {series table} $values {
        foreach point $chosen {
            lassign $point row column
            if {$row % 2 == 0 && $column % 2 == 0} continue
            set rowsides [expr {$row % 2 ? [list [expr {$row - 1}] [expr {$row + 1}]] : [list $row]}]
            set columnsides [expr {$column % 2 ? [list [expr {$column - 1}] [expr {$column + 1}]] : [list $column]}]
            set corners {}
            foreach side $rowsides {
                foreach other $columnsides {
                    if {![dict exists $table [list $side $other]]} {
                        ocvolt::fail "refining: $series has no value at $side $other"
                    }
                    lappend corners [dict get $table [list $side $other]]
                }
            }
            if {![dict exists $table $point]} {
                ocvolt::fail "refining: $series has no value at $point"
            }
            set here [dict get $table $point]
            set middle [expr {[tcl::mathop::+ {*}$corners] / double([llength $corners])}]
            set error [expr {abs($here - $middle)}]
            set share [expr {$error / max($refine_fraction * abs($here), $refine_floor)}]
            set slew [lindex [dict get $wide index_1] $row]
            set load [lindex [dict get $wide index_2] $column]
            set figures [list {*}$series $slew $load \
                [format %.2f [expr {$here == 0 ? 0.0 : 100.0 * $error / abs($here)}]] [format %.2f [expr {1e12 * $error}]]]
            if {$share > $worstshare} {
                set worstshare $share
                set worst $figures
            }
            if {![misses $here $middle]} continue
            lappend misses $figures
            if {$row % 2} {
                lappend slews $slew
            }
            if {$column % 2} {
                lappend loads $load
            }
        }
    }
    return [dict create index_1 [lsort -real -unique $slews] index_2 [lsort -real -unique $loads] \
        misses $misses worst $worst]
}

# every grid point of every arc and side state
proc ocvolt::characterise::full_points {cell grid} {
    set rows [llength [dict get $grid index_1]]
    set columns [llength [dict get $grid index_2]]
    set all {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend all [list $row $column]
        }
    }
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc sense] eq "non_unate"} {
            ocvolt::fail "[dict get $cell name]: non-unate arc [dict get $arc related_pin] to [dict get $arc pin] needs tables split by when, which are not built yet"
        }
    }
    return [every_arc $cell $all]
}


# one job a process: the deck, its key and what it measures
proc ocvolt::characterise::jobs {cell netlistfile label corners grid points leakage} {
    set netlisttext [ocvolt::read_text $netlistfile]
    set netlist [ocvolt::netlist::read $netlistfile]
    set byprocess [dict create]
    foreach name $corners {
        set corner [ocvolt::corners::get $name]
        dict lappend byprocess [dict get $corner process] $corner
    }
    set count 0
    dict for {arcindex list} $points {
        incr count [llength $list]
    }
    set jobs {}
    dict for {process list} $byprocess {
        set plan [dict create corners $list grid $grid points $points leakage $leakage purpose $label]
        lassign [ocvolt::deck::session $cell $netlist $plan] deck modelfiles
        set key [ocvolt::cache::key $deck $netlisttext $modelfiles]
        lappend jobs [dict create key $key deck $deck netlist $netlisttext \
            label "[dict get $netlist subckt] $process $label" \
            points [expr {$count * [llength $list]}] process $process]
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

# tables of one arc: at each point the slowest side state of each edge
proc ocvolt::characterise::arc_tables {cell arcindex arc corner grid parsed} {
    variable tables
    variable edges
    set rows [llength [dict get $grid index_1]]
    set columns [llength [dict get $grid index_2]]
    set entry [dict create related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
        timing_sense [dict get $arc sense] timing_type combinational when {}]
    foreach table $tables {
        dict set entry $table [matrix $rows $columns]
    }
    set missing {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set found {}
            for {set state 0} {$state < [llength [dict get $arc side_states]]} {incr state} {
                set key [list $corner [dict get $arc related_pin] [dict get $arc pin] $state $row $column]
                if {![dict exists $parsed point $key]} {
                    ocvolt::fail "no result for point $key"
                }
                lappend found [dict get $parsed point $key]
            }
            dict for {delay edge} $edges {
                set group [list $delay ${edge}_transition ${edge}_energy]
                set failed 0
                foreach values $found {
                    foreach name [list ${edge}_bad {*}$group] {
                        if {![dict exists $values $name]} {
                            ocvolt::fail "point $key has no $name"
                        }
                    }
                    if {[dict get $values ${edge}_bad] != 0} {
                        set failed 1
                    }
                }
                if {$failed} {
                    foreach table $group {
                        lappend missing [list $table $row $column]
                    }
                    continue
                }
                set slowest [lindex [lsort -real -decreasing -index 1 \
                    [lmap values $found {list $values [dict get $values $delay]}]] 0 0]
                foreach table $group {
                    dict set entry $table [lreplace [dict get $entry $table] $row $row \
                        [lreplace [lindex [dict get $entry $table] $row] $column $column [dict get $slowest $table]]]
                }
            }
        }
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

# the results of one cell at one operating point
proc ocvolt::characterise::assemble {cell flavour corner grid parsed deck} {
    set settings [ocvolt::corners::get $corner]
    set vdd [dict get $settings vdd]
    set results [dict create cell [ocvolt::cell::name [dict get $cell name] $flavour] \
        base [dict get $cell name] flavour $flavour corner $corner vdd $vdd temp [dict get $settings temp] \
        deck $deck index_1 [dict get $grid index_1] index_2 [dict get $grid index_2]]
    set timing {}
    set arcindex 0
    foreach arc [dict get $cell arcs] {
        lappend timing [arc_tables $cell $arcindex $arc $corner $grid $parsed]
        incr arcindex
    }
    dict set results timing $timing

    set centre [list [expr {[llength [dict get $grid index_1]] / 2}] [expr {[llength [dict get $grid index_2]] / 2}]]
    set missing {}
    set capacitance [dict create]
    foreach pin [dict get $cell inputs] {
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc related_pin] ne $pin} continue
            set key [list $corner $pin [dict get $arc pin] 0 {*}$centre]
            if {![dict exists $parsed point $key]} {
                lappend missing [list capacitance $pin]
                break
            }
            set values [dict get $parsed point $key]
            if {[dict get $values rise_bad] != 0 || [dict get $values fall_bad] != 0} {
                lappend missing [list capacitance $pin]
                break
            }
            dict set capacitance $pin [dict create rise [dict get $values cap_rise] fall [dict get $values cap_fall]]
            break
        }
        if {![dict exists $capacitance $pin] && [list capacitance $pin] ni $missing} {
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
    if {[dict exists $grid misses]} {
        foreach miss [dict get $grid misses] {
            lassign $miss missflavour misscorner related pin state table slew load percent picoseconds
            if {$missflavour eq $flavour && $misscorner eq $corner} {
                lappend missing [list between "$related to $pin $table misses by $percent% ($picoseconds ps) between points near slew [format %.4g $slew] s, load [format %.4g $load] F"]
            }
        }
    }
    dict set results missing $missing
    return $results
}

proc ocvolt::characterise::results_file {flavour corner base} {
    return [ocvolt::path build results $flavour $corner $base.tcl]
}

proc ocvolt::characterise::write_results {results} {
    return [ocvolt::write_dict [results_file [dict get $results flavour] [dict get $results corner] [dict get $results base]] \
        "generated by ocvolt characterise from [dict get $results deck]" $results]
}

# sessions of the cells and flavours at the corners, then one results file a cell, flavour and corner
proc ocvolt::characterise::run {bases flavours corners {workers 0}} {
    set all {}
    set owners {}
    grids $bases $workers
    foreach base $bases {
        set cell [ocvolt::cell::load $base]
        set grid [grid $base $workers]
        set points [full_points $cell $grid]
        foreach flavour $flavours {
            set jobs [jobs $cell [netlist_file $base $flavour] characterise $corners $grid $points 1]
            foreach job $jobs {
                lappend all $job
                lappend owners [list $base $flavour $grid [dict get $job key] [dict get $job process]]
            }
        }
    }
    set results [ocvolt::runner::run characterise $all $workers]
    set written {}
    foreach owner $owners {
        lassign $owner base flavour grid key process
        set cell [ocvolt::cell::load $base]
        set parsed [parse [dict get $results $key]]
        foreach corner $corners {
            if {[dict get [ocvolt::corners::get $corner] process] ne $process} continue
            set assembled [assemble $cell $flavour $corner $grid $parsed [file join build cache $key]]
            lappend written [write_results $assembled]
            foreach item [dict get $assembled missing] {
                ocvolt::say "characterise: [dict get $assembled cell] at $corner has no value for $item"
            }
        }
    }
    return $written
}
