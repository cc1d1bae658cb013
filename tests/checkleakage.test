source [file join [file dirname [info script]] common.tcl]
package require ocvolt::checkleakage
package require ocvolt::extract

# a root of its own: the repository's decks, cells and signoff, and a fresh build
set kept_root $ocvolt::root
set scratch [makeDirectory checkleakage-[pid]]
foreach name {decks cells signoff} {
    file link -symbolic [file join $scratch $name] [file join $root $name]
}
set ocvolt::root $scratch

# figures against bounds: {target fraction} of two numbers, or exact text
proc figures_match {expected actual} {
    if {[catch {dict size $actual}] || [dict keys $actual] ne [dict keys $expected]} {
        return 0
    }
    dict for {name bound} $expected {
        set value [dict get $actual $name]
        lassign $bound target fraction
        if {[llength $bound] != 2 || ![string is double -strict $target] || ![string is double -strict $fraction]} {
            if {$value ne $bound} {
                return 0
            }
        } elseif {![string is double -strict $value] || abs($value - $target) > $fraction * abs($target)} {
            return 0
        }
    }
    return 1
}
customMatch figures figures_match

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

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# one direct run of a cell at a corner: when -> power, or the reason it failed
proc direct_run {base name corner} {
    set job [ocvolt::check::direct_job $base $name $corner]
    set results [quietly {ocvolt::runner::run test [list $job] 1}]
    set vdd [dict get [ocvolt::corners::get $corner] vdd]
    return [ocvolt::check::direct_states $base [dict get $results [dict get $job key]] $vdd]
}

# bound of the check

test direct-within-fraction-above {5% of 1 nW at 1.8 V: 5.05% above fails, 4.95% above passes} -body {
    list [ocvolt::check::leakage_within 1e-9 1.0505e-9 1.8] [ocvolt::check::leakage_within 1e-9 1.0495e-9 1.8]
} -result {0 1}

test direct-within-fraction-below {5% of 1 nW at 1.8 V: 5.05% below fails, 4.95% below passes} -body {
    list [ocvolt::check::leakage_within 1e-9 0.9495e-9 1.8] [ocvolt::check::leakage_within 1e-9 0.9505e-9 1.8]
} -result {0 1}

# 5% of 100 pW is 5 pW, well inside the floor of 10 pA at 1.95 V (19.5 pW)
test direct-within-floor {100 pW at 1.95 V: 19.7 pW off fails and 19.3 pW passes, above and below} -body {
    list [ocvolt::check::leakage_within 100e-12 119.7e-12 1.95] [ocvolt::check::leakage_within 100e-12 119.3e-12 1.95] \
        [ocvolt::check::leakage_within 100e-12 80.3e-12 1.95] [ocvolt::check::leakage_within 100e-12 80.7e-12 1.95]
} -result {0 1 0 1}

# resistor in place of the cell

test leakage-direct-resistor {1 Gohm from VPWR to VGND: every state leaks vdd^2/R = 3.24 nW at tt_025C_1v80} -setup {
    file mkdir [file join $scratch build netlists]
    file copy -force [file join $cases leakage resistor.spice] \
        [file join $scratch build netlists sky130_fd_sc_hd__inv_1.spice]

    # the netlist reader takes transistors and capacitors only, so the ports of this cell are read here
    rename ::ocvolt::netlist::read ::ocvolt::netlist::read_kept
    proc ::ocvolt::netlist::read {file} {
        set channel [open $file]
        set text [::read $channel]
        close $channel
        regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> subckt ports
        return [dict create subckt $subckt ports $ports devices {} text $text]
    }
} -body {
    set figures [dict create]
    dict for {when state} [direct_run inv_1 sky130_fd_sc_hd__inv_1 tt_025C_1v80] {
        dict set figures $when/power [dict get $state power]
        dict set figures $when/failed [expr {[dict exists $state failed] ? [dict get $state failed] : "none"}]
    }
    return $figures
} -cleanup {
    rename ::ocvolt::netlist::read {}
    rename ::ocvolt::netlist::read_kept ::ocvolt::netlist::read
    file delete [file join $scratch build netlists sky130_fd_sc_hd__inv_1.spice]
} -match figures -result {!A/power {3.24e-9 0.01} !A/failed none A/power {3.24e-9 0.01} A/failed none}

# results of inv_1 at 1.8 V with made-up currents; VPWR, VPB and input A deliver 125 pA in state A
proc inv_results {name low high} {
    set text "state 0 vpwr -2e-10 vpb -5e-11 vgnd 2.5e-10 vnb 0 in_A 0 out_Y $high\n"
    append text "state 1 vpwr -1e-10 vpb -2e-11 vgnd 1.25e-10 vnb 0 in_A -5e-12 out_Y $low\nend\n"
    set states [ocvolt::check::direct_states inv_1 [write_file [file join $::scratch results $name.txt] $text] 1.8]
    set figures [dict create]
    dict for {when state} $states {
        dict set figures $when/power [dict get $state power]
        dict set figures $when/failed [expr {[dict exists $state failed] ? [dict get $state failed] : "none"}]
    }
    return $figures
}

test direct-states-confirm-past {outputs 0.181 V off their level at 1.8 V fail} -body {
    inv_results confirm_past 0.181 1.619
} -match figures -result {!A/power {4.5e-10 1e-9} !A/failed {output Y at 1.62 V, not 1.8 V}
    A/power {2.25e-10 1e-9} A/failed {output Y at 0.181 V, not 0 V}}

test direct-states-confirm-inside {outputs 0.179 V off their level at 1.8 V pass} -body {
    inv_results confirm_inside 0.179 1.621
} -match figures -result {!A/power {4.5e-10 1e-9} !A/failed none A/power {2.25e-10 1e-9} A/failed none}

set inv_line "state 0 vpwr -2e-10 vpb -5e-11 vgnd 2.5e-10 vnb 0 in_A 0 out_Y 1.8"

test direct-states-absent {a state with no line in the results cannot be run} -body {
    set states [ocvolt::check::direct_states inv_1 [write_file [file join $scratch results absent.txt] "$inv_line\nend\n"] 1.8]
    list [dict exists $states !A failed] [dict get $states A failed]
} -result {0 {no result}}

test direct-states-unparsed {a results line that is not a state fails} -body {
    ocvolt::check::direct_states inv_1 [write_file [file join $scratch results unparsed.txt] \
        "$inv_line\nError: no such vector current_a\nend\n"] 1.8
} -returnCodes error -match glob -result {*unparsed.txt line 2 is not a state: "Error: no such vector current_a"}

test direct-states-number {a results value that is not a number fails} -body {
    ocvolt::check::direct_states inv_1 [write_file [file join $scratch results number.txt] \
        "[string map {2.5e-10 2.5e-1x} $inv_line]\nend\n"] 1.8
} -returnCodes error -match glob -result {*number.txt line 1: "2.5e-1x" is not a number}

test direct-states-unclosed {results without their closing line fail} -body {
    ocvolt::check::direct_states inv_1 [write_file [file join $scratch results unclosed.txt] "$inv_line\n"] 1.8
} -returnCodes error -match glob -result {*unclosed.txt has no closing line}

# the whole check on nor3_1

set corner ff_100C_1v95

proc nor3_netlist {} {
    set path [file join $::scratch build netlists sky130_fd_sc_hd__nor3_1.spice]
    if {![file exists $path]} {
        ocvolt::extract::cell nor3_1 [file join $::scratch build]
    }
    return $path
}

# the eight states of the kit's nor3_1 from one direct run, in nW
proc nor3_direct {} {
    global nor3_states
    if {[info exists nor3_states]} {
        return $nor3_states
    }
    nor3_netlist
    set states {}
    dict for {when state} [direct_run nor3_1 sky130_fd_sc_hd__nor3_1 $::corner] {
        if {[dict exists $state failed]} {
            error "the direct run of nor3_1 state $when failed: [dict get $state failed]"
        }
        lappend states $when [format %.6g [expr {[dict get $state power] / 1e-9}]]
    }
    set nor3_states $states
    return $states
}

proc library_text {cell states} {
    set groups ""
    foreach {when value} $states {
        append groups "    leakage_power () {\n      when : \"$when\";\n      value : $value;\n    }\n"
    }
    return "library (leakage_test) {\n  leakage_power_unit : \"1nW\";\n  cell ($cell) {\n$groups  }\n}\n"
}

# one library of one cell at the corner under a folder of its own, checked
proc check_library {folder states {cell sky130_fd_sc_hd__nor3_1}} {
    write_file [file join $folder $::corner ocvolt_hd_kit__$::corner.lib] [library_text $cell $states]
    return [ocvolt::check::leakage -reports [file join $folder reports] -libdir $folder -corners $::corner -jobs 1]
}

test check-leakage-pass {nor3_1 at ff_100C_1v95: the eight states of a direct run pass and are reported} -body {
    set states [nor3_direct]
    write_file [file join $scratch build lib $corner ocvolt_hd_kit__$corner.lib] \
        [library_text sky130_fd_sc_hd__nor3_1 $states]
    set code [ocvolt::check::leakage -corners $corner -jobs 1]
    set channel [open [file join $scratch build reports leakage_check.csv]]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    list $code [llength $rows] [llength [lsearch -all -glob $rows *,pass]]
} -result {0 8 8} -match glob -output "*check leakage: PASS 8 states of 1 cells and corners, 0 failures*"

test check-leakage-exchanged {the when strings of !A&!B&!C and !A&!B&C exchanged fail and name both states} -body {
    set states [nor3_direct]
    set first [dict get $states !A&!B&!C]
    dict set states !A&!B&!C [dict get $states !A&!B&C]
    dict set states !A&!B&C $first
    check_library [file join $scratch build cases exchanged] $states
} -result 1 -match glob -output [join {
    "*sky130_fd_sc_hd__nor3_1 at ff_100C_1v95: state !A&!B&!C written * W, direct * W"
    "sky130_fd_sc_hd__nor3_1 at ff_100C_1v95: state !A&!B&C written * W, direct * W"
    "*check leakage: FAIL 8 states of 1 cells and corners, 2 failures*"} \n]

test check-leakage-absent {a state left out of the Liberty fails} -body {
    check_library [file join $scratch build cases absent] [dict remove [nor3_direct] A&B&!C]
} -result 1 -match glob \
    -output "*sky130_fd_sc_hd__nor3_1 at ff_100C_1v95: state A&B&!C is not in the Liberty*check leakage: FAIL 8 states of 1 cells and corners, 1 failures*"

test check-leakage-garbled-when {when strings A&&B and A&D beside the eight states fail} -body {
    check_library [file join $scratch build cases garbled] [concat [nor3_direct] {A&&B 0.1 A&D 0.1}]
} -result 1 -match glob -output [join {
    "*sky130_fd_sc_hd__nor3_1 at ff_100C_1v95: the Liberty state \"A&&B\" is no input vector of the cell"
    "sky130_fd_sc_hd__nor3_1 at ff_100C_1v95: the Liberty state \"A&D\" is no input vector of the cell"
    "*check leakage: FAIL 8 states of 1 cells and corners, 2 failures*"} \n]

# a device on a subcircuit that the models do not hold, so ngspice stops
test check-leakage-run-fails {a direct run that ngspice stops fails the check and names the cell} -setup {
    set channel [open [nor3_netlist]]
    set text [read $channel]
    close $channel
    if {![regsub {sky130_fd_pr__nfet_01v8 } $text {sky130_fd_pr__nfet_01v8_absent } text]} {
        error "the nor3_1 netlist holds no sky130_fd_pr__nfet_01v8"
    }
    write_file [file join $scratch build netlists ocvolt_hd_lvt__nor3_1.spice] $text
} -body {
    check_library [file join $scratch build cases stopped] [nor3_direct] ocvolt_hd_lvt__nor3_1
} -cleanup {
    file delete [file join $scratch build netlists ocvolt_hd_lvt__nor3_1.spice]
} -result 1 -match glob -output [join {
    "*1 sessions failed and were not cached:"
    "ocvolt_hd_lvt__nor3_1 ff_100C_1v95 direct leakage: *"
    "ocvolt_hd_lvt__nor3_1 at ff_100C_1v95: the direct run did not finish"
    "*check leakage: FAIL 0 states of 1 cells and corners, 2 failures*"} \n]

# written states

test written-states {a library of made-up values reads back in watts} -body {
    set cells [ocvolt::check::written_states [file join $cases leakage made_up.lib]]
    set states [dict get $cells sky130_fd_sc_hd__inv_1]
    list [dict keys $cells] [dict keys $states] \
        [expr {abs([dict get $states !A] / 250e-12 - 1) < 1e-9}] [expr {abs([dict get $states A] / 4.5e-12 - 1) < 1e-9}]
} -result {sky130_fd_sc_hd__inv_1 {!A A} 1 1}

test written-states-missing {a library file that is missing fails} -body {
    ocvolt::check::written_states [file join $cases leakage absent.lib]
} -returnCodes error -match glob -result {no Liberty file */absent.lib}

test written-states-unbalanced {a library with unbalanced braces fails} -body {
    ocvolt::check::written_states [file join $cases leakage unbalanced.lib]
} -returnCodes error -match glob -result {*unbalanced.lib: group library (leakage_unbalanced) is not closed}

test written-states-value {a leakage_power value that is not a number fails} -body {
    ocvolt::check::written_states [file join $cases leakage value_word.lib]
} -returnCodes error -match glob -result {*value_word.lib: sky130_fd_sc_hd__inv_1 state A has value "0.0045x"}

test written-states-unit {a leakage_power_unit that Liberty does not name fails} -body {
    ocvolt::check::written_states [file join $cases leakage unit_word.lib]
} -returnCodes error -result {unreadable leakage_power_unit "1nanowatt"}

test check-leakage-no-library {the check fails when it finds no library} -body {
    file mkdir [file join $scratch build cases empty]
    ocvolt::check::leakage -reports [file join $scratch build cases empty reports] \
        -libdir [file join $scratch build cases empty] -corners $corner
} -result 1 -match glob -output "*check leakage: FAIL no library under *empty*"

test check-leakage-unreadable {the check fails on a library it cannot read} -body {
    ocvolt::check::leakage -reports [file join $scratch build cases unreadable reports] \
        [file join $cases leakage unbalanced.lib]
} -result 1 -match glob \
    -output "*unbalanced.lib: *unbalanced.lib: group library (leakage_unbalanced) is not closed*check leakage: FAIL 0 states of 0 cells and corners, 1 failures*"

set ocvolt::root $kept_root
removeDirectory checkleakage-[pid]

test checkleakage-canonical-order {a state written with its pins in another order matches the cell's own when} -body {
    ocvolt::check::canonical nor3_1 ocvolt_hd_lvt__nor3_1 [dict create {!C&!B&!A} 1.0 {A&B&C} 2.0]
} -result {!A&!B&!C 1.0 A&B&C 2.0}

test checkleakage-canonical-twice {a state written twice under two spellings fails} -body {
    ocvolt::check::canonical nor3_1 ocvolt_hd_lvt__nor3_1 [dict create {!C&!B&!A} 1.0 {!A&!B&!C} 2.0]
} -returnCodes error -result {ocvolt_hd_lvt__nor3_1 lists the state !A&!B&!C twice}

cleanupTests
