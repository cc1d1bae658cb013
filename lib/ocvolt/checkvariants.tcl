package provide ocvolt::checkvariants 1.0
package require ocvolt::check
package require ocvolt::variants
package require ocvolt::netlist
package require ocvolt::checkleakage
package require ocvolt::build

# a claim or build recipe of a cell, read in full: the message of the first fault is raised
proc ocvolt::check::recipe {path} {
    if {![file isfile $path]} {
        error "[shown $path] is missing"
    }
    if {[catch {ocvolt::variants::read_recipe $path} recipe]} {
        error [unrooted $recipe]
    }
    if {[dict get $recipe accepted] ni {0 1}} {
        error "[shown $path]: accepted is \"[dict get $recipe accepted]\", not 0 or 1"
    }
    set devices [dict get $recipe devices]
    if {[catch {dict size $devices}] || ![dict size $devices]} {
        error "[shown $path]: devices is not a list of devices and their flavours"
    }
    dict for {device figures} $devices {
        if {[catch {dict exists $figures variant} found] || !$found} {
            error "[shown $path]: device $device has no variant flavour"
        }
    }
    set key leakage_${ocvolt::variants::leakage_corner}_w
    if {[dict exists $recipe $key]} {
        set states [dict get $recipe $key]
        if {[catch {dict size $states}]} {
            error "[shown $path]: $key is not a list of states and powers"
        }
        dict for {when power} $states {
            if {![string is double -strict $power]} {
                error "[shown $path]: state $when has power \"$power\""
            }
        }
    }
    return $recipe
}

# each state of the results of a cell: when -> power
proc ocvolt::check::result_states {flavour corner base} {
    set results [ocvolt::variants::read_results $flavour $corner $base]
    set path [shown [ocvolt::characterise::results_file $flavour $corner $base]]
    if {![dict exists $results vdd] || ![string is double -strict [dict get $results vdd]]} {
        error "$path has no supply"
    }
    set states [dict create]
    foreach state [dict get $results leakage] {
        if {[catch {dict get $state when} when] || [catch {dict get $state power} power]
                || ![string is double -strict $power]} {
            error "$path: unreadable leakage state \"[string range $state 0 60]\""
        }
        dict set states $when $power
    }
    return [list [dict get $results vdd] $states]
}

# each claimed state's leakage against the states found at a corner, as rows and failures of the caller
proc ocvolt::check::compare_leakage {base corner item claimed vdd states} {
    upvar 1 rows rows failures failures
    dict for {when value} $claimed {
        if {![dict exists $states $when]} {
            lappend failures "$base at $corner: state $when is not in the results"
            lappend rows [list $base $corner $item/$when $value absent fail]
            continue
        }
        set found [dict get $states $when]
        if {![string is double -strict $found]} {
            lappend failures "$base at $corner: state $when could not be run: $found"
            lappend rows [list $base $corner $item/$when $value - fail]
            continue
        }
        set ok [leakage_within $value $found $vdd]
        lappend rows [list $base $corner $item/$when $value [format %.6g $found] [expr {$ok ? "pass" : "fail"}]]
        if {!$ok} {
            lappend failures "$base at $corner: state $when leaks [format %.4g $found] W, the claim [format %.4g $value] W"
        }
    }
    dict for {when found} $states {
        if {![dict exists $claimed $when]} {
            lappend failures "$base at $corner: state $when is not in the claim"
            lappend rows [list $base $corner $item/$when absent [format %.6g $found] fail]
        }
    }
}

proc ocvolt::check::variants {args} {
    lassign [options $args [dict create -reports [ocvolt::build_path reports] -claims [ocvolt::path variants] \
        -corners {} -from [ocvolt::build::setting variants derive] -jobs 0]] settings bases
    if {![llength [dict get $settings -corners]]} {
        dict set settings -corners [ocvolt::build::setting corners [ocvolt::corners::sample]]
    }
    set from [dict get $settings -from]
    if {$from ni {derive claim}} {
        ocvolt::fail "-from is derive or claim, not \"$from\""
    }
    set claims [dict get $settings -claims]
    if {![llength $bases]} {
        set bases [ocvolt::build::setting cells \
            [lmap path [lsort [glob -nocomplain -directory $claims *.tcl]] {file rootname [file tail $path]}]]
    }
    if {![llength $bases]} {
        report [dict get $settings -reports] variants {cell corner item claim built result} \
            [list [list - - claim - - "no claim under [shown $claims]"]]
        return [verdict variants 0 "no claim under $claims"]
    }
    set rows {}
    set failures {}
    set direct {}
    foreach base $bases {
        if {[catch {recipe [file join $claims $base.tcl]} claim]} {
            lappend failures "$base: the claim can't be read: $claim"
            lappend rows [list $base - claim - - "unreadable: $claim"]
            continue
        }

        # a build that takes its mvt netlists from the claims derives no recipe of its own
        set accepted [dict get $claim accepted]
        if {$from eq "claim"} {
            lappend rows [list $base - accepted $accepted - "taken from the claim"]
            if {!$accepted} {
                set stale [glob -nocomplain [ocvolt::characterise::netlist_file $base mvt] \
                    {*}[lmap corner [dict get $settings -corners] {ocvolt::characterise::results_file mvt $corner $base}]]
                if {[llength $stale]} {
                    lappend failures "$base: the claim rejects the variant, but the build holds [join [lmap path $stale {shown $path}] {, }]"
                    lappend rows [list $base - claim - - "rejected, but an mvt netlist or results are built"]
                } else {
                    lappend rows [list $base - claim - - "the claim rejects the variant, so no mvt cell is built"]
                }
                continue
            }
        } elseif {[catch {recipe [ocvolt::build_path variants $base.tcl]} built]} {
            lappend failures "$base: the build recipe can't be read: $built"
            lappend rows [list $base - accepted [dict get $claim accepted] - "unreadable: $built"]
            continue
        } else {
            set ok [expr {[dict get $built accepted] == $accepted}]

            # a claim rejected at a corner that this run does not judge can't be seen to differ
            set unseen {}
            if {[dict exists $claim acceptance corners]} {
                set unseen [lmap corner [dict get $claim acceptance corners] {
                    expr {$corner in [dict get $settings -corners] ? [continue] : $corner}
                }]
            }
            if {!$ok && !$accepted && [llength $unseen]} {
                lappend rows [list $base - accepted $accepted [dict get $built accepted] \
                    "not compared: the claim was also judged at [join $unseen {, }], which this run does not judge"]
                continue
            }
            lappend rows [list $base - accepted $accepted [dict get $built accepted] [expr {$ok ? "pass" : "fail"}]]
            if {!$ok} {
                set verbs [expr {$accepted ? {rejects accepts} : {accepts rejects}}]
                lappend failures "$base: the build [lindex $verbs 0] the variant, the claim [lindex $verbs 1] it"
                continue
            }
            if {!$accepted} {
                lappend rows [list $base - claim - - "the claim rejects the variant, so no mvt cell is built"]
                continue
            }
        }

        # device flavours of the netlist the mvt library was characterised from
        set netlist [ocvolt::characterise::netlist_file $base mvt]
        if {![file exists $netlist]} {
            lappend failures "$base: [shown $netlist] is missing"
            lappend rows [list $base - flavours - - missing]
            continue
        }
        if {[catch {ocvolt::netlist::flavours $netlist} flavours]} {
            lappend failures "$base: [unrooted $flavours]"
            lappend rows [list $base - flavours - - unreadable]
            continue
        }
        dict for {device figures} [dict get $claim devices] {
            set claimed [dict get $figures variant]
            set found [expr {[dict exists $flavours $device] ? [dict get $flavours $device] : "absent"}]
            set ok [expr {$found eq $claimed}]
            lappend rows [list $base - flavour/$device $claimed $found [expr {$ok ? "pass" : "fail"}]]
            if {!$ok} {
                lappend failures "$base: device $device is $found, the claim says $claimed"
            }
        }
        dict for {device model} $flavours {
            if {![dict exists $claim devices $device]} {
                lappend failures "$base: device $device is not in the claim"
                lappend rows [list $base - flavour/$device absent $model fail]
            }
        }

        # step 4 at the corners of the run
        foreach corner [dict get $settings -corners] {
            if {[catch {
                set verdict [ocvolt::variants::judge [ocvolt::variants::full_delays $base kit [list $corner]] \
                    [ocvolt::variants::full_delays $base mvt [list $corner]]]
            } message]} {
                set message [unrooted $message]
                lappend failures "$base at $corner: $message"
                lappend rows [list $base $corner acceptance - - "cannot run: $message"]
                continue
            }
            set change [format %.2f [expr {100 * [dict get $verdict worst_change]}]]
            set failed [dict get $verdict failed]
            set ok [expr {![llength $failed]}]
            lappend rows [list $base $corner acceptance "at most 1%" "$change%" [expr {$ok ? "pass" : "fail"}]]
            if {!$ok} {
                set points [lmap key [lrange $failed 0 2] {
                    lassign $key -> arc slew load
                    format "arc %d slew %s s load %s F" $arc $slew $load
                }]
                lappend failures "$base at $corner: worst delay $change% above the kit cell's at [llength $failed] points\
                    ([join $points {, }][expr {[llength $failed] > 3 ? ", ..." : ""}])"
            }
        }

        # each state at the leakage corner against the claim: from the results where the run built
        # that corner, and otherwise from a deck of its own on the mvt netlist
        set corner $ocvolt::variants::leakage_corner
        set key leakage_${corner}_w
        if {![dict exists $claim $key]} {
            lappend failures "$base: the claim has no leakage at $corner"
            lappend rows [list $base $corner leakage - - "not claimed"]
            continue
        }
        if {$corner ni [dict get $settings -corners]} {
            if {[catch {direct_job $base [ocvolt::cell::name $base mvt] $corner} job]} {
                set message [unrooted $job]
                lappend failures "$base at $corner: $message"
                lappend rows [list $base $corner direct_leakage - - "cannot run: $message"]
                continue
            }
            lappend direct [list $base $corner [dict get $claim $key] $job]
            continue
        }
        if {[catch {result_states mvt $corner $base} supplied]} {
            set message [unrooted $supplied]
            lappend failures "$base at $corner: $message"
            lappend rows [list $base $corner leakage - - "cannot run: $message"]
            continue
        }
        lassign $supplied vdd states
        compare_leakage $base $corner leakage [dict get $claim $key] $vdd $states
    }

    # the claimed states of the cells not built at the leakage corner, each from its own deck
    if {[llength $direct]} {
        set jobs [lmap item $direct {lindex $item 3}]
        if {[catch {ocvolt::runner::run "check variants leakage" $jobs [dict get $settings -jobs]} results]} {
            lappend failures "the direct leakage runs failed: [unrooted $results]"
            set results [dict create]
        }
        foreach item $direct {
            lassign $item base corner claimed job
            set key [dict get $job key]
            set vdd [dict get [ocvolt::corners::get $corner] vdd]
            if {![dict exists $results $key]} {
                lappend failures "$base at $corner: the direct leakage run did not finish"
                lappend rows [list $base $corner direct_leakage - - "no results"]
                continue
            }
            if {[catch {direct_states $base [dict get $results $key] $vdd} found]} {
                set message [unrooted $found]
                lappend failures "$base at $corner: $message"
                lappend rows [list $base $corner direct_leakage - - "unreadable: $message"]
                continue
            }
            set states [dict map {when state} $found {
                expr {[dict exists $state failed] ? [dict get $state failed] : [dict get $state power]}
            }]
            compare_leakage $base $corner direct_leakage $claimed $vdd $states
        }
    }
    report [dict get $settings -reports] variants {cell corner item claim built result} $rows
    foreach failure $failures {
        puts $failure
    }
    return [verdict variants [expr {![llength $failures]}] \
        "[llength $bases] cells, [llength $failures] failures"]
}
