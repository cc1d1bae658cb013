package provide ocvolt::report 1.0
package require ocvolt::corners
package require ocvolt::characterise

namespace eval ocvolt::report {
    variable parts {current subthreshold gate junction}
}

proc ocvolt::report::main {{name ""} args} {
    switch -- $name {
        leakage {return [leakage {*}$args]}
        default {ocvolt::fail "unknown report '$name': leakage"}
    }
}

proc ocvolt::report::mean {values} {
    if {![llength $values]} {
        ocvolt::fail "no value to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# whether the build's recipe accepts the variant; a rejected variant has no mvt cell to report
proc ocvolt::report::accepted {base} {
    package require ocvolt::variants
    set path [ocvolt::build_path variants $base.tcl]
    if {![file exists $path]} {
        return 1
    }
    return [dict get [ocvolt::variants::read_recipe $path] accepted]
}

# mean over every input vector of the total current and its parts, and the variant against the kit and the twin
proc ocvolt::report::leakage {args} {
    variable parts
    package require ocvolt::build
    lassign [ocvolt::characterise::options $args [dict create \
        corners [ocvolt::build::setting corners [ocvolt::corners::sample]] \
        cells [ocvolt::build::setting cells {}] flavours [ocvolt::build::setting flavours {kit lvt mvt}]]] options rest
    if {[llength $rest]} {
        ocvolt::fail "unknown words: $rest"
    }
    set flavours [dict get $options flavours]
    set rows [list [list cell flavour corner states {*}[lmap part $parts {string cat ${part}_a}] mvt_over_kit mvt_over_lvt]]
    foreach base [dict get $options cells] {
        foreach corner [dict get $options corners] {
            set means [dict create]
            foreach flavour $flavours {
                if {$flavour eq "mvt" && ![accepted $base]} continue
                set path [ocvolt::characterise::results_file $flavour $corner $base]
                set results [ocvolt::read_dict $path {leakage}]
                set states [dict get $results leakage]
                foreach part $parts {
                    dict set means $flavour $part [mean [lmap state $states {dict get $state $part}]]
                }
                dict set means $flavour count [llength $states]
            }
            foreach flavour [dict keys $means] {
                set ratios {- -}
                if {$flavour eq "mvt"} {
                    set mvt [dict get $means mvt current]
                    set ratios [lmap other {kit lvt} {
                        expr {[dict exists $means $other] ? [format %.4g [expr {$mvt / [dict get $means $other current]}]] : "-"}
                    }]
                }
                lappend rows [list $base $flavour $corner [dict get $means $flavour count] \
                    {*}[lmap part $parts {format %.4g [dict get $means $flavour $part]}] {*}$ratios]
            }
        }
    }
    set path [ocvolt::build_path reports leakage.csv]
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    ocvolt::say "report leakage: [expr {[llength $rows] - 1}] rows in [ocvolt::relative $path]"
    return 0
}
