package require tcltest
namespace import ::tcltest::*
package require sutau

# HISTOGRAM

test report-1.1 {errors fall in 1% bins from the least to the greatest, empty bins shown} {
    sutau::report::histogram {-1.5 -0.2 0.3 0.4 2.7}
} [list "  -2% to   -1% | #                                        1" \
        "  -1% to   +0% | #                                        1" \
        "  +0% to   +1% | ##                                       2" \
        "  +1% to   +2% |                                          0" \
        "  +2% to   +3% | #                                        1"]

test report-1.2 {no values give one line saying so} {
    sutau::report::histogram {}
} {{(no values)}}

# TWINS

# A physical delay in ns, linear in the 20-80% input time t (ns) and the
# load l (pF), so bilinear interpolation gives it exactly: 0.1 + 0.05 t +
# 2 l. The first kit's slews are times (derate 1), the second's are times
# over 0.75, and the two have different slew and load axes.
proc physical {t l} {
    return [expr {0.1 + 0.05 * $t + 2.0 * $l}]
}

proc table_of {grid derate body} {
    set rows {}
    foreach slew [dict get $grid slews] {
        set row {}
        foreach load [dict get $grid loads] {
            lappend row [apply [list {t l} $body] [expr {$slew * $derate}] $load]
        }
        lappend rows $row
    }
    return $rows
}

set first_grid {slews {0.01 0.1 1.5} loads {0.0005 0.01 0.1}}
set second_grid {slews {0.01 0.2 0.7 1.5} loads {0.0005 0.02 0.05}}
set first [table_of $first_grid 1.0 {physical $t $l}]

test report-2.1 {common points lie inside both grids: 20-80% times of 10 ps to 1.125 ns and loads to 50 fF} {
    lassign [sutau::report::common_points $first_grid 1.0 $second_grid 0.75] times loads
    list [lmap time $times {format %.4f $time}] [lmap load $loads {format %.5f $load}]
} {{0.0100 0.1061 1.1250} {0.00050 0.00500 0.05000}}

test report-2.2 {a twin 10% slower at every physical point is slower, each ratio 1.1} {
    set second [table_of $second_grid 0.75 {expr {1.1 * [physical $t $l]}}]
    set ratios [sutau::report::ratios $first $first_grid 1.0 $second $second_grid 0.75]
    list [lsort -unique [lmap ratio $ratios {format %.6f $ratio}]] [sutau::report::verdict $ratios]
} {1.100000 slower}

test report-2.3 {equal cells on different grids are equal} {
    set second [table_of $second_grid 0.75 {physical $t $l}]
    sutau::report::verdict [sutau::report::ratios $first $first_grid 1.0 $second $second_grid 0.75]
} equal

# The same cells with the second kit's tables written as if its slews were
# times: at equal times it is then read at slews 1/0.75 too long
test report-2.4 {equal cells compared with the wrong derate read as slower} {
    set second [table_of $second_grid 1.0 {physical $t $l}]
    sutau::report::verdict [sutau::report::ratios $first $first_grid 1.0 $second $second_grid 0.75]
} slower

test report-2.5 {a pair that crosses is different} {
    set second [table_of $second_grid 0.75 {expr {[physical $t $l] + 0.03 * ($t - 0.3)}}]
    sutau::report::verdict [sutau::report::ratios $first $first_grid 1.0 $second $second_grid 0.75]
} different

test report-2.6 {a twin faster everywhere is faster, in both orders of its ratios} {
    list [sutau::report::verdict {0.9 0.95 0.97}] [sutau::report::verdict {0.97 0.95 0.9}]
} {faster faster}

test report-2.7 {just past 1% is not equal, just within is} {
    list [sutau::report::verdict {1.0 1.0101}] [sutau::report::verdict {1.0 1.0099}] [sutau::report::verdict {0.9899 1.0}]
} {slower equal faster}

test report-2.8 {grids that share no range fail} -body {
    sutau::report::common_points {slews {0.01 0.02} loads {0.0005 0.01}} 1.0 {slews {0.1 0.2} loads {0.0005 0.01}} 0.75
} -returnCodes error -result {the two grids share no range}

test report-2.9 {no ratio fails} -body {
    sutau::report::verdict {}
} -returnCodes error -result {no ratio to judge}

cleanupTests
