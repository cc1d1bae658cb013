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

test check-pending-allowed {allowed rows pass, comments and blank lines are skipped} -body {
    set file [scratch_file allowed {# rows that name no accuracy figure

plan:step:extract           Magic extraction of the cells is not built yet
plan:miss:*                 a failing test case kept as a listed miss
plan:miss:leakage_nor3_1    leakage 7% over the direct run
sample:liberty:ocvolt_hd_mvt__nor3_1/ff_100C_1v95/present   left out, 12 ps over
sample:arcs:nor3_1/capacitance/A   capacitance of pin A off by 1.4
}]
    ocvolt::check::main pending -reports $reports $file
} -result 0 -match glob -output "*check pending: PASS 5 rows*"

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
        ocvolt::check::main pending -reports $reports $file
    } -result 1 -match glob -output "*check pending: FAIL 1 of 2 rows: $key: accuracy figure*"
}

test check-pending-missing {a missing pending list fails} -body {
    ocvolt::check::main pending -reports $reports [file join $scratch no_such_pending]
} -result 1 -match glob -output "*check pending: FAIL *no_such_pending not found*"

test check-pending-no-reason {a row with no reason fails} -body {
    set file [scratch_file no_reason "plan:step:extract   not built yet\nplan:step:liberty\n"]
    ocvolt::check::main pending -reports $reports $file
} -result 1 -match glob -output "*check pending: FAIL 1 of 2 rows: plan:step:liberty: no reason*"

test check-pending-garbled {a key without a check part fails} -body {
    set file [scratch_file garbled "extract   not built yet\n"]
    ocvolt::check::main pending -reports $reports $file
} -result 1 -match glob -output "*check pending: FAIL 1 of 1 rows: extract: garbled key*"

test check-pending-report {the report lists every row with its result} -body {
    set file [scratch_file report "plan:step:extract   not built yet\nsample:reference:ss_n40C_1v28   17.3%\n"]
    ocvolt::check::main pending -reports $reports $file
    read_report pending
} -result {key,reason,result
plan:step:extract,not built yet,allowed
sample:reference:ss_n40C_1v28,17.3%,accuracy figure (*:reference*)
} -match glob -output *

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
