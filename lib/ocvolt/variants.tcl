package provide ocvolt::variants 1.0
package require ocvolt::corners
package require ocvolt::cell
package require ocvolt::netlist
package require ocvolt::characterise

namespace eval ocvolt::variants {
    variable screening_corners {tt_025C_1v80 ss_n40C_1v10}
    variable sets_worst 0.005
    variable accept 0.01
    variable leakage_corner ff_100C_1v95
}

proc ocvolt::variants::main {args} {
    package require ocvolt::build
    lassign [ocvolt::characterise::options $args [dict create \
        corners [ocvolt::build::setting corners [ocvolt::corners::sample]] jobs 0]] options bases
    if {![llength $bases]} {
        ocvolt::fail "name at least one cell"
    }
    derive $bases [dict get $options corners] [dict get $options jobs]
    report $bases [dict get $options corners]
    return 0
}

proc ocvolt::variants::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ocvolt::variants::kit_netlist {base} {
    set path [ocvolt::characterise::netlist_file $base kit]
    if {![file exists $path]} {
        ocvolt::fail "$path is missing; run ocvolt extract $base first"
    }
    return $path
}

# the netlist of a cell with the given device models, under a new subcircuit name
proc ocvolt::variants::derived {base name models} {
    return [ocvolt::netlist::derive [kit_netlist $base] $name $models [ocvolt::build_path netlists $name.spice]]
}

# the mvt netlists of the cells as their committed claims give them, with each claim copied as the
# build's recipe; the cells whose claim accepts the variant
proc ocvolt::variants::claimed {bases} {
    set accepted {}
    foreach base $bases {
        set claim [ocvolt::path variants $base.tcl]
        if {![file exists $claim]} {
            ocvolt::fail "$base has no claim [file join variants $base.tcl]; a build that takes its variants from the claims needs one"
        }
        set recipe [read_recipe $claim]
        set target [ocvolt::build_path variants $base.tcl]
        file mkdir [file dirname $target]
        file copy -force $claim $target
        if {![dict get $recipe accepted]} {
            # a netlist or results of an earlier run would put the rejected cell back into the library
            file delete [ocvolt::build_path netlists [ocvolt::cell::name $base mvt].spice]
            foreach stale [glob -nocomplain -directory [ocvolt::build_path results mvt] */$base.tcl] {
                file delete $stale
            }
            ocvolt::say "variants: $base from its claim, which rejects the variant, so no mvt netlist is written"
            continue
        }
        derived $base [ocvolt::cell::name $base mvt] [ocvolt::refine::claimed_models $recipe]
        set moved [lmap {device figures} [dict get $recipe devices] {
            expr {[dict get $figures variant] ne [dict get $figures kit] ? $device : [continue]}
        }]
        ocvolt::say "variants: $base from its claim, fast devices [join $moved ,]"
        lappend accepted $base
    }
    return $accepted
}

# the screening points of the kit's index of each arc at the screening corners, in the side states
# that the kit cell's screen finds slowest there; the fastest states are left out, because step 3
# judges worst edges. By corner, {arc state} -> {slew load} points.
proc ocvolt::variants::screening_points {cell screen} {
    variable screening_corners
    set points [dict create]
    set kit [ocvolt::refine::kit_start $cell $screening_corners]
    foreach corner $screening_corners {
        set arcindex 0
        foreach arc [dict get $cell arcs] choice [dict get $screen selection $corner] {
            set chosen [ocvolt::sidestates::screening_points [dict get $kit $corner [list [dict get $arc related_pin] [dict get $arc pin]]]]
            foreach state [dict get $choice slowest] {
                dict set points $corner [list $arcindex $state] $chosen
            }
            incr arcindex
        }
    }
    return $points
}

# rise and fall delay of every arc at the points (by corner, {arc state} -> {slew load}), the
# greatest over the states run: corner arc slew load -> {rise fall}
proc ocvolt::variants::delays {cell parsed points} {
    set delays [dict create]
    dict for {corner arcstates} $points {
        set byarc [dict create]
        dict for {arcstate keys} $arcstates {
            lassign $arcstate arcindex state
            foreach key $keys {
                dict lappend byarc [list $arcindex {*}$key] $state
            }
        }
        dict for {place states} $byarc {
            lassign $place arcindex slew load
            set arc [lindex [dict get $cell arcs] $arcindex]
            set edges {}
            foreach edge {rise fall} {
                set worst {}
                foreach state $states {
                    set key [list $corner [dict get $arc related_pin] [dict get $arc pin] $state $slew $load]
                    if {![dict exists $parsed $key]} {
                        ocvolt::fail "no result for point $key"
                    }
                    set values [dict get $parsed $key]
                    if {[dict get $values ${edge}_bad] != 0} {
                        ocvolt::fail "[dict get $cell name]: the $edge edge of point $key has no value"
                    }
                    set value [dict get $values cell_$edge]
                    if {$worst eq "" || $value > $worst} {
                        set worst $value
                    }
                }
                lappend edges $worst
            }
            dict set delays [list $corner $arcindex $slew $load] $edges
        }
    }
    return $delays
}

# which devices set a worst edge: each moved alone to its fast flavour
proc ocvolt::variants::classify {kitdelays moveddelays} {
    variable sets_worst
    set sensitivity [dict create]
    dict for {device delays} $moveddelays {
        set best 0.0
        set sets 0
        dict for {key kitedges} $kitdelays {
            lassign $kitedges kitrise kitfall
            lassign [dict get $delays $key] rise fall
            if {$kitrise >= $kitfall} {
                set worst [expr {($kitrise - $rise) / $kitrise}]
                set other [expr {($kitfall - $fall) / $kitfall}]
            } else {
                set worst [expr {($kitfall - $fall) / $kitfall}]
                set other [expr {($kitrise - $rise) / $kitrise}]
            }
            if {$worst >= $sets_worst && $worst > $other} {
                set sets 1
            }
            if {$worst > $best} {
                set best $worst
            }
        }
        dict set sensitivity $device [dict create sets_worst $sets worst_gain $best]
    }
    return $sensitivity
}

# the fast devices in the order they are given back, the one whose move helped least first
proc ocvolt::variants::restore_order {sensitivity} {
    set gains {}
    dict for {device figures} $sensitivity {
        if {[dict get $figures sets_worst]} {
            lappend gains [list $device [dict get $figures worst_gain]]
        }
    }
    return [lmap pair [lsort -real -index 1 $gains] {lindex $pair 0}]
}

# step 4 on two sets of delays at the same points: worst of each arc within 1% of the kit cell's
proc ocvolt::variants::judge {kitdelays variantdelays} {
    variable accept
    set failed {}
    set worst_change -1e9
    set faster_slowdown -1e9
    set faster_slowdown_pct n/a
    set faster_speedup 1e9
    dict for {key kitedges} $kitdelays {
        if {![dict exists $variantdelays $key]} {
            ocvolt::fail "the variant has no delay at [join $key { }], where the kit cell has one"
        }
    }
    dict for {key edges} $variantdelays {
        if {![dict exists $kitdelays $key]} {
            ocvolt::fail "the kit cell has no delay at [join $key { }], where the variant has one"
        }
    }
    dict for {key kitedges} $kitdelays {
        lassign $kitedges kitrise kitfall
        lassign [dict get $variantdelays $key] rise fall
        set kitworst [expr {max($kitrise, $kitfall)}]
        set worst [expr {max($rise, $fall)}]
        set change [expr {$worst / $kitworst - 1}]
        if {$change > $accept} {
            lappend failed $key
        }
        set worst_change [expr {max($worst_change, $change)}]
        if {$kitrise >= $kitfall} {
            set fasterchange [expr {$fall - $kitfall}]
            set kitfaster $kitfall
        } else {
            set fasterchange [expr {$rise - $kitrise}]
            set kitfaster $kitrise
        }
        if {$fasterchange > $faster_slowdown} {
            set faster_slowdown $fasterchange
            set faster_slowdown_pct [expr {$kitfaster > 0 ? 100.0 * $fasterchange / $kitfaster : "n/a"}]
        }
        set faster_speedup [expr {min($faster_speedup, $fasterchange)}]
    }
    return [dict create failed $failed worst_change $worst_change \
        faster_most_slowed $faster_slowdown faster_most_slowed_pct $faster_slowdown_pct faster_most_sped $faster_speedup]
}

proc ocvolt::variants::full_delays {base flavour corners} {
    set cell [ocvolt::cell::load $base]
    set delays [dict create]
    foreach corner $corners {
        set results [read_results $flavour $corner $base]
        foreach entry [dict get $results timing] {
            if {[dict exists $entry group] && [dict get $entry group] eq "fastest"} continue
            if {[llength [dict get $entry missing]]} {
                ocvolt::fail "$base $flavour at $corner has points with no value"
            }
            set arcindex [ocvolt::characterise::arc_index $cell [dict get $entry related_pin] [dict get $entry pin]]
            set rows [dict get $entry cell_rise]
            set falls [dict get $entry cell_fall]
            for {set row 0} {$row < [llength $rows]} {incr row} {
                for {set column 0} {$column < [llength [lindex $rows $row]]} {incr column} {
                    # the two senses of a non-unate arc give the slower of each edge
                    set key [list $corner $arcindex {*}[ocvolt::characterise::point_key \
                        [lindex [dict get $entry index_1] $row] [lindex [dict get $entry index_2] $column]]]
                    set rise [lindex $rows $row $column]
                    set fall [lindex $falls $row $column]
                    if {[dict exists $delays $key]} {
                        lassign [dict get $delays $key] before after
                        set rise [expr {max($rise, $before)}]
                        set fall [expr {max($fall, $after)}]
                    }
                    dict set delays $key [list $rise $fall]
                }
            }
        }
    }
    return $delays
}

proc ocvolt::variants::read_results {flavour corner base} {
    return [ocvolt::read_dict [ocvolt::characterise::results_file $flavour $corner $base] {timing leakage}]
}

proc ocvolt::variants::mean_leakage {flavour corner base} {
    set states [dict get [read_results $flavour $corner $base] leakage]
    set total 0.0
    foreach state $states {
        set total [expr {$total + [dict get $state power]}]
    }
    return [expr {$total / [llength $states]}]
}

# the twin and the screening netlists of a cell
proc ocvolt::variants::prepare {base screen} {
    set cell [ocvolt::cell::load $base]
    set kitpath [kit_netlist $base]
    set netlist [ocvolt::netlist::read $kitpath]
    set kitmodels [dict create]
    foreach device [dict get $netlist devices] {
        dict set kitmodels [dict get $device name] [dict get $device model]
    }
    set fastmodels [ocvolt::netlist::twin_models $netlist]
    derived $base [ocvolt::cell::name $base lvt] $fastmodels
    set netlists [dict create kit $kitpath]
    dict for {device model} $kitmodels {
        if {[dict get $fastmodels $device] eq $model} continue
        set moved [dict replace $kitmodels $device [dict get $fastmodels $device]]
        dict set netlists $device [derived $base ocvolt_screen_${base}_[string tolower $device] $moved]
    }
    return [dict create cell $cell kitmodels $kitmodels fastmodels $fastmodels \
        netlists $netlists points [screening_points $cell $screen]]
}

# the twin, the classification, the variant, its acceptance and the restore loop, for several cells
proc ocvolt::variants::derive {bases corners workers} {
    variable screening_corners
    ocvolt::refine::grids $bases $workers
    set screens [ocvolt::sidestates::screen [lmap base $bases {
        list $base kit [kit_netlist $base] $screening_corners
    }] $workers]
    set work [dict create]
    foreach base $bases {
        dict set work $base [prepare $base [dict get $screens $base kit]]
    }

    # screening: the kit cell, and each device moved alone
    set jobs {}
    set owners {}
    dict for {base item} $work {
        dict with item {
            dict for {label path} $netlists {
                foreach job [ocvolt::characterise::jobs $cell $path screening $screening_corners $points 0] {
                    lappend jobs $job
                    lappend owners [list $base $label [dict get $job key]]
                }
            }
        }
    }
    set results [ocvolt::runner::run screening $jobs $workers]
    set parsed [dict create]
    foreach owner $owners {
        lassign $owner base label key
        set values [dict get [ocvolt::characterise::parse [dict get $results $key]] point]
        if {[dict exists $parsed $base $label]} {
            set values [dict merge [dict get $parsed $base $label] $values]
        }
        dict set parsed $base $label $values
    }
    dict for {base item} $work {
        set cell [dict get $item cell]
        set screened [dict create]
        dict for {label values} [dict get $parsed $base] {
            dict set screened $label [delays $cell $values [dict get $item points]]
        }
        set sensitivity [classify [dict get $screened kit] [dict remove $screened kit]]
        dict set work $base kitscreen [dict get $screened kit]
        set variantmodels [dict get $item kitmodels]
        dict for {device figures} $sensitivity {
            if {[dict get $figures sets_worst]} {
                dict set variantmodels $device [dict get $item fastmodels $device]
            }
        }
        dict set work $base sensitivity $sensitivity
        dict set work $base variantmodels $variantmodels
        dict set work $base order [restore_order $sensitivity]
        dict set work $base restores {}
        dict set work $base candidates 0
    }

    # acceptance against the kit cell at every point of the run, restoring the least helpful device first
    ocvolt::characterise::run $bases {kit lvt} $corners $workers
    set kitfull [dict create]
    foreach base $bases {
        dict set kitfull $base [full_delays $base kit $corners]
        derived $base [ocvolt::cell::name $base mvt] [dict get $work $base variantmodels]
    }
    ocvolt::characterise::run $bases {mvt} $corners $workers
    foreach base $bases {
        set verdict [judge [dict get $kitfull $base] [full_delays $base mvt $corners]]
        dict set work $base verdict $verdict
        dict set work $base candidates 1
        # the last fast device is never given back: the kit cell itself is no variant
        while {[llength [dict get $verdict failed]] && [llength [dict get $work $base order]] > 1} {
            set order [dict get $work $base order]
            set restored [lindex $order 0]
            dict set work $base order [lrange $order 1 end]
            dict set work $base variantmodels $restored [dict get $work $base kitmodels $restored]
            dict set work $base restores [linsert [dict get $work $base restores] end \
                [dict create device $restored failed_points [llength [dict get $verdict failed]]]]
            dict set work $base candidates [expr {[dict get $work $base candidates] + 1}]

            # a candidate is judged at the screening points and the points that failed, and only
            # one that holds there is characterised at every point
            set partial [candidate $base [dict get $work $base] [dict get $kitfull $base] \
                [dict get $verdict failed] $workers]
            if {[llength [dict get $partial failed]]} {
                set verdict $partial
                continue
            }
            derived $base [ocvolt::cell::name $base mvt] [dict get $work $base variantmodels]
            ocvolt::characterise::run [list $base] {mvt} $corners $workers
            set verdict [judge [dict get $kitfull $base] [full_delays $base mvt $corners]]
        }
        if {[llength [dict get $verdict failed]] && [llength [dict get $work $base restores]]} {
            # the last candidate was judged only in part, so the written mvt netlist is the last full one
            derived $base [ocvolt::cell::name $base mvt] [dict get $work $base variantmodels]
            ocvolt::characterise::run [list $base] {mvt} $corners $workers
            set verdict [judge [dict get $kitfull $base] [full_delays $base mvt $corners]]
        }
        dict set work $base verdict $verdict
    }

    set recipes [dict create]
    foreach base $bases {
        dict set recipes $base [recipe $base [dict get $work $base] $corners]
    }
    return $recipes
}

# the side states that a flavour's results at a corner were written from, by arc index
proc ocvolt::variants::simulated_states {cell flavour corner} {
    set results [read_results $flavour $corner [dict get $cell name]]
    if {![dict exists $results side_states]} {
        ocvolt::fail "[dict get $cell name] $flavour at $corner: the results record no side states"
    }
    set states [dict create]
    foreach entry [dict get $results side_states] {
        set arcindex [ocvolt::characterise::arc_index $cell [dict get $entry related_pin] [dict get $entry pin]]
        set arc [lindex [dict get $cell arcs] $arcindex]
        set whens [ocvolt::sidestates::whens $arc [ocvolt::sidestates::every_state $arc]]
        dict set states $arcindex [lmap when [dict get $entry simulated] {
            set state [lsearch -exact $whens $when]
            if {$state < 0} {
                ocvolt::fail "[dict get $cell name] $flavour at $corner: side state \"$when\" is not one of [dict get $arc related_pin]'s"
            }
            set state
        }]
    }
    return $states
}

# a restore candidate at the screening points and at the points that failed, against the kit cell; at
# a point that failed, each arc runs the states that the kit cell's table there was written from
proc ocvolt::variants::candidate {base item kitfull failed workers} {
    variable screening_corners
    set cell [dict get $item cell]
    set path [derived $base ocvolt_candidate_$base [dict get $item variantmodels]]
    set failedpoints [dict create]
    set kitstates [dict create]
    foreach key $failed {
        lassign $key corner arcindex slew load
        if {![dict exists $kitstates $corner]} {
            dict set kitstates $corner [simulated_states $cell kit $corner]
        }
        if {![dict exists $kitstates $corner $arcindex]} {
            ocvolt::fail "$base kit at $corner: the results record no side states of arc $arcindex"
        }
        foreach state [dict get $kitstates $corner $arcindex] {
            set arcstate [list $arcindex $state]
            set list [expr {[dict exists $failedpoints $corner $arcstate] ? [dict get $failedpoints $corner $arcstate] : {}}]
            dict set failedpoints $corner $arcstate [linsert $list end [list $slew $load]]
        }
    }
    set plans [list $screening_corners [dict get $item points] [dict keys $failedpoints] $failedpoints]
    set kit [dict get $item kitscreen]
    foreach key $failed {
        dict set kit $key [dict get $kitfull $key]
    }
    set jobs {}
    set groups {}
    foreach {plancorners planpoints} $plans {
        set planjobs [ocvolt::characterise::jobs $cell $path candidate $plancorners $planpoints 0]
        lappend jobs {*}$planjobs
        lappend groups [list $planpoints $planjobs]
    }
    set results [ocvolt::runner::run candidate $jobs $workers]
    set delays [dict create]
    foreach group $groups {
        lassign $group planpoints planjobs
        set parsed [dict create]
        foreach job $planjobs {
            set parsed [dict merge $parsed [dict get [ocvolt::characterise::parse [dict get $results [dict get $job key]]] point]]
        }
        set delays [dict merge $delays [delays $cell $parsed $planpoints]]
    }
    return [judge $kit $delays]
}

proc ocvolt::variants::recipe {base item corners} {
    variable screening_corners
    variable leakage_corner
    dict with item {}
    set accepted [expr {![llength [dict get $verdict failed]]}]
    set recipe [dict create cell $base screening_corners $screening_corners accepted $accepted \
        candidates $candidates restores $restores]
    set devices [dict create]
    dict for {device model} $kitmodels {
        set figures [expr {[dict exists $sensitivity $device] ? [dict get $sensitivity $device] : {sets_worst 0 worst_gain 0}}]
        dict set devices $device [dict create kit $model twin [dict get $fastmodels $device] \
            variant [dict get $variantmodels $device] sets_worst [dict get $figures sets_worst] \
            worst_gain [format %.4f [dict get $figures worst_gain]]]
    }
    dict set recipe devices $devices
    dict set recipe acceptance [dict create corners $corners \
        worst_change_pct [format %.2f [expr {100 * [dict get $verdict worst_change]}]] \
        faster_most_slowed_ps [format %.1f [expr {1e12 * [dict get $verdict faster_most_slowed]}]] \
        faster_most_sped_ps [format %.1f [expr {1e12 * [dict get $verdict faster_most_sped]}]] \
        failed_points [llength [dict get $verdict failed]]]
    set means [dict create]
    foreach corner $corners {
        dict set means $corner [format %.6g [mean_leakage mvt $corner $base]]
    }
    dict set recipe leakage_mean_w $means
    if {$leakage_corner in $corners} {
        set states [dict create]
        foreach state [dict get [read_results mvt $leakage_corner $base] leakage] {
            dict set states [dict get $state when] [format %.6g [dict get $state power]]
        }
        dict set recipe leakage_${leakage_corner}_w $states
    }
    ocvolt::write_dict [ocvolt::build_path variants $base.tcl] \
        "generated by ocvolt variants $base: device flavours, screening, acceptance and leakage of the variant" $recipe
    set moved [lmap {device model} $variantmodels {expr {$model ne [dict get $kitmodels $device] ? $device : [continue]}}]
    ocvolt::say "variants: $base [expr {$accepted ? "accepted" : "rejected"}], fast devices [join $moved ,], worst edge [dict get $recipe acceptance worst_change_pct]% against the kit cell"
    if {!$accepted} {
        foreach corner $corners {
            ocvolt::say "variants: list $ocvolt::build:liberty:[ocvolt::cell::name $base mvt]/$corner/present in signoff/pending, the variant's worst delay is [dict get $recipe acceptance worst_change_pct]% above the kit cell's"
        }
    }
    return $recipe
}

proc ocvolt::variants::pct {value} {
    return [expr {[string is double -strict $value] ? [format %.1f $value] : $value}]
}

# the variant against the kit cell and the twin at each corner
proc ocvolt::variants::report {bases corners} {
    set rows [list [list cell corner accepted candidates restored worst_edge_change_pct faster_edge_most_slowed_ps faster_edge_most_slowed_pct faster_edge_most_sped_ps leakage_kit_w leakage_lvt_w leakage_mvt_w mvt_over_kit mvt_over_lvt]]
    foreach base $bases {
        set recipe [read_recipe [ocvolt::build_path variants $base.tcl]]
        foreach corner $corners {
            set kitdelays [full_delays $base kit [list $corner]]
            set verdict [judge $kitdelays [full_delays $base mvt [list $corner]]]
            set kit [mean_leakage kit $corner $base]
            set lvt [mean_leakage lvt $corner $base]
            set mvt [mean_leakage mvt $corner $base]
            set restored [join [lmap restore [dict get $recipe restores] {dict get $restore device}] " "]
            lappend rows [list $base $corner [dict get $recipe accepted] [dict get $recipe candidates] $restored \
                [format %.2f [expr {100 * [dict get $verdict worst_change]}]] \
                [format %.1f [expr {1e12 * [dict get $verdict faster_most_slowed]}]] \
                [pct [dict get $verdict faster_most_slowed_pct]] \
                [format %.1f [expr {1e12 * [dict get $verdict faster_most_sped]}]] \
                [format %.4g $kit] [format %.4g $lvt] [format %.4g $mvt] \
                [format %.3f [expr {$mvt / $kit}]] [format %.3f [expr {$mvt / $lvt}]]]
        }
    }
    set path [ocvolt::build_path reports variant_report.csv]
    write $path "[join [lmap row $rows {join $row ,}] \n]\n"
    foreach row $rows {
        ocvolt::say [join $row ,]
    }
    return $path
}

proc ocvolt::variants::read_recipe {path} {
    return [ocvolt::read_dict $path {cell accepted devices acceptance}]
}
