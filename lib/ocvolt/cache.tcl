package provide ocvolt::cache 1.0
package require ocvolt

namespace eval ocvolt::cache {
    variable marker end
    variable simulator ""
    variable digests [dict create]
}

# the .spiceinit of every run folder, which ngspice reads before the deck
proc ocvolt::cache::spiceinit {} {
    return [ocvolt::read_text [ocvolt::path decks spiceinit]]
}

# the version lines that ngspice prints, read once
proc ocvolt::cache::simulator {} {
    variable simulator
    if {$simulator ne ""} {
        return $simulator
    }
    if {[auto_execok ngspice] eq ""} {
        ocvolt::fail "ngspice is not on PATH, so no session key can be made"
    }
    if {[catch {exec ngspice -v} text] || ![regexp {ngspice-\S+} $text]} {
        ocvolt::fail "ngspice -v printed no version: [string range $text 0 200]"
    }
    set simulator [string trim $text]
    return $simulator
}

proc ocvolt::cache::sha256 {text} {
    if {[catch {exec sha256sum << $text} digest]} {
        ocvolt::fail "sha256sum failed: $digest"
    }
    return [lindex $digest 0]
}

# a model file's digest, kept for the process under its path, size and modification time
proc ocvolt::cache::digest {path} {
    variable digests
    if {![file isfile $path]} {
        ocvolt::fail "model file $path is missing"
    }
    set stamp [list $path [file size $path] [file mtime $path]]
    if {[dict exists $digests $stamp]} {
        return [dict get $digests $stamp]
    }
    if {[catch {exec sha256sum $path} digest]} {
        ocvolt::fail "sha256sum of $path failed: $digest"
    }
    dict set digests $stamp [lindex $digest 0]
    return [lindex $digest 0]
}

# a session is keyed by everything ngspice reads: the deck, the netlist, the .spiceinit,
# the simulator's version and the text of each model file
proc ocvolt::cache::key {deck netlist modelfiles} {
    set text "deck\n$deck\nnetlist\n$netlist\nspiceinit\n[spiceinit]\nsimulator\n[simulator]\n"
    foreach path $modelfiles {
        append text "model $path [digest $path]\n"
    }
    return [sha256 $text]
}

proc ocvolt::cache::folder {key} {
    return [ocvolt::path build cache $key]
}

proc ocvolt::cache::complete {path} {
    variable marker
    if {![file exists $path]} {
        return 0
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [expr {[lindex $lines end] eq $marker}]
}

# results of a deck already run, or "" when it never ran
proc ocvolt::cache::lookup {key} {
    set folder [folder $key]
    if {![file isdirectory $folder]} {
        return ""
    }
    set results [file join $folder results.txt]
    if {![complete $results]} {
        ocvolt::fail "cache entry $folder is cut short (no closing line in results.txt); remove it to run the deck again"
    }
    return $results
}

proc ocvolt::cache::store {key run} {
    set folder [folder $key]
    set staging $folder.part
    file delete -force $staging
    file mkdir $staging
    foreach name {.spiceinit deck.sp netlist.spice results.txt cpu.txt} {
        if {![file exists [file join $run $name]]} continue
        file copy [file join $run $name] [file join $staging $name]
    }
    file delete -force $folder
    file rename $staging $folder
    return [file join $folder results.txt]
}
