package provide ocvolt::sample 1.0
package require ocvolt::extract
package require ocvolt::variants
package require ocvolt::characterise
package require ocvolt::liberty
package require ocvolt::report

namespace eval ocvolt::sample {
    variable cells {nor3_1 inv_1 buf_1 nand2_1 a222oi_1 mux2i_2}
}

proc ocvolt::sample::stage {name script} {
    set start [clock milliseconds]
    set result [uplevel 1 $script]
    ocvolt::say "sample: $name done in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    return $result
}

# every step of the sample: the cells at the sample corners in every flavour
proc ocvolt::sample::main {args} {
    variable cells
    lassign [ocvolt::characterise::options $args [dict create jobs 0]] options rest
    if {[llength $rest]} {
        ocvolt::fail "ocvolt sample takes no cell names (it builds $cells)"
    }
    set workers [dict get $options jobs]
    set corners [ocvolt::corners::sample]
    stage extract {ocvolt::extract::main {*}$cells}
    stage variants {ocvolt::variants::main {*}$cells -corners $corners -jobs $workers}
    stage characterise {ocvolt::characterise::run $cells {kit lvt mvt} $corners $workers}
    stage liberty {ocvolt::liberty::main -corners $corners}
    stage report {ocvolt::report::leakage -corners $corners -cells $cells}
    return 0
}
