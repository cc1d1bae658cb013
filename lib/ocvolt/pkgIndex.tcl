foreach file [glob -nocomplain -directory $dir *.tcl] {
    set name [file rootname [file tail $file]]
    if {$name eq "pkgIndex"} continue
    if {$name eq "ocvolt"} {
        package ifneeded ocvolt 1.0 [list source $file]
    } else {
        package ifneeded ocvolt::$name 1.0 [list source $file]
    }
}
