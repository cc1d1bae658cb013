source [file join [file dirname [info script]] common.tcl]
package require ocvolt::cache
package require ocvolt::deck

# a root of its own, with a copy of the decks whose .spiceinit a test may change
set kept_root $ocvolt::root
set scratch [makeDirectory cache-[pid]]
file copy [file join $root decks] [file join $scratch decks]
set ocvolt::root $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a model file of the scratch root, with the tt section's FET file text
set model [file join $scratch models models_fet.spice]
file mkdir [file dirname $model]
file copy [lindex [ocvolt::deck::models tt] 1 end] $model
set deck "* ocvolt test deck\nxdut a y vgnd vnb vpb vpwr cell\n.end\n"
set netlist ".subckt cell a y vgnd vnb vpb vpwr\nc1 a vgnd 2f\n.ends\n"

proc key_now {} {
    ocvolt::cache::key $::deck $::netlist [list $::model]
}

test cache-key-same {the same deck, netlist, .spiceinit and models give the same key} -body {
    expr {[key_now] eq [key_now]}
} -result 1

test cache-key-netlist {one capacitor changed from 2 fF to 3 fF changes the key} -body {
    set before [key_now]
    set kept $netlist
    set netlist [string map {2f 3f} $netlist]
    set after [key_now]
    set netlist $kept
    expr {$before ne $after}
} -result 1

# one digit of the first parameter line changed, so the file keeps its size
test cache-key-model {a model file changed in one digit, at the same size, changes the key} -body {
    set before [key_now]
    set channel [open $model]
    set text [read $channel]
    close $channel
    if {![regexp -indices {[0-8]} $text at]} {
        error "the model file holds no digit"
    }
    set position [lindex $at 0]
    set digit [string index $text $position]
    set size [file size $model]
    write_file $model [string replace $text $position $position [expr {$digit + 1}]]
    set after [key_now]
    list [expr {[file size $model] == $size}] [expr {$before ne $after}]
} -result {1 1}

test cache-key-model-same-time {a model file changed at the same size and modification time changes the key} -body {
    set before [key_now]
    set stamp [file mtime $model]
    set text [ocvolt::read_text $model]
    regexp -indices {[0-8]} $text at
    set position [lindex $at 0]
    write_file $model [string replace $text $position $position [expr {[string index $text $position] + 1}]]
    file mtime $model $stamp
    set after [key_now]
    list [file mtime $model] [expr {$before ne $after}]
} -result [list [file mtime $model] 1]

test cache-key-spiceinit {a .spiceinit with another integration option changes the key} -body {
    set path [file join $scratch decks spiceinit]
    set before [key_now]
    set channel [open $path]
    set text [read $channel]
    close $channel
    write_file $path "${text}set interp\n"
    set after [key_now]
    write_file $path $text
    list [expr {$before ne $after}] [expr {[key_now] eq $before}]
} -result {1 1}

test cache-key-simulator {another ngspice version changes the key} -body {
    set before [key_now]
    set kept [ocvolt::cache::simulator]
    set ocvolt::cache::simulator [string map {ngspice-45 ngspice-44} $kept]
    set after [key_now]
    set ocvolt::cache::simulator $kept
    expr {$before ne $after}
} -result 1

test cache-key-model-missing {a model file that is missing fails} -body {
    ocvolt::cache::key $deck $netlist [list [file join $scratch models absent.spice]]
} -returnCodes error -match glob -result {model file */models/absent.spice is missing}

test cache-key-spiceinit-missing {a missing .spiceinit template fails} -body {
    file rename [file join $scratch decks spiceinit] [file join $scratch decks spiceinit.kept]
    catch {key_now} message
    file rename [file join $scratch decks spiceinit.kept] [file join $scratch decks spiceinit]
    set message
} -match glob -result {*/decks/spiceinit is missing}

test cache-spiceinit-written {the run folder's .spiceinit is the template's text, with one thread} -body {
    package require ocvolt::runner
    set folder [makeDirectory spiceinit-run $scratch]
    ocvolt::runner::spiceinit $folder
    set channel [open [file join $folder .spiceinit]]
    set text [read $channel]
    close $channel
    list [expr {$text eq [ocvolt::cache::spiceinit]}] [regexp -line {^set num_threads=1$} $text]
} -result {1 1}

# the builds share the cache, and two of them can finish the same session at once
test cache-store-concurrent {two processes storing the same 200 sessions at once leave every entry complete} -body {
    set run [makeDirectory store-run $scratch]
    write_file [file join $run deck.sp] $deck
    write_file [file join $run results.txt] "point 1\nend\n"
    set script [write_file [file join $scratch store.tcl] [string map [list @LIB@ [file join $root lib] @ROOT@ $scratch @RUN@ $run] {
        lappend auto_path @LIB@
        package require ocvolt
        package require ocvolt::cache
        set ocvolt::root @ROOT@
        for {set index 0} {$index < 200} {incr index} {
            ocvolt::cache::store session$index @RUN@
        }
    }]]
    set first [open |[list [info nameofexecutable] $script 2>@1] r]
    set second [open |[list [info nameofexecutable] $script 2>@1] r]
    set said {}
    foreach channel [list $first $second] {
        append said [read $channel]
        if {[catch {close $channel} message]} {
            append said $message
        }
    }
    set complete 0
    for {set index 0} {$index < 200} {incr index} {
        incr complete [ocvolt::cache::complete [file join [ocvolt::cache::folder session$index] results.txt]]
    }
    list $said $complete [llength [glob -nocomplain -directory [file join $scratch build cache] *.part*]]
} -result {{} 200 0}

set ocvolt::root $kept_root
removeDirectory cache-[pid]
cleanupTests
