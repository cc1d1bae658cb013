package provide ocvolt::checkvariants 1.0
package require ocvolt::check
package require ocvolt::variants
package require ocvolt::netlist

# a message with the paths under the root made relative to it
proc ocvolt::check::unrooted {message} {
    return [string map [list [file normalize [ocvolt::path]]/ "" [ocvolt::path]/ ""] $message]
}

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

proc ocvolt::check::variants {args} {
    lassign [options $args [dict create -reports [ocvolt::path build reports] -claims [ocvolt::path variants] \
        -corners {}]] settings bases
    if {![llength [dict get $settings -corners]]} {
        dict set settings -corners [ocvolt::corners::sample]
    }
    set claims [dict get $settings -claims]
    if {![llength $bases]} {
        set bases [lmap path [lsort [glob -nocomplain -directory $claims *.tcl]] {file rootname [file tail $path]}]
    }
    if {![llength $bases]} {
        report [dict get $settings -reports] variants {cell corner item claim built result} \
            [list [list - - claim - - "no claim under [shown $claims]"]]
        return [verdict variants 0 "no claim under $claims"]
    }
    set rows {}
    set failures {}
    foreach base $bases {
        if {[catch {recipe [file join $claims $base.tcl]} claim]} {
            lappend failures "$base: the claim can't be read: $claim"
            lappend rows [list $base - claim - - "unreadable: $claim"]
            continue
        }

        # the accepted flag of the build's own recipe, written by ocvolt variants
        if {[catch {recipe [ocvolt::path build variants $base.tcl]} built]} {
            lappend failures "$base: the build recipe can't be read: $built"
            lappend rows [list $base - accepted [dict get $claim accepted] - "unreadable: $built"]
            continue
        }
        set accepted [dict get $claim accepted]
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
                    lassign $key -> arc row column
                    format "arc %d row %d column %d" $arc $row $column
                }]
                lappend failures "$base at $corner: worst delay $change% above the kit cell's at [llength $failed] points\
                    ([join $points {, }][expr {[llength $failed] > 3 ? ", ..." : ""}])"
            }
        }

        # each state at the leakage corner against the claim
        set corner $ocvolt::variants::leakage_corner
        if {$corner ni [dict get $settings -corners]} continue
        set key leakage_${corner}_w
        if {![dict exists $claim $key]} {
            lappend failures "$base: the claim has no leakage at $corner"
            lappend rows [list $base $corner leakage - - "not claimed"]
            continue
        }
        if {[catch {result_states mvt $corner $base} supplied]} {
            set message [unrooted $supplied]
            lappend failures "$base at $corner: $message"
            lappend rows [list $base $corner leakage - - "cannot run: $message"]
            continue
        }
        lassign $supplied vdd states
        dict for {when claimed} [dict get $claim $key] {
            if {![dict exists $states $when]} {
                lappend failures "$base at $corner: state $when is not in the results"
                lappend rows [list $base $corner leakage/$when $claimed absent fail]
                continue
            }
            set found [dict get $states $when]
            set ok [leakage_within $claimed $found $vdd]
            lappend rows [list $base $corner leakage/$when $claimed [format %.6g $found] [expr {$ok ? "pass" : "fail"}]]
            if {!$ok} {
                lappend failures "$base at $corner: state $when leaks [format %.4g $found] W, the claim [format %.4g $claimed] W"
            }
        }
        dict for {when found} $states {
            if {![dict exists $claim $key $when]} {
                lappend failures "$base at $corner: state $when is not in the claim"
                lappend rows [list $base $corner leakage/$when absent [format %.6g $found] fail]
            }
        }
    }
    report [dict get $settings -reports] variants {cell corner item claim built result} $rows
    foreach failure $failures {
        puts $failure
    }
    return [verdict variants [expr {![llength $failures]}] \
        "[llength $bases] cells, [llength $failures] failures"]
}
