package provide ocvolt::runner 1.0
package require ocvolt::cache

namespace eval ocvolt::runner {
    variable state
    # lines that a measure retried with a longer window prints; any other error voids the run
    variable expected {
        {^Error: measure\s}
        {^\s*meas(ure)?\s.*failed!$}
    }
    # an operating point that ngspice could only reach by its transient fallback, where a node has no
    # DC path, which leaves a leakage state and the start of an edge undefined
    variable undefined {
        {^\s*Warning: singular matrix}
        {Transient op started}
    }
}

proc ocvolt::runner::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc ocvolt::runner::spiceinit {folder} {
    write [file join $folder .spiceinit] [ocvolt::cache::spiceinit]
}

proc ocvolt::runner::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ocvolt::runner::start {worker job} {
    variable state
    set folder [ocvolt::build_path run worker$worker]
    file delete -force $folder
    file mkdir $folder
    spiceinit $folder
    write [file join $folder deck.sp] [dict get $job deck]
    write [file join $folder netlist.spice] [dict get $job netlist]
    set command [list sh -c "cd '$folder' && { ngspice -b deck.sp > ngspice.log 2>&1; status=\$?; times > cpu.txt; exit \$status; }"]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ocvolt::runner::finish $worker $job $channel $folder]
    dict set state running $worker $channel
}

# children's user and system time, as the shell's times prints it
proc ocvolt::runner::cpu {path} {
    if {![file exists $path]} {
        return 0.0
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set seconds 0.0
    foreach field [lindex $lines end] {
        if {[regexp {^(\d+)m([\d.]+)s$} $field -> minutes part]} {
            set seconds [expr {$seconds + 60 * $minutes + $part}]
        }
    }
    return $seconds
}

proc ocvolt::runner::errors {log} {
    variable expected
    variable undefined
    set found {}
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        foreach pattern $undefined {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
            }
        }
        if {![regexp -nocase {^\s*(error|fatal)} $line]} {
            continue
        }
        set known 0
        foreach pattern $expected {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {!$known} {
            lappend found $line
        }
    }
    close $channel
    return $found
}

proc ocvolt::runner::finish {worker job channel folder} {
    variable state
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice exited with an error: $message"
    }
    dict unset state running $worker
    set results [file join $folder results.txt]
    set log [file join $folder ngspice.log]
    if {$status eq "ok" && ![ocvolt::cache::complete $results]} {
        set status "the deck stopped before its last line"
    }
    if {$status eq "ok"} {
        set found [errors $log]
        if {[llength $found]} {
            set status "ngspice reported: [lindex $found 0]"
        }
    }
    set label [dict get $job label]
    if {$status eq "ok"} {
        dict set state results [dict get $job key] [ocvolt::cache::store [dict get $job key] $folder]
    } else {
        set kept [ocvolt::build_path failed [dict get $job key]]
        file delete -force $kept
        file mkdir [file dirname $kept]
        file copy $folder $kept
        dict lappend state failed "$label: $status (deck and log kept in $kept)"
    }
    dict incr state done
    set seconds [cpu [file join $folder cpu.txt]]
    dict set state cpu [expr {[dict get $state cpu] + $seconds}]
    ocvolt::say "[dict get $state title]: $label, [dict get $job points] points, [format %.1f $seconds] CPU s ([dict get $state done] of [dict get $state total] sessions)"
    dispatch $worker
}

proc ocvolt::runner::dispatch {worker} {
    variable state
    if {[llength [dict get $state queue]]} {
        set job [lindex [dict get $state queue] 0]
        dict set state queue [lrange [dict get $state queue] 1 end]
        start $worker $job
    } elseif {![dict size [dict get $state running]]} {
        set ::ocvolt::runner::finished 1
    }
}

proc ocvolt::runner::by_points {first second} {
    return [expr {[dict get $first points] - [dict get $second points]}]
}

# jobs: dicts of key deck netlist label points; returns key -> results file
proc ocvolt::runner::run {title jobs {workers 0}} {
    variable state
    if {$workers < 1} {
        set workers [cores]
    }
    set state [dict create title $title queue {} running {} results {} failed {} done 0 total 0 cpu 0.0]
    set seen {}
    foreach job $jobs {
        set key [dict get $job key]
        if {[dict exists $seen $key]} {
            continue
        }
        dict set seen $key 1
        set cached [ocvolt::cache::lookup $key]
        if {$cached ne ""} {
            dict set state results $key $cached
        } else {
            dict lappend state queue $job
        }
    }
    # the longest sessions first, so that a long one does not start last and run alone
    dict set state queue [lsort -decreasing -command ocvolt::runner::by_points [dict get $state queue]]
    dict set state total [llength [dict get $state queue]]
    if {[dict get $state total]} {
        set ::ocvolt::runner::finished 0
        for {set worker 1} {$worker <= $workers && [llength [dict get $state queue]]} {incr worker} {
            dispatch $worker
        }
        vwait ::ocvolt::runner::finished
    }
    if {[dict get $state total]} {
        ocvolt::say "[dict get $state title]: [dict get $state total] sessions, [format %.0f [dict get $state cpu]] CPU s"
    }
    if {[llength [dict get $state failed]]} {
        ocvolt::fail "[llength [dict get $state failed]] sessions failed and were not cached:\n[join [dict get $state failed] \n]"
    }
    return [dict get $state results]
}
