package provide ocvolt 1.0

namespace eval ocvolt {
    variable root ""
    variable build sample
    variable build_folder ""
    variable commands {
        extract      {extract     "ocvolt extract CELL...  extract netlists from the kit's layout"}
        variants     {variants    "ocvolt variants CELL... derive the twin and the variant, judge the variant"}
        characterise {characterise "ocvolt characterise CELL... run the decks of every flavour and corner"}
        liberty      {liberty     "ocvolt liberty          write Liberty and Verilog from the results"}
        check        {check       "ocvolt check NAME       variants, leakage, mapping or pending"}
        report       {report      "ocvolt report leakage   the mean leakage and its parts of every cell"}
        build        {build       "ocvolt build NAME       every step of the build sample, sample-tt or corners"}
    }
}

proc ocvolt::path {args} {
    variable root
    return [file join $root {*}$args]
}

# a path in the folder of the build that the command works on
proc ocvolt::build_path {args} {
    variable build
    variable build_folder
    if {$build_folder ne ""} {
        return [ocvolt::path $build_folder {*}$args]
    }
    return [ocvolt::path build $build {*}$args]
}

# a path under the root, as relative to it
proc ocvolt::relative {path} {
    set full [file normalize $path]
    set top [file normalize [ocvolt::path]]
    if {[string first $top/ $full] == 0} {
        return [string range $full [string length $top/] end]
    }
    return $path
}

proc ocvolt::fail {message} {
    return -code error -errorcode {OCVOLT FAIL} $message
}

proc ocvolt::say {message} {
    puts stdout $message
    flush stdout
}

proc ocvolt::read_text {path} {
    if {![file exists $path]} {
        ocvolt::fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a generated file of key and value lines, under a first comment naming its generator
proc ocvolt::write_dict {path comment values} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $comment"
    dict for {key value} $values {
        puts $channel [list $key $value]
    }
    close $channel
    return $path
}

proc ocvolt::read_dict {path keys} {
    set values [dict create]
    foreach line [split [ocvolt::read_text $path] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 2} {
            ocvolt::fail "$path: unreadable line \"[string range $line 0 60]\""
        }
        dict set values {*}$line
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            ocvolt::fail "$path has no $key"
        }
    }
    return $values
}

proc ocvolt::usage {} {
    variable commands
    set lines {}
    dict for {name spec} $commands {
        lappend lines "  [lindex $spec 1]"
    }
    lappend lines "  -build NAME before the command sets the build that it works on (default sample)"
    return "usage:\n[join $lines \n]"
}

proc ocvolt::main {top argv} {
    variable root $top
    variable commands
    variable build
    if {[lindex $argv 0] eq "-build"} {
        if {[llength $argv] < 3} {
            puts stderr [usage]
            return 2
        }
        set build [lindex $argv 1]
        set argv [lrange $argv 2 end]
        package require ocvolt::build
        if {[catch {ocvolt::build::get $build} message]} {
            puts stderr "ocvolt: $message"
            return 2
        }
    }
    set command [lindex $argv 0]
    if {![dict exists $commands $command]} {
        puts stderr [usage]
        return 2
    }
    set package [lindex [dict get $commands $command] 0]
    package require ocvolt::$package
    if {[catch {ocvolt::${package}::main {*}[lrange $argv 1 end]} result options]} {
        if {[dict get $options -errorcode] eq {OCVOLT FAIL}} {
            puts stderr "ocvolt $command: $result"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        return 1
    }
    if {$result eq ""} {set result 0}
    return $result
}
