package provide ocvolt::build 1.0
package require ocvolt
package require ocvolt::corners

namespace eval ocvolt::build {
    variable support {inv_1 buf_1 nand2_1}
    # each build: its cells beside the support cells, its flavours, and whether its variants are
    # derived afresh or their mvt netlists taken from the committed claims
    variable builds {
        sample    {cells {nor3_1} flavours {kit lvt mvt} variants derive}
        sample-tt {cells {a222oi_1 mux2i_2} flavours {kit mvt} variants claim}
        corners   {cells {nor3_1 a222oi_1 mux2i_2} flavours {kit lvt mvt} variants derive}
    }
}

# a build's cells (support cells included), flavours, variant source and corners
proc ocvolt::build::get {name} {
    variable builds
    variable support
    if {![dict exists $builds $name]} {
        ocvolt::fail "unknown build \"$name\" (one of [join [dict keys $builds] {, }])"
    }
    set definition [dict get $builds $name]
    dict set definition cells [concat [dict get $definition cells] $support]
    dict set definition corners [ocvolt::corners::of $name]
    return $definition
}

# a setting of the build that a command works on, or the fallback where the command works on a
# folder of its own (the roots of the tests)
proc ocvolt::build::setting {key fallback} {
    variable builds
    if {$ocvolt::build_folder ne "" || ![dict exists $builds $ocvolt::build]} {
        return $fallback
    }
    return [dict get [get $ocvolt::build] $key]
}

proc ocvolt::build::stage {name script} {
    set start [clock milliseconds]
    set result [uplevel 1 $script]
    ocvolt::say "build: $name done in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    return $result
}

# every step of a build, in its own folder under build/
proc ocvolt::build::main {{name ""} args} {
    package require ocvolt::extract
    package require ocvolt::variants
    package require ocvolt::characterise
    package require ocvolt::liberty
    package require ocvolt::report
    if {$name eq ""} {
        ocvolt::fail "usage: ocvolt build NAME \[-jobs N\]"
    }
    set definition [get $name]
    set ocvolt::build $name
    lassign [ocvolt::characterise::options $args [dict create jobs 0]] options rest
    if {[llength $rest]} {
        ocvolt::fail "ocvolt build takes no cell names (the build $name has [dict get $definition cells])"
    }
    set workers [dict get $options jobs]
    dict with definition {}
    ocvolt::say "build: $name, [join $cells {, }] in the [join $flavours {, }] flavours at [join $corners {, }]"

    stage extract {ocvolt::extract::main {*}$cells}
    if {$variants eq "derive"} {
        stage variants {ocvolt::variants::main {*}$cells -corners $corners -jobs $workers}
        stage characterise {ocvolt::characterise::run $cells $flavours $corners $workers}
    } else {
        set accepted [stage variants {ocvolt::variants::claimed $cells}]
        # a cell whose claim rejects the variant has no mvt netlist
        if {"mvt" ni $flavours || [llength $accepted] == [llength $cells]} {
            stage characterise {ocvolt::characterise::run $cells $flavours $corners $workers}
        } else {
            set others [lsearch -all -inline -not -exact $flavours mvt]
            stage characterise {ocvolt::characterise::run $cells $others $corners $workers}
            if {[llength $accepted]} {
                stage "characterise mvt" {ocvolt::characterise::run $accepted {mvt} $corners $workers}
            }
        }
    }
    stage liberty {ocvolt::liberty::main -corners $corners -flavours $flavours}
    stage report {ocvolt::report::leakage -corners $corners -cells $cells -flavours $flavours}
    return 0
}
