source [file join [file dirname [info script]] common.tcl]
package require ocvolt::check
package require ocvolt::refine

# a folder of its own for each run, because runs can overlap in one repository
set scratch [file join $root build tests check-[pid]]
file delete -force $scratch
file mkdir $scratch
set reports [file join $scratch reports]

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_report {name} {
    set channel [open [file join $::reports $name.csv] r]
    set text [read $channel]
    close $channel
    return $text
}

# pending

# the check on a list of its own, beside a made-up list of kit corners and one made-up configuration
proc pending_check {file args} {
    set defaults [list -kit [file join $::cases pending kit_left_out] \
        -configurations [list [file join $::cases pending good sample.toml]]]
    ocvolt::check::main pending -reports $::reports {*}[dict merge $defaults $args] $file
}

test check-pending-allowed {named rows pass, comments and blank lines are skipped} -body {
    set file [scratch_file allowed {# rows that name no accuracy figure

plan:step:extract           Magic extraction of the cells is not built yet
plan:miss:leakage_nor3_1    leakage 7% over the direct run
sample:liberty:ocvolt_hd_mvt__nor3_1/ff_100C_1v95/present   left out, 12 ps over
sample:liberty:sky130_fd_sc_hd__nor3_1/ss_n40C_1v28/present   kit flavour left out, 15.71% kit median
sample:arcs:nor3_1/capacitance/A   capacitance of pin A off by 1.4
}]
    pending_check $file
} -result 0 -match glob -output "*check pending: PASS 5 rows, none names an accuracy figure or a wildcard; the kit flavour is left out at ss_n40C_1v28, ff_100C_1v95 only*"

foreach {name key} {
    reference   sample:reference:tt_025C_1v80
    delay       sample:arcs:sky130_fd_sc_hd__nor3_1/tt_025C_1v80/delay/A
    slew        sample:arcs:ocvolt_hd_lvt__nor3_1/ss_n40C_1v28/slew/B
    kit_median  plan:miss:kit_median_ff_100C_1v95
    unseen      plan:miss:unseen_point_nor3_1
    path        plan:miss:path_sample_y
} {
    test check-pending-forbidden-$name "a row keyed $key fails" -body {
        set file [scratch_file forbidden_$name "plan:step:extract   not built yet\n$key   21% over\n"]
        pending_check $file
    } -result 1 -match glob -output "*check pending: FAIL 1 failures in 2 rows and the kit corners: $key: accuracy figure*"
}

# a wildcard row would cover a cell that drops out of a library without a row of its own
foreach {name key} {
    locked      sample:liberty:*
    miss        plan:miss:*
    tail        sample:liberty:ocvolt_hd_mvt__nor3_1/ff_100C_1v95/presen*
    one         sample:liberty:ocvolt_hd_mvt__nor3_?/ff_100C_1v95/present
    set         corners:liberty:ocvolt_hd_\[lm\]vt__nor3_1/ff_100C_1v95/present
} {
    test check-pending-wildcard-$name "a row keyed $key fails" -body {
        set file [scratch_file wildcard_$name "plan:step:extract   not built yet\n$key   left out\n"]
        pending_check $file
    } -result 1 -match glob -output "*check pending: FAIL 1 failures in 2 rows and the kit corners: [string map {[ \\[ ] \\] * \\* ? \\?} $key]: wildcard; the project's list names each part*"
}

test check-pending-missing {a missing pending list fails} -body {
    pending_check [file join $scratch no_such_pending]
} -result 1 -match glob -output "*check pending: FAIL *no_such_pending not found*"

test check-pending-no-reason {a row with no reason fails} -body {
    set file [scratch_file no_reason "plan:step:extract   not built yet\nplan:step:liberty\n"]
    pending_check $file
} -result 1 -match glob -output "*check pending: FAIL 1 failures in 2 rows and the kit corners: plan:step:liberty: no reason*"

test check-pending-garbled {a key without a check part fails} -body {
    set file [scratch_file garbled "extract   not built yet\n"]
    pending_check $file
} -result 1 -match glob -output "*check pending: FAIL 1 failures in 1 rows and the kit corners: extract: garbled key*"

test check-pending-report {the report lists every row with its result} -body {
    set file [scratch_file report "plan:step:extract   not built yet\nsample:reference:ss_n40C_1v28   17.3%\n"]
    pending_check $file
    read_report pending
} -result {key,reason,result
plan:step:extract,not built yet,allowed
sample:reference:ss_n40C_1v28,17.3%,accuracy figure (*:reference*)
} -match glob -output *

# the kit flavour left out: only at the corners of the committed list, never at tt_025C_1v80

set kit_rows "plan:step:extract   not built yet\n"

test check-pending-kit-listed {a kit cell left out at a listed corner passes} -body {
    pending_check [scratch_file kit_listed "sample:liberty:sky130_fd_sc_hd__inv_1/ff_100C_1v95/present   15.45% kit median\n"]
} -result 0 -match glob -output "*check pending: PASS 1 rows*"

test check-pending-kit-tt {a kit cell left out at tt_025C_1v80 fails} -body {
    pending_check [scratch_file kit_tt "sample:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present   12% kit median\n"]
} -result 1 -match glob -output "*check pending: FAIL 1 failures in 1 rows and the kit corners: sample:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present: leaves the kit flavour out at tt_025C_1v80, which *kit_left_out does not list*"

test check-pending-kit-unlisted {a kit cell left out at a corner that the list lacks fails} -body {
    pending_check [scratch_file kit_unlisted "corners:liberty:sky130_fd_sc_hd__nor3_1/ss_n40C_1v44/present   11% kit median\n"]
} -result 1 -match glob -output "*FAIL 1 failures in 1 rows and the kit corners: corners:liberty:sky130_fd_sc_hd__nor3_1/ss_n40C_1v44/present: leaves the kit flavour out at ss_n40C_1v44*"

test check-pending-corner-tt {a whole corner left out at tt_025C_1v80, the kit library with it, fails} -body {
    pending_check [scratch_file corner_tt "sample-tt:liberty:tt_025C_1v80/present   no library written\n"]
} -result 1 -match glob -output "*FAIL 1 failures in 1 rows and the kit corners: sample-tt:liberty:tt_025C_1v80/present: leaves the whole corner tt_025C_1v80 out; the project's list names each cell with its error*"

# a corner row drops the lvt and mvt libraries with the kit's, so it fails at a listed corner too
test check-pending-corner-listed {a whole corner left out at a listed corner fails} -body {
    pending_check [scratch_file corner_listed "sample:liberty:ff_100C_1v95/present   kit median 15.45%\n"]
} -result 1 -match glob -output "*FAIL 1 failures in 1 rows and the kit corners: sample:liberty:ff_100C_1v95/present: leaves the whole corner ff_100C_1v95 out*"

foreach {name key} {
    check       sample-tt:liberty
    empty       corners:arcs:
    release     release:liberty
} {
    test check-pending-whole-check-$name "a row keyed $key, which covers every item of the check, fails" -body {
        pending_check [scratch_file whole_$name "$key   read by hand\n"]
    } -result 1 -match glob -output "*FAIL 1 failures in 1 rows and the kit corners: $key: names a whole check; the project's list names each item*"
}

test check-pending-liberty-item {a liberty row whose item is no CELL/CORNER/present fails} -body {
    pending_check [scratch_file liberty_item "sample:liberty:ocvolt_hd_mvt__nor3_1/ff_100C_1v95/area   0.4% over\n"]
} -result 1 -match glob -output "*FAIL 1 failures in 1 rows and the kit corners: sample:liberty:ocvolt_hd_mvt__nor3_1/ff_100C_1v95/area: a liberty row names a cell as CELL/CORNER/present*"

test check-pending-mvt-tt {an mvt cell left out at tt_025C_1v80 passes} -body {
    pending_check [scratch_file mvt_tt "sample-tt:liberty:ocvolt_hd_mvt__a222oi_1/tt_025C_1v80/present   3.1% between points\n"]
} -result 0 -match glob -output "*check pending: PASS 1 rows*"

test check-pending-kit-list-tt {a committed list with tt_025C_1v80 fails} -body {
    pending_check [scratch_file kit_rows $kit_rows] -kit [file join $cases pending kit_at_tt]
} -result 1 -match glob -output "*check pending: FAIL * the kit corners: *kit_at_tt line 2: the kit flavour is never left out at tt_025C_1v80*"

test check-pending-kit-list-at-limit {a listed median equal to the 10% limit fails} -body {
    pending_check [scratch_file kit_rows $kit_rows] -kit [file join $cases pending kit_at_limit]
} -result 1 -match glob -output "*check pending: FAIL 1 failures in 1 rows and the kit corners: *good/sample.toml: ss_n40C_1v28 is left out with a kit median of 10.00%, within the 10% limit*"

test check-pending-kit-list-past-limit {a listed median of 10.01% passes} -body {
    pending_check [scratch_file kit_rows $kit_rows] -kit [file join $cases pending kit_past_limit]
} -result 0 -match glob -output "*check pending: PASS 1 rows*"

foreach {name message} {
    garbled     {kit_garbled line 2 is not "CORNER MEDIAN% COUNT entries RUN"*}
    twice       {kit_twice lists ss_n40C_1v28 twice}
    no_entries  {kit_no_entries line 2: a median of no entries}
} {
    test check-pending-kit-list-$name "a committed list [string map {_ " "} $name] fails" -body {
        pending_check [scratch_file kit_rows $kit_rows] -kit [file join $cases pending kit_$name]
    } -result 1 -match glob -output "*check pending: FAIL * the kit corners: *$message*"
}

test check-pending-kit-list-missing {a missing committed list fails} -body {
    pending_check [scratch_file kit_rows $kit_rows] -kit [file join $scratch no_such_list]
} -result 1 -match glob -output "*check pending: FAIL *no_such_list not found*"

proc configuration {name {file sample.toml}} {
    list -configurations [list [file join $::cases pending $name $file]]
}

test check-pending-configuration-no-kit {a configuration without the kit library at tt_025C_1v80 fails} -body {
    pending_check [scratch_file kit_rows $kit_rows] {*}[configuration no_kit_tt]
} -result 1 -match glob -output "*check pending: FAIL 1 failures * the kit corners: *no_kit_tt/sample.toml: tt_025C_1v80 lacks the kit library, so the reference check would compare nothing there*"

test check-pending-configuration-kit-listed {a configuration with the kit library at a listed corner fails} -body {
    pending_check [scratch_file kit_rows $kit_rows] {*}[configuration kit_at_listed]
} -result 1 -match glob -output "*check pending: FAIL 1 failures * the kit corners: *kit_at_listed/sample.toml: ss_n40C_1v28 lists the kit library, which the committed list leaves out*"

test check-pending-configuration-corner-missing {a configuration with no table for a corner of its build fails} -body {
    pending_check [scratch_file kit_rows $kit_rows] {*}[configuration corner_missing]
} -result 1 -match glob -output "*check pending: FAIL 1 failures * the kit corners: *corner_missing/sample.toml: ff_100C_1v95 has no \\\[\\\[corner\\\]\\\] table, so nothing is judged there*"

test check-pending-configuration-corner-empty {a configuration with no library at a corner of its build fails} -body {
    pending_check [scratch_file kit_rows $kit_rows] {*}[configuration corner_empty]
} -result 1 -match glob -output "*check pending: FAIL 2 failures * the kit corners: *corner_empty/sample.toml: ff_100C_1v95 lacks the lvt library build/sample/lib/ff_100C_1v95/ocvolt_hd_lvt__ff_100C_1v95.lib; *corner_empty/sample.toml: ff_100C_1v95 lacks the mvt library *"

test check-pending-configuration-comment {a comment inside an array of libraries is read past} -body {
    pending_check [scratch_file kit_rows $kit_rows] {*}[configuration comment]
} -result 0 -match glob -output "*check pending: PASS 1 rows*"

test check-pending-configuration-glob {libraries given by a pattern fail, because the kit library can't be told apart} -body {
    pending_check [scratch_file kit_rows $kit_rows] {*}[configuration glob]
} -result 1 -match glob -output "*check pending: FAIL 3 failures * the kit corners: *ss_n40C_1v28 lacks the lvt library*ss_n40C_1v28 lists build/sample/lib/ss_n40C_1v28/\\*.lib, which the build does not write*"

foreach {name file message} {
    garbled         sample.toml     {garbled/sample.toml ends inside an array}
    no_include      sample.toml     {no_include/sample.toml does not include signoff/sample.limits.toml}
    other_include   sample.toml     {other_include/sample.toml does not include signoff/sample.limits.toml}
    foreign         nobuild.toml    {foreign/nobuild.toml is not the configuration of a build: unknown build "nobuild"*}
} {
    test check-pending-configuration-$name "a configuration [string map {_ " "} $name] fails" -body {
        pending_check [scratch_file kit_rows $kit_rows] {*}[configuration $name $file]
    } -result 1 -match glob -output "*check pending: FAIL 1 failures * the kit corners: *$message*"
}

test check-pending-configuration-missing {a missing configuration fails} -body {
    pending_check [scratch_file kit_rows $kit_rows] -configurations [list [file join $scratch sample.toml]]
} -result 1 -match glob -output "*check pending: FAIL 1 failures * the kit corners: *sample.toml not found*"

test check-unknown {an unknown check name fails clearly} -body {
    ocvolt::check::main leakiness
} -returnCodes error -result {unknown check 'leakiness': variants, leakage, grids, mapping or pending}

# grids

# a root of its own for the grids: the repository's decks, signoff and claims, its cell files and a
# grids folder of its own; check grids extracts each cell it judges into the root's build
set grids_root [file join $scratch grids-root]
file mkdir [file join $grids_root cells grids]
foreach link {decks signoff variants} {
    file link -symbolic [file join $grids_root $link] [file join $root $link]
}
foreach path [glob -directory [file join $root cells] *.tcl] {
    file link -symbolic [file join $grids_root cells [file tail $path]] $path
}

# the grids folder emptied, then copies of the named committed grids
proc grids_folder {bases} {
    set folder [file join $::grids_root cells grids]
    file delete {*}[glob -nocomplain -directory $folder *]
    foreach base $bases {
        file copy [file join $::root cells grids $base.tcl] $folder
    }
}

proc grids_check {args} {
    set ocvolt::root $::grids_root
    try {
        ocvolt::check::grids -reports $::reports {*}$args
    } finally {
        set ocvolt::root $::root
    }
}

# the passes of a made-up grid of nor3_1, each with the keys of its plan now: the kit's index, then in
# each later pass one slew added to A to Y at tt_025C_1v80, the midpoint of the last interval of the
# pass before unless another is given, which simulates only the points that earlier passes did not.
# Options: count (passes), carried (0 simulates every point again), added (the slew of pass 2) and
# rewrite (a command that gives the grids as the pass records them).
proc grid_passes {{options {}}} {
    set options [dict merge {count 2 carried 1 added {} rewrite {}} $options]
    set ocvolt::root $::grids_root
    try {
        set cell [ocvolt::cell::load nor3_1]
        set grids [ocvolt::refine::kit_start $cell [ocvolt::refine::corners]]
        set screens [ocvolt::refine::recorded_screens nor3_1 {}]
        set passes {}
        set done {}
        for {set pass 1} {$pass <= [dict get $options count]} {incr pass} {
            if {$pass > 1} {
                set slews [dict get $grids tt_025C_1v80 {A Y} index_1]
                set slew [lindex [ocvolt::refine::interleave $slews] end-1]
                if {$pass == 2 && [dict get $options added] ne ""} {
                    set slew [dict get $options added]
                }
                dict set grids tt_025C_1v80 {A Y} index_1 [lsort -real [concat $slews $slew]]
            }
            set written $grids
            if {[dict get $options rewrite] ne ""} {
                set written [{*}[dict get $options rewrite] $grids]
            }
            set plan [ocvolt::refine::plan nor3_1 $written $screens [expr {[dict get $options carried] ? $done : {}}]]
            set done [dict get $plan done]
            lappend passes [dict create grids $written keys [lmap job [dict get $plan jobs] {dict get $job key}]]
        }
    } finally {
        set ocvolt::root $::root
    }
    return $passes
}

# grids with their corners and arcs in reverse order and each value written with other digits, as
# 1.0e-11 for 1e-11 and 2.305060e-11 for 2.30506e-11
proc reordered {grids} {
    set result [dict create]
    foreach corner [lreverse [dict keys $grids]] {
        foreach pair [lreverse [dict keys [dict get $grids $corner]]] {
            foreach key {index_2 index_1} {
                dict set result $corner $pair $key [lmap value [dict get $grids $corner $pair $key] {
                    if {![regexp {^([0-9.]+)(e.*)$} $value -> mantissa exponent]} {
                        error "$value is not written with an exponent"
                    }
                    expr {[string first . $mantissa] < 0 ? "$mantissa.0$exponent" : "${mantissa}0$exponent"}
                }]
            }
        }
    }
    return $result
}

proc nor3_passes {} {
    if {![info exists ::nor3_passes]} {
        set ::nor3_passes [grid_passes]
    }
    return $::nor3_passes
}

proc nor3_grid {passes {changes {}} {without {}}} {
    grids_folder {}
    set ocvolt::root $::grids_root
    try {
        set grid [dict create corners [dict get [lindex $passes end] grids] added {} worst {} misses {} \
            passes $passes rule [ocvolt::refine::rule]]
        ocvolt::write_dict [ocvolt::refine::grid_file nor3_1] "made-up grid of nor3_1 for the tests of check grids" \
            [dict remove [dict merge $grid $changes] {*}$without]
    } finally {
        set ocvolt::root $::root
    }
}

# a copy of a committed grid with its values changed by a script on the dict grid
proc edited_grid {base script} {
    grids_folder [list $base]
    set path [file join $::grids_root cells grids $base.tcl]
    set channel [open $path]
    set comment [string range [gets $channel] 2 end]
    close $channel
    set grid [ocvolt::read_dict $path {}]
    ocvolt::write_dict $path $comment [apply [list grid "$script\nreturn \$grid"] $grid]
}

set stale_end "run make grids\n*check grids: FAIL 1 grids, 1 stale or unreadable*"

test check-grids-current {a grid of two passes, each with the keys of its plan now, passes} -body {
    nor3_grid [nor3_passes]
    grids_check nor3_1
} -result 0 -match glob -output "*check grids: PASS 1 grids, 0 stale or unreadable*"

test check-grids-stale {a second pass with one key of another deck fails} -body {
    set passes [nor3_passes]
    set keys [dict get [lindex $passes 1] keys]
    lset passes 1 [dict replace [lindex $passes 1] keys [lreplace $keys end end [string repeat 0 64]]]
    nor3_grid $passes
    grids_check nor3_1
} -result 1 -match glob -output "nor3_1: pass 2 of the grid was refined from other decks, netlists or models; $stale_end"

test check-grids-done-again {a second pass that simulates the points of the first again fails} -body {
    nor3_grid [grid_passes {carried 0}]
    grids_check nor3_1
} -result 1 -match glob -output "nor3_1: pass 2 of the grid was refined from other decks, netlists or models; $stale_end"

test check-grids-other-index {a first pass on another index than the kit's fails} -body {
    nor3_grid [lrange [nor3_passes] 1 1]
    grids_check nor3_1
} -result 1 -match glob -output "nor3_1: the grid was refined from another index than the kit's; $stale_end"

test check-grids-not-last {a grid that is not the one its last pass judged fails} -body {
    nor3_grid [nor3_passes] [dict create corners [dict get [lindex [nor3_passes] 0] grids]]
    grids_check nor3_1
} -result 1 -match glob -output "nor3_1: the grid is not the one its last pass judged; $stale_end"

test check-grids-other-corners {a grid without one corner of the flow fails} -body {
    nor3_grid [nor3_passes] [dict create corners [dict remove [dict get [lindex [nor3_passes] end] grids] ss_n40C_1v28]]
    grids_check nor3_1
} -result 1 -match glob -output "nor3_1: the grid holds ff_100C_1v95, tt_025C_1v80, the flow refines at ff_100C_1v95, ss_n40C_1v28, tt_025C_1v80; $stale_end"

test check-grids-no-rule {a grid that records no rule fails} -body {
    nor3_grid [nor3_passes] {} rule
    grids_check nor3_1
} -result 1 -match glob -output "nor3_1: the grid was judged by another rule than the flow's (the code that judges and writes the tables, or its limits); $stale_end"

test check-grids-no-passes {a grid without its passes fails and says so} -body {
    nor3_grid [nor3_passes] {} passes
    grids_check nor3_1
} -result 1 -match glob -output "nor3_1: */cells/grids/nor3_1.tcl has no passes\n*check grids: FAIL 1 grids, 1 stale or unreadable*"

test check-grids-empty-passes {a grid whose passes are empty fails and says so} -body {
    nor3_grid [nor3_passes] {passes {}}
    grids_check nor3_1
} -result 1 -match glob -output "nor3_1: the grid records no refinement pass; $stale_end"

test check-grids-missing {a cell named without a grid file fails} -body {
    grids_folder {}
    grids_check nor3_1
} -result 1 -match glob -output "nor3_1: no grid under cells/grids; run make grids\n*check grids: FAIL 1 grids, 1 stale or unreadable*"

# with no cell named, the cells of every build are judged beside the grids folder's own
test check-grids-build-cells {each cell of a build with no grid file fails, beside a current grid} -body {
    nor3_grid [nor3_passes]
    list [grids_check] [read_report grids]
} -result {1 {cell,result,detail
nor3_1,pass,current
inv_1,fail,no grid
buf_1,fail,no grid
nand2_1,fail,no grid
a222oi_1,fail,no grid
mux2i_2,fail,no grid
}} -output [join {
    "inv_1: no grid under cells/grids; run make grids"
    "buf_1: no grid under cells/grids; run make grids"
    "nand2_1: no grid under cells/grids; run make grids"
    "a222oi_1: no grid under cells/grids; run make grids"
    "mux2i_2: no grid under cells/grids; run make grids"
    "check grids: FAIL 6 grids, 5 stale or unreadable" ""} \n]

test check-grids-none {an empty grids folder fails every cell of the builds} -body {
    grids_folder {}
    grids_check
} -result 1 -match glob -output "*mux2i_2: no grid under cells/grids; run make grids\ncheck grids: FAIL 6 grids, 6 stale or unreadable\n"

# grids compared by value

test check-grids-other-order {a grid whose passes hold the corners and arcs in another order than the kit's and the grid's, with other digits, passes} -body {
    nor3_grid [grid_passes {rewrite reordered}] [dict create corners [dict get [lindex [nor3_passes] end] grids]]
    grids_check nor3_1
} -result 0 -match glob -output "*check grids: PASS 1 grids, 0 stale or unreadable*"

test check-grids-other-order-corners {a grid whose corners are written in another order and with other digits than its last pass passes} -body {
    nor3_grid [nor3_passes] [dict create corners [reordered [dict get [lindex [nor3_passes] end] grids]]]
    grids_check nor3_1
} -result 0 -match glob -output "*check grids: PASS 1 grids, 0 stale or unreadable*"

# the last interval of the slews of A to Y at tt_025C_1v80 runs from 650.743 ps to 1.5 ns, so its
# midpoint is 1.07537 ns
foreach {name slew} {
    750ps       7.5e-10
    sixth-digit 1.07538e-09
    quarter     1.28769e-09
} {
    test check-grids-not-midpoint-$name "a second pass that adds a slew of $slew s, no midpoint of the first pass, fails" -body {
        nor3_grid [grid_passes [dict create added $slew]]
        grids_check nor3_1
    } -result 1 -match glob -output "nor3_1: pass 2 of the grid holds an index value that is not a midpoint of the pass before; $stale_end"
}

# misses after the passes that the refinement runs, and after one fewer

set nor3_miss {kit tt_025C_1v80 A Y slowest cell_rise 1.07537e-09 5.2195e-14 2.71 3.40}

proc nor3_all_passes {} {
    if {![info exists ::nor3_all_passes]} {
        set ::nor3_all_passes [grid_passes [dict create count $ocvolt::refine::passes]]
    }
    return $::nor3_all_passes
}

test check-grids-misses-short {a grid with a miss after one pass fewer than the refinement runs fails} -body {
    nor3_grid [lrange [nor3_all_passes] 0 end-1] [dict create misses [list $nor3_miss]]
    grids_check nor3_1
} -result 1 -match glob -output "nor3_1: the grid records misses after [expr {$ocvolt::refine::passes - 1}] passes, where the refinement runs $ocvolt::refine::passes; $stale_end"

test check-grids-misses-all-passes {a grid with a miss after every pass that the refinement runs passes} -body {
    nor3_grid [nor3_all_passes] [dict create misses [list $nor3_miss]]
    grids_check nor3_1
} -result 0 -match glob -output "*check grids: PASS 1 grids, 0 stale or unreadable*"

test check-grids-short-no-misses {a grid without misses after one pass fewer than the refinement runs passes} -body {
    nor3_grid [lrange [nor3_all_passes] 0 end-1]
    grids_check nor3_1
} -result 0 -match glob -output "*check grids: PASS 1 grids, 0 stale or unreadable*"

# same_grids and midpoints_added, each way round

proc both_ways {name first second} {
    list [ocvolt::check::$name $first $second] [ocvolt::check::$name $second $first]
}

set small_grids {
    tt_025C_1v80 {
        {A Y} {index_1 {1e-11 3e-11 1.5e-09} index_2 {5e-16 1.5e-15 5e-14}}
        {B Y} {index_1 {1e-11 3e-11 1.5e-09} index_2 {5e-16 2.5e-15 5e-14}}
    }
    ff_100C_1v95 {
        {A Y} {index_1 {1e-11 3e-11 1.5e-09} index_2 {5e-16 2.5e-15 8e-14}}
    }
}

test check-same-grids-by-value {corners and arcs in another order and values with other digits are the same grids} -body {
    both_ways same_grids $small_grids {
        ff_100C_1v95 {
            {A Y} {index_2 {5.0e-16 2.50e-15 8.0e-14} index_1 {1.0e-11 3.0e-11 1.50e-09}}
        }
        tt_025C_1v80 {
            {B Y} {index_1 {1e-11 30e-12 1.5e-9} index_2 {5e-16 2.5e-15 5e-14}}
            {A Y} {index_1 {1e-11 3e-11 1.5e-09} index_2 {0.5e-15 1.5e-15 5e-14}}
        }
    }
} -result {1 1}

foreach {name description script} {
    value       "a load"
        {dict set grids tt_025C_1v80 {B Y} index_2 {5e-16 2.6e-15 5e-14}}
    slew        "a slew in the sixth digit"
        {dict set grids ff_100C_1v95 {A Y} index_1 {1e-11 3e-11 1.50001e-09}}
    extra       "a slew more"
        {dict set grids tt_025C_1v80 {A Y} index_1 {1e-11 3e-11 7.65e-10 1.5e-09}}
    arc         "an arc more"
        {dict set grids ff_100C_1v95 {B Y} [dict get $grids ff_100C_1v95 {A Y}]}
    corner      "a corner more"
        {dict set grids ss_n40C_1v28 [dict get $grids tt_025C_1v80]}
    swapped     "the axes of an arc swapped"
        {dict set grids tt_025C_1v80 {A Y} {index_1 {5e-16 1.5e-15 5e-14} index_2 {1e-11 3e-11 1.5e-09}}}
} {
    test check-same-grids-$name "grids that differ by $description are not the same, either way round" -body {
        both_ways same_grids $small_grids [apply [list grids "$script\nreturn \$grids"] $small_grids]
    } -result {0 0}
}

# the small grids with a slew added to A to Y at tt_025C_1v80 and a load to its ff arc; the midpoints
# of their slews are 20 ps and 765 ps, those of the ff loads 1.5 fF and 41.25 fF
proc added_grids {slew load} {
    set grids $::small_grids
    dict set grids tt_025C_1v80 {A Y} index_1 [lsort -real [concat [dict get $grids tt_025C_1v80 {A Y} index_1] $slew]]
    dict set grids ff_100C_1v95 {A Y} index_2 [lsort -real [concat [dict get $grids ff_100C_1v95 {A Y} index_2] $load]]
    return $grids
}

test check-midpoints-added {midpoints added on both axes pass one way; the other way drops values of the pass before} -body {
    both_ways midpoints_added $small_grids [added_grids 7.65e-10 4.125e-14]
} -result {1 0}

test check-midpoints-added-digits {midpoints written with other digits pass} -body {
    ocvolt::check::midpoints_added $small_grids [added_grids 765.0e-12 41.250e-15]
} -result 1

foreach {name slew load} {
    slew            7.5e-10     4.125e-14
    load            7.65e-10    4.2e-14
    quarter-point   3.975e-10   4.125e-14
} {
    test check-midpoints-added-$name "a pass that adds a $name that is no midpoint of the pass before fails, either way round" -body {
        both_ways midpoints_added $small_grids [added_grids $slew $load]
    } -result {0 0}
}

test check-midpoints-added-dropped {a pass that drops a value of the pass before, a midpoint added, fails either way round} -body {
    set grids [added_grids 7.65e-10 4.125e-14]
    dict set grids tt_025C_1v80 {B Y} index_1 {1e-11 1.5e-09}
    both_ways midpoints_added $small_grids $grids
} -result {0 0}

test check-midpoints-added-corner {a pass without a corner of the pass before fails, either way round} -body {
    both_ways midpoints_added $small_grids [dict remove $small_grids ff_100C_1v95]
} -result {0 0}

test check-midpoints-added-arc {a pass without an arc of the pass before fails, either way round} -body {
    set grids $small_grids
    dict unset grids tt_025C_1v80 {B Y}
    both_ways midpoints_added $small_grids $grids
} -result {0 0}

test check-same-grids-garbled {an arc without index_2 fails} -body {
    set grids $small_grids
    dict unset grids ff_100C_1v95 {A Y} index_2
    ocvolt::check::same_grids $grids $small_grids
} -returnCodes error -match glob -result {*index_2*}

# the rule digests: an argument's default counts, a whole comment line does not

proc scaled_digest {arguments body} {
    namespace eval ::digested {}
    proc ::digested::scaled $arguments $body
    try {
        return [ocvolt::characterise::code_digest {} {scaled} ::digested]
    } finally {
        namespace delete ::digested
    }
}

test check-digest-default {procedures that differ only in an argument's default, or in having one, give different digests} -body {
    set digests [list \
        [scaled_digest {value {factor 2}} {return [expr {$value * $factor}]}] \
        [scaled_digest {value {factor 3}} {return [expr {$value * $factor}]}] \
        [scaled_digest {value {factor {}}} {return [expr {$value * $factor}]}] \
        [scaled_digest {value factor} {return [expr {$value * $factor}]}]]
    llength [lsort -unique $digests]
} -result 4

test check-digest-comment {procedures that differ only in a comment line give the same digest} -body {
    expr {[scaled_digest {value {factor 2}} {
        return [expr {$value * $factor}]
    }] eq [scaled_digest {value {factor 2}} {
        # the value times the factor
        return [expr {$value * $factor}]
    }]}
} -result 1

# a screened cell: copies of the committed grid of a222oi_1, edited

test check-grids-screened-current {the committed grid of a222oi_1 passes} -body {
    grids_folder a222oi_1
    grids_check a222oi_1
} -result 0 -match glob -output "*check grids: PASS 1 grids, 0 stale or unreadable*"

test check-grids-screened-rule {a rule digest changed in the grid fails} -body {
    edited_grid a222oi_1 {
        dict set grid rule [string reverse [dict get $grid rule]]
    }
    grids_check a222oi_1
} -result 1 -match glob -output "a222oi_1: the grid was judged by another rule than the flow's (the code that judges and writes the tables, or its limits); $stale_end"

test check-grids-screened-key {one screening key changed fails} -body {
    edited_grid a222oi_1 {
        set keys [dict get $grid screens kit keys]
        dict set grid screens kit keys [lreplace $keys 0 0 [string repeat 0 64]]
    }
    grids_check a222oi_1
} -result 1 -match glob -output "a222oi_1: the side states of the kit flavour were screened with other decks, netlists or models; $stale_end"

test check-grids-screened-flavour {the screens of the mvt flavour removed fail} -body {
    edited_grid a222oi_1 {
        dict unset grid screens mvt
    }
    grids_check a222oi_1
} -result 1 -match glob -output "a222oi_1: the grid records no side-state screen in the mvt flavour; $stale_end"

test check-grids-screened-screen-rule {a screen chosen by another rule fails} -body {
    edited_grid a222oi_1 {
        dict set grid screens lvt rule [string repeat 0 64]
    }
    grids_check a222oi_1
} -result 1 -match glob -output "a222oi_1: the side states of the lvt flavour were chosen by another rule than the flow's; $stale_end"

# mapping

set full [file join $cases mapping_full.lib]
set noinv [file join $cases mapping_noinv.lib]

test check-mapping-full {a library with inv, buf, nand2 and nor3 maps the sample design} -body {
    list [ocvolt::check::main mapping -reports $reports $full] [read_report mapping]
} -match regexp -result {^0 {library,cells,result\n[^,]*mapping_full.lib,(map__[a-z0-9]+_1:[0-9]+ ?)+,pass\n}$} -output {check mapping: PASS 1 library maps}

test check-mapping-noinv {a library without an inverter and a buffer fails in ABC} -body {
    ocvolt::check::main mapping -reports $reports $noinv
} -result 1 -match glob -output "*check mapping: FAIL 1 of 1 libraries: *mapping_noinv.lib: *ABC*"

test check-mapping-both {one failing library of two fails the check} -body {
    ocvolt::check::main mapping -reports $reports $full $noinv
} -result 1 -match glob -output "*check mapping: FAIL 1 of 2 libraries: *mapping_noinv.lib*"

test check-mapping-none {no library found fails} -body {
    file mkdir [file join $scratch empty]
    ocvolt::check::main mapping -reports $reports -libdir [file join $scratch empty]
} -result 1 -match glob -output "*check mapping: FAIL no library found*"

test check-mapping-missing-library {a named library that does not exist fails} -body {
    ocvolt::check::main mapping -reports $reports [file join $scratch no_such.lib]
} -result 1 -match glob -output "*check mapping: FAIL 1 of 1 libraries: *no_such.lib: missing library*"

test check-mapping-missing-design {a missing design fails} -body {
    ocvolt::check::main mapping -reports $reports -design [file join $scratch no_such.v] $full
} -result 1 -match glob -output "*check mapping: FAIL design *no_such.v not found*"

test check-mapping-flop {a design with a flop fails on a library without one} -body {
    ocvolt::check::main mapping -reports $reports -design [file join $cases mapping_flop.v] $full
} -result 1 -match glob -output "*check mapping: FAIL 1 of 1 libraries: *ERROR*flip-flops*"

test check-mapping-foreign {a cell left in the result that the library lacks fails} -body {
    ocvolt::check::main mapping -reports $reports -design [file join $cases mapping_foreign.v] $full
} -result 1 -match glob -output "*check mapping: FAIL 1 of 1 libraries: *cells not from the library: foreign_cell*"

test check-mapping-garbled-design {a design that yosys can't read fails} -body {
    set design [scratch_file garbled.v "module sample (a, y);\n  input a\n  output y;\nendmodule\n"]
    ocvolt::check::main mapping -reports $reports -design $design $full
} -result 1 -match glob -output "*check mapping: FAIL *ERROR: syntax error*while synthesising*garbled.v*"

test check-mapping-timeout {a yosys run past its time limit fails} -setup {
    set limit $ocvolt::check::yosys_seconds
    set ocvolt::check::yosys_seconds 0.01
} -body {
    ocvolt::check::main mapping -reports $reports $full
} -cleanup {
    set ocvolt::check::yosys_seconds $limit
} -result 1 -match glob -output "*check mapping: FAIL yosys timed out after 0.01 s*"

file delete -force $scratch
cleanupTests
