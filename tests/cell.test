source [file join [file dirname [info script]] common.tcl]
package require ocvolt::cell

proc arc_of {arcs pin} {
    foreach arc $arcs {
        if {[dict get $arc related_pin] eq $pin} {
            return [list [dict get $arc pin] [dict get $arc sense] [dict get $arc side_states]]
        }
    }
    return none
}

# cells and arcs

test cell-1.1 {nor3_1 loads with its kit name and three arcs} -body {
    set cell [ocvolt::cell::load nor3_1]
    list [dict get $cell kit_name] [dict get $cell inputs] [dict get $cell outputs] \
        [dict get $cell support] [llength [dict get $cell arcs]]
} -result {sky130_fd_sc_hd__nor3_1 {A B C} Y 0 3}

test cell-1.2 {nor3_1 side states} -body {
    set arcs [dict get [ocvolt::cell::load nor3_1] arcs]
    list [arc_of $arcs A] [arc_of $arcs B] [arc_of $arcs C]
} -result {{Y negative_unate {{B 0 C 0}}} {Y negative_unate {{A 0 C 0}}} {Y negative_unate {{A 0 B 0}}}}

test cell-1.3 {nand2_1 side states} -body {
    set arcs [dict get [ocvolt::cell::load nand2_1] arcs]
    list [arc_of $arcs A] [arc_of $arcs B]
} -result {{Y negative_unate {{B 1}}} {Y negative_unate {{A 1}}}}

test cell-1.4 {support cells and their senses} -body {
    list [arc_of [dict get [ocvolt::cell::load inv_1] arcs] A] \
        [arc_of [dict get [ocvolt::cell::load buf_1] arcs] A] \
        [dict get [ocvolt::cell::load buf_1] support]
} -result {{Y negative_unate {{}}} {X positive_unate {{}}} 1}

test cell-1.5 {an exclusive or is non-unate in both pins} -body {
    set arcs [ocvolt::cell::arcs {A B} {Y {A^B}}]
    list [arc_of $arcs A] [arc_of $arcs B]
} -result {{Y non_unate {{B 0} {B 1}}} {Y non_unate {{A 0} {A 1}}}}

test cell-1.6 {a multiplexer: unate data, non-unate select} -body {
    set arcs [ocvolt::cell::arcs {A0 A1 S} {Y {(!A0&!S)|(!A1&S)}}]
    list [arc_of $arcs A0] [arc_of $arcs S]
} -result {{Y negative_unate {{A1 0 S 0} {A1 1 S 0}}} {Y non_unate {{A0 0 A1 1} {A0 1 A1 0}}}}

test cell-1.7 {a pin the output does not depend on has no arc} -body {
    set arcs [ocvolt::cell::arcs {A B} {Y {A|B&!B}}]
    list [llength $arcs] [arc_of $arcs A] [arc_of $arcs B]
} -result {1 {Y positive_unate {{B 0} {B 1}}} none}

test cell-1.8 {an absent cell file fails} -body {
    ocvolt::cell::load nosuch_1
} -returnCodes error -match glob -result {cell file *cells/nosuch_1.tcl not found}

test cell-1.9 {garbled cell files fail} -body {
    set messages {}
    foreach name {bad_function no_support wrong_output} {
        catch {ocvolt::cell::read [file join $cases cell $name.tcl]} message
        lappend messages [regsub {^.*/} $message {}]
    }
    join $messages \n
} -result {bad_function.tcl: function of Y: cannot read function "!(A|B": missing ")"
no_support.tcl has no support
wrong_output.tcl: function must give exactly one expression for each output (Y)}

# functions

test cell-2.1 {operators and precedence} -body {
    set results {}
    foreach {text vector} {
        {A|B&C}   {A 1 B 0 C 0}
        {A+B*C}   {A 1 B 0 C 0}
        {A^B&C}   {A 1 B 0 C 0}
        {A^(B&C)} {A 1 B 0 C 0}
        {!A&B}    {A 0 B 0 C 0}
        {!(A&B)}  {A 0 B 0 C 0}
        {(A|1)&0} {A 0 B 0 C 0}
    } {
        lappend results [ocvolt::cell::value [ocvolt::cell::parse_function $text {A B C}] $vector]
    }
    set results
} -result {1 1 0 1 0 1 0}

test cell-2.2 {garbled functions fail} -body {
    set outcomes {}
    foreach text {(A A& {A B} {} A$B )A( A&&B Z ! A|() {A B C}} {
        lappend outcomes [catch {ocvolt::cell::parse_function $text {A B C}}]
    }
    set outcomes
} -result {1 1 1 1 1 1 1 1 1 1 1}

test cell-2.3 {an unknown pin is named} -body {
    ocvolt::cell::parse_function {!(A|Z)} {A B}
} -returnCodes error -result {function "!(A|Z)" names Z, which is not an input (A B)}

test cell-2.4 {evaluate} -body {
    list [ocvolt::cell::evaluate nor3_1 Y {A 0 B 0 C 0}] [ocvolt::cell::evaluate nor3_1 Y {A 0 B 1 C 0}] \
        [ocvolt::cell::evaluate nand2_1 Y {A 1 B 1}] [ocvolt::cell::evaluate nand2_1 Y {A 1 B 0}] \
        [ocvolt::cell::evaluate buf_1 X {A 1}]
} -result {1 0 0 1 1}

test cell-2.5 {evaluate fails on a short vector, a bad value, an unknown pin or output} -body {
    list [catch {ocvolt::cell::evaluate nor3_1 Y {A 0 B 0}}] [catch {ocvolt::cell::evaluate nor3_1 Y {A 0 B 0 C 2}}] \
        [catch {ocvolt::cell::evaluate nor3_1 Y {A 0 B 0 C 0 D 0}}] [catch {ocvolt::cell::evaluate nor3_1 X {A 0 B 0 C 0}}]
} -result {1 1 1 1}

# states, names and when strings

test cell-3.1 {states in binary order, first input most significant} -body {
    set states [ocvolt::cell::states nor3_1]
    list [llength $states] [lindex $states 0] [lindex $states 1] [lindex $states 4] [lindex $states end]
} -result {8 {A 0 B 0 C 0} {A 0 B 0 C 1} {A 1 B 0 C 0} {A 1 B 1 C 1}}

test cell-3.2 {cell names of the flavours} -body {
    list [ocvolt::cell::name nor3_1 kit] [ocvolt::cell::name nor3_1 lvt] [ocvolt::cell::name nor3_1 mvt]
} -result {sky130_fd_sc_hd__nor3_1 ocvolt_hd_lvt__nor3_1 ocvolt_hd_mvt__nor3_1}

test cell-3.3 {an unknown flavour fails} -body {
    ocvolt::cell::name nor3_1 hvt
} -returnCodes error -result {unknown flavour "hvt" (kit, lvt or mvt)}

test cell-3.4 {when from a vector} -body {
    list [ocvolt::cell::when {A 0 B 0 C 1} {A B C}] [ocvolt::cell::when {B 0 C 0} {B C}] \
        [ocvolt::cell::when {A 1 B 0} {B A}] [ocvolt::cell::when {} {}]
} -result {!A&!B&C !B&!C !B&A {}}

test cell-3.5 {when strings back to vectors} -body {
    set same 1
    foreach vector [ocvolt::cell::states nor3_1] {
        set text [ocvolt::cell::when $vector {A B C}]
        if {[ocvolt::cell::parse_when $text {A B C}] ne $vector} {
            set same 0
        }
    }
    list $same [ocvolt::cell::parse_when { !A & B & !C } {A B C}] [ocvolt::cell::parse_when {C&!A} {A C}]
} -result {1 {A 0 B 1 C 0} {A 0 C 1}}

test cell-3.6 {garbled when strings fail} -body {
    set outcomes {}
    foreach text {!A&&B&C A&B A&B&C&A !Z&B&C A|B|C A&B&C& {} !!A&B&C {A B&C}} {
        lappend outcomes [catch {ocvolt::cell::parse_when $text {A B C}}]
    }
    set outcomes
} -result {1 1 1 1 1 1 1 1 1}

test cell-3.7 {a when string missing a pin names it} -body {
    ocvolt::cell::parse_when {!A&B} {A B C}
} -returnCodes error -result {when "!A&B" gives no value for C}

test cell-3.8 {when fails on a vector without the pin} -body {
    ocvolt::cell::when {A 0 B 0} {A B C}
} -returnCodes error -result {vector "A 0 B 0" gives no 0 or 1 for C}

cleanupTests
