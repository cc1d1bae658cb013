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

    set item [ocvolt::variants::prepare nor3_1]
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
