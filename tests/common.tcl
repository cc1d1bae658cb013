package require tcltest 2
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ocvolt
set ocvolt::root $root
set cases [file join $root tests cases]
# the test roots keep their build files in build/ itself, not in a build of the project
set ocvolt::build_folder build

# a case folder copied over a root of its own
proc copy_tree {source target} {
    foreach path [glob -nocomplain -directory $source *] {
        set destination [file join $target [file tail $path]]
        if {[file isdirectory $path]} {
            file mkdir $destination
            copy_tree $path $destination
        } else {
            file copy -force $path $destination
        }
    }
}
