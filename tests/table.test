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

# SHAPE

test table-2.1 {rows and columns} {
    sutau::table::shape {{1 2 3} {4 5 6}}
} {2 3}

cleanupTests
