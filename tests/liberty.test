source [file join [file dirname [info script]] common.tcl]

package require ocvolt::cell
package require ocvolt::extract
package require ocvolt::liberty

set corner tt_025C_1v80
set pending [file join $cases liberty pending]

proc case {base} {
    set channel [open [file join $::cases liberty $base.tcl]]
    set text [read $channel]
    close $channel
    regsub -all -line {^#.*$} $text "" text
    return $text
}

proc flavoured {result flavour} {
    dict set result flavour $flavour
    dict set result cell [ocvolt::cell::name [dict get $result base] $flavour]
    return $result
}

proc place {build result {text ""}} {
    set folder [file join $build results [dict get $result flavour] [dict get $result corner]]
    file mkdir $folder
    if {$text eq ""} {
        set text "# results written by the Liberty writer's tests\n$result\n"
    }
    set channel [open [file join $folder [dict get $result base].tcl] w]
    puts -nonewline $channel $text
    close $channel
}

# runs the writer and returns what it printed
proc recipe {build base accepted} {
    file mkdir [file join $build variants]
    set channel [open [file join $build variants $base.tcl] w]
    puts $channel "# variant recipe written by the Liberty writer's tests"
    puts $channel [list cell $base]
    puts $channel [list accepted $accepted]
    puts $channel [list devices {X0 {kit sky130_fd_pr__pfet_01v8_hvt twin sky130_fd_pr__pfet_01v8 variant sky130_fd_pr__pfet_01v8}}]
    puts $channel [list acceptance [list worst_change_pct [expr {$accepted ? -18.6 : 2.4}]]]
    close $channel
}

proc writer {build args} {
    set ::said {}
    rename ::ocvolt::say ::ocvolt::say_kept
    proc ::ocvolt::say {message} {lappend ::said $message}
    try {
        ocvolt::liberty::main -folder $build -pending $::pending -corners $::corner {*}$args
    } finally {
        rename ::ocvolt::say {}
        rename ::ocvolt::say_kept ::ocvolt::say
    }
    return $::said
}

proc library_file {build flavour} {
    file join $build lib $::corner ocvolt_hd_${flavour}__$::corner.lib
}

# the kit library of nor3_1 and inv_1, written once
proc kit_library {} {
    if {![info exists ::kit_build]} {
        set ::kit_build [makeDirectory liberty-kit]
        place $::kit_build [case nor3_1]
        place $::kit_build [case inv_1]
        set ::kit_said [writer $::kit_build -flavours kit]
    }
    return [library_file $::kit_build kit]
}

proc kit_cell {base} {
    set library [ocvolt::liberty::read_library [kit_library]]
    lindex [ocvolt::liberty::groups $library cell sky130_fd_sc_hd__$base] 0
}

proc arc {cell pin related} {
    set pin [lindex [ocvolt::liberty::groups $cell pin $pin] 0]
    foreach timing [ocvolt::liberty::groups $pin timing] {
        if {[ocvolt::liberty::attribute $timing related_pin] eq $related} {
            return $timing
        }
    }
}

proc power {cell pin related} {
    set pin [lindex [ocvolt::liberty::groups $cell pin $pin] 0]
    foreach group [ocvolt::liberty::groups $pin internal_power] {
        if {[ocvolt::liberty::attribute $group related_pin] eq $related} {
            return $group
        }
    }
}

proc first {group type} {
    lindex [ocvolt::liberty::values [lindex [ocvolt::liberty::groups $group $type] 0]] 0 0
}

# the library written from the given results in a build of its own, read back
proc written {name results {flavour kit}} {
    set build [makeDirectory $name]
    foreach result $results {
        place $build $result
    }
    writer $build -flavours $flavour
    ocvolt::liberty::read_library [library_file $build $flavour]
}

proc reindexed {result number index_1 index_2} {
    set timings [dict get $result timing]
    lset timings $number [dict replace [lindex $timings $number] index_1 $index_1 index_2 $index_2]
    dict set result timing $timings
    return $result
}

# max_transition of every pin and max_capacitance of the outputs
proc limits {cell} {
    set found {}
    foreach pin [ocvolt::liberty::groups $cell pin] {
        set limits [list [ocvolt::liberty::attribute $pin max_transition]]
        if {[ocvolt::liberty::attribute $pin direction] eq "output"} {
            lappend limits [ocvolt::liberty::attribute $pin max_capacitance]
        }
        lappend found [lindex $pin 2 0] $limits
    }
    return $found
}

test liberty-1.1 {kit library written with both cells} -body {
    kit_library
    set ::kit_said
} -result {{wrote liberty-kit/lib/tt_025C_1v80/ocvolt_hd_kit__tt_025C_1v80.lib (2 cells)}}

test liberty-1.2 {first comment names the generator and the results read} -body {
    set channel [open [kit_library]]
    set text [read $channel]
    close $channel
    list [string match {/\* written by ocvolt liberty from the results*} $text] \
        [regexp {liberty-kit/results/kit/tt_025C_1v80/inv_1\.tcl\s+liberty-kit/results/kit/tt_025C_1v80/nor3_1\.tcl \*/} $text]
} -result {1 1}

test liberty-1.3 {header units, thresholds, derate and operating point} -body {
    set library [ocvolt::liberty::read_library [kit_library]]
    set found {}
    foreach name {
        technology delay_model time_unit voltage_unit current_unit leakage_power_unit
        capacitive_load_unit pulling_resistance_unit
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
        output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall slew_derate_from_library
        nom_process nom_temperature nom_voltage default_operating_conditions
    } {
        lappend found $name [ocvolt::liberty::attribute $library $name]
    }
    set conditions [lindex [ocvolt::liberty::groups $library operating_conditions tt_025C_1v80] 0]
    foreach name {process temperature voltage} {
        lappend found $name [ocvolt::liberty::attribute $conditions $name]
    }
    lappend found [lindex $library 2]
    foreach entry [lindex $library 3] {
        if {[lindex $entry 1] eq "voltage_map"} {
            lappend found [lindex $entry 2]
        }
    }
    set found
} -result {technology cmos delay_model table_lookup time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW capacitive_load_unit {1 pf} pulling_resistance_unit 1kohm input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1 nom_process 1 nom_temperature 25 nom_voltage 1.8 default_operating_conditions tt_025C_1v80 process 1 temperature 25 voltage 1.8 ocvolt_hd_kit__tt_025C_1v80 {VPWR 1.8} {VGND 0} {VPB 1.8} {VNB 0}}

test liberty-1.4 {a template pair for each table size, with the index of its first table} -body {
    set library [ocvolt::liberty::read_library [kit_library]]
    set found {}
    foreach type {lu_table_template power_lut_template} {
        foreach template [ocvolt::liberty::groups $library $type] {
            lappend found [lindex $template 2] \
                [ocvolt::liberty::attribute $template variable_1] \
                [ocvolt::liberty::attribute $template variable_2] \
                [ocvolt::liberty::attribute $template index_2]
        }
    }
    set found
} -result {delay_template_2x2 input_net_transition total_output_net_capacitance {{0.0005, 0.052}} delay_template_2x3 input_net_transition total_output_net_capacitance {{0.0005, 0.036, 0.068}} power_template_2x2 input_transition_time total_output_net_capacitance {{0.0005, 0.052}} power_template_2x3 input_transition_time total_output_net_capacitance {{0.0005, 0.036, 0.068}}}

test liberty-2.1 {delay 1.5e-10 s written as 0.15 ns, index in ns and pF} -body {
    set timing [arc [kit_cell nor3_1] Y A]
    set rise [lindex [ocvolt::liberty::groups $timing cell_rise] 0]
    list [lindex $rise 2] [ocvolt::liberty::attribute $rise index_1] \
        [ocvolt::liberty::attribute $rise index_2] [ocvolt::liberty::values $rise]
} -result {delay_template_2x2 {{0.01, 1.5}} {{0.0005, 0.052}} {{0.15 0.41} {0.32 0.66}}}

test liberty-2.2 {each table from its own key} -body {
    set timing [arc [kit_cell nor3_1] Y B]
    list [first $timing cell_rise] [first $timing rise_transition] \
        [first $timing cell_fall] [first $timing fall_transition]
} -result {0.14 0.088 0.044 0.022}

test liberty-2.3 {capacitance 2.4e-15 F written as 0.0024 pF, mean of rise and fall} -body {
    set pin [lindex [ocvolt::liberty::groups [kit_cell nor3_1] pin A] 0]
    lmap name {direction capacitance rise_capacitance fall_capacitance related_power_pin related_ground_pin} {
        ocvolt::liberty::attribute $pin $name
    }
} -result {input 0.00235 0.0024 0.0023 VPWR VGND}

test liberty-2.4 {leakage 1.2e-12 W written as 0.0012 nW with its state} -body {
    set found {}
    foreach group [ocvolt::liberty::groups [kit_cell nor3_1] leakage_power] {
        lappend found [ocvolt::liberty::attribute $group when] [ocvolt::liberty::attribute $group value]
    }
    lrange $found 0 3
} -result {!A&!B&!C 0.0012 !A&!B&C 0.005}

test liberty-2.5 {cell_leakage_power is the mean over the eight states} -body {
    # (1.2 + 5.0 + 4.4 + 9.0 + 3.6 + 8.0 + 7.6 + 0.000034) pW / 8 = 4.85000425 pW;
    # the median would give 0.0047 and the largest 0.009
    ocvolt::liberty::attribute [kit_cell nor3_1] cell_leakage_power
} -result 0.00485

test liberty-2.6 {cell_leakage_power is the mean of two states} -body {
    ocvolt::liberty::attribute [kit_cell inv_1] cell_leakage_power
} -result 0.027

test liberty-2.7 {internal power 3.0e-15 J written as 0.003 pJ, rise and fall apart} -body {
    set group [power [kit_cell nor3_1] Y A]
    list [ocvolt::liberty::values [lindex [ocvolt::liberty::groups $group rise_power] 0]] \
        [ocvolt::liberty::values [lindex [ocvolt::liberty::groups $group fall_power] 0]] \
        [lindex [ocvolt::liberty::groups $group rise_power] 0 2]
} -result {{{0.003 0.0034} {0.0027 0.0031}} {{-0.0011 -0.0008} {0.0009 0.0012}} power_template_2x2}

test liberty-2.8 {output pin, function and arc attributes} -body {
    set cell [kit_cell nor3_1]
    set pin [lindex [ocvolt::liberty::groups $cell pin Y] 0]
    set timing [arc $cell Y C]
    list [ocvolt::liberty::attribute $pin direction] [ocvolt::liberty::attribute $pin function] \
        [ocvolt::liberty::attribute $timing timing_sense] [ocvolt::liberty::attribute $timing timing_type] \
        [llength [ocvolt::liberty::groups $pin timing]] [llength [ocvolt::liberty::groups $pin internal_power]]
} -result {output !(A|B|C) negative_unate combinational 3 3}

test liberty-2.9 {area and pg_pin groups} -body {
    # the abutment box of nor3_1 is 1.84 um by 2.72 um, 5.0048 um2
    set cell [kit_cell nor3_1]
    set found [list [ocvolt::liberty::attribute $cell area]]
    foreach pg [ocvolt::liberty::groups $cell pg_pin] {
        lappend found [lindex $pg 2 0] [ocvolt::liberty::attribute $pg pg_type] \
            [ocvolt::liberty::attribute $pg voltage_name]
        if {![catch {ocvolt::liberty::attribute $pg related_bias_pin} bias]} {
            lappend found $bias
        }
    }
    set found
} -result {5.0048 VPWR primary_power VPWR VPB VGND primary_ground VGND VNB VPB nwell VPB VNB pwell VNB}

test liberty-2.10 {a timing when string is written to the arc and its power} -setup {
    set build [makeDirectory liberty-when]
    set result [case nor3_1]
    set timing [lindex [dict get $result timing] 0]
    dict set timing when !B&!C
    dict set result timing [list $timing {*}[lrange [dict get $result timing] 1 end]]
    place $build $result
} -body {
    writer $build -flavours kit
    set library [ocvolt::liberty::read_library [library_file $build kit]]
    set cell [lindex [ocvolt::liberty::groups $library cell] 0]
    list [dict get $timing related_pin] [ocvolt::liberty::attribute [arc $cell Y A] when] \
        [ocvolt::liberty::attribute [power $cell Y A] when]
} -cleanup {
    removeDirectory liberty-when
} -result {A !B&!C !B&!C}

# a when that can't be read, or that names a pin that is no side input of the arc, stops the writer
foreach {name when message} {
    garbled !B&&!C {cannot read when "!B&&!C" at ""}
    absent-pin !B&!D {when "!B&!D" names D, which is not one of B C}
    related-pin A&!B&!C {when "A&!B&!C" names A, which is not one of B C}
} {
    test liberty-2.10-$name "a timing when $when fails with its reason" -setup {
        set build [makeDirectory liberty-when-$name]
        set result [case nor3_1]
        set timing [lindex [dict get $result timing] 0]
        dict set timing when $when
        dict set result timing [list $timing {*}[lrange [dict get $result timing] 1 end]]
        place $build $result
    } -body {
        writer $build -flavours kit
    } -cleanup {
        removeDirectory liberty-when-$name
    } -returnCodes error -match glob -result "*key timing, arc 0 (A to Y): $message"
}

test liberty-2.10-leakage {a leakage when naming a pin the cell lacks fails with its reason} -setup {
    set build [makeDirectory liberty-when-leakage]
    set result [case nor3_1]
    set states [dict get $result leakage]
    lset states 0 [dict replace [lindex $states 0] when !A&!B&!D]
    dict set result leakage $states
    place $build $result
} -body {
    writer $build -flavours kit
} -cleanup {
    removeDirectory liberty-when-leakage
} -returnCodes error -match glob -result {*key leakage: when "!A&!B&!D" names D, which is not one of A B C}

test liberty-2.11 {limits of the grid: max_transition on every pin, max_capacitance on the outputs} -body {
    # the case of nor3_1 has index_1 up to 1.5e-09 s and index_2 up to 5.2e-14 F, that of inv_1
    # index_1 up to 1.5e-09 s and index_2 up to 6.8e-14 F
    set found {}
    foreach base {nor3_1 inv_1} {
        foreach pin [ocvolt::liberty::groups [kit_cell $base] pin] {
            set limits [list [lindex $pin 2 0] [ocvolt::liberty::attribute $pin max_transition]]
            if {[ocvolt::liberty::attribute $pin direction] eq "output"} {
                lappend limits [ocvolt::liberty::attribute $pin max_capacitance]
            } elseif {![catch {ocvolt::liberty::attribute $pin max_capacitance}]} {
                lappend limits "input with max_capacitance"
            }
            lappend found $base $limits
        }
    }
    set found
} -result {nor3_1 {A 1.5} nor3_1 {B 1.5} nor3_1 {C 1.5} nor3_1 {Y 1.5 0.052} inv_1 {A 1.5} inv_1 {Y 1.5 0.068}}

test liberty-2.12 {arcs on grids of two sizes: a template pair a size, each table with its own index} -setup {
    set library [written liberty-grids [list [case nor3_1_grids]]]
} -body {
    set found {}
    foreach template [ocvolt::liberty::groups $library lu_table_template] {
        lappend found [lindex $template 2] [lindex [ocvolt::liberty::attribute $template index_1] 0] \
            [lindex [ocvolt::liberty::attribute $template index_2] 0]
    }
    lappend found [lmap template [ocvolt::liberty::groups $library power_lut_template] {lindex $template 2}]
    set cell [lindex [ocvolt::liberty::groups $library cell] 0]
    foreach related {A B C} {
        set templates {}
        set indices {}
        set count 0
        foreach group [list [arc $cell Y $related] [power $cell Y $related]] {
            foreach entry [lindex $group 3] {
                if {[lindex $entry 0] ne "group"} continue
                incr count
                lappend templates [lindex $entry 2 0]
                lappend indices [list [lindex [ocvolt::liberty::attribute $entry index_1] 0] \
                    [lindex [ocvolt::liberty::attribute $entry index_2] 0]]
            }
        }
        lappend found $related $count [lsort -unique $templates] [lsort -unique $indices]
    }
    set found
} -cleanup {
    removeDirectory liberty-grids
} -result {delay_template_3x3 {0.01, 0.3, 1.5} {0.0005, 0.012, 0.052} delay_template_5x5 {0.01, 0.1, 0.3, 0.7, 1.5} {0.0005, 0.003, 0.012, 0.03, 0.052} {power_template_3x3 power_template_5x5} A 6 {delay_template_3x3 power_template_3x3} {{{0.01, 0.3, 1.5} {0.0005, 0.012, 0.052}}} B 6 {delay_template_5x5 power_template_5x5} {{{0.01, 0.1, 0.3, 0.7, 1.5} {0.0005, 0.003, 0.012, 0.03, 0.052}}} C 6 {delay_template_3x3 power_template_3x3} {{{0.01, 0.5, 1.5} {0.0005, 0.02, 0.052}}}}

# input A of fa_1 is related to COUT and to SUM, whose grids reach 1.5 ns and 1.2 ns
test liberty-2.13 {max_transition of an input is the least reach of its arcs, 1.2 ns to SUM} -setup {
    set library [written liberty-reach [list [case fa_1]]]
} -body {
    limits [lindex [ocvolt::liberty::groups $library cell] 0]
} -cleanup {
    removeDirectory liberty-reach
} -result {A 1.2 B 1.5 CIN 1.5 COUT {1.5 0.04} SUM {1.2 0.04}}

test liberty-2.13-exchanged {the same with the reaches exchanged, 1.2 ns to COUT} -setup {
    set result [reindexed [reindexed [case fa_1] 0 {1e-11 1.2e-09} {5e-16 4e-14}] 3 {1e-11 1.5e-09} {5e-16 4e-14}]
    set library [written liberty-reach [list $result]]
} -body {
    limits [lindex [ocvolt::liberty::groups $library cell] 0]
} -cleanup {
    removeDirectory liberty-reach
} -result {A 1.2 B 1.5 CIN 1.5 COUT {1.2 0.04} SUM {1.5 0.04}}

# Y of nor3_1 takes its max_transition from one arc and its max_capacitance from another
foreach {name first second result} {
    first   {{1e-11 1.5e-09} {5e-16 4e-14}}     {{1e-11 1.2e-09} {5e-16 5.2e-14}}   {A 1.5 B 1.2 C 1.5 Y {1.2 0.04}}
    second  {{1e-11 1.2e-09} {5e-16 5.2e-14}}   {{1e-11 1.5e-09} {5e-16 4e-14}}     {A 1.2 B 1.5 C 1.5 Y {1.2 0.04}}
} {
    test liberty-2.14-$name "max_capacitance of an output is the least of its arcs' largest loads, 0.04 pF on the $name arc" -setup {
        set library [written liberty-reach [list [reindexed [reindexed [case nor3_1] 0 {*}$first] 1 {*}$second]]]
    } -body {
        limits [lindex [ocvolt::liberty::groups $library cell] 0]
    } -cleanup {
        removeDirectory liberty-reach
    } -result $result
}

test liberty-3.1 {a cell with a missing point is left out and named with the point} -setup {
    set build [makeDirectory liberty-missing]
    place $build [flavoured [case nor3_1] lvt]
    set result [flavoured [case inv_1] lvt]
    set timing [lindex [dict get $result timing] 0]
    dict unset timing cell_fall
    dict set timing missing {{cell_fall 1 2}}
    dict set result timing [list $timing]
    place $build $result
} -body {
    set said [writer $build -flavours lvt]
    set library [ocvolt::liberty::read_library [library_file $build lvt]]
    list $said [lmap cell [ocvolt::liberty::groups $library cell] {lindex $cell 2}] \
        [file exists [file join $build verilog ocvolt_hd_lvt__inv_1.v]]
} -cleanup {
    removeDirectory liberty-missing
} -result {{{left out ocvolt_hd_lvt__inv_1 at tt_025C_1v80: incomplete tables, no value at A to Y cell_fall row 1 column 2} {wrote liberty-missing/lib/tt_025C_1v80/ocvolt_hd_lvt__tt_025C_1v80.lib (1 cell)} {wrote liberty-missing/verilog/ocvolt_hd_lvt__nor3_1.v}} ocvolt_hd_lvt__nor3_1 0}

test liberty-3.2 {a library left with no cell is not written and an old one is removed} -setup {
    set build [makeDirectory liberty-empty]
    set result [flavoured [case inv_1] lvt]
    set timing [lindex [dict get $result timing] 0]
    dict set timing missing {{rise_transition 0 0}}
    dict set result timing [list $timing]
    place $build $result
    file mkdir [file dirname [library_file $build lvt]]
    close [open [library_file $build lvt] w]
} -body {
    list [writer $build -flavours lvt] [file exists [library_file $build lvt]]
} -cleanup {
    removeDirectory liberty-empty
} -result {{{left out ocvolt_hd_lvt__inv_1 at tt_025C_1v80: incomplete tables, no value at A to Y rise_transition row 0 column 0} {ocvolt_hd_lvt__tt_025C_1v80 not written: no cell left}} 0}

test liberty-3.3 {a cell whose capacitance or leakage was not measured is left out} -setup {
    set build [makeDirectory liberty-missing]
    set result [case inv_1]
    dict set result capacitance {}
    dict set result missing {{capacitance A} {leakage !A {currents do not balance}}}
    place $build $result
} -body {
    writer $build -flavours kit
} -cleanup {
    removeDirectory liberty-missing
} -result {{left out sky130_fd_sc_hd__inv_1 at tt_025C_1v80: no capacitance of A; no leakage of state !A: currents do not balance} {ocvolt_hd_kit__tt_025C_1v80 not written: no cell left}}

test liberty-3.5 {a cell whose grid misses between points at its corner is left out, named with the error} -setup {
    set build [makeDirectory liberty-between]
    place $build [flavoured [case nor3_1] lvt]
    set result [flavoured [case inv_1] lvt]
    dict set result missing {{between {A to Y cell_fall misses by 5.06% (4.10 ps) between points near slew 1.2e-09 s, load 4.5e-14 F}}}
    place $build $result
} -body {
    set said [writer $build -flavours lvt]
    set library [ocvolt::liberty::read_library [library_file $build lvt]]
    list [lindex $said 0] [lmap cell [ocvolt::liberty::groups $library cell] {lindex $cell 2}]
} -cleanup {
    removeDirectory liberty-between
} -result {{left out ocvolt_hd_lvt__inv_1 at tt_025C_1v80: the grid misses between points: A to Y cell_fall misses by 5.06% (4.10 ps) between points near slew 1.2e-09 s, load 4.5e-14 F} ocvolt_hd_lvt__nor3_1}

test liberty-3.4 {a capacitance absent without a missing row fails} -setup {
    set build [makeDirectory liberty-missing]
    set result [case inv_1]
    dict set result capacitance {}
    dict set result missing {}
    place $build $result
} -body {
    writer $build -flavours kit
} -cleanup {
    removeDirectory liberty-missing
} -returnCodes error -result {liberty-missing/results/kit/tt_025C_1v80/inv_1.tcl: key capacitance has no rise for A}

test liberty-4.1 {a results file that is not a dict fails naming the file} -setup {
    set build [makeDirectory liberty-garbled]
    place $build [case inv_1] "cell sky130_fd_sc_hd__inv_1 timing \{unclosed\n"
} -body {
    writer $build -flavours kit
} -cleanup {
    removeDirectory liberty-garbled
} -returnCodes error -result {liberty-garbled/results/kit/tt_025C_1v80/inv_1.tcl: not a dict}

test liberty-4.2 {a results file without a key fails naming the file and the key} -setup {
    set build [makeDirectory liberty-garbled]
    set result [case inv_1]
    dict unset result vdd
    place $build $result
} -body {
    writer $build -flavours kit
} -cleanup {
    removeDirectory liberty-garbled
} -returnCodes error -result {liberty-garbled/results/kit/tt_025C_1v80/inv_1.tcl: no key vdd}

test liberty-4.3 {a complete arc without a table fails naming the key} -setup {
    set build [makeDirectory liberty-garbled]
    set result [case inv_1]
    set timing [lindex [dict get $result timing] 0]
    dict unset timing fall_energy
    dict set result timing [list $timing]
    place $build $result
} -body {
    writer $build -flavours kit
} -cleanup {
    removeDirectory liberty-garbled
} -returnCodes error -result {liberty-garbled/results/kit/tt_025C_1v80/inv_1.tcl: key timing, arc 0 (A to Y) has no fall_energy}

test liberty-4.4 {a short table row fails naming the key} -setup {
    set build [makeDirectory liberty-garbled]
    set result [case inv_1]
    set timing [lindex [dict get $result timing] 0]
    dict set timing cell_rise {{3.1e-11 2.2e-10 4.0e-10} {2.0e-10 4.1e-10}}
    dict set result timing [list $timing]
    place $build $result
} -body {
    writer $build -flavours kit
} -cleanup {
    removeDirectory liberty-garbled
} -returnCodes error -result {liberty-garbled/results/kit/tt_025C_1v80/inv_1.tcl: key timing, arc 0 (A to Y), cell_rise: row 1 has 2 values for 3 index_2 values}

test liberty-4.5 {a leakage state without power fails} -setup {
    set build [makeDirectory liberty-garbled]
    set result [case inv_1]
    dict set result leakage {{when !A current 1e-11 subthreshold 1e-11 gate 0 junction 0 balance 0}}
    place $build $result
} -body {
    writer $build -flavours kit
} -cleanup {
    removeDirectory liberty-garbled
} -returnCodes error -result {liberty-garbled/results/kit/tt_025C_1v80/inv_1.tcl: key leakage, a state has no power}

test liberty-4.6 {a results file of another flavour than its folder fails} -setup {
    set build [makeDirectory liberty-garbled]
    set result [case inv_1]
    place $build $result
    file rename [file join $build results kit] [file join $build results lvt]
} -body {
    writer $build -flavours lvt
} -cleanup {
    removeDirectory liberty-garbled
} -returnCodes error -result {liberty-garbled/results/lvt/tt_025C_1v80/inv_1.tcl: key flavour is 'kit', expected 'lvt'}

test liberty-4.7 {a missing results folder fails and nothing is written} -setup {
    set build [makeDirectory liberty-garbled]
    place $build [case inv_1]
} -body {
    list [catch {writer $build -flavours {kit mvt}} message] $message \
        [file exists [library_file $build kit]]
} -cleanup {
    removeDirectory liberty-garbled
} -result {1 {no results folder liberty-garbled/results/mvt/tt_025C_1v80} 0}

test liberty-4.8 {an unknown flavour fails} -body {
    writer [temporaryDirectory] -flavours {kit hvt}
} -returnCodes error -result {unknown flavour hvt (known: kit lvt mvt)}

test liberty-4.9 {an unknown option fails} -body {
    ocvolt::liberty::main -corner tt_025C_1v80
} -returnCodes error -match glob -result {unknown option -corner; usage: ocvolt liberty *}

test liberty-4.10 {a missing pending list fails} -body {
    ocvolt::liberty::main -folder [temporaryDirectory] -corners tt_025C_1v80 \
        -pending [file join [temporaryDirectory] nopending]
} -returnCodes error -match glob -result {no pending list *nopending}

test liberty-4.11 {a timing entry without index_1 fails naming the arc} -setup {
    set build [makeDirectory liberty-garbled]
    set result [case inv_1]
    dict set result timing [list [dict remove [lindex [dict get $result timing] 0] index_1]]
    place $build $result
} -body {
    writer $build -flavours kit
} -cleanup {
    removeDirectory liberty-garbled
} -returnCodes error -result {liberty-garbled/results/kit/tt_025C_1v80/inv_1.tcl: key timing, arc 0 has no index_1}

# each arc of the case is checked against its own index: B's index has five slews and loads, C's three
foreach {name number key value message} {
    rows        1 cell_rise {{1.5e-10 2.3e-10 4.1e-10} {2.1e-10 3.0e-10 4.8e-10} {3.2e-10 4.4e-10 6.6e-10}}
        {arc 1 (B to Y), cell_rise: 3 rows for 5 index_1 values}
    columns     2 index_2 {5e-16 2e-14 3e-14 5.2e-14}
        {arc 2 (C to Y), cell_rise: row 0 has 3 values for 4 index_2 values}
    order       1 index_2 {5e-16 3e-15 3e-14 1.2e-14 5.2e-14}
        {arc 1 (B to Y), index_2: index_2: index not increasing at 1.2e-14}
    garbled     2 index_1 {1e-11 fast 1.5e-09}
        {arc 2 (C to Y), index_1: index_1: 'fast' is not a number}
} {
    test liberty-4.12-$name "a table that does not fit its own arc's index fails ($name)" -setup {
        set build [makeDirectory liberty-garbled]
        set result [case nor3_1_grids]
        set timings [dict get $result timing]
        lset timings $number [dict replace [lindex $timings $number] $key $value]
        dict set result timing $timings
        place $build $result
    } -body {
        writer $build -flavours kit
    } -cleanup {
        removeDirectory liberty-garbled
    } -returnCodes error -result "liberty-garbled/results/kit/tt_025C_1v80/nor3_1.tcl: key timing, $message"
}

test liberty-5.1 {a pending row leaves its cell out at its corner only} -setup {
    set build [makeDirectory liberty-pending]
    place $build [case nor3_1]
    place $build [flavoured [case nor3_1] mvt]
    recipe $build nor3_1 1
} -body {
    set said [writer $build -flavours {kit mvt}]
    list $said [file exists [library_file $build kit]] [file exists [library_file $build mvt]] \
        [file exists [file join $build verilog ocvolt_hd_mvt__nor3_1.v]]
} -cleanup {
    removeDirectory liberty-pending
} -result {{{left out ocvolt_hd_mvt__nor3_1 at tt_025C_1v80: pending row sample:liberty:ocvolt_hd_mvt__nor3_1/tt_025C_1v80/present (made-up row for the Liberty writer's tests, 12.5% median error)} {wrote liberty-pending/lib/tt_025C_1v80/ocvolt_hd_kit__tt_025C_1v80.lib (1 cell)} {ocvolt_hd_mvt__tt_025C_1v80 not written: no cell left}} 1 0 0}

test liberty-5.2 {the wildcard rows alone leave nothing out} -setup {
    set build [makeDirectory liberty-pending]
    place $build [flavoured [case nor3_1] mvt]
    recipe $build nor3_1 1
    set rows [makeFile "sample:liberty:*  a cell or corner of the sample left out\nrelease:liberty:*  a cell or corner of the release left out\n" wildcard.pending $build]
} -body {
    ocvolt::liberty::main -folder $build -pending $rows -corners tt_025C_1v80 -flavours mvt
    file exists [library_file $build mvt]
} -cleanup {
    removeDirectory liberty-pending
} -output {wrote liberty-pending/lib/tt_025C_1v80/ocvolt_hd_mvt__tt_025C_1v80.lib (1 cell)
wrote liberty-pending/verilog/ocvolt_hd_mvt__nor3_1.v
} -result 1

test liberty-5.3 {a rejected variant leaves its mvt cell out} -setup {
    set build [makeDirectory liberty-rejected]
    place $build [flavoured [case nor3_1] mvt]
    set ::kept $::pending
    set ::pending [makeFile "sample:liberty:*  a cell or corner of the sample left out\n" wildcard.pending $build]
    recipe $build nor3_1 0
} -body {
    writer $build -flavours mvt
} -cleanup {
    set ::pending $::kept
    removeDirectory liberty-rejected
} -match glob -result {{left out ocvolt_hd_mvt__nor3_1 at tt_025C_1v80: the variant is rejected: worst_change_pct 2.4} {ocvolt_hd_mvt__tt_025C_1v80 not written: no cell left}}

test liberty-5.4 {an mvt cell without a recipe is left out} -setup {
    set build [makeDirectory liberty-norecipe]
    place $build [flavoured [case nor3_1] mvt]
    set ::kept $::pending
    set ::pending [makeFile "sample:liberty:*  a cell or corner of the sample left out\n" wildcard.pending $build]
} -body {
    writer $build -flavours mvt
} -cleanup {
    set ::pending $::kept
    removeDirectory liberty-norecipe
} -match glob -result {{left out ocvolt_hd_mvt__nor3_1 at tt_025C_1v80: no variant recipe *nor3_1.tcl} {ocvolt_hd_mvt__tt_025C_1v80 not written: no cell left}}

test liberty-6.1 {Verilog model for each cell the kit does not have} -setup {
    set build [makeDirectory liberty-verilog]
    place $build [case nor3_1]
    place $build [flavoured [case nor3_1] lvt]
} -body {
    writer $build -flavours {kit lvt}
    set channel [open [file join $build verilog ocvolt_hd_lvt__nor3_1.v]]
    set text [read $channel]
    close $channel
    list [glob -tails -directory [file join $build verilog] *] $text
} -cleanup {
    removeDirectory liberty-verilog
} -result {ocvolt_hd_lvt__nor3_1.v {// written by ocvolt liberty from the function of nor3_1
`timescale 1ns/1ps
module ocvolt_hd_lvt__nor3_1 (Y, A, B, C);
    output Y;
    input A;
    input B;
    input C;

    assign Y = ~(A | B | C);

    // delays at tt_025C_1v80, each arc at the centre point of its grid
    specify
        (A => Y) = (0.66, 0.38);
        (B => Y) = (0.64, 0.39);
        (C => Y) = (0.61, 0.4);
    endspecify
endmodule
}}

test liberty-6.2 {functions keep Liberty precedence in Verilog} -body {
    list [ocvolt::liberty::expression {(!A0&!S)|(!A1&S)} {A0 A1 S}] \
        [ocvolt::liberty::expression {A&B^C} {A B C}] \
        [ocvolt::liberty::expression {!A} {A}] \
        [ocvolt::liberty::expression {(A)} {A}]
} -result {{(~A0 & ~S) | (~A1 & S)} {A & (B ^ C)} ~A A}

test liberty-6.3 {an operator the model does not map fails} -body {
    ocvolt::liberty::expression {A+B} {A B}
} -returnCodes error -result {function 'A+B': '+' where an operator was expected}

test liberty-6.4 {an unbalanced function fails} -body {
    ocvolt::liberty::expression {!(A|B} {A B}
} -returnCodes error -result {function '!(A|B': no ')' to close '('}

test liberty-6.5 {Yosys evaluates the model as nor3} -setup {
    set build [makeDirectory liberty-verilog]
    place $build [flavoured [case nor3_1] lvt]
    writer $build -flavours lvt
} -body {
    set log [exec yosys -p "read_verilog [file join $build verilog ocvolt_hd_lvt__nor3_1.v]; eval -table A,B,C" 2>@1]
    regexp -all -inline {1'[01] 1'[01] 1'[01] \| 1'[01]} $log
} -cleanup {
    removeDirectory liberty-verilog
} -result {{1'0 1'0 1'0 | 1'1} {1'0 1'0 1'1 | 1'0} {1'0 1'1 1'0 | 1'0} {1'0 1'1 1'1 | 1'0} {1'1 1'0 1'0 | 1'0} {1'1 1'0 1'1 | 1'0} {1'1 1'1 1'0 | 1'0} {1'1 1'1 1'1 | 1'0}}

# the centre of A's and C's 3 x 3 grids is row 1 column 1, of B's 5 x 5 grid row 2 column 2
test liberty-6.6 {each specify delay is the centre value of its own arc's grid} -setup {
    set build [makeDirectory liberty-verilog]
    place $build [flavoured [case nor3_1_grids] lvt]
} -body {
    writer $build -flavours lvt
    set channel [open [file join $build verilog ocvolt_hd_lvt__nor3_1.v]]
    set text [read $channel]
    close $channel
    regexp -all -inline -line {^\s+\(\w+ => Y\) = .*$} $text
} -cleanup {
    removeDirectory liberty-verilog
} -result {{        (A => Y) = (0.3, 0.13);} {        (B => Y) = (0.2914, 0.1195);} {        (C => Y) = (0.34, 0.16);}}

test liberty-7.1 {OpenSTA reads the library with no warning} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set script [makeFile "read_liberty [kit_library]\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\n" read_liberty.sta]
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} log]
    set problems [lsearch -all -inline -regexp [split $log \n] {(?i)warning|error}]
    list $status $problems [string trim $log]
} -cleanup {
    removeFile read_liberty.sta
} -result {0 {} {cells 2}}

test liberty-7.2 {Yosys reads the library with no warning} -body {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    set status [catch {exec yosys -p "read_liberty -lib [kit_library]" 2>@1} log]
    set problems [lsearch -all -inline -regexp [split $log \n] {(?i)warning|error}]
    list $status $problems [regexp {Imported 2 cell types} $log]
} -result {0 {} 1}

test liberty-7.5 {OpenSTA reads a cell whose arcs have grids of two sizes with no warning} -setup {
    written liberty-grids [list [case nor3_1_grids]]
} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set library [library_file [file join [temporaryDirectory] liberty-grids] kit]
    set script [makeFile "read_liberty $library\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\n" read_grids.sta]
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} log]
    set problems [lsearch -all -inline -regexp [split $log \n] {(?i)warning|error}]
    list $status $problems [string trim $log]
} -cleanup {
    removeFile read_grids.sta
    removeDirectory liberty-grids
} -result {0 {} {cells 1}}

# one nor3_1 of the kit library, loaded through the port Y
# the report is read without -violators, with which OpenSTA printed no row for a load below 0.053 pF
proc sta_check {check setting} {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set netlist [file join $::cases liberty nor3_1_load.v]
    set script [makeFile "read_liberty [kit_library]\nread_verilog $netlist\nlink_design nor3_1_load\n$setting\nreport_check_types $check -digits 4\n" check_types.sta]
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} log]
    removeFile check_types.sta
    set problems [lsearch -all -inline -regexp [split $log \n] {(?i)warning|error}]
    set rows [regexp -all -inline -line {^gate/\S+\s+\S+\s+\S+\s+\S+ \(\w+\)$} $log]
    list $status $problems $rows
}

test liberty-7.3 {OpenSTA flags a load just past max_capacitance of nor3_1 (0.052 pF) and not one just inside} -body {
    list [sta_check -max_capacitance "set_load 0.0521 \[get_ports Y\]"] \
        [sta_check -max_capacitance "set_load 0.0519 \[get_ports Y\]"]
} -result {{0 {} {{gate/Y                                  0.0520    0.0521   -0.0001 (VIOLATED)}}} {0 {} {{gate/Y                                  0.0520    0.0519    0.0001 (MET)}}}}

test liberty-7.4 {OpenSTA flags an input slew just past max_transition of nor3_1 (1.5 ns) and not one just inside} -body {
    list [sta_check -max_slew "set_input_transition 1.51 \[get_ports A\]"] \
        [sta_check -max_slew "set_input_transition 1.49 \[get_ports A\]"]
} -result {{0 {} {{gate/A                                  1.5000    1.5100   -0.0100 (VIOLATED)}}} {0 {} {{gate/A                                  1.5000    1.4900    0.0100 (MET)}}}}

test liberty-8.1 {an unclosed group fails to parse} -body {
    ocvolt::liberty::parse "library (x) \{ cell (y) \{ area : 1; \}"
} -returnCodes error -result {group library (x) is not closed}

test liberty-8.2 {a missing semicolon fails to parse} -body {
    ocvolt::liberty::parse "library (x) \{ area : 1 \}"
} -returnCodes error -result "'\}' after the value of area where ';' was expected"

test liberty-8.3 {an unterminated string fails to parse} -body {
    ocvolt::liberty::parse "library (x) \{ function : \"A; \}"
} -returnCodes error -result {unterminated string}

test liberty-8.4 {text that is not a library fails to parse} -body {
    ocvolt::liberty::parse "cell (x) \{ \}"
} -returnCodes error -result {the text does not start with a library group}

cleanupTests
