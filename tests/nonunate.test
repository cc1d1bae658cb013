source [file join [file dirname [info script]] common.tcl]
package require ocvolt::characterise
package require ocvolt::sidestates
package require ocvolt::extract
package require ocvolt::liberty

# scratch root
set kept_root $ocvolt::root
set scratch [makeDirectory nonunate-[pid]]
foreach name {decks signoff} {
    file link -symbolic [file join $scratch $name] [file join $root $name]
}
file mkdir [file join $scratch cells grids]
foreach path [glob -directory [file join $root cells] *.tcl] {
    file link -symbolic [file join $scratch cells [file tail $path]] $path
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

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc arc_of {base related pin} {
    set cell [ocvolt::cell::load $base]
    return [lindex [dict get $cell arcs] [ocvolt::characterise::arc_index $cell $related $pin]]
}

# sense from the function

test nonunate-mux-sense {mux2i_2 S to Y is non-unate, positive under A0&!A1 and negative under !A0&A1} -body {
    set arc [arc_of mux2i_2 S Y]
    set cell [ocvolt::cell::load mux2i_2]
    list [dict get $arc sense] [dict get $arc side_states] [dict get $arc state_senses] \
        [ocvolt::sidestates::sense_groups $arc] \
        [ocvolt::deck::sense_in_state $cell S Y {A0 1 A1 0}] [ocvolt::deck::sense_in_state $cell S Y {A0 0 A1 1}]
} -result {non_unate {{A0 0 A1 1} {A0 1 A1 0}} {negative_unate positive_unate} {{sense positive_unate states 1 when A0&!A1} {sense negative_unate states 0 when !A0&A1}} positive negative}

test nonunate-mux-blind {a side state in which S does not switch Y has no sense} -body {
    ocvolt::deck::sense_in_state [ocvolt::cell::load mux2i_2] S Y {A0 1 A1 1}
} -returnCodes error -result {side state A0 1 A1 1 does not sensitise S to Y}

test nonunate-fa-sum-sense {fa_1 A to SUM is positive under !B&!CIN and B&CIN and negative under the other two} -body {
    set arc [arc_of fa_1 A SUM]
    set cell [ocvolt::cell::load fa_1]
    list [dict get $arc sense] [dict get $arc state_senses] [ocvolt::sidestates::sense_groups $arc] \
        [lmap state [dict get $arc side_states] {ocvolt::deck::sense_in_state $cell A SUM $state}]
} -result {non_unate {positive_unate negative_unate negative_unate positive_unate} {{sense positive_unate states {0 3} when (!B&!CIN)|(B&CIN)} {sense negative_unate states {1 2} when (!B&CIN)|(B&!CIN)}} {positive negative negative positive}}

test nonunate-fa-cout-sense {fa_1 A to COUT is positive-unate in two side states, one group without when} -body {
    set arc [arc_of fa_1 A COUT]
    list [dict get $arc sense] [dict get $arc side_states] [dict get $arc state_senses] \
        [ocvolt::sidestates::sense_groups $arc]
} -result {positive_unate {{B 0 CIN 1} {B 1 CIN 0}} {positive_unate positive_unate} {{sense positive_unate states {0 1} when {}}}}

# when of a sum of products

test nonunate-when-round-trip {the side states of one sense written as one when are read back unchanged} -body {
    set vectors {{B 0 CIN 0} {B 1 CIN 1}}
    set when [ocvolt::cell::when_any $vectors {B CIN}]
    list $when [expr {[ocvolt::cell::parse_when_any $when {B CIN}] eq $vectors}] \
        [ocvolt::cell::when_any {{A0 1 A1 0}} {A0 A1}] [ocvolt::cell::parse_when_any A0&!A1 {A0 A1}]
} -result {(!B&!CIN)|(B&CIN) 1 A0&!A1 {{A0 1 A1 0}}}

test nonunate-when-twice {a state named twice in a sum fails} -body {
    ocvolt::cell::parse_when_any {(B&CIN)|(!B&!CIN)|(CIN&B)} {B CIN}
} -returnCodes error -result {when "(B&CIN)|(!B&!CIN)|(CIN&B)" names the state B&CIN twice}

test nonunate-when-empty {a when of no side state fails} -body {
    ocvolt::cell::when_any {} {B CIN}
} -returnCodes error -result {no side state to write a when for}

# sdf conditions

test nonunate-sdf-sum {a sum of products becomes a disjunction of bracketed conjunctions} -body {
    ocvolt::liberty::sdf_condition (!B&!CIN)|(B&CIN)
} -result {(B == 1'b0 && CIN == 1'b0) || (B == 1'b1 && CIN == 1'b1)}

test nonunate-sdf-product {a single product becomes one conjunction without brackets} -body {
    ocvolt::liberty::sdf_condition A0&!A1
} -result {A0 == 1'b1 && A1 == 1'b0}

# picking within each sense

proc screen_point {rise fall risetransition falltransition} {
    return [dict create rise_bad 0 cell_rise $rise rise_transition $risetransition rise_energy 2e-15 cap_rise 1.1e-15 \
        fall_bad 0 cell_fall $fall fall_transition $falltransition fall_energy 3e-15 cap_fall 1.2e-15]
}

# each arc's grid of fa_1, SUM and COUT with loads of their own
proc fa_grids {} {
    return [lmap arc [dict get [ocvolt::cell::load fa_1] arcs] {
        expr {[dict get $arc pin] eq "SUM" ? {index_1 {1e-11 1.5e-09} index_2 {5e-16 1.5565e-13}}
            : {index_1 {1e-11 1.5e-09} index_2 {5e-16 1.56565e-13}}}
    }]
}

# every arc of fa_1 at the four points of its grid, the SUM arcs with figures in ps
# {cell_rise cell_fall rise_transition fall_transition} by side state
proc fa_screen {corner sum} {
    set parsed [dict create point {} leakage {}]
    foreach arc [dict get [ocvolt::cell::load fa_1] arcs] grid [fa_grids] {
        set count [llength [dict get $arc side_states]]
        for {set state 0} {$state < $count} {incr state} {
            set figures [expr {[dict get $arc pin] eq "SUM" ? [dict get $sum $state] : [list [expr {100 + 5 * $state}] 80 [expr {60 + 2 * $state}] 45]}]
            foreach slew [dict get $grid index_1] row {0 1} {
                foreach load [dict get $grid index_2] column {0 1} {
                    set grow [expr {50 * $row + 20 * $column}]
                    dict set parsed point [list $corner [dict get $arc related_pin] [dict get $arc pin] $state \
                        {*}[ocvolt::characterise::point_key $slew $load]] \
                        [screen_point {*}[lmap value $figures {expr {($value + $grow) * 1e-12}}]]
                }
            }
        }
    }
    return $parsed
}

proc sum_choice {sum} {
    set cell [ocvolt::cell::load fa_1]
    set index [ocvolt::characterise::arc_index $cell A SUM]
    set parsed [fa_screen tt_025C_1v80 $sum]
    set bycorner [dict create tt_025C_1v80 [ocvolt::sidestates::screen_delays $cell tt_025C_1v80 $parsed]]
    list [lindex [ocvolt::sidestates::selection $cell tt_025C_1v80 $parsed] $index] \
        [lindex [ocvolt::sidestates::joint_fastest $bycorner $cell] $index]
}

# states 1 and 2 (negative) are slower than 0 and 3 (positive) on both edges, with longer transitions
test nonunate-pick-negative-slower {the slower negative states do not displace the positive ones from the slowest set} -body {
    sum_choice {0 {100 90 60 50} 1 {300 280 150 140} 2 {310 290 160 145} 3 {120 95 70 55}}
} -result {{slowest {2 3} fastest {0 1}} {0 1}}

# the figures exchanged between the senses and within each
test nonunate-pick-positive-slower {the slower positive states do not displace the negative ones from the slowest set} -body {
    sum_choice {0 {310 290 160 145} 1 {120 95 70 55} 2 {100 90 60 50} 3 {300 280 150 140}}
} -result {{slowest {0 1} fastest {2 3}} {2 3}}

test nonunate-pick-one-sense {a sense with one side state takes it as its slowest and has no fastest} -body {
    set parsed [dict create point {} leakage {}]
    foreach arc [dict get [ocvolt::cell::load mux2i_2] arcs] {
        foreach state {0 1} rise {100 200} risetransition {60 110} {
            dict set parsed point [list tt_025C_1v80 [dict get $arc related_pin] Y $state 1e-11 5e-16] \
                [screen_point [expr {$rise * 1e-12}] 80e-12 [expr {$risetransition * 1e-12}] 45e-12]
        }
    }
    ocvolt::sidestates::selection [ocvolt::cell::load mux2i_2] tt_025C_1v80 $parsed
} -result {{slowest 1 fastest 0} {slowest 1 fastest 0} {slowest {0 1} fastest {}}}

# the tables of fa_1 A to SUM as assembled from the screen of the first order above, on 2 x 2 grids

proc fa_assembled {} {
    set cell [ocvolt::cell::load fa_1]
    set parsed [fa_screen tt_025C_1v80 {0 {100 90 60 50} 1 {300 280 150 140} 2 {310 290 160 145} 3 {120 95 70 55}}]
    foreach vector [ocvolt::cell::vectors [dict get $cell inputs]] {
        set values {vpwr -1e-12 vpb 0 vgnd 1e-12 vnb 0 gate 0 junction 0}
        foreach pin [dict get $cell inputs] {
            dict set values in_$pin 0
        }
        dict set parsed leakage [list tt_025C_1v80 [join [dict values $vector] ""]] $values
    }
    set selection [ocvolt::sidestates::selection $cell tt_025C_1v80 $parsed]
    return [ocvolt::characterise::assemble $cell kit tt_025C_1v80 [fa_grids] $parsed deck $selection]
}

test nonunate-assemble {each sense of A to SUM has its slowest table under its when and each fastest state its own} -body {
    lmap timing [dict get [fa_assembled] timing] {
        expr {[dict get $timing related_pin] eq "A" && [dict get $timing pin] eq "SUM" ?
            [list [dict get $timing timing_sense] [dict get $timing when] [dict get $timing group] \
                {*}[lmap name {cell_rise cell_fall rise_transition fall_transition} {
                    expr {round(1e12 * [lindex [dict get $timing $name] 0 0])}
                }] [dict get $timing index_2]] : [continue]}
    }
} -result {{positive_unate (!B&!CIN)|(B&CIN) slowest 120 95 70 55 {5e-16 1.5565e-13}} {positive_unate !B&!CIN fastest 100 90 60 50 {5e-16 1.5565e-13}} {negative_unate (!B&CIN)|(B&!CIN) slowest 310 290 160 145 {5e-16 1.5565e-13}} {negative_unate !B&CIN fastest 300 280 150 140 {5e-16 1.5565e-13}}}

# results of mux2i_2 read back after one timing group is changed

proc mux_results {} {
    set cell [ocvolt::cell::load mux2i_2]
    set grid {index_1 {1e-11 1e-10} index_2 {1e-15 1e-14}}
    set parsed [dict create point {} leakage {}]
    foreach arc [dict get $cell arcs] {
        foreach state {0 1} {
            foreach slew [dict get $grid index_1] row {0 1} {
                foreach load [dict get $grid index_2] column {0 1} {
                    set grow [expr {10 * $row + 20 * $column}]
                    dict set parsed point [list tt_025C_1v80 [dict get $arc related_pin] Y $state {*}[ocvolt::characterise::point_key $slew $load]] \
                        [screen_point [expr {(100 + $grow) * 1e-12}] 80e-12 [expr {(50 + $grow) * 1e-12}] 40e-12]
                }
            }
        }
    }
    foreach vector [ocvolt::cell::vectors [dict get $cell inputs]] {
        set values {vpwr -1e-12 vpb 0 vgnd 1e-12 vnb 0 gate 0 junction 0}
        foreach pin [dict get $cell inputs] {
            dict set values in_$pin 0
        }
        dict set parsed leakage [list tt_025C_1v80 [join [dict values $vector] ""]] $values
    }
    return [ocvolt::characterise::assemble $cell kit tt_025C_1v80 [lrepeat 3 $grid] $parsed deck]
}

# the group of related pin RELATED under WHEN set to the pairs given, then the results read back
proc read_changed {related when changes} {
    global scratch
    set results [mux_results]
    set timing [lmap group [dict get $results timing] {
        expr {[dict get $group related_pin] eq $related && [dict get $group when] eq $when ? [dict merge $group $changes] : $group}
    }]
    dict set results timing $timing
    set path [file join $scratch results kit tt_025C_1v80 mux2i_2.tcl]
    ocvolt::write_dict $path "results of mux2i_2 with one group changed" $results
    ocvolt::liberty::read_result $path kit tt_025C_1v80 mux2i_2.tcl
}

test nonunate-read-fitting {results whose groups fit the function are read} -body {
    set result [read_changed S A0&!A1 {}]
    lmap timing [dict get $result timing] {list [dict get $timing related_pin] [dict get $timing timing_sense] [dict get $timing when]}
} -result {{A0 negative_unate {}} {A1 negative_unate {}} {S positive_unate A0&!A1} {S negative_unate !A0&A1}}

test nonunate-read-swapped {a group under A0&!A1 written negative-unate fails and names the sense} -body {
    read_changed S A0&!A1 {timing_sense negative_unate}
} -returnCodes error -match glob -result {mux2i_2.tcl: key timing, arc 2 (S to Y): when "A0&!A1" gives S to Y the sense positive_unate, not the negative_unate written}

test nonunate-read-both {a when that allows both senses fails} -body {
    read_changed S A0&!A1 {when (A0&!A1)|(!A0&A1)}
} -returnCodes error -match glob -result {*S to Y*when "(A0&!A1)|(!A0&A1)" allows both senses of S to Y (A0&!A1 is positive, !A0&A1 negative)}

test nonunate-read-blind {a when whose state does not sensitise the arc fails} -body {
    read_changed S A0&!A1 {when A0&A1}
} -returnCodes error -match glob -result {*S to Y*when "A0&A1" allows A0&A1, a state in which S does not switch Y}

test nonunate-read-no-when {a group of a non-unate arc without when fails} -body {
    read_changed S !A0&A1 {when {}}
} -returnCodes error -match glob -result {*S to Y*S to Y is non-unate, so each of its timing groups needs a when that allows one sense}

test nonunate-read-garbled {a sum whose products have no parentheses fails} -body {
    read_changed S A0&!A1 {when A0&!A1|!A0&A1}
} -returnCodes error -match glob -result {*S to Y*cannot read when "A0&!A1|!A0&A1" at "A0&!A1": each term of a sum must be a product in parentheses}

test nonunate-read-unate-sense {a unate arc's group without when written with the other sense fails} -body {
    read_changed A0 {} {timing_sense positive_unate}
} -returnCodes error -match glob -result {*A0 to Y*timing_sense positive_unate does not fit the function, which gives negative_unate}

# specify of a pin pair with two senses

# a 3 x 3 table holding VALUE ps at its centre and 1 ps elsewhere
proc centred {value} {
    set table [lrepeat 3 [lrepeat 3 1e-12]]
    lset table 1 1 [expr {$value * 1e-12}]
    return $table
}

proc specify_line {positive negative} {
    set timing {}
    foreach sense {positive_unate negative_unate} when {A0&!A1 !A0&A1} delays [list $positive $negative] {
        lappend timing [dict create related_pin S pin Y timing_sense $sense when $when group slowest \
            index_1 {1e-11 1e-10 1e-9} index_2 {1e-15 1e-14 1e-13} cell_rise [centred [lindex $delays 0]] cell_fall [centred [lindex $delays 1]]]
    }
    set result [dict create corner tt_025C_1v80 timing $timing]
    regexp -line {^\s*\(S => Y\).*$} [ocvolt::liberty::verilog ocvolt_hd_lvt__mux2i_2 mux2i_2 $result] line
    return [string trim $line]
}

test nonunate-specify-positive-rise {the positive sense slower rising and the negative slower falling give one path of both} -body {
    specify_line {300 200} {250 280}
} -result {(S => Y) = (0.3, 0.28);}

test nonunate-specify-negative-rise {the reverse gives the same path} -body {
    specify_line {250 280} {300 200}
} -result {(S => Y) = (0.3, 0.28);}

# decks of a two-output cell

proc session_deck {base netlist points} {
    set plan [dict create corners [list [ocvolt::corners::get tt_025C_1v80]] points [dict create tt_025C_1v80 $points] \
        leakage 0 purpose test]
    lindex [ocvolt::deck::session [ocvolt::cell::load $base] $netlist $plan] 0
}

test nonunate-deck-other-output {a point of A to COUT sets SUM's load to 0 and COUT's to the table's load} -body {
    set netlist {subckt sky130_fd_sc_hd__fa_1 ports {A B CIN VGND VNB VPB VPWR COUT SUM} devices {}}
    set index [ocvolt::characterise::arc_index [ocvolt::cell::load fa_1] A COUT]
    set deck [session_deck fa_1 $netlist [dict create [list $index 0] {{1e-11 5e-16} {1e-11 8.84774e-15}} \
        [list $index 1] {{1e-11 5e-16} {1e-11 8.84774e-15}}]]
    list [regexp -all -line {^alter @cload_sum\[capacitance\] = 0$} $deck] \
        [regexp -all -line {^alter @cload_sum\[capacitance\] = [^0]} $deck] \
        [regexp -all -line {^alter @cload_cout\[capacitance\] = 5e-16$} $deck] \
        [regexp -all -line {^alter @cload_cout\[capacitance\] = 8\.84774e-15$} $deck]
} -result {4 0 2 2}

test nonunate-deck-one-output {a one-output cell's deck sets no other load} -body {
    set netlist {subckt sky130_fd_sc_hd__nand2_1 ports {A B VGND VNB VPB VPWR Y} devices {}}
    set deck [session_deck nand2_1 $netlist [dict create {0 0} {{1e-11 5e-16} {1e-11 8.84774e-15}}]]
    list [regexp -all -line {^alter @cload_.*= 0$} $deck] [regexp -all -line {^alter @cload_y\[capacitance\]} $deck]
} -result {0 2}

# fa_1 characterised in the kit flavour at tt_025C_1v80 on three slews and three loads of each arc's
# kit index, and written; a deck of the test's own then times A to SUM

set kit_grids [dict create]
dict for {pair index} [ocvolt::corners::kit_grids fa_1 tt_025C_1v80] {
    foreach key {index_1 index_2} {
        dict set kit_grids $pair $key [lmap position {0 3 6} {lindex [dict get $index $key] $position}]
    }
}
set slews [dict get $kit_grids {A SUM} index_1]
set loads [dict get $kit_grids {A SUM} index_2]

proc build_fa {} {
    global scratch kit_grids
    set build [file join $scratch build]
    set library [file join $build lib tt_025C_1v80 ocvolt_hd_kit__tt_025C_1v80.lib]
    if {[file exists $library]} {
        return $library
    }
    ocvolt::write_dict [file join $scratch cells grids fa_1.tcl] "three slews and three loads of each arc's kit index of fa_1" \
        [dict create corners [dict create tt_025C_1v80 $kit_grids] misses {}]
    quietly {
        ocvolt::extract::cell fa_1 $build
        ocvolt::characterise::run {fa_1} {kit} {tt_025C_1v80} 2
    }
    write_file [file join $scratch pending] ""
    quietly {
        ocvolt::liberty::main -folder $build -pending [file join $scratch pending] -corners tt_025C_1v80 -flavours kit
    }
    return $library
}

# the A to SUM groups of the library: {sense when cell_rise cell_fall} with the tables in seconds
proc sum_groups {library} {
    set cell [lindex [ocvolt::liberty::groups [ocvolt::liberty::read_library $library] cell sky130_fd_sc_hd__fa_1] 0]
    set pin [lindex [ocvolt::liberty::groups $cell pin SUM] 0]
    set found {}
    foreach timing [ocvolt::liberty::groups $pin timing] {
        if {[ocvolt::liberty::attribute $timing related_pin] ne "A"} continue
        set when [expr {[catch {ocvolt::liberty::attribute $timing when} value] ? "" : $value}]
        set tables [lmap name {cell_rise cell_fall} {
            lmap row [ocvolt::liberty::values [lindex [ocvolt::liberty::groups $timing $name] 0]] {
                lmap value $row {expr {$value * 1e-9}}
            }
        }]
        lappend found [list [ocvolt::liberty::attribute $timing timing_sense] $when {*}$tables]
    }
    return $found
}

# A switching to SUM in the side states given {name edge B CIN}, from a deck of the test's own with
# the kit's combined models, a fixed step and nothing on COUT: by name {before after delay}
proc fa_second {slew load runs} {
    global scratch
    set folder [file join $scratch second]
    file mkdir $folder
    set netlist [file join $scratch build netlists sky130_fd_sc_hd__fa_1.spice]
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} [ocvolt::read_text $netlist] -> subckt ports]} {
        error "no .subckt line in $netlist"
    }
    set ramp [expr {$slew / 0.6}]
    set stop [expr {0.2e-9 + $ramp + 1.2e-9}]
    set lines {}
    foreach {name edge b cin} $runs {
        lassign [expr {$edge eq "rise" ? {0 1.8} : {1.8 0}}] from to
        lappend lines "alter @vb\[dc\] = [expr {$b * 1.8}]" "alter @vcin\[dc\] = [expr {$cin * 1.8}]" \
            "alter @va\[pwl\] = \[ 0 $from 0.2n $from [expr {0.2e-9 + $ramp}] $to \]" \
            "tran 0.5p $stop" \
            "meas tran tin when v(a)=0.9 cross=1" "meas tran tout when v(sum)=0.9 cross=1" \
            "meas tran before find v(sum) at=0.1n" "meas tran after find v(sum) at=[expr {$stop - 0.1e-9}]" \
            "echo \"$name \$&before \$&after \$&tout \$&tin\" >> delays.txt" "destroy all"
    }
    write_file [file join $folder fa.sp] "* fa_1 A to SUM in the side states given
.lib \"[ocvolt::corners::models]\" tt
.include \"$netlist\"
xdut [string tolower $ports] $subckt
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 1 0)
vb b 0 0
vcin cin 0 0
csum sum 0 $load
.temp 25
.control
set num_threads=1
[join $lines \n]
quit
.endc
.end
"
    file delete [file join $folder delays.txt]
    exec sh -c "cd '$folder' && ngspice -b fa.sp > fa.log 2>&1"
    set found [dict create]
    foreach line [split [string trim [ocvolt::read_text [file join $folder delays.txt]]] \n] {
        lassign $line name before after out in
        dict set found $name [list $before $after [expr {$out - $in}]]
    }
    if {[dict size $found] != [llength $runs] / 4} {
        error "the second simulation gave [dict size $found] of [expr {[llength $runs] / 4}] runs"
    }
    return $found
}

# A rising in both positive states and in B&!CIN, A falling in both negative states, at the second
# slew and load, run once for the tests below
proc fa_runs {} {
    global slews loads fa_found
    if {![info exists fa_found]} {
        set fa_found [fa_second [lindex $slews 1] [lindex $loads 1] \
            {rise00 rise 0 0 rise11 rise 1 1 rise10 rise 1 0 fall01 fall 0 1 fall10 fall 1 0}]
    }
    return $fa_found
}

proc within {reference value} {
    return [expr {abs($value - $reference) <= max(0.05 * abs($reference), 2e-12)}]
}

proc level {volts} {
    return [expr {$volts < 0.18 ? "low" : ($volts > 1.62 ? "high" : "between")}]
}

test nonunate-fa-groups {the library holds A to SUM under the when of each sense and no group without when} -body {
    set groups [sum_groups [build_fa]]
    list [lmap group $groups {expr {[string match (* [lindex $group 1]] ? [lrange $group 0 1] : [continue]}}] \
        [llength [lmap group $groups {expr {[lindex $group 1] eq "" ? $group : [continue]}}]]
} -result {{{positive_unate (!B&!CIN)|(B&CIN)} {negative_unate (!B&CIN)|(B&!CIN)}} 0}

test nonunate-fa-second-sense {A rising makes SUM rise under !B&!CIN and fall under B&!CIN, as the senses written say} -body {
    set groups [sum_groups [build_fa]]
    set found [fa_runs]
    set written {}
    foreach state {{B 0 CIN 0} {B 1 CIN 0}} {
        foreach group $groups {
            if {$state in [ocvolt::cell::parse_when_any [lindex $group 1] {B CIN}]} {
                lappend written [lindex $group 0]
                break
            }
        }
    }
    list {*}$written [level [lindex [dict get $found rise00] 0]] [level [lindex [dict get $found rise00] 1]] \
        [level [lindex [dict get $found rise10] 0]] [level [lindex [dict get $found rise10] 1]]
} -result {positive_unate negative_unate low high high low}

# the group under a sum holds the slower of its two states, so each positive group is compared with
# the slowest A-rising delay of the states its when allows, and each negative group with the slowest
# A-falling one. The negative group's cell_rise must then differ from the positive group's simulated
# delay by more than the tolerance, so that a table written under the other sense is caught.
test nonunate-fa-second-delay {each A to SUM group's cell_rise at the second slew and load matches ngspice, and the senses differ} -body {
    set groups [sum_groups [build_fa]]
    set found [fa_runs]
    set delays [dict create {B 0 CIN 0} rise00 {B 1 CIN 1} rise11 {B 0 CIN 1} fall01 {B 1 CIN 0} fall10]
    set matched {}
    set figures {}
    set tables [dict create]
    set simulations [dict create]
    foreach group $groups {
        lassign $group sense when rise
        set simulated [tcl::mathfunc::max {*}[lmap state [ocvolt::cell::parse_when_any $when {B CIN}] {
            lindex [dict get $found [dict get $delays $state]] 2
        }]]
        set table [lindex $rise 1 1]
        lappend matched [within $simulated $table]
        lappend figures [format "%s %s %.1f ps, ngspice %.1f ps" $sense $when [expr {$table * 1e12}] [expr {$simulated * 1e12}]]
        dict set tables $sense $when $table
        dict set simulations $sense $when $simulated
    }
    set positive [dict get $simulations positive_unate (!B&!CIN)|(B&CIN)]
    set negative [dict get $tables negative_unate (!B&CIN)|(B&!CIN)]
    list [lsort -unique $matched] [within $positive $negative] [join $figures "; "]
} -match glob -result {1 0 *}

# mux2i_2 S to Y from a deck of the test's own: S rising in each side state, 10 fF on Y
test nonunate-mux-second-sense {S rising makes Y rise with A0=1 and A1=0 and fall with A0=0 and A1=1} -body {
    set build [file join $scratch build]
    set netlist [quietly {ocvolt::extract::cell mux2i_2 $build}]
    regexp -line {^\.subckt\s+(\S+)\s+(.*)$} [ocvolt::read_text $netlist] -> subckt ports
    set lines {}
    foreach {a0 a1} {1 0 0 1} {
        lappend lines "alter @va0\[dc\] = [expr {$a0 * 1.8}]" "alter @va1\[dc\] = [expr {$a1 * 1.8}]" \
            "tran 1p 1.2n" "meas tran before find v(y) at=0.1n" "meas tran after find v(y) at=1.1n" \
            "echo \"$a0$a1 \$&before \$&after\" >> levels.txt" "destroy all"
    }
    set folder [file join $scratch mux]
    write_file [file join $folder mux.sp] "* mux2i_2 S rising in both side states
.lib \"[ocvolt::corners::models]\" tt
.include \"$netlist\"
xdut [string tolower $ports] $subckt
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vs s 0 pwl(0 0 0.2n 0 0.4n 1.8)
va0 a0 0 0
va1 a1 0 0
cy y 0 10f
.temp 25
.control
set num_threads=1
[join $lines \n]
quit
.endc
.end
"
    exec sh -c "cd '$folder' && ngspice -b mux.sp > mux.log 2>&1"
    lmap line [split [string trim [ocvolt::read_text [file join $folder levels.txt]]] \n] {
        list [lindex $line 0] [level [lindex $line 1]] [level [lindex $line 2]]
    }
} -result {{10 low high} {01 high low}}

set ocvolt::root $kept_root
removeDirectory nonunate-[pid]
cleanupTests
