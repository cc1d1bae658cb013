source [file join [file dirname [info script]] common.tcl]
package require ocvolt::characterise
package require ocvolt::extract
package require ocvolt::liberty

# a root of its own: the repository's decks and signoff, the cell files, and a fresh build
set kept_root $ocvolt::root
set scratch [makeDirectory sidestates-[pid]]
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

# delays in ps by state: {point {rise fall} point {rise fall}}
proc delays {table} {
    set delays [dict create]
    dict for {state points} $table {
        dict for {point edges} $points {
            dict set delays $state $point [lmap value $edges {expr {$value * 1e-12}}]
        }
    }
    return $delays
}

# the pick

test sidestates-pick-slower-second {state 1 slower on both edges at both points: slowest 1, fastest 0} -body {
    ocvolt::characterise::pick [delays {0 {p {100 50} q {200 80}} 1 {p {120 60} q {240 90}}}]
} -result {slowest 1 fastest 0}

test sidestates-pick-slower-first {the same delays with the states exchanged: slowest 0, fastest 1} -body {
    ocvolt::characterise::pick [delays {0 {p {120 60} q {240 90}} 1 {p {100 50} q {200 80}}}]
} -result {slowest 0 fastest 1}

test sidestates-pick-edges {state 0 slower rising and state 1 slower falling: both are slowest and both fastest} -body {
    ocvolt::characterise::pick [delays {0 {p {120 50} q {220 70}} 1 {p {100 60} q {200 90}}}]
} -result {slowest {0 1} fastest {0 1}}

# state 1 is slowest at p and state 0 at q, on both edges; state 2 is fastest everywhere
test sidestates-pick-points {a slowest state that differs from point to point adds each, and the least sum is fastest} -body {
    ocvolt::characterise::pick [delays {0 {p {100 50} q {200 80}} 1 {p {110 55} q {190 75}} 2 {p {90 40} q {150 70}}}]
} -result {slowest {0 1} fastest 2}

# state 0 is the slowest everywhere; state 1 falls fastest at p and state 2 at q, so the sums decide
# (state 1 rising by 5 ps, state 2 falling by 5 ps)
test sidestates-pick-sums {the fastest state of an edge is the one of least delay summed over the points} -body {
    ocvolt::characterise::pick [delays {0 {p {130 90} q {230 190}} 1 {p {100 80} q {205 170}} 2 {p {105 85} q {205 160}}}]
} -result {slowest 0 fastest {1 2}}

test sidestates-pick-near {state 1 slower by 0.1% everywhere is near the slowest, so state 0 stands for both} -body {
    ocvolt::characterise::pick [delays {0 {p {100 50} q {200 80}} 1 {p {100.1 50.05} q {200.2 80.08}}}]
} -result {slowest 0 fastest 0}

test sidestates-pick-past {state 1 slower by 0.6% everywhere is the slowest, and state 0 the fastest} -body {
    ocvolt::characterise::pick [delays {0 {p {100 50} q {200 80}} 1 {p {100.6 50.3} q {201.2 80.48}}}]
} -result {slowest 1 fastest 0}

test sidestates-pick-past-reversed {the same with the states exchanged} -body {
    ocvolt::characterise::pick [delays {0 {p {100.6 50.3} q {201.2 80.48}} 1 {p {100 50} q {200 80}}}]
} -result {slowest 0 fastest 1}

# state 1 is faster rising by 0.3%, within the tolerance, and state 0, already the slowest, is taken
test sidestates-pick-chosen {among states within 0.5% of the least sum, one already chosen is taken} -body {
    list [ocvolt::characterise::pick [delays {0 {p {100.3 80}} 1 {p {100 80.2}}}]] \
        [ocvolt::characterise::pick [delays {0 {p {100.6 80}} 1 {p {100 80.2}}}]]
} -result {{slowest 0 fastest 0} {slowest 0 fastest {0 1}}}

test sidestates-pick-tie {equal delays go to the state listed first, as slowest and as fastest} -body {
    ocvolt::characterise::pick [delays {1 {p {100 50}} 0 {p {100 50}}}]
} -result {slowest 0 fastest 0}

test sidestates-pick-absent {a state with no delay at a point fails} -body {
    ocvolt::characterise::pick [delays {0 {p {100 50} q {200 80}} 1 {p {120 60}}}]
} -returnCodes error -result {side state 1 has no delay at point q}

test sidestates-pick-garbled {a delay that is no number fails} -body {
    ocvolt::characterise::pick [dict create 0 {p {1e-10 5e-11}} 1 {p {1.2e-10 x}}]
} -returnCodes error -result {side state 1 has delay "x" at point p}

test sidestates-pick-none {no state at all fails} -body {
    ocvolt::characterise::pick {}
} -returnCodes error -result {no side state to pick from}

# the selection from a screen's results, on a222oi_1

proc screen_point {rise fall} {
    return [dict create rise_bad 0 cell_rise $rise rise_transition 5e-11 rise_energy 1e-15 cap_rise 1e-15 \
        fall_bad 0 cell_fall $fall fall_transition 4e-11 fall_energy 1e-15 cap_fall 1e-15]
}

# every arc of a222oi_1 in each of its nine states at two points; state 8 is the slowest rising and
# state 0 the slowest falling, state 0 the fastest rising and state 4 the fastest falling
proc screen_parsed {corner} {
    set parsed [dict create point {} leakage {}]
    foreach arc [dict get [ocvolt::cell::load a222oi_1] arcs] {
        for {set state 0} {$state < 9} {incr state} {
            set rise [expr {100 + 5 * $state}]
            set fall [expr {$state == 0 ? 80 : ($state == 4 ? 60 : 70 + $state)}]
            foreach {row column} {0 0 1 1} {
                dict set parsed point [list $corner [dict get $arc related_pin] Y $state $row $column] \
                    [screen_point [expr {($rise + 50 * $row) * 1e-12}] [expr {($fall + 30 * $row) * 1e-12}]]
            }
        }
    }
    return $parsed
}

test sidestates-selection {each arc of a222oi_1 gets its slowest and fastest states from the screen} -body {
    set selection [ocvolt::characterise::selection [ocvolt::cell::load a222oi_1] tt_025C_1v80 [screen_parsed tt_025C_1v80]]
    list [llength $selection] [lindex $selection 0] \
        [ocvolt::characterise::whens [lindex [dict get [ocvolt::cell::load a222oi_1] arcs] 0] {0 4 8}]
} -result {6 {slowest {0 8} fastest {0 4}} {A2&!B1&!B2&!C1&!C2 A2&!B1&B2&!C1&C2 A2&B1&!B2&C1&!C2}}

test sidestates-selection-single {an arc with one sensitising state needs no screen and gets no fastest group} -body {
    ocvolt::characterise::selection [ocvolt::cell::load nand2_1] tt_025C_1v80 [dict create point {} leakage {}]
} -result {{slowest 0 fastest {}} {slowest 0 fastest {}}}

test sidestates-selection-absent {a state missing from the screen fails and names the arc} -body {
    set parsed [screen_parsed tt_025C_1v80]
    foreach {row column} {0 0 1 1} {
        dict unset parsed point [list tt_025C_1v80 B1 Y 3 $row $column]
    }
    ocvolt::characterise::selection [ocvolt::cell::load a222oi_1] tt_025C_1v80 $parsed
} -returnCodes error -result {screening a222oi_1 at tt_025C_1v80: B1 to Y has 8 of its 9 side states}

test sidestates-selection-bad {a screening point whose edge failed runs that arc in every state and marks it failed} -body {
    set parsed [screen_parsed tt_025C_1v80]
    dict set parsed point {tt_025C_1v80 C2 Y 5 1 1} fall_bad 1
    set selection [ocvolt::characterise::selection [ocvolt::cell::load a222oi_1] tt_025C_1v80 $parsed]
    list [lindex $selection 4] [lindex $selection 5]
} -result {{slowest {0 8} fastest {0 4}} {slowest {0 1 2 3 4 5 6 7 8} fastest {} failed {the screening point tt_025C_1v80 C2 Y 5 1 1 has no fall value}}}

# state 3 rises fastest at both corners; state 4 falls fastest at tt by 1%, state 3 at ss by 1.1%,
# and over both corners state 3 by 0.5%, just past the tolerance
test sidestates-joint-fastest {the fastest states are picked from every corner's screen together, and a failed corner is left out} -body {
    set tt [list [dict create failed {} delays [delays {0 {p {120 80}} 3 {p {110 70.7}} 4 {p {112 70}}}]] {failed {} delays {}}]
    set ss [list [dict create failed {} delays [delays {0 {p {360 200}} 3 {p {330 180}} 4 {p {335 182}}}]] {failed {} delays {}}]
    set ff [list [dict create failed {no value} delays [delays {0 {p {50 40}} 3 {p {60 30}} 4 {p {60 20}}}]] {failed {} delays {}}]
    list [ocvolt::characterise::joint_fastest [dict create tt_025C_1v80 $tt ss_n40C_1v28 $ss]] \
        [ocvolt::characterise::joint_fastest [dict create tt_025C_1v80 $tt ss_n40C_1v28 $ss ff_100C_1v95 $ff]] \
        [ocvolt::characterise::joint_fastest [dict create tt_025C_1v80 $tt]]
} -result {{3 {}} {3 {}} {{3 4} {}}}

test sidestates-chosen-points {the states of two corners are joined, arc by arc and in order} -body {
    ocvolt::characterise::chosen_points [list \
        {{slowest {8} fastest {0 4}} {slowest 0 fastest {}}} \
        {{slowest {0 8} fastest {3}} {slowest 0 fastest {}}}] {{0 0} {1 1}}
} -result {{0 0} {{0 0} {1 1}} {0 3} {{0 0} {1 1}} {0 4} {{0 0} {1 1}} {0 8} {{0 0} {1 1}} {1 0} {{0 0} {1 1}}}

# the state written at each point of a table without when: state 1 lies within 0.5% of the slowest at
# three of four points, state 0 is slower than it by 0.3% at p and by 0.6% at r
test sidestates-written-states {one state through the table, and another only where it is slower by more than 0.5%} -body {
    ocvolt::characterise::written_states {p {0 100.3 1 100.0} q {0 99.0 1 100.0} t {0 98.0 1 100.0} r {0 100.6 1 100.0}}
} -result {p 1 q 1 t 1 r 0}

test sidestates-written-states-reversed {the same with the states exchanged} -body {
    ocvolt::characterise::written_states {p {1 100.3 0 100.0} q {1 99.0 0 100.0} t {1 98.0 0 100.0} r {1 100.6 0 100.0}}
} -result {p 0 q 0 t 0 r 1}

test sidestates-written-states-tie {states equal everywhere give the state listed first} -body {
    ocvolt::characterise::written_states {p {1 100.0 0 100.0} q {1 90.0 0 90.0}}
} -result {p 0 q 0}

# the tables as assembled: the default holds the slowest simulated state of each edge at each point,
# and each fastest state has its own tables under its when
proc assembled_a222oi {{selection {}}} {
    set cell [ocvolt::cell::load a222oi_1]
    set parsed [dict create point {} leakage {}]
    set arcindex 0
    foreach arc [dict get $cell arcs] {
        foreach state {0 4 8} rise {100 95 130} fall {90 60 70} {
            foreach row {0 1} {
                foreach column {0 1} {
                    set grow [expr {10 * $row + 20 * $column}]
                    dict set parsed point [list tt_025C_1v80 [dict get $arc related_pin] Y $state $row $column] \
                        [screen_point [expr {($rise + $grow) * 1e-12}] [expr {($fall + $grow) * 1e-12}]]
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
    if {![llength $selection]} {
        set selection [lrepeat 6 {slowest {0 8} fastest {0 4}}]
    }
    set grid {index_1 {1e-11 1e-10} index_2 {1e-15 1e-14}}
    return [ocvolt::characterise::assemble $cell kit tt_025C_1v80 $grid $parsed deck $selection]
}

test sidestates-assemble {A1 to Y: the default takes state 8 rising and state 0 falling, each fastest state its own} -body {
    set results [assembled_a222oi]
    set groups [lmap timing [dict get $results timing] {
        expr {[dict get $timing related_pin] eq "A1" ? [list [dict get $timing when] \
            [lmap value [lindex [dict get $timing cell_rise] 1] {expr {round($value * 1e12)}}] \
            [lmap value [lindex [dict get $timing cell_fall] 1] {expr {round($value * 1e12)}}]] : [continue]}
    }]
    list [llength [dict get $results timing]] $groups [lindex [dict get $results side_states] 0]
} -result {18 {{{} {140 160} {100 120}} {A2&!B1&!B2&!C1&!C2 {110 130} {100 120}} {A2&!B1&B2&!C1&C2 {105 125} {70 90}}} {related_pin A1 pin Y simulated {A2&!B1&!B2&!C1&!C2 A2&!B1&B2&!C1&C2 A2&B1&!B2&C1&!C2} slowest {A2&!B1&!B2&!C1&!C2 A2&B1&!B2&C1&!C2} fastest {A2&!B1&!B2&!C1&!C2 A2&!B1&B2&!C1&C2}}}

# the refinement's series: A1 to Y of lvt a222oi_1 at ff_100C_1v95 in states 0, 4 and 8 on two rows
# and two columns, with state 8 slowest rising and state 0 slowest falling
test sidestates-refine-values {the refinement judges the table without when and each fastest group as series of their own} -body {
    set path [file join $scratch refine-results.txt]
    set lines {}
    foreach state {0 4 8} rise {100 95 130} fall {90 60 70} {
        foreach {row column} {0 0 0 1 1 0 1 1} {
            set grow [expr {10 * $row + 20 * $column}]
            set values [screen_point [expr {($rise + $grow) * 1e-12}] [expr {($fall + $grow) * 1e-12}]]
            lappend lines "point ff_100C_1v95 A1 Y $state $row $column $values"
        }
    }
    write_file $path "[join $lines \n]\nend\n"
    set plan [dict create base a222oi_1 jobs [list [dict create key one flavour lvt]] \
        selections [dict create lvt [dict create ff_100C_1v95 [lrepeat 6 {slowest {0 8} fastest {0 4}}]]]]
    set values [ocvolt::characterise::refine_values $plan [dict create one $path]]
    set series {lvt ff_100C_1v95 A1 Y}
    list [llength [dict keys $values]] \
        [expr {round(1e12 * [dict get $values [list {*}$series slowest cell_rise] {1 1}])}] \
        [expr {round(1e12 * [dict get $values [list {*}$series slowest cell_fall] {1 1}])}] \
        [expr {round(1e12 * [dict get $values [list {*}$series A2&!B1&!B2&!C1&!C2 cell_rise] {1 1}])}] \
        [expr {round(1e12 * [dict get $values [list {*}$series A2&!B1&B2&!C1&C2 cell_fall] {0 1}])}]
} -cleanup {
    file delete [file join $scratch refine-results.txt]
} -result {12 160 120 130 80}

test sidestates-assemble-failed {an arc whose screen failed leaves its cell out at that corner with the reason} -body {
    set selection [lrepeat 6 {slowest {0 8} fastest {0 4}}]
    lset selection 5 {slowest {0 4 8} fastest {} failed {the screening point tt_025C_1v80 C2 Y 5 1 1 has no fall value}}
    dict get [assembled_a222oi $selection] missing
} -result {{screen {C2 to Y: the screening point tt_025C_1v80 C2 Y 5 1 1 has no fall value}}}

# a222oi_1 characterised in the kit flavour at tt_025C_1v80 on three slews and three loads of the
# kit's index, and written; OpenSTA and a deck of the test's own then time A1 to Y

set slews {1e-11 1.22474e-10 1.5e-09}
set loads {5e-16 5.74143e-15 6.59279e-14}

proc build_a222oi {} {
    global scratch slews loads
    set build [file join $scratch build]
    if {[file exists [file join $build lib tt_025C_1v80 ocvolt_hd_kit__tt_025C_1v80.lib]]} {
        return [file join $build lib tt_025C_1v80 ocvolt_hd_kit__tt_025C_1v80.lib]
    }
    ocvolt::write_dict [file join $scratch cells grids a222oi_1.tcl] "three slews and three loads of the kit's index of a222oi_1" \
        [dict create index_1 $slews index_2 $loads]
    quietly {
        ocvolt::extract::cell a222oi_1 $build
        ocvolt::characterise::run {a222oi_1} {kit} {tt_025C_1v80} 4
    }
    write_file [file join $scratch pending] ""
    quietly {
        ocvolt::liberty::main -folder $build -pending [file join $scratch pending] -corners tt_025C_1v80 -flavours kit
    }
    return [file join $build lib tt_025C_1v80 ocvolt_hd_kit__tt_025C_1v80.lib]
}

# arrival of Y rising from A1 in OpenSTA, in seconds, on the longest and on the shortest path
proc sta_arrivals {library slew load {roundtrip 0}} {
    global scratch
    set folder [file join $scratch sta]
    file mkdir $folder
    write_file [file join $folder one.v] "module one (A1, A2, B1, B2, C1, C2, Y);
  input A1, A2, B1, B2, C1, C2;
  output Y;
  sky130_fd_sc_hd__a222oi_1 u1 (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .C1(C1), .C2(C2), .Y(Y));
endmodule
"
    set arrivals {}
    foreach delay {max min} {
        write_file [file join $folder $delay.sta] "read_liberty [file normalize $library]
read_verilog [file join $folder one.v]
link_design one
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual \[all_inputs\]
set_output_delay 0 -clock virtual \[all_outputs\]
set_input_transition [expr {$slew * 1e9}] \[all_inputs\]
set_load [expr {$load * 1e12}] \[get_ports Y\]
[expr {$roundtrip ? "write_sdf -digits 6 [file join $folder one.sdf]\nread_sdf [file join $folder one.sdf]" : ""}]
report_checks -from \[get_ports A1\] -rise_to \[get_ports Y\] -path_delay $delay -digits 5
"
        if {[catch {exec sta -no_init -no_splash -exit [file join $folder $delay.sta] 2>@1} log]} {
            error "sta failed: $log"
        }
        if {![regexp {(-?[0-9.]+)\s+data arrival time} $log -> arrival]} {
            error "no data arrival time in:\n$log"
        }
        lappend arrivals [expr {$arrival * 1e-9}]
    }
    return $arrivals
}

# Y rising from A1 falling in each of the nine side states, from a deck of the test's own with the
# kit's combined models and a fixed time step
proc spice_delays {slew load} {
    global scratch
    set folder [file join $scratch second]
    file mkdir $folder
    set netlist [file join $scratch build netlists sky130_fd_sc_hd__a222oi_1.spice]
    set models [ocvolt::corners::models]
    set ramp [expr {$slew / 0.6}]
    set runs {}
    set index 0
    foreach side [dict get [lindex [dict get [ocvolt::cell::load a222oi_1] arcs] 0] side_states] {
        set lines {}
        dict for {pin level} $side {
            lappend lines "alter v[string tolower $pin] dc = [expr {$level * 1.8}]"
        }
        lappend lines "tran 0.2p [expr {0.2e-9 + $ramp + 3e-9}]" \
            "meas tran tin when v(a1)=0.9 fall=1" "meas tran tout when v(y)=0.9 rise=1" \
            "echo \"$index \$&tout \$&tin\" >> delays.txt" "destroy all"
        lappend runs [join $lines \n]
        incr index
    }
    write_file [file join $folder second.sp] "* a222oi_1 A1 falling to Y rising in every side state
.lib \"$models\" tt
.include \"$netlist\"
xdut a1 a2 b1 b2 c1 c2 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a222oi_1
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
va1 a1 0 pwl(0 1.8 0.2n 1.8 [expr {0.2e-9 + $ramp}] 0)
va2 a2 0 0
vb1 b1 0 0
vb2 b2 0 0
vc1 c1 0 0
vc2 c2 0 0
cy y 0 $load
.temp 25
.control
set num_threads=1
[join $runs \n]
quit
.endc
.end
"
    file delete [file join $folder delays.txt]
    exec sh -c "cd '$folder' && ngspice -b second.sp > second.log 2>&1"
    set delays {}
    foreach line [split [string trim [ocvolt::read_text [file join $folder delays.txt]]] \n] {
        lassign $line state out in
        lappend delays [expr {$out - $in}]
    }
    if {[llength $delays] != 9} {
        error "the second simulation gave [llength $delays] of 9 delays"
    }
    return $delays
}

proc within {reference value} {
    return [expr {abs($value - $reference) <= max(0.05 * abs($reference), 2e-12)}]
}

# review case R2-1: the shortest path must take the fastest state, not the slowest
test sidestates-r2-1 {OpenSTA's min and max paths through A1 take the fastest and the slowest state, as ngspice gives them} -body {
    set library [build_a222oi]
    lassign [sta_arrivals $library [lindex $slews 1] [lindex $loads 1]] longest shortest
    set delays [spice_delays [lindex $slews 1] [lindex $loads 1]]
    set slowest [tcl::mathfunc::max {*}$delays]
    set fastest [tcl::mathfunc::min {*}$delays]
    set spread [expr {$slowest - $fastest}]
    list [within $slowest $longest] [within $fastest $shortest] \
        [expr {abs(($longest - $shortest) - $spread) <= max(0.05 * $spread, 2e-12)}] [expr {$spread > 10e-12}] \
        [format "sta %.1f %.1f ps, ngspice %.1f %.1f ps" [expr {$longest * 1e12}] [expr {$shortest * 1e12}] \
            [expr {$slowest * 1e12}] [expr {$fastest * 1e12}]]
} -match glob -result {1 1 1 1 *}

# OpenSTA writes an SDF IOPATH for every group of A1 to Y and reads them back in order, so without
# sdf_cond on the when groups, or with the table without when written first, the default's delay
# replaces the fastest state's and the shortest path grows to the longest
test sidestates-sdf {after an SDF written and read back, the min and max paths through A1 are unchanged} -body {
    set library [build_a222oi]
    set before [sta_arrivals $library [lindex $slews 1] [lindex $loads 1]]
    set after [sta_arrivals $library [lindex $slews 1] [lindex $loads 1] 1]
    list [expr {abs([lindex $after 0] - [lindex $before 0]) < 0.1e-12}] \
        [expr {abs([lindex $after 1] - [lindex $before 1]) < 0.1e-12}] \
        [format "before %.2f %.2f ps, after %.2f %.2f ps" {*}[lmap value [concat $before $after] {expr {$value * 1e12}}]]
} -match glob -result {1 1 *}

# A1 falling at 10 ps into 65.9 fF pulls Y up through A1's PMOS in series with the B and C pairs.
# With B1B2 and C1C2 at 00 both pairs conduct in parallel, with 01 one device each, and all six
# PMOS are 1 um wide, so the series resistance is R + R/2 + R/2 = 2R against 3R, and the load's
# share of the delay grows by 3/2. The default table holds the slowest state and the group under
# !B1&!B2&!C1&!C2 the fastest, so their ratio must be near 1.5, and a swapped pair gives 0.67.
test sidestates-hand-ratio {the slowest over the fastest state of Y rising from A1 is near 1.5 from the PMOS resistances} -body {
    set library [ocvolt::liberty::read_library [build_a222oi]]
    set cell [lindex [ocvolt::liberty::groups $library cell sky130_fd_sc_hd__a222oi_1] 0]
    set pin [lindex [ocvolt::liberty::groups $cell pin Y] 0]
    set tables [dict create]
    foreach timing [ocvolt::liberty::groups $pin timing] {
        if {[ocvolt::liberty::attribute $timing related_pin] ne "A1"} continue
        set when [expr {[catch {ocvolt::liberty::attribute $timing when} value] ? "" : $value}]
        set rise [lindex [ocvolt::liberty::groups $timing cell_rise] 0]
        dict set tables $when [lindex [ocvolt::liberty::values $rise] 0 2]
    }
    set ratio [expr {[dict get $tables ""] / [dict get $tables A2&!B1&!B2&!C1&!C2]}]
    list [expr {abs($ratio - 1.5) <= 0.15 * 1.5}] [format %.3f $ratio]
} -match glob -result {1 *}

# the screen a grid records

proc recorded_case {change corners {rule {}}} {
    global scratch
    set build [file join $scratch recorded]
    quietly {ocvolt::extract::cell a222oi_1 $build}
    set path [file join $build netlists sky130_fd_sc_hd__a222oi_1.spice]
    set cell [ocvolt::cell::load a222oi_1]
    set keys [lmap job [ocvolt::characterise::screen_jobs $cell $path kit [ocvolt::characterise::refine_corners]] {dict get $job key}]
    if {$change} {
        lset keys 0 [string reverse [lindex $keys 0]]
    }
    set grid [file join $scratch cells grids a222oi_1.tcl]
    set kept [expr {[file exists $grid] ? [ocvolt::read_text $grid] : ""}]
    ocvolt::write_dict $grid "test grid" [dict create index_1 {1e-11 1.5e-9} index_2 {5e-16 6.6e-14} \
        screens [dict create kit [dict create keys $keys selection {tt_025C_1v80 recorded} \
            rule [expr {$rule eq "" ? [ocvolt::characterise::selection_rule] : $rule}]]]]
    try {
        set entry [ocvolt::characterise::recorded_screen a222oi_1 kit $path $corners]
    } finally {
        if {$kept eq ""} {
            file delete $grid
        } else {
            write_file $grid $kept
        }
    }
    return [expr {[dict size $entry] ? [dict get $entry selection] : "none"}]
}

test sidestates-recorded {a screen recorded with the keys of the decks written now is taken from the grid} -body {
    recorded_case 0 [ocvolt::characterise::refine_corners]
} -result {tt_025C_1v80 recorded}

test sidestates-recorded-keys {a recorded screen whose keys differ is run again} -body {
    recorded_case 1 [ocvolt::characterise::refine_corners]
} -result none

test sidestates-recorded-subset {a run at one of the grid's corners takes the recorded screen} -body {
    recorded_case 0 {tt_025C_1v80}
} -result {tt_025C_1v80 recorded}

test sidestates-recorded-corners {a run at a corner that the grid lacks screens again} -body {
    recorded_case 0 {tt_025C_1v80 ss_n40C_1v10}
} -result none

test sidestates-recorded-rule {a screen whose states another selection rule chose is run again} -body {
    recorded_case 0 [ocvolt::characterise::refine_corners] [string repeat 0 64]
} -result none

set ocvolt::root $kept_root
removeDirectory sidestates-[pid]
cleanupTests
