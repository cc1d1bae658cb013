package provide ocvolt::corners 1.0
package require ocvolt

namespace eval ocvolt::corners {
    variable library sky130_fd_sc_hd
    variable added {ss_n40C_1v20 ss_n40C_1v10}
    variable added_header ss_n40C_1v28
    variable fields {
        in_rise input_threshold_pct_rise
        in_fall input_threshold_pct_fall
        out_rise output_threshold_pct_rise
        out_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise
        slew_upper_rise slew_upper_threshold_pct_rise
        slew_lower_fall slew_lower_threshold_pct_fall
        slew_upper_fall slew_upper_threshold_pct_fall
        derate slew_derate_from_library
    }
    variable corners [dict create]
    variable indices [dict create]
    variable release ""
}

proc ocvolt::corners::pdk {args} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set top $::env(PDK_ROOT)
    } else {
        set top /opt/pdk
    }
    return [file join $top {*}$args]
}

proc ocvolt::corners::folder {} {
    variable library
    return [pdk sky130A libs.ref $library lib]
}

proc ocvolt::corners::liberty {name} {
    variable library
    return [file join [folder] ${library}__$name.lib]
}

proc ocvolt::corners::models {} {
    set path [pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        ocvolt::fail "model library $path not found"
    }
    return $path
}

proc ocvolt::corners::split_name {name} {
    if {![regexp {^(tt|ss|ff)_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2})$} $name -> process sign degrees volts hundredths]} {
        ocvolt::fail "\"$name\" is not an operating point name (such as tt_025C_1v80)"
    }
    set temp [scan $degrees %d]
    if {$sign eq "n"} {
        set temp [expr {-$temp}]
    }
    set vdd [expr {double("$volts.$hundredths")}]
    return [dict create process $process temp $temp vdd $vdd]
}

proc ocvolt::corners::points {} {
    variable library
    variable added
    variable added_header
    set folder [folder]
    set files [lsort -dictionary [glob -nocomplain -directory $folder ${library}__*.lib]]
    set points [dict create]
    foreach file $files {
        set name [string range [file rootname [file tail $file]] [string length ${library}__] end]
        if {[string match *_ccsnoise $name]} continue
        dict set points $name [dict merge [split_name $name] [dict create shipped 1 header $file]]
    }
    if {[dict size $points] == 0} {
        ocvolt::fail "no Liberty files of $library in $folder"
    }
    if {![dict exists $points $added_header]} {
        ocvolt::fail "[liberty $added_header] not found; the added operating points take its header"
    }
    foreach name $added {
        set header [dict get $points $added_header header]
        dict set points $name [dict merge [split_name $name] [dict create shipped 0 header $header]]
    }
    return $points
}

# the sections of a signoff configuration or limits file, in order, each {section name keys}, where a
# value is a string, a number, true or false, or an array of strings, which may span lines
proc ocvolt::corners::read_toml {file} {
    if {![file isfile $file]} {
        ocvolt::fail "$file not found"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set sections [list [list top "" [dict create]]]
    set number 0
    set pending ""
    foreach line $lines {
        incr number
        # a comment ends the line, outside a string
        regsub {^((?:[^"#]|"[^"]*")*)#.*$} $line {\1} line
        if {$pending ne ""} {
            append pending " " [string trim $line]
        } else {
            set line [string trim $line]
            if {$line eq ""} continue
            if {[regexp {^\[\[\s*([A-Za-z_.]+)\s*\]\]$} $line -> name]} {
                lappend sections [list table $name [dict create]]
                continue
            }
            if {[regexp {^\[\s*([A-Za-z_.]+)\s*\]$} $line -> name]} {
                lappend sections [list section $name [dict create]]
                continue
            }
            set pending $line
        }
        # an array is read once its brackets close outside its strings
        set bare [regsub -all {"[^"]*"} $pending {""}]
        if {[regexp -all {\[} $bare] > [regexp -all {\]} $bare]} continue
        set statement $pending
        set pending ""
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $statement -> key value]} {
            ocvolt::fail "$file line $number: cannot read \"$statement\""
        }
        set value [string trim $value]
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^([-+0-9.eE]+|true|false)$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value {}
            foreach item [split $items ,] {
                set item [string trim $item]
                if {$item eq ""} continue
                if {![regexp {^"([^"]*)"$} $item -> text]} {
                    ocvolt::fail "$file line $number: cannot read the array item $item"
                }
                lappend value $text
            }
        } else {
            ocvolt::fail "$file line $number: cannot read the value of $key"
        }
        set last [lindex $sections end]
        lset sections end 2 [dict replace [lindex $last 2] $key $value]
    }
    if {$pending ne ""} {
        ocvolt::fail "$file ends inside an array"
    }
    return $sections
}

proc ocvolt::corners::read_limits {file} {
    if {![file isfile $file]} {
        ocvolt::fail "limits file $file not found"
    }
    set kit ""
    set corners {}
    foreach section [read_toml $file] {
        lassign $section type name values
        if {$type eq "top" && [dict exists $values kit]} {
            set kit [dict get $values kit]
        } elseif {$type eq "table" && $name eq "corner"} {
            lappend corners $values
        }
    }
    return [dict create kit $kit corners $corners]
}

proc ocvolt::corners::check_release {file} {
    set limits [read_limits $file]
    if {[dict get $limits kit] ne "sky130hd"} {
        ocvolt::fail "$file names kit \"[dict get $limits kit]\"; the operating points are those of sky130hd"
    }
    set points [points]

    set names {}
    foreach corner [dict get $limits corners] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                ocvolt::fail "$file: a corner has no $key"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            ocvolt::fail "$file lists $name twice"
        }
        if {![dict exists $points $name]} {
            ocvolt::fail "$file lists $name, which is not an operating point of the kit"
        }
        set point [dict get $points $name]
        if {[dict get $corner process] ne [dict get $point process]} {
            ocvolt::fail "$file: $name has process [dict get $corner process], the operating point [dict get $point process]"
        }
        foreach key {vdd temp} {
            set value [dict get $corner $key]
            if {![string is double -strict $value] || $value != [dict get $point $key]} {
                ocvolt::fail "$file: $name has $key $value, the operating point [dict get $point $key]"
            }
        }
        lappend names $name
    }

    foreach name [dict keys $points] {
        if {$name ni $names} {
            ocvolt::fail "operating point $name is missing from $file"
        }
    }
    return $names
}

proc ocvolt::corners::names {} {
    variable release
    if {$release eq ""} {
        set release [check_release [ocvolt::path signoff release.limits.toml]]
    }
    return $release
}

# the corners of a build, from the locked limits file that its configuration includes
proc ocvolt::corners::of {build} {
    set file [ocvolt::path signoff $build.limits.toml]
    set names {}
    foreach corner [dict get [read_limits $file] corners] {
        if {![dict exists $corner name]} {
            ocvolt::fail "$file: a corner has no name"
        }
        get [dict get $corner name]
        lappend names [dict get $corner name]
    }
    if {[llength $names] == 0} {
        ocvolt::fail "$file lists no corner"
    }
    return $names
}

proc ocvolt::corners::sample {} {
    return [of sample]
}

proc ocvolt::corners::attributes {file} {
    if {![file isfile $file]} {
        ocvolt::fail "Liberty file $file not found"
    }
    set channel [open $file]
    set attributes [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} break
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*"?([^";]*)"?\s*;} $line -> key value]} {
            dict set attributes $key [string trim $value]
        } elseif {[regexp {^\s*capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?([A-Za-z]+)"?\s*\)} $line -> value unit]} {
            dict set attributes capacitive_load_unit [list $value [string tolower $unit]]
        }
    }
    close $channel
    return $attributes
}

proc ocvolt::corners::header {file} {
    variable fields
    set attributes [attributes $file]
    set header [dict create]
    dict for {key attribute} $fields {
        if {![dict exists $attributes $attribute]} {
            ocvolt::fail "$file has no $attribute in its header"
        }
        set value [dict get $attributes $attribute]
        if {![string is double -strict $value]} {
            ocvolt::fail "$file: $attribute is \"$value\", not a number"
        }
        if {$key ne "derate"} {
            set value [expr {$value / 100.0}]
        }
        dict set header $key [expr {double($value)}]
    }
    return $header
}

proc ocvolt::corners::get {name} {
    variable corners
    if {[dict exists $corners $name]} {
        return [dict get $corners $name]
    }
    split_name $name
    set points [points]
    if {![dict exists $points $name]} {
        ocvolt::fail "$name is not an operating point of the kit or one of the added supplies"
    }
    set point [dict get $points $name]
    set corner [dict merge [dict create name $name] $point [header [dict get $point header]]]
    dict set corners $name $corner
    return $corner
}

proc ocvolt::corners::scale {file attributes} {
    if {![dict exists $attributes time_unit] || ![regexp {^([0-9.]+)(ps|ns|us)$} [dict get $attributes time_unit] -> time unit]} {
        ocvolt::fail "$file: cannot read time_unit"
    }
    set time [expr {$time * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $unit]}]
    if {![dict exists $attributes capacitive_load_unit]} {
        ocvolt::fail "$file: cannot read capacitive_load_unit"
    }
    lassign [dict get $attributes capacitive_load_unit] load unit
    if {![string is double -strict $load] || $unit ni {ff pf}} {
        ocvolt::fail "$file: cannot read capacitive_load_unit"
    }
    set load [expr {$load * [dict get {ff 1e-15 pf 1e-12} $unit]}]
    return [list $time $load]
}

# the index of each arc's tables in the kit's Liberty at a corner, by pin pair {related pin}; an added
# supply takes the index of the file whose header it takes
proc ocvolt::corners::kit_grids {base corner} {
    variable library
    variable indices
    set file [dict get [get $corner] header]
    if {[dict exists $indices $file $base]} {
        return [dict get $indices $file $base]
    }
    lassign [scale $file [attributes $file]] time load

    set channel [open $file]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel
    set start [string first "cell (\"${library}__$base\")" $text]
    if {$start < 0} {
        ocvolt::fail "$file has no cell ${library}__$base"
    }
    set end [string first "cell (" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    set body [string range $text $start $end]
    unset text

    # each output pin's timing groups; a timing group names its related pin after its tables
    set grids [dict create]
    set pins [regexp -all -indices -inline {\mpin\s*\(\s*"([A-Za-z0-9_]+)"\s*\)} $body]
    for {set number 0} {$number < [llength $pins]} {incr number 2} {
        lassign [lrange $pins $number [expr {$number + 1}]] whole name
        set next [expr {$number + 2 < [llength $pins] ? [lindex $pins [expr {$number + 2}] 0] : [string length $body]}]
        set pin [string range $body {*}$name]
        set chunk [string range $body [lindex $whole 1] [expr {$next - 1}]]
        foreach group [lrange [split [regsub -all {\mtiming\s*\(\s*\)\s*\{} $chunk \x01] \x01] 1 end] {
            set group [lindex [split [regsub -all {\minternal_power\s*\(} $group \x01] \x01] 0]
            if {![regexp {related_pin\s*:\s*"([A-Za-z0-9_]+)"} $group -> related]} {
                ocvolt::fail "${library}__$base in $file: a timing group of pin $pin has no related_pin"
            }
            if {![regexp {cell_(?:rise|fall)\s*\([^)]*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]*)"\s*\)} $group -> slews loads]} {
                continue
            }
            if {[dict exists $grids [list $related $pin]]} continue
            set index [dict create]
            foreach key {index_1 index_2} values [list $slews $loads] unit [list $time $load] {
                set converted {}
                foreach value [split $values ,] {
                    set value [string trim $value]
                    if {![string is double -strict $value]} {
                        ocvolt::fail "${library}__$base in $file: $key value \"$value\" is not a number"
                    }
                    lappend converted [format %.10g [expr {$value * $unit}]]
                }
                dict set index $key $converted
            }
            dict set grids [list $related $pin] $index
        }
    }
    if {![dict size $grids]} {
        ocvolt::fail "${library}__$base in $file has no cell_rise or cell_fall table with index_1 and index_2"
    }
    dict set indices $file $base $grids
    return $grids
}
