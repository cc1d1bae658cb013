source [file join [file dirname [info script]] common.tcl]
package require ocvolt::table

# every corner of every interval differs
set index1 {1 2 4}
set index2 {10 20 40}
set rows {{1 2 4} {3 5 9} {6 11 23}}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-12 * max(1.0, abs($expected))}
}

test table-1.1 {off the grid in both axes, in the last interval} -body {
    # p = (2.5 - 2) / 2 = 0.25, q = (35 - 20) / 20 = 0.75:
    # 0.75*0.25*5 + 0.75*0.75*9 + 0.25*0.25*11 + 0.25*0.75*23 = 11
    near [ocvolt::table::bilinear $index1 $index2 $rows 2.5 35] 11.0
} -result 1

test table-1.2 {off the grid in both axes, in the first interval} -body {
    # p = 0.5, q = 0.3: 0.5*0.7*1 + 0.5*0.3*2 + 0.5*0.7*3 + 0.5*0.3*5 = 2.45
    near [ocvolt::table::bilinear $index1 $index2 $rows 1.5 13] 2.45
} -result 1

test table-1.3 {off the grid along index_1 only, in the last interval} -body {
    # p = 0.75 on the last column: 0.25*9 + 0.75*23 = 19.5
    near [ocvolt::table::bilinear $index1 $index2 $rows 3.5 40] 19.5
} -result 1

test table-1.4 {grid points give the table's own values} -body {
    list [ocvolt::table::bilinear $index1 $index2 $rows 1 10] \
        [ocvolt::table::bilinear $index1 $index2 $rows 2 20] \
        [ocvolt::table::bilinear $index1 $index2 $rows 4 40] \
        [ocvolt::table::bilinear $index1 $index2 $rows 4 10]
} -result {1.0 5.0 23.0 6.0}

test table-1.5 {rows follow index_1: exchanged coordinates fall outside} -body {
    ocvolt::table::bilinear $index1 $index2 $rows 35 2.5
} -returnCodes error -result {x 35 is outside the index (1 to 4)}

test table-1.6 {just past the last index_1 value fails} -body {
    ocvolt::table::bilinear $index1 $index2 $rows 4.001 20
} -returnCodes error -result {x 4.001 is outside the index (1 to 4)}

test table-1.7 {just below the first index_2 value fails} -body {
    ocvolt::table::bilinear $index1 $index2 $rows 2 9.999
} -returnCodes error -result {y 9.999 is outside the index (10 to 40)}

test table-1.8 {just past the last index_2 value fails} -body {
    ocvolt::table::bilinear $index1 $index2 $rows 2 40.001
} -returnCodes error -result {y 40.001 is outside the index (10 to 40)}

test table-1.9 {a short row fails} -body {
    ocvolt::table::bilinear $index1 $index2 {{1 2 4} {3 5} {6 11 23}} 2 20
} -returnCodes error -result {row 1 has 2 values for 3 index_2 values}

test table-1.10 {a missing row fails} -body {
    ocvolt::table::bilinear $index1 $index2 {{1 2 4} {3 5 9}} 2 20
} -returnCodes error -result {2 rows for 3 index_1 values}

test table-1.11 {a value that is not a number fails} -body {
    ocvolt::table::bilinear $index1 $index2 {{1 2 4} {3 x 9} {6 11 23}} 2 20
} -returnCodes error -result {row 1: 'x' is not a number}

test table-1.12 {an index that does not increase fails} -body {
    ocvolt::table::bilinear {1 4 2} $index2 $rows 2 20
} -returnCodes error -result {index_1: index not increasing at 2}

test table-1.13 {a coordinate that is not a number fails} -body {
    ocvolt::table::bilinear $index1 $index2 $rows 2 {}
} -returnCodes error -result {y: '' is not a number}

test table-2.1 {median of an odd count, unsorted} -body {
    ocvolt::table::median {9 1 4}
} -result 4.0

test table-2.2 {median of an even count, unsorted} -body {
    ocvolt::table::median {8 1 3 2}
} -result 2.5

test table-2.3 {median of one value} -body {
    ocvolt::table::median {0.25}
} -result 0.25

test table-2.4 {median of an empty list fails} -body {
    ocvolt::table::median {}
} -returnCodes error -result {median of an empty list}

test table-2.5 {median of a value that is not a number fails} -body {
    ocvolt::table::median {1 two 3}
} -returnCodes error -result {median: 'two' is not a number}

test table-3.1 {mean} -body {
    ocvolt::table::mean {1 2 6}
} -result 3.0

test table-3.2 {mean of an empty list fails} -body {
    ocvolt::table::mean {}
} -returnCodes error -result {mean of an empty list}

test table-4.1 {scale of rows} -body {
    ocvolt::table::scale_rows {{1 2} {3 4}} 2
} -result {{2 4} {6 8}}

cleanupTests
