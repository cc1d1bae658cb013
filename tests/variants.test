source [file join [file dirname [info script]] common.tcl]
package require ocvolt::variants
package require ocvolt::checkvariants
package require ocvolt::extract
package require ocvolt::runner

# a root of its own: the repository's decks, cells and signoff, and a fresh build
set kept_root $ocvolt::root
set scratch [makeDirectory variants-[pid]]
foreach name {decks cells signoff} {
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

# delay keys {corner arc slew load} of A to Y of inv_1 at two of the kit's points at tt_025C_1v80
set screening_keys {{tt_025C_1v80 0 1e-11 5e-16} {tt_025C_1v80 0 1.5e-09 1.81284e-13}}

# screening rule

proc classified {kit moves} {
    set kitdelays [dict create]
    set moved [dict create]
    foreach edges $kit key $::screening_keys {
        if {$edges eq ""} continue
        dict set kitdelays $key $edges
    }
    dict for {device list} $moves {
        foreach edges $list key $::screening_keys {
            if {$edges eq ""} continue
            dict set moved $device $key $edges
        }
    }
    set sensitivity [ocvolt::variants::classify $kitdelays $moved]
    return [lmap device [dict keys $moves] {dict get $sensitivity $device sets_worst}]
}

test variants-classify-rise {rise worst: 0.49% does not set it, 0.51% does, 1% against 2% on the fall does not} -body {
    classified {{100e-12 80e-12}} {
        below {{99.51e-12 80e-12}}
        above {{99.49e-12 80e-12}}
        other {{99e-12 78.4e-12}}
    }
} -result {0 1 0}

test variants-classify-fall {fall worst: 0.49% does not set it, 0.51% does, 1% against 2% on the rise does not} -body {
    classified {{80e-12 100e-12}} {
        below {{80e-12 99.51e-12}}
        above {{80e-12 99.49e-12}}
        other {{78.4e-12 99e-12}}
    }
} -result {0 1 0}

test variants-classify-some-point {one screening point past the rule is enough} -body {
    classified {{100e-12 80e-12} {80e-12 100e-12}} {
        first {{99.49e-12 80e-12} {80e-12 100e-12}}
        second {{100e-12 80e-12} {80e-12 99.49e-12}}
        neither {{99.51e-12 80e-12} {80e-12 99.51e-12}}
    }
} -result {1 1 0}

# acceptance

proc judged {kit variant} {
    set kitdelays [dict create]
    set variantdelays [dict create]
    foreach key $::screening_keys kitedges $kit edges $variant {
        if {$kitedges ne ""} {
            dict set kitdelays $key $kitedges
        }
        if {$edges ne ""} {
            dict set variantdelays $key $edges
        }
    }
    return [dict get [ocvolt::variants::judge $kitdelays $variantdelays] failed]
}

test variants-judge-rise {rise worst: 1.01% slower fails at its point, 0.99% passes} -body {
    judged {{100e-12 80e-12} {100e-12 80e-12}} {{101.01e-12 80e-12} {100.99e-12 80e-12}}
} -result {{tt_025C_1v80 0 1e-11 5e-16}}

test variants-judge-fall {fall worst: 1.01% slower fails at its point, 0.99% passes} -body {
    judged {{80e-12 100e-12} {80e-12 100e-12}} {{80e-12 100.99e-12} {80e-12 101.01e-12}}
} -result {{tt_025C_1v80 0 1.5e-09 1.81284e-13}}

test variants-judge-swapped {the variant's other edge becomes its worst: judged against the kit's worst} -body {
    judged {{100e-12 80e-12} {80e-12 100e-12}} {{90e-12 101.01e-12} {100.99e-12 90e-12}}
} -result {{tt_025C_1v80 0 1e-11 5e-16}}

test variants-judge-lacks-point {a variant without a point that the kit cell has fails} -body {
    judged {{100e-12 80e-12} {80e-12 100e-12}} {{100e-12 80e-12} {}}
} -returnCodes error -result {the variant has no delay at tt_025C_1v80 0 1.5e-09 1.81284e-13, where the kit cell has one}

test variants-judge-extra-point {a variant with a point that the kit cell lacks fails} -body {
    judged {{100e-12 80e-12} {}} {{100e-12 80e-12} {80e-12 100e-12}}
} -returnCodes error -result {the kit cell has no delay at tt_025C_1v80 0 1.5e-09 1.81284e-13, where the variant has one}

# delays over side states

# A to Y of a cell with two side states at two points, in ps as rise/fall: state 0 100/70 and 200/150,
# state 1 90/80 and 210/140, so the arc's delays are 100/80 and 210/150, each edge's greater, whichever
# state is listed first
proc state_parsed {{bad {}}} {
    set parsed [dict create]
    foreach state {0 1} rises [list {100 200} {90 210}] falls [list {70 150} {80 140}] {
        foreach point $::screening_keys rise $rises fall $falls {
            set values [dict create rise_bad 0 cell_rise [expr {$rise * 1e-12}] fall_bad 0 cell_fall [expr {$fall * 1e-12}]]
            if {[list $state $point] eq $bad} {
                dict set values fall_bad 1
            }
            dict set parsed [list tt_025C_1v80 A Y $state {*}[lrange $point 2 3]] $values
        }
    }
    return $parsed
}

proc state_delays {order parsed} {
    set cell [dict create name states inputs {A B} outputs {Y} function {Y !A} support 0 \
        arcs [ocvolt::cell::arcs {A B} {Y !A}]]
    set points [dict create]
    foreach state $order {
        dict set points tt_025C_1v80 [list 0 $state] [lmap key $::screening_keys {lrange $key 2 3}]
    }
    set delays [ocvolt::variants::delays $cell $parsed $points]
    return [lmap key [lsort [dict keys $delays]] {
        list $key [lmap value [dict get $delays $key] {format %.0f [expr {$value * 1e12}]}]
    }]
}

test variants-delays-states {the greater delay of each edge over the states, keyed by corner, arc, slew and load} -body {
    state_delays {0 1} [state_parsed]
} -result {{{tt_025C_1v80 0 1.5e-09 1.81284e-13} {210 150}} {{tt_025C_1v80 0 1e-11 5e-16} {100 80}}}

test variants-delays-states-reversed {the same with the states in the other order} -body {
    state_delays {1 0} [state_parsed]
} -result {{{tt_025C_1v80 0 1.5e-09 1.81284e-13} {210 150}} {{tt_025C_1v80 0 1e-11 5e-16} {100 80}}}

test variants-delays-bad-edge {a state whose edge has no value at a point fails} -body {
    state_delays {0 1} [state_parsed {1 {tt_025C_1v80 0 1.5e-09 1.81284e-13}}]
} -returnCodes error -result {states: the fall edge of point tt_025C_1v80 A Y 1 1.5e-09 1.81284e-13 has no value}

test variants-delays-absent {a state without a result at a point fails} -body {
    set parsed [state_parsed]
    dict unset parsed {tt_025C_1v80 A Y 1 1e-11 5e-16}
    state_delays {0 1} $parsed
} -returnCodes error -result {no result for point tt_025C_1v80 A Y 1 1e-11 5e-16}

# restore order

test variants-restore-order-x0 {X0 helped more than X1: X1 is given back first, X2 sets no worst edge} -body {
    ocvolt::variants::restore_order {
        X0 {sets_worst 1 worst_gain 0.031}
        X1 {sets_worst 1 worst_gain 0.012}
        X2 {sets_worst 0 worst_gain 0.004}
    }
} -result {X1 X0}

test variants-restore-order-x1 {X1 helped more than X0: X0 is given back first, X2 sets no worst edge} -body {
    ocvolt::variants::restore_order {
        X0 {sets_worst 1 worst_gain 0.012}
        X1 {sets_worst 1 worst_gain 0.031}
        X2 {sets_worst 0 worst_gain 0.045}
    }
} -result {X0 X1}

test variants-restore-order-none {no device sets a worst edge: nothing to give back} -body {
    ocvolt::variants::restore_order {
        X0 {sets_worst 0 worst_gain 0.003}
        X1 {sets_worst 0 worst_gain 0.0}
    }
} -result {}

# variant report, on made-up results of inv_1

proc report_root {name} {
    set folder [makeDirectory $name]
    file link -symbolic [file join $folder cells] [file join $::root cells]
    file copy [file join $::cases variants report] [file join $folder build]
    return $folder
}

proc report_rows {folder} {
    set kept $ocvolt::root
    set ocvolt::root $folder
    try {
        set path [quietly {ocvolt::variants::report {inv_1} {tt_025C_1v80 ss_n40C_1v28}}]
    } finally {
        set ocvolt::root $kept
    }
    set lines [split [string trimright [ocvolt::read_text $path] \n] \n]
    set header [split [lindex $lines 0] ,]
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        set row [dict create]
        foreach name $header value [split $line ,] {
            dict set row $name $value
        }
        dict set rows [dict get $row corner] $row
    }
    return $rows
}

proc picked {rows names} {
    set found {}
    dict for {corner row} $rows {
        lappend found $corner [lmap name $names {dict get $row $name}]
    }
    return $found
}

# kit and mvt delays of the case in ps, rise/fall at each point, with the kit's faster edge marked:
#   tt_025C_1v80  kit (0,0) 100/60*  (0,1) 200*/300  (1,0) 150/120*  (1,1) 400*/500
#                 mvt       90/75          230/290          140/100          395/480
#   ss_n40C_1v28  kit (0,0) 300/200* (0,1) 500*/700  (1,0) 400/350*  (1,1) 900*/1000
#                 mvt       280/240        510/690          390/340          850/990
# the faster edge changes at tt by +15 (fall), +30 (rise), -20 (fall) and -5 ps (rise), so it is
# slowed most by 30 ps, 30/200 = 15.0% of the kit's rise (the 15/60 = 25% at (0,0) is not the point
# slowed most), and sped most by 20 ps, and at ss it changes by +40 (fall), +10 (rise), -10 (fall) and
# -50 ps (rise), giving 40 ps, 40/200 = 20.0%, and -50 ps.
# read on the other edge, both corners would give -10 ps as the most slowed.
# the worst edge changes at tt by 90/100, 290/300, 140/150 and 480/500, at most -3.33%, and at ss by
# 280/300, 690/700, 390/400 and 990/1000, at most -1.00%.
test variants-report-delays {faster edge slowed most and sped most, and the worst edge, at each corner} -setup {
    set folder [report_root variants-report]
} -body {
    picked [report_rows $folder] {worst_edge_change_pct faster_edge_most_slowed_ps faster_edge_most_slowed_pct faster_edge_most_sped_ps}
} -cleanup {
    removeDirectory variants-report
} -result {tt_025C_1v80 {-3.33 30.0 15.0 -20.0} ss_n40C_1v28 {-1.00 40.0 20.0 -50.0}}

# leakage of the case (!A and A):
#   tt_025C_1v80  kit 20 and 40 pW, mean 30 pW; lvt 5.0 and 7.0 nW, mean 6.0 nW; mvt 2.4 and 3.6 nW, mean 3.0 nW
#   ss_n40C_1v28  kit 6 and 10 fW, mean 8 fW; lvt 11 and 13 fW, mean 12 fW; mvt 9 and 11 fW, mean 10 fW
# so mvt over kit is 3.0 nW / 30 pW = 100 and 10 / 8 = 1.25, and mvt over lvt is 3.0 / 6.0 = 0.5
# and 10 / 12 = 0.833, where swapped denominators would give 0.01, 0.8, 2 and 1.2.
test variants-report-leakage {mean leakage of each flavour and the variant against the kit cell and the twin} -setup {
    set folder [report_root variants-report]
} -body {
    picked [report_rows $folder] {leakage_kit_w leakage_lvt_w leakage_mvt_w mvt_over_kit mvt_over_lvt}
} -cleanup {
    removeDirectory variants-report
} -result {tt_025C_1v80 {3e-11 6e-09 3e-09 100.000 0.500} ss_n40C_1v28 {8e-15 1.2e-14 1e-14 1.250 0.833}}

test variants-report-recipe {acceptance, candidates and restored devices come from the recipe} -setup {
    set folder [report_root variants-report]
} -body {
    picked [report_rows $folder] {cell accepted candidates restored}
} -cleanup {
    removeDirectory variants-report
} -result {tt_025C_1v80 {inv_1 1 2 X0} ss_n40C_1v28 {inv_1 1 2 X0}}

test variants-report-missing {a missing mvt results file fails and names it} -setup {
    set folder [report_root variants-report]
    file delete [file join $folder build results mvt ss_n40C_1v28 inv_1.tcl]
} -body {
    report_rows $folder
} -cleanup {
    removeDirectory variants-report
} -returnCodes error -match glob -result {*/variants-report/build/results/mvt/ss_n40C_1v28/inv_1.tcl is missing}

test variants-report-garbled {a results file without leakage fails and names it} -setup {
    set folder [report_root variants-report]
    set path [file join $folder build results lvt tt_025C_1v80 inv_1.tcl]
    set text [ocvolt::read_text $path]
    regsub -line {^leakage .*$} $text "" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    report_rows $folder
} -cleanup {
    removeDirectory variants-report
} -returnCodes error -match glob -result {*/variants-report/build/results/lvt/tt_025C_1v80/inv_1.tcl has no leakage}

# the two senses of S to Y of mux2i_2 at two points, in ps as rise/fall: positive 100/50 and 200/80,
# negative 90/60 and 210/70, so the arc's delays are 100/60 and 210/80 in either order of the groups,
# and the fastest group's 999 is not read. Each arc has its own grid: A0 and A1 at 10 ps into 0.5 and
# 1 fF, S at 20 ps into 0.6 and 2 fF.
proc sense_results {order} {
    set own {index_1 {1e-11} index_2 {5e-16 1e-15}}
    set select {index_1 {2e-11} index_2 {6e-16 2e-15}}
    set groups [dict create \
        positive [dict merge {related_pin S pin Y timing_sense positive_unate when A0&!A1 group slowest missing {} cell_rise {{100e-12 200e-12}} cell_fall {{50e-12 80e-12}}} $select] \
        negative [dict merge {related_pin S pin Y timing_sense negative_unate when !A0&A1 group slowest missing {} cell_rise {{90e-12 210e-12}} cell_fall {{60e-12 70e-12}}} $select]]
    set timing [list \
        [dict merge {related_pin A0 pin Y timing_sense negative_unate when {} group slowest missing {} cell_rise {{10e-12 20e-12}} cell_fall {{11e-12 21e-12}}} $own] \
        [dict merge {related_pin A0 pin Y timing_sense negative_unate when !A1&!S group fastest missing {} cell_rise {{999e-12 999e-12}} cell_fall {{999e-12 999e-12}}} $own] \
        [dict merge {related_pin A1 pin Y timing_sense negative_unate when {} group slowest missing {} cell_rise {{12e-12 22e-12}} cell_fall {{13e-12 23e-12}}} $own]]
    foreach name $order {
        lappend timing [dict get $groups $name]
    }
    set folder [makeDirectory variants-senses]
    file link -symbolic [file join $folder cells] [file join $::root cells]
    ocvolt::write_dict [file join $folder build results kit tt_025C_1v80 mux2i_2.tcl] "test results" \
        [dict create timing $timing leakage {}]
    set kept $ocvolt::root
    set ocvolt::root $folder
    try {
        set delays [ocvolt::variants::full_delays mux2i_2 kit tt_025C_1v80]
    } finally {
        set ocvolt::root $kept
        removeDirectory variants-senses
    }
    return [list [lsort [dict keys $delays]] {*}[lmap key {{tt_025C_1v80 0 1e-11 1e-15} {tt_025C_1v80 2 2e-11 6e-16} {tt_025C_1v80 2 2e-11 2e-15}} {
        lmap value [dict get $delays $key] {format %.0f [expr {$value * 1e12}]}
    }]]
}

set sense_keys {{tt_025C_1v80 0 1e-11 1e-15} {tt_025C_1v80 0 1e-11 5e-16} {tt_025C_1v80 1 1e-11 1e-15} {tt_025C_1v80 1 1e-11 5e-16} {tt_025C_1v80 2 2e-11 2e-15} {tt_025C_1v80 2 2e-11 6e-16}}

test variants-full-delays-senses {a non-unate arc takes the slower of its senses on each edge, and a fastest group is not read} -body {
    sense_results {positive negative}
} -result [list $sense_keys {20 21} {100 60} {210 80}]

test variants-full-delays-senses-reversed {the same with the groups in the other order} -body {
    sense_results {negative positive}
} -result [list $sense_keys {20 21} {100 60} {210 80}]

# leakage of the claim

test variants-leakage-fraction {1 nW claimed: 4.99% either way passes, 5.01% fails} -body {
    lmap built {1.0499e-9 1.0501e-9 0.9501e-9 0.9499e-9} {
        ocvolt::check::leakage_within 1e-9 $built 1.8
    }
} -result {1 0 1 0}

test variants-leakage-floor {2 pW claimed at 1.95 V: the floor is 10 pA times vdd} -body {
    lmap built {21.4e-12 21.6e-12 -17.6e-12 20.5e-12} {
        ocvolt::check::leakage_within 2e-12 $built 1.95
    }
} -result {1 0 0 1}

# screening points

test variants-screening-points {mux2i_2: the corners and centre of each arc's kit index at each screening corner, in its slowest states only} -body {
    set cell [ocvolt::cell::load mux2i_2]
    set choices {{slowest {0 1} fastest {}} {slowest 1 fastest 0} {slowest 0 fastest 1}}
    set points [ocvolt::variants::screening_points $cell [dict create selection \
        [dict create tt_025C_1v80 $choices ss_n40C_1v10 $choices]]]
    set found {}
    dict for {corner arcstates} $points {
        lappend found $corner [dict keys $arcstates] [dict get $arcstates {2 0}]
    }
    set found
} -result {tt_025C_1v80 {{0 0} {0 1} {1 1} {2 0}} {{1e-11 5e-16} {1e-11 1.08042e-13} {1.5e-09 5e-16} {1.5e-09 1.08042e-13} {1.22474e-10 7.3499e-15}} ss_n40C_1v10 {{0 0} {0 1} {1 1} {2 0}} {{1e-11 5e-16} {1e-11 5.11269e-14} {5e-09 5e-16} {5e-09 5.11269e-14} {2.23607e-10 5.05603e-15}}}

# side states of the kit's results

# the side_states entries of a222oi_1's results, each arc's simulated states (related pin -> state
# indices) written as their whens; an arc not named has no entry
proc kit_side_states {simulated} {
    set cell [ocvolt::cell::load a222oi_1]
    set entries {}
    foreach arc [dict get $cell arcs] {
        set related [dict get $arc related_pin]
        if {![dict exists $simulated $related]} continue
        set whens [ocvolt::sidestates::whens $arc [dict get $simulated $related]]
        lappend entries [dict create related_pin $related pin Y simulated $whens slowest [lrange $whens 0 0] fastest {}]
    }
    return $entries
}

proc kit_results {entries} {
    set results [dict create cell sky130_fd_sc_hd__a222oi_1 base a222oi_1 flavour kit corner ff_100C_1v95 timing {} leakage {}]
    if {$entries ne "none"} {
        dict set results side_states $entries
    }
    ocvolt::write_dict [ocvolt::characterise::results_file kit ff_100C_1v95 a222oi_1] "made-up kit results of a222oi_1" $results
}

# A1 to Y in states 7, 2 and 5 in that order, C1 to Y without an entry
set kit_ff_states {A1 {7 2 5} A2 {0} B1 {1 3} B2 {8} C2 {6 0}}

test variants-simulated-states {the states of each arc by index, in the order that the results list their whens} -setup {
    kit_results [kit_side_states $kit_ff_states]
} -body {
    ocvolt::variants::simulated_states [ocvolt::cell::load a222oi_1] kit ff_100C_1v95
} -cleanup {
    file delete [ocvolt::characterise::results_file kit ff_100C_1v95 a222oi_1]
} -result {0 {7 2 5} 1 0 2 {1 3} 3 8 5 {6 0}}

test variants-simulated-states-other-arc {a when of another arc among A1's simulated states fails} -setup {
    set entries [kit_side_states $kit_ff_states]
    set whens [dict get [lindex $entries 1] simulated]
    lset entries 0 [dict replace [lindex $entries 0] simulated [concat [dict get [lindex $entries 0] simulated] $whens]]
    kit_results $entries
} -body {
    ocvolt::variants::simulated_states [ocvolt::cell::load a222oi_1] kit ff_100C_1v95
} -cleanup {
    file delete [ocvolt::characterise::results_file kit ff_100C_1v95 a222oi_1]
} -returnCodes error -result {a222oi_1 kit at ff_100C_1v95: side state "A1&!B1&!B2&!C1&!C2" is not one of A1's}

test variants-simulated-states-none {results that record no side states fail} -setup {
    kit_results none
} -body {
    ocvolt::variants::simulated_states [ocvolt::cell::load a222oi_1] kit ff_100C_1v95
} -cleanup {
    file delete [ocvolt::characterise::results_file kit ff_100C_1v95 a222oi_1]
} -returnCodes error -result {a222oi_1 kit at ff_100C_1v95: the results record no side states}

test variants-simulated-states-no-arc {side states of an arc that the cell lacks fail} -setup {
    set entries [kit_side_states $kit_ff_states]
    lset entries 0 [dict replace [lindex $entries 0] pin X]
    kit_results $entries
} -body {
    ocvolt::variants::simulated_states [ocvolt::cell::load a222oi_1] kit ff_100C_1v95
} -cleanup {
    file delete [ocvolt::characterise::results_file kit ff_100C_1v95 a222oi_1]
} -returnCodes error -result {a222oi_1 has no arc A1 to X}

test variants-simulated-states-missing {a missing results file fails and names it} -body {
    ocvolt::variants::simulated_states [ocvolt::cell::load a222oi_1] kit ff_100C_1v95
} -returnCodes error -match glob -result {*/build/results/kit/ff_100C_1v95/a222oi_1.tcl is missing}

# a restore candidate of a222oi_1, with the runner replaced by one that writes made-up results of the
# points of each deck: cell_rise 100 ps and cell_fall 70 ps, rise_transition 40 ps and
# fall_transition 30 ps, each 1 ps more a side state. The screen ran A1 to Y in states 0 and 1 at
# the screening corners, and the kit's results at ff_100C_1v95 list states 7, 2 and 5 for it, so the
# failed points take the 107 ps of state 7: 0.94% over the kit's 106 ps at the first, 1.04% over its
# 105.9 ps at the second. Run in the screen's states they would take 101 ps, in every state 108 ps.
proc made_up_run {title jobs {workers 0}} {
    set results [dict create]
    foreach job $jobs {
        set keys [lmap {line key} [regexp -all -inline -line {^echo "point (\S+ \S+ \S+ \S+ \S+ \S+) } [dict get $job deck]] {
            set key
        }]
        lappend ::candidate_points [dict get $job process] $keys
        set lines [lmap key $keys {
            set extra [expr {[lindex $key 3] * 1e-12}]
            format "point %s fall_bad 0 cell_fall %g fall_transition %g rise_bad 0 cell_rise %g rise_transition %g" $key \
                [expr {70e-12 + $extra}] [expr {30e-12 + $extra}] [expr {100e-12 + $extra}] [expr {40e-12 + $extra}]
        }]
        lappend lines end
        set path [file join $::scratch runs [dict get $job key].txt]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        dict set results [dict get $job key] $path
    }
    return $results
}

set failed_keys {{ff_100C_1v95 0 1.22474e-10 6.93327e-15} {ff_100C_1v95 0 1.5e-09 9.61403e-14}}

test variants-candidate-failed-points {the failed points run in the states of the kit's results at their corner, and no other} -setup {
    ocvolt::extract::cell a222oi_1 [file join $scratch build]
    kit_results [kit_side_states $kit_ff_states]
    set netlist [ocvolt::netlist::read [ocvolt::variants::kit_netlist a222oi_1]]
    set points [dict create]
    set kitscreen [dict create]
    foreach corner $ocvolt::variants::screening_corners {
        foreach state {0 1} {
            dict set points $corner [list 0 $state] {{1e-11 5e-16}}
        }
        dict set kitscreen [list $corner 0 1e-11 5e-16] {101e-12 71e-12}
    }
    set item [dict create cell [ocvolt::cell::load a222oi_1] variantmodels [ocvolt::netlist::twin_models $netlist] \
        points $points kitscreen $kitscreen]
    set kitfull [dict create [lindex $failed_keys 0] {106e-12 75e-12} [lindex $failed_keys 1] {105.9e-12 75e-12}]
    set candidate_points {}
    rename ::ocvolt::runner::run ::ocvolt::runner::run_kept
    rename made_up_run ::ocvolt::runner::run
} -body {
    set verdict [ocvolt::variants::candidate a222oi_1 $item $kitfull $failed_keys 1]
    set ff {}
    foreach {process keys} $candidate_points {
        if {$process eq "ff"} {
            lappend ff {*}$keys
        }
    }
    list [lsort $ff] [dict get $verdict failed]
} -cleanup {
    rename ::ocvolt::runner::run made_up_run
    rename ::ocvolt::runner::run_kept ::ocvolt::runner::run
    file delete [ocvolt::characterise::results_file kit ff_100C_1v95 a222oi_1]
} -result [list [list \
    {ff_100C_1v95 A1 Y 2 1.22474e-10 6.93327e-15} {ff_100C_1v95 A1 Y 2 1.5e-09 9.61403e-14} \
    {ff_100C_1v95 A1 Y 5 1.22474e-10 6.93327e-15} {ff_100C_1v95 A1 Y 5 1.5e-09 9.61403e-14} \
    {ff_100C_1v95 A1 Y 7 1.22474e-10 6.93327e-15} {ff_100C_1v95 A1 Y 7 1.5e-09 9.61403e-14}] \
    [lrange $failed_keys 1 1]]

# screening of nor3_1 at tt_025C_1v80

test variants-classify-nor3 {nor3_1 at the five screening points at tt_025C_1v80: PMOS set the worst edge, NMOS do not} -body {
    set build [file join $scratch build]
    ocvolt::extract::cell nor3_1 $build

    set screen [dict get [ocvolt::sidestates::screen [list [list nor3_1 kit \
        [ocvolt::variants::kit_netlist nor3_1] $ocvolt::variants::screening_corners]] 1] nor3_1 kit]
    set item [ocvolt::variants::prepare nor3_1 $screen]
    set corners {tt_025C_1v80}
    set points [dict create tt_025C_1v80 [dict get $item points tt_025C_1v80]]
    set jobs {}
    set owners {}
    dict for {label path} [dict get $item netlists] {
        foreach job [ocvolt::characterise::jobs [dict get $item cell] $path "screening $label" $corners $points 0] {
            lappend jobs $job
            lappend owners $label [dict get $job key]
        }
    }
    set results [quietly {ocvolt::runner::run screening $jobs 2}]
    set screened [dict create]
    foreach {label key} $owners {
        set parsed [dict get [ocvolt::characterise::parse [dict get $results $key]] point]
        dict set screened $label [ocvolt::variants::delays [dict get $item cell] $parsed $points]
    }
    set sensitivity [ocvolt::variants::classify [dict get $screened kit] [dict remove $screened kit]]
    set verdict [dict create pmos {} nmos {}]
    dict for {device model} [dict get $item kitmodels] {
        set type [expr {[string match *pfet* $model] ? "pmos" : "nmos"}]
        dict lappend verdict $type [dict get $sensitivity $device sets_worst]
    }
    return $verdict
} -result {pmos {1 1 1} nmos {0 0 0}}

set ocvolt::root $kept_root
removeDirectory variants-[pid]
cleanupTests
