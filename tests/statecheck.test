package require tcltest
namespace import ::tcltest::*
package require sutau

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.statecheck.[pid]]
configure -tmpdir $scratch
file mkdir $scratch

# COMPLEMENT

test statecheck-1.1 {the edges left out of each run} {
    sutau::statecheck::complement {0 {rise fall} 1 rise 2 fall 3 {}}
} {0 {} 1 fall 2 rise 3 {rise fall}}

test statecheck-1.2 {run-edges are counted} {
    list [sutau::statecheck::count {0 {rise fall} 1 rise 2 {}}] [sutau::statecheck::count {}]
} {3 0}

# COMPARISON

# One arc on a 1x2 grid, delays of 100 ps and 20 ps: the bound is 0.5 ps at
# 100 ps and 0.2 ps at 20 ps
proc arc {rise fall} {
    dict create pin A sense negative_unate cell_rise [list $rise] cell_fall [list $fall] \
        rise_transition {{0.05 0.05}} fall_transition {{0.05 0.05}}
}

proc passes {pruned full} {
    lmap row [sutau::statecheck::compare {plain hd tt_025C_1v80 inv_1} [list $pruned] [list $full]] {lindex $row end}
}

test statecheck-2.1 {just within 0.5% passes and just past fails, both signs} {
    list [passes [arc {0.10049 0.02} {0.1 0.02}] [arc {0.1 0.02} {0.1 0.02}]] \
        [passes [arc {0.10051 0.02} {0.1 0.02}] [arc {0.1 0.02} {0.1 0.02}]] \
        [passes [arc {0.09949 0.02} {0.1 0.02}] [arc {0.1 0.02} {0.1 0.02}]]
} {{1 1 1 1 1 1 1 1} {0 1 1 1 1 1 1 1} {0 1 1 1 1 1 1 1}}

test statecheck-2.2 {just within 0.2 ps passes and just past fails where 0.5% is less} {
    list [passes [arc {0.1 0.02019} {0.1 0.02}] [arc {0.1 0.02} {0.1 0.02}]] \
        [passes [arc {0.1 0.02021} {0.1 0.02}] [arc {0.1 0.02} {0.1 0.02}]] \
        [passes [arc {0.1 0.01979} {0.1 0.02}] [arc {0.1 0.02} {0.1 0.02}]]
} {{1 1 1 1 1 1 1 1} {1 0 1 1 1 1 1 1} {1 0 1 1 1 1 1 1}}

test statecheck-2.3 {arcs of another pin fail} -body {
    sutau::statecheck::compare {plain hd tt_025C_1v80 inv_1} [list [arc {0.1 0.02} {0.1 0.02}]] \
        [list [dict replace [arc {0.1 0.02} {0.1 0.02}] pin B]]
} -returnCodes error -result {pruned arc A negative_unate stands against B negative_unate}

test statecheck-2.4 {a different count of arcs fails} -body {
    sutau::statecheck::compare {plain hd tt_025C_1v80 inv_1} {} [list [arc {0.1 0.02} {0.1 0.02}]]
} -returnCodes error -result {0 pruned arcs against 1 full-state arcs}

# TABLES AND REPORT

proc table {name pruned full {kept 2}} {
    set rows [sutau::statecheck::compare {plain hd tt_025C_1v80 inv_1} [list $pruned] [list $full]]
    set path [file join $::scratch $name.csv]
    sutau::util::write_atomic $path [sutau::statecheck::csv $rows 1 [dict create 0 [lrange {rise fall} 0 [expr {$kept - 1}]]]]
    return $path
}

test statecheck-3.1 {a table reads back with its run-edge counts} {
    lassign [sutau::statecheck::read [table good [arc {0.1 0.02} {0.1 0.02}] [arc {0.1 0.02} {0.1 0.02}] 1]] rows total kept
    list [llength $rows] $total $kept
} {8 2 1}

test statecheck-3.2 {the worst row, in both orders} {
    set small {plain hd c inv_1 A negative_unate cell_rise 0 0 0.1 0.1 0.1 0.1 1}
    set large {plain hd c inv_1 A negative_unate cell_fall 0 1 0.1 0.1 -0.4 -1.5 1}
    list [lindex [sutau::statecheck::worst [list $small $large]] 6] [lindex [sutau::statecheck::worst [list $large $small]] 6]
} {cell_fall cell_fall}

test statecheck-3.3 {the report counts values outside the bound} {
    set good [table good [arc {0.1 0.02} {0.1 0.02}] [arc {0.1 0.02} {0.1 0.02}]]
    set bad [table bad [arc {0.102 0.02} {0.1 0.02}] [arc {0.1 0.02} {0.1 0.02}]]
    lindex [sutau::statecheck::report [list $good $bad]] 1
} 1

test statecheck-3.4 {a garbled line fails with the file named} -body {
    set path [file join $scratch garbled.csv]
    sutau::util::write_atomic $path "# run-edges 2 kept 2\n[join $sutau::statecheck::columns ,]\nplain,hd,tt_025C_1v80,inv_1,A,negative_unate,cell_rise,0,0,0.1,0.1,abc,0,1\n"
    sutau::statecheck::read $path
} -returnCodes error -match glob -result {*garbled.csv: garbled line 3: *}

test statecheck-3.5 {a table without its counts fails} -body {
    set path [file join $scratch headless.csv]
    sutau::util::write_atomic $path "[join $sutau::statecheck::columns ,]\n"
    sutau::statecheck::read $path
} -returnCodes error -match glob -result {*headless.csv: not a state check table}

test statecheck-3.6 {a missing table fails} -body {
    sutau::statecheck::read [file join $scratch absent.csv]
} -returnCodes error -match glob -result {cannot read *absent.csv}

test statecheck-3.7 {a table without figures fails} -body {
    set path [file join $scratch empty.csv]
    sutau::util::write_atomic $path "# run-edges 2 kept 2\n[join $sutau::statecheck::columns ,]\n"
    sutau::statecheck::read $path
} -returnCodes error -match glob -result {*empty.csv: no figures}

file delete -force $scratch
cleanupTests
