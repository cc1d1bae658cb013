source [file join [file dirname [info script]] common.tcl]
package require ocvolt::characterise
package require ocvolt::sidestates
package require ocvolt::refine
package require ocvolt::extract
package require ocvolt::liberty

# a root of its own: the repository's decks and signoff, the cell files, and a fresh build
set kept_root $ocvolt::root
set scratch [makeDirectory sidestates-[pid]]
foreach name {decks signoff} {
    file link -symbolic [file join $scratch $name] [file join $root $name]
}
file mkdir [file join $scratch cells grids]
foreach path [glob -directory [file join $root cells] *.tcl] {
    file link -symbolic [file join $scratch cells [file tail $path]] $path
}
set ocvolt::root $scratch

proc quietly {script} {
    rename ::ocvolt::say ::ocvolt::say_kept
    proc ::ocvolt::say {message} {}
    try {
        uplevel 1 $script
    } finally {
        rename ::ocvolt::say {}
        rename ::ocvolt::say_kept ::ocvolt::say
    }
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# screening figures in ps by state and point, the points p and q being two corners of a222oi_1's
# kit index at tt_025C_1v80: {point {cell_rise cell_fall rise_transition fall_transition}}
proc figures {table} {
    set keys {p {1e-11 5e-16} q {1.5e-09 6.59279e-14}}
    set found [dict create]
    dict for {state points} $table {
        dict for {name values} $points {
            foreach figure {cell_rise cell_fall rise_transition fall_transition} value $values {
                dict set found $state [dict get $keys $name] $figure [expr {$value * 1e-12}]
            }
        }
    }
    return $found
}

# the pick

test sidestates-pick-slower-second {state 1 slower on every figure at both points: slowest 1, fastest 0} -body {
    ocvolt::sidestates::pick [figures {0 {p {100 50 40 30} q {200 80 90 70}} 1 {p {120 60 48 36} q {240 90 100 80}}}]
} -result {slowest 1 fastest 0}

test sidestates-pick-slower-first {the same figures with the states exchanged: slowest 0, fastest 1} -body {
    ocvolt::sidestates::pick [figures {0 {p {120 60 48 36} q {240 90 100 80}} 1 {p {100 50 40 30} q {200 80 90 70}}}]
} -result {slowest 0 fastest 1}

test sidestates-pick-edges {state 0 slower rising and state 1 slower falling: both are slowest and both fastest} -body {
    ocvolt::sidestates::pick [figures {0 {p {120 50 45 35} q {220 70 85 60}} 1 {p {100 60 40 42} q {200 90 80 75}}}]
} -result {slowest {0 1} fastest {0 1}}

# state 1 is slowest at p and state 0 at q, on both edges; state 2 is fastest everywhere
test sidestates-pick-points {a slowest state that differs from point to point adds each, and the least sum is fastest} -body {
    ocvolt::sidestates::pick [figures {0 {p {100 50 45 35} q {200 80 95 65}} 1 {p {110 55 50 38} q {190 75 90 60}}
        2 {p {90 40 42 30} q {150 70 72 55}}}]
} -result {slowest {0 1} fastest 2}

# state 0 is the slowest everywhere; state 1 falls fastest at p and state 2 at q, so the sums decide
# (state 1 rising by 5 ps, state 2 falling by 5 ps)
test sidestates-pick-sums {the fastest state of an edge is the one of least delay summed over the points} -body {
    ocvolt::sidestates::pick [figures {0 {p {130 90 60 50} q {230 190 110 100}} 1 {p {100 80 45 40} q {205 170 95 85}}
        2 {p {105 85 48 42} q {205 160 97 80}}}]
} -result {slowest 0 fastest {1 2}}

test sidestates-pick-near {state 1 greater by 0.1% on every figure is near the greatest, so state 0 stands for both} -body {
    ocvolt::sidestates::pick [figures {0 {p {100 50 40 30} q {200 80 90 70}}
        1 {p {100.1 50.05 40.04 30.03} q {200.2 80.08 90.09 70.07}}}]
} -result {slowest 0 fastest 0}

test sidestates-pick-past {state 1 greater by 0.6% on every figure is the slowest, and state 0 the fastest} -body {
    ocvolt::sidestates::pick [figures {0 {p {100 50 40 30} q {200 80 90 70}}
        1 {p {100.6 50.3 40.24 30.18} q {201.2 80.48 90.54 70.42}}}]
} -result {slowest 1 fastest 0}

test sidestates-pick-past-reversed {the same with the states exchanged} -body {
    ocvolt::sidestates::pick [figures {0 {p {100.6 50.3 40.24 30.18} q {201.2 80.48 90.54 70.42}}
        1 {p {100 50 40 30} q {200 80 90 70}}}]
} -result {slowest 0 fastest 1}

# state 1 is faster rising by 0.3%, within the tolerance, and state 0, already the slowest, is taken
test sidestates-pick-chosen {among states within 0.5% of the least sum, one already chosen is taken} -body {
    list [ocvolt::sidestates::pick [figures {0 {p {100.3 80 40 30}} 1 {p {100 80.2 40.1 30.05}}}]] \
        [ocvolt::sidestates::pick [figures {0 {p {100.6 80 40 30}} 1 {p {100 80.2 40.1 30.05}}}]]
} -result {{slowest 0 fastest 0} {slowest 0 fastest {0 1}}}

test sidestates-pick-tie {equal figures go to the state listed first, as slowest and as fastest} -body {
    ocvolt::sidestates::pick [figures {1 {p {100 50 40 30}} 0 {p {100 50 40 30}}}]
} -result {slowest 0 fastest 0}

# delays 0.2% apart, the slower state having the shorter transitions by 10 ps and more; a rule of
# delays alone would take the state listed first
test sidestates-pick-transition {states that tie on delay but not on transition run the state of the longer transition} -body {
    list [ocvolt::sidestates::pick [figures {0 {p {100 50 48 36} q {200 80 95 70}} 1 {p {100.2 50.1 40 30} q {200.4 80.16 85 60}}}]] \
        [ocvolt::sidestates::pick [figures {0 {p {100.2 50.1 40 30} q {200.4 80.16 85 60}} 1 {p {100 50 48 36} q {200 80 95 70}}}]]
} -result {{slowest 0 fastest 0} {slowest 1 fastest 1}}

# equal delays, and state 1's fall transition at q longer by 0.4%, then by 0.6%
test sidestates-pick-transition-limit {a transition longer by 0.4% is near the greatest, and one longer by 0.6% adds its state} -body {
    list [ocvolt::sidestates::pick [figures {0 {p {100 50 40 30} q {200 80 90 70}} 1 {p {100 50 40 30} q {200 80 90 70.28}}}]] \
        [ocvolt::sidestates::pick [figures {0 {p {100 50 40 30} q {200 80 90 70}} 1 {p {100 50 40 30} q {200 80 90 70.42}}}]]
} -result {{slowest 0 fastest 0} {slowest 1 fastest 1}}

test sidestates-pick-absent {a state with no figures at a point that another state has fails} -body {
    ocvolt::sidestates::pick [figures {0 {p {100 50 40 30} q {200 80 90 70}} 1 {p {120 60 48 36}}}]
} -returnCodes error -result {side state 1 has no cell_rise at point 1.5e-09 6.59279e-14}

test sidestates-pick-absent-first {the same point missing from the state listed first fails as well} -body {
    ocvolt::sidestates::pick [figures {0 {p {120 60 48 36}} 1 {p {100 50 40 30} q {200 80 90 70}}}]
} -returnCodes error -result {side state 0 has no cell_rise at point 1.5e-09 6.59279e-14}

test sidestates-pick-no-transition {a state without a transition at a point fails} -body {
    set found [figures {0 {p {100 50 40 30}} 1 {p {120 60 48 36}}}]
    dict unset found 1 {1e-11 5e-16} fall_transition
    ocvolt::sidestates::pick $found
} -returnCodes error -result {side state 1 has no fall_transition at point 1e-11 5e-16}

test sidestates-pick-garbled {a figure that is no number fails} -body {
    set found [figures {0 {p {100 50 40 30}} 1 {p {120 60 48 36}}}]
    dict set found 1 {1e-11 5e-16} cell_fall x
    ocvolt::sidestates::pick $found
} -returnCodes error -result {side state 1 has cell_fall "x" at point 1e-11 5e-16}

test sidestates-pick-none {no state at all fails} -body {
    ocvolt::sidestates::pick {}
} -returnCodes error -result {no side state to pick from}

# the screening points

test sidestates-screening-points {the screening points of a grid of seven slews and three loads are its corners and its centre, as value keys} -body {
    ocvolt::sidestates::screening_points {index_1 {1e-11 2.30506e-11 5.31329e-11 1.2247448714e-10 2.82311e-10 6.50743e-10 1.5e-09}
        index_2 {5e-16 5.741434e-15 6.59279e-14}}
} -result {{1e-11 5e-16} {1e-11 6.59279e-14} {1.5e-09 5e-16} {1.5e-09 6.59279e-14} {1.22474e-10 5.74143e-15}}

test sidestates-screening-points-garbled {a grid without loads fails} -body {
    ocvolt::sidestates::screening_points {index_1 {1e-11 1.5e-09}}
} -returnCodes error -match glob -result {*index_2*}

# the selection from a screen's results, on a222oi_1

proc screen_point {rise fall risetransition falltransition} {
    return [dict create rise_bad 0 cell_rise $rise rise_transition $risetransition rise_energy 2e-15 cap_rise 1.1e-15 \
        fall_bad 0 cell_fall $fall fall_transition $falltransition fall_energy 3e-15 cap_fall 1.2e-15]
}

# every arc of a222oi_1 in each of its nine states at two points; state 8 is the slowest rising with
# the longest rise transition and state 0 the slowest falling with the longest fall transition,
# state 0 the fastest rising and state 4 the fastest falling
proc screen_parsed {corner} {
    set parsed [dict create point {} leakage {}]
    foreach arc [dict get [ocvolt::cell::load a222oi_1] arcs] {
        for {set state 0} {$state < 9} {incr state} {
            set rise [expr {100 + 5 * $state}]
            set fall [expr {$state == 0 ? 80 : ($state == 4 ? 60 : 70 + $state)}]
            set risetransition [expr {60 + 2 * $state}]
            set falltransition [expr {$state == 0 ? 55 : 40 + $state}]
            foreach point {{1e-11 5e-16} {1.5e-09 6.59279e-14}} grow {0 1} {
                dict set parsed point [list $corner [dict get $arc related_pin] Y $state {*}$point] \
                    [screen_point [expr {($rise + 50 * $grow) * 1e-12}] [expr {($fall + 30 * $grow) * 1e-12}] \
                        [expr {($risetransition + 40 * $grow) * 1e-12}] [expr {($falltransition + 25 * $grow) * 1e-12}]]
            }
        }
    }
    return $parsed
}

test sidestates-selection {each arc of a222oi_1 gets its slowest and fastest states from the screen} -body {
    set selection [ocvolt::sidestates::selection [ocvolt::cell::load a222oi_1] tt_025C_1v80 [screen_parsed tt_025C_1v80]]
    list [llength $selection] [lindex $selection 0] \
        [ocvolt::sidestates::whens [lindex [dict get [ocvolt::cell::load a222oi_1] arcs] 0] {0 4 8}]
} -result {6 {slowest {0 8} fastest {0 4}} {A2&!B1&!B2&!C1&!C2 A2&!B1&B2&!C1&C2 A2&B1&!B2&C1&!C2}}

test sidestates-selection-single {an arc with one sensitising state needs no screen and gets no fastest group} -body {
    ocvolt::sidestates::selection [ocvolt::cell::load nand2_1] tt_025C_1v80 [dict create point {} leakage {}]
} -result {{slowest 0 fastest {}} {slowest 0 fastest {}}}

test sidestates-selection-absent {a state missing from the screen fails and names the arc} -body {
    set parsed [screen_parsed tt_025C_1v80]
    foreach point {{1e-11 5e-16} {1.5e-09 6.59279e-14}} {
        dict unset parsed point [list tt_025C_1v80 B1 Y 3 {*}$point]
    }
    ocvolt::sidestates::selection [ocvolt::cell::load a222oi_1] tt_025C_1v80 $parsed
} -returnCodes error -result {screening a222oi_1 at tt_025C_1v80: B1 to Y has 8 of its 9 side states}

test sidestates-selection-bad {a screening point whose edge failed runs that arc in every state and marks it failed} -body {
    set parsed [screen_parsed tt_025C_1v80]
    dict set parsed point {tt_025C_1v80 C2 Y 5 1.5e-09 6.59279e-14} fall_bad 1
    set selection [ocvolt::sidestates::selection [ocvolt::cell::load a222oi_1] tt_025C_1v80 $parsed]
    list [lindex $selection 4] [lindex $selection 5]
} -result {{slowest {0 8} fastest {0 4}} {slowest {0 1 2 3 4 5 6 7 8} fastest {} failed {the screening point tt_025C_1v80 C2 Y 5 1.5e-09 6.59279e-14 has no fall value}}}

# A0 and A1 to Y of mux2i_2 with state 0 slower by 0.2% on delay; the transitions of state 0 are the
# longer from A0 and those of state 1 from A1. S to Y has one state in each sense.
test sidestates-selection-transition {the screen runs the state of the longer transition where the delays tie, in either state} -body {
    set parsed [dict create point {} leakage {}]
    foreach related {A0 A1 S} longer {0 1 0} {
        foreach state {0 1} {
            set slower [expr {$state == 0 ? 1.002 : 1.0}]
            set transition [expr {$state == $longer ? 1.0 : 0.9}]
            foreach point {{1e-11 5e-16} {1.5e-09 1.08042e-13}} grow {0 1} {
                dict set parsed point [list tt_025C_1v80 $related Y $state {*}$point] [screen_point \
                    [expr {$slower * (100 + 150 * $grow) * 1e-12}] [expr {$slower * (70 + 120 * $grow) * 1e-12}] \
                    [expr {$transition * (50 + 180 * $grow) * 1e-12}] [expr {$transition * (40 + 130 * $grow) * 1e-12}]]
            }
        }
    }
    ocvolt::sidestates::selection [ocvolt::cell::load mux2i_2] tt_025C_1v80 $parsed
} -result {{slowest 0 fastest 0} {slowest 1 fastest 1} {slowest {0 1} fastest {}}}

# state 3 rises fastest at both corners; state 4 falls fastest at tt by 1%, state 3 at ss by 1.1%,
# and over both corners state 3 by 0.5%, just past the tolerance
proc joint_case {tt ss ff} {
    set tt [list [dict create failed {} delays [figures $tt]] {failed {} delays {}}]
    set ss [list [dict create failed {} delays [figures $ss]] {failed {} delays {}}]
    set ff [list [dict create failed {no value} delays [figures $ff]] {failed {} delays {}}]
    list [ocvolt::sidestates::joint_fastest [dict create tt_025C_1v80 $tt ss_n40C_1v28 $ss]] \
        [ocvolt::sidestates::joint_fastest [dict create tt_025C_1v80 $tt ss_n40C_1v28 $ss ff_100C_1v95 $ff]] \
        [ocvolt::sidestates::joint_fastest [dict create tt_025C_1v80 $tt]]
}

test sidestates-joint-fastest {the fastest states are picked from every corner's screen together, and a failed corner is left out} -body {
    joint_case {0 {p {120 80 60 45}} 3 {p {110 70.7 55 40}} 4 {p {112 70 56 41}}} \
        {0 {p {360 200 150 120}} 3 {p {330 180 140 110}} 4 {p {335 182 142 112}}} \
        {0 {p {50 40 30 25}} 3 {p {60 30 35 20}} 4 {p {60 20 33 22}}}
} -result {{3 {}} {3 {}} {{3 4} {}}}

test sidestates-joint-fastest-exchanged {the same screens with the figures of states 3 and 4 exchanged give state 4} -body {
    joint_case {0 {p {120 80 60 45}} 3 {p {112 70 56 41}} 4 {p {110 70.7 55 40}}} \
        {0 {p {360 200 150 120}} 3 {p {335 182 142 112}} 4 {p {330 180 140 110}}} \
        {0 {p {50 40 30 25}} 3 {p {60 20 33 22}} 4 {p {60 30 35 20}}}
} -result {{4 {}} {4 {}} {{3 4} {}}}

# a222oi_1 netlist extracted once, for the decks below
proc a222oi_netlist {} {
    global scratch
    set path [file join $scratch recorded netlists sky130_fd_sc_hd__a222oi_1.spice]
    if {![file exists $path]} {
        quietly {ocvolt::extract::cell a222oi_1 [file join $scratch recorded]}
    }
    return $path
}

test sidestates-jobs-by-corner {a session of two corners of one process runs each corner's own states of an arc at its own points} -body {
    set twopoints {{1e-11 5e-16} {1.5e-09 6.59279e-14}}
    set points [dict create ss_n40C_1v28 [dict create {0 0} $twopoints {0 8} $twopoints] \
        ss_n40C_1v10 [dict create {0 3} {{2e-11 1e-15}} {5 4} {{2e-11 1e-15}}]]
    set jobs [ocvolt::characterise::jobs [ocvolt::cell::load a222oi_1] [a222oi_netlist] test {ss_n40C_1v28 ss_n40C_1v10} $points 0]
    list [llength $jobs] [dict get [lindex $jobs 0] points] \
        [lsort [regexp -all -inline -line {^\* ss_n40C_\S+ .*$} [dict get [lindex $jobs 0] deck]]]
} -result {1 6 {{* ss_n40C_1v10 A1 Y 3 2e-11 1e-15} {* ss_n40C_1v10 C2 Y 4 2e-11 1e-15} {* ss_n40C_1v28 A1 Y 0 1.5e-09 6.59279e-14} {* ss_n40C_1v28 A1 Y 0 1e-11 5e-16} {* ss_n40C_1v28 A1 Y 8 1.5e-09 6.59279e-14} {* ss_n40C_1v28 A1 Y 8 1e-11 5e-16}}}

# the table without when: at each point and edge the greatest delay and the greatest transition over
# the states, each taken apart, and the mean energy

# figures of one state at one place, in ps and fJ: {cell_rise rise_transition rise_energy cell_fall
# fall_transition fall_energy}
proc state_figures {values} {
    lassign $values cellrise risetransition riseenergy cellfall falltransition fallenergy
    return [dict create rise_bad 0 cell_rise [expr {$cellrise * 1e-12}] rise_transition [expr {$risetransition * 1e-12}] \
        rise_energy [expr {$riseenergy * 1e-15}] fall_bad 0 cell_fall [expr {$cellfall * 1e-12}] \
        fall_transition [expr {$falltransition * 1e-12}] fall_energy [expr {$fallenergy * 1e-15}]]
}

# two states at two places: the first slower rising with the shorter rise transition and faster
# falling with the longer fall transition at 0 0; at 0 1 its cell_rise is greater by 0.2% only
proc written_found {order} {
    set first {{0 0} {120 40 2.0 90 75 3.0} {0 1} {160.3 70 2.6 130 95 4.0}}
    set second {{0 0} {110 55 2.4 100 60 3.6} {0 1} {160.0 82 3.0 128 99 4.4}}
    set found [dict create]
    foreach state {0 1} figures [expr {$order eq "first" ? [list $first $second] : [list $second $first]}] {
        dict for {place values} $figures {
            dict set found $place $state [state_figures $values]
        }
    }
    return $found
}

# the tables of written in ps and fJ, table by table, and the missing places
proc shown {written} {
    lassign $written tables missing
    set shown {}
    foreach table {cell_rise rise_transition rise_energy cell_fall fall_transition fall_energy} unit {1e12 1e12 1e15 1e12 1e12 1e15} {
        set values {}
        if {[dict exists $tables $table]} {
            dict for {place value} [dict get $tables $table] {
                lappend values $place [format %.4g [expr {$value * $unit}]]
            }
        }
        lappend shown $table $values
    }
    return [list $shown $missing]
}

test sidestates-written {the greatest delay and, apart, the greatest transition of each edge, and the mean energy} -body {
    shown [ocvolt::characterise::written [written_found first]]
} -result {{cell_rise {{0 0} 120 {0 1} 160.3} rise_transition {{0 0} 55 {0 1} 82} rise_energy {{0 0} 2.2 {0 1} 2.8} cell_fall {{0 0} 100 {0 1} 130} fall_transition {{0 0} 75 {0 1} 99} fall_energy {{0 0} 3.3 {0 1} 4.2}} {}}

test sidestates-written-reversed {the same with the states exchanged} -body {
    shown [ocvolt::characterise::written [written_found second]]
} -result {{cell_rise {{0 0} 120 {0 1} 160.3} rise_transition {{0 0} 55 {0 1} 82} rise_energy {{0 0} 2.2 {0 1} 2.8} cell_fall {{0 0} 100 {0 1} 130} fall_transition {{0 0} 75 {0 1} 99} fall_energy {{0 0} 3.3 {0 1} 4.2}} {}}

test sidestates-written-bad-edge {a rise with no value in one state leaves the three rise tables without that place, and the fall tables keep it} -body {
    set found [written_found first]
    dict set found {0 1} 1 rise_bad 1
    shown [ocvolt::characterise::written $found]
} -result {{cell_rise {{0 0} 120} rise_transition {{0 0} 55} rise_energy {{0 0} 2.2} cell_fall {{0 0} 100 {0 1} 130} fall_transition {{0 0} 75 {0 1} 99} fall_energy {{0 0} 3.3 {0 1} 4.2}} {{cell_rise 0 1} {rise_transition 0 1} {rise_energy 0 1}}}

test sidestates-written-no-figure {a state without one of its figures fails} -body {
    set found [written_found first]
    dict unset found {0 0} 1 fall_transition
    ocvolt::characterise::written $found
} -returnCodes error -result {point 0 0 in state 1 has no fall_transition}

# A0 to Y of mux2i_2, in ps by state on two slews and three loads: state 0 is slower rising with the
# shorter rise transition and faster falling with the longer fall transition
proc two_state_tables {order} {
    set slower_rise {cell_rise {{120 150 210} {260 290 350}} rise_transition {{40 70 150} {90 120 200}}
        cell_fall {{80 100 140} {170 190 230}} fall_transition {{60 85 160} {110 135 210}}}
    set slower_fall {cell_rise {{112 141 200} {250 279 338}} rise_transition {{52 83 165} {104 133 214}}
        cell_fall {{90 111 152} {181 202 243}} fall_transition {{48 72 146} {97 121 196}}}
    set cell [ocvolt::cell::load mux2i_2]
    set arc [lindex [dict get $cell arcs] 0]
    set grid {index_1 {2e-11 4e-10} index_2 {1e-15 1e-14 6e-14}}
    set parsed [dict create point {} leakage {}]
    foreach state {0 1} tables [expr {$order eq "first" ? [list $slower_rise $slower_fall] : [list $slower_fall $slower_rise]}] {
        foreach slew [dict get $grid index_1] row {0 1} {
            foreach load [dict get $grid index_2] column {0 1 2} {
                set values [lmap name {cell_rise cell_fall rise_transition fall_transition} {
                    expr {[lindex [dict get $tables $name] $row $column] * 1e-12}
                }]
                dict set parsed point [list tt_025C_1v80 A0 Y $state {*}[ocvolt::characterise::point_key $slew $load]] \
                    [screen_point {*}$values]
            }
        }
    }
    set entry [ocvolt::characterise::arc_tables $cell $arc tt_025C_1v80 $grid $parsed {0 1}]
    return [lmap name {cell_rise rise_transition cell_fall fall_transition} {
        lmap row [dict get $entry $name] {lmap value $row {expr {round($value * 1e12)}}}
    }]
}

test sidestates-worst-tables {the table without when holds the greater delay and the greater transition of each edge at each point} -body {
    two_state_tables first
} -result {{{120 150 210} {260 290 350}} {{52 83 165} {104 133 214}} {{90 111 152} {181 202 243}} {{60 85 160} {110 135 210}}}

test sidestates-worst-tables-reversed {the same with the states exchanged, state 1 slower rising and state 0 slower falling} -body {
    two_state_tables second
} -result {{{120 150 210} {260 290 350}} {{52 83 165} {104 133 214}} {{90 111 152} {181 202 243}} {{60 85 160} {110 135 210}}}

# the tables as assembled on a grid per arc: the table without when holds the greatest delay and the
# greatest transition of the simulated states at each point, and each fastest state has its own
# tables under its when. Figures in ps by state {cell_rise cell_fall rise_transition fall_transition},
# growing by 10 ps a row and 20 ps a column: state 8 is slowest rising, state 0 slowest falling,
# state 4 has the longest rise transition and state 8 the longest fall transition.
proc a222oi_grids {} {
    return [lmap arc [dict get [ocvolt::cell::load a222oi_1] arcs] {
        expr {[string match A* [dict get $arc related_pin]] ? {index_1 {1e-11 1e-10} index_2 {1e-15 1e-14}}
            : {index_1 {2e-11 3e-10} index_2 {2e-15 3e-14}}}
    }]
}

proc assembled_a222oi {{selection {}}} {
    set cell [ocvolt::cell::load a222oi_1]
    set parsed [dict create point {} leakage {}]
    foreach arc [dict get $cell arcs] grid [a222oi_grids] {
        foreach state {0 4 8} figures {{100 90 70 45} {95 60 80 50} {130 70 60 55}} {
            foreach slew [dict get $grid index_1] row {0 1} {
                foreach load [dict get $grid index_2] column {0 1} {
                    set grow [expr {10 * $row + 20 * $column}]
                    dict set parsed point [list tt_025C_1v80 [dict get $arc related_pin] Y $state \
                        {*}[ocvolt::characterise::point_key $slew $load]] \
                        [screen_point {*}[lmap value $figures {expr {($value + $grow) * 1e-12}}]]
                }
            }
        }
    }
    foreach vector [ocvolt::cell::vectors [dict get $cell inputs]] {
        set values {vpwr -1e-12 vpb 0 vgnd 1e-12 vnb 0 gate 0 junction 0}
        foreach pin [dict get $cell inputs] {
            dict set values in_$pin 0
        }
        dict set parsed leakage [list tt_025C_1v80 [join [dict values $vector] ""]] $values
    }
    if {![llength $selection]} {
        set selection [lrepeat 6 {slowest {0 8} fastest {0 4}}]
    }
    return [ocvolt::characterise::assemble $cell kit tt_025C_1v80 [a222oi_grids] $parsed deck $selection]
}

test sidestates-assemble {A1 to Y: the table without when takes the greatest of each figure, each fastest state its own} -body {
    set results [assembled_a222oi]
    set groups [lmap timing [dict get $results timing] {
        expr {[dict get $timing related_pin] eq "A1" ? [list [dict get $timing when] {*}[lmap name {cell_rise cell_fall rise_transition fall_transition} {
            lmap value [lindex [dict get $timing $name] 1] {expr {round($value * 1e12)}}
        }]] : [continue]}
    }]
    list [llength [dict get $results timing]] $groups [lindex [dict get $results side_states] 0]
} -result {18 {{{} {140 160} {100 120} {90 110} {65 85}} {A2&!B1&!B2&!C1&!C2 {110 130} {100 120} {80 100} {55 75}} {A2&!B1&B2&!C1&C2 {105 125} {70 90} {90 110} {60 80}}} {related_pin A1 pin Y simulated {A2&!B1&!B2&!C1&!C2 A2&!B1&B2&!C1&C2 A2&B1&!B2&C1&!C2} slowest {A2&!B1&!B2&!C1&!C2 A2&B1&!B2&C1&!C2} fastest {A2&!B1&!B2&!C1&!C2 A2&!B1&B2&!C1&C2}}}

test sidestates-assemble-grids {each timing group carries the grid of its own arc} -body {
    set results [assembled_a222oi]
    lsort -unique [lmap timing [dict get $results timing] {
        list [dict get $timing related_pin] [dict get $timing index_1] [dict get $timing index_2]
    }]
} -result {{A1 {1e-11 1e-10} {1e-15 1e-14}} {A2 {1e-11 1e-10} {1e-15 1e-14}} {B1 {2e-11 3e-10} {2e-15 3e-14}} {B2 {2e-11 3e-10} {2e-15 3e-14}} {C1 {2e-11 3e-10} {2e-15 3e-14}} {C2 {2e-11 3e-10} {2e-15 3e-14}}}

# the refinement's series: A1 to Y of lvt a222oi_1 at ff_100C_1v95 in states 0, 4 and 8 at the judged
# points of a grid of two slews and two loads, growing by 10 ps a row and 20 ps a column of the
# interleaved grid, with the figures of the assembled case above
test sidestates-refine-values {the refinement judges the table without when and each fastest group as series of their own} -body {
    set cell [ocvolt::cell::load a222oi_1]
    set layout [ocvolt::refine::layout {1e-11 1e-10} {1e-15 1e-14}]
    set layouts [dict create]
    set store [dict create]
    foreach arc [dict get $cell arcs] {
        set related [dict get $arc related_pin]
        dict set layouts ff_100C_1v95 [list $related Y] $layout
        dict for {place key} [ocvolt::refine::layout_points $layout] {
            lassign $place row column
            set grow [expr {10 * $row + 20 * $column}]
            foreach state {0 4 8} figures {{100 90 70 45} {95 60 80 50} {130 70 60 55}} {
                dict set store [list lvt ff_100C_1v95 $related Y $state {*}$key] \
                    [screen_point {*}[lmap value $figures {expr {($value + $grow) * 1e-12}}]]
            }
        }
    }
    set plan [dict create base a222oi_1 layouts $layouts \
        selections [dict create lvt [dict create ff_100C_1v95 [lrepeat 6 {slowest {0 8} fastest {0 4}}]]]]
    set values [ocvolt::refine::values $plan $store]
    set series {lvt ff_100C_1v95 A1 Y}
    list [llength [dict keys $values]] \
        [expr {round(1e12 * [dict get $values [list {*}$series slowest cell_rise] {2 2}])}] \
        [expr {round(1e12 * [dict get $values [list {*}$series slowest cell_rise] {1 1}])}] \
        [expr {round(1e12 * [dict get $values [list {*}$series slowest cell_fall] {2 2}])}] \
        [expr {round(1e12 * [dict get $values [list {*}$series slowest rise_transition] {2 2}])}] \
        [expr {round(1e12 * [dict get $values [list {*}$series slowest fall_transition] {0 1}])}] \
        [expr {round(1e12 * [dict get $values [list {*}$series A2&!B1&!B2&!C1&!C2 cell_rise] {2 2}])}] \
        [expr {round(1e12 * [dict get $values [list {*}$series A2&!B1&B2&!C1&C2 cell_fall] {0 2}])}]
} -result {72 190 160 150 140 75 160 100}

test sidestates-assemble-failed {an arc whose screen failed leaves its cell out at that corner with the reason} -body {
    set selection [lrepeat 6 {slowest {0 8} fastest {0 4}}]
    lset selection 5 {slowest {0 4 8} fastest {} failed {the screening point tt_025C_1v80 C2 Y 5 1.5e-09 6.59279e-14 has no fall value}}
    dict get [assembled_a222oi $selection] missing
} -result {{screen {C2 to Y: the screening point tt_025C_1v80 C2 Y 5 1.5e-09 6.59279e-14 has no fall value}}}

# a222oi_1 characterised in the kit flavour at tt_025C_1v80 on three slews and three loads of each
# arc's kit index, and written; OpenSTA and a deck of the test's own then time A1 to Y

# three slews and three loads of each arc's kit index at tt_025C_1v80
proc reduced_grids {base} {
    set grids [dict create]
    dict for {pair index} [ocvolt::corners::kit_grids $base tt_025C_1v80] {
        foreach key {index_1 index_2} {
            dict set grids $pair $key [lmap position {0 3 6} {lindex [dict get $index $key] $position}]
        }
    }
    return $grids
}

set slews [dict get [reduced_grids a222oi_1] {A1 Y} index_1]
set loads [dict get [reduced_grids a222oi_1] {A1 Y} index_2]

proc build_a222oi {} {
    global scratch
    set build [file join $scratch build]
    if {[file exists [file join $build lib tt_025C_1v80 ocvolt_hd_kit__tt_025C_1v80.lib]]} {
        return [file join $build lib tt_025C_1v80 ocvolt_hd_kit__tt_025C_1v80.lib]
    }
    ocvolt::write_dict [file join $scratch cells grids a222oi_1.tcl] "three slews and three loads of each arc's kit index of a222oi_1" \
        [dict create corners [dict create tt_025C_1v80 [reduced_grids a222oi_1]] misses {}]
    quietly {
        ocvolt::extract::cell a222oi_1 $build
        ocvolt::characterise::run {a222oi_1} {kit} {tt_025C_1v80} 4
    }
    write_file [file join $scratch pending] ""
    quietly {
        ocvolt::liberty::main -folder $build -pending [file join $scratch pending] -corners tt_025C_1v80 -flavours kit
    }
    return [file join $build lib tt_025C_1v80 ocvolt_hd_kit__tt_025C_1v80.lib]
}

# arrival of Y rising from A1 in OpenSTA, in seconds, on the longest and on the shortest path
proc sta_arrivals {library slew load {roundtrip 0}} {
    global scratch
    set folder [file join $scratch sta]
    file mkdir $folder
    write_file [file join $folder one.v] "module one (A1, A2, B1, B2, C1, C2, Y);
  input A1, A2, B1, B2, C1, C2;
  output Y;
  sky130_fd_sc_hd__a222oi_1 u1 (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .C1(C1), .C2(C2), .Y(Y));
endmodule
"
    set arrivals {}
    foreach delay {max min} {
        write_file [file join $folder $delay.sta] "read_liberty [file normalize $library]
read_verilog [file join $folder one.v]
link_design one
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual \[all_inputs\]
set_output_delay 0 -clock virtual \[all_outputs\]
set_input_transition [expr {$slew * 1e9}] \[all_inputs\]
set_load [expr {$load * 1e12}] \[get_ports Y\]
[expr {$roundtrip ? "write_sdf -digits 6 [file join $folder one.sdf]\nread_sdf [file join $folder one.sdf]" : ""}]
report_checks -from \[get_ports A1\] -rise_to \[get_ports Y\] -path_delay $delay -digits 5
"
        if {[catch {exec sta -no_init -no_splash -exit [file join $folder $delay.sta] 2>@1} log]} {
            error "sta failed: $log"
        }
        if {![regexp {(-?[0-9.]+)\s+data arrival time} $log -> arrival]} {
            error "no data arrival time in:\n$log"
        }
        lappend arrivals [expr {$arrival * 1e-9}]
    }
    return $arrivals
}

# Y rising from A1 falling in each of the nine side states, from a deck of the test's own with the
# kit's combined models and a fixed time step
proc spice_delays {slew load} {
    global scratch
    set folder [file join $scratch second]
    file mkdir $folder
    set netlist [file join $scratch build netlists sky130_fd_sc_hd__a222oi_1.spice]
    set models [ocvolt::corners::models]
    set ramp [expr {$slew / 0.6}]
    set runs {}
    set index 0
    foreach side [dict get [lindex [dict get [ocvolt::cell::load a222oi_1] arcs] 0] side_states] {
        set lines {}
        dict for {pin level} $side {
            lappend lines "alter v[string tolower $pin] dc = [expr {$level * 1.8}]"
        }
        lappend lines "tran 0.2p [expr {0.2e-9 + $ramp + 3e-9}]" \
            "meas tran tin when v(a1)=0.9 fall=1" "meas tran tout when v(y)=0.9 rise=1" \
            "echo \"$index \$&tout \$&tin\" >> delays.txt" "destroy all"
        lappend runs [join $lines \n]
        incr index
    }
    write_file [file join $folder second.sp] "* a222oi_1 A1 falling to Y rising in every side state
.lib \"$models\" tt
.include \"$netlist\"
xdut a1 a2 b1 b2 c1 c2 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a222oi_1
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
va1 a1 0 pwl(0 1.8 0.2n 1.8 [expr {0.2e-9 + $ramp}] 0)
va2 a2 0 0
vb1 b1 0 0
vb2 b2 0 0
vc1 c1 0 0
vc2 c2 0 0
cy y 0 $load
.temp 25
.control
set num_threads=1
[join $runs \n]
quit
.endc
.end
"
    file delete [file join $folder delays.txt]
    exec sh -c "cd '$folder' && ngspice -b second.sp > second.log 2>&1"
    set delays {}
    foreach line [split [string trim [ocvolt::read_text [file join $folder delays.txt]]] \n] {
        lassign $line state out in
        lappend delays [expr {$out - $in}]
    }
    if {[llength $delays] != 9} {
        error "the second simulation gave [llength $delays] of 9 delays"
    }
    return $delays
}

proc within {reference value} {
    return [expr {abs($value - $reference) <= max(0.05 * abs($reference), 2e-12)}]
}

# review case R2-1: the shortest path must take the fastest state, not the slowest
test sidestates-r2-1 {OpenSTA's min and max paths through A1 take the fastest and the slowest state, as ngspice gives them} -body {
    set library [build_a222oi]
    lassign [sta_arrivals $library [lindex $slews 1] [lindex $loads 1]] longest shortest
    set delays [spice_delays [lindex $slews 1] [lindex $loads 1]]
    set slowest [tcl::mathfunc::max {*}$delays]
    set fastest [tcl::mathfunc::min {*}$delays]
    set spread [expr {$slowest - $fastest}]
    list [within $slowest $longest] [within $fastest $shortest] \
        [expr {abs(($longest - $shortest) - $spread) <= max(0.05 * $spread, 2e-12)}] [expr {$spread > 10e-12}] \
        [format "sta %.1f %.1f ps, ngspice %.1f %.1f ps" [expr {$longest * 1e12}] [expr {$shortest * 1e12}] \
            [expr {$slowest * 1e12}] [expr {$fastest * 1e12}]]
} -match glob -result {1 1 1 1 *}

# OpenSTA writes an SDF IOPATH for every group of A1 to Y and reads them back in order, so without
# sdf_cond on the when groups, or with the table without when written first, the default's delay
# replaces the fastest state's and the shortest path grows to the longest
test sidestates-sdf {after an SDF written and read back, the min and max paths through A1 are unchanged} -body {
    set library [build_a222oi]
    set before [sta_arrivals $library [lindex $slews 1] [lindex $loads 1]]
    set after [sta_arrivals $library [lindex $slews 1] [lindex $loads 1] 1]
    list [expr {abs([lindex $after 0] - [lindex $before 0]) < 0.1e-12}] \
        [expr {abs([lindex $after 1] - [lindex $before 1]) < 0.1e-12}] \
        [format "before %.2f %.2f ps, after %.2f %.2f ps" {*}[lmap value [concat $before $after] {expr {$value * 1e12}}]]
} -match glob -result {1 1 *}

# A1 falling at 10 ps into 65.9 fF pulls Y up through A1's PMOS in series with the B and C pairs.
# With B1B2 and C1C2 at 00 both pairs conduct in parallel, with 01 one device each, and all six
# PMOS are 1 um wide, so the series resistance is R + R/2 + R/2 = 2R against 3R, and the load's
# share of the delay grows by 3/2. The default table holds the slowest state and the group under
# !B1&!B2&!C1&!C2 the fastest, so their ratio must be near 1.5, and a swapped pair gives 0.67.
test sidestates-hand-ratio {the slowest over the fastest state of Y rising from A1 is near 1.5 from the PMOS resistances} -body {
    set library [ocvolt::liberty::read_library [build_a222oi]]
    set cell [lindex [ocvolt::liberty::groups $library cell sky130_fd_sc_hd__a222oi_1] 0]
    set pin [lindex [ocvolt::liberty::groups $cell pin Y] 0]
    set tables [dict create]
    foreach timing [ocvolt::liberty::groups $pin timing] {
        if {[ocvolt::liberty::attribute $timing related_pin] ne "A1"} continue
        set when [expr {[catch {ocvolt::liberty::attribute $timing when} value] ? "" : $value}]
        set rise [lindex [ocvolt::liberty::groups $timing cell_rise] 0]
        dict set tables $when [lindex [ocvolt::liberty::values $rise] 0 2]
    }
    set ratio [expr {[dict get $tables ""] / [dict get $tables A2&!B1&!B2&!C1&!C2]}]
    list [expr {abs($ratio - 1.5) <= 0.15 * 1.5}] [format %.3f $ratio]
} -match glob -result {1 *}

# the screen a grid records

proc recorded_case {change corners {rule {}}} {
    global scratch
    set path [a222oi_netlist]
    set cell [ocvolt::cell::load a222oi_1]
    set keys [lmap job [ocvolt::sidestates::screen_jobs $cell $path [ocvolt::refine::corners]] {dict get $job key}]
    if {$change} {
        lset keys 0 [string reverse [lindex $keys 0]]
    }
    set grid [file join $scratch cells grids a222oi_1.tcl]
    set kept [expr {[file exists $grid] ? [ocvolt::read_text $grid] : ""}]
    ocvolt::write_dict $grid "test grid" [dict create corners [ocvolt::refine::kit_start $cell [ocvolt::refine::corners]] misses {} \
        screens [dict create kit [dict create keys $keys selection {tt_025C_1v80 recorded} \
            rule [expr {$rule eq "" ? [ocvolt::sidestates::rule] : $rule}]]]]
    try {
        set entry [ocvolt::refine::recorded_screen a222oi_1 kit $path $corners]
    } finally {
        if {$kept eq ""} {
            file delete $grid
        } else {
            write_file $grid $kept
        }
    }
    return [expr {[dict size $entry] ? [dict get $entry selection] : "none"}]
}

test sidestates-recorded {a screen recorded with the keys of the decks written now is taken from the grid} -body {
    recorded_case 0 [ocvolt::refine::corners]
} -result {tt_025C_1v80 recorded}

test sidestates-recorded-keys {a recorded screen whose keys differ is run again} -body {
    recorded_case 1 [ocvolt::refine::corners]
} -result none

test sidestates-recorded-subset {a run at one of the grid's corners takes the recorded screen} -body {
    recorded_case 0 {tt_025C_1v80}
} -result {tt_025C_1v80 recorded}

test sidestates-recorded-corners {a run at a corner that the grid lacks screens again} -body {
    recorded_case 0 {tt_025C_1v80 ss_n40C_1v10}
} -result none

test sidestates-recorded-rule {a screen whose states another selection rule chose is run again} -body {
    recorded_case 0 [ocvolt::refine::corners] [string repeat 0 64]
} -result none

set ocvolt::root $kept_root
removeDirectory sidestates-[pid]
cleanupTests
