source [file join [file dirname [info script]] common.tcl]
package require ocvolt::characterise

# a results file for inv_1 on a 3 x 3 kit grid, interleaved to 5 x 5, with every delay and slew
# linear in both axes except where a test moves one midpoint
proc refine_case {changes} {
    set folder [makeDirectory refine]
    set path [file join $folder results.txt]
    set kit [dict create index_1 {1e-11 1e-10 1e-09} index_2 {1e-15 1e-14 1e-13}]
    set plan [dict create jobs [list [dict create key refinecase]] \
        wide [dict create index_1 [ocvolt::characterise::interleave [dict get $kit index_1]] \
                          index_2 [ocvolt::characterise::interleave [dict get $kit index_2]]] \
        slews [dict get $kit index_1] loads [dict get $kit index_2]]
    set chosen {}
    for {set row 0} {$row < 5} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            if {$row % 2 && $column % 2} continue
            lappend chosen [list $row $column]
        }
    }
    dict set plan chosen $chosen
    set channel [open $path w]
    foreach corner $ocvolt::characterise::refine_corners {
        foreach point $chosen {
            lassign $point row column
            set value [expr {100e-12 + 10e-12 * $row + 20e-12 * $column}]
            if {[dict exists $changes $point]} {
                set value [expr {$value * [dict get $changes $point]}]
            }
            puts $channel "point $corner A Y 0 $row $column fall_bad 0 cell_fall $value fall_transition $value fall_energy 0 cap_rise 0 rise_bad 0 cell_rise $value rise_transition $value rise_energy 0 cap_fall 0"
        }
    }
    puts $channel end
    close $channel
    return [list $plan [dict create refinecase $path]]
}

proc refine_run {changes} {
    lassign [refine_case $changes] plan results
    set said {}
    rename ::ocvolt::say ::ocvolt::say_kept
    proc ::ocvolt::say {message} {}
    try {
        set grid [ocvolt::characterise::refine_judge inv_1 $plan $results]
    } finally {
        rename ::ocvolt::say {}
        rename ::ocvolt::say_kept ::ocvolt::say
        removeDirectory refine
    }
    lmap key {added_index_1 added_index_2} {lmap value [dict get $grid $key] {format %.6g $value}}
}

test refine-linear {a table that interpolates exactly gains no index point} -body {
    refine_run {}
} -result {{} {}}

test refine-load-past {a load midpoint 2.6% off on the first row adds that load} -body {
    refine_run {{0 1} 1.026}
} -result {{} 5.5e-15}

test refine-load-inside {a load midpoint 2.4% off adds nothing} -body {
    refine_run {{0 1} 1.024}
} -result {{} {}}

test refine-slew-last {a slew midpoint of the last interval 2.6% off on the last column adds that slew} -body {
    refine_run {{3 4} 1.026}
} -result {5.5e-10 {}}

test refine-slew-below {the same midpoint 2.6% low adds it too} -body {
    refine_run {{3 4} 0.974}
} -result {5.5e-10 {}}

test refine-floor {2.6% of a delay under 40 ps is under 1 ps, so it adds nothing} -body {
    ocvolt::characterise::misses 38e-12 [expr {38e-12 * 1.026}]
} -result 0

test refine-floor-past {1.1 ps off a 40 ps delay is past both bounds} -body {
    ocvolt::characterise::misses 40e-12 41.1e-12
} -result 1

cleanupTests
