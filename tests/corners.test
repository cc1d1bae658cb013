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

# kit index values

test corners-4.1 {nor3_1 index of the first cell_rise table in seconds and farads} -body {
    set index [ocvolt::corners::kit_index nor3_1]
    set slews [dict get $index index_1]
    set loads [dict get $index index_2]
    list [llength $slews] [close_to [lindex $slews 0] 1e-11] [close_to [lindex $slews 1] 2.30506e-11] \
        [close_to [lindex $slews end] 1.5e-9] [llength $loads] [close_to [lindex $loads 0] 5e-16] \
        [close_to [lindex $loads end] 5.2195e-14]
} -result {7 1 1 1 7 1 1}

test corners-4.2 {each cell has its own loads} -body {
    set loads [dict get [ocvolt::corners::kit_index inv_1] index_2]
    list [close_to [lindex $loads 1] 1.33517e-15] [close_to [lindex $loads end] 1.81284e-13]
} -result {1 1}

test corners-4.3 {the made-up cell nokit fails} -body {
    ocvolt::corners::kit_index nokit
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__tt_025C_1v80.lib has no cell sky130_fd_sc_hd__nokit}

file delete -force $scratch
cleanupTests
