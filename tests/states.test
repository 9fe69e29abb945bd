package require tcltest
namespace import ::tcltest::*
package require sutau

# PROBE POINTS

test states-1.1 {the probe points are the four corners and the middle} {
    sutau::states::probe_points {slews {0.01 0.1 0.5 1.5} loads {0.001 0.002 0.004 0.008 0.016}}
} {{0 0} {0 4} {1 2} {3 0} {3 4}}

test states-1.2 {on a 2x2 grid the middle is a corner, so four points} {
    sutau::states::probe_points {slews {0.3 1.5} loads {0.001 0.01}}
} {{0 0} {0 1} {1 0} {1 1}}

# PRUNING RULE

# At 100 ps the bound is 0.5 ps: a state 0.49 ps faster is kept, one
# 0.51 ps faster is not
test states-2.1 {a state just within 0.5% of the slowest is kept, in both orders} {
    list [sutau::states::survivors {a {100.0} b {99.51}}] [sutau::states::survivors {b {99.51} a {100.0}}]
} {{a b} {b a}}

test states-2.2 {a state just past 0.5% below the slowest is pruned, in both orders} {
    list [sutau::states::survivors {a {100.0} b {99.49}}] [sutau::states::survivors {b {99.49} a {100.0}}]
} {a a}

test states-2.3 {a state slowest only at the grid middle is kept} {
    sutau::states::survivors {a {50 80 100 200 300} b {49 79 120 199 298}}
} {a b}

test states-2.4 {a state faster everywhere by more than 0.5% is pruned} {
    sutau::states::survivors {a {50 80 100 200 300} b {49 79 99 198.9 298} c {20 30 40 50 60}}
} {a}

test states-2.5 {negative delays: the slowest is the greatest, and the bound is 0.5% of its size} {
    list [sutau::states::survivors {a {-10.0} b {-10.04}}] [sutau::states::survivors {a {-10.0} b {-10.06}}]
} {{a b} a}

test states-2.6 {a state with fewer delays fails} -body {
    sutau::states::survivors {a {1 2} b {1}}
} -returnCodes error -result {state b has 1 delays, not 2}

test states-2.7 {a garbled delay fails} -body {
    sutau::states::survivors {a {1 2} b {1 x}}
} -returnCodes error -result {state b has a delay of 'x'}

test states-2.8 {no state fails} -body {
    sutau::states::survivors {}
} -returnCodes error -result {no state to prune}

# KEPT EDGES

# a21oi_1 runs: 0 A1, 1 A2, 2 to 4 B1 in three states; on a 2x2 grid every
# point is a probe point. B1's state 2 is slowest rising, state 4 falling,
# and state 3 lies 0.3% below state 2 on rising at one point.
proc probe_values {} {
    set values {}
    set rise {0 {10 10 10 10} 1 {10 10 10 10} 2 {100 100 100 100} 3 {99.7 90 90 90} 4 {50 50 50 50}}
    set fall {0 {10 10 10 10} 1 {10 10 10 10} 2 {40 40 40 40} 3 {41 41 41 41} 4 {60 60 60 60}}
    foreach {edge table} [list r $rise f $fall] {
        dict for {run delays} $table {
            foreach point {{0 0} {0 1} {1 0} {1 1}} delay $delays {
                dict set values c${edge}_${run}_[join $point _] $delay
            }
        }
    }
    return $values
}

test states-3.1 {each run keeps the edges on which it can be slowest of its arc} {
    sutau::states::kept a21oi_1 [probe_values] {slews {0.3 1.5} loads {0.001 0.01}} case
} {0 {rise fall} 1 {rise fall} 2 rise 3 rise 4 fall}

test states-3.2 {a missing probe measurement fails} -body {
    sutau::states::kept a21oi_1 [dict remove [probe_values] cf_3_1_1] {slews {0.3 1.5} loads {0.001 0.01}} case
} -returnCodes error -result {case: probe measurement cf_3_1_1 is missing}

test states-3.3 {a garbled probe measurement fails} -body {
    sutau::states::kept a21oi_1 [dict replace [probe_values] cf_3_1_1 failed] {slews {0.3 1.5} loads {0.001 0.01}} case
} -returnCodes error -result {state 3 has a delay of 'failed'}

# SLOWEST STATE

# Two B1 states on a 2x2 grid: state x is slower at the small load, state y
# at the large one; z holds no rise table
set grid {slews {0.1 1.0} loads {0.001 0.01}}
set states [list \
    [dict create pin B1 sense negative_unate levels {A1 0 A2 0} tables {cell_rise {{10 30} {20 40}} cell_fall {{5 5} {5 5}}}] \
    [dict create pin B1 sense negative_unate levels {A1 1 A2 0} tables {cell_rise {{8 50} {18 60}} cell_fall {{6 6} {6 6}}}] \
    [dict create pin B1 sense negative_unate levels {A1 0 A2 1} tables {cell_fall {{9 9} {9 9}}}] \
    [dict create pin A1 sense negative_unate levels {A2 1 B1 0} tables {cell_rise {{99 99} {99 99}} cell_fall {{99 99} {99 99}}}]]

test states-4.1 {the slowest state by its own table at the point, in both orders} {
    list [sutau::states::slowest $states B1 negative_unate rise 0.1 0.001 $grid] \
        [sutau::states::slowest $states B1 negative_unate rise 0.1 0.01 $grid] \
        [sutau::states::slowest [lreverse $states] B1 negative_unate rise 0.1 0.001 $grid] \
        [sutau::states::slowest [lreverse $states] B1 negative_unate rise 0.1 0.01 $grid]
} {{A1 0 A2 0} {A1 1 A2 0} {A1 0 A2 0} {A1 1 A2 0}}

test states-4.2 {off the grid in both axes the tables are interpolated} {
    # x: 10 + 0.5 x 20 + 0.5 x 10 = 25 at slew 0.55, load 0.0055; y: 8 + 21 + 5 = 34
    sutau::states::slowest $states B1 negative_unate rise 0.55 0.0055 $grid
} {A1 1 A2 0}

test states-4.3 {a state without the edge's table is passed over} {
    sutau::states::slowest $states B1 negative_unate fall 0.1 0.001 $grid
} {A1 0 A2 1}

test states-4.4 {an inverter's one state has no side levels} {
    sutau::states::slowest [list [dict create pin A sense negative_unate levels {} tables {cell_rise {{1 2} {3 4}}}]] \
        A negative_unate rise 0.1 0.001 $grid
} {}

test states-4.5 {a pin and sense with no table of the edge fails} -body {
    sutau::states::slowest $states B1 positive_unate rise 0.1 0.001 $grid
} -returnCodes error -result {B1 positive_unate has no side-state table of cell_rise}

cleanupTests
