source [file join [file dirname [info script]] common.tcl]
package require ocvolt::characterise
package require ocvolt::extract

# a 3 x 3 grid interleaved to 5 x 5, whose values are linear in the row and column, so that
# interpolation is exact everywhere unless a case moves a point
set kit [dict create index_1 {1e-11 1e-10 1e-09} index_2 {1e-15 1e-14 1e-13}]
set layout [ocvolt::characterise::refine_layout [dict get $kit index_1] [dict get $kit index_2]]
set wide [dict get $layout wide]
set chosen [dict get $layout chosen]

proc linear_table {changes} {
    set table [dict create]
    foreach point $::chosen {
        lassign $point row column
        dict set table $point [expr {(200 + 50 * $row + 25 * $column) * 1e-12}]
    }
    dict for {point factor} $changes {
        dict set table $point [expr {[dict get $table $point] * $factor}]
    }
    return $table
}

# series of every flavour and sample corner, each linear but for the changes of one series
proc linear_values {{changed {}} {changes {}}} {
    set values [dict create]
    foreach flavour {kit lvt mvt} {
        foreach corner {tt_025C_1v80 ss_n40C_1v28 ff_100C_1v95} {
            set series [list $flavour $corner A Y 0 cell_fall]
            dict set values $series [linear_table [expr {$series eq $changed ? $changes : {}}]]
        }
    }
    return $values
}

proc added {values} {
    set judged [ocvolt::characterise::refine_additions $::wide $::chosen $values]
    list [lmap value [dict get $judged index_1] {format %.6g $value}] \
        [lmap value [dict get $judged index_2] {format %.6g $value}]
}

# layout

test refine-layout-centres {a 7 x 7 grid judges the centre of every cell touching row or column 0, 3 or 6, and no other} -body {
    set index {1 2 3 4 5 6 7}
    set centres {}
    foreach point [dict get [ocvolt::characterise::refine_layout $index $index] chosen] {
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
    foreach point [dict get [ocvolt::characterise::refine_layout $index $index] chosen] {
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

# the rule on made-up tables

test refine-linear {tables that interpolate exactly gain no index point} -body {
    added [linear_values]
} -result {{} {}}

test refine-load-past {a load midpoint 2.6% off on the first row adds that load} -body {
    added [linear_values {kit tt_025C_1v80 A Y 0 cell_fall} {{0 1} 1.026}]
} -result {{} 5.5e-15}

test refine-load-inside {a load midpoint 2.4% off adds nothing} -body {
    added [linear_values {kit tt_025C_1v80 A Y 0 cell_fall} {{0 1} 1.024}]
} -result {{} {}}

test refine-slew-last {a slew midpoint of the last interval 2.6% off on the last column adds that slew} -body {
    added [linear_values {kit tt_025C_1v80 A Y 0 cell_fall} {{3 4} 1.026}]
} -result {5.5e-10 {}}

test refine-slew-below {the same midpoint 2.6% low adds it too} -body {
    added [linear_values {kit tt_025C_1v80 A Y 0 cell_fall} {{3 4} 0.974}]
} -result {5.5e-10 {}}

# the last cell's corners are 350, 400, 450 and 500 ps; its four edge midpoints lie 2.4% below
# interpolation and its centre 4.8% below (404.6 ps against 425 ps, 20.4 ps or 5.04% of the
# simulated value), the errors of both axes adding as they do in a table that bends along both
proc bent_last_cell {centre} {
    set changes [dict create {2 3} 0.976 {3 2} 0.976 {3 4} 0.976 {4 3} 0.976 {3 3} $centre]
    linear_values {lvt ff_100C_1v95 A Y 0 cell_fall} $changes
}

test refine-centre-miss {edge midpoints 2.4% off pass, a centre 5.04% off splits both intervals} -body {
    added [bent_last_cell 0.952]
} -result {5.5e-10 5.5e-14}

test refine-centre-inside {the same cell with its centre 2.4% off adds nothing} -body {
    added [bent_last_cell 0.976]
} -result {{} {}}

test refine-centre-reported {the miss names the flavour, corner, arc, table and point, with its error} -body {
    dict get [ocvolt::characterise::refine_additions $wide $chosen [bent_last_cell 0.952]] misses
} -result {{lvt ff_100C_1v95 A Y 0 cell_fall 5.5e-10 5.5e-14 5.04 20.40}}

test refine-fast-corner {only the lvt table at ff_100C_1v95 misses at the centre of its last cell, 4% high} -body {
    set judged [ocvolt::characterise::refine_additions $wide $chosen \
        [linear_values {lvt ff_100C_1v95 A Y 0 cell_fall} {{3 3} 1.04}]]
    list [lmap value [dict get $judged index_1] {format %.6g $value}] \
        [lmap value [dict get $judged index_2] {format %.6g $value}] \
        [lmap miss [dict get $judged misses] {lrange $miss 0 1}]
} -result {5.5e-10 5.5e-14 {{lvt ff_100C_1v95}}}

proc worst_of {first second} {
    set values [linear_values {lvt ff_100C_1v95 A Y 0 cell_fall} [list {3 3} $first]]
    dict set values {kit tt_025C_1v80 A Y 0 cell_fall} [linear_table [list {1 0} $second]]
    lrange [dict get [ocvolt::characterise::refine_additions $::wide $::chosen $values] worst] 0 1
}

test refine-worst-order {the worst point is the larger miss, in either order} -body {
    list [worst_of 1.04 1.03] [worst_of 1.03 1.04]
} -result {{lvt ff_100C_1v95} {kit tt_025C_1v80}}

test refine-point-absent {a judged point with no value fails} -body {
    set values [linear_values]
    dict unset values {kit tt_025C_1v80 A Y 0 cell_fall} {3 3}
    ocvolt::characterise::refine_additions $wide $chosen $values
} -returnCodes error -result {refining: kit tt_025C_1v80 A Y 0 cell_fall has no value at 3 3}

test refine-floor {2.6% of a delay under 40 ps is under 1 ps, so it adds nothing} -body {
    ocvolt::characterise::misses 38e-12 [expr {38e-12 * 1.026}]
} -result 0

test refine-floor-past {1.1 ps off a 40 ps delay is past both bounds} -body {
    ocvolt::characterise::misses 40e-12 41.1e-12
} -result 1

# results of a pass

# a results file of one arc at ff_100C_1v95: for each state a delay and a transition by point
proc refine_results {states {bad {}}} {
    set folder [makeDirectory refine-results]
    set path [file join $folder results.txt]
    set channel [open $path w]
    foreach point $::chosen {
        lassign $point row column
        set state 0
        foreach {delay transition} $states {
            set flag [expr {$point eq $bad}]
            set fall [expr [string map [list row $row column $column] $delay]]
            set slew [expr [string map [list row $row column $column] $transition]]
            puts $channel "point ff_100C_1v95 A Y $state $row $column fall_bad $flag cell_fall $fall fall_transition $slew fall_energy 0 cap_rise 0 rise_bad 0 cell_rise $fall rise_transition $slew rise_energy 0 cap_fall 0"
            incr state
        }
    }
    puts $channel end
    close $channel
    return $path
}

proc pass_values {states {bad {}}} {
    set path [refine_results $states $bad]
    set plan [dict create base nand2_1 jobs [list [dict create key one flavour lvt]] selections [dict create lvt \
        [dict create ff_100C_1v95 [list [dict create slowest {0 1} fastest {}] [dict create slowest 0 fastest {}]]]]]
    ocvolt::characterise::refine_values $plan [dict create one $path]
}

test refine-values {a pass's results give one series a flavour, corner, arc and table} -body {
    set values [pass_values {{(200 + 50 * row + 25 * column) * 1e-12} {(30 + row) * 1e-12}}]
    list [lsort [dict keys $values]] [dict get $values {lvt ff_100C_1v95 A Y slowest cell_fall} {3 3}]
} -cleanup {
    removeDirectory refine-results
} -result {{{lvt ff_100C_1v95 A Y slowest cell_fall} {lvt ff_100C_1v95 A Y slowest cell_rise} {lvt ff_100C_1v95 A Y slowest fall_transition} {lvt ff_100C_1v95 A Y slowest rise_transition}} 4.25e-10}

test refine-values-bad {a judged point whose edge failed fails the refinement} -body {
    pass_values {{(200 + 50 * row + 25 * column) * 1e-12} {(30 + row) * 1e-12}} {3 3}
} -cleanup {
    removeDirectory refine-results
} -returnCodes error -result {refining: lvt point ff_100C_1v95 A Y 0 3 3 has no fall value}

# two side states, each exactly bilinear: state 0 at 100 + 10 row + 20 column ps with a 40 ps
# transition, state 1 flat at 125 + 10 row ps with a 70 ps transition, in rows and columns of the
# interleaved grid. The table as written (the slower at each point) reads 125, 125 and 140 ps on row
# 0 at columns 0, 1 and 2, so at column 1 it lies 7.5 ps (6%) below interpolation, on every row and
# at the centres beside it (which add their slews too), while each state alone interpolates exactly
test refine-side-states {the slowest state at each point is judged, with its own transition} -body {
    set values [pass_values {{(100 + 10 * row + 20 * column) * 1e-12} 40e-12 {(125 + 10 * row) * 1e-12} 70e-12}]
    set judged [ocvolt::characterise::refine_additions $wide $chosen $values]
    set table {lvt ff_100C_1v95 A Y slowest}
    list [format %.6g [dict get $values [list {*}$table cell_fall] {0 1}]] \
        [format %.6g [dict get $values [list {*}$table fall_transition] {0 1}]] \
        [format %.6g [dict get $values [list {*}$table fall_transition] {0 4}]] \
        [lmap value [dict get $judged index_1] {format %.6g $value}] \
        [lmap value [dict get $judged index_2] {format %.6g $value}] \
        [lmap miss [dict get $judged misses] {expr {[lindex $miss 5] eq "cell_fall" ? [lrange $miss 6 7] : [continue]}}]
} -cleanup {
    removeDirectory refine-results
} -result {1.25e-10 7e-11 4e-11 {5.5e-11 5.5e-10} 5.5e-15 {{1e-11 5.5e-15} {5.5e-11 5.5e-15} {1e-10 5.5e-15} {5.5e-10 5.5e-15} {1e-09 5.5e-15}}}

# the plan: every flavour at every corner of the written libraries

test refine-plan-flavours {nor3_1 is refined as the kit cell, the twin and the claimed variant, at each sample corner} -setup {
    set kept_root $ocvolt::root
    set scratch [makeDirectory refine-plan-[pid]]
    foreach name {decks cells signoff variants} {
        file link -symbolic [file join $scratch $name] [file join $root $name]
    }
    set ocvolt::root $scratch
} -body {
    ocvolt::extract::cell nor3_1 [file join $scratch build]
    set plan [ocvolt::characterise::refine_plan nor3_1 [ocvolt::corners::kit_index nor3_1] \
        [ocvolt::characterise::recorded_screens nor3_1 {}]]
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
    list [ocvolt::characterise::refine_corners] $sessions [expr {$mvt eq $claimed}] [expr {$lvt eq $twins}]
} -cleanup {
    set ocvolt::root $kept_root
    removeDirectory refine-plan-[pid]
} -result {{tt_025C_1v80 ss_n40C_1v28 ff_100C_1v95} {{kit ff} {kit ss} {kit tt} {lvt ff} {lvt ss} {lvt tt} {mvt ff} {mvt ss} {mvt tt}} 1 1}

# the arc that missed between points: lvt nor3_1 C to Y at ff_100C_1v95, slow inputs and large loads

# simulated values of the arc's tables at the grid points and at the quarter points between them,
# over the last two slew intervals and the loads from 24 fF up, and the largest error of bilinear
# interpolation between simulated grid points as a share of the arc limits of 5% or 2 ps
proc between_errors {gridfile} {
    set grid [ocvolt::read_dict $gridfile {index_1 index_2}]
    set slews [lrange [dict get $grid index_1] end-2 end]
    set loads [lmap load [dict get $grid index_2] {expr {$load >= 2.4e-14 ? $load : [continue]}}]
    set last [expr {[llength $slews] - 2}]
    set wide [dict create index_1 [ocvolt::characterise::interleave [ocvolt::characterise::interleave $slews]] \
        index_2 [ocvolt::characterise::interleave [ocvolt::characterise::interleave $loads]]]
    set all {}
    for {set row 0} {$row < [llength [dict get $wide index_1]]} {incr row} {
        for {set column 0} {$column < [llength [dict get $wide index_2]]} {incr column} {
            lappend all [list $row $column]
        }
    }
    set cell [ocvolt::cell::load nor3_1]
    set arcindex [lsearch -exact [lmap arc [dict get $cell arcs] {dict get $arc related_pin}] C]
    set netlist [dict get [ocvolt::characterise::refine_netlists nor3_1] lvt]
    set jobs [ocvolt::characterise::jobs $cell $netlist between {ff_100C_1v95} $wide [dict create [list $arcindex 0] $all] 0]
    rename ::ocvolt::say ::ocvolt::say_kept
    proc ::ocvolt::say {message} {}
    try {
        set results [ocvolt::runner::run test $jobs 2]
    } finally {
        rename ::ocvolt::say {}
        rename ::ocvolt::say_kept ::ocvolt::say
    }
    set parsed [dict get [ocvolt::characterise::parse [dict get $results [dict get [lindex $jobs 0] key]]] point]
    set worst [dict create]
    foreach table {cell_fall cell_rise fall_transition rise_transition} {
        set rows {}
        for {set row 0} {$row < [llength [dict get $wide index_1]]} {incr row 4} {
            set values {}
            for {set column 0} {$column < [llength [dict get $wide index_2]]} {incr column 4} {
                lappend values [dict get $parsed [list ff_100C_1v95 C Y 0 $row $column] $table]
            }
            lappend rows $values
        }
        set largest 0.0
        foreach point $all {
            lassign $point row column
            if {$row % 4 == 0 && $column % 4 == 0} continue
            set simulated [dict get $parsed [list ff_100C_1v95 C Y 0 $row $column] $table]
            set interpolated [ocvolt::table::bilinear $slews $loads $rows \
                [lindex [dict get $wide index_1] $row] [lindex [dict get $wide index_2] $column]]
            set error [expr {abs($simulated - $interpolated)}]
            set share [expr {$error / max(0.05 * abs($simulated), 2e-12)}]
            set largest [expr {max($largest, $share)}]
        }
        dict set worst $table [format %.2f $largest]
    }
    return $worst
}

test refine-lvt-nor3-ff {lvt nor3_1 C to Y at ff_100C_1v95 at the quarter points of the committed grid from 24 fF up, over the last two slew intervals: every table within 5% or 2 ps of ngspice} -setup {
    set kept_root $ocvolt::root
    set scratch [makeDirectory refine-between-[pid]]
    foreach name {decks cells signoff variants} {
        file link -symbolic [file join $scratch $name] [file join $root $name]
    }
    set ocvolt::root $scratch
    package require ocvolt::table
} -body {
    ocvolt::extract::cell nor3_1 [file join $scratch build]
    set worst [between_errors [file join $root cells grids nor3_1.tcl]]
    dict map {table share} $worst {expr {$share <= 1.0 ? "within" : "misses ($share times the bound)"}}
} -cleanup {
    set ocvolt::root $kept_root
    removeDirectory refine-between-[pid]
} -result {cell_fall within cell_rise within fall_transition within rise_transition within}

# a miss the refinement leaves

test refine-miss-left-out {a miss of lvt at ff_100C_1v95 leaves that cell and corner without tables, and no other} -body {
    set cell [dict create name case inputs {A} outputs {Y} function {Y !A} support 0 \
        arcs [ocvolt::cell::arcs {A} {Y !A}]]
    set grid [dict create index_1 {1e-11 1e-10} index_2 {1e-15 1e-14} \
        misses {{lvt ff_100C_1v95 A Y slowest cell_fall 5.5e-11 5.5e-15 5.06 4.10}}]
    set parsed [dict create point {} leakage {}]
    foreach corner {ff_100C_1v95 tt_025C_1v80} {
        foreach row {0 1} {
            foreach column {0 1} {
                dict set parsed point [list $corner A Y 0 $row $column] {rise_bad 0 cell_rise 1e-10 rise_transition 1e-10
                    rise_energy 1e-15 cap_rise 1e-15 fall_bad 0 cell_fall 1e-10 fall_transition 1e-10 fall_energy 1e-15 cap_fall 1e-15}
            }
        }
        foreach bits {0 1} {
            dict set parsed leakage [list $corner $bits] {vpwr -1e-12 vpb 0 vgnd 1e-12 vnb 0 in_A 0 gate 0 junction 0}
        }
    }
    set found {}
    foreach flavour {lvt kit} {
        foreach corner {ff_100C_1v95 tt_025C_1v80} {
            lappend found [dict get [ocvolt::characterise::assemble $cell $flavour $corner $grid $parsed deck] missing]
        }
    }
    set found
} -result {{{between {A to Y cell_fall misses by 5.06% (4.10 ps) between points near slew 5.5e-11 s, load 5.5e-15 F}}} {} {} {}}

cleanupTests
