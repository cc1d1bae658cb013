source [file join [file dirname [info script]] common.tcl]
package require ocvolt::refine
package require ocvolt::characterise
package require ocvolt::extract
package require ocvolt::variants
package require ocvolt::table

# a root of its own: the repository's decks, cells, signoff and claims, and a fresh build
set kept_root $ocvolt::root
set scratch [makeDirectory refine-[pid]]
foreach name {decks cells signoff variants} {
    file link -symbolic [file join $scratch $name] [file join $root $name]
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

set sample_corners {tt_025C_1v80 ss_n40C_1v28 ff_100C_1v95}

# a 3 x 3 grid interleaved to 5 x 5, whose values are linear in the row and column, so that
# interpolation is exact everywhere unless a case moves a point
set kit [dict create index_1 {1e-11 1e-10 1e-09} index_2 {1e-15 1e-14 1e-13}]
set layout [ocvolt::refine::layout [dict get $kit index_1] [dict get $kit index_2]]
set layouts [dict create]
foreach corner $sample_corners {
    dict set layouts $corner {A Y} $layout
}

# 200 ps at the first point, 500 ps at the last
proc linear_table {layout changes} {
    set table [dict create]
    foreach place [dict get $layout chosen] {
        lassign $place row column
        dict set table $place [expr {(200 + 50 * $row + 25 * $column) * 1e-12}]
    }
    dict for {place factor} $changes {
        dict set table $place [expr {[dict get $table $place] * $factor}]
    }
    return $table
}

# series of every flavour and sample corner, each linear but for the changes of one series
proc linear_values {{changed {}} {changes {}}} {
    set values [dict create]
    foreach flavour {kit lvt mvt} {
        foreach corner $::sample_corners {
            set series [list $flavour $corner A Y slowest cell_fall]
            dict set values $series [linear_table $::layout [expr {$series eq $changed ? $changes : {}}]]
        }
    }
    return $values
}

# the index values added, by corner and arc, as the Liberty index writes them
proc added {layouts values} {
    set added [dict get [ocvolt::refine::additions $layouts $values] added]
    dict map {corner pairs} $added {
        dict map {pair axes} $pairs {
            set ordered [dict create]
            foreach axis {index_1 index_2} {
                dict set ordered $axis [lmap value [dict get $axes $axis] {format %.6g $value}]
            }
            set ordered
        }
    }
}

# layout

test refine-layout-centres {a 7 x 7 grid judges the centre of every cell touching row or column 0, 3 or 6, and no other} -body {
    set index {1 2 3 4 5 6 7}
    set centres {}
    foreach point [dict get [ocvolt::refine::layout $index $index] chosen] {
        lassign $point row column
        if {$row % 2 && $column % 2} {
            lappend centres $point
        }
    }
    set unjudged {}
    foreach row {1 3 5 7 9 11} {
        foreach column {1 3 5 7 9 11} {
            if {[list $row $column] ni $centres} {
                lappend unjudged [list $row $column]
            }
        }
    }
    list [llength $centres] $unjudged [expr {{11 11} in $centres}]
} -result {32 {{3 3} {3 9} {9 3} {9 9}} 1}

test refine-layout-midpoints {midpoints of a 7 x 7 grid on rows and columns 0, 3 and 6 only} -body {
    set index {1 2 3 4 5 6 7}
    set rows {}
    set columns {}
    foreach point [dict get [ocvolt::refine::layout $index $index] chosen] {
        lassign $point row column
        if {$row % 2 == 0 && $column % 2} {
            lappend rows [expr {$row / 2}]
        }
        if {$row % 2 && $column % 2 == 0} {
            lappend columns [expr {$column / 2}]
        }
    }
    list [lsort -unique -integer $rows] [lsort -unique -integer $columns] [llength $rows] [llength $columns]
} -result {{0 3 6} {0 3 6} 18 18}

test refine-layout-points {the judged points are keyed by slew and load as the deck writes them, midpoints at six digits} -body {
    set points [ocvolt::refine::layout_points [ocvolt::refine::layout {1e-11 3e-11 1e-10} {1e-15 2e-15 7e-15}]]
    list [dict size $points] [dict get $points {1 3}] [dict get $points {4 4}]
} -result {25 {2e-11 4.5e-15} {1e-10 7e-15}}

# the rule on made-up tables

test refine-linear {tables that interpolate exactly gain no index point} -body {
    added $layouts [linear_values]
} -result {}

test refine-load-past {a load midpoint 2.52% off on the first row adds that load and no slew} -body {
    added $layouts [linear_values {kit tt_025C_1v80 A Y slowest cell_fall} {{0 1} 1.0258}]
} -result {tt_025C_1v80 {{A Y} {index_1 {} index_2 5.5e-15}}}

test refine-load-inside {a load midpoint 2.49% off adds nothing} -body {
    added $layouts [linear_values {kit tt_025C_1v80 A Y slowest cell_fall} {{0 1} 1.0255}]
} -result {}

test refine-slew-last {a slew midpoint of the last interval 2.6% off on the last column adds that slew and no load} -body {
    added $layouts [linear_values {kit tt_025C_1v80 A Y slowest cell_fall} {{3 4} 1.026}]
} -result {tt_025C_1v80 {{A Y} {index_1 5.5e-10 index_2 {}}}}

test refine-slew-below {the same midpoint 2.6% low adds it too} -body {
    added $layouts [linear_values {kit tt_025C_1v80 A Y slowest cell_fall} {{3 4} 0.974}]
} -result {tt_025C_1v80 {{A Y} {index_1 5.5e-10 index_2 {}}}}

test refine-centre-past {a centre 2.52% off, its midpoints exact, adds one axis: a tie of the axes goes to the slew} -body {
    added $layouts [linear_values {kit ss_n40C_1v28 A Y slowest cell_fall} {{1 3} 1.0258}]
} -result {ss_n40C_1v28 {{A Y} {index_1 5.5e-11 index_2 {}}}}

test refine-centre-just-inside {the same centre 2.49% off adds nothing} -body {
    added $layouts [linear_values {kit ss_n40C_1v28 A Y slowest cell_fall} {{1 3} 1.0255}]
} -result {}

# the last cell's corners are 350, 400, 450 and 500 ps; its four edge midpoints lie 2.4% below
# interpolation and its centre 4.8% below (404.6 ps against 425 ps, 20.4 ps or 5.04% of the
# simulated value), the errors of both axes adding as they do in a table that bends along both
proc bent_last_cell {centre} {
    set changes [dict create {2 3} 0.976 {3 2} 0.976 {3 4} 0.976 {4 3} 0.976 {3 3} $centre]
    linear_values {lvt ff_100C_1v95 A Y slowest cell_fall} $changes
}

test refine-centre-miss {edge midpoints 2.4% off pass; a centre 5.04% off, its error equal on both axes, adds the slew alone} -body {
    added $layouts [bent_last_cell 0.952]
} -result {ff_100C_1v95 {{A Y} {index_1 5.5e-10 index_2 {}}}}

test refine-centre-inside {the same cell with its centre 2.4% off adds nothing} -body {
    added $layouts [bent_last_cell 0.976]
} -result {}

test refine-centre-reported {the miss names the flavour, corner, arc, table and point, with its error} -body {
    dict get [ocvolt::refine::additions $layouts [bent_last_cell 0.952]] misses
} -result {{lvt ff_100C_1v95 A Y slowest cell_fall 5.5e-10 5.5e-14 5.04 20.40}}

# the centre of the last cell 4% high (3.85% of its value, 17 ps), with the midpoints of one axis 2% high,
# inside the limits themselves: the centre's error lies along that axis
test refine-centre-slew {a centre miss whose error lies in the slew midpoints adds a slew value and no load value} -body {
    added $layouts [linear_values {kit tt_025C_1v80 A Y slowest cell_fall} {{3 3} 1.04 {3 2} 1.02 {3 4} 1.02}]
} -result {tt_025C_1v80 {{A Y} {index_1 5.5e-10 index_2 {}}}}

test refine-centre-load {a centre miss whose error lies in the load midpoints adds a load value and no slew value} -body {
    added $layouts [linear_values {kit tt_025C_1v80 A Y slowest cell_fall} {{3 3} 1.04 {2 3} 1.02 {4 3} 1.02}]
} -result {tt_025C_1v80 {{A Y} {index_1 {} index_2 5.5e-14}}}

test refine-centre-misses-alone {in both cases the centre is the only miss} -body {
    lmap changes {{{3 3} 1.04 {3 2} 1.02 {3 4} 1.02} {{3 3} 1.04 {2 3} 1.02 {4 3} 1.02}} {
        lmap miss [dict get [ocvolt::refine::additions $layouts \
            [linear_values {kit tt_025C_1v80 A Y slowest cell_fall} $changes]] misses] {lrange $miss 6 end}
    }
} -result {{{5.5e-10 5.5e-14 3.85 17.00}} {{5.5e-10 5.5e-14 3.85 17.00}}}

# a 7 x 7 grid judges the centre at row 3, column 1 of its interleaved grid, beside the first column,
# with its slew midpoint at column 0 and neither of its load midpoints (rows 1 and 2 are not judged)
set wide_index_1 {1e-11 2e-11 4e-11 8e-11 1.6e-10 3.2e-10 6.4e-10}
set wide_index_2 {1e-15 2e-15 4e-15 8e-15 1.6e-14 3.2e-14 6.4e-14}
set seven [ocvolt::refine::layout $wide_index_1 $wide_index_2]

proc seven_added {changes} {
    set values [dict create {kit tt_025C_1v80 A Y slowest cell_fall} [linear_table $::seven $changes]]
    added [dict create tt_025C_1v80 [dict create {A Y} $::seven]] $values
}

test refine-centre-one-axis-judged {the centre of 375 ps 4% high: its judged slew midpoint 1% high leaves 3% to the load, 2.5% high leaves 1.5%} -body {
    set chosen [dict get $seven chosen]
    list [lmap place {{3 1} {3 0} {3 2} {2 1} {4 1}} {expr {$place in $chosen}}] \
        [seven_added {{3 1} 1.04 {3 0} 1.01}] [seven_added {{3 1} 1.04 {3 0} 1.025}]
} -result {{1 1 0 0 0} {tt_025C_1v80 {{A Y} {index_1 {} index_2 1.5e-15}}} {tt_025C_1v80 {{A Y} {index_1 3e-11 index_2 {}}}}}

test refine-centre-axis-absent {a centre with no judged midpoint on either axis fails} -body {
    ocvolt::refine::centre_axis {{2 2} 1.0 {2 4} 2.0 {4 2} 3.0 {4 4} 4.5 {3 3} 3.0} 3 3
} -returnCodes error -result {refining: the centre 3 3 has no judged midpoint on either axis}

test refine-fast-corner {only the lvt table at ff_100C_1v95 misses at the centre of its last cell, 4% high} -body {
    set values [linear_values {lvt ff_100C_1v95 A Y slowest cell_fall} {{3 3} 1.04}]
    list [added $layouts $values] \
        [lmap miss [dict get [ocvolt::refine::additions $layouts $values] misses] {lrange $miss 0 1}]
} -result {{ff_100C_1v95 {{A Y} {index_1 5.5e-10 index_2 {}}}} {{lvt ff_100C_1v95}}}

proc worst_of {first second} {
    set values [linear_values {lvt ff_100C_1v95 A Y slowest cell_fall} [list {3 3} $first]]
    dict set values {kit tt_025C_1v80 A Y slowest cell_fall} [linear_table $::layout [list {1 0} $second]]
    lrange [dict get [ocvolt::refine::additions $::layouts $values] worst] 0 1
}

test refine-worst-order {the worst point is the larger miss, in either order} -body {
    list [worst_of 1.04 1.03] [worst_of 1.03 1.04]
} -result {{lvt ff_100C_1v95} {kit tt_025C_1v80}}

test refine-point-absent {a judged point with no value fails} -body {
    set values [linear_values]
    dict unset values {kit tt_025C_1v80 A Y slowest cell_fall} {3 3}
    ocvolt::refine::additions $layouts $values
} -returnCodes error -result {refining: kit tt_025C_1v80 A Y slowest cell_fall has no value at 3 3}

test refine-arc-absent {a series of an arc that has no layout at its corner fails} -body {
    set values [linear_values]
    dict set values {kit tt_025C_1v80 B Y slowest cell_fall} [linear_table $layout {}]
    ocvolt::refine::additions $layouts $values
} -returnCodes error -match glob -result {*B Y*}

test refine-floor {2.6% of a delay under 40 ps is under 1 ps, so it adds nothing} -body {
    ocvolt::refine::misses 38e-12 [expr {38e-12 * 1.026}]
} -result 0

test refine-floor-past {1.1 ps off a 40 ps delay is past both bounds} -body {
    ocvolt::refine::misses 40e-12 41.1e-12
} -result 1

# a table of 26 to 38 ps whose first load midpoint, 28 ps, lies 0.9 ps (3.1% of the simulated value)
# or 1.1 ps (3.8%) off
proc short_values {offset} {
    set table [dict create]
    foreach place [dict get $::layout chosen] {
        lassign $place row column
        dict set table $place [expr {(26 + $row + 2 * $column) * 1e-12}]
    }
    dict set table {0 1} [expr {[dict get $table {0 1}] + $offset}]
    return [dict create {mvt ss_n40C_1v28 A Y slowest fall_transition} $table]
}

test refine-floor-table {a short table's midpoint 0.9 ps off adds nothing, 1.1 ps off adds its load} -body {
    list [added $layouts [short_values 0.9e-12]] [added $layouts [short_values 1.1e-12]]
} -result {{} {ss_n40C_1v28 {{A Y} {index_1 {} index_2 5.5e-15}}}}

# results of a pass

# figures of made-up side states at every judged point of each arc's layout at a corner, keyed as
# parse gives them; each state's figures are expressions in picoseconds of the row and column of the
# interleaved grid
proc made_up_points {cell corner layouts states {bad {}}} {
    set points [dict create]
    foreach arc [dict get $cell arcs] {
        set pair [list [dict get $arc related_pin] [dict get $arc pin]]
        set layout [dict get $layouts $corner $pair]
        dict for {place key} [ocvolt::refine::layout_points $layout] {
            lassign $place row column
            set state 0
            foreach formulas $states {
                set figures [dict create rise_bad 0 fall_bad 0 rise_energy 2.1e-15 fall_energy 1.7e-15 cap_rise 1.9e-15 cap_fall 1.8e-15]
                dict for {name formula} $formulas {
                    dict set figures $name [expr {[expr [string map [list row $row column $column] $formula]] * 1e-12}]
                }
                if {[list $state {*}$place] eq $bad} {
                    dict set figures fall_bad 1
                }
                dict set points [list $corner {*}$pair $state {*}$key] $figures
                incr state
            }
        }
    }
    return $points
}

# mux2i_2, each of whose arcs has two side states, refined on one grid at ff_100C_1v95 in the lvt flavour
set mux [ocvolt::cell::load mux2i_2]
set mux_layouts [dict create]
foreach arc [dict get $mux arcs] {
    dict set mux_layouts ff_100C_1v95 [list [dict get $arc related_pin] [dict get $arc pin]] $layout
}
set mux_plan [dict create base mux2i_2 layouts $mux_layouts selections [dict create lvt [dict create \
    ff_100C_1v95 [lrepeat 3 {slowest {0 1} fastest {}}]]]]

proc store_of {points flavour} {
    set store [dict create]
    dict for {key figures} $points {
        dict set store [list $flavour {*}$key] $figures
    }
    return $store
}

proc pass_values {states {bad {}}} {
    set points [made_up_points $::mux ff_100C_1v95 $::mux_layouts $states $bad]
    ocvolt::refine::values $::mux_plan [store_of $points lvt]
}

# state 0 is the slower at every point on both edges, with the shorter transition
set apart {
    {cell_rise {150 + 15 * row + 5 * column} rise_transition {30 + row + column}
        cell_fall {200 + 50 * row + 25 * column} fall_transition {40 + 2 * row + column}}
    {cell_rise {100 + 10 * row + 5 * column} rise_transition {45 + row + 2 * column}
        cell_fall {120 + 30 * row + 10 * column} fall_transition {60 + row + 3 * column}}
}

test refine-values {a pass's results give one series a flavour, corner, arc, group and table, each on its judged points} -body {
    set values [pass_values $apart]
    set series [lmap key [dict keys $values] {expr {[lindex $key 2] eq "A0" ? $key : [continue]}}]
    list [lsort $series] [dict size [dict get $values {lvt ff_100C_1v95 A0 Y slowest cell_fall}]] \
        [format %.6g [dict get $values {lvt ff_100C_1v95 A0 Y slowest cell_fall} {3 3}]] \
        [format %.6g [dict get $values {lvt ff_100C_1v95 A0 Y slowest fall_transition} {3 3}]]
} -result {{{lvt ff_100C_1v95 A0 Y slowest cell_fall} {lvt ff_100C_1v95 A0 Y slowest cell_rise} {lvt ff_100C_1v95 A0 Y slowest fall_transition} {lvt ff_100C_1v95 A0 Y slowest rise_transition}} 25 4.25e-10 7.2e-11}

test refine-values-bad {a judged point whose edge failed fails the refinement} -body {
    pass_values $apart {1 3 3}
} -returnCodes error -result {refining: lvt point ff_100C_1v95 A0 Y 1 5.5e-10 5.5e-14 has no fall value}

test refine-values-absent {a judged point that the store lacks fails the refinement} -body {
    set points [made_up_points $mux ff_100C_1v95 $mux_layouts $apart]
    dict unset points {ff_100C_1v95 A1 Y 1 1e-09 5.5e-15}
    ocvolt::refine::values $mux_plan [store_of $points lvt]
} -returnCodes error -result {refining: lvt A1 to Y at ff_100C_1v95 has no result at 1e-09 5.5e-15 in state 1}

# two side states, each exactly bilinear: state 0 at 100 + 10 row + 20 column ps with a transition
# from 40 ps, state 1 flat along the loads at 125 + 10 row ps with a transition from 70 ps, in rows and
# columns of the interleaved grid (the rise 5 ps faster, its transitions 10 ps shorter). The table as
# written reads 125, 125 and 140 ps on row 0 at columns 0, 1 and 2, so at column 1 it lies 7.5 ps (6%)
# below interpolation, on every row and at the centres beside it, whose error lies in the load
# midpoints, while each state alone interpolates exactly
test refine-side-states {the greatest delay and the greatest transition at each point are judged; the misses add the load alone} -body {
    set values [pass_values {
        {cell_rise {95 + 10 * row + 20 * column} rise_transition {30 + row + column}
            cell_fall {100 + 10 * row + 20 * column} fall_transition {40 + row + column}}
        {cell_rise {120 + 10 * row} rise_transition {60 + 2 * row + column}
            cell_fall {125 + 10 * row} fall_transition {70 + 2 * row + column}}
    }]
    set layouts [dict create ff_100C_1v95 [dict create {A0 Y} $layout]]
    set arc [dict filter $values script {series table} {expr {[lindex $series 2] eq "A0"}}]
    set judged [ocvolt::refine::additions $layouts $arc]
    set table {lvt ff_100C_1v95 A0 Y slowest}
    list [format %.6g [dict get $values [list {*}$table cell_fall] {0 1}]] \
        [format %.6g [dict get $values [list {*}$table fall_transition] {0 1}]] \
        [format %.6g [dict get $values [list {*}$table fall_transition] {0 4}]] \
        [added $layouts $arc] \
        [lmap miss [dict get $judged misses] {expr {[lindex $miss 5] eq "cell_fall" ? [lrange $miss 6 7] : [continue]}}]
} -result {1.25e-10 7.1e-11 7.4e-11 {ff_100C_1v95 {{A0 Y} {index_1 {} index_2 5.5e-15}}} {{1e-11 5.5e-15} {5.5e-11 5.5e-15} {1e-10 5.5e-15} {5.5e-10 5.5e-15} {1e-09 5.5e-15}}}

# two states whose delays tie within 0.5% on the middle row of the grid (interleaved row 2; 240 and
# 241 ps falling, 180 and 180.5 ps rising), state 1 slower below it and state 0 above, with transitions
# near 40 and 70 ps falling and 30 and 55 ps rising, so that where state 0 is slower the longer
# transition is state 1's
set probe {
    {cell_rise {150 + 15 * row + 5 * column} rise_transition {30 + row + column}
        cell_fall {200 + 20 * row + 10 * column} fall_transition {40 + 2 * row + column}}
    {cell_rise {180.5 + 5 * column} rise_transition {55 + column - 2 * row}
        cell_fall {241 + 10 * column} fall_transition {70 + 2 * column - row}}
}

test refine-probe-writer {the refinement and the writer give the same value at every index point of every table} -body {
    set points [made_up_points $mux ff_100C_1v95 $mux_layouts $probe]
    set values [ocvolt::refine::values $mux_plan [store_of $points lvt]]
    set arc [lindex [dict get $mux arcs] 0]
    set written [ocvolt::characterise::arc_tables $mux $arc ff_100C_1v95 $kit [dict create point $points] {0 1}]
    set differ {}
    set compared 0
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        for {set row 0} {$row < 3} {incr row} {
            for {set column 0} {$column < 3} {incr column} {
                set refined [dict get $values [list lvt ff_100C_1v95 A0 Y slowest $table] [list [expr {2 * $row}] [expr {2 * $column}]]]
                set writer [lindex [dict get $written $table] $row $column]
                if {$refined != $writer} {
                    lappend differ [list $table $row $column $refined $writer]
                }
                incr compared
            }
        }
    }

    # the last row's first point: state 0's delays with state 1's transitions
    set last [lmap table {cell_rise rise_transition cell_fall fall_transition} {
        format %.4g [expr {1e12 * [lindex [dict get $written $table] 2 0]}]
    }]
    list $compared $differ [dict get $written missing] $last
} -result {36 {} {} {210 47 280 66}}

# the plan: every flavour at every corner of the written libraries

proc nor3_netlists {} {
    quietly {ocvolt::refine::netlists nor3_1}
}

test refine-plan-flavours {nor3_1 is refined as the kit cell, the twin and the claimed variant, at each sample corner} -body {
    nor3_netlists
    set cell [ocvolt::cell::load nor3_1]
    set plan [ocvolt::refine::plan nor3_1 [ocvolt::refine::kit_start $cell [ocvolt::refine::corners]] \
        [quietly {ocvolt::refine::recorded_screens nor3_1 {}}] {}]
    set sessions [lsort [lmap job [dict get $plan jobs] {list [dict get $job flavour] [dict get $job process]}]]
    set claim [ocvolt::read_dict [file join $root variants nor3_1.tcl] {devices}]
    set mvt [ocvolt::netlist::flavours [file join $scratch build grids netlists ocvolt_hd_mvt__nor3_1.spice]]
    set lvt [ocvolt::netlist::flavours [file join $scratch build grids netlists ocvolt_hd_lvt__nor3_1.spice]]
    set claimed [dict create]
    set twins [dict create]
    dict for {device figures} [dict get $claim devices] {
        dict set claimed $device [dict get $figures variant]
        dict set twins $device [dict get $figures twin]
    }
    list [ocvolt::refine::corners] $sessions [expr {$mvt eq $claimed}] [expr {$lvt eq $twins}]
} -result {{tt_025C_1v80 ss_n40C_1v28 ff_100C_1v95} {{kit ff} {kit ss} {kit tt} {lvt ff} {lvt ss} {lvt tt} {mvt ff} {mvt ss} {mvt tt}} 1 1}

test refine-kit-start {the kit's index of each arc at each corner starts the refinement, and an unknown corner fails} -body {
    set cell [ocvolt::cell::load nor3_1]
    set start [ocvolt::refine::kit_start $cell {tt_025C_1v80 ff_100C_1v95}]
    list [dict keys $start] [dict keys [dict get $start ff_100C_1v95]] \
        [expr {[dict get $start ff_100C_1v95 {C Y}] eq [dict get [ocvolt::corners::kit_grids nor3_1 ff_100C_1v95] {C Y}]}] \
        [catch {ocvolt::refine::kit_start $cell {nokit_025C_1v80}} message] $message
} -result {{tt_025C_1v80 ff_100C_1v95} {{A Y} {B Y} {C Y}} 1 1 {"nokit_025C_1v80" is not an operating point name (such as tt_025C_1v80)}}

# three slews and three loads on each arc, all 25 points of the interleaved grid judged
set small {index_1 {1e-11 1.22474e-10 1.5e-09} index_2 {5e-16 9.52062e-15 1.81284e-13}}

proc nor3_grids {{slew {}}} {
    set grids [dict create]
    foreach pair {{A Y} {B Y} {C Y}} {
        dict set grids tt_025C_1v80 $pair $::small
    }
    if {$slew ne ""} {
        dict set grids tt_025C_1v80 {A Y} index_1 [lsort -real [linsert [dict get $::small index_1] end $slew]]
    }
    return $grids
}

# the slews of A to Y's points that a later plan adds to an earlier one's in a flavour
proc new_slews {earlier later flavour} {
    set before [dict get $earlier done $flavour tt_025C_1v80 {A Y}]
    set slews {}
    foreach key [dict get $later done $flavour tt_025C_1v80 {A Y}] {
        if {$key ni $before} {
            lappend slews [lindex $key 0]
        }
    }
    return [lsort -unique -real $slews]
}

proc nor3_screens {} {
    quietly {ocvolt::refine::recorded_screens nor3_1 {}}
}

# the slew added to A to Y, 6.6237e-11, is the first slew midpoint of the earlier pass, so its row was
# simulated then. With four slews, rows 0, 2 and 3 are judged, 33 points of the 7 x 5 interleaved grid
# (12 index points, 6 load midpoints, 9 slew midpoints and 6 centres), of which only the slew midpoints
# and centres on the two new rows beside the added slew, 2 x 5 points, are new. Each of nor3_1's arcs
# has one state, in three flavours.
test refine-plan-done {a pass that would simulate a point of an earlier pass does not} -body {
    nor3_netlists
    set screens [nor3_screens]
    set first [ocvolt::refine::plan nor3_1 [nor3_grids] $screens {}]
    set second [ocvolt::refine::plan nor3_1 [nor3_grids 6.6237e-11] $screens [dict get $first done]]
    set alone [ocvolt::refine::plan nor3_1 [nor3_grids 6.6237e-11] $screens {}]
    set new [new_slews $first $second lvt]
    list [dict get $first count] [dict get $second count] [dict get $alone count] $new \
        [llength [dict get $second jobs]] [expr {[dict get $second done lvt tt_025C_1v80 {B Y}] eq [dict get $first done lvt tt_025C_1v80 {B Y}]}]
} -result {225 30 249 {3.81185e-11 9.43555e-11} 3 1}

test refine-plan-nothing-new {a pass on the same grids as the earlier one simulates nothing} -body {
    nor3_netlists
    set screens [nor3_screens]
    set first [ocvolt::refine::plan nor3_1 [nor3_grids] $screens {}]
    set again [ocvolt::refine::plan nor3_1 [nor3_grids] $screens [dict get $first done]]
    list [dict get $again count] [llength [dict get $again jobs]]
} -result {0 0}

test refine-plan-no-screen {a flavour without a side-state screen fails the plan} -body {
    nor3_netlists
    ocvolt::refine::plan nor3_1 [nor3_grids] [dict remove [nor3_screens] mvt] {}
} -returnCodes error -result {nor3_1 has no side-state screen in the mvt flavour}

# one simulation per netlist

proc kit_jobs {path} {
    set points [dict create tt_025C_1v80 [dict create {0 0} {{1e-11 5e-16} {1.5e-09 1.81284e-13}}]]
    ocvolt::characterise::jobs [ocvolt::cell::load nor3_1] $path refine {tt_025C_1v80} $points 0
}

test refine-equal-models {two flavours with equal device models run one session; two that differ in one device run two} -setup {
    set folder [makeDirectory refine-derived]
} -body {
    set kitpath [dict get [nor3_netlists] kit]
    set netlist [ocvolt::netlist::read $kitpath]
    set twin [ocvolt::netlist::twin_models $netlist]
    set device [lindex [dict keys $twin] 0]
    set kitmodel [dict get [lindex [dict get $netlist devices] 0] model]
    set first [ocvolt::netlist::derive $kitpath first_nor3_1 $twin [file join $folder first_nor3_1.spice]]
    set second [ocvolt::netlist::derive $kitpath second_nor3_1 $twin [file join $folder second_nor3_1.spice]]
    set third [ocvolt::netlist::derive $kitpath third_nor3_1 [dict replace $twin $device $kitmodel] [file join $folder third_nor3_1.spice]]
    set keys [lmap path [list $first $second $third] {dict get [lindex [kit_jobs $path] 0] key}]
    list [expr {$kitmodel ne [dict get $twin $device]}] [expr {[lindex $keys 0] eq [lindex $keys 1]}] \
        [expr {[lindex $keys 0] eq [lindex $keys 2]}] [llength [lsort -unique $keys]]
} -cleanup {
    removeDirectory refine-derived
} -result {1 1 0 2}

# one grid for the three flavours

# the centre of A to Y's last cell falling 4% high in lvt only, with its slew midpoints 2% high; the
# rise is 20% faster
proc lvt_only_values {} {
    set values [dict create]
    foreach flavour {kit lvt mvt} {
        set changes [expr {$flavour eq "lvt" ? {{3 3} 1.04 {3 2} 1.02 {3 4} 1.02} : {}}]
        set fall [linear_table $::layout $changes]
        dict set values [list $flavour tt_025C_1v80 A Y slowest cell_fall] $fall
        dict set values [list $flavour tt_025C_1v80 A Y slowest cell_rise] \
            [dict map {place value} [linear_table $::layout {}] {expr {0.8 * $value}}]
    }
    return $values
}

test refine-shared-grid {a slew that the lvt refinement alone adds to an arc is refined in the kit and mvt flavours too} -body {
    nor3_netlists
    set screens [nor3_screens]
    set layouts [dict create tt_025C_1v80 [dict create {A Y} [ocvolt::refine::layout \
        [dict get $small index_1] [dict get $small index_2]]]]
    set judged [ocvolt::refine::additions $layouts [lvt_only_values]]
    set slew [format %.6g [dict get $judged added tt_025C_1v80 {A Y} index_1]]
    set first [ocvolt::refine::plan nor3_1 [nor3_grids] $screens {}]
    set next [ocvolt::refine::plan nor3_1 [nor3_grids $slew] $screens [dict get $first done]]
    set grid [dict create corners [nor3_grids $slew] misses {}]
    set arcgrid [lindex [ocvolt::refine::arc_grids [ocvolt::cell::load nor3_1] $grid tt_025C_1v80] 0]
    set new [dict create]
    foreach flavour {kit lvt mvt} {
        dict set new $flavour [new_slews $first $next $flavour]
    }
    list [lmap miss [dict get $judged misses] {lindex $miss 0}] [dict get $judged added] \
        [expr {$slew in [dict get $arcgrid index_1]}] $new [dict get $next count]
} -result {lvt {tt_025C_1v80 {{A Y} {index_1 8.11237e-10 index_2 {}}}} 1 {kit {4.66855e-10 1.15562e-09} lvt {4.66855e-10 1.15562e-09} mvt {4.66855e-10 1.15562e-09}} 30}

# made-up results of nor3_1 A to Y at tt_025C_1v80 in one flavour, its delays scaled by a factor
proc shared_results {flavour slews factor} {
    set loads [dict get $::small index_2]
    set rise {}
    set fall {}
    foreach slew $slews {
        set riserow {}
        set fallrow {}
        foreach load $loads {
            lappend riserow [expr {$factor * (30e-12 + 0.1 * $slew + 2000 * $load)}]
            lappend fallrow [expr {$factor * (25e-12 + 0.15 * $slew + 1500 * $load)}]
        }
        lappend rise $riserow
        lappend fall $fallrow
    }
    set entry [dict create related_pin A pin Y timing_sense negative_unate group slowest index_1 $slews index_2 $loads \
        cell_rise $rise cell_fall $fall missing {}]
    ocvolt::write_dict [ocvolt::characterise::results_file $flavour tt_025C_1v80 nor3_1] "made-up results" \
        [dict create timing [list $entry] leakage {}]
}

test refine-shared-judge {the variant's acceptance compares kit and mvt at the added slew, and fails where the variant lacks it} -setup {
    set refined [lsort -real [linsert [dict get $small index_1] end 8.11237e-10]]
} -body {
    shared_results kit $refined 1.0
    shared_results mvt $refined 0.99
    set kitdelays [ocvolt::variants::full_delays nor3_1 kit {tt_025C_1v80}]
    set mvtdelays [ocvolt::variants::full_delays nor3_1 mvt {tt_025C_1v80}]
    set verdict [ocvolt::variants::judge $kitdelays $mvtdelays]
    set added [lmap key [dict keys $kitdelays] {expr {[lindex $key 2] eq "8.11237e-10" ? $key : [continue]}}]
    shared_results mvt [dict get $small index_1] 0.99
    set lacking [catch {ocvolt::variants::judge $kitdelays [ocvolt::variants::full_delays nor3_1 mvt {tt_025C_1v80}]} message]
    list [expr {[dict keys $kitdelays] eq [dict keys $mvtdelays]}] $added [dict get $verdict failed] \
        [format %.2f [expr {100 * [dict get $verdict worst_change]}]] $lacking $message
} -cleanup {
    file delete -force [file join $scratch build results]
} -result {1 {{tt_025C_1v80 0 8.11237e-10 5e-16} {tt_025C_1v80 0 8.11237e-10 9.52062e-15} {tt_025C_1v80 0 8.11237e-10 1.81284e-13}} {} -1.00 1 {the variant has no delay at tt_025C_1v80 0 8.11237e-10 5e-16, where the kit cell has one}}

# the arc that missed between points: lvt nor3_1 C to Y at ff_100C_1v95, slow inputs and large loads

# simulated values of the arc's tables at the grid points and at the quarter points between them,
# over the last two slew intervals and the loads from 24 fF up, and the largest error of bilinear
# interpolation between simulated grid points as a share of the arc limits of 5% or 2 ps
proc between_errors {grid} {
    set slews [lrange [dict get $grid index_1] end-2 end]
    set loads [lmap load [dict get $grid index_2] {expr {$load >= 2.4e-14 ? $load : [continue]}}]
    set wide [dict create index_1 [ocvolt::refine::interleave [ocvolt::refine::interleave $slews]] \
        index_2 [ocvolt::refine::interleave [ocvolt::refine::interleave $loads]]]
    set cell [ocvolt::cell::load nor3_1]
    set arcindex [ocvolt::characterise::arc_index $cell C Y]
    set netlist [dict get [nor3_netlists] lvt]
    set points [dict create ff_100C_1v95 [dict create [list $arcindex 0] [ocvolt::characterise::grid_points $wide]]]
    set jobs [ocvolt::characterise::jobs $cell $netlist between {ff_100C_1v95} $points 0]
    set results [quietly {ocvolt::runner::run test $jobs 2}]
    set parsed [dict get [ocvolt::characterise::parse [dict get $results [dict get [lindex $jobs 0] key]]] point]
    set worst [dict create]
    foreach table {cell_fall cell_rise fall_transition rise_transition} {
        set rows [lmap slew $slews {
            lmap load $loads {dict get $parsed [list ff_100C_1v95 C Y 0 {*}[ocvolt::characterise::point_key $slew $load]] $table}
        }]
        set largest 0.0
        foreach slew [dict get $wide index_1] {
            foreach load [dict get $wide index_2] {
                if {$slew in $slews && $load in $loads} continue
                set simulated [dict get $parsed [list ff_100C_1v95 C Y 0 {*}[ocvolt::characterise::point_key $slew $load]] $table]
                set interpolated [ocvolt::table::bilinear $slews $loads $rows $slew $load]
                set error [expr {abs($simulated - $interpolated)}]
                set largest [expr {max($largest, $error / max(0.05 * abs($simulated), 2e-12))}]
            }
        }
        dict set worst $table [format %.2f $largest]
    }
    return $worst
}

# the committed grid file holds each arc's grid by corner once it has been refined in the current form
proc grid_by_arc {path} {
    if {![file exists $path]} {
        return 0
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [regexp -line {^corners } $text]
}
testConstraint gridByArc [grid_by_arc [file join $root cells grids nor3_1.tcl]]

test refine-lvt-nor3-ff {lvt nor3_1 C to Y at ff_100C_1v95 at the quarter points of the committed grid from 24 fF up, over the last two slew intervals: every table within 5% or 2 ps of ngspice} -constraints gridByArc -body {
    set grid [ocvolt::refine::grid nor3_1]
    set worst [between_errors [dict get $grid corners ff_100C_1v95 {C Y}]]
    dict map {table share} $worst {expr {$share <= 1.0 ? "within" : "misses ($share times the bound)"}}
} -result {cell_fall within cell_rise within fall_transition within rise_transition within}

# a miss the refinement leaves

test refine-miss-left-out {a miss of lvt at ff_100C_1v95 leaves that cell and corner without tables, and no other} -body {
    set cell [dict create name case inputs {A} outputs {Y} function {Y !A} support 0 \
        arcs [ocvolt::cell::arcs {A} {Y !A}]]
    set grid [dict create index_1 {1e-11 1e-10} index_2 {1e-15 1e-14}]
    set misses {{lvt ff_100C_1v95 A Y slowest cell_fall 5.5e-11 5.5e-15 5.06 4.10}}
    set parsed [dict create point {} leakage {}]
    foreach corner {ff_100C_1v95 tt_025C_1v80} {
        foreach slew [dict get $grid index_1] {
            foreach load [dict get $grid index_2] {
                dict set parsed point [list $corner A Y 0 {*}[ocvolt::characterise::point_key $slew $load]] {
                    rise_bad 0 cell_rise 1.2e-10 rise_transition 0.9e-10 rise_energy 1.1e-15 cap_rise 1.3e-15
                    fall_bad 0 cell_fall 1e-10 fall_transition 0.7e-10 fall_energy 1.4e-15 cap_fall 1.2e-15}
            }
        }
        foreach bits {0 1} {
            dict set parsed leakage [list $corner $bits] {vpwr -1e-12 vpb 0 vgnd 1e-12 vnb 0 in_A 0 gate 0 junction 0}
        }
    }
    set found {}
    foreach flavour {lvt kit} {
        foreach corner {ff_100C_1v95 tt_025C_1v80} {
            lappend found [dict get [ocvolt::characterise::assemble $cell $flavour $corner [list $grid] $parsed deck {} $misses] missing]
        }
    }
    set found
} -result {{{between {A to Y cell_fall misses by 5.06% (4.10 ps) between points near slew 5.5e-11 s, load 5.5e-15 F}}} {} {} {}}

set ocvolt::root $kept_root
removeDirectory refine-[pid]
cleanupTests
