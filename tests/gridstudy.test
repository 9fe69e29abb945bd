package require tcltest
namespace import ::tcltest::*
package require sutau

customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {abs($got - $want) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}}}

# A table whose four corners all differ: 1 + 2 s + 3 l + 5 s l on slews
# {0 1 3} and loads {0 2 4}, exact for bilinear interpolation in each cell
set grid {slews {0 1 3} loads {0 2 4}}
proc value {s l} { expr {1 + 2 * $s + 3 * $l + 5 * $s * $l} }
set rows [lmap s {0 1 3} {lmap l {0 2 4} {value $s $l}}]

# INTERPOLATION

test gridstudy-1.1 {off the grid in both axes, first cell} -match close -body {
    sutau::gridstudy::bilinear $grid $rows 0.25 0.5
} -result [value 0.25 0.5]

test gridstudy-1.2 {off the grid in both axes, last interval of both} -match close -body {
    sutau::gridstudy::bilinear $grid $rows 2.5 3.0
} -result [value 2.5 3.0]

test gridstudy-1.3 {on the last grid point} -match close -body {
    sutau::gridstudy::bilinear $grid $rows 3 4
} -result [value 3 4]

test gridstudy-1.4 {beyond the last point, the last interval is extended} -match close -body {
    sutau::gridstudy::bilinear $grid $rows 4 5
} -result [value 4 5]

test gridstudy-1.5 {a table that does not fit the grid fails} -body {
    sutau::gridstudy::bilinear $grid [lrange $rows 0 1] 1 1
} -returnCodes error -result {a table of 2 3 does not fit a grid of 3 by 3}

test gridstudy-1.6 {by hand: the centre of a cell of corners 10, 20, 30, 60 is their mean, 30} -match close -body {
    sutau::gridstudy::bilinear {slews {1 2} loads {1 3}} {{10 20} {30 60}} 1.5 2
} -result 30

# MIDPOINTS

test gridstudy-2.1 {the union axis puts each midpoint between its neighbours} {
    sutau::gridstudy::union {0.01 0.05 1.5}
} {0.01 0.03 0.05 0.775 1.5}

test gridstudy-2.2 {shares by hand: 2 ps over 100 ps is 0.4 of 5%; 1 ps over 10 ps is 0.5 of 2 ps} -match close -body {
    list [sutau::gridstudy::share 0.102 0.100] [sutau::gridstudy::share 0.011 0.010] [sutau::gridstudy::share 0.098 0.100]
} -result {0.4 0.5 0.4}

# A union-grid table, in ns, that is exactly bilinear except where CHANGES
# moves an entry; entries stay below 40 ps, so the 2 ps bound governs
proc union_rows {grid changes} {
    set wide [sutau::gridstudy::union [dict get $grid slews]]
    set long [sutau::gridstudy::union [dict get $grid loads]]
    set rows {}
    foreach s $wide i [sutau::deck::range [llength $wide]] {
        set row {}
        foreach l $long j [sutau::deck::range [llength $long]] {
            set v [expr {[value $s $l] / 10000.0}]
            if {[dict exists $changes "$i $j"]} {
                set v [expr {$v + [dict get $changes "$i $j"]}]
            }
            lappend row $v
        }
        lappend rows $row
    }
    return $rows
}

test gridstudy-2.3 {an exact table has no error anywhere} {
    expr {[sutau::gridstudy::greatest [sutau::gridstudy::shares $grid [union_rows $grid {}]]] < 1e-9}
} 1

test gridstudy-2.4 {a centre 3 ps off shows at that centre only, as 1.5 of the 2 ps bound} -match close -body {
    set shares [sutau::gridstudy::shares $grid [union_rows $grid {{3 3} -0.003}]]
    list {*}[lindex [dict get $shares centre] 1] {*}[lindex [dict get $shares centre] 0] [sutau::gridstudy::greatest $shares]
} -result {0 1.5 0 0 1.5}

test gridstudy-2.5 {a table off the union grid fails} -body {
    sutau::gridstudy::shares $grid $rows
} -returnCodes error -result {a table of 3 3 is not on the union grid of 5 by 5}

# SPLITS

proc shares_of {centre slew load} {
    dict create centre $centre slew $slew load $load
}

test gridstudy-3.1 {a bad centre splits the axis whose midpoints beside it are worse, either way round} {
    set by_slew [shares_of {{0.9 0}} {{0.6 0.2}} {{0.1} {0.1}}]
    set by_load [shares_of {{0.9 0}} {{0.1 0.1}} {{0.6} {0.2}}]
    list [sutau::gridstudy::splits $by_slew 0.5] [sutau::gridstudy::splits $by_load 0.5]
} {{0 {}} {{} 0}}

test gridstudy-3.2 {equal neighbours split both axes} {
    sutau::gridstudy::splits [shares_of {{0.9}} {{0.3 0.3}} {{0.3} {0.3}}] 0.5
} {0 0}

test gridstudy-3.3 {just past the limit splits, at the limit does not} {
    list [sutau::gridstudy::splits [shares_of {{0.2}} {{0.501 0}} {{0} {0}}] 0.5] \
        [sutau::gridstudy::splits [shares_of {{0.2}} {{0.5 0}} {{0} {0}}] 0.5]
} {{0 {}} {{} {}}}

test gridstudy-3.4 {a load midpoint past the limit splits its load interval} {
    sutau::gridstudy::splits [shares_of {{0.2 0.2}} {{0 0 0}} {{0 0.7} {0 0}}] 0.5
} {{} 1}

test gridstudy-3.4a {with room for one point, the larger request wins, either way round} {
    list [sutau::gridstudy::chosen {0 0.8 3 0.9} 6 7] [sutau::gridstudy::chosen {3 0.9 0 0.8} 6 7] \
        [sutau::gridstudy::chosen {3 0.9 0 0.8} 5 7] [sutau::gridstudy::chosen {3 0.9 0 0.8} 7 7]
} {3 3 {0 3} {}}

test gridstudy-3.4b {a centre asks with its own share} {
    sutau::gridstudy::requests [shares_of {{0.2 0.95}} {{0 0.6 0.1}} {{0 0.1} {0 0.2}}] 0.5
} {{0 0.95} {}}

test gridstudy-3.5 {refining puts midpoints into the chosen intervals only} {
    sutau::gridstudy::refine {0.01 0.05 1.5} {1}
} {0.01 0.05 0.775 1.5}

test gridstudy-3.5a {a refined grid point is exactly the union midpoint measured before it} {
    set axis {0.01 0.03422 0.1171}
    set refined [sutau::gridstudy::refine $axis {0 1}]
    list [expr {[lindex $refined 1] eq [lindex [sutau::gridstudy::union $axis] 1]}] \
        [expr {[lindex $refined 3] eq [lindex [sutau::gridstudy::union $axis] 3]}]
} {1 1}

test gridstudy-3.5b {only points not measured before are asked for} {
    set measured [dict create {0.01 0.001} x {0.02 0.001} x {0.02 0.002} x]
    sutau::gridstudy::unmeasured {slews {0.01 0.02} loads {0.001 0.002}} $measured
} {{0 1}}

test gridstudy-3.6 {the greatest share, wherever it lies} {
    list [sutau::gridstudy::greatest [shares_of {{0.2 0.9}} {{0.1}} {{0.3}}]] \
        [sutau::gridstudy::greatest [shares_of {{0.9 0.2}} {{0.1}} {{0.3}}]] \
        [sutau::gridstudy::greatest [shares_of {{0.2}} {{0.1}} {{0.95}}]]
} {0.9 0.9 0.95}

# ROUNDS

# Shares of a grid from a made-up error: every midpoint of every grid takes
# SHARE in round 1, and each later round takes FACTOR times the one before
proc flat {share factor grid round} {
    set value [expr {$share * $factor ** ($round - 1)}]
    set slews [llength [dict get $grid slews]]
    set loads [llength [dict get $grid loads]]
    set row [lrepeat [expr {$loads - 1}] $value]
    dict create centre [lrepeat [expr {$slews - 1}] $row] slew [lrepeat [expr {$slews - 1}] [lrepeat $loads $value]] \
        load [lrepeat $slews $row]
}
set small {slews {0.01 0.1 1.5} loads {0.001 0.01 0.1}}

test gridstudy-5.1 {a grid within the accepted share is kept after one round} {
    lrange [sutau::gridstudy::refined {flat 0.75 1} $small] 0 2
} {{slews {0.01 0.1 1.5} loads {0.001 0.01 0.1}} 1 0.75}

test gridstudy-5.2 {just past the accepted share, both axes are split} {
    lassign [sutau::gridstudy::refined {flat 0.76 0.5} $small] grid rounds greatest first
    list [llength [dict get $grid slews]] [llength [dict get $grid loads]] $rounds $greatest $first
} {5 5 2 0.38 0.76}

test gridstudy-5.3 {a grid that never settles stops after the last round} {
    lassign [sutau::gridstudy::refined {flat 0.9 1} $small] grid rounds greatest
    list $rounds $greatest [expr {[llength [dict get $grid slews]] <= $sutau::gridstudy::most_points}]
} {4 0.9 1}

test gridstudy-5.4 {a full axis is not split past the most points, and with both full the study stops} {
    set full [dict create slews [lrange [sutau::util::geometric 0.01 1.5 15] 0 end] loads [sutau::util::geometric 0.001 0.1 15]]
    lassign [sutau::gridstudy::refined {flat 0.9 1} $full] grid rounds
    list [llength [dict get $grid slews]] [llength [dict get $grid loads]] $rounds
} {15 15 1}

# REUSE OF MEASURED POINTS

# ngspice stands in for a made-up inverter, delay 10 ps + slew/4 + 2 ps/fF x
# load with a small cross term, so the shares are not all zero. Every deck
# it is given is kept, with its point count.
set header [sutau::header::read hd]
set netlist [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.gridstudy.[pid] inv_1.spice]
file mkdir [file dirname $netlist]
sutau::netlist::write hd inv_1 $netlist
proc made_up {deck folder cache} {
    set text [sutau::util::read_file $deck]
    lappend ::decks $deck [llength [regexp -all -inline -line {^meas tran cr_} $text]]
    set values {}
    foreach {all tag} [regexp -all -inline -line {^meas tran cr_(\S+) } $text] {
        lassign [split $tag _] run slew_index load_index
        set slew [lindex $::wide_slews $slew_index]
        set load [lindex $::wide_loads $load_index]
        set delay [expr {(10 + $slew * 250 + $load * 2000 + $slew * $load * 9000) * 1e-12}]
        dict set values cr_$tag $delay
        dict set values cf_$tag [expr {0.8 * $delay}]
        dict set values rt_$tag [expr {1.5 * $delay}]
        dict set values ft_$tag [expr {1.2 * $delay}]
        dict set values sa_$tag 0.0
        dict set values sb_$tag 1.8
    }
    # A made-up cost: one transient and half a second a point
    set count [lindex $::decks end]
    return [list $values ngspice [dict create transients $count seconds [expr {0.5 * $count}]]]
}
proc measured_round {known grid round} {
    upvar 1 $known store
    if {![info exists ::spent]} {
        set ::spent {transients 0 seconds 0}
    }
    set ::wide_slews [sutau::gridstudy::union [dict get $grid slews]]
    set ::wide_loads [sutau::gridstudy::union [dict get $grid loads]]
    sutau::gridstudy::measure plain hd tt_025C_1v80 inv_1 $::netlist $::header 2.0 \
        [file dirname $::netlist] none store ::spent $grid $round
}

test gridstudy-6.1 {a second round simulates only its new points and gives the shares of a fresh round} -setup {
    rename sutau::spice::simulate real_simulate
    rename made_up sutau::spice::simulate
} -body {
    set ::decks {}
    set ::spent {transients 0 seconds 0}
    set first {slews {0.01 0.1 1.5} loads {0.001 0.01 0.1}}
    set second {slews {0.01 0.055 0.1 1.5} loads {0.001 0.01 0.1}}
    set known {}
    measured_round known $first 1
    set reused [measured_round known $second 2]
    set fresh {}
    set again [measured_round fresh $second 3]
    # 5 x 5 points, then the 7 x 5 union less the 25 known, then all 35;
    # by hand, 25 + 10 + 35 = 70 transients at half a second each
    list [lmap {deck count} $::decks {set count}] [expr {$reused eq $again}] $::spent
} -cleanup {
    rename sutau::spice::simulate made_up
    rename real_simulate sutau::spice::simulate
} -result {{25 10 35} 1 {transients 70 seconds 35.0}}

test gridstudy-6.3 {a run whose cost has no transients fails with the deck named} -setup {
    rename sutau::spice::simulate real_simulate
    proc sutau::spice::simulate {deck folder cache} {
        lassign [made_up $deck $folder $cache] values source cost
        return [list $values ngspice [dict remove $cost transients]]
    }
} -body {
    set known {}
    measured_round known {slews {0.01 0.1 1.5} loads {0.001 0.01 0.1}} 1
} -cleanup {
    rename sutau::spice::simulate {}
    rename real_simulate sutau::spice::simulate
} -returnCodes error -match glob -result {*round_1.sp: the run's cost has no transients}

# REUSE OF A GRID

test gridstudy-7.1 {a start at three quarters of the bound is kept, just past it is not, either way round} {
    list [sutau::gridstudy::reused {flat 0.75 1} $small] [sutau::gridstudy::reused {flat 0.751 1} $small] \
        [sutau::gridstudy::reused {flat 0.749 1} $small]
} {{1 0.75} {0 0.751} {1 0.749}}

test gridstudy-7.2 {one midpoint just past three quarters, among shares below, misses} {
    proc one_past {grid round} {
        dict create centre {{0.2 0.751} {0.1 0.3}} slew {{0.1 0.2 0.1} {0.3 0.2 0.1}} load {{0.1 0.2} {0.3 0.4} {0.5 0.6}}
    }
    proc one_past_first {grid round} {
        dict create centre {{0.751 0.2} {0.1 0.3}} slew {{0.1 0.2 0.1} {0.3 0.2 0.1}} load {{0.1 0.2} {0.3 0.4} {0.5 0.6}}
    }
    list [sutau::gridstudy::reused one_past $small] [sutau::gridstudy::reused one_past_first $small]
} {{0 0.751} {0 0.751}}

# The study with a start: a stand-in for measure that keeps each call's drive
# and round, takes SHARE for the start grid and for round 1 of the study and
# half of it after, and spends ten transients a call
proc stand_in_measure {flavour kit corner cell netlist header drive folder cache known spent grid round} {
    upvar 1 $spent cost
    upvar 1 $known measured
    lappend ::calls [list $drive $round [llength [dict get $grid slews]] [info exists measured]]
    dict incr cost transients 10
    dict set cost seconds [expr {[dict get $cost seconds] + 2.5}]
    set share [expr {$grid eq $::start ? $::start_share : ($round <= 1 ? 0.9 : 0.3)}]
    return [flat $share 1 $grid $round]
}
set start {slews {0.01 0.05 0.1 1.5} loads {0.001 0.01 0.1}}
set base7 [sutau::gridstudy::base 0.2]

test gridstudy-7.3 {a kept start is the grid, with no study round, tried at its own drive} -setup {
    rename sutau::gridstudy::measure real_measure
    rename stand_in_measure sutau::gridstudy::measure
} -body {
    set ::calls {}
    set ::start_share 0.7
    set study [sutau::gridstudy::study extracted hd tt_060C_1v80 inv_1 n h $base7 f c $start]
    list [dict get $study grid] [dict get $study rounds] [dict get $study start] [dict get $study greatest] \
        [dict get $study transients] [dict get $study seconds] $::calls
} -cleanup {
    rename sutau::gridstudy::measure stand_in_measure
    rename real_measure sutau::gridstudy::measure
} -result [list $start 0 0.7 - 10 2.5 [list [list [sutau::deck::drive $start] 0 4 1]]]

test gridstudy-7.4 {a start just past three quarters is followed by the study from seven by seven at the base grid's drive} -setup {
    rename sutau::gridstudy::measure real_measure
    rename stand_in_measure sutau::gridstudy::measure
} -body {
    set ::calls {}
    set ::start_share 0.751
    set study [sutau::gridstudy::study extracted hd tt_060C_1v80 inv_1 n h $base7 f c $start]
    list [dict get $study rounds] [dict get $study start] [dict get $study first] [dict get $study greatest] \
        [dict get $study transients] [lmap call $::calls {lrange $call 0 1}]
} -cleanup {
    rename sutau::gridstudy::measure stand_in_measure
    rename real_measure sutau::gridstudy::measure
} -result [list 2 0.751 0.9 0.3 30 [list [list [sutau::deck::drive $start] 0] [list [sutau::deck::drive $base7] 1] [list [sutau::deck::drive $base7] 2]]]

test gridstudy-7.5 {without a start the study runs from seven by seven and says so} -setup {
    rename sutau::gridstudy::measure real_measure
    rename stand_in_measure sutau::gridstudy::measure
} -body {
    set ::calls {}
    set study [sutau::gridstudy::study extracted hd tt_025C_1v80 inv_1 n h $base7 f c]
    list [dict get $study start] [dict get $study rounds] [llength $::calls]
} -cleanup {
    rename sutau::gridstudy::measure stand_in_measure
    rename real_measure sutau::gridstudy::measure
} -result {- 2 2}

test gridstudy-7.6 {a garbled start row fails before any simulation} -body {
    set row [file join [file dirname $netlist] start.study]
    set out [file join [file dirname $netlist] out.study]
    sutau::util::write_atomic $row "extracted hd tt_025C_1v80 inv_1 {0.01 1.5}\n"
    sutau::util::write_atomic [file join [file dirname $netlist] inv_1.row] "extracted hd tt_060C_1v80 inv_1 0.14 1.5 3\n"
    exec [info nameofexecutable] [file join $sutau::root scripts gridstudy.tcl] extracted hd tt_060C_1v80 inv_1 \
        $netlist nohead [file join [file dirname $netlist] inv_1.row] $out $row extracted tt_025C_1v80
} -returnCodes error -match glob -result {*start.study: garbled study row, not of extracted hd tt_025C_1v80 inv_1}

test gridstudy-7.7 {a start missing from the grid file fails with the cell named} -body {
    set grids [file join [file dirname $netlist] grids.tcl]
    sutau::util::write_atomic $grids "grid extracted hd tt_025C_1v80 inv_2 {0.01 1.5} {0.001 0.1}\n"
    exec [info nameofexecutable] [file join $sutau::root scripts gridstudy.tcl] extracted hd tt_060C_1v80 inv_1 \
        $netlist nohead [file join [file dirname $netlist] inv_1.row] [file join [file dirname $netlist] out.study] \
        $grids extracted tt_025C_1v80
} -returnCodes error -match glob -result {*inv_1*}

test gridstudy-6.2 {a point missing from the simulated values fails with its name} -setup {
    rename sutau::spice::simulate real_simulate
    proc sutau::spice::simulate {deck folder cache} {
        lassign [made_up $deck $folder $cache] values source cost
        return [list [dict remove $values ft_0_1_2] ngspice $cost]
    }
} -body {
    set known {}
    measured_round known {slews {0.01 0.1 1.5} loads {0.001 0.01 0.1}} 1
} -cleanup {
    rename sutau::spice::simulate {}
    rename real_simulate sutau::spice::simulate
} -returnCodes error -match glob -result {*measurement ft_0_1_2 is missing}

test gridstudy-7.8 {the grid writer fails before writing anything when it is not told the source corner} -body {
    exec [info nameofexecutable] [file join $sutau::root scripts grids.tcl] -keep [file join [file dirname $netlist] inv_1.row]
} -returnCodes error -match glob -result {*usage: grids.tcl ?-keep? -source FLAVOUR/CORNER ROW_FILE...}

test gridstudy-7.9 {the grid writer fails on a garbled source} -body {
    exec [info nameofexecutable] [file join $sutau::root scripts grids.tcl] -source extracted [file join [file dirname $netlist] inv_1.row]
} -returnCodes error -match glob -result {*usage: grids.tcl*}

# BASE GRID

test gridstudy-4.1 {the base grid runs from 10 ps to 1.5 ns and from 0.5 fF to the largest load} {
    set base [sutau::gridstudy::base 0.0704]
    list [llength [dict get $base slews]] [lindex [dict get $base slews] 0] [lindex [dict get $base slews] end] \
        [lindex [dict get $base loads] 0] [lindex [dict get $base loads] end]
} {7 0.01 1.5 0.0005 0.0704}

# BENCH POINT

test gridstudy-8.1 {the bench point of hd xnor2_4's axes is 1.288 ns and 0.967 fF} {
    sutau::gridstudy::bench_point {0.01 0.02305 0.05313 0.1225 0.2823 0.4665 0.6507 1.07535 1.5} \
        {0.0005 0.001433 0.004105 0.01176 0.03369 0.065115 0.09654 0.18657 0.2766}
} {1.28768 0.0009665}

test gridstudy-8.2 {axes of one point have no bench point} -body {
    sutau::gridstudy::bench_point {1.5} {0.0005 0.001}
} -returnCodes error -result {a grid of 1 slews and 2 loads has no interval}

# One arc whose four tables all differ: delays 1 + 2 s + 3 l + 5 s l in ns
# on the grid above, the fall 0.5 ns slower, and the transitions twice the
# delays; at the bench point (2, 1) the delays are 18 and 18.5 ns
set bench_delays $rows
proc bench_library {} {
    set delay $::bench_delays
    set fall [lmap row $delay {lmap value $row {expr {$value + 0.5}}}]
    set arc [dict create pin A sense negative_unate when "!B"]
    foreach table {cell_rise cell_fall rise_transition fall_transition} values [list $delay $fall \
            [lmap row $delay {lmap value $row {expr {2 * $value}}}] [lmap row $fall {lmap value $row {expr {2 * $value}}}]] {
        dict set arc $table [list {0 1 3} {0 2 4} $values]
    }
    return [list $arc]
}

proc bench_measured {rise fall rise_transition fall_transition} {
    return [list [dict create pin A sense negative_unate when "!B" cell_rise [list [list $rise]] cell_fall [list [list $fall]] \
        rise_transition [list [list $rise_transition]] fall_transition [list [list $fall_transition]]]]
}

test gridstudy-8.3 {by hand: 18 ns against 18.9 is 0.9 over 0.945, 0.952 of the bound, on the rise alone} -match close -body {
    lmap row [sutau::gridstudy::bench_rows inv_1 [bench_library] [bench_measured 18.9 18.5 36 37] {2 1}] {lindex $row end}
} -result {0.952380952381 0 0 0}

test gridstudy-8.4 {rows carry the library's and ngspice's values of each table, in order} {
    lmap row [sutau::gridstudy::bench_rows inv_1 [bench_library] [bench_measured 18 18.5 36 37] {2 1}] {lrange $row 0 6}
} {{inv_1 A negative_unate !B cell_rise 18.0 18} {inv_1 A negative_unate !B cell_fall 18.5 18.5} {inv_1 A negative_unate !B rise_transition 36.0 36} {inv_1 A negative_unate !B fall_transition 37.0 37}}

test gridstudy-8.5 {a 2 ps floor: 10 ps against 12.1 ps is just past it, 1.05 of the bound} -match close -body {
    set arc [dict create pin A sense negative_unate when ""]
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        dict set arc $table {{1 2} {0.001 0.003} {{0.008 0.01} {0.01 0.012}}}
    }
    set measured [list [dict create pin A sense negative_unate when "" cell_rise {{0.0121}} cell_fall {{0.0119}} \
        rise_transition {{0.01}} fall_transition {{0.01}}]]
    lmap row [sutau::gridstudy::bench_rows inv_1 [list $arc] $measured {1.5 0.002}] {lindex $row end}
} -result {1.05 0.95 0 0}

test gridstudy-8.6 {the worst delay row, either way round, and never a transition} {
    set rows [list {a A negative_unate {} cell_rise 1 1 0.4} {a A negative_unate {} cell_fall 1 1 0.9} \
        {a A negative_unate {} rise_transition 1 1 1.5}]
    set swapped [list {a A negative_unate {} cell_rise 1 1 0.9} {a A negative_unate {} cell_fall 1 1 0.4} \
        {a A negative_unate {} fall_transition 1 1 1.5}]
    list [lindex [sutau::gridstudy::bench_worst $rows delay] 4] [lindex [sutau::gridstudy::bench_worst $swapped delay] 4] \
        [lindex [sutau::gridstudy::bench_worst $rows transition] 4] [lindex [sutau::gridstudy::bench_worst $swapped transition] 4]
} {cell_fall cell_rise rise_transition fall_transition}

test gridstudy-8.7 {no delay row to judge fails} -body {
    sutau::gridstudy::bench_worst {{a A negative_unate {} rise_transition 1 1 0.5}} delay
} -returnCodes error -result {no delay table to judge}

test gridstudy-8.8 {an arc of the library that was not measured fails} -body {
    set measured [bench_measured 18 18.5 36 37]
    lset measured 0 [dict replace [lindex $measured 0] when "B"]
    sutau::gridstudy::bench_rows inv_1 [bench_library] $measured {2 1}
} -returnCodes error -result {inv_1: no measured arc of A, negative_unate, !B}

test gridstudy-8.9 {a measured arc that the library lacks fails} -body {
    sutau::gridstudy::bench_rows inv_1 [bench_library] [concat [bench_measured 18 18.5 36 37] [lreplace [bench_measured 1 1 1 1] 0 0 [dict replace [lindex [bench_measured 1 1 1 1] 0] pin B]]] {2 1}
} -returnCodes error -result {inv_1: 1 arcs in the library, 2 measured}

file delete -force [file dirname $netlist]
cleanupTests
