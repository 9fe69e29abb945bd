package require tcltest
namespace import ::tcltest::*
package require sutau

set cases [file join [file dirname [file normalize [info script]]] cases report]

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

# PATHS

proc case_rows {name} {
    set columns [expr {[string match stages* $name] ? [sutau::paths::stage_columns] : [sutau::paths::path_columns]}]
    return [sutau::paths::read_csv [file join $::cases $name] $columns]
}

# Path 1: 120.5 + 80.25 + 49.25 = 250.0 ps against 240.0 ps in ngspice,
# (250 - 240) / 240 = +4.1667%
test report-3.1 {the dcalc sum of a path and its error, worked by hand} {
    set stages [dict get [sutau::report::path_stages [case_rows paths.csv] [case_rows stages.csv]] 1]
    set sum [sutau::report::dcalc_sum $stages]
    list [lmap stage $stages {dict get $stage instance}] [format %.2f $sum] [format %.4f [sutau::report::error_pct $sum 240.0]]
} {{u1 u2 u3} 250.00 4.1667}

test report-3.2 {a path with a stage missing from the stage rows fails} -body {
    sutau::report::path_stages [case_rows paths.csv] [case_rows stages_missing.csv]
} -returnCodes error -result {path 1 has no stage 2 of its 3}

test report-3.3 {a path with no stage row at all fails} -body {
    set stages [lmap row [case_rows stages.csv] {expr {[dict get $row path] == 2 ? [continue] : $row}}]
    sutau::report::path_stages [case_rows paths.csv] $stages
} -returnCodes error -result {path 2 has no stage 1 of its 2}

test report-3.4 {a garbled report_dcalc delay fails} -body {
    sutau::report::path_stages [case_rows paths.csv] [case_rows stages_garbled.csv]
} -returnCodes error -result {path 1 stage 2: report_dcalc delay '80.2x5' is not a number}

test report-3.5 {a stage row cut short fails} -body {
    case_rows stages_short.csv
} -returnCodes error -match glob -result {*stages_short.csv: cannot read 'hd,tt_025C_1v80,1,2,u2,*,7.8'}

test report-3.6 {a stage past the path's count fails} -body {
    set stages [case_rows stages.csv]
    lappend stages [dict replace [lindex $stages end] stage 3]
    sutau::report::path_stages [case_rows paths.csv] $stages
} -returnCodes error -result {path 2 has stages 3 past its 2}

test report-3.7 {a stage of a path that paths.csv does not hold fails} -body {
    set stages [case_rows stages.csv]
    lappend stages [dict replace [lindex $stages end] path 9]
    sutau::report::path_stages [case_rows paths.csv] $stages
} -returnCodes error -result {stages of paths 9 that have no path row}

test report-3.8 {an error against a reference that is not positive fails} -body {
    sutau::report::error_pct 250.0 0.0
} -returnCodes error -result {reference delay 0.0 is not positive}

# OUTPUTS

set predict_columns {kit corner path start end ngspice_ps sta_ps effort_sum_ps effort_graph_ps sta_error_pct sum_error_pct graph_error_pct}
set predicted [sutau::paths::read_csv [file join $cases predict.csv] $predict_columns]

test report-4.1 {the slowest path to each output, in both orders of the rows} {
    lmap rows [list $predicted [lreverse $predicted]] {
        set slowest [sutau::report::slowest_paths {y z} $rows]
        list [dict get $slowest y path] [dict get $slowest y ngspice_ps] [dict get $slowest z path]
    }
} {{1 240 3} {1 240 3}}

test report-4.2 {an output that no ngspice path reaches fails} -body {
    sutau::report::slowest_paths {w y z} $predicted
} -returnCodes error -result {no ngspice path ends at output w}

test report-4.3 {a path ending at no output port fails} -body {
    sutau::report::slowest_paths {y} $predicted
} -returnCodes error -result {path 3 ends at z, which is no output port}

test report-4.4 {a garbled ngspice delay fails} -body {
    sutau::report::slowest_paths {y z} [lreplace $predicted 1 1 [dict replace [lindex $predicted 1] ngspice_ps 17x5]]
} -returnCodes error -result {path 2: ngspice delay '17x5' is not a number}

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

# MEDIAN

test report-9.1 {the median of an even count is the mean of the middle two, in any order} {
    list [sutau::report::median {3 1 2 10}] [sutau::report::median {10 2 1 3}] [sutau::report::median {5 1 9}]
} {2.5 2.5 5}

test report-9.2 {the median of nothing fails} -body {
    sutau::report::median {}
} -returnCodes error -result {no value to take the median of}

# CAPACITANCE OVER SIDE STATES

# By hand from tests/cases/report/xnor2_1.capacitance.csv: B falls with
# 4.18 fF at A and 3.80 fF at !A, 4.18 / 3.80 = 1.1000; it rises with 3.90
# and 3.70 fF, 1.0541. A rises with 4.4 and 4.2 fF, 1.0476, and falls with
# 4.6 and 4.5 fF, 1.0222.
set xnor_states [sutau::capstudy::read_state_capacitances [file join $cases xnor2_1.capacitance.csv] hd xnor2_1]

proc spread_text {states} {
    set spread [sutau::report::capacitance_spread $states]
    return [list [format %.4f [dict get $spread ratio]] [dict get $spread edge] \
        [sutau::liberty::state_name [dict get $spread largest]] [sutau::liberty::state_name [dict get $spread least]]]
}

test report-5.1 {the spread of a pin is its largest over its least state capacitance, on the wider edge, worked by hand} {
    list [spread_text [dict get $xnor_states B]] [spread_text [dict get $xnor_states A]]
} {{1.1000 fall A !A} {1.0476 rise !B B}}

test report-5.2 {the same spreads with the states in the other order} {
    list [spread_text [lreverse [dict get $xnor_states B]]] [spread_text [lreverse [dict get $xnor_states A]]]
} {{1.1000 fall A !A} {1.0476 rise !B B}}

test report-5.3 {a pin of one state has a spread of 1} {
    spread_text [lrange [dict get $xnor_states B] 0 0]
} {1.0000 rise !A !A}

test report-5.4 {no state fails} -body {
    sutau::report::capacitance_spread {}
} -returnCodes error -result {no side state to compare}

test report-5.5 {a state without a fall capacitance fails} -body {
    sutau::report::capacitance_spread [list [list {A 1} {rise 0.0039}]]
} -returnCodes error -result {side state A has no positive fall capacitance}

cleanupTests
