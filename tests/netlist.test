source [file join [file dirname [info script]] common.tcl]
package require ocvolt::netlist

set nor3 [file join $cases netlist nor3_1.spice]

proc device_of {netlist name} {
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    return none
}

# reading

test netlist-1.1 {subcircuit, ports and devices} -body {
    set netlist [ocvolt::netlist::read $nor3]
    set device [device_of $netlist X0]
    list [dict get $netlist subckt] [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [dict get $device nodes] [dict get $device model] [dict get $device params w] [dict get $device params l]
} -result {sky130_fd_sc_hd__nor3_1 {A B C VGND VNB VPB VPWR Y} 6 {d VPWR g A s a_193_297# b VPB} sky130_fd_pr__pfet_01v8_hvt 1 0.15}

test netlist-1.2 {a device over continuation lines} -body {
    set device [device_of [ocvolt::netlist::read $nor3] X3]
    list [dict get $device nodes] [dict get $device model] [dict get $device params]
} -result {{d VGND g A s Y b VNB} sky130_fd_pr__nfet_01v8 {ad 0.169 pd 1.82 as 0.08775 ps 0.92 w 0.65 l 0.15}}

test netlist-1.3 {the text is kept whole} -body {
    set channel [open $nor3]
    set text [read $channel]
    close $channel
    expr {[dict get [ocvolt::netlist::read $nor3] text] eq $text}
} -result 1

test netlist-1.4 {flavours} -body {
    ocvolt::netlist::flavours $nor3
} -result {X0 sky130_fd_pr__pfet_01v8_hvt X1 sky130_fd_pr__pfet_01v8_hvt X2 sky130_fd_pr__nfet_01v8 X3 sky130_fd_pr__nfet_01v8 X4 sky130_fd_pr__pfet_01v8_hvt X5 sky130_fd_pr__nfet_01v8}

test netlist-1.5 {a netlist with no subcircuit fails} -body {
    ocvolt::netlist::read [file join $cases netlist no_subckt.spice]
} -returnCodes error -match glob -result {*no_subckt.spice holds no subcircuit}

test netlist-1.6 {two subcircuits fail} -body {
    ocvolt::netlist::read [file join $cases netlist two_subckts.spice]
} -returnCodes error -match glob -result {*two_subckts.spice holds several subcircuits (line 4); one is expected}

test netlist-1.7 {a subcircuit without .ends fails} -body {
    ocvolt::netlist::read [file join $cases netlist no_ends.spice]
} -returnCodes error -match glob -result {*no_ends.spice: subcircuit open has no .ends}

test netlist-1.8 {a missing file fails} -body {
    ocvolt::netlist::read [file join $cases netlist absent.spice]
} -returnCodes error -match glob -result {netlist *absent.spice not found}

test netlist-1.9 {a transistor with three nodes fails} -body {
    ocvolt::netlist::read [file join $cases netlist three_nodes.spice]
} -returnCodes error -match glob -result {*three_nodes.spice line 2: X0 has 3 nodes; a transistor has 4}

test netlist-1.10 {an element the extraction does not write fails} -body {
    ocvolt::netlist::read [file join $cases netlist resistor.spice]
} -returnCodes error -match glob -result {*resistor.spice line 3: cannot read "R0 A Y 12.5"}

# new name and models

test netlist-2.1 {remodel changes the name and the models named, nothing else} -body {
    set text [dict get [ocvolt::netlist::read $nor3] text]
    set map {X0 sky130_fd_pr__pfet_01v8 X3 sky130_fd_pr__nfet_01v8_lvt}
    set changed [ocvolt::netlist::remodel $text ocvolt_hd_mvt__nor3_1 $map]
    set before [split $text \n]
    set after [split $changed \n]
    set differences {}
    foreach old $before new $after {
        if {$old eq $new} continue
        set words {}
        foreach word_old [regexp -all -inline {\S+} $old] word_new [regexp -all -inline {\S+} $new] {
            if {$word_old ne $word_new} {
                lappend words $word_old $word_new
            }
        }
        lappend differences [lindex $old 0] $words [expr {[regsub -all {\S+} $old x] eq [regsub -all {\S+} $new x]}]
    }
    list [llength $before] [llength $after] $differences
} -result {19 19 {.subckt {sky130_fd_sc_hd__nor3_1 ocvolt_hd_mvt__nor3_1} 1 X0 {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8} 1 + {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt} 1}}

test netlist-2.2 {the remodelled text reads back with the new models} -body {
    set text [dict get [ocvolt::netlist::read $nor3] text]
    set path [file join [tcltest::makeDirectory netlist] remodelled.spice]
    set channel [open $path w]
    puts -nonewline $channel [ocvolt::netlist::remodel $text ocvolt_hd_lvt__nor3_1 {X5 sky130_fd_pr__nfet_01v8_lvt}]
    close $channel
    set netlist [ocvolt::netlist::read $path]
    list [dict get $netlist subckt] [dict get [device_of $netlist X5] model] [dict get [device_of $netlist X2] model]
} -cleanup {
    tcltest::removeDirectory netlist
} -result {ocvolt_hd_lvt__nor3_1 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8}

test netlist-2.3 {a device that is not in the netlist fails} -body {
    ocvolt::netlist::remodel [dict get [ocvolt::netlist::read $nor3] text] other {X9 sky130_fd_pr__nfet_01v8_lvt}
} -returnCodes error -result {netlist text has no device X9}

test netlist-2.4 {text with no subcircuit fails} -body {
    ocvolt::netlist::remodel "* nothing here\n" other {}
} -returnCodes error -result {netlist text holds no subcircuit}

test netlist-2.5 {a name on the .ends line changes with the subcircuit} -body {
    ocvolt::netlist::remodel ".subckt old A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends  old\n" new {}
} -result ".subckt new A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends  new\n"

# fast flavours

test netlist-3.1 {nfet_01v8_lvt has no bin below a width of 0.42 um} -body {
    list [ocvolt::netlist::fast_model sky130_fd_pr__nfet_01v8 0.41 0.15] \
        [ocvolt::netlist::fast_model sky130_fd_pr__nfet_01v8 0.42 0.15] \
        [ocvolt::netlist::fast_model sky130_fd_pr__nfet_01v8 0.52 0.15]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt}

test netlist-3.2 {pfet_01v8_lvt has no bin below a length of 0.35 um} -body {
    list [ocvolt::netlist::fast_model sky130_fd_pr__pfet_01v8_hvt 1 0.15] \
        [ocvolt::netlist::fast_model sky130_fd_pr__pfet_01v8_hvt 1 0.34] \
        [ocvolt::netlist::fast_model sky130_fd_pr__pfet_01v8_hvt 1 0.35] \
        [ocvolt::netlist::fast_model sky130_fd_pr__pfet_01v8 1 0.35]
} -result {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}

test netlist-3.3 {pfet_01v8 has no bin below a width of 0.42 um} -body {
    list [ocvolt::netlist::fast_model pfet_01v8_hvt 0.41 0.15] [ocvolt::netlist::fast_model pfet_01v8_hvt 0.42 0.15]
} -result {pfet_01v8_hvt pfet_01v8}

test netlist-3.4 {a model with no faster flavour keeps its model} -body {
    list [ocvolt::netlist::fast_model sky130_fd_pr__special_nfet_01v8 0.36 0.15] \
        [ocvolt::netlist::fast_model sky130_fd_pr__nfet_01v8_lvt 1 0.15] \
        [ocvolt::netlist::fast_model sky130_fd_pr__pfet_01v8 1 0.15]
} -result {sky130_fd_pr__special_nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8}

test netlist-3.5 {a garbled size fails} -body {
    list [catch {ocvolt::netlist::fast_model sky130_fd_pr__nfet_01v8 wide 0.15} message] $message \
        [catch {ocvolt::netlist::fast_model sky130_fd_pr__nfet_01v8 0.65 0}]
} -result {1 {device size "wide" is not a positive number of um} 1}

cleanupTests
