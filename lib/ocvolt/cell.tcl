package provide ocvolt::cell 1.0
package require ocvolt

namespace eval ocvolt::cell {
    variable cells [dict create]
    variable trees [dict create]
    variable prefixes {kit sky130_fd_sc_hd__ lvt ocvolt_hd_lvt__ mvt ocvolt_hd_mvt__}
    variable tokens {}
    variable position 0
    variable text ""
}

proc ocvolt::cell::name {base flavour} {
    variable prefixes
    if {![dict exists $prefixes $flavour]} {
        ocvolt::fail "unknown flavour \"$flavour\" (kit, lvt or mvt)"
    }
    return [dict get $prefixes $flavour]$base
}

proc ocvolt::cell::pin_name {word} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]
}

proc ocvolt::cell::read {file} {
    if {![file isfile $file]} {
        ocvolt::fail "cell file $file not found"
    }
    set channel [open $file]
    set cell [::read $channel]
    close $channel
    if {[catch {dict size $cell}]} {
        ocvolt::fail "$file is not a dict of keys and values"
    }

    foreach key {name inputs outputs function support} {
        if {![dict exists $cell $key]} {
            ocvolt::fail "$file has no $key"
        }
    }
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    foreach {kind pins} [list inputs $inputs outputs $outputs] {
        if {[llength $pins] == 0} {
            ocvolt::fail "$file lists no $kind"
        }
        foreach pin $pins {
            if {![pin_name $pin]} {
                ocvolt::fail "$file: \"$pin\" is not a pin name"
            }
        }
        if {[llength [lsort -unique $pins]] != [llength $pins]} {
            ocvolt::fail "$file lists a pin twice in $kind"
        }
    }
    foreach pin $outputs {
        if {$pin in $inputs} {
            ocvolt::fail "$file: $pin is both an input and an output"
        }
    }
    if {[dict get $cell support] ni {0 1}} {
        ocvolt::fail "$file: support is \"[dict get $cell support]\", not 0 or 1"
    }

    set functions [dict get $cell function]
    if {[catch {dict size $functions}] || [lsort [dict keys $functions]] ne [lsort $outputs]} {
        ocvolt::fail "$file: function must give exactly one expression for each output ($outputs)"
    }
    dict for {output expression} $functions {
        if {[catch {parse_function $expression $inputs} message]} {
            ocvolt::fail "$file: function of $output: $message"
        }
    }
    return $cell
}

proc ocvolt::cell::load {base} {
    variable cells
    variable trees
    if {[dict exists $cells $base]} {
        return [dict get $cells $base]
    }
    set file [ocvolt::path cells $base.tcl]
    set cell [read $file]
    if {[dict get $cell name] ne $base} {
        ocvolt::fail "$file names cell \"[dict get $cell name]\", not $base"
    }
    set inputs [dict get $cell inputs]
    dict for {output expression} [dict get $cell function] {
        dict set trees $base $output [parse_function $expression $inputs]
    }
    dict set cell kit_name [name $base kit]
    dict set cell arcs [arcs $inputs [dict get $cell function]]
    dict set cells $base $cell
    return $cell
}

proc ocvolt::cell::vectors {inputs} {
    set count [llength $inputs]
    set vectors {}
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set vector [dict create]
        set bit [expr {$count - 1}]
        foreach pin $inputs {
            dict set vector $pin [expr {($number >> $bit) & 1}]
            incr bit -1
        }
        lappend vectors $vector
    }
    return $vectors
}

proc ocvolt::cell::states {base} {
    return [vectors [dict get [load $base] inputs]]
}

proc ocvolt::cell::arcs {inputs functions} {
    set arcs {}
    dict for {output expression} $functions {
        set tree [parse_function $expression $inputs]
        foreach pin $inputs {
            set others [lsearch -all -inline -exact -not $inputs $pin]
            set side_states {}
            set senses {}
            set follows 0
            set inverts 0
            foreach side [vectors $others] {
                set low [value $tree [dict merge $side [dict create $pin 0]]]
                set high [value $tree [dict merge $side [dict create $pin 1]]]
                if {$low == $high} continue
                lappend side_states $side
                if {$high} {
                    incr follows
                    lappend senses positive_unate
                } else {
                    incr inverts
                    lappend senses negative_unate
                }
            }
            if {[llength $side_states] == 0} continue
            if {$inverts == 0} {
                set sense positive_unate
            } elseif {$follows == 0} {
                set sense negative_unate
            } else {
                set sense non_unate
            }
            lappend arcs [dict create related_pin $pin pin $output sense $sense side_states $side_states \
                state_senses $senses]
        }
    }
    return $arcs
}

proc ocvolt::cell::evaluate {base output vector} {
    variable trees
    set cell [load $base]
    if {![dict exists $trees $base $output]} {
        ocvolt::fail "$base has no output $output"
    }
    set inputs [dict get $cell inputs]
    foreach pin [dict keys $vector] {
        if {$pin ni $inputs} {
            ocvolt::fail "$base has no input $pin"
        }
    }
    foreach pin $inputs {
        if {![dict exists $vector $pin] || [dict get $vector $pin] ni {0 1}} {
            ocvolt::fail "vector \"$vector\" gives no 0 or 1 for $pin of $base"
        }
    }
    return [value [dict get $trees $base $output] $vector]
}

proc ocvolt::cell::value {tree vector} {
    set operands [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        pin {return [dict get $vector [lindex $tree 1]]}
        const {return [lindex $tree 1]}
        not {return [expr {![value [lindex $tree 1] $vector]}]}
        and {
            foreach operand $operands {
                if {![value $operand $vector]} {return 0}
            }
            return 1
        }
        or {
            foreach operand $operands {
                if {[value $operand $vector]} {return 1}
            }
            return 0
        }
        xor {
            set result 0
            foreach operand $operands {
                set result [expr {$result ^ [value $operand $vector]}]
            }
            return $result
        }
    }
}

# liberty precedence, highest first: ! then ^ then & and * then | and +
proc ocvolt::cell::parse_function {expression inputs} {
    variable tokens
    variable position 0
    variable text $expression
    set tokens {}
    set rest $expression
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^+*()])(.*)$} $rest -> token rest]} {
            lappend tokens $token
        } else {
            ocvolt::fail "cannot read function \"$expression\" at \"$rest\""
        }
    }
    if {[llength $tokens] == 0} {
        ocvolt::fail "function is empty"
    }
    set tree [parse_or $inputs]
    if {$position < [llength $tokens]} {
        ocvolt::fail "cannot read function \"$expression\": unexpected \"[lindex $tokens $position]\""
    }
    return $tree
}

proc ocvolt::cell::parse_or {inputs} {
    return [parse_list or {| +} parse_and $inputs]
}

proc ocvolt::cell::parse_and {inputs} {
    return [parse_list and {& *} parse_xor $inputs]
}

proc ocvolt::cell::parse_xor {inputs} {
    return [parse_list xor {^} parse_unary $inputs]
}

proc ocvolt::cell::parse_list {kind operators next inputs} {
    variable tokens
    variable position
    set operands [list [$next $inputs]]
    while {[lindex $tokens $position] in $operators} {
        incr position
        lappend operands [$next $inputs]
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list $kind {*}$operands]
}

proc ocvolt::cell::parse_unary {inputs} {
    variable tokens
    variable position
    variable text
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list not [parse_unary $inputs]]
    }
    if {$token eq "("} {
        set tree [parse_or $inputs]
        if {[lindex $tokens $position] ne ")"} {
            ocvolt::fail "cannot read function \"$text\": missing \")\""
        }
        incr position
        return $tree
    }
    if {$token in {0 1}} {
        return [list const $token]
    }
    if {[pin_name $token]} {
        if {$token ni $inputs} {
            ocvolt::fail "function \"$text\" names $token, which is not an input ($inputs)"
        }
        return [list pin $token]
    }
    if {$token eq ""} {
        ocvolt::fail "cannot read function \"$text\": it ends too early"
    }
    ocvolt::fail "cannot read function \"$text\": unexpected \"$token\""
}

proc ocvolt::cell::when {vector inputs} {
    set terms {}
    foreach pin $inputs {
        if {![dict exists $vector $pin] || [dict get $vector $pin] ni {0 1}} {
            ocvolt::fail "vector \"$vector\" gives no 0 or 1 for $pin"
        }
        if {[dict get $vector $pin]} {
            lappend terms $pin
        } else {
            lappend terms !$pin
        }
    }
    return [join $terms &]
}

proc ocvolt::cell::parse_when {text inputs} {
    set vector [dict create]
    if {[string trim $text] eq "" && [llength $inputs] == 0} {
        return $vector
    }
    set found [dict create]
    foreach term [split $text &] {
        if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $term -> negation pin]} {
            ocvolt::fail "cannot read when \"$text\" at \"[string trim $term]\""
        }
        if {$pin ni $inputs} {
            ocvolt::fail "when \"$text\" names $pin, which is not one of $inputs"
        }
        if {[dict exists $found $pin]} {
            ocvolt::fail "when \"$text\" names $pin twice"
        }
        dict set found $pin [expr {$negation eq "" ? 1 : 0}]
    }
    foreach pin $inputs {
        if {![dict exists $found $pin]} {
            ocvolt::fail "when \"$text\" gives no value for $pin"
        }
        dict set vector $pin [dict get $found $pin]
    }
    return $vector
}

# the side states of one sense of a non-unate arc as one when: a sum of full products
proc ocvolt::cell::when_any {vectors inputs} {
    if {![llength $vectors]} {
        ocvolt::fail "no side state to write a when for"
    }
    if {[llength $vectors] == 1} {
        return [when [lindex $vectors 0] $inputs]
    }
    return [join [lmap vector $vectors {string cat ( [when $vector $inputs] )}] |]
}

# a when that is one full product or a sum of them, as when_any writes it, as its vectors
proc ocvolt::cell::parse_when_any {text inputs} {
    set terms [split $text |]
    if {[llength $terms] == 1} {
        return [list [parse_when $text $inputs]]
    }
    set vectors {}
    foreach term $terms {
        if {![regexp {^\s*\(([^()]*)\)\s*$} $term -> product]} {
            ocvolt::fail "cannot read when \"$text\" at \"[string trim $term]\": each term of a sum must be a product in parentheses"
        }
        set vector [parse_when $product $inputs]
        if {$vector in $vectors} {
            ocvolt::fail "when \"$text\" names the state [when $vector $inputs] twice"
        }
        lappend vectors $vector
    }
    return $vectors
}
