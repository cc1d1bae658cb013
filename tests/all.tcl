package require tcltest 2
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]

# tests kept as listed misses: pending rows plan:miss:KEY whose reason starts "test NAME"
proc listed_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^plan:miss:(\S+)\s+test\s+(\S+)} $line -> key name]} {
            dict set misses $name plan:miss:$key
        }
    }
    close $channel
    return $misses
}

set scratch [file join $root build tests]
file mkdir $scratch
set output [file join $scratch tcltest-[pid].out]
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 -verbose {body pass error} -outfile $output {*}$argv
set passed 0
set failed 0
set skipped 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}
tcltest::runAllTests

set channel [open $output]
set text [read $channel]
close $channel
file delete $output
puts -nonewline $text

set misses [listed_misses [file join $root signoff pending]]
set failures [lsort -unique [regexp -all -inline -line {^==== (\S+) FAILED$} $text]]
set names [lmap {line name} $failures {set name}]
set listed 0
foreach name $names {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name fails, as [dict get $misses $name] records"
        incr listed
    }
}
set stale 0
dict for {name key} $misses {
    if {$name ni $names && [string first "==== $name " $text] < 0 && [regexp -line "^\\+\\+\\+\\+ $name PASSED" $text]} {
        puts "listed miss: $name passes now, so $key must be removed"
        incr stale
    }
}
set unlisted [expr {$failed - $listed}]
puts "$passed passed, $unlisted failed, $skipped skipped"
exit [expr {$unlisted > 0 || $stale > 0 || $passed == 0}]
