package provide ocvolt::sidestates 1.0
package require ocvolt::corners
package require ocvolt::cell
package require ocvolt::characterise
package require ocvolt::refine

namespace eval ocvolt::sidestates {
    variable tie_fraction 0.005
    # the figures of a screening point that the choice of states covers, by edge
    variable figures {rise {cell_rise rise_transition} fall {cell_fall fall_transition}}
}

proc ocvolt::sidestates::screened {cell} {
    foreach arc [dict get $cell arcs] {
        if {[llength [dict get $arc side_states]] > 1} {
            return 1
        }
    }
    return 0
}

# the screening points of an arc's grid: its four corners and its centre
proc ocvolt::sidestates::screening_points {grid} {
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    set points {}
    foreach {row column} [list 0 0 0 end end 0 end end \
            [expr {[llength $slews] / 2}] [expr {[llength $loads] / 2}]] {
        lappend points [ocvolt::characterise::point_key [lindex $slews $row] [lindex $loads $column]]
    }
    return $points
}

# every side state at the screening points of the kit's index of each arc and corner, which
# refinement leaves in place, so that the refinement and the characterisation screen with the same decks
proc ocvolt::sidestates::screen_jobs {cell netlistfile corners} {
    set points [dict create]
    set kit [ocvolt::refine::kit_start $cell $corners]
    foreach corner $corners {
        set arcindex 0
        foreach arc [dict get $cell arcs] {
            set chosen [screening_points [dict get $kit $corner [list [dict get $arc related_pin] [dict get $arc pin]]]]
            for {set state 0} {$state < [llength [dict get $arc side_states]]} {incr state} {
                dict set points $corner [list $arcindex $state] $chosen
            }
            incr arcindex
        }
    }
    return [ocvolt::characterise::jobs $cell $netlistfile "side states" $corners $points 0]
}

# the side states to characterise, from figures by state, point and name (cell_rise, cell_fall,
# rise_transition, fall_transition). A state is near the greatest of a figure at a point when it lies
# within 0.5% of the greatest, because below that the order follows the simulator's noise and the step
# bound. The slowest states are the fewest that leave no point, edge and figure, delay or transition,
# without a state near its greatest, taken greedily, the state near the greatest at the most places
# first. The fastest state of an edge is the one of least delay summed over the points, or among those
# within 0.5% of that sum one already chosen. A tie goes to the state listed first.
proc ocvolt::sidestates::pick {found} {
    variable tie_fraction
    variable figures
    if {![dict size $found]} {
        ocvolt::fail "no side state to pick from"
    }
    set states [lsort -integer [dict keys $found]]
    set points [lsort -unique [concat {*}[lmap state $states {dict keys [dict get $found $state]}]]]
    set open {}
    set near [dict create]
    set sums [dict create]
    foreach point $points {
        dict for {edge names} $figures {
            foreach name $names {
                set values [dict create]
                foreach state $states {
                    if {![dict exists $found $state $point $name]} {
                        ocvolt::fail "side state $state has no $name at point $point"
                    }
                    set value [dict get $found $state $point $name]
                    if {![string is double -strict $value]} {
                        ocvolt::fail "side state $state has $name \"$value\" at point $point"
                    }
                    dict set values $state $value
                    if {$name eq "cell_$edge"} {
                        dict set sums $edge $state [expr {[dict exists $sums $edge $state] ? [dict get $sums $edge $state] + $value : $value}]
                    }
                }
                set highest [tcl::mathfunc::max {*}[dict values $values]]
                lappend open [list $point $name]
                dict for {state value} $values {
                    if {$value >= $highest - $tie_fraction * abs($highest)} {
                        dict lappend near $state [list $point $name]
                    }
                }
            }
        }
    }

    # slowest: cover every point, edge and figure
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
    foreach edge {rise fall} {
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

# the delays and transitions of each arc's side states at the screening points of a corner, by state,
# point and name, and the reason where a point has no value; an arc with one sensitising state has none
proc ocvolt::sidestates::screen_delays {cell corner parsed} {
    variable figures
    set names [concat {*}[dict values $figures]]
    set found {}
    foreach arc [dict get $cell arcs] {
        set count [llength [dict get $arc side_states]]
        set delays [dict create]
        set failed {}
        if {$count > 1} {
            dict for {key values} [dict get $parsed point] {
                lassign $key keycorner related pin state slew load
                if {$keycorner ne $corner || $related ne [dict get $arc related_pin] || $pin ne [dict get $arc pin]} continue
                foreach edge {rise fall} {
                    if {[dict get $values ${edge}_bad] != 0 && $failed eq ""} {
                        set failed "the screening point $key has no $edge value"
                    }
                }
                foreach name $names {
                    dict set delays $state [list $slew $load] $name [dict get $values $name]
                }
            }
            if {[dict size $delays] != $count} {
                ocvolt::fail "screening [dict get $cell name] at $corner: [dict get $arc related_pin] to [dict get $arc pin] has [dict size $delays] of its $count side states"
            }
        }
        lappend found [dict create delays $delays failed $failed]
    }
    return $found
}

# every side state of an arc
proc ocvolt::sidestates::every_state {arc} {
    return [lsearch -all [lrepeat [llength [dict get $arc side_states]] 0] 0]
}

# the states that an arc's choice runs: its slowest and its fastest
proc ocvolt::sidestates::run_states {choice} {
    return [lsort -integer -unique [concat [dict get $choice slowest] [dict get $choice fastest]]]
}

# the states of each arc at a corner: the slowest states of its screen, and the fastest of each edge,
# which gets tables of its own under its when. An arc whose screen has a point without a value is
# run in every state and marked failed, so that its cell is left out at that corner and no other
# cell is.
proc ocvolt::sidestates::selection {cell corner parsed} {
    set selection {}
    foreach arc [dict get $cell arcs] found [screen_delays $cell $corner $parsed] {
        set count [llength [dict get $arc side_states]]
        if {$count == 1} {
            lappend selection [dict create slowest 0 fastest {}]
        } elseif {[dict get $found failed] ne ""} {
            lappend selection [dict create slowest [every_state $arc] fastest {} failed [dict get $found failed]]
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
proc ocvolt::sidestates::sense_groups {arc} {
    set sidestates [dict get $arc side_states]
    if {![dict exists $arc state_senses]} {
        return [list [dict create sense [dict get $arc sense] states [every_state $arc] when ""]]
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
proc ocvolt::sidestates::group_name {group} {
    return [expr {[dict get $group when] eq "" ? "slowest" : [dict get $group when]}]
}

# the fastest states of each arc from the screens of every corner together, from screen delays by
# corner, so that the libraries of a cell hold the same timing groups at every operating point
proc ocvolt::sidestates::joint_fastest {bycorner {cell {}}} {
    set fastest {}
    set count [llength [lindex [dict values $bycorner] 0]]
    for {set index 0} {$index < $count} {incr index} {
        set joint [dict create]
        dict for {corner found} $bycorner {
            set item [lindex $found $index]
            if {[dict get $item failed] ne ""} continue
            dict for {state points} [dict get $item delays] {
                dict for {point values} $points {
                    dict set joint $state [list $corner {*}$point] $values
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

proc ocvolt::sidestates::trivial_selection {cell} {
    return [lmap arc [dict get $cell arcs] {dict create slowest 0 fastest {}}]
}

# the side states of every request {base flavour netlist corners}: base -> flavour -> keys, rule and
# selection by corner
proc ocvolt::sidestates::screen {requests workers} {
    set jobs {}
    set owners {}
    foreach request $requests {
        lassign $request base flavour path corners
        set cell [ocvolt::cell::load $base]
        if {![screened $cell]} continue
        foreach job [screen_jobs $cell $path $corners] {
            lappend jobs $job
            lappend owners [list $base $flavour $corners [dict get $job key] [dict get $job process]]
        }
    }
    set results [expr {[llength $jobs] ? [ocvolt::runner::run "side states" $jobs $workers] : {}}]
    set screens [dict create]
    foreach request $requests {
        lassign $request base flavour path corners
        set cell [ocvolt::cell::load $base]
        set entry [dict create keys {} selection {} rule [rule]]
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
            set parsed [ocvolt::characterise::parse [dict get $results [dict get $sessions $base $flavour $process]]]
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
proc ocvolt::sidestates::whens {arc states} {
    set pins [dict keys [lindex [dict get $arc side_states] 0]]
    return [lmap state $states {ocvolt::cell::when [lindex [dict get $arc side_states] $state] $pins}]
}

# a digest of the code that turns screening results into side states, recorded with a screen,
# because the keys of the screening sessions cover the decks and not the rule that reads their results
proc ocvolt::sidestates::rule {} {
    variable tie_fraction
    variable figures
    return [ocvolt::characterise::code_digest [list $tie_fraction $figures] \
        {pick screen_delays selection sense_groups joint_fastest screen screen_jobs screening_points} ocvolt::sidestates]
}
