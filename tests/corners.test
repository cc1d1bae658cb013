source [file join [file dirname [info script]] common.tcl]
package require ocvolt::corners

set scratch [file join $root build tests corners-[pid]]
file delete -force $scratch
file mkdir $scratch

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# a copy of the release limits with one edit
proc release_edit {name map} {
    set channel [open [file join $::root signoff release.limits.toml]]
    set text [read $channel]
    close $channel
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "edit $map changed nothing"
    }
    set path [file join $::scratch $name.toml]
    set channel [open $path w]
    puts -nonewline $channel $edited
    close $channel
    return $path
}

proc corner_block {name process vdd temp} {
    return "name = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
}

# operating points

test corners-1.1 {eighteen points in the order of the release limits} -body {
    set names [ocvolt::corners::names]
    list [llength $names] [lindex $names 0] [lsearch $names ss_n40C_1v10] [lindex $names end] \
        [lsearch -all $names *ccsnoise*]
} -result {18 tt_025C_1v80 11 ff_100C_1v95 {}}

test corners-1.2 {sample corners} -body {
    ocvolt::corners::sample
} -result {tt_025C_1v80 ss_n40C_1v28 ff_100C_1v95}

test corners-1.3 {shipped point read from its own header} -body {
    set corner [ocvolt::corners::get tt_025C_1v80]
    list [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] \
        [dict get $corner shipped] [file tail [dict get $corner header]] \
        [dict get $corner in_rise] [dict get $corner out_fall] \
        [dict get $corner slew_lower_rise] [dict get $corner slew_upper_fall] [dict get $corner derate]
} -result {tt 25 1.8 1 sky130_fd_sc_hd__tt_025C_1v80.lib 0.5 0.5 0.2 0.8 1.0}

test corners-1.4 {added point takes the ss_n40C_1v28 header with its own supply} -body {
    set corner [ocvolt::corners::get ss_n40C_1v10]
    list [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] \
        [dict get $corner shipped] [file tail [dict get $corner header]] [dict get $corner slew_upper_rise]
} -result {ss -40 1.1 0 sky130_fd_sc_hd__ss_n40C_1v28.lib 0.8}

test corners-1.5 {negative temperature and supply from the name} -body {
    set corner [ocvolt::corners::get ff_n40C_1v56]
    list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]
} -result {ff_n40C_1v56 ff -40 1.56}

test corners-1.6 {garbled names fail} -body {
    set messages {}
    foreach name {tt_25C_1v8 TT_025C_1v80 tt_025C_1v80x {} tt_025C_1.80 xx_025C_1v80} {
        catch {ocvolt::corners::get $name} message
        lappend messages [string match {*is not an operating point name*} $message]
    }
    set messages
} -result {1 1 1 1 1 1}

test corners-1.7 {a well-formed name that the kit does not ship fails} -body {
    ocvolt::corners::get tt_025C_1v70
} -returnCodes error -result {tt_025C_1v70 is not an operating point of the kit or one of the added supplies}

test corners-1.8 {model library} -body {
    set path [ocvolt::corners::models]
    list [file tail $path] [file isfile $path]
} -result {sky130.lib.spice 1}

test corners-1.9 {a kit root without the kit fails} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $scratch nokit]
} -body {
    list [catch {ocvolt::corners::models} message] [string match {*sky130.lib.spice not found} $message] \
        [catch {ocvolt::corners::points} message] [string match {no Liberty files of sky130_fd_sc_hd in *nokit*} $message]
} -cleanup {
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -result {1 1 1 1}

# liberty header

test corners-2.1 {each attribute goes to its own key} -body {
    ocvolt::corners::header [file join $cases corners header_other.lib]
} -result {in_rise 0.55 in_fall 0.45 out_rise 0.6 out_fall 0.4 slew_lower_rise 0.3 slew_upper_rise 0.7 slew_lower_fall 0.1 slew_upper_fall 0.9 derate 0.5}

test corners-2.2 {a missing attribute fails} -body {
    ocvolt::corners::header [file join $cases corners header_missing.lib]
} -returnCodes error -match glob -result {*header_missing.lib has no slew_derate_from_library in its header}

test corners-2.3 {a garbled value fails} -body {
    ocvolt::corners::header [file join $cases corners header_garbled.lib]
} -returnCodes error -match glob -result {*header_garbled.lib: input_threshold_pct_rise is "fifty", not a number}

test corners-2.4 {reading stops at the first cell} -body {
    ocvolt::corners::header [file join $cases corners header_after_cell.lib]
} -returnCodes error -match glob -result {*has no slew_derate_from_library in its header}

test corners-2.5 {a missing Liberty file fails} -body {
    ocvolt::corners::header [file join $cases corners absent.lib]
} -returnCodes error -match glob -result {Liberty file *absent.lib not found}

# release list

test corners-3.1 {the committed release list passes} -body {
    llength [ocvolt::corners::check_release [file join $root signoff release.limits.toml]]
} -result 18

test corners-3.2 {a supply written with fewer digits is the same supply} -body {
    llength [ocvolt::corners::check_release [release_edit short {"vdd = 1.80" "vdd = 1.8"}]]
} -result 18

test corners-3.3 {a supply 10 mV off fails} -body {
    ocvolt::corners::check_release [release_edit vdd {"vdd = 1.10" "vdd = 1.11"}]
} -returnCodes error -match glob -result {*: ss_n40C_1v10 has vdd 1.11, the operating point 1.1}

test corners-3.4 {a temperature off fails} -body {
    ocvolt::corners::check_release [release_edit temp [list [corner_block ff_100C_1v95 ff 1.95 100] \
        [corner_block ff_100C_1v95 ff 1.95 125]]]
} -returnCodes error -match glob -result {*: ff_100C_1v95 has temp 125, the operating point 100}

test corners-3.5 {a process off fails} -body {
    ocvolt::corners::check_release [release_edit process [list [corner_block tt_100C_1v80 tt 1.80 100] \
        [corner_block tt_100C_1v80 ss 1.80 100]]]
} -returnCodes error -match glob -result {*: tt_100C_1v80 has process ss, the operating point tt}

test corners-3.6 {a point missing from the list fails} -body {
    ocvolt::corners::check_release [release_edit missing [list "\[\[corner\]\]\n[corner_block ss_n40C_1v20 ss 1.20 -40]" ""]]
} -returnCodes error -match glob -result {operating point ss_n40C_1v20 is missing from *missing.toml}

test corners-3.7 {a name that is no operating point fails} -body {
    ocvolt::corners::check_release [release_edit extra {ss_n40C_1v20 ss_n40C_1v15}]
} -returnCodes error -match glob -result {*extra.toml lists ss_n40C_1v15, which is not an operating point of the kit}

test corners-3.8 {a point listed twice fails} -body {
    ocvolt::corners::check_release [release_edit twice {ss_n40C_1v10 ss_n40C_1v20}]
} -returnCodes error -match glob -result {*twice.toml lists ss_n40C_1v20 twice}

test corners-3.9 {the made-up kit nokit fails} -body {
    ocvolt::corners::check_release [release_edit nokit {{kit = "sky130hd"} {kit = "nokit"}}]
} -returnCodes error -match glob -result {*nokit.toml names kit "nokit"; the operating points are those of sky130hd}

test corners-3.10 {an unreadable line fails} -body {
    ocvolt::corners::check_release [release_edit garbled {"vdd = 1.10" "vdd := 1.10"}]
} -returnCodes error -match glob -result {*garbled.toml line *: cannot read "vdd := 1.10"}

test corners-3.11 {a corner without a supply fails} -body {
    ocvolt::corners::check_release [release_edit novdd {"vdd = 1.10\n" ""}]
} -returnCodes error -match glob -result {*novdd.toml: a corner has no vdd}

test corners-3.12 {a missing limits file fails} -body {
    ocvolt::corners::check_release [file join $scratch absent.toml]
} -returnCodes error -match glob -result {limits file *absent.toml not found}

# kit grids

proc close_all {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values target $expected {
        if {![close_to $value $target]} {
            return 0
        }
    }
    return 1
}

test corners-4.1 {nor3_1 at tt_025C_1v80: each arc's index in seconds and farads} -body {
    set grids [ocvolt::corners::kit_grids nor3_1 tt_025C_1v80]
    set found [list [dict keys $grids]]
    dict for {pair index} $grids {
        lappend found [close_all [dict get $index index_1] {1e-11 2.30506e-11 5.31329e-11 1.22474e-10 2.82311e-10 6.50743e-10 1.5e-9}] \
            [close_all [dict get $index index_2] {5e-16 1.08496e-15 2.35427e-15 5.10857e-15 1.10852e-14 2.40539e-14 5.2195e-14}]
    }
    set found
} -result {{{A Y} {B Y} {C Y}} 1 1 1 1 1 1}

test corners-4.2 {nor3_1 at ss_n40C_1v28: slews end at 5 ns, loads at 20.6 fF} -body {
    set grids [ocvolt::corners::kit_grids nor3_1 ss_n40C_1v28]
    set found [list [dict keys $grids]]
    dict for {pair index} $grids {
        lappend found [close_all [dict get $index index_1] {1e-11 2.81727e-11 7.93701e-11 2.23607e-10 6.29961e-10 1.77477e-9 5e-9}] \
            [close_all [dict get $index index_2] {5e-16 9.29293e-16 1.72717e-15 3.21009e-15 5.96623e-15 1.10887e-14 2.06094e-14}]
    }
    set found
} -result {{{A Y} {B Y} {C Y}} 1 1 1 1 1 1}

test corners-4.3 {nor3_1 at ff_100C_1v95: the slews of tt, loads that end at 83.3 fF against tt's 52.2 fF} -body {
    set tt [dict get [ocvolt::corners::kit_grids nor3_1 tt_025C_1v80] {A Y}]
    set grids [ocvolt::corners::kit_grids nor3_1 ff_100C_1v95]
    set found [list [dict keys $grids]]
    dict for {pair index} $grids {
        lappend found [expr {[dict get $index index_1] eq [dict get $tt index_1]}] \
            [close_all [dict get $index index_2] {5e-16 1.17292e-15 2.75149e-15 6.45457e-15 1.51414e-14 3.55194e-14 8.3323e-14}] \
            [expr {[lindex [dict get $index index_2] end] > [lindex [dict get $tt index_2] end]}]
    }
    set found
} -result {{{A Y} {B Y} {C Y}} 1 1 1 1 1 1 1 1 1}

test corners-4.4 {inv_1 has loads of its own} -body {
    set loads [dict get [ocvolt::corners::kit_grids inv_1 tt_025C_1v80] {A Y} index_2]
    list [close_to [lindex $loads 1] 1.33517e-15] [close_to [lindex $loads end] 1.81284e-13]
} -result {1 1}

# the kit's fa_1 gives its SUM tables slightly smaller loads than its COUT tables
test corners-4.5 {fa_1 at tt_025C_1v80: the SUM and COUT arcs share their slews and differ in their loads} -body {
    set grids [ocvolt::corners::kit_grids fa_1 tt_025C_1v80]
    set sum [dict get $grids {A SUM}]
    set carry [dict get $grids {A COUT}]
    list [lsort [dict keys $grids]] [expr {[dict get $sum index_1] eq [dict get $carry index_1]}] \
        [close_to [lindex [dict get $sum index_2] 1] 1.30167e-15] [close_to [lindex [dict get $carry index_2] 1] 1.30294e-15] \
        [close_to [lindex [dict get $sum index_2] end] 1.5565e-13] [close_to [lindex [dict get $carry index_2] end] 1.56565e-13] \
        [expr {[dict get $grids {B SUM}] eq $sum && [dict get $grids {CIN COUT}] eq $carry}]
} -result {{{A COUT} {A SUM} {B COUT} {B SUM} {CIN COUT} {CIN SUM}} 1 1 1 1 1 1}

test corners-4.6 {an added supply takes the index of ss_n40C_1v28, not of another corner} -body {
    set added [ocvolt::corners::kit_grids nor3_1 ss_n40C_1v10]
    list [expr {$added eq [ocvolt::corners::kit_grids nor3_1 ss_n40C_1v28]}] \
        [expr {$added eq [ocvolt::corners::kit_grids nor3_1 tt_025C_1v80]}]
} -result {1 0}

test corners-4.7 {the made-up cell nokit fails} -body {
    ocvolt::corners::kit_grids nokit tt_025C_1v80
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__tt_025C_1v80.lib has no cell sky130_fd_sc_hd__nokit}

test corners-4.8 {a corner that is no operating point fails} -body {
    ocvolt::corners::kit_grids nor3_1 tt_025C_1v70
} -returnCodes error -result {tt_025C_1v70 is not an operating point of the kit or one of the added supplies}

# a made-up kit nokit: its tt Liberty in ps and fF, its ss Liberty with a garbled time unit
proc nokit_grids {base corner} {
    set folder [file join $::scratch nokit sky130A libs.ref sky130_fd_sc_hd lib]
    file mkdir $folder
    set text [ocvolt::read_text [file join $::cases corners nokit_tt.lib]]
    foreach {name edited} [list tt_025C_1v80 $text ss_n40C_1v28 [string map {{"1ps"} {"1fortnight"}} $text]] {
        set channel [open [file join $folder sky130_fd_sc_hd__$name.lib] w]
        puts -nonewline $channel $edited
        close $channel
    }
    set saved [array get ::env PDK_ROOT]
    set kept [list $ocvolt::corners::corners $ocvolt::corners::indices]
    set ::env(PDK_ROOT) [file join $::scratch nokit]
    set ocvolt::corners::corners [dict create]
    set ocvolt::corners::indices [dict create]
    try {
        return [ocvolt::corners::kit_grids $base $corner]
    } finally {
        unset ::env(PDK_ROOT)
        array set ::env $saved
        lassign $kept ocvolt::corners::corners ocvolt::corners::indices
    }
}

test corners-4.9 {a kit in ps and fF: 10 ps and 1500 ps, 0.5 fF to 52 fF, each arc by its related pin} -body {
    set grids [nokit_grids nand2_1 tt_025C_1v80]
    list [dict keys $grids] \
        [close_all [dict get $grids {A Y} index_1] {1e-11 1.5e-9}] [close_all [dict get $grids {A Y} index_2] {5e-16 4e-15 5.2e-14}] \
        [close_all [dict get $grids {B Y} index_1] {2e-11 1e-9}] [close_all [dict get $grids {B Y} index_2] {6e-16 3e-14}]
} -result {{{A Y} {B Y}} 1 1 1 1}

test corners-4.10 {an index value that is not a number fails} -body {
    nokit_grids nor3_1 tt_025C_1v80
} -returnCodes error -match glob -result {sky130_fd_sc_hd__nor3_1 in */nokit/*/sky130_fd_sc_hd__tt_025C_1v80.lib: index_2 value "4.0x" is not a number}

test corners-4.11 {a timing group without its related pin fails} -body {
    nokit_grids buf_1 tt_025C_1v80
} -returnCodes error -match glob -result {sky130_fd_sc_hd__buf_1 in */sky130_fd_sc_hd__tt_025C_1v80.lib: a timing group of pin X has no related_pin}

test corners-4.12 {a cell without a delay table fails} -body {
    nokit_grids inv_1 tt_025C_1v80
} -returnCodes error -match glob -result {sky130_fd_sc_hd__inv_1 in */sky130_fd_sc_hd__tt_025C_1v80.lib has no cell_rise or cell_fall table with index_1 and index_2}

test corners-4.13 {a time unit that is not read fails} -body {
    nokit_grids nand2_1 ss_n40C_1v28
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd__ss_n40C_1v28.lib: cannot read time_unit}

file delete -force $scratch
cleanupTests
