source [file join [file dirname [info script]] common.tcl]
package require ocvolt::checkvariants

set corner ff_100C_1v95
set kept_root $ocvolt::root

# the check on a root of its own: the base case, the named cases over it in turn, then the files
# removed; the cell descriptions and decks are the repository's
proc checked {names {removed {}} args} {
    global cases root kept_root corner report
    set label [join $names -]-[pid]
    set folder [makeDirectory checkvariants-$label]
    foreach link {cells decks} {
        file link -symbolic [file join $folder $link] [file join $root $link]
    }
    copy_tree [file join $cases checkvariants base] $folder
    foreach name $names {
        if {$name eq "base"} continue
        if {![file isdirectory [file join $cases checkvariants $name]]} {
            error "no case $name"
        }
        copy_tree [file join $cases checkvariants $name] $folder
    }
    foreach path $removed {
        file delete [file join $folder $path]
    }
    set ocvolt::root $folder
    try {
        if {[info exists ::prepare]} {
            uplevel #0 $::prepare
        }
        set code [ocvolt::check::variants -corners $corner {*}$args]
        set channel [open [file join $folder build reports variants.csv]]
        set report [string trim [read $channel]]
        close $channel
    } finally {
        set ocvolt::root $kept_root
        removeDirectory checkvariants-$label
    }
    return $code
}

set mvt_netlist build/netlists/ocvolt_hd_mvt__inv_1.spice

# normal operation

test checkvariants-pass {the base case passes and reports each item} -body {
    list [checked base] $report
} -result [list 0 [join {
    cell,corner,item,claim,built,result
    inv_1,-,accepted,1,1,pass
    inv_1,-,flavour/X0,sky130_fd_pr__nfet_01v8,sky130_fd_pr__nfet_01v8,pass
    inv_1,-,flavour/X1,sky130_fd_pr__pfet_01v8,sky130_fd_pr__pfet_01v8,pass
    {inv_1,ff_100C_1v95,acceptance,at most 1%,0.00%,pass}
    inv_1,ff_100C_1v95,leakage/!A,1e-10,1e-10,pass
    inv_1,ff_100C_1v95,leakage/A,1e-07,1e-07,pass} \n]] -output "check variants: PASS 1 cells, 0 failures\n"

# device flavours

test checkvariants-wrong-flavour {X0 on the twin's nfet_01v8_lvt in the mvt netlist fails} -body {
    checked wrong_flavour
} -result 1 -output [join {
    "inv_1: device X0 is sky130_fd_pr__nfet_01v8_lvt, the claim says sky130_fd_pr__nfet_01v8"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-netlist-lacks {a device of the claim that the mvt netlist lacks fails} -body {
    checked netlist_lacks
} -result 1 -output [join {
    "inv_1: device X1 is absent, the claim says sky130_fd_pr__pfet_01v8"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-extra-device {a device of the mvt netlist that the claim lacks fails} -body {
    checked extra_device
} -result 1 -output [join {
    "inv_1: device X2 is not in the claim"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-missing-netlist {a missing mvt netlist fails} -body {
    checked base $mvt_netlist
} -result 1 -output [join {
    "inv_1: build/netlists/ocvolt_hd_mvt__inv_1.spice is missing"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

# claim and build recipe

test checkvariants-missing-claim {a cell named with no claim fails} -body {
    checked base variants/inv_1.tcl inv_1
} -result 1 -output [join {
    "inv_1: the claim can't be read: variants/inv_1.tcl is missing"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-no-claim {a claims folder with no claim fails} -body {
    list [checked base variants/inv_1.tcl] [lindex [split $report \n] 1]
} -result {1 {-,-,claim,-,-,no claim under variants}} -match glob -output "check variants: FAIL no claim under */variants\n"

test checkvariants-garbled-claim {a claim with a line cut short fails} -body {
    checked garbled_claim
} -result 1 -output "inv_1: the claim can't be read: variants/inv_1.tcl: unreadable line\
    \"devices \{X0 \{kit sky130_fd_pr__nfet_01v8 twin\"\ncheck variants: FAIL 1 cells, 1 failures\n"

test checkvariants-claim-rejected-build-accepted {a rejected claim beside an accepted build fails} -body {
    checked claim_rejected
} -result 1 -output [join {
    "inv_1: the build accepts the variant, the claim rejects it"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

# a claim judged at ss_n40C_1v10 too may have failed there, where a run at ff_100C_1v95 can't see
test checkvariants-claim-rejected-elsewhere {a claim rejected at a corner the run does not judge, beside an accepted build, is reported and not failed} -body {
    list [checked claim_rejected_elsewhere] $report
} -result [list 0 [join {
    cell,corner,item,claim,built,result
    "inv_1,-,accepted,0,1,\"not compared: the claim was also judged at ss_n40C_1v10, which this run does not judge\""} \n]] \
    -output "check variants: PASS 1 cells, 0 failures\n"

test checkvariants-claim-rejected-elsewhere-seen {the same claim fails when the run judges ss_n40C_1v10 as well} -body {
    checked claim_rejected_elsewhere {} -corners {ss_n40C_1v10 ff_100C_1v95}
} -result 1 -match glob -output "*inv_1: the build accepts the variant, the claim rejects it*check variants: FAIL 1 cells, 1 failures*"

test checkvariants-claim-accepted-build-rejected {an accepted claim beside a rejected build fails} -body {
    checked build_rejected
} -result 1 -output [join {
    "inv_1: the build rejects the variant, the claim accepts it"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

# the mvt results of both_rejected are 1.01% above the kit cell's, which only an accepted claim judges
test checkvariants-both-rejected {a rejected claim beside a rejected build passes and reports both flags} -body {
    list [checked both_rejected] $report
} -result [list 0 [join {
    cell,corner,item,claim,built,result
    inv_1,-,accepted,0,0,pass
    "inv_1,-,claim,-,-,\"the claim rejects the variant, so no mvt cell is built\""} \n]] \
    -output "check variants: PASS 1 cells, 0 failures\n"

test checkvariants-missing-recipe {a rejected claim with no build recipe fails} -body {
    checked claim_rejected build/variants/inv_1.tcl
} -result 1 -output [join {
    "inv_1: the build recipe can't be read: build/variants/inv_1.tcl is missing"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-garbled-recipe {a build recipe whose accepted flag is no 0 or 1 fails} -body {
    checked garbled_recipe
} -result 1 -output [join {
    "inv_1: the build recipe can't be read: build/variants/inv_1.tcl: accepted is \"maybe\", not 0 or 1"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

# step 4: the kit cell's worst edge is the rise at 10 ps and 10 fF (100 ps) and the fall at 100 ps
# and 10 fF (100 ps), and the variant's other edge there is 12.5% above the kit cell's same edge
test checkvariants-step4-rise-past {the rise 1.01% above the kit cell's worst fails, the fall 0.99% passes} -body {
    checked step4_rise_past
} -result 1 -output [join {
    "inv_1 at ff_100C_1v95: worst delay 1.01% above the kit cell's at 1 points (arc 0 slew 1e-11 s load 1e-14 F)"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-step4-fall-past {the fall 1.01% above the kit cell's worst fails, the rise 0.99% passes} -body {
    checked step4_fall_past
} -result 1 -output [join {
    "inv_1 at ff_100C_1v95: worst delay 1.01% above the kit cell's at 1 points (arc 0 slew 1e-10 s load 1e-14 F)"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-step4-inside {the rise and the fall 0.99% above the kit cell's worst pass} -body {
    list [checked step4_inside] [lsearch -inline [split $report \n] *acceptance*]
} -result {0 {inv_1,ff_100C_1v95,acceptance,at most 1%,0.99%,pass}} \
    -output "check variants: PASS 1 cells, 0 failures\n"

# the points are keyed by value, so an index written with other digits meets the kit cell's
test checkvariants-index-written {the kit cell's index written as 1.0e-11, 1.00e-10, 0.1e-14 and 10e-15 passes} -body {
    list [checked index_written] [lsearch -inline [split $report \n] *acceptance*]
} -result {0 {inv_1,ff_100C_1v95,acceptance,at most 1%,0.00%,pass}} \
    -output "check variants: PASS 1 cells, 0 failures\n"

test checkvariants-other-grid {variant results on another load than the kit cell's fail step 4} -body {
    list [checked other_grid] [lsearch -inline [split $report \n] *acceptance*]
} -result {1 {inv_1,ff_100C_1v95,acceptance,-,-,"cannot run: the variant has no delay at ff_100C_1v95 0 1e-11 1e-14, where the kit cell has one"}} \
    -output [join {
    "inv_1 at ff_100C_1v95: the variant has no delay at ff_100C_1v95 0 1e-11 1e-14, where the kit cell has one"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-missing-results {missing mvt results at the leakage corner fail step 4 and the leakage} -body {
    checked base build/results/mvt/ff_100C_1v95/inv_1.tcl
} -result 1 -output [join {
    "inv_1 at ff_100C_1v95: build/results/mvt/ff_100C_1v95/inv_1.tcl is missing"
    "inv_1 at ff_100C_1v95: build/results/mvt/ff_100C_1v95/inv_1.tcl is missing"
    "check variants: FAIL 1 cells, 2 failures" ""} \n]

# leakage at ff_100C_1v95 (1.95 V): 5% of 100 nW is 5 nW, and 10 pA at the supply is 19.5 pW
test checkvariants-leakage-fraction-past {state A 5.1% above its claim of 100 nW fails} -body {
    checked leakage_fraction_past
} -result 1 -output [join {
    "inv_1 at ff_100C_1v95: state A leaks 1.051e-07 W, the claim 1e-07 W"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-leakage-fraction-inside {state A 4.9% below its claim of 100 nW passes} -body {
    checked leakage_fraction_inside
} -result 0 -output "check variants: PASS 1 cells, 0 failures\n"

test checkvariants-leakage-floor-past {state !A 19.6 pW below its claim of 100 pW fails} -body {
    checked leakage_floor_past
} -result 1 -output [join {
    "inv_1 at ff_100C_1v95: state !A leaks 8.04e-11 W, the claim 1e-10 W"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-leakage-floor-inside {state !A 19.4 pW above its claim of 100 pW passes} -body {
    checked leakage_floor_inside
} -result 0 -output "check variants: PASS 1 cells, 0 failures\n"

test checkvariants-missing-state {a claimed state missing from the results fails} -body {
    checked missing_state
} -result 1 -output [join {
    "inv_1 at ff_100C_1v95: state A is not in the results"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

# a cell built at tt_025C_1v80 only, as the larger cells of the sample are: its claimed states at
# ff_100C_1v95 come from a deck of their own on the mvt netlist, where state A (input high, the
# fast PMOS off) draws 165.3 nW and state !A 75.2 pW. The bound is 5% of the claimed value.
set built_at_tt {build/results/kit/ff_100C_1v95/inv_1.tcl build/results/mvt/ff_100C_1v95/inv_1.tcl}

test checkvariants-direct-leakage-inside {a direct run 4.43% of the claim below a claimed state of 173.0 nW passes} -body {
    list [checked tt_only $built_at_tt -corners tt_025C_1v80 -from claim] $report
} -result [list 0 [join {
    cell,corner,item,claim,built,result
    "inv_1,-,accepted,1,-,taken from the claim"
    inv_1,-,flavour/X0,sky130_fd_pr__nfet_01v8,sky130_fd_pr__nfet_01v8,pass
    inv_1,-,flavour/X1,sky130_fd_pr__pfet_01v8,sky130_fd_pr__pfet_01v8,pass
    {inv_1,tt_025C_1v80,acceptance,at most 1%,0.00%,pass}
    inv_1,ff_100C_1v95,direct_leakage/!A,7.515e-11,7.51548e-11,pass
    inv_1,ff_100C_1v95,direct_leakage/A,1.730e-07,1.65344e-07,pass} \n]] -match glob -output "*check variants: PASS 1 cells, 0 failures\n"

test checkvariants-direct-leakage-past {a direct run 5.25% of the claim below a claimed state of 174.5 nW fails} -body {
    checked {tt_only tt_only_past} $built_at_tt -corners tt_025C_1v80 -from claim
} -result 1 -match glob -output "*inv_1 at ff_100C_1v95: state A leaks 1.653e-07 W, the claim 1.745e-07 W\ncheck variants: FAIL 1 cells, 1 failures\n"

test checkvariants-direct-leakage-six {a claimed state 6.0% of the claim above its direct run fails} -body {
    checked {tt_only tt_only_six} $built_at_tt -corners tt_025C_1v80 -from claim
} -result 1 -match glob -output "*inv_1 at ff_100C_1v95: state A leaks 1.653e-07 W, the claim 1.759e-07 W\ncheck variants: FAIL 1 cells, 1 failures\n"

# with its PMOS source on VGND, state A no longer draws the PMOS's leakage from VPWR either
test checkvariants-direct-leakage-unconfirmed {a state whose output the direct run can't confirm is a failing row} -body {
    list [checked {tt_only tt_only_unconfirmed} $built_at_tt -corners tt_025C_1v80 -from claim] \
        [lsearch -all -inline [split $report \n] *direct_leakage/!A*]
} -result {1 inv_1,ff_100C_1v95,direct_leakage/!A,7.515e-11,-,fail} -match glob \
    -output "*inv_1 at ff_100C_1v95: state !A could not be run: output Y at * V, not 1.95 V\n*check variants: FAIL 1 cells, 2 failures\n"

test checkvariants-direct-leakage-no-deck {a claimed corner whose direct deck can't be written is a failing row} -body {
    list [checked tt_only [concat $built_at_tt decks] -corners tt_025C_1v80 -from claim] \
        [lsearch -inline [split $report \n] *direct_leakage*]
} -result {1 {inv_1,ff_100C_1v95,direct_leakage,-,-,cannot run: decks/* is missing}} -match glob \
    -output "inv_1 at ff_100C_1v95: decks/* is missing\ncheck variants: FAIL 1 cells, 1 failures\n"

test checkvariants-direct-leakage-cut-short {a direct result cut short in the cache fails, and its states with it} -setup {
    set prepare {
        set job [ocvolt::check::direct_job inv_1 ocvolt_hd_mvt__inv_1 ff_100C_1v95]
        set folder [ocvolt::cache::folder [dict get $job key]]
        file mkdir $folder
        set channel [open [file join $folder results.txt] w]
        puts $channel "state 0 vpwr -3.85409E-11 vpb -1.38778E-17 vgnd 3.85289E-11"
        close $channel
    }
} -body {
    checked tt_only $built_at_tt -corners tt_025C_1v80 -from claim
} -cleanup {
    unset prepare
} -result 1 -match glob -output "the direct leakage runs failed: cache entry *cut short*\ninv_1 at ff_100C_1v95: the direct leakage run did not finish\ncheck variants: FAIL 1 cells, 2 failures\n"

test checkvariants-direct-leakage-garbled {a claimed state with no number fails} -body {
    checked {tt_only tt_only_garbled} $built_at_tt -corners tt_025C_1v80 -from claim
} -result 1 -output "inv_1: the claim can't be read: variants/inv_1.tcl: state A has power \"much\"\ncheck variants: FAIL 1 cells, 1 failures\n"

# a claim that rejects the variant leaves no mvt cell in a build that takes its variants from the claims
test checkvariants-claim-rejected-stale {a rejecting claim beside an mvt netlist left in the build fails} -body {
    checked {tt_only claim_rejected} $built_at_tt -corners tt_025C_1v80 -from claim
} -result 1 -output [join {
    "inv_1: the claim rejects the variant, but the build holds build/netlists/ocvolt_hd_mvt__inv_1.spice, build/results/mvt/tt_025C_1v80/inv_1.tcl"
    "check variants: FAIL 1 cells, 1 failures" ""} \n]

test checkvariants-claim-rejected-clean {a rejecting claim with no mvt netlist or results in the build passes} -body {
    list [checked {tt_only claim_rejected} [concat $built_at_tt [list $mvt_netlist build/results/mvt/tt_025C_1v80/inv_1.tcl]] \
        -corners tt_025C_1v80 -from claim] $report
} -result [list 0 [join {
    cell,corner,item,claim,built,result
    "inv_1,-,accepted,0,-,taken from the claim"
    "inv_1,-,claim,-,-,\"the claim rejects the variant, so no mvt cell is built\""} \n]] \
    -output "check variants: PASS 1 cells, 0 failures\n"

test checkvariants-from-unknown {a variant source other than derive or claim fails} -body {
    checked tt_only $built_at_tt -corners tt_025C_1v80 -from guess
} -returnCodes error -result {-from is derive or claim, not "guess"}

cleanupTests
