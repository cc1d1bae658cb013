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
    variable tie_fraction 0.005
    variable extracted [dict create]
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



# side states

# the screening points of a grid: its four corners and its centre
proc ocvolt::characterise::screening_points {cell grid} {
    set last1 [expr {[llength [dict get $grid index_1]] - 1}]
    set last2 [expr {[llength [dict get $grid index_2]] - 1}]
    set chosen [list {0 0} [list 0 $last2] [list $last1 0] [list $last1 $last2] \
        [list [expr {$last1 / 2}] [expr {$last2 / 2}]]]
    return [every_arc $cell $chosen]
}

proc ocvolt::characterise::screened {cell} {
    foreach arc [dict get $cell arcs] {
        if {[llength [dict get $arc side_states]] > 1} {
            return 1
        }
    }
    return 0
}

# every side state at the screening points of the kit's index, which refinement leaves alone, so
# that the refinement and the characterisation screen with the same decks
proc ocvolt::characterise::screen_jobs {cell netlistfile label corners} {
    set grid [ocvolt::corners::kit_index [dict get $cell name]]
    return [jobs $cell $netlistfile "side states $label" $corners $grid [screening_points $cell $grid] 0]
}

# the side states to characterise, from delays by state, point and edge {rise fall}. A state is
# near the slowest of an edge at a point when it lies within 0.5% of the slowest, because below that
# the order follows the simulator's noise and the step bound. The slowest states are the fewest that
# leave no point and edge without a state near its slowest, taken greedily, the state near the
# slowest at the most points first. The fastest state of an edge is the one of least delay summed
# over the points, or among those within 0.5% of that sum one already chosen. A tie goes to the
# state listed first.
proc ocvolt::characterise::pick {delays} {
    variable tie_fraction
    if {![dict size $delays]} {
        ocvolt::fail "no side state to pick from"
    }
    set states [lsort -integer [dict keys $delays]]
    set points [dict keys [dict get $delays [lindex $states 0]]]
    set open {}
    set near [dict create]
    set sums [dict create]
    foreach point $points {
        foreach edge {0 1} {
            set values [dict create]
            foreach state $states {
                if {![dict exists $delays $state $point]} {
                    ocvolt::fail "side state $state has no delay at point $point"
                }
                set value [lindex [dict get $delays $state $point] $edge]
                if {![string is double -strict $value]} {
                    ocvolt::fail "side state $state has delay \"$value\" at point $point"
                }
                dict set values $state $value
                dict set sums $edge $state [expr {[dict exists $sums $edge $state] ? [dict get $sums $edge $state] + $value : $value}]
            }
            set highest [tcl::mathfunc::max {*}[dict values $values]]
            lappend open [list $point $edge]
            dict for {state value} $values {
                if {$value >= $highest - $tie_fraction * abs($highest)} {
                    dict lappend near $state [list $point $edge]
                }
            }
        }
    }

    # slowest: cover every point and edge
    set slowest {}
    while {[llength $open]} {
        set best {}
        set bestcount 0
        foreach state $states {
            set count 0
            foreach item [expr {[dict exists $near $state] ? [dict get $near $state] : {}}] {
                if {$item in $open} {
                    incr count
                }
            }
            if {$count > $bestcount} {
                set best $state
                set bestcount $count
            }
        }
        lappend slowest $best
        set open [lmap item $open {expr {$item in [dict get $near $best] ? [continue] : $item}}]
    }

    # fastest: least summed delay of each edge
    set fastest {}
    foreach edge {0 1} {
        set least [tcl::mathfunc::min {*}[dict values [dict get $sums $edge]]]
        set candidates [lmap state $states {
            expr {[dict get $sums $edge $state] <= $least + $tie_fraction * abs($least) ? $state : [continue]}
        }]
        set chosen {}
        foreach state $candidates {
            if {$state in $slowest || $state in $fastest} {
                set chosen $state
                break
            }
        }
        if {$chosen eq ""} {
            foreach state $candidates {
                if {$chosen eq "" || [dict get $sums $edge $state] < [dict get $sums $edge $chosen]} {
                    set chosen $state
                }
            }
        }
        lappend fastest $chosen
    }
    return [dict create slowest [lsort -integer -unique $slowest] fastest [lsort -integer -unique $fastest]]
}

# the delays of each arc's side states at the screening points of a corner, by state, point and edge,
# and the reason where a point has no value; an arc with one sensitising state has none
proc ocvolt::characterise::screen_delays {cell corner parsed} {
    set found {}
    foreach arc [dict get $cell arcs] {
        set count [llength [dict get $arc side_states]]
        set delays [dict create]
        set failed {}
        if {$count > 1} {
            dict for {key values} [dict get $parsed point] {
                lassign $key keycorner related pin state row column
                if {$keycorner ne $corner || $related ne [dict get $arc related_pin] || $pin ne [dict get $arc pin]} continue
                foreach edge {rise fall} {
                    if {[dict get $values ${edge}_bad] != 0 && $failed eq ""} {
                        set failed "the screening point $key has no $edge value"
                    }
                }
                dict set delays $state [list $row $column] [list [dict get $values cell_rise] [dict get $values cell_fall]]
            }
            if {[dict size $delays] != $count} {
                ocvolt::fail "screening [dict get $cell name] at $corner: [dict get $arc related_pin] to [dict get $arc pin] has [dict size $delays] of its $count side states"
            }
        }
        lappend found [dict create delays $delays failed $failed]
    }
    return $found
}

# the states of each arc at a corner: the slowest states of its screen, and the fastest of each edge,
# which gets tables of its own under its when. An arc whose screen has a point without a value is
# run in every state and marked failed, so that its cell is left out at that corner and no other
# cell is.
proc ocvolt::characterise::selection {cell corner parsed} {
    set selection {}
    foreach arc [dict get $cell arcs] found [screen_delays $cell $corner $parsed] {
        set count [llength [dict get $arc side_states]]
        if {$count == 1} {
            lappend selection [dict create slowest 0 fastest {}]
        } elseif {[dict get $found failed] ne ""} {
            set every {}
            for {set state 0} {$state < $count} {incr state} {
                lappend every $state
            }
            lappend selection [dict create slowest $every fastest {} failed [dict get $found failed]]
        } else {
            set slowest {}
            set fastest {}
            foreach group [sense_groups $arc] {
                set members [dict get $group states]
                if {[llength $members] == 1} {
                    lappend slowest {*}$members
                    continue
                }
                set picked [pick [dict filter [dict get $found delays] script {state points} {expr {$state in $members}}]]
                lappend slowest {*}[dict get $picked slowest]
                lappend fastest {*}[dict get $picked fastest]
            }
            lappend selection [dict create slowest [lsort -integer -unique $slowest] fastest [lsort -integer -unique $fastest]]
        }
    }
    return $selection
}

# the timing groups of an arc by sense: a unate arc has one, without when, and a non-unate arc one for
# each sense, under the when of the side states that give that sense
proc ocvolt::characterise::sense_groups {arc} {
    set sidestates [dict get $arc side_states]
    if {![dict exists $arc state_senses]} {
        return [list [dict create sense [dict get $arc sense] states [lsearch -all [lrepeat [llength $sidestates] 0] 0] when ""]]
    }
    set pins [dict keys [lindex $sidestates 0]]
    set groups {}
    foreach sense {positive_unate negative_unate} {
        set members [lsearch -all -exact [dict get $arc state_senses] $sense]
        if {![llength $members]} continue
        set when ""
        if {[dict get $arc sense] eq "non_unate"} {
            set when [ocvolt::cell::when_any [lmap state $members {lindex $sidestates $state}] $pins]
        }
        lappend groups [dict create sense $sense states $members when $when]
    }
    return $groups
}

# the name of a sense group's table without a further when, as refinement and its misses give it
proc ocvolt::characterise::group_name {group} {
    return [expr {[dict get $group when] eq "" ? "slowest" : [dict get $group when]}]
}

# the fastest states of each arc from the screens of every corner together, from screen delays by
# corner, so that the libraries of a cell hold the same timing groups at every operating point
proc ocvolt::characterise::joint_fastest {bycorner {cell {}}} {
    set fastest {}
    set count [llength [lindex [dict values $bycorner] 0]]
    for {set index 0} {$index < $count} {incr index} {
        set joint [dict create]
        dict for {corner found} $bycorner {
            set item [lindex $found $index]
            if {[dict get $item failed] ne ""} continue
            dict for {state points} [dict get $item delays] {
                dict for {point edges} $points {
                    dict set joint $state [list $corner {*}$point] $edges
                }
            }
        }
        if {![dict size $joint]} {
            lappend fastest {}
            continue
        }
        set groups [list [lsort -integer [dict keys $joint]]]
        if {[dict size $cell]} {
            set groups [lmap group [sense_groups [lindex [dict get $cell arcs] $index]] {dict get $group states}]
        }
        set chosen {}
        foreach members $groups {
            if {[llength $members] < 2} continue
            lappend chosen {*}[dict get [pick [dict filter $joint script {state points} {expr {$state in $members}}]] fastest]
        }
        lappend fastest [lsort -integer -unique $chosen]
    }
    return $fastest
}

proc ocvolt::characterise::trivial_selection {cell} {
    return [lmap arc [dict get $cell arcs] {dict create slowest 0 fastest {}}]
}

# the side states of every request {base flavour netlist corners}: base -> flavour -> keys and
# selection by corner
proc ocvolt::characterise::screen {requests workers} {
    set jobs {}
    set owners {}
    foreach request $requests {
        lassign $request base flavour path corners
        set cell [ocvolt::cell::load $base]
        if {![screened $cell]} continue
        foreach job [screen_jobs $cell $path $flavour $corners] {
            lappend jobs $job
            lappend owners [list $base $flavour $corners [dict get $job key] [dict get $job process]]
        }
    }
    set results [expr {[llength $jobs] ? [ocvolt::runner::run "side states" $jobs $workers] : {}}]
    set screens [dict create]
    foreach request $requests {
        lassign $request base flavour path corners
        set cell [ocvolt::cell::load $base]
        set entry [dict create keys {} selection {} rule [selection_rule]]
        if {![screened $cell]} {
            foreach corner $corners {
                dict set entry selection $corner [trivial_selection $cell]
            }
        }
        dict set screens $base $flavour $entry
    }
    set sessions [dict create]
    foreach owner $owners {
        lassign $owner base flavour corners key process
        dict set sessions $base $flavour $process $key
        dict set screens $base $flavour keys [linsert [dict get $screens $base $flavour keys] end $key]
    }

    # every corner written with the fastest states of all corners together
    foreach request $requests {
        lassign $request base flavour path corners
        set cell [ocvolt::cell::load $base]
        if {![screened $cell]} continue
        set bycorner [dict create]
        foreach corner $corners {
            set process [dict get [ocvolt::corners::get $corner] process]
            set parsed [parse [dict get $results [dict get $sessions $base $flavour $process]]]
            dict set bycorner $corner [screen_delays $cell $corner $parsed]
            dict set screens $base $flavour selection $corner [selection $cell $corner $parsed]
        }
        set joint [joint_fastest $bycorner $cell]
        foreach corner $corners {
            set selection [lmap choice [dict get $screens $base $flavour selection $corner] states $joint {
                expr {[dict exists $choice failed] ? $choice : [dict replace $choice fastest $states]}
            }]
            dict set screens $base $flavour selection $corner $selection
            foreach arc [dict get $cell arcs] choice $selection {
                set note [expr {[dict exists $choice failed] ? ", failed: [dict get $choice failed]" : ""}]
                ocvolt::say "side states: [ocvolt::cell::name $base $flavour] [dict get $arc related_pin] to [dict get $arc pin] at $corner, slowest [join [whens $arc [dict get $choice slowest]] { }], fastest [join [whens $arc [dict get $choice fastest]] { }]$note"
            }
        }
    }
    return $screens
}

# the when string of side states of an arc
proc ocvolt::characterise::whens {arc states} {
    set pins [dict keys [lindex [dict get $arc side_states] 0]]
    return [lmap state $states {ocvolt::cell::when [lindex [dict get $arc side_states] $state] $pins}]
}

# the points of the states chosen at the corners of one session, arc by arc and state by state
proc ocvolt::characterise::chosen_points {selections chosen} {
    set states [dict create]
    foreach selection $selections {
        set arcindex 0
        foreach choice $selection {
            foreach state [concat [dict get $choice slowest] [dict get $choice fastest]] {
                dict set states $arcindex $state 1
            }
            incr arcindex
        }
    }
    set points [dict create]
    foreach arcindex [lsort -integer [dict keys $states]] {
        foreach state [lsort -integer [dict keys [dict get $states $arcindex]]] {
            dict set points [list $arcindex $state] $chosen
        }
    }
    return $points
}

# corners by process, in the order given
proc ocvolt::characterise::by_process {corners} {
    set groups [dict create]
    foreach corner $corners {
        dict lappend groups [dict get [ocvolt::corners::get $corner] process] $corner
    }
    return $groups
}

proc ocvolt::characterise::grid_file {base} {
    return [ocvolt::path cells grids $base.tcl]
}

# the corners of the written libraries, where every flavour is refined
proc ocvolt::characterise::refine_corners {} {
    return [ocvolt::corners::of corners]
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

    # side states, screened once on the kit's index for every pass
    set requests {}
    dict for {base item} $active {
        dict for {flavour path} [refine_netlists $base] {
            lappend requests [list $base $flavour $path [refine_corners]]
        }
    }
    set screens [screen $requests $workers]
    dict for {base item} $active {
        dict set active $base screens [dict get $screens $base]
    }

    for {set pass 1} {$pass <= $refine_passes && [dict size $active]} {incr pass} {
        set plans [dict create]
        set jobs {}
        dict for {base item} $active {
            set plan [refine_plan $base [dict get $item grid] [dict get $item screens]]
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

# the side states that a grid's refinement screened, checked against the screening decks written
# now; a cell whose arcs have one state each needs no screen
proc ocvolt::characterise::recorded_screens {base grid} {
    set cell [ocvolt::cell::load $base]
    set netlists [refine_netlists $base]
    if {![screened $cell]} {
        return [dict get [screen [lmap {flavour path} $netlists {list $base $flavour $path [refine_corners]}] 1] $base]
    }
    if {![dict exists $grid screens]} {
        ocvolt::fail "the grid records no side-state screen"
    }
    set screens [dict get $grid screens]
    dict for {flavour path} $netlists {
        if {![dict exists $screens $flavour keys] || ![dict exists $screens $flavour selection]} {
            ocvolt::fail "the grid records no side-state screen in the $flavour flavour"
        }
        set keys [lmap job [screen_jobs $cell $path $flavour [refine_corners]] {dict get $job key}]
        if {$keys ne [dict get $screens $flavour keys]} {
            ocvolt::fail "the side states of the $flavour flavour were screened with other decks, netlists or models"
        }
        if {![dict exists $screens $flavour rule] || [dict get $screens $flavour rule] ne [selection_rule]} {
            ocvolt::fail "the side states of the $flavour flavour were chosen by another rule than the flow's"
        }
    }
    return $screens
}

# the screen that a grid's refinement recorded for a flavour, where the decks, netlist and models of
# the screen written now are the same and the corners of the run are among the grid's, so that it is
# not run a second time; empty where it differs or is absent. A run at fewer corners takes the fastest
# states that the grid's corners chose together, as the build at every corner does.
proc ocvolt::characterise::recorded_screen {base flavour path corners} {
    set cell [ocvolt::cell::load $base]
    set file [grid_file $base]
    if {![screened $cell] || ![file exists $file]} {
        return {}
    }
    foreach corner $corners {
        if {$corner ni [refine_corners]} {
            return {}
        }
    }
    set grid [ocvolt::read_dict $file {index_1 index_2}]
    if {![dict exists $grid screens $flavour keys] || ![dict exists $grid screens $flavour selection]} {
        return {}
    }
    if {![dict exists $grid screens $flavour rule] || [dict get $grid screens $flavour rule] ne [selection_rule]} {
        return {}
    }
    set keys [lmap job [screen_jobs $cell $path $flavour [refine_corners]] {dict get $job key}]
    if {$keys ne [dict get $grid screens $flavour keys]} {
        return {}
    }
    return [dict get $grid screens $flavour]
}

# a digest of the code that turns screening delays into side states, recorded with a screen, because
# the keys of the screening sessions cover the decks and not the rule that reads their results
proc ocvolt::characterise::selection_rule {} {
    variable tie_fraction
    set text $tie_fraction
    foreach name {pick screen_delays selection sense_groups joint_fastest} {
        append text \n [info args ocvolt::characterise::$name] \n [info body ocvolt::characterise::$name]
    }
    return [ocvolt::cache::sha256 $text]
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
    dict set values screens [dict get $item screens]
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
        ocvolt::say "refine: $base $flavour $related to $pin $table at $corner misses by $percent% ($picoseconds ps) between points after $refine_passes passes; list [join $keys { and }] in signoff/pending"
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

# the device models of a claim's variant
proc ocvolt::characterise::claimed_models {recipe} {
    set models [dict create]
    dict for {device figures} [dict get $recipe devices] {
        dict set models $device [dict get $figures variant]
    }
    return $models
}

# the kit cell, its twin and the claimed variant, each a library the grid serves; the grids serve
# every build, so the kit netlist is extracted into a folder of their own once a process
proc ocvolt::characterise::refine_netlists {base} {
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

# one pass of a cell's refinement: the judged points of every arc in the side states that its screen
# chose, in every flavour at every corner
proc ocvolt::characterise::refine_plan {base grid screens} {
    set cell [ocvolt::cell::load $base]
    set layout [refine_layout [dict get $grid index_1] [dict get $grid index_2]]
    set jobs {}
    set selections [dict create]
    dict for {flavour path} [refine_netlists $base] {
        if {![dict exists $screens $flavour selection]} {
            ocvolt::fail "$base has no side-state screen in the $flavour flavour"
        }
        dict for {process corners} [by_process [refine_corners]] {
            set chosen {}
            foreach corner $corners {
                if {![dict exists $screens $flavour selection $corner]} {
                    ocvolt::fail "$base has no side-state screen in the $flavour flavour at $corner"
                }
                lappend chosen [dict get $screens $flavour selection $corner]
                dict set selections $flavour $corner [dict get $screens $flavour selection $corner]
            }
            set points [chosen_points $chosen [dict get $layout chosen]]
            foreach job [jobs $cell $path "refine $flavour" $corners [dict get $layout wide] $points 0] {
                lappend jobs [dict replace $job flavour $flavour]
            }
        }
    }
    return [dict merge $layout [dict create base $base jobs $jobs selections $selections]]
}

# values of a pass by series (flavour corner related_pin pin group table), each by {row column}, taken
# as the Liberty writer takes them: the table without when (group slowest) holds at each point and
# edge the state that written_states gives, with that state's transition; each fastest state is a
# group of its own, named by its when
proc ocvolt::characterise::refine_values {plan results} {
    set cell [ocvolt::cell::load [dict get $plan base]]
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
            dict set states [list $flavour $corner $related $pin] [list $row $column] $state $point
        }
    }
    set values [dict create]
    dict for {arc points} $states {
        lassign $arc flavour corner related pin
        set arcindex [arc_index $cell $related $pin]
        set choice [lindex [dict get $plan selections $flavour $corner] $arcindex]
        set whens [whens [lindex [dict get $cell arcs] $arcindex] [dict get $choice fastest]]
        set groups [sense_groups [lindex [dict get $cell arcs] $arcindex]]
        foreach group $groups {
            set members [dict get $group states]
            foreach edge {rise fall} {
                # a unate arc's one group takes every state run
                set delays [dict map {place found} $points {
                    dict map {state point} [dict filter $found script {state point} {
                        expr {[llength $groups] == 1 || $state in $members}
                    }] {
                        dict get $point cell_$edge
                    }
                }]
                dict for {place state} [written_states $delays] {
                    foreach table [list cell_$edge ${edge}_transition] {
                        dict set values [list {*}$arc [group_name $group] $table] $place [dict get $points $place $state $table]
                    }
                }
            }
        }
        dict for {place found} $points {
            foreach edge {rise fall} {
                foreach state [dict get $choice fastest] when $whens {
                    if {![dict exists $found $state]} {
                        ocvolt::fail "refining: $flavour $related to $pin at $corner has no point $place in state $when"
                    }
                    foreach table [list cell_$edge ${edge}_transition] {
                        dict set values [list {*}$arc $when $table] $place [dict get $found $state $table]
                    }
                }
            }
        }
    }
    return $values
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

# every grid point of the side states chosen at the corners of one session
proc ocvolt::characterise::full_points {cell grid selections} {
    set rows [llength [dict get $grid index_1]]
    set columns [llength [dict get $grid index_2]]
    set all {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend all [list $row $column]
        }
    }
    return [chosen_points $selections $all]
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

# tables of one arc over the side states given: at each point the slowest of them for each edge
proc ocvolt::characterise::arc_tables {cell arcindex arc corner grid parsed {states 0} {when {}}} {
    variable tables
    variable edges
    set rows [llength [dict get $grid index_1]]
    set columns [llength [dict get $grid index_2]]
    set entry [dict create related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
        timing_sense [dict get $arc sense] timing_type combinational when $when]
    foreach table $tables {
        dict set entry $table [matrix $rows $columns]
    }
    set missing {}
    set found [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            foreach state $states {
                set key [list $corner [dict get $arc related_pin] [dict get $arc pin] $state $row $column]
                if {![dict exists $parsed point $key]} {
                    ocvolt::fail "no result for point $key"
                }
                dict set found [list $row $column] $state [dict get $parsed point $key]
            }
        }
    }
    dict for {delay edge} $edges {
        set group [list $delay ${edge}_transition ${edge}_energy]
        set delays [dict create]
        dict for {place values} $found {
            set failed 0
            dict for {state figures} $values {
                foreach name [list ${edge}_bad {*}$group] {
                    if {![dict exists $figures $name]} {
                        ocvolt::fail "point $corner [dict get $arc related_pin] [dict get $arc pin] $state $place has no $name"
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
            dict set delays $place [dict map {state figures} $values {dict get $figures $delay}]
        }
        # the energy is the mean over the states run, since a power table without when stands for
        # every state, and the slowest rising and falling states can differ
        dict for {place state} [written_states $delays] {
            lassign $place row column
            foreach table $group {
                if {$table eq "${edge}_energy"} {
                    set energies [lmap figures [dict values [dict get $found $place]] {dict get $figures $table}]
                    set value [expr {[tcl::mathop::+ {*}$energies] / double([llength $energies])}]
                } else {
                    set value [dict get $found $place $state $table]
                }
                dict set entry $table [lreplace [dict get $entry $table] $row $row \
                    [lreplace [lindex [dict get $entry $table] $row] $column $column $value]]
            }
        }
    }
    dict set entry missing $missing
    return $entry
}

# the state written at each point of a table without when, from delays by point and state: the state
# near the slowest (within 0.5%) at the most points, and where another state is slower than it by
# more than 0.5%, the slowest there; a tie goes to the state listed first. One state through the table
# keeps its transition smooth where the states' delays lie within noise of each other and their
# transitions do not.
proc ocvolt::characterise::written_states {delays} {
    variable tie_fraction
    set counts [dict create]
    dict for {place values} $delays {
        set highest [tcl::mathfunc::max {*}[dict values $values]]
        foreach state [lsort -integer [dict keys $values]] {
            if {![dict exists $counts $state]} {
                dict set counts $state 0
            }
            if {[dict get $values $state] >= $highest - $tie_fraction * abs($highest)} {
                dict incr counts $state
            }
        }
    }
    set dominant {}
    foreach state [lsort -integer [dict keys $counts]] {
        if {$dominant eq "" || [dict get $counts $state] > [dict get $counts $dominant]} {
            set dominant $state
        }
    }
    set written [dict create]
    dict for {place values} $delays {
        set highest [tcl::mathfunc::max {*}[dict values $values]]
        if {[dict get $values $dominant] >= $highest - $tie_fraction * abs($highest)} {
            dict set written $place $dominant
            continue
        }
        foreach state [lsort -integer [dict keys $values]] {
            if {[dict get $values $state] == $highest} {
                dict set written $place $state
                break
            }
        }
    }
    return $written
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

# the states of each arc that a session simulated at a corner, from its first grid point
proc ocvolt::characterise::simulated {cell corner parsed} {
    set found [lmap arc [dict get $cell arcs] {list}]
    dict for {key values} [dict get $parsed point] {
        lassign $key keycorner related pin state row column
        if {$keycorner ne $corner || $row != 0 || $column != 0} continue
        set arcindex [arc_index $cell $related $pin]
        lset found $arcindex [lsort -integer -unique [linsert [lindex $found $arcindex] end $state]]
    }
    foreach arc [dict get $cell arcs] states $found {
        if {![llength $states]} {
            ocvolt::fail "no result for [dict get $arc related_pin] to [dict get $arc pin] at $corner"
        }
    }
    return $found
}

# the results of one cell at one operating point: each arc's table without when holds the slowest of
# the side states simulated, and each state that the screen found fastest somewhere has its own
# tables under its when
proc ocvolt::characterise::assemble {cell flavour corner grid parsed deck {selection {}}} {
    if {![llength $selection]} {
        set selection [trivial_selection $cell]
    }
    set settings [ocvolt::corners::get $corner]
    set vdd [dict get $settings vdd]
    set results [dict create cell [ocvolt::cell::name [dict get $cell name] $flavour] \
        base [dict get $cell name] flavour $flavour corner $corner vdd $vdd temp [dict get $settings temp] \
        deck $deck index_1 [dict get $grid index_1] index_2 [dict get $grid index_2]]
    set timing {}
    set screen {}
    set screenfailed {}
    set arcindex 0
    set simulated [simulated $cell $corner $parsed]
    foreach arc [dict get $cell arcs] states $simulated choice $selection {
        set fastest [dict get $choice fastest]
        foreach group [sense_groups $arc] {
            set members [dict get $group states]
            set sensearc [dict replace $arc sense [dict get $group sense]]
            set written [lmap state $states {expr {$state in $members ? $state : [continue]}}]
            if {![llength $written]} {
                ocvolt::fail "no result for [dict get $arc related_pin] to [dict get $arc pin] ([dict get $group sense]) at $corner"
            }
            lappend timing [dict replace [arc_tables $cell $arcindex $sensearc $corner $grid $parsed $written [dict get $group when]] group slowest]
            set own [lmap state $fastest {expr {$state in $members ? $state : [continue]}}]
            foreach state $own when [whens $arc $own] {
                lappend timing [dict replace [arc_tables $cell $arcindex $sensearc $corner $grid $parsed [list $state] $when] group fastest]
            }
        }
        if {[dict exists $choice failed]} {
            lappend screenfailed "[dict get $arc related_pin] to [dict get $arc pin]: [dict get $choice failed]"
        }
        lappend screen [dict create related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
            simulated [whens $arc $states] slowest [whens $arc [dict get $choice slowest]] fastest [whens $arc $fastest]]
        incr arcindex
    }
    dict set results timing $timing
    dict set results side_states $screen

    set centre [list [expr {[llength [dict get $grid index_1]] / 2}] [expr {[llength [dict get $grid index_2]] / 2}]]
    set missing {}
    set capacitance [dict create]
    foreach pin [dict get $cell inputs] {
        foreach arc [dict get $cell arcs] states $simulated {
            if {[dict get $arc related_pin] ne $pin} continue
            set key [list $corner $pin [dict get $arc pin] [lindex $states 0] {*}$centre]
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
                set group [expr {$state eq "slowest" ? "" : " when $state"}]
                lappend missing [list between "$related to $pin$group $table misses by $percent% ($picoseconds ps) between points near slew [format %.4g $slew] s, load [format %.4g $load] F"]
            }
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

# sessions of the cells and flavours at the corners, then one results file a cell, flavour and corner
proc ocvolt::characterise::run {bases flavours corners {workers 0}} {
    set all {}
    set owners {}
    grids $bases $workers
    set requests {}
    set recorded [dict create]
    foreach base $bases {
        foreach flavour $flavours {
            set entry [recorded_screen $base $flavour [netlist_file $base $flavour] $corners]
            if {[dict size $entry]} {
                dict set recorded $base $flavour $entry
                ocvolt::say "side states: [ocvolt::cell::name $base $flavour] from the screen that its grid records"
            } else {
                lappend requests [list $base $flavour [netlist_file $base $flavour] $corners]
            }
        }
    }
    set screens [screen $requests $workers]
    dict for {base entries} $recorded {
        dict for {flavour entry} $entries {
            dict set screens $base $flavour $entry
        }
    }
    foreach base $bases {
        set cell [ocvolt::cell::load $base]
        set grid [grid $base $workers]
        foreach flavour $flavours {
            dict for {process group} [by_process $corners] {
                set selections [lmap corner $group {dict get $screens $base $flavour selection $corner}]
                set points [full_points $cell $grid $selections]
                foreach job [jobs $cell [netlist_file $base $flavour] characterise $group $grid $points 1] {
                    lappend all $job
                    lappend owners [list $base $flavour $grid [dict get $job key] [dict get $job process]]
                }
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
            set assembled [assemble $cell $flavour $corner $grid $parsed [file join build cache $key] \
                [dict get $screens $base $flavour selection $corner]]
            lappend written [write_results $assembled]
            foreach item [dict get $assembled missing] {
                ocvolt::say "characterise: [dict get $assembled cell] at $corner has no value for $item"
            }
        }
    }
    return $written
}
