package provide ocvolt::cache 1.0

namespace eval ocvolt::cache {
    variable marker end
}

# the kit's model files are keyed by path and size, everything else by its text
proc ocvolt::cache::key {deck netlist modelfiles} {
    set text "deck\n$deck\nnetlist\n$netlist\n"
    foreach path $modelfiles {
        if {![file exists $path]} {
            ocvolt::fail "model file $path is missing"
        }
        append text "model $path [file size $path]\n"
    }
    if {[catch {exec sha256sum << $text} digest]} {
        ocvolt::fail "sha256sum failed: $digest"
    }
    return [lindex $digest 0]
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
    foreach name {deck.sp netlist.spice results.txt cpu.txt} {
        if {![file exists [file join $run $name]]} continue
        file copy [file join $run $name] [file join $staging $name]
    }
    file delete -force $folder
    file rename $staging $folder
    return [file join $folder results.txt]
}
