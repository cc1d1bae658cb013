package provide ocvolt::liberty 1.0
package require ocvolt::variants
package require ocvolt
package require ocvolt::table

namespace eval ocvolt::liberty {
    variable flavours {kit lvt mvt}
    variable kit_prefix sky130_fd_sc_hd__
    variable usage "usage: ocvolt liberty \[-corners LIST\] \[-flavours LIST\] \[-folder DIR\] \[-pending FILE\]"
    variable result_keys {cell base flavour corner vdd temp timing capacitance leakage}
    variable timing_keys {related_pin pin timing_sense timing_type when index_1 index_2 missing}
    variable tables {cell_rise rise_transition cell_fall fall_transition rise_energy fall_energy}
    variable leakage_keys {when power current subthreshold gate junction balance}
    variable senses {positive_unate negative_unate non_unate}
}

proc ocvolt::liberty::main {args} {
    package require ocvolt::corners
    package require ocvolt::cell
    package require ocvolt::extract

    set options [options $args]
    set build [file normalize [dict get $options -folder]]
    set corners [dict get $options -corners]
    set flavours [dict get $options -flavours]
    foreach corner $corners {
        ocvolt::corners::get $corner
    }
    set excluded [pending_parts [dict get $options -pending]]
    set owned [ocvolt::build::setting cells {}]

    # every results file is read before anything is written
    set libraries {}
    foreach flavour $flavours {
        foreach corner $corners {
            set folder [file join $build results $flavour $corner]
            if {![file isdirectory $folder]} {
                ocvolt::fail "no results folder [show $build $folder]"
            }
            set cells {}
            set read {}
            set left {}
            foreach file [lsort [glob -nocomplain -directory $folder *.tcl]] {
                if {[llength $owned] && [file rootname [file tail $file]] ni $owned} {
                    ocvolt::say "skipped [show $build $file]: not a cell of the build $ocvolt::build"
                    continue
                }
                set result [read_result $file $flavour $corner [show $build $file]]
                lappend read [show $build $file]
                set name [dict get $result cell]
                set reasons [left_out $result $excluded $build]
                if {[llength $reasons]} {
                    ocvolt::say "left out $name at $corner: [join $reasons {; }]"
                    lappend left $name [join $reasons {; }]
                    continue
                }
                lappend cells $result
            }
            lappend libraries [dict create flavour $flavour corner $corner \
                cells $cells read $read left $left]
        }
    }

    set models {}
    set typical tt_025C_1v80
    foreach library $libraries {
        dict with library {}
        set name ocvolt_hd_${flavour}__$corner
        set file [file join $build lib $corner $name.lib]
        if {[llength $cells] == 0} {
            file delete $file
            ocvolt::say "$name not written: no cell left"
            continue
        }
        set text [comment $read $left]
        append text [format_group [library $name $corner $cells]]
        save $file $text
        set count [llength $cells]
        ocvolt::say "wrote [show $build $file] ($count [expr {$count == 1 ? "cell" : "cells"}])"
        foreach result $cells {
            set cell [dict get $result cell]
            if {[kit_cell $cell]} continue
            if {![dict exists $models $cell] || $corner eq $typical} {
                dict set models $cell $result
            }
        }
    }

    # specify delays from the typical corner, which lie inside every corner's tables
    dict for {name result} $models {
        set file [file join $build verilog $name.v]
        save $file [verilog $name [dict get $result base] $result]
        ocvolt::say "wrote [show $build $file]"
    }
    return 0
}

proc ocvolt::liberty::options {arguments} {
    variable usage
    variable flavours
    package require ocvolt::build
    set options [dict create -flavours [ocvolt::build::setting flavours $flavours] -folder [ocvolt::build_path] \
        -pending [ocvolt::path signoff pending]]
    if {[llength $arguments] % 2} {
        ocvolt::fail $usage
    }
    foreach {option value} $arguments {
        if {$option ni {-corners -flavours -folder -pending}} {
            ocvolt::fail "unknown option $option; $usage"
        }
        dict set options $option $value
    }
    if {![dict exists $options -corners]} {
        dict set options -corners [ocvolt::build::setting corners [ocvolt::corners::sample]]
    }

    # the rows, flavours and corners are the current build's, so another build's folder is refused
    set folder [file normalize [dict get $options -folder]]
    foreach build [dict keys $ocvolt::build::builds] {
        if {$build ne $ocvolt::build && $folder eq [file normalize [ocvolt::path build $build]]} {
            ocvolt::fail "[ocvolt::relative $folder] is the folder of the build $build; write it with ocvolt -build $build liberty"
        }
    }
    if {[llength [dict get $options -corners]] == 0} {
        ocvolt::fail "no corner given"
    }
    if {[llength [dict get $options -flavours]] == 0} {
        ocvolt::fail "no flavour given"
    }
    foreach flavour [dict get $options -flavours] {
        if {$flavour ni $flavours} {
            ocvolt::fail "unknown flavour $flavour (known: $flavours)"
        }
    }
    return $options
}

proc ocvolt::liberty::show {build file} {
    set prefix $build/
    if {$build eq [file normalize [ocvolt::build_path]]} {
        return [ocvolt::relative $file]
    }
    if {[string first $prefix $file] == 0} {
        return [file join [file tail $build] [string range $file [string length $prefix] end]]
    }
    return $file
}

proc ocvolt::liberty::kit_cell {name} {
    variable kit_prefix
    return [string match $kit_prefix* $name]
}

proc ocvolt::liberty::save {file text} {
    file mkdir [file dirname $file]
    set channel [open $file.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $file.new $file
}

# cell/corner parts that the pending rows of the build name; a wildcard row names no part and
# leaves nothing out
proc ocvolt::liberty::pending_parts {file} {
    set prefix $ocvolt::build:liberty:
    if {![file isfile $file]} {
        ocvolt::fail "no pending list $file"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel

    set parts {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> key description
        if {[string first $prefix $key] != 0
                || ![regexp {^([^/]+)/([^/]+)/present$} [string range $key [string length $prefix] end] -> name corner]} {
            continue
        }
        if {[regexp {[][*?\\]} $name$corner]} continue
        dict set parts $name/$corner "pending row $key ($description)"
    }
    return $parts
}

proc ocvolt::liberty::left_out {result excluded build} {
    set reasons {}
    set part [dict get $result cell]/[dict get $result corner]
    if {[dict exists $excluded $part]} {
        lappend reasons [dict get $excluded $part]
    }
    set points {}
    foreach timing [dict get $result timing] {
        foreach point [dict get $timing missing] {
            set arc "[dict get $timing related_pin] to [dict get $timing pin]"
            if {[dict get $timing when] ne ""} {
                append arc " when [dict get $timing when]"
            }
            if {[llength $point] == 3} {
                lassign $point table row column
                lappend points "$arc $table row $row column $column"
            } else {
                lappend points "$arc $point"
            }
        }
    }
    if {[llength $points]} {
        lappend reasons "incomplete tables, no value at [join $points {, }]"
    }
    if {[dict exists $result missing]} {
        foreach part [dict get $result missing] {
            switch -- [lindex $part 0] {
                capacitance {
                    lappend reasons "no capacitance of [lindex $part 1]"
                }
                leakage {
                    lappend reasons "no leakage of state [lindex $part 1]: [lindex $part 2]"
                }
                between {
                    lappend reasons "the grid misses between points: [lindex $part 1]"
                }
                screen {
                    lappend reasons "the side-state screen failed on [lindex $part 1]"
                }
                default {
                    lappend reasons "no value of [join $part { }]"
                }
            }
        }
    }
    if {[dict get $result flavour] eq "mvt"} {
        set recipe [file join $build variants [dict get $result base].tcl]
        if {![file exists $recipe]} {
            lappend reasons "no variant recipe $recipe"
        } elseif {[catch {ocvolt::variants::read_recipe $recipe} read]} {
            lappend reasons $read
        } elseif {![dict get $read accepted]} {
            lappend reasons "the variant is rejected: [dict get $read acceptance]"
        }
    }
    return $reasons
}

proc ocvolt::liberty::read_result {file flavour corner where} {
    variable result_keys
    variable timing_keys
    variable tables
    variable leakage_keys
    variable senses

    set channel [open $file]
    set text [read $channel]
    close $channel
    regsub -all -line {^\s*#.*$} $text "" text
    if {[catch {dict size $text}]} {
        ocvolt::fail "$where: not a dict"
    }
    foreach key $result_keys {
        if {![dict exists $text $key]} {
            ocvolt::fail "$where: no key $key"
        }
    }
    set result $text

    # identity against the folder and file
    set base [dict get $result base]
    foreach {key expected} [list flavour $flavour corner $corner \
                                base [file rootname [file tail $file]]] {
        if {[dict get $result $key] ne $expected} {
            ocvolt::fail "$where: key $key is '[dict get $result $key]', expected '$expected'"
        }
    }
    set expected [ocvolt::cell::name $base $flavour]
    if {[dict get $result cell] ne $expected} {
        ocvolt::fail "$where: key cell is '[dict get $result cell]', expected '$expected'"
    }
    set info [ocvolt::cell::load $base]
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $result $key]]} {
            ocvolt::fail "$where: key $key is not a number"
        }
    }
    # arcs
    set timings [dict get $result timing]
    if {[catch {llength $timings}] || [llength $timings] == 0} {
        ocvolt::fail "$where: key timing holds no arc"
    }
    set number -1
    foreach timing $timings {
        incr number
        if {[catch {dict size $timing}]} {
            ocvolt::fail "$where: key timing, arc $number is not a dict"
        }
        foreach key $timing_keys {
            if {![dict exists $timing $key]} {
                ocvolt::fail "$where: key timing, arc $number has no $key"
            }
        }
        set arc "arc $number ([dict get $timing related_pin] to [dict get $timing pin])"
        if {[dict get $timing pin] ni [dict get $info outputs]} {
            ocvolt::fail "$where: key timing, $arc: pin is not an output of $base"
        }
        if {[dict get $timing related_pin] ni [dict get $info inputs]} {
            ocvolt::fail "$where: key timing, $arc: related_pin is not an input of $base"
        }
        if {[dict get $timing timing_sense] ni $senses} {
            ocvolt::fail "$where: key timing, $arc: timing_sense '[dict get $timing timing_sense]' is not one of $senses"
        }
        if {[dict get $timing timing_type] eq ""} {
            ocvolt::fail "$where: key timing, $arc: empty timing_type"
        }
        if {[catch {sense_check $info $timing} message]} {
            ocvolt::fail "$where: key timing, $arc: $message"
        }
        foreach key {index_1 index_2} {
            if {[catch {ocvolt::table::check_index [dict get $timing $key] $key} message]} {
                ocvolt::fail "$where: key timing, $arc, $key: $message"
            }
        }
        if {[catch {llength [dict get $timing missing]}]} {
            ocvolt::fail "$where: key timing, $arc: missing is not a list"
        }
        if {[llength [dict get $timing missing]]} continue
        foreach key $tables {
            if {![dict exists $timing $key]} {
                ocvolt::fail "$where: key timing, $arc has no $key"
            }
            if {[catch {ocvolt::table::check [dict get $timing index_1] \
                            [dict get $timing index_2] [dict get $timing $key]} message]} {
                ocvolt::fail "$where: key timing, $arc, $key: $message"
            }
        }
    }

    # parts the characterisation could not measure leave the cell out
    if {[dict exists $result missing]} {
        if {[catch {llength [dict get $result missing]}]} {
            ocvolt::fail "$where: key missing is not a list"
        }
        if {[llength [dict get $result missing]]} {
            return $result
        }
    }

    # pin capacitance
    set capacitance [dict get $result capacitance]
    if {[catch {dict size $capacitance}]} {
        ocvolt::fail "$where: key capacitance is not a dict"
    }
    foreach pin [dict get $info inputs] {
        foreach edge {rise fall} {
            if {[catch {dict get $capacitance $pin $edge} value]} {
                ocvolt::fail "$where: key capacitance has no $edge for $pin"
            }
            if {![string is double -strict $value]} {
                ocvolt::fail "$where: key capacitance, $pin $edge is not a number"
            }
        }
    }

    # leakage states
    set states [dict get $result leakage]
    if {[catch {llength $states}] || [llength $states] == 0} {
        ocvolt::fail "$where: key leakage holds no state"
    }
    set seen {}
    foreach state $states {
        if {[catch {dict size $state}]} {
            ocvolt::fail "$where: key leakage, a state is not a dict"
        }
        foreach key $leakage_keys {
            if {![dict exists $state $key]} {
                ocvolt::fail "$where: key leakage, a state has no $key"
            }
        }
        set when [dict get $state when]
        if {[catch {ocvolt::cell::parse_when $when [dict get $info inputs]} message]} {
            ocvolt::fail "$where: key leakage: $message"
        }
        if {![string is double -strict [dict get $state power]]} {
            ocvolt::fail "$where: key leakage, state $when: power is not a number"
        }
        if {$when in $seen} {
            ocvolt::fail "$where: key leakage, state $when is listed twice"
        }
        lappend seen $when
    }
    return $result
}

# the sense written must be the one that the function gives in every state that the when allows, and
# a group without when stands for every sensitising state, so only a unate arc may have one
proc ocvolt::liberty::sense_check {info timing} {
    set related [dict get $timing related_pin]
    set pin [dict get $timing pin]
    set sense [dict get $timing timing_sense]
    set arc {}
    foreach candidate [dict get $info arcs] {
        if {[dict get $candidate related_pin] eq $related && [dict get $candidate pin] eq $pin} {
            set arc $candidate
        }
    }
    if {![dict size $arc]} {
        ocvolt::fail "$related does not sensitise $pin in any state"
    }
    set when [dict get $timing when]
    if {$when eq ""} {
        if {[dict get $arc sense] eq "non_unate"} {
            ocvolt::fail "$related to $pin is non-unate, so each of its timing groups needs a when that allows one sense"
        }
        if {[dict get $arc sense] ne $sense} {
            ocvolt::fail "timing_sense $sense does not fit the function, which gives [dict get $arc sense]"
        }
        return
    }
    set sides [lsearch -all -inline -exact -not [dict get $info inputs] $related]
    set found {}
    foreach vector [ocvolt::cell::parse_when_any $when $sides] {
        set index [lsearch -exact [dict get $arc side_states] $vector]
        if {$index < 0} {
            ocvolt::fail "when \"$when\" allows [ocvolt::cell::when $vector $sides], a state in which $related does not switch $pin"
        }
        dict set found [lindex [dict get $arc state_senses] $index] [ocvolt::cell::when $vector $sides]
    }
    if {[dict size $found] > 1} {
        ocvolt::fail "when \"$when\" allows both senses of $related to $pin ([dict get $found positive_unate] is positive, [dict get $found negative_unate] negative)"
    }
    if {[lindex [dict keys $found] 0] ne $sense} {
        ocvolt::fail "when \"$when\" gives $related to $pin the sense [lindex [dict keys $found] 0], not the $sense written"
    }
}

proc ocvolt::liberty::comment {read left} {
    set lines [list "/* written by ocvolt liberty from the results"]
    foreach file $read {
        lappend lines "   $file"
    }
    foreach {name reason} $left {
        lappend lines "   left out $name: $reason"
    }
    return "[string map {*/ {* /}} [join $lines \n]] */\n"
}

proc ocvolt::liberty::number {value} {
    format %.6g $value
}

proc ocvolt::liberty::series {values factor} {
    join [lmap value $values {number [expr {$value * $factor}]}] ", "
}

proc ocvolt::liberty::simple {name value} {
    list simple $name $value
}

proc ocvolt::liberty::complex {name args} {
    list complex $name $args
}

proc ocvolt::liberty::group {type arguments body} {
    list group $type $arguments $body
}

proc ocvolt::liberty::library {name corner cells} {
    set point [ocvolt::corners::get $corner]
    set vdd [number [dict get $point vdd]]
    set temp [number [dict get $point temp]]

    set body [list \
        [complex technology cmos] \
        [simple delay_model table_lookup] \
        [simple time_unit 1ns] \
        [simple voltage_unit 1V] \
        [simple current_unit 1mA] \
        [simple leakage_power_unit 1nW] \
        [complex capacitive_load_unit 1 pf] \
        [simple pulling_resistance_unit 1kohm]]

    # thresholds and derate of the corner's header
    foreach {attribute key} {
        input_threshold_pct_rise in_rise
        input_threshold_pct_fall in_fall
        output_threshold_pct_rise out_rise
        output_threshold_pct_fall out_fall
        slew_lower_threshold_pct_rise slew_lower_rise
        slew_upper_threshold_pct_rise slew_upper_rise
        slew_lower_threshold_pct_fall slew_lower_fall
        slew_upper_threshold_pct_fall slew_upper_fall
    } {
        lappend body [simple $attribute [number [expr {[dict get $point $key] * 100}]]]
    }
    lappend body [simple slew_derate_from_library [number [dict get $point derate]]]

    lappend body [simple nom_process 1] [simple nom_temperature $temp] [simple nom_voltage $vdd]
    foreach {supply voltage} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        lappend body [complex voltage_map $supply $voltage]
    }
    lappend body [group operating_conditions [list $corner] [list \
        [simple process 1] [simple temperature $temp] [simple voltage $vdd]]]
    lappend body [simple default_operating_conditions $corner]

    # one template pair a table size, with the index of the first table of that size, which ABC's
    # reader needs; every table carries its own index
    set grids {}
    foreach result $cells {
        foreach timing [dict get $result timing] {
            set size [shape $timing]
            if {![dict exists $grids $size]} {
                dict set grids $size [list [dict get $timing index_1] [dict get $timing index_2]]
            }
        }
    }
    foreach size [lsort -dictionary [dict keys $grids]] {
        lassign [dict get $grids $size] index_1 index_2
        set index [list [complex index_1 [series $index_1 1e9]] [complex index_2 [series $index_2 1e12]]]
        lappend body [group lu_table_template [list delay_template_$size] [list \
            [simple variable_1 input_net_transition] \
            [simple variable_2 total_output_net_capacitance] {*}$index]]
        lappend body [group power_lut_template [list power_template_$size] [list \
            [simple variable_1 input_transition_time] \
            [simple variable_2 total_output_net_capacitance] {*}$index]]
    }

    foreach result $cells {
        lappend body [cell_group $result]
    }
    return [group library [list $name] $body]
}

proc ocvolt::liberty::shape {timing} {
    return [llength [dict get $timing index_1]]x[llength [dict get $timing index_2]]
}

# the largest index value that every table of a pin reaches, past which OpenSTA would extrapolate
proc ocvolt::liberty::reach {timings key} {
    return [tcl::mathfunc::min {*}[lmap timing $timings {tcl::mathfunc::max {*}[dict get $timing $key]}]]
}

proc ocvolt::liberty::cell_group {result} {
    set base [dict get $result base]
    set info [ocvolt::cell::load $base]
    set powers [lmap state [dict get $result leakage] {dict get $state power}]

    set body [list \
        [simple area [number [ocvolt::extract::area $base]]] \
        [simple cell_leakage_power [number [expr {[ocvolt::table::mean $powers] * 1e9}]]]]
    foreach {pin type bias} {VPWR primary_power VPB VGND primary_ground VNB VPB nwell {} VNB pwell {}} {
        set pg [list [simple pg_type $type]]
        if {$bias ne ""} {
            lappend pg [simple related_bias_pin $bias]
        }
        lappend pg [simple voltage_name $pin]
        lappend body [group pg_pin [list $pin] $pg]
    }
    foreach state [dict get $result leakage] {
        lappend body [group leakage_power {} [list \
            [simple when [dict get $state when]] \
            [simple value [number [expr {[dict get $state power] * 1e9}]]]]]
    }

    # input pins
    foreach pin [dict get $info inputs] {
        set rise [dict get $result capacitance $pin rise]
        set fall [dict get $result capacitance $pin fall]
        set related [lmap timing [dict get $result timing] {expr {[dict get $timing related_pin] eq $pin ? $timing : [continue]}}]
        if {![llength $related]} {
            ocvolt::fail "cell $base has no timing group related to $pin"
        }
        set max_transition [number [expr {[reach $related index_1] * 1e9}]]
        lappend body [group pin [list $pin] [list \
            [simple direction input] \
            [simple capacitance [number [expr {($rise + $fall) / 2 * 1e12}]]] \
            [simple rise_capacitance [number [expr {$rise * 1e12}]]] \
            [simple fall_capacitance [number [expr {$fall * 1e12}]]] \
            [simple max_transition $max_transition] \
            [simple related_power_pin VPWR] \
            [simple related_ground_pin VGND]]]
    }

    # output pins
    foreach pin [dict get $info outputs] {
        if {![dict exists $info function $pin]} {
            ocvolt::fail "cell $base has no function for output $pin"
        }
        set own [lmap timing [dict get $result timing] {expr {[dict get $timing pin] eq $pin ? $timing : [continue]}}]
        if {![llength $own]} {
            ocvolt::fail "cell $base has no timing group of output $pin"
        }
        set max_transition [number [expr {[reach $own index_1] * 1e9}]]
        set max_capacitance [number [expr {[reach $own index_2] * 1e12}]]
        set pinbody [list \
            [simple direction output] \
            [simple function [dict get $info function $pin]] \
            [simple max_capacitance $max_capacitance] \
            [simple max_transition $max_transition] \
            [simple related_power_pin VPWR] \
            [simple related_ground_pin VGND]]
        # the groups under when before the one without, each with its sdf_cond: OpenSTA annotates an
        # SDF IOPATH without COND to every arc of the pin pair in the order written, so written the
        # other way the default's delay would replace the fastest state's on a read-back
        set ordered [concat \
            [lmap timing [dict get $result timing] {expr {[dict get $timing when] ne "" ? $timing : [continue]}}] \
            [lmap timing [dict get $result timing] {expr {[dict get $timing when] eq "" ? $timing : [continue]}}]]
        foreach timing $ordered {
            if {[dict get $timing pin] ne $pin} continue
            set arc [list \
                [simple related_pin [dict get $timing related_pin]] \
                [simple timing_sense [dict get $timing timing_sense]] \
                [simple timing_type [dict get $timing timing_type]]]
            set power [list [simple related_pin [dict get $timing related_pin]]]
            if {[dict get $timing when] ne ""} {
                lappend arc [simple when [dict get $timing when]] [simple sdf_cond [sdf_condition [dict get $timing when]]]
                lappend power [simple when [dict get $timing when]]
            }
            set size [shape $timing]
            foreach key {cell_rise rise_transition cell_fall fall_transition} {
                lappend arc [table $key delay_template_$size $timing [dict get $timing $key] 1e9]
            }
            foreach key {rise_power fall_power} source {rise_energy fall_energy} {
                lappend power [table $key power_template_$size $timing [dict get $timing $source] 1e12]
            }
            lappend pinbody [group timing {} $arc]

            # a fastest state's energy is left out, because OpenSTA averages the internal power
            # groups of a pin pair and would lower the power of every switching
            if {![fastest_group $timing]} {
                lappend pinbody [group internal_power {} $power]
            }
        }
        lappend body [group pin [list $pin] $pinbody]
    }
    return [group cell [list [dict get $result cell]] $body]
}

proc ocvolt::liberty::fastest_group {timing} {
    return [expr {[dict exists $timing group] && [dict get $timing group] eq "fastest"}]
}

# a when string as an SDF condition: A2&!B1 gives A2 == 1'b1 && B1 == 1'b0, and a sum of products
# (A&B)|(!A&!B) gives (A == 1'b1 && B == 1'b1) || (A == 1'b0 && B == 1'b0)
proc ocvolt::liberty::sdf_condition {when} {
    set products [split $when |]
    set sums {}
    foreach product $products {
        set terms {}
        foreach term [split [string trim $product " ()"] &] {
            set term [string trim $term]
            if {[string index $term 0] eq "!"} {
                lappend terms "[string trim [string range $term 1 end]] == 1'b0"
            } else {
                lappend terms "$term == 1'b1"
            }
        }
        lappend sums [join $terms " && "]
    }
    if {[llength $sums] == 1} {
        return [lindex $sums 0]
    }
    return [join [lmap sum $sums {string cat ( $sum )}] " || "]
}

proc ocvolt::liberty::table {type template timing rows factor} {
    set values [lmap row $rows {series $row $factor}]
    return [group $type [list $template] [list \
        [complex index_1 [series [dict get $timing index_1] 1e9]] \
        [complex index_2 [series [dict get $timing index_2] 1e12]] \
        [complex values {*}$values]]]
}

proc ocvolt::liberty::quote {value} {
    if {[string is double -strict $value]} {
        return $value
    }
    return "\"$value\""
}

proc ocvolt::liberty::format_group {item {depth 0}} {
    set pad [string repeat "    " $depth]
    lassign $item kind name arguments body
    set text "$pad$name ([join [lmap argument $arguments {quote $argument}] {, }]) \{\n"
    foreach entry $body {
        switch -- [lindex $entry 0] {
            simple {
                append text "$pad    [lindex $entry 1] : [quote [lindex $entry 2]];\n"
            }
            complex {
                set quoted [lmap argument [lindex $entry 2] {quote $argument}]
                set separator ", "
                if {[llength $quoted] > 1 && [lindex $entry 1] eq "values"} {
                    set separator ", \\\n$pad        "
                }
                append text "$pad    [lindex $entry 1] ([join $quoted $separator]);\n"
            }
            group {
                append text [format_group $entry [expr {$depth + 1}]]
            }
        }
    }
    append text "$pad\}\n"
    return $text
}

# a library read back is a group item {group TYPE ARGUMENTS BODY}, whose body
# holds group items, {simple NAME VALUE} and {complex NAME ARGUMENTS}.

proc ocvolt::liberty::read_library {file} {
    if {![file isfile $file]} {
        ocvolt::fail "no Liberty file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[catch {parse $text} result options]} {
        ocvolt::fail "$file: $result"
    }
    return $result
}

proc ocvolt::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"\\]+|"} $text]
    set position 0
    set library [statement $tokens position]
    if {[lindex $library 0] ne "group" || [lindex $library 1] ne "library"} {
        ocvolt::fail "the text does not start with a library group"
    }
    if {$position < [llength $tokens]} {
        ocvolt::fail "text after the library group: '[lindex $tokens $position]'"
    }
    return $library
}

proc ocvolt::liberty::token {tokens positionVar what} {
    upvar 1 $positionVar position
    if {$position >= [llength $tokens]} {
        ocvolt::fail "text ends where $what was expected"
    }
    set token [lindex $tokens $position]
    incr position
    if {$token eq "\""} {
        ocvolt::fail "unterminated string"
    }
    return $token
}

proc ocvolt::liberty::word {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    if {$token in {( ) \{ \} : ; ,}} {
        ocvolt::fail "'$token' where a name or value was expected"
    }
    return $token
}

proc ocvolt::liberty::statement {tokens positionVar} {
    upvar 1 $positionVar position
    set name [word [token $tokens position "a name"]]
    set next [token $tokens position "':' or '(' after $name"]
    if {$next eq ":"} {
        set value [word [token $tokens position "a value of $name"]]
        set end [token $tokens position "';' after $name"]
        if {$end ne ";"} {
            ocvolt::fail "'$end' after the value of $name where ';' was expected"
        }
        return [simple $name $value]
    }
    if {$next ne "("} {
        ocvolt::fail "'$next' after $name where ':' or '(' was expected"
    }

    set arguments {}
    set next [token $tokens position "')' after $name"]
    while {$next ne ")"} {
        lappend arguments [word $next]
        set next [token $tokens position "')' after $name"]
        if {$next eq ","} {
            set next [token $tokens position "a value of $name"]
        } elseif {$next ne ")"} {
            ocvolt::fail "'$next' in the arguments of $name"
        }
    }

    set next [token $tokens position "';' or '\{' after $name"]
    if {$next eq ";"} {
        return [list complex $name $arguments]
    }
    if {$next ne "\{"} {
        ocvolt::fail "'$next' after $name (...) where ';' or '\{' was expected"
    }
    set body {}
    while {1} {
        if {$position >= [llength $tokens]} {
            ocvolt::fail "group $name ([join $arguments {, }]) is not closed"
        }
        if {[lindex $tokens $position] eq "\}"} {
            incr position
            break
        }
        lappend body [statement $tokens position]
    }
    return [group $name $arguments $body]
}

proc ocvolt::liberty::groups {item type {name ""}} {
    set found {}
    foreach entry [lindex $item 3] {
        if {[lindex $entry 0] ne "group" || [lindex $entry 1] ne $type} continue
        if {$name ne "" && [lindex $entry 2 0] ne $name} continue
        lappend found $entry
    }
    return $found
}

proc ocvolt::liberty::attribute {item name} {
    foreach entry [lindex $item 3] {
        if {[lindex $entry 0] in {simple complex} && [lindex $entry 1] eq $name} {
            return [lindex $entry 2]
        }
    }
    ocvolt::fail "[lindex $item 1] [lindex $item 2] has no attribute $name"
}

proc ocvolt::liberty::values {item} {
    lmap row [attribute $item values] {
        lmap value [split $row ,] {string trim $value}
    }
}

# the function is rebuilt with explicit parentheses, because ^ binds tighter
# than & in Liberty and looser in Verilog.

proc ocvolt::liberty::verilog {name base {result {}}} {
    set info [ocvolt::cell::load $base]
    set outputs [dict get $info outputs]
    set inputs [dict get $info inputs]
    set lines [list "// written by ocvolt liberty from the function of $base" \
                   "`timescale 1ns/1ps" \
                   "module $name ([join [concat $outputs $inputs] {, }]);"]
    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    lappend lines ""
    foreach pin $outputs {
        if {![dict exists $info function $pin]} {
            ocvolt::fail "cell $base has no function for output $pin"
        }
        lappend lines "    assign $pin = [expression [dict get $info function $pin] $inputs];"
    }
    if {[dict size $result]} {
        lappend lines "" "    // delays at [dict get $result corner], each arc at the centre point of its grid" "    specify"
        # one path a pin pair: a non-unate arc takes the slower of its two senses on each edge
        set paths [dict create]
        foreach timing [dict get $result timing] {
            if {[fastest_group $timing]} continue
            set path [list [dict get $timing related_pin] [dict get $timing pin]]
            set row [expr {[llength [dict get $timing index_1]] / 2}]
            set column [expr {[llength [dict get $timing index_2]] / 2}]
            set rise [lindex [dict get $timing cell_rise] $row $column]
            set fall [lindex [dict get $timing cell_fall] $row $column]
            if {[dict exists $paths $path]} {
                lassign [dict get $paths $path] before after
                set rise [expr {max($rise, $before)}]
                set fall [expr {max($fall, $after)}]
            }
            dict set paths $path [list $rise $fall]
        }
        dict for {path delays} $paths {
            lassign $delays rise fall
            lappend lines "        ([lindex $path 0] => [lindex $path 1]) = ([number [expr {$rise * 1e9}]], [number [expr {$fall * 1e9}]]);"
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

proc ocvolt::liberty::expression {function inputs} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function]
    set position 0
    if {[catch {
        lassign [logic_or $tokens position $inputs] text compound
        if {$position < [llength $tokens]} {
            error "'[lindex $tokens $position]' where an operator was expected"
        }
    } message]} {
        ocvolt::fail "function '$function': $message"
    }
    if {$compound} {
        set text [string range $text 1 end-1]
    }
    return $text
}

proc ocvolt::liberty::logic_chain {operator verilog next tokens positionVar inputs} {
    upvar 1 $positionVar position
    set operands [list [$next $tokens position $inputs]]
    while {[lindex $tokens $position] eq $operator} {
        incr position
        lappend operands [$next $tokens position $inputs]
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    set texts [lmap operand $operands {lindex $operand 0}]
    return [list "([join $texts " $verilog "])" 1]
}

proc ocvolt::liberty::logic_or {tokens positionVar inputs} {
    upvar 1 $positionVar position
    logic_chain | | logic_and $tokens position $inputs
}

proc ocvolt::liberty::logic_and {tokens positionVar inputs} {
    upvar 1 $positionVar position
    logic_chain & & logic_xor $tokens position $inputs
}

proc ocvolt::liberty::logic_xor {tokens positionVar inputs} {
    upvar 1 $positionVar position
    logic_chain ^ ^ logic_not $tokens position $inputs
}

proc ocvolt::liberty::logic_not {tokens positionVar inputs} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    incr position
    switch -regexp -- $token {
        {^!$} {
            lassign [logic_not $tokens position $inputs] text
            return [list "~$text" 0]
        }
        {^\($} {
            set inner [logic_or $tokens position $inputs]
            if {[lindex $tokens $position] ne ")"} {
                error "no ')' to close '('"
            }
            incr position
            return $inner
        }
        {^[01]$} {
            return [list "1'b$token" 0]
        }
        {^[A-Za-z_]} {
            if {$token ni $inputs} {
                error "$token is not an input"
            }
            return [list $token 0]
        }
        default {
            if {$token eq ""} {
                error "the expression ends where an operand was expected"
            }
            error "'$token' is not an operator the model maps (! & | ^)"
        }
    }
}
