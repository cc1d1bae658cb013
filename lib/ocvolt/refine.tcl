package provide ocvolt::refine 1.0
package require ocvolt::corners
package require ocvolt::cell
package require ocvolt::netlist
package require ocvolt::sidestates
package require ocvolt::characterise

namespace eval ocvolt::refine {
    variable fraction 0.025
    variable floor 1e-12
    variable passes 5
    # the tables judged; the energy follows the edges that they place
    variable judged {cell_rise rise_transition cell_fall fall_transition}
    variable extracted [dict create]
}

proc ocvolt::refine::grid_file {base} {
    return [ocvolt::path cells grids $base.tcl]
}

# the corners of the written libraries, where every flavour is refined
proc ocvolt::refine::corners {} {
    return [ocvolt::corners::of corners]
}

# the kit's index of every arc of a cell at each corner, where refinement starts
proc ocvolt::refine::kit_start {cell corners} {
    set grids [dict create]
    foreach corner $corners {
        set kit [ocvolt::corners::kit_grids [dict get $cell name] $corner]
        foreach arc [dict get $cell arcs] {
            set pair [list [dict get $arc related_pin] [dict get $arc pin]]
            if {![dict exists $kit $pair]} {
                ocvolt::fail "the kit's [dict get $cell name] has no table of $pair at $corner"
            }
            dict set grids $corner $pair [dict get $kit $pair]
        }
    }
    return $grids
}

# a cell's committed grids: corners (corner -> {related pin} -> index_1, index_2) and misses; a cell
# without a grid is refined first
proc ocvolt::refine::grid {base {workers 0}} {
    set path [grid_file $base]
    if {![file exists $path]} {
        grids [list $base] $workers
    }
    set grid [ocvolt::read_dict $path {corners misses}]
    dict for {corner pairs} [dict get $grid corners] {
        dict for {pair index} $pairs {
            foreach key {index_1 index_2} {
                if {![dict exists $index $key] || [llength [dict get $index $key]] < 2} {
                    ocvolt::fail "$path: $pair at $corner has no $key"
                }
                set keys [lmap value [dict get $index $key] {ocvolt::deck::number $value}]
                if {[llength [lsort -unique -real $keys]] != [llength $keys]} {
                    ocvolt::fail "$path: $pair at $corner has $key values that meet at six digits"
                }
            }
        }
    }
    return $grid
}

# each arc's grid at a corner, in the order of the cell's arcs
proc ocvolt::refine::arc_grids {cell grid corner} {
    if {![dict exists $grid corners $corner]} {
        ocvolt::fail "the grid of [dict get $cell name] has no $corner; refine it there first"
    }
    return [lmap arc [dict get $cell arcs] {
        set pair [list [dict get $arc related_pin] [dict get $arc pin]]
        if {![dict exists $grid corners $corner $pair]} {
            ocvolt::fail "the grid of [dict get $cell name] has no $pair at $corner"
        }
        dict get $grid corners $corner $pair
    }]
}

# the device models of a claim's variant
proc ocvolt::refine::claimed_models {recipe} {
    set models [dict create]
    dict for {device figures} [dict get $recipe devices] {
        dict set models $device [dict get $figures variant]
    }
    return $models
}

# the kit cell, its twin and the claimed variant, each a library the grid serves; the grids serve
# every build, so the kit netlist is extracted into a folder of their own once a process
proc ocvolt::refine::netlists {base} {
    variable extracted
    package require ocvolt::extract
    set folder [ocvolt::path build grids]
    set kit [file join $folder netlists [ocvolt::cell::name $base kit].spice]
    if {![dict exists $extracted $kit] || ![file exists $kit]} {
        dict set extracted $kit [ocvolt::extract::cell $base $folder]
    }
    set flavours [dict create lvt [ocvolt::netlist::twin_models [ocvolt::netlist::read $kit]]]
    set claim [ocvolt::path variants $base.tcl]
    if {[file exists $claim]} {
        set recipe [ocvolt::read_dict $claim {accepted devices}]
        if {[dict get $recipe accepted]} {
            dict set flavours mvt [claimed_models $recipe]
        }
    }
    set netlists [dict create kit $kit]
    dict for {flavour models} $flavours {
        set name [ocvolt::cell::name $base $flavour]
        dict set netlists $flavour [ocvolt::netlist::derive $kit $name $models [ocvolt::path build grids netlists $name.spice]]
    }
    return $netlists
}

# refine the grids of the cells that have none, or of every cell named when renewing, pass by pass:
# each arc at each corner has one grid for the three flavours, a pass judges it whole and simulates
# only the points that no earlier pass simulated, and a grid file is written when its refinement is done
proc ocvolt::refine::grids {bases {workers 0} {renew 0}} {
    variable passes
    set active [dict create]
    foreach base $bases {
        if {!$renew && [file exists [grid_file $base]]} continue
        set cell [ocvolt::cell::load $base]
        dict set active $base [dict create grids [kit_start $cell [corners]] passes {} misses {} worst {} \
            store {} done {}]
    }

    # side states, screened once on the kit's index for every pass
    set requests {}
    dict for {base item} $active {
        dict for {flavour path} [netlists $base] {
            lappend requests [list $base $flavour $path [corners]]
        }
    }
    set screens [ocvolt::sidestates::screen $requests $workers]
    dict for {base item} $active {
        dict set active $base screens [dict get $screens $base]
    }

    for {set pass 1} {$pass <= $passes && [dict size $active]} {incr pass} {
        set plans [dict create]
        set jobs {}
        dict for {base item} $active {
            set plan [plan $base [dict get $item grids] [dict get $item screens] [dict get $item done]]
            dict set plans $base $plan
            lappend jobs {*}[dict get $plan jobs]
        }
        set results [ocvolt::runner::run "refine pass $pass" $jobs $workers]
        ocvolt::say "refine pass $pass: [llength [lsort -unique [lmap job $jobs {dict get $job key}]]] sessions, [tcl::mathop::+ 0 {*}[lmap job $jobs {dict get $job points}]] points"
        dict for {base plan} $plans {
            set item [dict get $active $base]
            set store [dict get $item store]
            foreach job [dict get $plan jobs] {
                dict for {key figures} [dict get [ocvolt::characterise::parse [dict get $results [dict get $job key]]] point] {
                    dict set store [list [dict get $job flavour] {*}$key] $figures
                }
            }
            set judged [additions [dict get $plan layouts] [values $plan $store]]
            dict set item store $store
            dict set item done [dict get $plan done]
            dict set item passes [linsert [dict get $item passes] end [dict create \
                grids [dict get $item grids] keys [lmap job [dict get $plan jobs] {dict get $job key}]]]
            dict set item worst [dict get $judged worst]
            set misses [dict get $judged misses]
            ocvolt::say "refine: $base pass $pass, [points_count [dict get $item grids]] index points, [dict get $plan count] points simulated, [llength $misses] judged points miss, worst [lindex [dict get $judged worst] end-1]% ([lindex [dict get $judged worst] end] ps)"
            if {![llength $misses] || $pass == $passes} {
                dict set item misses $misses
                write_grid $base $item
                dict unset active $base
                continue
            }
            dict for {corner pairs} [dict get $judged added] {
                dict for {pair added} $pairs {
                    foreach key {index_1 index_2} {
                        dict set item grids $corner $pair $key [lsort -real -unique \
                            [concat [dict get $item grids $corner $pair $key] [dict get $added $key]]]
                    }
                }
            }
            dict set active $base $item
        }
    }
}

proc ocvolt::refine::points_count {grids} {
    set count 0
    dict for {corner pairs} $grids {
        dict for {pair index} $pairs {
            incr count [expr {[llength [dict get $index index_1]] * [llength [dict get $index index_2]]}]
        }
    }
    return $count
}

# the side states that a grid's refinement screened, checked against the screening decks written
# now; a cell whose arcs have one state each needs no screen
proc ocvolt::refine::recorded_screens {base grid} {
    set cell [ocvolt::cell::load $base]
    set netlists [netlists $base]
    if {![ocvolt::sidestates::screened $cell]} {
        return [dict get [ocvolt::sidestates::screen [lmap {flavour path} $netlists {list $base $flavour $path [corners]}] 1] $base]
    }
    if {![dict exists $grid screens]} {
        ocvolt::fail "the grid records no side-state screen"
    }
    set screens [dict get $grid screens]
    dict for {flavour path} $netlists {
        if {![dict exists $screens $flavour keys] || ![dict exists $screens $flavour selection]} {
            ocvolt::fail "the grid records no side-state screen in the $flavour flavour"
        }
        set keys [lmap job [ocvolt::sidestates::screen_jobs $cell $path [corners]] {dict get $job key}]
        if {$keys ne [dict get $screens $flavour keys]} {
            ocvolt::fail "the side states of the $flavour flavour were screened with other decks, netlists or models"
        }
        if {![dict exists $screens $flavour rule] || [dict get $screens $flavour rule] ne [ocvolt::sidestates::rule]} {
            ocvolt::fail "the side states of the $flavour flavour were chosen by another rule than the flow's"
        }
    }
    return $screens
}

# the screen that a grid's refinement recorded for a flavour, where the decks, netlist and models of
# the screen written now are the same and the corners of the run are among the grid's, so that it is
# not run a second time; empty where it differs or is absent. A run at fewer corners takes the fastest
# states that the grid's corners chose together, as the build at every corner does.
proc ocvolt::refine::recorded_screen {base flavour path corners} {
    set cell [ocvolt::cell::load $base]
    set file [grid_file $base]
    if {![ocvolt::sidestates::screened $cell] || ![file exists $file]} {
        return {}
    }
    foreach corner $corners {
        if {$corner ni [corners]} {
            return {}
        }
    }
    set grid [ocvolt::read_dict $file {corners}]
    if {![dict exists $grid screens $flavour keys] || ![dict exists $grid screens $flavour selection]} {
        return {}
    }
    if {![dict exists $grid screens $flavour rule] || [dict get $grid screens $flavour rule] ne [ocvolt::sidestates::rule]} {
        return {}
    }
    set keys [lmap job [ocvolt::sidestates::screen_jobs $cell $path [corners]] {dict get $job key}]
    if {$keys ne [dict get $grid screens $flavour keys]} {
        return {}
    }
    return [dict get $grid screens $flavour]
}

# a digest of the code that refines the grids, judges the tables and writes them, and of the limits,
# recorded with a grid, because the keys of its sessions cover the decks and not the rule that reads
# their results
proc ocvolt::refine::rule {} {
    variable fraction
    variable floor
    variable passes
    variable judged
    set writer [ocvolt::characterise::code_digest {} {written arc_tables simulated assemble} ocvolt::characterise]
    set states [ocvolt::characterise::code_digest {} run_states ocvolt::sidestates]
    return [ocvolt::characterise::code_digest [list $fraction $floor $passes $judged $writer $states] \
        {grids plan layout layout_points interleave values additions misses centre_axis} ocvolt::refine]
}

proc ocvolt::refine::write_grid {base item} {
    variable passes
    set cell [ocvolt::cell::load $base]
    set kit [kit_start $cell [corners]]
    set grids [dict get $item grids]
    set added [dict create]
    dict for {corner pairs} $grids {
        dict for {pair index} $pairs {
            foreach key {index_1 index_2} {
                dict set added $corner $pair $key [lmap value [dict get $index $key] {
                    expr {$value in [dict get $kit $corner $pair $key] ? [continue] : $value}
                }]
            }
        }
    }
    set values [dict create corners $grids added $added worst [dict get $item worst] \
        misses [dict get $item misses] passes [dict get $item passes] screens [dict get $item screens] rule [rule]]
    package require ocvolt::build
    foreach miss [dict get $item misses] {
        lassign $miss flavour corner related pin state table slew load percent picoseconds
        set keys {}
        foreach build [dict keys $ocvolt::build::builds] {
            set definition [ocvolt::build::get $build]
            if {$base in [dict get $definition cells] && $flavour in [dict get $definition flavours]
                    && $corner in [dict get $definition corners]} {
                lappend keys $build:liberty:[ocvolt::cell::name $base $flavour]/$corner/present
            }
        }
        ocvolt::say "refine: $base $flavour $related to $pin $table at $corner misses by $percent% ($picoseconds ps) between points after $passes passes; list [join $keys { and }] in signoff/pending"
    }
    ocvolt::write_dict [grid_file $base] "generated by ocvolt characterise -regrid: the kit's index of each arc of $base at each corner, refined in every flavour at [join [corners] {, }]" $values
}

# midpoints to six digits, as the Liberty index is written, so that a point added is simulated where it is written
proc ocvolt::refine::interleave {values} {
    set result [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [format %.6g [expr {($low + $high) / 2.0}]] $high
    }
    return $result
}

proc ocvolt::refine::misses {simulated interpolated} {
    variable fraction
    variable floor
    set error [expr {abs($simulated - $interpolated)}]
    return [expr {$error > $fraction * abs($simulated) && $error > $floor}]
}

# the points judged on a grid, on the interleaved grid: every index point, the midpoints along each axis
# on the first, middle and last rows and columns, and the centre of every cell that touches one of
# them and of the last cell of both axes, because at a centre the errors of both axes add
proc ocvolt::refine::layout {slews loads} {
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

# the judged points of a layout as {slew load} keys, by their place on the interleaved grid
proc ocvolt::refine::layout_points {layout} {
    set points [dict create]
    foreach place [dict get $layout chosen] {
        lassign $place row column
        dict set points $place [ocvolt::characterise::point_key \
            [lindex [dict get $layout wide index_1] $row] [lindex [dict get $layout wide index_2] $column]]
    }
    return $points
}

# one pass of a cell's refinement: the judged points of every arc's grid at every corner, in the side
# states that its screen chose, in every flavour; a point that an earlier pass simulated in a flavour
# (done: flavour corner arc -> keys) is not simulated again
proc ocvolt::refine::plan {base grids screens done} {
    set cell [ocvolt::cell::load $base]
    set layouts [dict create]
    dict for {corner pairs} $grids {
        dict for {pair index} $pairs {
            dict set layouts $corner $pair [layout [dict get $index index_1] [dict get $index index_2]]
        }
    }
    set jobs {}
    set selections [dict create]
    set count 0
    dict for {flavour path} [netlists $base] {
        if {![dict exists $screens $flavour selection]} {
            ocvolt::fail "$base has no side-state screen in the $flavour flavour"
        }
        dict for {process corners} [ocvolt::characterise::by_process [dict keys $grids]] {
            set points [dict create]
            foreach corner $corners {
                if {![dict exists $screens $flavour selection $corner]} {
                    ocvolt::fail "$base has no side-state screen in the $flavour flavour at $corner"
                }
                set selection [dict get $screens $flavour selection $corner]
                dict set selections $flavour $corner $selection
                set arcindex 0
                foreach arc [dict get $cell arcs] choice $selection {
                    set pair [list [dict get $arc related_pin] [dict get $arc pin]]
                    set before [expr {[dict exists $done $flavour $corner $pair] ? [dict get $done $flavour $corner $pair] : {}}]
                    set judged [dict values [layout_points [dict get $layouts $corner $pair]]]
                    set new [lmap key $judged {expr {$key in $before ? [continue] : $key}}]
                    dict set done $flavour $corner $pair [lsort -unique [concat $before $judged]]
                    if {[llength $new]} {
                        foreach state [ocvolt::sidestates::run_states $choice] {
                            dict set points $corner [list $arcindex $state] $new
                            incr count [llength $new]
                        }
                    }
                    incr arcindex
                }
            }
            if {![dict size $points]} continue
            foreach job [ocvolt::characterise::jobs $cell $path refine $corners $points 0] {
                lappend jobs [dict replace $job flavour $flavour]
            }
        }
    }
    return [dict create base $base layouts $layouts jobs $jobs selections $selections done $done count $count]
}

# values of a pass by series (flavour corner related_pin pin group table), each by its place on the
# interleaved grid, as the Liberty writer writes them: the table without when from every state run in
# the sense group, and each fastest state in a group of its own, named by its when; the store holds
# every pass's figures by flavour and result key
proc ocvolt::refine::values {plan store} {
    variable judged
    set cell [ocvolt::cell::load [dict get $plan base]]
    set values [dict create]
    dict for {flavour corners} [dict get $plan selections] {
        dict for {corner selection} $corners {
            foreach arc [dict get $cell arcs] choice $selection {
                set related [dict get $arc related_pin]
                set pin [dict get $arc pin]
                set points [layout_points [dict get $plan layouts $corner [list $related $pin]]]
                set run [ocvolt::sidestates::run_states $choice]
                set found [dict create]
                dict for {place key} $points {
                    foreach state $run {
                        set full [list $flavour $corner $related $pin $state {*}$key]
                        if {![dict exists $store $full]} {
                            ocvolt::fail "refining: $flavour $related to $pin at $corner has no result at [lrange $full 5 6] in state $state"
                        }
                        foreach edge {rise fall} {
                            if {[dict get $store $full ${edge}_bad] != 0} {
                                ocvolt::fail "refining: $flavour point [lrange $full 1 end] has no $edge value"
                            }
                        }
                        dict set found $place $state [dict get $store $full]
                    }
                }
                set groups [dict create]
                foreach group [ocvolt::sidestates::sense_groups $arc] {
                    dict set groups [ocvolt::sidestates::group_name $group] \
                        [lmap state $run {expr {$state in [dict get $group states] ? $state : [continue]}}]
                }
                foreach state [dict get $choice fastest] when [ocvolt::sidestates::whens $arc [dict get $choice fastest]] {
                    dict set groups $when [list $state]
                }
                dict for {name states} $groups {
                    set subset [dict map {place byState} $found {dict filter $byState script {state figures} {expr {$state in $states}}}]
                    lassign [ocvolt::characterise::written $subset] tables missing
                    foreach table $judged {
                        dict set values [list $flavour $corner $related $pin $name $table] [dict get $tables $table]
                    }
                }
            }
        }
    }
    return $values
}

# the axis that a centre miss adds: the one whose own midpoints in the centre's cell carry the larger
# part of its error, the mean signed error of its judged midpoints. Where the midpoints of one axis
# were not judged, that axis's part is the centre's error less the other's. A tie goes to the slew axis.
proc ocvolt::refine::centre_axis {table row column} {
    set corners {}
    foreach side [list [expr {$row - 1}] [expr {$row + 1}]] {
        foreach other [list [expr {$column - 1}] [expr {$column + 1}]] {
            lappend corners [dict get $table [list $side $other]]
        }
    }
    set error [expr {[dict get $table [list $row $column]] - [tcl::mathop::+ {*}$corners] / 4.0}]
    set slewparts {}
    foreach other [list [expr {$column - 1}] [expr {$column + 1}]] {
        if {[dict exists $table [list $row $other]]} {
            lappend slewparts [expr {[dict get $table [list $row $other]]
                - ([dict get $table [list [expr {$row - 1}] $other]] + [dict get $table [list [expr {$row + 1}] $other]]) / 2.0}]
        }
    }
    set loadparts {}
    foreach side [list [expr {$row - 1}] [expr {$row + 1}]] {
        if {[dict exists $table [list $side $column]]} {
            lappend loadparts [expr {[dict get $table [list $side $column]]
                - ([dict get $table [list $side [expr {$column - 1}]]] + [dict get $table [list $side [expr {$column + 1}]]]) / 2.0}]
        }
    }
    if {![llength $slewparts] && ![llength $loadparts]} {
        ocvolt::fail "refining: the centre $row $column has no judged midpoint on either axis"
    }
    set slew [expr {[llength $slewparts] ? [tcl::mathop::+ {*}$slewparts] / double([llength $slewparts]) : {}}]
    set load [expr {[llength $loadparts] ? [tcl::mathop::+ {*}$loadparts] / double([llength $loadparts]) : {}}]
    if {$slew eq ""} {
        set slew [expr {$error - $load}]
    }
    if {$load eq ""} {
        set load [expr {$error - $slew}]
    }
    # parts equal but for rounding count as a tie
    return [expr {abs($slew) >= abs($load) - 1e-9 * max(abs($slew), abs($load)) ? "index_1" : "index_2"}]
}

# index values to add where interpolation misses a judged point, by corner and arc: a midpoint adds
# its own axis and a centre the axis that centre_axis gives; a miss is {series slew load error_pct
# error_ps}, and the worst point is the one whose error is the largest share of its bound
proc ocvolt::refine::additions {layouts values} {
    variable fraction
    variable floor
    set added [dict create]
    set misses {}
    set worst {}
    set worstshare -1.0
    dict for {series table} $values {
        lassign $series flavour corner related pin
        if {![dict exists $layouts $corner [list $related $pin]]} {
            ocvolt::fail "refining: $series has no grid at $corner"
        }
        set layout [dict get $layouts $corner [list $related $pin]]
        set wide [dict get $layout wide]
        foreach point [dict get $layout chosen] {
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
            set share [expr {$error / max($fraction * abs($here), $floor)}]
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
            if {$row % 2 && $column % 2} {
                set axis [centre_axis $table $row $column]
            } else {
                set axis [expr {$row % 2 ? "index_1" : "index_2"}]
            }
            set value [expr {$axis eq "index_1" ? $slew : $load}]
            set pair [list $related $pin]
            set list [expr {[dict exists $added $corner $pair $axis] ? [dict get $added $corner $pair $axis] : {}}]
            dict set added $corner $pair $axis [lsort -real -unique [linsert $list end $value]]
        }
    }
    dict for {corner pairs} $added {
        dict for {pair axes} $pairs {
            foreach key {index_1 index_2} {
                if {![dict exists $axes $key]} {
                    dict set added $corner $pair $key {}
                }
            }
        }
    }
    return [dict create added $added misses $misses worst $worst]
}
