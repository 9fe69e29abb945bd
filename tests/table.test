package require tcltest
namespace import ::tcltest::*
package require sutau

# WORST

test table-1.1 {first table larger at one point, second at another} {
    sutau::table::worst {{{5 1} {2 2}} {{4 3} {2 1}}}
} {{5 3} {2 2}}

test table-1.2 {the same two tables in the other order} {
    sutau::table::worst {{{4 3} {2 1}} {{5 1} {2 2}}}
} {{5 3} {2 2}}

test table-1.3 {three tables, each the largest somewhere} {
    sutau::table::worst {{{0.9 0.1} {0.1 0.1}} {{0.1 0.8} {0.1 0.1}} {{0.1 0.1} {0.7 0.6}}}
} {{0.9 0.8} {0.7 0.6}}

test table-1.4 {a negative delay loses to a positive one in either order} {
    list [sutau::table::worst {{{-0.02 1}} {{0.01 1}}}] [sutau::table::worst {{{0.01 1}} {{-0.02 1}}}]
} {{{0.01 1}} {{0.01 1}}}

test table-1.5 {one table comes back as it is} {
    sutau::table::worst {{{1 2} {3 4}}}
} {{1 2} {3 4}}

test table-1.6 {tables of two and three rows fail} -body {
    sutau::table::worst {{{1 2} {3 4}} {{1 2} {3 4} {5 6}}}
} -returnCodes error -result {tables of 2 and 3 rows cannot be combined}

test table-1.7 {tables of two and three columns fail} -body {
    sutau::table::worst {{{1 2} {3 4}} {{1 2 3} {3 4 5}}}
} -returnCodes error -result {tables of 2 and 3 columns cannot be combined}

test table-1.8 {a later table with one short row fails} -body {
    sutau::table::worst {{{1 2} {3 4}} {{1 2} {3}}}
} -returnCodes error -result {tables of 2 and 1 columns cannot be combined}

test table-1.9 {a non-numeric entry in the second table fails} -body {
    sutau::table::worst {{{1 2} {3 4}} {{1 2} {3 x}}}
} -returnCodes error -match glob -result {*"x"*}

test table-1.10 {a non-numeric entry in the first table fails} -body {
    sutau::table::worst {{{1 2} {failed 4}} {{1 2} {3 4}}}
} -returnCodes error -match glob -result {*'failed'*}

test table-1.11 {no tables fail} -body {
    sutau::table::worst {}
} -returnCodes error -result {no table to take the worst of}


# SLOWEST PAIR

# State one is slower at the first point and state two at the second; each
# point keeps the transition of its own slowest state, not the larger one
test table-1.20 {each point takes the transition of the state with the slower delay} {
    sutau::table::slowest_pair {{{5 1}} {{4 3}}} {{{10 20}} {{30 5}}}
} {{{5 3}} {{10 5}}}

test table-1.21 {the states in the other order give the same tables} {
    sutau::table::slowest_pair {{{4 3}} {{5 1}}} {{{30 5}} {{10 20}}}
} {{{5 3}} {{10 5}}}

test table-1.22 {a tie in delay keeps the slower transition, in both orders} {
    list [sutau::table::slowest_pair {{{2}} {{2}}} {{{7}} {{9}}}] [sutau::table::slowest_pair {{{2}} {{2}}} {{{9}} {{7}}}]
} {{2 9} {2 9}}

test table-1.23 {tables of another shape fail} -body {
    sutau::table::slowest_pair {{{1 2}} {{1 2}}} {{{1 2}} {{1}}}
} -returnCodes error -result {tables of 1x2 and 1x1 cannot be combined}

test table-1.24 {a garbled entry fails} -body {
    sutau::table::slowest_pair {{{1 x}}} {{{1 2}}}
} -returnCodes error -result {table entry 'x' is not a number}

test table-1.25 {unequal numbers of delay and transition tables fail} -body {
    sutau::table::slowest_pair {{{1}} {{2}}} {{{1}}}
} -returnCodes error -result {2 delay tables and 1 transition tables}

# SHAPE

test table-2.1 {rows and columns} {
    sutau::table::shape {{1 2 3} {4 5 6}}
} {2 3}

# LOOKUP

# Every entry is 10 s + 3 l + 2 s l, which bilinear interpolation follows
# exactly inside and beyond the grid; no two corners are equal and the two
# axes have different coefficients, so swapped axes show.
set slews {0.1 0.5 1.0}
set loads {1 2 4}
set bilinear {{4.2 7.4 13.8} {9 13 21} {15 20 30}}

test table-3.1 {on a grid point} {
    sutau::table::lookup $slews $loads $bilinear 0.5 2
} 13.0

test table-3.2 {off the grid in both axes, first interval} {
    format %.6f [sutau::table::lookup $slews $loads $bilinear 0.3 1.5]
} 8.400000

test table-3.3 {off the grid in both axes, last interval of each} {
    format %.6f [sutau::table::lookup $slews $loads $bilinear 0.8 3]
} 21.800000

test table-3.4 {off the grid in the slew only, last load interval} {
    format %.6f [sutau::table::lookup $slews $loads $bilinear 0.75 4]
} 25.500000

test table-3.5 {beyond the last slew and load the last intervals extend} {
    format %.6f [sutau::table::lookup $slews $loads $bilinear 1.2 5]
} 39.000000

test table-3.6 {below the first slew and load the first intervals extend} {
    format %.6f [sutau::table::lookup $slews $loads $bilinear 0.05 0.5]
} 2.050000

test table-3.7 {the axes given the other way round give another value} {
    expr {[sutau::table::lookup $slews $loads $bilinear 0.8 3] != [sutau::table::lookup $loads $slews [lmap column {0 1 2} {lmap row $bilinear {lindex $row $column}}] 0.8 3]}
} 1

test table-3.8 {a table that does not fit its axes fails} -body {
    sutau::table::lookup $slews {1 2} $bilinear 0.5 1.5
} -returnCodes error -result {a table of 3x3 does not fit 3 slews and 2 loads}

test table-3.9 {a garbled lookup point fails} -body {
    sutau::table::lookup $slews $loads $bilinear 0.5 x
} -returnCodes error -result {cannot look up a table at 'x'}

test table-3.10 {an axis that does not rise fails} -body {
    sutau::table::lookup {0.1 0.1 1.0} $loads $bilinear 0.5 2
} -returnCodes error -result {axis 0.1 0.1 1.0 does not rise}

cleanupTests
