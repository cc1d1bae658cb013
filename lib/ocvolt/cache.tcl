package provide ocvolt::cache 1.0
package require ocvolt
package require ocvolt::corners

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

# a model file's digest; those of the installed kit are kept for the process, because a key takes
# several and the kit does not change during a run
proc ocvolt::cache::digest {path} {
    variable digests
    if {![file isfile $path]} {
        ocvolt::fail "model file $path is missing"
    }
    set kept [string match [file normalize [ocvolt::corners::pdk]]/* [file normalize $path]]
    if {$kept && [dict exists $digests $path]} {
        return [dict get $digests $path]
    }
    if {[catch {exec sha256sum $path} digest]} {
        ocvolt::fail "sha256sum of $path failed: $digest"
    }
    if {$kept} {
        dict set digests $path [lindex $digest 0]
    }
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

# the builds share the cache and can store the same session at once, so each stages its copy in a
# folder of its own and renames it into place only where no complete entry is there
proc ocvolt::cache::store {key run} {
    set folder [folder $key]
    set results [file join $folder results.txt]
    if {[complete $results]} {
        return $results
    }
    set staging $folder.part.[pid]
    file delete -force $staging
    file mkdir $staging
    foreach name {.spiceinit deck.sp netlist.spice results.txt cpu.txt} {
        if {![file exists [file join $run $name]]} continue
        file copy [file join $run $name] [file join $staging $name]
    }
    if {[file isdirectory $folder] && ![complete $results]} {
        file delete -force $folder
    }

    # mv -T renames onto the folder name itself and fails where another store got there first
    if {[catch {exec mv -T $staging $folder} message]} {
        file delete -force $staging
        if {![complete $results]} {
            ocvolt::fail "cache entry $folder could not be stored: $message"
        }
    }
    return $results
}
