package provide ocvolt::table 1.0
package require ocvolt

namespace eval ocvolt::table {}

proc ocvolt::table::number {value what} {
    if {![string is double -strict $value]} {
        ocvolt::fail "$what: '$value' is not a number"
    }
    return $value
}

proc ocvolt::table::check_index {index what} {
    if {[llength $index] == 0} {
        ocvolt::fail "$what: empty index"
    }
    set previous ""
    foreach value $index {
        number $value $what
        if {$previous ne "" && $value <= $previous} {
            ocvolt::fail "$what: index not increasing at $value"
        }
        set previous $value
    }
}

proc ocvolt::table::check {index1 index2 rows} {
    check_index $index1 index_1
    check_index $index2 index_2
    if {[llength $rows] != [llength $index1]} {
        ocvolt::fail "[llength $rows] rows for [llength $index1] index_1 values"
    }
    set row 0
    foreach values $rows {
        if {[llength $values] != [llength $index2]} {
            ocvolt::fail "row $row has [llength $values] values for [llength $index2] index_2 values"
        }
        foreach value $values {
            number $value "row $row"
        }
        incr row
    }
}

# interval and weight of VALUE in INDEX, where a single-point axis admits
# only its own value
proc ocvolt::table::locate {index value what} {
    number $value $what
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$value < $first || $value > $last} {
        ocvolt::fail "$what $value is outside the index ($first to $last)"
    }
    if {[llength $index] == 1} {
        return {0 0.0}
    }
    for {set interval 0} {$interval < [llength $index] - 2} {incr interval} {
        if {$value <= [lindex $index $interval+1]} break
    }
    set low [lindex $index $interval]
    set high [lindex $index $interval+1]
    return [list $interval [expr {double($value - $low) / ($high - $low)}]]
}

proc ocvolt::table::bilinear {index1 index2 rows x y} {
    check $index1 $index2 $rows
    lassign [locate $index1 $x x] row p
    lassign [locate $index2 $y y] column q
    set nextrow [expr {min($row + 1, [llength $index1] - 1)}]
    set nextcolumn [expr {min($column + 1, [llength $index2] - 1)}]

    set v00 [lindex $rows $row $column]
    set v01 [lindex $rows $row $nextcolumn]
    set v10 [lindex $rows $nextrow $column]
    set v11 [lindex $rows $nextrow $nextcolumn]
    return [expr {(1 - $p) * (1 - $q) * $v00 + (1 - $p) * $q * $v01
                  + $p * (1 - $q) * $v10 + $p * $q * $v11}]
}

proc ocvolt::table::median {values} {
    if {[llength $values] == 0} {
        ocvolt::fail "median of an empty list"
    }
    foreach value $values {
        number $value median
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [expr {double([lindex $sorted $middle])}]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc ocvolt::table::mean {values} {
    if {[llength $values] == 0} {
        ocvolt::fail "mean of an empty list"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number $value mean]}]
    }
    return [expr {$sum / [llength $values]}]
}

proc ocvolt::table::scale {values factor} {
    lmap value $values {expr {$value * $factor}}
}

proc ocvolt::table::scale_rows {rows factor} {
    lmap values $rows {scale $values $factor}
}
