package provide ocvolt 1.0

namespace eval ocvolt {
    variable root ""
    variable commands {
        extract      {extract     "ocvolt extract CELL...  extract netlists from the kit's layout"}
        variants     {variants    "ocvolt variants CELL... derive the twin and the variant, judge the variant"}
        characterise {characterise "ocvolt characterise CELL... run the decks of every flavour and corner"}
        liberty      {liberty     "ocvolt liberty          write Liberty and Verilog from the results"}
        check        {check       "ocvolt check NAME       variants, leakage, mapping or pending"}
        report       {report      "ocvolt report leakage   the mean leakage and its parts of every cell"}
        sample       {sample      "ocvolt sample           every step of the CI sample"}
    }
}

proc ocvolt::path {args} {
    variable root
    return [file join $root {*}$args]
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
    return "usage:\n[join $lines \n]"
}

proc ocvolt::main {top argv} {
    variable root $top
    variable commands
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
