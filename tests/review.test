source [file join [file dirname [info script]] common.tcl]
package require ocvolt::variants
package require ocvolt::liberty
package require ocvolt::check
package require ocvolt::extract

# roots of their own: the repository's decks and signoff, the named cell files, an own grids folder
# and a fresh build
set kept_root $ocvolt::root

proc review_root {name bases} {
    set folder [makeDirectory $name]
    foreach link {decks signoff} {
        file link -symbolic [file join $folder $link] [file join $::root $link]
    }
    file mkdir [file join $folder cells grids]
    foreach base $bases {
        file link -symbolic [file join $folder cells $base.tcl] [file join $::root cells $base.tcl]
    }
    return $folder
}

set inv_root [review_root review-inv-[pid] {inv_1}]
set nor3_root [review_root review-nor3-[pid] {nor3_1}]

# figures against bounds: {target fraction ?floor?}, {> limit}, {< limit}, number, or an exact value
proc review_match {expected actual} {
    if {[catch {dict size $actual}] || [dict keys $actual] ne [dict keys $expected]} {
        return 0
    }
    dict for {name bound} $expected {
        set value [dict get $actual $name]
        if {[llength $bound] == 1 && $bound ne "number"} {
            if {$value ne $bound} {
                return 0
            }
            continue
        }
        if {![string is double -strict $value]} {
            return 0
        }
        switch -- [lindex $bound 0] {
            > {
                if {$value <= [lindex $bound 1]} {
                    return 0
                }
            }
            < {
                if {$value >= [lindex $bound 1]} {
                    return 0
                }
            }
            number {}
            default {
                lassign $bound target fraction floor
                if {abs($value - $target) > max($fraction * abs($target), $floor eq "" ? 0 : $floor)} {
                    return 0
                }
            }
        }
    }
    return 1
}
customMatch review review_match

# runs a script and returns what it said
proc review_said {script} {
    set ::review_messages {}
    rename ::ocvolt::say ::ocvolt::say_kept
    proc ::ocvolt::say {message} {lappend ::review_messages $message}
    try {
        uplevel 1 $script
    } finally {
        rename ::ocvolt::say {}
        rename ::ocvolt::say_kept ::ocvolt::say
    }
    return $::review_messages
}

proc review_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc review_nor3 {} {
    set build [file join $::nor3_root build]
    set path [file join $build netlists sky130_fd_sc_hd__nor3_1.spice]
    if {![file exists $path]} {
        review_said {ocvolt::extract::cell nor3_1 $build}
    }
    return $path
}

# variant against a bound it can't meet

test variants-reject {inv_1 against a bound of 25% faster: rejected, its fast device kept, left out of the mvt library} -setup {
    set ocvolt::root $inv_root
    set kept_accept $ocvolt::variants::accept
    set ocvolt::variants::accept -0.25
} -body {
    set build [file join $inv_root build]
    review_said {ocvolt::extract::cell inv_1 $build}

    # three slews and three loads of the kit's index at tt_025C_1v80, so the screening points are all distinct
    set index [dict get [ocvolt::corners::kit_grids inv_1 tt_025C_1v80] {A Y}]
    ocvolt::write_dict [ocvolt::refine::grid_file inv_1] "three slews and three loads of the kit's index of inv_1" \
        [dict create corners [dict create tt_025C_1v80 [dict create {A Y} [dict create \
            index_1 [lmap position {0 2 4} {lindex [dict get $index index_1] $position}] \
            index_2 [lmap position {0 2 4} {lindex [dict get $index index_2] $position}]]]] misses {}]
    set derived [review_said {ocvolt::variants::derive {inv_1} {tt_025C_1v80} 2}]

    set recipe [ocvolt::variants::read_recipe [file join $build variants inv_1.tcl]]
    set fast {}
    dict for {device flavours} [dict get $recipe devices] {
        if {[dict get $flavours variant] ne [dict get $flavours kit] && [dict get $flavours variant] eq [dict get $flavours twin]} {
            lappend fast $device
        }
    }

    # pending rows that name no part
    set pending [review_write [file join $inv_root pending] \
        "sample:liberty:*   a cell or corner of the sample left out while its model misses\nrelease:liberty:*   a cell or corner of the release left out while its model misses\n"]
    set written [review_said {ocvolt::liberty::main -folder $build -flavours mvt -corners tt_025C_1v80 -pending $pending}]
    set left [lsearch -all -inline -glob $written "left out ocvolt_hd_mvt__inv_1 at tt_025C_1v80: the variant is rejected*"]
    set library [file join $build lib tt_025C_1v80 ocvolt_hd_mvt__tt_025C_1v80.lib]

    dict create accepted [dict get $recipe accepted] fast_devices [llength $fast] \
        worst_change_pct [dict get $recipe acceptance worst_change_pct] \
        failed_points [dict get $recipe acceptance failed_points] \
        rejected_said [llength [lsearch -all -glob $derived "variants: inv_1 rejected*"]] \
        left_out [llength $left] mvt_library [file exists $library] \
        mvt_files [llength [glob -nocomplain -directory [file join $build lib] */ocvolt_hd_mvt__*]]
} -cleanup {
    set ocvolt::variants::accept $kept_accept
    set ocvolt::root $kept_root
} -match review -result {
    accepted 0 fast_devices {> 0} worst_change_pct {> -25} failed_points {> 0} rejected_said 1
    left_out 1 mvt_library 0 mvt_files 0
}

# energy against the window

test energy-window {nor3_1 A to Y at tt_025C_1v80, loads 0 and 1 of the kit's row 0: every energy with window factor 4 within 1% of factor 1, and the fall energy of load 1 within 10% of load 0} -setup {
    set ocvolt::root $nor3_root
} -body {
    set cell [ocvolt::cell::load nor3_1]
    set index [dict get [ocvolt::corners::kit_grids nor3_1 tt_025C_1v80] {A Y}]
    set points [lmap column {0 1} {
        ocvolt::characterise::point_key [lindex [dict get $index index_1] 0] [lindex [dict get $index index_2] $column]
    }]
    set job [lindex [ocvolt::characterise::jobs $cell [review_nor3] window {tt_025C_1v80} \
        [dict create tt_025C_1v80 [dict create {0 0} $points]] 0] 0]
    set deck [dict get $job deck]
    set count [regsub -all -line {^set factor = 1$} $deck {set factor = 4} longer]
    if {$count != 2 * 2} {
        error "the deck has $count lines \"set factor = 1\", not one for each edge of the two points"
    }
    set modelfiles [lindex [ocvolt::deck::models tt] 1]
    set long [dict replace $job deck $longer key [ocvolt::cache::key $longer [dict get $job netlist] $modelfiles] \
        label "[dict get $job label] factor 4"]
    review_said {set results [ocvolt::runner::run window [list $job $long] 2]}

    set figures [dict create]
    foreach column {0 1} point $points {
        set key [list tt_025C_1v80 A Y 0 {*}$point]
        set short [dict get [ocvolt::characterise::parse [dict get $results [dict get $job key]]] point $key]
        set wide [dict get [ocvolt::characterise::parse [dict get $results [dict get $long key]]] point $key]
        foreach edge {fall rise} {
            dict set figures $column/${edge}_bad [expr {[dict get $short ${edge}_bad] + [dict get $wide ${edge}_bad]}]
            dict set figures $column/${edge}_tries [dict get $short ${edge}_tries]
            dict set figures $column/${edge}_tries_factor4 [dict get $wide ${edge}_tries]
            dict set figures $column/${edge}_energy [dict get $short ${edge}_energy]
            dict set figures $column/${edge}_energy_factor4 [dict get $wide ${edge}_energy]
            dict set figures $column/${edge}_change [expr {[dict get $wide ${edge}_energy] / [dict get $short ${edge}_energy] - 1}]
        }
    }
    dict set figures fall_step [expr {[dict get $figures 1/fall_energy] / [dict get $figures 0/fall_energy] - 1}]
    return $figures
} -cleanup {
    set ocvolt::root $kept_root
} -match review -result {
    0/fall_bad 0 0/fall_tries 1 0/fall_tries_factor4 4 0/fall_energy number 0/fall_energy_factor4 number 0/fall_change {0 0 0.01}
    0/rise_bad 0 0/rise_tries 1 0/rise_tries_factor4 4 0/rise_energy number 0/rise_energy_factor4 number 0/rise_change {0 0 0.01}
    1/fall_bad 0 1/fall_tries 1 1/fall_tries_factor4 4 1/fall_energy number 1/fall_energy_factor4 number 1/fall_change {0 0 0.01}
    1/rise_bad 0 1/rise_tries 1 1/rise_tries_factor4 4 1/rise_energy number 1/rise_energy_factor4 number 1/rise_change {0 0 0.01}
    fall_step {0 0 0.1}
}

set ocvolt::root $kept_root
removeDirectory review-inv-[pid]
removeDirectory review-nor3-[pid]
cleanupTests
