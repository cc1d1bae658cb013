source [file join [file dirname [info script]] common.tcl]
package require ocvolt::check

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
