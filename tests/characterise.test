source [file join [file dirname [info script]] common.tcl]
package require ocvolt::characterise
package require ocvolt::extract

# a root of its own: the repository's decks, cells and signoff, and a fresh build
set kept_root $ocvolt::root
set scratch [makeDirectory characterise-[pid]]
foreach name {decks cells signoff} {
    file link -symbolic [file join $scratch $name] [file join $root $name]
}
set ocvolt::root $scratch

# figures against bounds: {target fraction ?floor?}, {> limit}, number, or an exact word
proc figures_match {expected actual} {
    if {[catch {dict size $actual}] || [dict keys $actual] ne [dict keys $expected]} {
        return 0
    }
    dict for {name bound} $expected {
        set value [dict get $actual $name]
        if {[llength $bound] == 1 && $bound ne "number"} {
            if {$value ne $bound} {
                return 0
            }
            continue
        }
        if {![string is double -strict $value]} {
            return 0
        }
        if {[lindex $bound 0] eq ">"} {
            if {$value <= [lindex $bound 1]} {
                return 0
            }
        } elseif {$bound ne "number"} {
            lassign $bound target fraction floor
            if {abs($value - $target) > max($fraction * abs($target), $floor eq "" ? 0 : $floor)} {
                return 0
            }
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

# the netlist reader takes transistors and capacitors only, so a test cell's dict is made here
proc case_netlist {name} {
    set path [file join $::cases characterise $name.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> subckt ports
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match -nocase x* $line]} {
            lappend devices [ocvolt::netlist::device [regexp -all -inline {\S+} $line] $path $number]
        }
    }
    return [dict create subckt $subckt ports $ports devices $devices text $text]
}

proc test_cell {name} {
    return [dict create name $name inputs {A} outputs {Y} function {Y !A} support 0 \
        arcs [ocvolt::cell::arcs {A} {Y !A}]]
}

# one session of a test cell at one operating point, on the {arc state} -> {slew load} points given, run
# and parsed, its deck rewritten by patch if given
proc run_session {cell netlist corner points leakage {patch {}}} {
    set plan [dict create corners [list [ocvolt::corners::get $corner]] points [dict create $corner $points] \
        leakage $leakage purpose test]
    lassign [ocvolt::deck::session $cell $netlist $plan] deck modelfiles
    if {[llength $patch]} {
        set deck [{*}$patch $deck]
    }
    set key [ocvolt::cache::key $deck [dict get $netlist text] $modelfiles]
    set job [dict create key $key deck $deck netlist [dict get $netlist text] \
        label "[dict get $netlist subckt] test" points 1]
    set results [quietly {ocvolt::runner::run test [list $job] 1}]
    return [ocvolt::characterise::parse [dict get $results $key]]
}

# two of inv_1's kit index values on each axis
set grid {index_1 {2.30506e-11 1.22474e-10} index_2 {1.33517e-15 9.52062e-15}}

# the same loads with a slowest slew of 1.5 ns, a ramp of 2.5 ns
set slow_grid {index_1 {2.30506e-11 1.5e-9} index_2 {1.33517e-15 9.52062e-15}}

proc every_point {grid} {
    return [dict create {0 0} [ocvolt::characterise::grid_points $grid]]
}

# the result key of a grid point of A to Y
proc grid_key {corner grid row column {state 0}} {
    return [list $corner A Y $state {*}[ocvolt::characterise::point_key \
        [lindex [dict get $grid index_1] $row] [lindex [dict get $grid index_2] $column]]]
}

# the levels of Y and A at the end of each edge's charge window, added to the point's results
proc window_deck {deck} {
    set windows [regsub -all -line {^meas tran qi integ i\(\S+\) from=\S+ to=(\S+)$} $deck {&
meas tran output_end find v(y) at=\1
meas tran input_end find v(a) at=\1
set output_endv = "$\&output_end"
set input_endv = "$\&input_end"} deck]
    set results [regsub -all -line {^(set result\d = "(rise|fall)_bad [^"]*)"$} $deck \
        {\1 \2_output_end $output_endv \2_input_end $input_endv"} deck]
    if {$windows == 0 || $results != $windows} {
        error "the deck has $windows charge windows (\"meas tran qi integ ...\") and $results edge results to extend"
    }
    return $deck
}

proc missing_items {results} {
    set missing [dict get $results missing]
    return [expr {[llength $missing] ? $missing : "none"}]
}

proc point_figures {parsed key names} {
    set values [dict get $parsed point $key]
    set figures [dict create]
    foreach name $names {
        dict set figures $name [dict get $values $name]
    }
    return $figures
}

# pin capacitance

test characterise-pin-capacitance {a 2 fF capacitor on A reads 2 fF on both edges} -body {
    set centre [grid_key tt_025C_1v80 $grid 1 1]
    set parsed [run_session [test_cell pin_capacitor] [case_netlist pin_capacitor] tt_025C_1v80 \
        [dict create {0 0} [list [lrange $centre 4 5]]] 0]
    set values [dict get $parsed point $centre]
    dict create rise_bad [dict get $values rise_bad] fall_bad [dict get $values fall_bad] \
        cap_rise [dict get $values cap_rise] cap_fall [dict get $values cap_fall]
} -match figures -result {rise_bad 0 fall_bad 0 cap_rise {2e-15 0.02} cap_fall {2e-15 0.02}}

# Ca 1 fF on A, and Cb 2 fF through a switch that is on while A is below half the supply
proc switched_capacitance {name grid} {
    set cell [test_cell $name]
    set parsed [run_session $cell [case_netlist $name] tt_025C_1v80 [every_point $grid] 1 window_deck]
    set results [ocvolt::characterise::assemble $cell kit tt_025C_1v80 [list $grid] $parsed test]
    set figures [dict create missing [missing_items $results]]
    foreach edge {rise fall} {
        dict set figures cap_$edge [dict get $results capacitance A $edge]
    }
    dict for {item value} [point_figures $parsed [grid_key tt_025C_1v80 $grid 1 1] {rise_input_end fall_input_end}] {
        dict set figures centre_$item $value
    }
    return $figures
}

test characterise-pin-capacitance-switched {Ca 1 fF and Cb 2 fF switched: rise (Ca + Cb/2) = 2 fF, fall (Ca + Cb) = 3 fF, through assemble} -body {
    switched_capacitance pin_capacitance_switch $grid
} -match figures -result {missing none cap_rise {2e-15 0.02} cap_fall {3e-15 0.02}
    centre_rise_input_end {0 0 0.018} centre_fall_input_end {1.8 0.01}}

# a ramp of 2.5 ns into an output of about 146 ps slew, so the charge window must reach the ramp's end
test characterise-pin-capacitance-slow-ramp {the same cell at a 1.5 ns slew: rise 2 fF, fall 3 fF, A at its rail at the window's end} -body {
    switched_capacitance pin_capacitance_switch $slow_grid
} -match figures -result {missing none cap_rise {2e-15 0.02} cap_fall {3e-15 0.02}
    centre_rise_input_end {0 0 0.018} centre_fall_input_end {1.8 0.01}}

# the switched capacitors, a 1 kohm inverter with 1 fF on Y, and a crowbar of 100 kohm from VPWR to
# VGND that conducts while A is between 0.3 V and 1.5 V, for two thirds of the ramp. Both energies
# hold vdd^2/100k over that time, and the output rise adds 1 fF * vdd^2.
proc crowbar_figures {point} {
    set cell [test_cell pin_capacitance_crowbar]
    set parsed [run_session $cell [case_netlist pin_capacitance_crowbar] tt_025C_1v80 [every_point $::slow_grid] \
        1 window_deck]
    set results [ocvolt::characterise::assemble $cell kit tt_025C_1v80 [list $::slow_grid] $parsed test]
    lassign $point row column
    set key [grid_key tt_025C_1v80 $::slow_grid $row $column]
    set figures [dict create missing [missing_items $results]]
    foreach table {rise_energy fall_energy} {
        dict set figures $table [lindex [dict get [lindex [dict get $results timing] 0] $table] $row $column]
    }
    if {$point eq {1 1}} {
        foreach edge {rise fall} {
            dict set figures cap_$edge [dict get $results capacitance A $edge]
        }
    } else {
        dict for {name value} [point_figures $parsed $key {cap_rise cap_fall}] {
            dict set figures $name $value
        }
    }
    dict for {name value} [point_figures $parsed $key {rise_input_end fall_input_end}] {
        dict set figures $name $value
    }
    return $figures
}

# ramp 38.4 ps: crowbar 3.24e-5 W for 25.6 ps, 0.830 fJ
test characterise-crowbar-fast-ramp {crowbar cell at 23 ps and 9.5 fF: rise energy 4.07 fJ, fall 0.830 fJ, caps 2 fF and 3 fF} -body {
    crowbar_figures {0 1}
} -match figures -result {missing none rise_energy {4.0698e-15 0.02} fall_energy {8.2982e-16 0.02}
    cap_rise {2e-15 0.02} cap_fall {3e-15 0.02} rise_input_end {0 0 0.018} fall_input_end {1.8 0.01}}

# ramp 2.5 ns: crowbar 3.24e-5 W for 1.667 ns, 54.0 fJ, and the output settles over 1 ns before the ramp ends
test characterise-crowbar-slow-ramp {crowbar cell at 1.5 ns and 9.5 fF: rise energy 57.24 fJ, fall 54.0 fJ, caps 2 fF and 3 fF} -body {
    crowbar_figures {1 1}
} -match figures -result {missing none rise_energy {5.724e-14 0.02} fall_energy {5.4e-14 0.02}
    cap_rise {2e-15 0.02} cap_fall {3e-15 0.02} rise_input_end {0 0 0.018} fall_input_end {1.8 0.01}}

# energy

# an inverter of two switches of 10 kohm, with C2 1 fF from Y to VGND and R1 1 kohm and C1 3 fF in
# series from Y to VPWR: VPWR delivers (C2 + load) * vdd on an output rise and C1 * vdd on a fall
test characterise-energy-switched-inverter {rise C2*vdd^2 = 3.24 fJ, fall C1*vdd^2 = 9.72 fJ at every point, Y settled at each window's end} -body {
    set parsed [run_session [test_cell energy_inverter] [case_netlist energy_inverter] tt_025C_1v80 \
        [every_point $grid] 0 window_deck]
    set figures [dict create]
    foreach point {{0 0} {0 1} {1 0} {1 1}} {
        dict for {name value} [point_figures $parsed [grid_key tt_025C_1v80 $grid {*}$point] \
            {rise_bad fall_bad rise_energy fall_energy rise_output_end fall_output_end}] {
            dict set figures [join $point ""]/$name $value
        }
    }
    return $figures
} -match figures -result [concat {*}[lmap point {00 01 10 11} {
    list $point/rise_bad 0 $point/fall_bad 0 $point/rise_energy {3.24e-15 0.02} $point/fall_energy {9.72e-15 0.02} \
        $point/rise_output_end {1.8 0.002} $point/fall_output_end {0 0 0.0036}
}]]

# leakage

proc resistor_leakage {name} {
    set cell [test_cell $name]
    set parsed [run_session $cell [case_netlist $name] tt_025C_1v80 {} 1]
    set figures [dict create]
    foreach vector [ocvolt::cell::vectors {A}] {
        set key [list tt_025C_1v80 [dict get $vector A]]
        set state [ocvolt::characterise::leakage_state $key [dict get $parsed leakage $key] {A} $vector 1.8]
        set when [dict get $state when]
        foreach item {power gate junction balance} {
            dict set figures $when/$item [dict get $state $item]
        }
        dict set figures $when/failed [expr {[dict exists $state failed] ? [dict get $state failed] : "none"}]
    }
    return $figures
}

set resistor_bounds {}
foreach when {!A A} {
    lappend resistor_bounds $when/power {3.24e-9 0.01} $when/gate {0 0 1e-18} \
        $when/junction {0 0 1e-18} $when/balance {0 0 1.8e-11} $when/failed none
}

# Y is tied to VGND through 1 Gohm, which draws nothing, because the runner fails an operating point
# with a node that has no DC path
test leakage-resistor {1 Gohm from VPWR to VGND leaks vdd^2/R in every state} -body {
    resistor_leakage leakage_resistor
} -match figures -result $resistor_bounds

# the leakage deck reads gate and junction currents from the cell's devices, so this
# cell has one that carries no current
test leakage-resistor-device {the same resistor beside one device with all four terminals on VGND} -body {
    resistor_leakage leakage_resistor_device
} -match figures -result $resistor_bounds

# the drain and source junction currents of X0, read apart beside the deck's own figures
proc junction_deck {deck} {
    set reading [string map {INSTANCE @m.xdut.x0.msky130_fd_pr__nfet_01v8} {let drain_junction = INSTANCE[ibd]
let source_junction = INSTANCE[ibs]
\1 drain $\&drain_junction source $\&source_junction\2}]
    set count [regsub -all -line {^(echo "leakage [^"]*)(" >> results.txt)$} $deck $reading deck]
    if {$count == 0} {
        error "the deck has no leakage line to extend (echo \"leakage ...\" >> results.txt)"
    }
    return $deck
}

# one nfet with drain, gate and source on VPWR and its body on VNB: all that VPWR delivers crosses
# the two junctions, and none the channel. Y is tied to VGND through 1 Gohm, because a node held by
# capacitors alone sends the operating point to ngspice's transient fallback, which leaves junction
# charging current in the source currents.
test leakage-parts-junction {nfet with d, g and s on VPWR at ff_100C_1v95: junction = supply = |ibd| + |ibs|, subthreshold and gate 0} -body {
    set vdd 1.95
    set parsed [run_session [test_cell leakage_junction] [case_netlist leakage_junction] ff_100C_1v95 \
        {} 1 junction_deck]
    set figures [dict create]
    foreach vector [ocvolt::cell::vectors {A}] {
        set raw [dict get $parsed leakage [list ff_100C_1v95 [dict get $vector A]]]
        set state [ocvolt::characterise::leakage_state {} $raw {A} $vector $vdd]
        set when [dict get $state when]
        set supply [expr {-[dict get $raw vpwr] - [dict get $raw vpb]}]
        set device [expr {abs([dict get $raw drain]) + abs([dict get $raw source])}]
        dict set figures $when/failed [expr {[dict exists $state failed] ? [dict get $state failed] : "none"}]
        dict set figures $when/supply $supply
        dict set figures $when/device_to_supply [expr {$device / $supply}]
        dict set figures $when/power_to_device [expr {[dict get $state power] / ($vdd * $device)}]
        dict set figures $when/current_to_device [expr {[dict get $state current] / $device}]
        dict set figures $when/junction_to_supply [expr {[dict get $state junction] / $supply}]
        dict set figures $when/subthreshold_to_supply [expr {[dict get $state subthreshold] / $supply}]
        dict set figures $when/gate [dict get $state gate]
        dict set figures $when/drain_share [expr {abs([dict get $raw drain]) / $device}]
        dict set figures $when/source_share [expr {abs([dict get $raw source]) / $device}]
    }
    return $figures
} -match figures -result [concat {*}[lmap when {!A A} {
    list $when/failed none $when/supply {> 1e-12} $when/device_to_supply {1 0.01} $when/power_to_device {1 0.01} \
        $when/current_to_device {1 0.01} $when/junction_to_supply {1 0.01} $when/subthreshold_to_supply {0 0 0.01} \
        $when/gate {0 0 1e-18} $when/drain_share {> 0.1} $when/source_share {> 0.1}
}]]

proc input_leakage {name} {
    set parsed [run_session [test_cell $name] [case_netlist $name] tt_025C_1v80 {} 1]
    set figures [dict create]
    foreach vector [ocvolt::cell::vectors {A}] {
        set raw [dict get $parsed leakage [list tt_025C_1v80 [dict get $vector A]]]
        set state [ocvolt::characterise::leakage_state {} $raw {A} $vector 1.8]
        set when [dict get $state when]
        dict set figures $when/failed [expr {[dict exists $state failed] ? [dict get $state failed] : "none"}]
        foreach item {power current subthreshold gate junction} {
            dict set figures $when/$item [dict get $state $item]
        }
    }
    return $figures
}

proc input_bounds {drawing} {
    set bounds {}
    foreach when {!A A} {
        if {$when eq $drawing} {
            lappend bounds $when/failed none $when/power {3.24e-9 0.01} $when/current {1.8e-9 0.01} \
                $when/subthreshold {1.8e-9 0.01}
        } else {
            lappend bounds $when/failed none $when/power {0 0 1e-15} $when/current {0 0 1e-15} \
                $when/subthreshold {0 0 1e-15}
        }
        lappend bounds $when/gate {0 0 1e-18} $when/junction {0 0 1e-18}
    }
    return $bounds
}

test leakage-parts-input-ground {1 Gohm from A to VGND: in A the input source delivers vdd/R, power 3.24 nW, current and subthreshold 1.8 nA; in !A all 0} -body {
    input_leakage leakage_input_ground
} -match figures -result [input_bounds A]

test leakage-parts-input-supply {1 Gohm from A to VPWR: in !A VPWR delivers vdd/R into the input, power 3.24 nW, current and subthreshold 1.8 nA; in A all 0} -body {
    input_leakage leakage_input_supply
} -match figures -result [input_bounds !A]

# leakage balance of nor3_1

proc nor3_netlist {} {
    set path [file join $::scratch build netlists sky130_fd_sc_hd__nor3_1.spice]
    if {![file exists $path]} {
        ocvolt::extract::cell nor3_1 [file join $::scratch build]
    }
    return $path
}

test leakage-balance-nor3-ff {nor3_1 at ff_100C_1v95: the currents balance, VPB carries a share of the power} -body {
    set cell [ocvolt::cell::load nor3_1]
    set jobs [ocvolt::characterise::jobs $cell [nor3_netlist] leakage {ff_100C_1v95} {} 1]
    set results [quietly {ocvolt::runner::run test $jobs 1}]
    set parsed [ocvolt::characterise::parse [dict get $results [dict get [lindex $jobs 0] key]]]
    set vdd 1.95
    set figures [dict create]
    foreach bits {111 110} {
        set vector [dict create A [string index $bits 0] B [string index $bits 1] C [string index $bits 2]]
        set raw [dict get $parsed leakage [list ff_100C_1v95 $bits]]
        set state [ocvolt::characterise::leakage_state $bits $raw {A B C} $vector $vdd]
        set when [dict get $state when]
        set power [dict get $state power]
        dict set figures $when/failed [expr {[dict exists $state failed] ? [dict get $state failed] : "none"}]
        dict set figures $when/balance [dict get $state balance]
        dict set figures $when/power $power
        dict set figures $when/vpb_share [expr {-$vdd * [dict get $raw vpb] / $power}]
    }
    return $figures
} -match figures -result {
    A&B&C/failed none A&B&C/balance {0 0 1e-12} A&B&C/power number A&B&C/vpb_share {> 0.01}
    A&B&!C/failed none A&B&!C/balance {0 0 1e-12} A&B&!C/power number A&B&!C/vpb_share {> 0.01}
}

# made-up currents: VPWR and VPB draw the supply, VGND, VNB and input A return it less the imbalance
proc balance_state {supply imbalance} {
    set values [dict create vpwr [expr {-0.75 * $supply}] vpb [expr {-0.25 * $supply}] \
        vgnd [expr {0.5 * $supply}] vnb [expr {0.1 * $supply}] \
        in_A [expr {0.4 * $supply - $imbalance}] gate 0 junction 0]
    set state [ocvolt::characterise::leakage_state {} $values {A} {A 1} 1.8]
    return [dict exists $state failed]
}

test leakage-balance-bound {1% of a 400 pA supply: 4.04 pA off fails, 3.96 pA passes, in both signs} -body {
    list [balance_state 400e-12 4.04e-12] [balance_state 400e-12 3.96e-12] \
        [balance_state 400e-12 -4.04e-12] [balance_state 400e-12 -3.96e-12]
} -result {1 0 1 0}

test leakage-balance-floor {1 pA floor on a 50 pA supply: 1.01 pA off fails, 0.99 pA passes} -body {
    list [balance_state 50e-12 1.01e-12] [balance_state 50e-12 0.99e-12]
} -result {1 0}

test leakage-balance-message {a state that fails names its imbalance and bound} -body {
    set values {vpwr -3e-10 vpb -1e-10 vgnd 3.9596e-10 vnb 0 in_A 0 gate 0 junction 0}
    dict get [ocvolt::characterise::leakage_state {} $values {A} {A 0} 1.8] failed
} -result {currents of the pg_pins and inputs do not balance: -4.04e-12 A against 4e-12 A}

# time step

# one point of A to Y at each corner, by its row and column in the kit's index there
proc step_figures {row column} {
    set cell [ocvolt::cell::load nor3_1]
    set points [dict create]
    foreach corner {tt_025C_1v80 ss_n40C_1v10} {
        set kit [dict get [ocvolt::corners::kit_grids nor3_1 $corner] {A Y}]
        dict set points $corner {0 0} [list [lrange [grid_key $corner $kit $row $column] 4 5]]
    }
    set jobs [ocvolt::characterise::jobs $cell [nor3_netlist] step {tt_025C_1v80 ss_n40C_1v10} $points 0]
    set all {}
    foreach job $jobs {
        # every step bound of the deck replaced by 0.5 ps
        set deck [dict get $job deck]
        set count [regsub -all -line {^let tmax = .*$} $deck {let tmax = 0.5e-12} forced]
        if {$count == 0} {
            error "the deck of [dict get $job label] has no line \"let tmax = ...\""
        }
        lappend all [dict create rule $job forced [dict replace $job deck $forced \
            key [ocvolt::cache::key $forced [dict get $job netlist] {}] label "[dict get $job label] forced"]]
    }
    set results [quietly {ocvolt::runner::run test [concat {*}[lmap pair $all {dict values $pair}]] 2}]
    set figures [dict create]
    foreach pair $all {
        set corner [expr {[dict get $pair rule process] eq "tt" ? "tt_025C_1v80" : "ss_n40C_1v10"}]
        set key [list $corner A Y 0 {*}[lindex [dict get $points $corner {0 0}] 0]]
        lassign [lmap kind {rule forced} {
            dict get [ocvolt::characterise::parse [dict get $results [dict get $pair $kind key]]] point $key
        }] rule forced
        foreach table {cell_rise cell_fall} {
            dict set figures $corner/$table [dict get $rule $table]
            dict set figures $corner/${table}_forced [dict get $forced $table]
            dict set figures $corner/${table}_change [expr {[dict get $rule $table] / [dict get $forced $table] - 1}]
        }
    }
    return $figures
}

test step-rule {nor3_1 A to Y at the centre of each corner's kit index: the step rule against a 0.5 ps step, within 0.1%} -body {
    step_figures 3 3
} -match figures -result {
    tt_025C_1v80/cell_rise number tt_025C_1v80/cell_rise_forced number tt_025C_1v80/cell_rise_change {0 0 0.001}
    tt_025C_1v80/cell_fall number tt_025C_1v80/cell_fall_forced number tt_025C_1v80/cell_fall_change {0 0 0.001}
    ss_n40C_1v10/cell_rise number ss_n40C_1v10/cell_rise_forced number ss_n40C_1v10/cell_rise_change {0 0 0.001}
    ss_n40C_1v10/cell_fall number ss_n40C_1v10/cell_fall_forced number ss_n40C_1v10/cell_fall_change {0 0 0.001}
}

# at the slowest input into the smallest load the floor of a fiftieth of the ramp sets the step
test step-rule-slow-ramp {nor3_1 A to Y at the kit's slowest slew (1.5 ns at tt, 5 ns at ss) and smallest load: the step rule against a 0.5 ps step, within 0.1%} -body {
    step_figures end 0
} -match figures -result {
    tt_025C_1v80/cell_rise number tt_025C_1v80/cell_rise_forced number tt_025C_1v80/cell_rise_change {0 0 0.001}
    tt_025C_1v80/cell_fall number tt_025C_1v80/cell_fall_forced number tt_025C_1v80/cell_fall_change {0 0 0.001}
    ss_n40C_1v10/cell_rise number ss_n40C_1v10/cell_rise_forced number ss_n40C_1v10/cell_rise_change {0 0 0.001}
    ss_n40C_1v10/cell_fall number ss_n40C_1v10/cell_fall_forced number ss_n40C_1v10/cell_fall_change {0 0 0.001}
}

# tables without when

# two side states on a 2 x 2 grid, in ps: at a point of base delay d (100 + 40 per row + 10 per
# column) the slow state rises in d + 7 with a 20 ps transition and falls in d - 30 with 26 ps, and
# the other state rises in d with 30 ps and falls in d - 25 with 24 ps, so each edge's greater delay
# and greater transition come from different states. Rise energies are 1 and 2 fJ, fall energies 3
# and 5 fJ.
proc side_figures {slow delay} {
    if {$slow} {
        return [dict create rise_bad 0 cell_rise [expr {($delay + 7) * 1e-12}] rise_transition 20e-12 rise_energy 1e-15 \
            fall_bad 0 cell_fall [expr {($delay - 30) * 1e-12}] fall_transition 26e-12 fall_energy 3e-15]
    }
    return [dict create rise_bad 0 cell_rise [expr {$delay * 1e-12}] rise_transition 30e-12 rise_energy 2e-15 \
        fall_bad 0 cell_fall [expr {($delay - 25) * 1e-12}] fall_transition 24e-12 fall_energy 5e-15]
}

proc side_parsed {slow {failed {}}} {
    set parsed [dict create point {} leakage {}]
    foreach row {0 1} {
        foreach column {0 1} {
            set delay [expr {100 + 40 * $row + 10 * $column}]
            foreach state {0 1} {
                set values [side_figures [expr {$state == $slow}] $delay]
                if {[list $state $row $column] eq $failed} {
                    dict set values rise_bad 1
                }
                dict set parsed point [grid_key tt_025C_1v80 $::grid $row $column $state] $values
            }
        }
    }
    return $parsed
}

proc scaled {matrix factor} {
    return [lmap row $matrix {
        lmap value $row {expr {$value eq "" ? "" : [format %.4g [expr {$value * $factor}]]}}
    }]
}

# the index and tables of A to Y over the states given, delays and transitions in ps, energies in fJ
proc side_tables {parsed {states {0 1}} {when {}}} {
    set cell [dict create name sides inputs {A B} outputs {Y} function {Y !A} support 0 \
        arcs [ocvolt::cell::arcs {A B} {Y !A}]]
    set arc [lindex [dict get $cell arcs] 0]
    set entry [ocvolt::characterise::arc_tables $cell $arc tt_025C_1v80 $::grid $parsed $states $when]
    set found [list [dict get $entry when] [dict get $entry index_1] [dict get $entry index_2]]
    foreach edge {rise fall} {
        lappend found [scaled [dict get $entry cell_$edge] 1e12] [scaled [dict get $entry ${edge}_transition] 1e12] \
            [scaled [dict get $entry ${edge}_energy] 1e15]
    }
    lappend found [dict get $entry missing]
    return $found
}

set worst_tables [list {} [dict get $grid index_1] [dict get $grid index_2] \
    {{107 117} {147 157}} {{30 30} {30 30}} {{1.5 1.5} {1.5 1.5}} \
    {{75 85} {115 125}} {{26 26} {26 26}} {{4 4} {4 4}} {}]

test characterise-worst-state-0 {state 0 slow on rise: the greater delay and the greater transition of each edge apart, and the mean energy} -body {
    side_tables [side_parsed 0]
} -result $worst_tables

test characterise-worst-state-1 {state 1 slow on rise: the same tables} -body {
    side_tables [side_parsed 1]
} -result $worst_tables

test characterise-worst-states-reversed {the states given in the other order: the same tables} -body {
    side_tables [side_parsed 0] {1 0}
} -result $worst_tables

test characterise-own-state {one state under its when: its own delays, transitions and energies} -body {
    side_tables [side_parsed 0] {0} !B
} -result [list !B [dict get $grid index_1] [dict get $grid index_2] \
    {{107 117} {147 157}} {{20 20} {20 20}} {{1 1} {1 1}} \
    {{70 80} {110 120}} {{26 26} {26 26}} {{3 3} {3 3}} {}]

test characterise-worst-failed {a state that failed one edge at one point leaves that point out of the edge's three tables} -body {
    side_tables [side_parsed 0 {1 1 0}]
} -result [list {} [dict get $grid index_1] [dict get $grid index_2] \
    {{107 117} {{} 157}} {{30 30} {{} 30}} {{1.5 1.5} {{} 1.5}} \
    {{75 85} {115 125}} {{26 26} {26 26}} {{4 4} {4 4}} \
    {{cell_rise 1 0} {rise_transition 1 0} {rise_energy 1 0}}]

test characterise-worst-absent {a side state with no result fails} -body {
    set parsed [side_parsed 0]
    dict unset parsed point [grid_key tt_025C_1v80 $grid 0 1 1]
    side_tables $parsed
} -returnCodes error -result {no result for point tt_025C_1v80 A Y 1 2.30506e-11 9.52062e-15}

test characterise-worst-figure-missing {a side state without its rise transition at a point fails} -body {
    set parsed [side_parsed 0]
    dict unset parsed point [grid_key tt_025C_1v80 $grid 0 1 1] rise_transition
    side_tables $parsed
} -returnCodes error -result {point 0 1 in state 1 has no rise_transition}

# one simulation per netlist

# nor3_1 in the kit's models, as the twin with every device fast, as a flavour with the twin's models,
# and as one with a single device of the twin back at its kit model
proc flavour_jobs {} {
    set kit [nor3_netlist]
    set netlist [ocvolt::netlist::read $kit]
    set twin [ocvolt::netlist::twin_models $netlist]
    set back {}
    foreach device [dict get $netlist devices] {
        if {[dict get $twin [dict get $device name]] ne [dict get $device model]} {
            set back [dict replace $twin [dict get $device name] [dict get $device model]]
            break
        }
    }
    set folder [file join $::scratch build netlists]
    set paths [dict create kit $kit \
        lvt [ocvolt::netlist::derive $kit ocvolt_hd_lvt__nor3_1 $twin [file join $folder ocvolt_hd_lvt__nor3_1.spice]] \
        mvt [ocvolt::netlist::derive $kit ocvolt_hd_mvt__nor3_1 $twin [file join $folder ocvolt_hd_mvt__nor3_1.spice]] \
        one [ocvolt::netlist::derive $kit ocvolt_hd_one__nor3_1 $back [file join $folder ocvolt_hd_one__nor3_1.spice]]]
    set points {tt_025C_1v80 {{0 0} {{1e-11 5e-16}}}}
    return [dict map {flavour path} $paths {
        lindex [ocvolt::characterise::jobs [ocvolt::cell::load nor3_1] $path characterise {tt_025C_1v80} $points 1] 0
    }]
}

test characterise-fixed-subcircuit {a job's deck and netlist name the subcircuit ocvolt_cell, and the deck neither flavour's name} -body {
    set found {}
    dict for {flavour job} [flavour_jobs] {
        if {$flavour ni {kit lvt}} continue
        set deck [dict get $job deck]
        set netlist [dict get $job netlist]
        lappend found $flavour [lindex [split $deck \n] 0] \
            [regexp -line {^xdut .* ocvolt_cell$} $deck] [regexp -all -line {^\.subckt .*$} $netlist subckt] \
            [lindex $subckt 1] [llength [regexp -all -inline {sky130_fd_sc_hd__nor3_1|ocvolt_hd_lvt__nor3_1} $deck]]
    }
    set found
} -result {kit {* ocvolt nor3_1 tt characterise} 1 1 ocvolt_cell 0 lvt {* ocvolt nor3_1 tt characterise} 1 1 ocvolt_cell 0}

test characterise-equal-models {two flavours with equal device models give one key, and one device apart gives another} -body {
    set jobs [flavour_jobs]
    set keys [dict map {flavour job} $jobs {dict get $job key}]
    list [expr {[dict get $keys lvt] eq [dict get $keys mvt]}] [expr {[dict get $jobs lvt deck] eq [dict get $jobs mvt deck]}] \
        [expr {[dict get $keys one] ne [dict get $keys lvt]}] [expr {[dict get $keys one] ne [dict get $keys kit]}] \
        [expr {[dict get $keys lvt] ne [dict get $keys kit]}]
} -result {1 1 1 1 1}

# missing or garbled inputs

set point_line "point tt_025C_1v80 A Y 0 1e-11 5e-16 rise_bad 0 cell_rise 1.2e-10 fall_bad 0 cell_fall 8e-11"

test characterise-results-point {a result line is keyed by corner, arc, state, slew and load} -body {
    ocvolt::characterise::parse [write_file [file join $scratch results point.txt] "$point_line\nleakage tt_025C_1v80 1 vpwr -2e-11\nend\n"]
} -result {point {{tt_025C_1v80 A Y 0 1e-11 5e-16} {rise_bad 0 cell_rise 1.2e-10 fall_bad 0 cell_fall 8e-11}} leakage {{tt_025C_1v80 1} {vpwr -2e-11}}}

test characterise-results-no-load {a result line without its load fails} -body {
    ocvolt::characterise::parse [write_file [file join $scratch results noload.txt] \
        "[string map {{ 5e-16} {}} $point_line]\nend\n"]
} -returnCodes error -match glob -result {*noload.txt line 1 is cut short: "point tt_025C_1v80 A Y 0 1e-11 rise_bad 0 *"}

test characterise-results-unparsed {a results file with a line that is not a result fails} -body {
    ocvolt::characterise::parse [write_file [file join $scratch results unparsed.txt] \
        "$point_line\nError: measure delay failed\nend\n"]
} -returnCodes error -match glob -result {*unparsed.txt line 2 is not a result: "Error: measure delay failed"}

test characterise-results-number {a results file with a value that is not a number fails} -body {
    ocvolt::characterise::parse [write_file [file join $scratch results number.txt] \
        "[string map {1.2e-10 1.2e-1x} $point_line]\nend\n"]
} -returnCodes error -match glob -result {*number.txt line 1: "1.2e-1x" is not a number}

test characterise-results-unclosed {a results file without its closing line fails} -body {
    ocvolt::characterise::parse [write_file [file join $scratch results unclosed.txt] "$point_line\n"]
} -returnCodes error -match glob -result {*unclosed.txt has no closing line}

test characterise-cache-cut-short {a cache entry whose results stop before the closing line fails} -body {
    set key [string repeat 0a 32]
    write_file [file join $scratch build cache $key results.txt] "$point_line\n"
    ocvolt::cache::lookup $key
} -returnCodes error -match glob -result "cache entry */build/cache/[string repeat 0a 32] is cut short (no closing line in results.txt); remove it to run the deck again"

test characterise-netlist-missing {jobs on a netlist file that is missing fail} -body {
    ocvolt::characterise::jobs [ocvolt::cell::load nor3_1] [file join $scratch build netlists absent.spice] \
        test {tt_025C_1v80} {} 1
} -returnCodes error -match glob -result {netlist */build/netlists/absent.spice not found}

test characterise-points-differ {two side states of one arc given different points fail} -body {
    ocvolt::characterise::jobs [ocvolt::cell::load nor3_1] [nor3_netlist] test {tt_025C_1v80} \
        {tt_025C_1v80 {{0 0} {{1e-11 5e-16} {1e-11 1e-15}} {0 1} {{1e-11 5e-16}}}} 0
} -returnCodes error -result {the side states of A to Y are given different points}

test characterise-deck-placeholder {a placeholder left unfilled fails} -body {
    ocvolt::deck::fill "tran @STEP@ @STOP@" {STEP 1e-12}
} -returnCodes error -result {deck template leaves @STOP@ unfilled}

set ocvolt::root $kept_root
removeDirectory characterise-[pid]
cleanupTests
