source [file join [file dirname [info script]] common.tcl]
package require ocvolt::build
package require ocvolt::variants
package require ocvolt::liberty
package require ocvolt::report

set kept_root $ocvolt::root
set cases_build [file join $cases build]

# a test run as a command of a build of the project, not in the test roots' own folder
proc as_build {name script} {
    set folder $ocvolt::build_folder
    set build $ocvolt::build
    set ocvolt::build_folder ""
    set ocvolt::build $name
    try {
        return [uplevel 1 $script]
    } finally {
        set ocvolt::build_folder $folder
        set ocvolt::build $build
    }
}

# a root of its own holding the repository's cells and signoff, a claim and the build folder of sample-tt
proc scratch_root {name claim} {
    global root cases cases_build
    set folder [makeDirectory build-$name-[pid]]
    foreach link {cells decks signoff} {
        file link -symbolic [file join $folder $link] [file join $root $link]
    }
    file mkdir [file join $folder variants] [file join $folder build sample-tt]
    file copy [file join $cases checkvariants $claim variants inv_1.tcl] [file join $folder variants inv_1.tcl]
    copy_tree $cases_build [file join $folder build sample-tt]
    return $folder
}

# definitions

test build-get {each build's cells, flavours, variant source and corners} -body {
    lmap name {sample sample-tt corners} {
        set definition [ocvolt::build::get $name]
        list $name [dict get $definition cells] [dict get $definition flavours] [dict get $definition variants] \
            [dict get $definition corners]
    }
} -result {{sample {nor3_1 inv_1 buf_1 nand2_1} {kit lvt mvt} derive {tt_025C_1v80 ss_n40C_1v28 ff_100C_1v95}} {sample-tt {a222oi_1 mux2i_2 inv_1 buf_1 nand2_1} {kit mvt} claim tt_025C_1v80} {corners {nor3_1 a222oi_1 mux2i_2 inv_1 buf_1 nand2_1} {kit lvt mvt} derive {tt_025C_1v80 ss_n40C_1v28 ff_100C_1v95}}}

test build-get-unknown {a build that the project lacks fails} -body {
    ocvolt::build::get nobuild
} -returnCodes error -result {unknown build "nobuild" (one of sample, sample-tt, corners)}

test build-path {each build works in a folder of its own, the test roots in build/} -body {
    list [as_build sample-tt {ocvolt::relative [ocvolt::build_path lib]}] \
        [as_build corners {ocvolt::relative [ocvolt::build_path lib]}] [ocvolt::relative [ocvolt::build_path lib]]
} -result {build/sample-tt/lib build/corners/lib build/lib}

test build-setting {a build's settings, and the fallback in the test roots' folder} -body {
    list [as_build sample-tt {ocvolt::build::setting flavours none}] \
        [as_build sample-tt {ocvolt::build::setting corners none}] [ocvolt::build::setting flavours none]
} -result {{kit mvt} tt_025C_1v80 none}

# the global option

test build-option-unknown {-build with a build that the project lacks stops with usage} -body {
    set build $ocvolt::build
    set code [ocvolt::main $root {-build nobuild check pending}]
    list $code $ocvolt::build
} -cleanup {
    set ocvolt::build $build
} -result {2 nobuild} -match glob -errorOutput "ocvolt: unknown build \"nobuild\"*"

test build-option-sets {-build sets the build of the command} -body {
    set build $ocvolt::build
    set code [ocvolt::main $root {-build corners check nosuch}]
    list $code $ocvolt::build
} -cleanup {
    set ocvolt::build $build
} -result {1 corners} -errorOutput "ocvolt check: unknown check 'nosuch': variants, leakage, grids, mapping or pending\n"

# the mvt netlist from the claim

test build-claimed-accepted {an accepting claim gives the mvt netlist its device flavours and is copied as the recipe} -body {
    set ocvolt::root [scratch_root accepted base]
    as_build sample-tt {
        set accepted [ocvolt::variants::claimed inv_1]
        set flavours [ocvolt::netlist::flavours [ocvolt::build_path netlists ocvolt_hd_mvt__inv_1.spice]]
        set same [expr {[ocvolt::read_text [ocvolt::build_path variants inv_1.tcl]] eq [ocvolt::read_text [ocvolt::path variants inv_1.tcl]]}]
    }
    list $accepted $flavours $same
} -cleanup {
    set ocvolt::root $kept_root
    removeDirectory build-accepted-[pid]
} -result {inv_1 {X0 sky130_fd_pr__nfet_01v8 X1 sky130_fd_pr__pfet_01v8} 1} -output "variants: inv_1 from its claim, fast devices X1\n"

test build-claimed-rejected {a rejecting claim removes the mvt netlist and results of an earlier run} -body {
    set ocvolt::root [scratch_root rejected claim_rejected]
    as_build sample-tt {
        file copy [ocvolt::build_path netlists sky130_fd_sc_hd__inv_1.spice] [ocvolt::build_path netlists ocvolt_hd_mvt__inv_1.spice]
        set accepted [ocvolt::variants::claimed inv_1]
        set left [list [file exists [ocvolt::build_path netlists ocvolt_hd_mvt__inv_1.spice]] \
            [file exists [ocvolt::build_path results mvt tt_025C_1v80 inv_1.tcl]] \
            [file exists [ocvolt::build_path results kit tt_025C_1v80 inv_1.tcl]]]
    }
    list $accepted $left
} -cleanup {
    set ocvolt::root $kept_root
    removeDirectory build-rejected-[pid]
} -result {{} {0 0 1}} -output "variants: inv_1 from its claim, which rejects the variant, so no mvt netlist is written\n"

# the build's own pending rows

test build-pending-rows {the Liberty writer of sample-tt reads the rows of sample-tt only} -body {
    set file [makeFile [join {
        "sample:liberty:ocvolt_hd_mvt__inv_1/tt_025C_1v80/present   a row of the sample"
        "sample-tt:liberty:ocvolt_hd_mvt__a222oi_1/tt_025C_1v80/present   a row of sample-tt"
        "corners:liberty:ocvolt_hd_mvt__a222oi_1/ff_100C_1v95/present   a row of the corners build"
    } \n] pending-rows-[pid]]
    list [dict keys [as_build sample-tt {ocvolt::liberty::pending_parts $file}]] \
        [dict keys [as_build corners {ocvolt::liberty::pending_parts $file}]]
} -cleanup {
    removeFile pending-rows-[pid]
} -result {ocvolt_hd_mvt__a222oi_1/tt_025C_1v80 ocvolt_hd_mvt__a222oi_1/ff_100C_1v95}

test build-liberty-other-folder {the Liberty writer refuses the folder of another build} -body {
    as_build sample {ocvolt::liberty::main -folder [ocvolt::path build corners]}
} -returnCodes error -result {build/corners is the folder of the build corners; write it with ocvolt -build corners liberty}

# the leakage report of a build without the lvt flavour: the means of the made-up states are 2 pA
# (kit) and 152 pA (mvt), so the variant leaks 76 times the kit cell
test build-report-two-flavours {the leakage report of kit and mvt, against the kit cell by hand} -body {
    set ocvolt::root [scratch_root report base]
    as_build sample-tt {
        ocvolt::report::leakage -cells inv_1 -corners tt_025C_1v80
        set text [ocvolt::read_text [ocvolt::build_path reports leakage.csv]]
    }
    set text
} -cleanup {
    set ocvolt::root $kept_root
    removeDirectory build-report-[pid]
} -result {cell,flavour,corner,states,current_a,subthreshold_a,gate_a,junction_a,mvt_over_kit,mvt_over_lvt
inv_1,kit,tt_025C_1v80,2,2e-12,1.9e-12,0,1e-13,-,-
inv_1,mvt,tt_025C_1v80,2,1.52e-10,1.519e-10,0,1e-13,76,-
} -output "report leakage: 2 rows in build/sample-tt/reports/leakage.csv\n"

test build-report-rejected {the leakage report leaves out the mvt cell of a rejected variant} -body {
    set ocvolt::root [scratch_root report-rejected claim_rejected]
    as_build sample-tt {
        ocvolt::variants::claimed inv_1
        ocvolt::report::leakage -cells inv_1 -corners tt_025C_1v80
        set text [ocvolt::read_text [ocvolt::build_path reports leakage.csv]]
    }
    lrange [split $text \n] 1 end
} -cleanup {
    set ocvolt::root $kept_root
    removeDirectory build-report-rejected-[pid]
} -result {inv_1,kit,tt_025C_1v80,2,2e-12,1.9e-12,0,1e-13,-,- {}} -match glob -output *

cleanupTests
