package provide ocvolt::check 1.0
package require ocvolt
package require ocvolt::corners
package require ocvolt::build
package require csv
package require json

namespace eval ocvolt::check {
    variable forbidden {
        *:reference*
        *:arcs:*/delay/*
        *:arcs:*/slew/*
        plan:miss:kit_median*
        plan:miss:unseen*
        plan:miss:path*
    }
    variable kit_cell sky130_fd_sc_hd__
    variable kit_never tt_025C_1v80
    variable yosys_seconds 120
    variable leakage_fraction 0.05
    variable leakage_floor 10e-12
}

# a leakage power against its reference: within 5% of it or 10 pA at the supply, whichever is larger
proc ocvolt::check::leakage_within {reference value vdd} {
    variable leakage_fraction
    variable leakage_floor
    set bound [expr {max($leakage_fraction * abs($reference), $leakage_floor * $vdd)}]
    return [expr {abs($value - $reference) <= $bound}]
}

proc ocvolt::check::main {{name ""} args} {
    switch -- $name {
        pending {return [pending {*}$args]}
        mapping {return [mapping {*}$args]}
        variants {
            if {[catch {package require ocvolt::checkvariants} message]} {
                ocvolt::fail "check variants can't be loaded: $message"
            }
            return [variants {*}$args]
        }
        leakage {
            if {[catch {package require ocvolt::checkleakage} message]} {
                ocvolt::fail "check leakage can't be loaded: $message"
            }
            return [leakage {*}$args]
        }
        grids {return [grids {*}$args]}
        default {ocvolt::fail "unknown check '$name': variants, leakage, grids, mapping or pending"}
    }
}

# helpers shared by every check

proc ocvolt::check::options {arguments defaults} {
    set values $defaults
    while {[llength $arguments] > 0 && [string match -* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {$option eq "--"} {
            set arguments [lrange $arguments 1 end]
            break
        }
        if {![dict exists $defaults $option]} {
            ocvolt::fail "unknown option $option (one of [join [dict keys $defaults] {, }])"
        }
        if {[llength $arguments] < 2} {
            ocvolt::fail "option $option needs a value"
        }
        dict set values $option [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    return [list $values $arguments]
}

proc ocvolt::check::shown {path} {
    set full [file normalize $path]
    set root [file normalize [ocvolt::path]]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

# a message with the paths under the root made relative to it
proc ocvolt::check::unrooted {message} {
    return [string map [list [file normalize [ocvolt::path]]/ "" [ocvolt::path]/ ""] $message]
}

proc ocvolt::check::report {folder name header rows} {
    file mkdir $folder
    set path [file join $folder $name.csv]
    set channel [open $path w]
    puts $channel [csv::join $header]
    foreach row $rows {
        puts $channel [csv::join $row]
    }
    close $channel
    return $path
}

proc ocvolt::check::verdict {name passed detail} {
    if {$passed} {
        ocvolt::say "check $name: PASS $detail"
        return 0
    }
    ocvolt::say "check $name: FAIL $detail"
    return 1
}

# pending

proc ocvolt::check::forbidden_pattern {key} {
    variable forbidden
    foreach pattern $forbidden {
        if {[string match $pattern $key]} {
            return $pattern
        }
    }
    return ""
}

# the committed list of corners where the kit flavour is left out: corner -> {median entries run}
proc ocvolt::check::kit_left_out {file} {
    variable kit_never
    if {![file isfile $file]} {
        error "[shown $file] not found"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set corners [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+([0-9]+(?:\.[0-9]+)?)%\s+([0-9]+) entries\s+(\S.*)$} $line -> corner median entries run]} {
            error "[shown $file] line $number is not \"CORNER MEDIAN% COUNT entries RUN\": \"$line\""
        }
        if {[catch {ocvolt::corners::get $corner} message]} {
            error "[shown $file] line $number: $message"
        }
        if {$corner eq $kit_never} {
            error "[shown $file] line $number: the kit flavour is never left out at $kit_never"
        }
        if {[dict exists $corners $corner]} {
            error "[shown $file] lists $corner twice"
        }
        if {$entries == 0} {
            error "[shown $file] line $number: a median of no entries"
        }
        dict set corners $corner [dict create median $median entries $entries run $run]
    }
    return $corners
}

# a build's signoff configuration against the committed list: at every corner of the build it gives
# the library of each flavour that the build writes, the kit library only where the list does not
# name the corner, so that the reference check compares something wherever the kit is judged
proc ocvolt::check::kit_configuration {file listed} {
    set name [file rootname [file tail $file]]
    set sections [ocvolt::corners::read_toml $file]
    if {[catch {ocvolt::build::get $name} definition]} {
        error "[shown $file] is not the configuration of a build: $definition"
    }
    set top [lindex $sections 0 2]
    set include signoff/$name.limits.toml
    if {![dict exists $top include] || [dict get $top include] ne $include} {
        error "[shown $file] does not include $include"
    }
    set limit ""
    foreach section [ocvolt::corners::read_toml [ocvolt::path $include]] {
        lassign $section type title values
        if {$type eq "section" && $title eq "limits" && [dict exists $values reference_extracted_pct]} {
            set limit [dict get $values reference_extracted_pct]
        }
    }
    if {![string is double -strict $limit]} {
        error "$include sets no reference_extracted_pct"
    }

    set given [dict create]
    foreach section $sections {
        lassign $section type title values
        if {$type ne "table" || $title ne "corner"} continue
        if {![dict exists $values name] || ![dict exists $values lib]} {
            error "[shown $file]: a corner has no name or no lib"
        }
        dict set given [dict get $values name] [dict get $values lib]
    }
    set problems {}
    foreach corner [dict get $definition corners] {
        if {![dict exists $given $corner]} {
            lappend problems "$corner has no \[\[corner\]\] table, so nothing is judged there"
            continue
        }
        set libraries [dict get $given $corner]
        foreach flavour [dict get $definition flavours] {
            set library build/$name/lib/$corner/ocvolt_hd_${flavour}__$corner.lib
            set found [expr {$library in $libraries}]
            set libraries [lsearch -all -inline -not -exact $libraries $library]
            if {$flavour eq "kit" && [dict exists $listed $corner]} {
                if {$found} {
                    lappend problems "$corner lists the kit library, which the committed list leaves out"
                }
                if {[dict get $listed $corner median] <= $limit} {
                    lappend problems "$corner is left out with a kit median of [dict get $listed $corner median]%, within the $limit% limit"
                }
            } elseif {!$found && $flavour eq "kit"} {
                lappend problems "$corner lacks the kit library, so the reference check would compare nothing there"
            } elseif {!$found} {
                lappend problems "$corner lacks the $flavour library $library"
            }
        }
        foreach library $libraries {
            lappend problems "$corner lists $library, which the build does not write"
        }
    }
    foreach corner [dict keys $given] {
        if {$corner ni [dict get $definition corners]} {
            lappend problems "$corner is not a corner of $include"
        }
    }
    return $problems
}

proc ocvolt::check::pending {args} {
    variable kit_cell
    lassign [options $args [list -reports [ocvolt::path build reports] \
        -kit [ocvolt::path signoff kit_left_out] \
        -configurations [lmap name [dict keys $ocvolt::build::builds] {ocvolt::path signoff $name.toml}]]] settings files
    set reports [dict get $settings -reports]
    if {[llength $files] > 1} {
        ocvolt::fail "check pending takes one file, got [llength $files]"
    }
    set file [expr {[llength $files] ? [lindex $files 0] : [ocvolt::path signoff pending]}]
    set header {key reason result}

    if {![file isfile $file]} {
        report $reports pending $header [list [list [shown $file] {} "missing file"]]
        return [verdict pending 0 "[shown $file] not found"]
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    # the corners where the kit flavour may be left out, and the configurations that follow them
    set rows {}
    set failures {}
    if {[catch {kit_left_out [dict get $settings -kit]} listed]} {
        set listed [unrooted $listed]
        lappend failures $listed
        lappend rows [list [shown [dict get $settings -kit]] {} $listed]
        set listed [dict create]
    }
    set configurations [list release {*}[dict keys $ocvolt::build::builds]]
    foreach configuration [dict get $settings -configurations] {
        if {[catch {kit_configuration $configuration $listed} problems]} {
            set problems [list [unrooted $problems]]
        }
        foreach problem $problems {
            lappend failures "[shown $configuration]: $problem"
            lappend rows [list [shown $configuration] {} $problem]
        }
    }

    set count 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        incr count
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        ocvolt::say [string trimright [format {  %-34s %s} $key $reason]]

        set pattern [forbidden_pattern $key]
        if {$pattern ne ""} {
            set result "accuracy figure ($pattern)"
        } elseif {[regexp {[][*?]} $key]} {
            set result "wildcard; the project's list names each part"
        } elseif {[string first : $key] < 0} {
            set result "garbled key"
        } elseif {$reason eq ""} {
            set result "no reason"
        } elseif {[lindex [split $key :] 0] in $configurations
                && ([llength [split $key :]] < 3 || [lindex [split $key :] 2] eq "")} {
            set result "names a whole check; the project's list names each item"
        } elseif {[regexp {^[^:]+:liberty:([^/]+)/present$} $key -> corner]} {
            set result "leaves the whole corner $corner out; the project's list names each cell with its error"
        } elseif {[regexp {^[^:]+:liberty:([^/]+)/([^/]+)/present$} $key -> cell corner]} {
            set result [expr {![string match $kit_cell* $cell] || [dict exists $listed $corner] ? "allowed"
                : "leaves the kit flavour out at $corner, which [shown [dict get $settings -kit]] does not list"}]
        } elseif {[string match *:liberty:* $key]} {
            set result "a liberty row names a cell as CELL/CORNER/present"
        } else {
            set result allowed
        }
        if {$result ne "allowed"} {
            lappend failures "$key: $result"
        }
        lappend rows [list $key $reason $result]
    }

    report $reports pending $header $rows
    if {[llength $failures] > 0} {
        return [verdict pending 0 "[llength $failures] failures in $count rows and the kit corners: [join $failures {; }]"]
    }
    set corners [expr {[dict size $listed] ? "at [join [dict keys $listed] {, }] only" : "nowhere"}]
    return [verdict pending 1 "$count rows, none names an accuracy figure or a wildcard; the kit flavour is left out $corners"]
}

# mapping

proc ocvolt::check::library_cells {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {whole name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^\s")]+)"?\s*\)} $text] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# Yosys's abc pass hangs when TERM is unset or dumb and the path of the temporary folder is long (about
# 50 characters). TMPDIR is dropped for the run, so yosys falls back on its short default, and TERM is set.
proc ocvolt::check::yosys {script log} {
    variable yosys_seconds
    if {[auto_execok yosys] eq ""} {
        return "yosys not found"
    }
    if {[auto_execok timeout] eq ""} {
        return "timeout not found"
    }
    set term [expr {[info exists ::env(TERM)] && $::env(TERM) ni {"" dumb} ? $::env(TERM) : "xterm"}]
    set command [list env -u TMPDIR TERM=$term timeout $yosys_seconds yosys -s $script]
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            return "yosys timed out after $yosys_seconds s"
        }
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return "yosys exited with [lindex $code 2]"
        }
        return "yosys did not run: $message"
    }
    return ""
}

proc ocvolt::check::log_errors {log} {
    if {![file isfile $log]} {
        return {}
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    set yosys {}
    set abc {}
    set aborted {}
    foreach line $lines {
        if {[regexp {(^|:\s)ERROR:} $line]} {
            lappend yosys [string trim $line]
        } elseif {[regexp -nocase {^ABC:.*\merror\M} $line]} {
            lappend abc [string trim $line]
        } elseif {[regexp {^\*\* cmd error} $line]} {
            lappend aborted [string trim $line]
        }
    }
    if {[llength $abc] == 0} {
        set abc $aborted
    }
    return [concat [lrange $yosys 0 0] [lrange $abc 0 0]]
}

proc ocvolt::check::cell_counts {statfile} {
    if {![file isfile $statfile]} {
        error "yosys wrote no statistics"
    }
    set channel [open $statfile r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} stat]} {
        error "statistics unreadable: $stat"
    }
    if {![dict exists $stat design num_cells_by_type]} {
        error "statistics hold no cell count"
    }
    return [dict get $stat design num_cells_by_type]
}

proc ocvolt::check::quoted {path} {
    if {[regexp {["\s]} $path]} {
        ocvolt::fail "a path with spaces or quotes can't be passed to yosys: $path"
    }
    return "\"$path\""
}

proc ocvolt::check::has_flops {design top folder} {
    set script [file join $folder flops.ys]
    set log [file join $folder flops.log]
    set stat [file join $folder flops.json]
    file delete $stat
    set channel [open $script w]
    puts $channel "read_verilog [quoted $design]"
    puts $channel "synth -top $top"
    puts $channel "tee -q -o [quoted $stat] stat -json"
    close $channel

    set problem [yosys $script $log]
    set errors [log_errors $log]
    if {[llength $errors] > 0} {
        error "[join $errors {, }] while synthesising [shown $design] ([shown $log])"
    }
    if {$problem ne ""} {
        error "$problem while synthesising [shown $design] ([shown $log])"
    }
    foreach {type count} [cell_counts $stat] {
        if {[string match {$_*FF*} $type] || [string match {$_DLATCH*} $type] || [string match {$_SR_*} $type]} {
            return 1
        }
    }
    return 0
}

proc ocvolt::check::map_library {library design top flops folder} {
    file mkdir $folder
    set script [file join $folder map.ys]
    set log [file join $folder yosys.log]
    set stat [file join $folder stat.json]
    file delete $stat
    set channel [open $script w]
    puts $channel "read_verilog [quoted $design]"
    puts $channel "synth -top $top"
    if {$flops} {
        puts $channel "dfflibmap -liberty [quoted $library]"
    }
    puts $channel "abc -liberty [quoted $library]"
    puts $channel "opt_clean"
    puts $channel "tee -q -o [quoted $stat] stat -json -liberty [quoted $library]"
    puts $channel "stat -liberty [quoted $library]"
    close $channel

    set problem [yosys $script $log]
    set errors [log_errors $log]
    if {[llength $errors] > 0} {
        return [list {} "[join $errors {, }] ([shown $log])"]
    }
    if {$problem ne ""} {
        return [list {} "$problem ([shown $log])"]
    }
    if {[catch {cell_counts $stat} counts]} {
        return [list {} "$counts ([shown $log])"]
    }

    set known [library_cells $library]
    set foreign {}
    foreach {type count} $counts {
        if {$type ni $known} {
            lappend foreign $type
        }
    }
    if {[llength $foreign] > 0} {
        return [list $counts "cells not from the library: [join $foreign { }]"]
    }
    if {[dict size $counts] == 0} {
        return [list $counts "the mapped design holds no cell"]
    }
    return [list $counts pass]
}

proc ocvolt::check::mapping {args} {
    set defaults [list \
        -reports [ocvolt::build_path reports] \
        -libdir [ocvolt::build_path lib] \
        -design [ocvolt::path designs sample.v] \
        -top sample]
    lassign [options $args $defaults] settings libraries
    set reports [dict get $settings -reports]
    set design [dict get $settings -design]
    set top [dict get $settings -top]
    set header {library cells result}

    if {[llength $libraries] == 0} {
        set libraries [lsort [glob -nocomplain -types f -directory [dict get $settings -libdir] */*.lib]]
    }
    if {[llength $libraries] == 0} {
        set where [shown [file join [dict get $settings -libdir] */*.lib]]
        report $reports mapping $header [list [list $where {} "no library found"]]
        return [verdict mapping 0 "no library found in $where"]
    }
    if {![file isfile $design]} {
        report $reports mapping $header [list [list [shown $design] {} "missing design"]]
        return [verdict mapping 0 "design [shown $design] not found"]
    }

    set work [file join $reports mapping]
    file mkdir $work
    if {[catch {has_flops [file normalize $design] $top $work} flops]} {
        report $reports mapping $header [list [list [shown $design] {} $flops]]
        return [verdict mapping 0 $flops]
    }

    set rows {}
    set failures {}
    set folders {}
    foreach library $libraries {
        set folder [file rootname [file tail $library]]
        while {$folder in $folders} {
            append folder _
        }
        lappend folders $folder

        if {![file isfile $library]} {
            set counts {}
            set result "missing library"
        } else {
            lassign [map_library [file normalize $library] [file normalize $design] $top $flops \
                [file join $work $folder]] counts result
        }
        set used {}
        foreach {type count} $counts {
            lappend used $type:$count
        }
        ocvolt::say [format {  %-48s %s} [shown $library] $result]
        lappend rows [list [shown $library] [join $used { }] $result]
        if {$result ne "pass"} {
            lappend failures "[shown $library]: $result"
        }
    }

    report $reports mapping $header $rows
    if {[llength $failures] > 0} {
        return [verdict mapping 0 "[llength $failures] of [llength $libraries] libraries: [join $failures {; }]"]
    }
    set count [llength $libraries]
    set noun [expr {$count == 1 ? "library maps" : "libraries map"}]
    return [verdict mapping 1 "$count $noun [shown $design]"]
}

# "current", or how the grid differs from one refined from the kit's index by the decks and the rule
# of the flow as written now
proc ocvolt::check::grid_state {base} {
    set grid [ocvolt::read_dict [ocvolt::refine::grid_file $base] {corners passes}]
    set passes [dict get $grid passes]
    if {![llength $passes]} {
        return "the grid records no refinement pass"
    }
    if {![dict exists $grid rule] || [dict get $grid rule] ne [ocvolt::refine::rule]} {
        return "the grid was judged by another rule than the flow's (the code that judges and writes the tables, or its limits)"
    }
    set corners [ocvolt::refine::corners]
    if {[lsort [dict keys [dict get $grid corners]]] ne [lsort $corners]} {
        return "the grid holds [join [lsort [dict keys [dict get $grid corners]]] {, }], the flow refines at [join [lsort $corners] {, }]"
    }
    set kit [ocvolt::refine::kit_start [ocvolt::cell::load $base] $corners]
    if {[catch {ocvolt::refine::recorded_screens $base $grid} screens]} {
        return $screens
    }
    set number 0
    set done {}
    set before {}
    foreach pass $passes {
        incr number
        foreach key {grids keys} {
            if {[catch {dict get $pass $key}]} {
                ocvolt::fail "pass $number of the grid has no $key"
            }
        }
        if {$number == 1 && ![same_grids [dict get $pass grids] $kit]} {
            return "the grid was refined from another index than the kit's"
        }
        if {$number > 1 && ![midpoints_added $before [dict get $pass grids]]} {
            return "pass $number of the grid holds an index value that is not a midpoint of the pass before"
        }
        set before [dict get $pass grids]
        set plan [ocvolt::refine::plan $base [dict get $pass grids] $screens $done]
        if {[lmap job [dict get $plan jobs] {dict get $job key}] ne [dict get $pass keys]} {
            return "pass $number of the grid was refined from other decks, netlists or models"
        }
        set done [dict get $plan done]
    }
    if {![same_grids [dict get $pass grids] [dict get $grid corners]]} {
        return "the grid is not the one its last pass judged"
    }
    if {[llength [dict get $grid misses]] && [llength $passes] < $ocvolt::refine::passes} {
        return "the grid records misses after [llength $passes] passes, where the refinement runs $ocvolt::refine::passes"
    }
    return current
}

# two sets of grids (corner -> {related pin} -> index) with the same corners and arcs, in any order
proc ocvolt::check::same_arcs {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        return 0
    }
    dict for {corner pairs} $first {
        if {[lsort [dict keys $pairs]] ne [lsort [dict keys [dict get $second $corner]]]} {
            return 0
        }
    }
    return 1
}

# the same corners, arcs and index values, in any order
proc ocvolt::check::same_grids {first second} {
    if {![same_arcs $first $second]} {
        return 0
    }
    dict for {corner pairs} $first {
        dict for {pair index} $pairs {
            foreach key {index_1 index_2} {
                set other [dict get $second $corner $pair $key]
                if {[llength [dict get $index $key]] != [llength $other]} {
                    return 0
                }
                foreach value [dict get $index $key] value2 $other {
                    if {$value != $value2} {
                        return 0
                    }
                }
            }
        }
    }
    return 1
}

# every index value of a pass is one of the pass before or a midpoint of its intervals, as the
# refinement adds them
proc ocvolt::check::midpoints_added {before after} {
    if {![same_arcs $before $after]} {
        return 0
    }
    dict for {corner pairs} $after {
        dict for {pair index} $pairs {
            foreach key {index_1 index_2} {
                set allowed [ocvolt::refine::interleave [dict get $before $corner $pair $key]]
                foreach value [dict get $index $key] {
                    if {[lsearch -exact -real $allowed $value] < 0} {
                        return 0
                    }
                }
                foreach value [dict get $before $corner $pair $key] {
                    if {[lsearch -exact -real [dict get $index $key] $value] < 0} {
                        return 0
                    }
                }
            }
        }
    }
    return 1
}

# each committed grid was refined from the decks that the flow writes now
proc ocvolt::check::grids {args} {
    package require ocvolt::characterise
    package require ocvolt::build
    lassign [options $args [dict create -reports [ocvolt::path build reports]]] settings bases
    if {![llength $bases]} {
        set bases [lmap path [lsort [glob -nocomplain -directory [ocvolt::path cells grids] *.tcl]] {
            file rootname [file tail $path]
        }]
        foreach build [dict keys $ocvolt::build::builds] {
            foreach base [dict get [ocvolt::build::get $build] cells] {
                if {$base ni $bases} {
                    lappend bases $base
                }
            }
        }
    }
    if {![llength $bases]} {
        return [verdict grids 0 "no grid under cells/grids"]
    }
    set rows {}
    set failures {}
    foreach base $bases {
        if {![file exists [ocvolt::refine::grid_file $base]]} {
            lappend failures "$base: no grid under cells/grids; run make grids"
            lappend rows [list $base fail "no grid"]
        } elseif {[catch {grid_state $base} state]} {
            lappend failures "$base: $state"
            lappend rows [list $base fail $state]
        } elseif {$state ne "current"} {
            lappend failures "$base: $state; run make grids"
            lappend rows [list $base fail $state]
        } else {
            lappend rows [list $base pass current]
        }
    }
    report [dict get $settings -reports] grids {cell result detail} $rows
    foreach failure $failures {
        puts $failure
    }
    return [verdict grids [expr {![llength $failures]}] "[llength $bases] grids, [llength $failures] stale or unreadable"]
}
