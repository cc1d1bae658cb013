source [file join [file dirname [info script]] common.tcl]
package require ocvolt::runner
package require ocvolt::deck

# a root of its own, with the repository's decks
set kept_root $ocvolt::root
set scratch [makeDirectory runner-[pid]]
file link -symbolic [file join $scratch decks] [file join $root decks]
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

# an operating point of a divider of two resistors, or of two capacitors, which leave the middle
# node with no DC path
proc divider_job {grounded} {
    set parts [expr {$grounded ? "r1 top mid 1k\nr2 mid 0 1k" : "c1 top mid 1p\nc2 mid 0 1p"}]
    set deck "* ocvolt runner test\nv1 top 0 1.8\n$parts\n.control\nset noaskquit\nop\nlet middle = v(mid)\necho \"point mid \$&middle\" >> results.txt\necho \"end\" >> results.txt\nquit\n.endc\n.end\n"
    set netlist "* no cell\n"
    return [dict create key [ocvolt::cache::key $deck $netlist {}] deck $deck netlist $netlist \
        label "divider [expr {$grounded ? "grounded" : "floating"}]" points 1]
}

test runner-op-defined {a divider with a DC path runs and is cached} -body {
    set job [divider_job 1]
    set results [quietly {ocvolt::runner::run test [list $job] 1}]
    set channel [open [dict get $results [dict get $job key]]]
    set text [read $channel]
    close $channel
    string trim $text
} -match glob -result "point mid 0.9*\nend"

test runner-op-singular {a node held only by capacitors fails the session, although ngspice finds an answer} -body {
    set job [divider_job 0]
    list [catch {quietly {ocvolt::runner::run test [list $job] 1}} message] \
        [regexp {singular matrix} $message] [file exists [ocvolt::cache::folder [dict get $job key]]]
} -result {1 1 0}

# one worker finishes the sessions in the order it starts them
test runner-longest-first {sessions start by their count of points, the largest first, equal counts in the order given} -body {
    set jobs {}
    foreach {name points} {a 1 b 5 c 3 d 5} {
        set deck "* ocvolt runner order $name\nv1 top 0 1.8\nr1 top 0 1k\n.control\nset noaskquit\nop\necho \"point $name\" >> results.txt\necho \"end\" >> results.txt\nquit\n.endc\n.end\n"
        lappend jobs [dict create key [ocvolt::cache::key $deck "* no cell\n" {}] deck $deck netlist "* no cell\n" \
            label $name points $points]
    }
    set order {}
    rename ::ocvolt::say ::ocvolt::say_kept
    proc ::ocvolt::say {message} {
        if {[regexp {^order: (\S+),} $message -> label]} {
            lappend ::order $label
        }
    }
    try {
        ocvolt::runner::run order $jobs 1
    } finally {
        rename ::ocvolt::say {}
        rename ::ocvolt::say_kept ::ocvolt::say
    }
    set order
} -result {b d c a}

set ocvolt::root $kept_root
removeDirectory runner-[pid]
cleanupTests
