source [file join [file dirname [info script]] common.tcl]
package require ocvolt::variants
package require ocvolt::checkvariants
package require ocvolt::extract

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

# screening rule

proc classified {kit moves} {
    set kitdelays [dict create]
    set moved [dict create]
    set point 0
    foreach edges $kit {
        dict set kitdelays [list tt_025C_1v80 0 $point 0] $edges
        incr point
    }
    dict for {device list} $moves {
        set point 0
        foreach edges $list {
            dict set moved $device [list tt_025C_1v80 0 $point 0] $edges
            incr point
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
    set keys {{tt_025C_1v80 0 0 0} {tt_025C_1v80 0 3 3}}
    set kitdelays [dict create]
    set variantdelays [dict create]
    foreach key $keys kitedges $kit edges $variant {
        dict set kitdelays $key $kitedges
        dict set variantdelays $key $edges
    }
    return [dict get [ocvolt::variants::judge $kitdelays $variantdelays] failed]
}

test variants-judge-rise {rise worst: 1.01% slower fails at its point, 0.99% passes} -body {
    judged {{100e-12 80e-12} {100e-12 80e-12}} {{101.01e-12 80e-12} {100.99e-12 80e-12}}
} -result {{tt_025C_1v80 0 0 0}}

test variants-judge-fall {fall worst: 1.01% slower fails at its point, 0.99% passes} -body {
    judged {{80e-12 100e-12} {80e-12 100e-12}} {{80e-12 100.99e-12} {80e-12 101.01e-12}}
} -result {{tt_025C_1v80 0 3 3}}

test variants-judge-swapped {the variant's other edge becomes its worst: judged against the kit's worst} -body {
    judged {{100e-12 80e-12} {80e-12 100e-12}} {{90e-12 101.01e-12} {100.99e-12 90e-12}}
} -result {{tt_025C_1v80 0 0 0}}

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
# and the fastest group's 999 is not read
proc sense_results {order} {
    set groups [dict create \
        positive {related_pin S pin Y timing_sense positive_unate when A0&!A1 group slowest missing {} cell_rise {{100e-12 200e-12}} cell_fall {{50e-12 80e-12}}} \
        negative {related_pin S pin Y timing_sense negative_unate when !A0&A1 group slowest missing {} cell_rise {{90e-12 210e-12}} cell_fall {{60e-12 70e-12}}}]
    set timing [list \
        {related_pin A0 pin Y timing_sense negative_unate when {} group slowest missing {} cell_rise {{10e-12 20e-12}} cell_fall {{11e-12 21e-12}}} \
        {related_pin A0 pin Y timing_sense negative_unate when !A1&!S group fastest missing {} cell_rise {{999e-12 999e-12}} cell_fall {{999e-12 999e-12}}} \
        {related_pin A1 pin Y timing_sense negative_unate when {} group slowest missing {} cell_rise {{12e-12 22e-12}} cell_fall {{13e-12 23e-12}}}]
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
    return [lmap key {{tt_025C_1v80 0 0 1} {tt_025C_1v80 2 0 0} {tt_025C_1v80 2 0 1}} {
        lmap value [dict get $delays $key] {format %.0f [expr {$value * 1e12}]}
    }]
}

test variants-full-delays-senses {a non-unate arc takes the slower of its senses on each edge, and a fastest group is not read} -body {
    sense_results {positive negative}
} -result {{20 21} {100 60} {210 80}}

test variants-full-delays-senses-reversed {the same with the groups in the other order} -body {
    sense_results {negative positive}
} -result {{20 21} {100 60} {210 80}}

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

# screening of nor3_1 at tt_025C_1v80

test variants-classify-nor3 {nor3_1 at the five screening points at tt_025C_1v80: PMOS set the worst edge, NMOS do not} -body {
    set build [file join $scratch build]
    ocvolt::extract::cell nor3_1 $build
    file mkdir [file join $build grids]
    set channel [open [file join $build grids nor3_1.tcl] w]
    puts $channel "# the kit's index of nor3_1, not refined"
    dict for {key value} [ocvolt::corners::kit_index nor3_1] {
        puts $channel [list $key $value]
    }
    close $channel

    set screen [dict get [ocvolt::characterise::screen [list [list nor3_1 kit \
        [ocvolt::variants::kit_netlist nor3_1] $ocvolt::variants::screening_corners]] 1] nor3_1 kit]
    set item [ocvolt::variants::prepare nor3_1 $screen]
    set corners {tt_025C_1v80}
    set jobs {}
    set owners {}
    dict for {label path} [dict get $item netlists] {
        foreach job [ocvolt::characterise::jobs [dict get $item cell] $path "screening $label" $corners \
                [dict get $item grid] [dict get $item points] 0] {
            lappend jobs $job
            lappend owners $label [dict get $job key]
        }
    }
    set results [quietly {ocvolt::runner::run screening $jobs 2}]
    set screened [dict create]
    foreach {label key} $owners {
        set parsed [dict get [ocvolt::characterise::parse [dict get $results $key]] point]
        dict set screened $label [ocvolt::variants::delays [dict get $item cell] $parsed $corners [dict get $item points]]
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
