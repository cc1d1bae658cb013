package require tcltest 2
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ocvolt
set ocvolt::root $root
set cases [file join $root tests cases]
# the test roots keep their build files in build/ itself, not in a build of the project
set ocvolt::build_folder build
