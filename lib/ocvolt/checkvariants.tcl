package provide ocvolt::checkvariants 1.0
package require ocvolt::check
package require ocvolt::variants
package require ocvolt::netlist

proc ocvolt::check::variants {args} {
    lassign [options $args [dict create -reports [ocvolt::path build reports] -claims [ocvolt::path variants] \
        -corners [ocvolt::corners::sample]]] settings bases
    set claims [dict get $settings -claims]
    if {![llength $bases]} {
        set bases [lmap path [lsort [glob -nocomplain -directory $claims *.tcl]] {file rootname [file tail $path]}]
    }
    if {![llength $bases]} {
        return [verdict variants 0 "no claim under $claims"]
    }
    set rows {}
    set failures {}
    foreach base $bases {
        set claim [ocvolt::variants::read_recipe [file join $claims $base.tcl]]
        if {![dict get $claim accepted]} {
            lappend rows [list $base - claim - - "the claim rejects the variant, so no mvt cell is built"]
            continue
        }

        # device flavours of the netlist the mvt library was characterised from
        set netlist [ocvolt::characterise::netlist_file $base mvt]
        if {![file exists $netlist]} {
            lappend failures "$base: $netlist is missing"
            lappend rows [list $base - flavours - - missing]
            continue
        }
        set built [ocvolt::netlist::flavours $netlist]
        dict for {device figures} [dict get $claim devices] {
            set claimed [dict get $figures variant]
            set found [expr {[dict exists $built $device] ? [dict get $built $device] : "absent"}]
            set ok [expr {$found eq $claimed}]
            lappend rows [list $base - flavour/$device $claimed $found [expr {$ok ? "pass" : "fail"}]]
            if {!$ok} {
                lappend failures "$base: device $device is $found, the claim says $claimed"
            }
        }
        foreach device [dict keys $built] {
            if {![dict exists $claim devices $device]} {
                lappend failures "$base: device $device is not in the claim"
            }
        }

        # step 4 at the corners of the run
        foreach corner [dict get $settings -corners] {
            if {[catch {
                set verdict [ocvolt::variants::judge [ocvolt::variants::full_delays $base kit [list $corner]] \
                    [ocvolt::variants::full_delays $base mvt [list $corner]]]
            } message]} {
                lappend failures "$base at $corner: $message"
                lappend rows [list $base $corner acceptance - - "cannot run: $message"]
                continue
            }
            set change [format %.2f [expr {100 * [dict get $verdict worst_change]}]]
            set ok [expr {![llength [dict get $verdict failed]]}]
            lappend rows [list $base $corner acceptance "at most 1%" "$change%" [expr {$ok ? "pass" : "fail"}]]
            if {!$ok} {
                lappend failures "$base at $corner: worst delay $change% above the kit cell's at [llength [dict get $verdict failed]] points"
            }
        }

        # each state at the leakage corner against the claim
        set corner $ocvolt::variants::leakage_corner
        if {$corner ni [dict get $settings -corners]} continue
        set key leakage_${corner}_w
        if {![dict exists $claim $key]} {
            lappend failures "$base: the claim has no leakage at $corner"
            continue
        }
        if {[catch {ocvolt::variants::read_results mvt $corner $base} results]} {
            lappend failures "$base at $corner: $results"
            continue
        }
        set vdd [dict get $results vdd]
        set states [dict create]
        foreach state [dict get $results leakage] {
            dict set states [dict get $state when] [dict get $state power]
        }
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
        if {[dict size $states] != [dict size [dict get $claim $key]]} {
            lappend failures "$base at $corner: [dict size $states] states built, [dict size [dict get $claim $key]] claimed"
        }
    }
    report [dict get $settings -reports] variants {cell corner item claim built result} $rows
    foreach failure $failures {
        puts $failure
    }
    return [verdict variants [expr {![llength $failures]}] \
        "[llength $bases] cells, [llength $failures] failures"]
}
