package require tcltest
namespace import ::tcltest::*
package require sutau

set cases [file join [file dirname [file normalize [info script]]] cases]

# LINE

test effort-1.1 {a line through points on y = 20 h + 15} {
    lmap value [sutau::effort::line {{1 35} {2 55} {4 95} {8 175}}] {format %.9f $value}
} {20.000000000 15.000000000}

# Over fanouts 1, 2, 4 and 8 the mean is 3.75 and the squares about it sum
# to 28.75, so 2.875 ps added at fanout 8 moves the slope by
# 2.875 x 4.25 / 28.75 = 0.425 and the intercept by
# 2.875 x (1/4 - 3.75 x 4.25 / 28.75) = -0.875.
test effort-1.2 {one point pulled off the line moves the fit as calculated} {
    lmap value [sutau::effort::line {{1 35} {2 55} {4 95} {8 177.875}}] {format %.9f $value}
} {20.425000000 14.125000000}

test effort-1.3 {points in another order give the same line} {
    lmap value [sutau::effort::line {{8 177.875} {4 95} {1 35} {2 55}}] {format %.9f $value}
} {20.425000000 14.125000000}

test effort-1.4 {one fanout alone makes no line} -body {
    sutau::effort::line {{2 55} {2 56}}
} -returnCodes error -result {a line needs two distinct fanouts, not 1}

test effort-1.5 {a garbled delay fails} -body {
    sutau::effort::line {{1 35} {2 x}}
} -returnCodes error -result {point 2 x is not a pair of numbers}

# HELD-OUT SPLIT

set clean {1 35 2 55 3 75 4 95 5 115 6 135 8 175}

test effort-2.1 {only fanouts 1, 2, 4 and 8 reach the fit} {
    lmap point [sutau::effort::fit_points $clean] {lindex $point 0}
} {1 2 4 8}

test effort-2.2 {changing every held-out delay leaves g and alpha as they were} {
    set moved [dict merge $clean {3 999 5 1 6 500}]
    set first [sutau::effort::arc_fit $clean 20 0.75]
    set second [sutau::effort::arc_fit $moved 20 0.75]
    list [expr {[dict get $first g] == [dict get $second g]}] [expr {[dict get $first alpha] == [dict get $second alpha]}]
} {1 1}

test effort-2.3 {a missing fitted fanout fails} -body {
    sutau::effort::fit_points [dict remove $clean 4]
} -returnCodes error -result {no delay at fitted fanout 4}

test effort-2.4 {a missing held-out fanout fails} -body {
    sutau::effort::arc_fit [dict remove $clean 5] 20 0.75
} -returnCodes error -result {no delay at held-out fanout 5}

test effort-2.5 {g and alpha of an arc on the line of tau 20 ps and p_inv 0.75} {
    set fit [sutau::effort::arc_fit $clean 20 0.75]
    list [format %.6f [dict get $fit g]] [format %.6f [dict get $fit alpha]] [format %.6f [dict get $fit worst]]
} {1.000000 1.000000 0.000000}

# Held-out errors of +2% at fanout 3 and -3% at 5: the signed worst is -3%
test effort-2.6 {the worst held-out error is the largest in size, with its sign} {
    set delays [dict merge $clean [list 3 [expr {75 / 1.02}] 5 [expr {115 / 0.97}]]]
    format %.4f [dict get [sutau::effort::arc_fit $delays 20 0.75] worst]
} -3.0000

test effort-2.7 {the same errors at the other fanouts} {
    set delays [dict merge $clean [list 3 [expr {75 / 0.97}] 5 [expr {115 / 1.02}]]]
    format %.4f [dict get [sutau::effort::arc_fit $delays 20 0.75] worst]
} -3.0000

# HAND CALCULATION

# hd extracted inv_1 chains at 25 C, stage-four delays in ps (rise, fall).
# On paper, from fanouts 1 and 2 alone: the averages are 37.692555 and
# 59.098820 ps, so tau = 59.098820 - 37.692555 = 21.406265 ps and
# p_inv = 37.692555 / 21.406265 - 1 = 0.760819.
set rise {1 44.51633 2 69.61926 3 95.28946 4 121.3277 5 147.7565 6 174.3995 8 228.3216}
set fall {1 30.86878 2 48.57838 3 66.69384 4 84.87030 5 102.9337 6 120.9502 8 156.7186}

test effort-3.1 {tau and p_inv from two chain points, against the hand figures} {
    lassign [sutau::effort::line {{1 37.692555} {2 59.098820}}] slope intercept
    list [format %.6f $slope] [format %.6f [expr {$intercept / $slope}]]
} {21.406265 0.760819}

# Over fanouts 1, 2, 4 and 8 the averages are 37.692555, 59.098820,
# 103.099000 and 192.520100 ps. The sum of (h - 3.75) times the delay is
# 636.907714, over 28.75 that is tau = 22.153312 ps; the mean delay
# 98.102619 less 3.75 tau leaves 15.027700 ps, and p_inv = 0.678350.
test effort-3.2 {the least-squares tau and p_inv against the hand figures} {
    set calibration [sutau::effort::calibrate $rise $fall]
    list [format %.6f [dict get $calibration tau]] [format %.6f [dict get $calibration p_inv]]
} {22.153312 0.678350}

test effort-3.3 {inv_1's own g of rise and fall average to one} {
    set calibration [sutau::effort::calibrate $rise $fall]
    set tau [dict get $calibration tau]
    set p_inv [dict get $calibration p_inv]
    set rise_fit [sutau::effort::arc_fit $rise $tau $p_inv]
    set fall_fit [sutau::effort::arc_fit $fall $tau $p_inv]
    list [format %.9f [expr {([dict get $rise_fit g] + [dict get $fall_fit g]) / 2}]] \
        [format %.9f [expr {([dict get $rise_fit alpha] + [dict get $fall_fit alpha]) / 2}]]
} {1.000000000 1.000000000}

test effort-3.4 {a fall delay missing at one fanout fails the calibration} -body {
    sutau::effort::calibrate $rise [dict remove $fall 2]
} -returnCodes error -result {inv_1 has a rise delay at fanout 2 but no fall delay}

test effort-3.5 {a falling line cannot give tau} -body {
    sutau::effort::calibrate {1 50 2 40 4 30 8 10} {1 50 2 40 4 30 8 10}
} -returnCodes error -match glob -result {inv_1 chain line has slope -*}

# CLASSES

proc row {class error} {
    return [dict create class $class worst $error]
}

test effort-4.1 {a class just past 10% misses} {
    sutau::effort::missed_classes [list [row nand_nor 10.001] [row mux 9.999]]
} {nand_nor 10.001}

test effort-4.2 {a class just past -10% misses} {
    sutau::effort::missed_classes [list [row xnor -10.001] [row mux -9.999]]
} {xnor -10.001}

test effort-4.3 {the worst of a class, larger error first} {
    sutau::effort::class_worst [list [row aoi_oai -5.0] [row aoi_oai 3.0]]
} {aoi_oai -5.0}

test effort-4.4 {the worst of a class, larger error second} {
    sutau::effort::class_worst [list [row aoi_oai 3.0] [row aoi_oai -5.0]]
} {aoi_oai -5.0}

test effort-4.5 {every twin has a class} {
    lmap cell [sutau::cells::names] {sutau::effort::class_of $cell}
} {inverters_buffers inverters_buffers inverters_buffers inverters_buffers inverters_buffers inverters_buffers nand_nor nand_nor nand_nor aoi_oai aoi_oai mux xnor nand_nor nand_nor nand_nor nand_nor nand_nor nand_nor aoi_oai aoi_oai aoi_oai aoi_oai mux mux xnor xnor}

test effort-4.6 {a cell of no class fails} -body {
    sutau::effort::class_of nokit_cell
} -returnCodes error -result {nokit_cell belongs to no effort class}

# SLOWEST SIDE STATE

proc chain {index levels fanout rise fall} {
    return [dict create index $index cell a21oi_1 pin B1 sense negative_unate levels $levels fanout $fanout \
        rise $rise fall $fall rise_slew 50 fall_slew 60]
}

test effort-5.1 {the slower state wins each edge, slower first} {
    set slowest [sutau::effort::slowest [list [chain 0 {A1 0 A2 1} 1 40 30] [chain 1 {A1 0 A2 0} 1 35 32]]]
    list [dict get $slowest {a21oi_1 B1 negative_unate rise} 1] [dict get $slowest {a21oi_1 B1 negative_unate fall} 1]
} {{40 50 {A1 0 A2 1}} {32 60 {A1 0 A2 0}}}

test effort-5.2 {the slower state wins each edge, slower second} {
    set slowest [sutau::effort::slowest [list [chain 1 {A1 0 A2 0} 1 35 32] [chain 0 {A1 0 A2 1} 1 40 30]]]
    list [dict get $slowest {a21oi_1 B1 negative_unate rise} 1] [dict get $slowest {a21oi_1 B1 negative_unate fall} 1]
} {{40 50 {A1 0 A2 1}} {32 60 {A1 0 A2 0}}}

# MEASURED CHAINS

set header [dict create input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 \
    output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 \
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0]
set one [list [dict create index 0 cell inv_1 pin A sense negative_unate levels {} fanout 1]]
set good {cr_0 4.4e-11 cf_0 3.1e-11 ir_0 2.1e-11 if_0 4.0e-11 sa_0 1.8 sb_0 1.799}

test effort-6.1 {a settled chain gives its delays in ps} {
    set chain [lindex [sutau::effort::measured $one $good $header 1.8 case] 0]
    list [format %.3f [dict get $chain rise]] [format %.3f [dict get $chain fall]] [format %.4f [dict get $chain rise_slew]]
} {44.000 31.000 21.0000}

test effort-6.2 {a missing chain measurement fails} -body {
    sutau::effort::measured $one [dict remove $good cf_0] $header 1.8 case
} -returnCodes error -result {case: chain measurement cf_0 is missing}

test effort-6.3 {a garbled chain measurement fails} -body {
    sutau::effort::measured $one [dict merge $good {ir_0 failed}] $header 1.8 case
} -returnCodes error -result {case: chain measurement ir_0 is 'failed', not a number}

test effort-6.4 {stage five still moving at the end fails} -body {
    sutau::effort::measured $one [dict merge $good {sb_0 1.7}] $header 1.8 case
} -returnCodes error -result {case: chain 0 (inv_1 A, fanout 1) stands at 1.7 V in sb_0, not settled at 1.8 V}

test effort-6.5 {a negative delay fails} -body {
    sutau::effort::measured $one [dict merge $good {cr_0 -1e-12}] $header 1.8 case
} -returnCodes error -match glob -result {case: chain 0 (inv_1 A, fanout 1) has a rise delay of -1.0*}

# DECK LINES

test effort-7.1 {a chain comment reads back to its chain} {
    set chain [dict create index 3 cell a21oi_1 pin B1 sense negative_unate levels {A1 0 A2 1} fanout 4]
    set parsed [lindex [sutau::effort::deck_chains "* title\n* chain 0: inv_1 A negative_unate, no side input, fanout 1\n[sutau::effort::chain_comment [dict replace $chain index 1]]" case] 1]
    list [dict get $parsed cell] [dict get $parsed pin] [dict get $parsed levels] [dict get $parsed fanout]
} {a21oi_1 B1 {A1 0 A2 1} 4}

test effort-7.2 {a garbled chain line fails} -body {
    sutau::effort::deck_chains "* chain 0: inv_1 A negative_unate fanout 1" case
} -returnCodes error -result {case: cannot read chain line '* chain 0: inv_1 A negative_unate fanout 1'}

test effort-7.3 {a side state the arc does not allow fails} -body {
    sutau::effort::deck_chains "* chain 0: a21oi_1 B1 negative_unate, A1&A2, fanout 1" case
} -returnCodes error -result {case: chain 0 puts a21oi_1 B1 in a state that is no negative_unate side state (A1&A2)}

test effort-7.4 {a chain out of order fails} -body {
    sutau::effort::deck_chains "* chain 1: inv_1 A negative_unate, no side input, fanout 1" case
} -returnCodes error -result {case: chain 1 where chain 0 belongs}

test effort-7.5 {a deck without chains fails} -body {
    sutau::effort::deck_chains "* title\n.end" case
} -returnCodes error -result {case: no chain in the deck}

test effort-7.6 {a fanout that is not chained fails} -body {
    sutau::effort::deck_chains "* chain 0: inv_1 A negative_unate, no side input, fanout 7" case
} -returnCodes error -result {case: chain 0 has fanout 7, which is not one of 1 2 3 4 5 6 8}

test effort-7.7 {fanout 1 has no dummy, 2 a dummy alone, 4 a dummy and a source of twice its current} {
    set counts {}
    foreach fanout {1 2 4} {
        set lines [sutau::effort::chain_lines [dict create index 0 cell inv_1 pin A sense negative_unate levels {} fanout $fanout] hd [file join $cases chain_inv.spice] before 3 after 3]
        lappend counts [llength [lsearch -all -regexp $lines {^x0_\d+_dummy}]] [lsearch -inline -regexp $lines {^f0_4 }]
    }
    set counts
} {0 {} 7 {} 7 {f0_4 s4 0 v0_4 2}}

# RING

test effort-8.1 {the ring period against 10 tau (1 + p_inv)} {
    set ring [sutau::effort::ring {periods 7.6e-10 later 7.6e-10} 22 0.7 case]
    list [format %.2f [dict get $ring period]] [format %.2f [dict get $ring model]] [format %.3f [dict get $ring error]]
} {380.00 374.00 1.604}

test effort-8.2 {a ring whose period still moves fails} -body {
    sutau::effort::ring {periods 7.6e-10 later 7.7e-10} 22 0.7 case
} -returnCodes error -match glob -result {case: the ring has not settled to one period*}

test effort-8.3 {a missing ring measurement fails} -body {
    sutau::effort::ring {periods 7.6e-10} 22 0.7 case
} -returnCodes error -result {case: chain measurement later is missing}

# RULES AGAINST THE PENDING LIST

proc rings {error hd_cold hd_hot} {
    set rings {}
    foreach kit {hd} {
        foreach corner {tt_025C_1v80 tt_060C_1v80} tau [list $hd_cold $hd_hot] {
            dict set rings [list $kit $corner] [dict create kit $kit corner $corner tau_ps $tau p_inv [expr {$tau / 30.0}] error_pct $error]
        }
    }
    return $rings
}
set every_class {}
foreach corner {tt_025C_1v80 tt_060C_1v80} {
    foreach class {inverters_buffers nand_nor aoi_oai mux xnor} {
        lappend every_class [dict create kit hd corner $corner class $class]
    }
}
set corners {tt_025C_1v80 tt_060C_1v80}

test effort-9.1 {rings within 5% and tau rising pass} {
    sutau::effort::problems $every_class [rings 4.99 20 21] {} hd $corners
} {}

test effort-9.2 {a ring just past 5% is a problem} {
    llength [sutau::effort::problems $every_class [rings -5.01 20 21] {} hd $corners]
} 2

test effort-9.3 {tau falling with temperature needs its pending row} {
    sutau::effort::problems $every_class [rings 1 21 20] {} hd $corners
} {{hd tau_ps does not rise from 25 C (21) to 60 C (20), and signoff/pending has no row sutau:effort:temperature:hd:tau_ps} {hd p_inv does not rise from 25 C (0.7) to 60 C (0.6666666666666666), and signoff/pending has no row sutau:effort:temperature:hd:p_inv}}

test effort-9.4 {with their pending rows the falling figures pass} {
    sutau::effort::problems $every_class [rings 1 21 20] {sutau:effort:temperature:hd:tau_ps why sutau:effort:temperature:hd:p_inv why} hd $corners
} {}

test effort-9.5 {a pending row under which nothing fails is a problem} {
    sutau::effort::problems $every_class [rings 1 20 21] {sutau:effort:temperature:hd:tau_ps why} hd $corners
} {{signoff/pending row sutau:effort:temperature:hd:tau_ps stands, but nothing under it fails}}

test effort-9.6 {a class left out of the table needs its pending row} {
    sutau::effort::problems [lrange $every_class 1 end] [rings 1 20 21] {} hd $corners
} {{hd tt_025C_1v80 has no inverters_buffers row in the parameter table, and signoff/pending has no row sutau:effort:class:hd:tt_025C_1v80:inverters_buffers}}

# tau and p_inv of hd each given at both corners, every ring within its
# bound
proc rings_of {tau_cold tau_hot p_cold p_hot} {
    set rings {}
    foreach corner {tt_025C_1v80 tt_060C_1v80} tau [list $tau_cold $tau_hot] p_inv [list $p_cold $p_hot] {
        dict set rings [list hd $corner] [dict create kit hd corner $corner tau_ps $tau p_inv $p_inv error_pct 1]
    }
    return $rings
}

test effort-9.7 {tau equal at both corners does not rise} {
    sutau::effort::problems $every_class [rings_of 20 20 0.70 0.71] {} hd $corners
} {{hd tau_ps does not rise from 25 C (20) to 60 C (20), and signoff/pending has no row sutau:effort:temperature:hd:tau_ps}}

test effort-9.8 {p_inv equal at both corners does not rise} {
    sutau::effort::problems $every_class [rings_of 20 21 0.70 0.70] {} hd $corners
} {{hd p_inv does not rise from 25 C (0.70) to 60 C (0.70), and signoff/pending has no row sutau:effort:temperature:hd:p_inv}}

test effort-9.9 {tau and p_inv just above their 25 C values pass} {
    sutau::effort::problems $every_class [rings_of 20 20.001 0.70 0.701] {} hd $corners
} {}

# TABLE FILES

test effort-10.1 {a parameter row goes out and comes back} {
    set row [dict create kit hd corner tt_025C_1v80 temperature 25 cell a21oi_1 pin B1 sense negative_unate edge rise \
        class aoi_oai g 1.5 alpha 2.25 tau 22.1 p_inv 0.68 worst -1.234 slew_min 31 slew_max 52 states "!A1&A2"]
    set path [makeFile [sutau::effort::csv [list $row]] params.csv]
    set read [lindex [sutau::effort::read_csv $path] 0]
    list [dict get $read g] [dict get $read heldout_worst_pct] [dict get $read heldout_slew_max_ps] [dict get $read side_states]
} {1.5000 -1.234 52.00 !A1&A2}

test effort-10.2 {a garbled parameter row fails} -body {
    set path [makeFile "[join [sutau::effort::columns] ,]\nhd,tt_025C_1v80,25,inv_1,A,negative_unate,rise,inverters_buffers,x,1,22,0.7,1,30,40,\"\"" bad.csv]
    sutau::effort::read_csv $path
} -returnCodes error -match glob -result {*: g 'x' is not a number in *}

test effort-10.3 {a table without rows fails} -body {
    sutau::effort::read_csv [makeFile [join [sutau::effort::columns] ,] empty.csv]
} -returnCodes error -match glob -result {*: no parameter rows}

# SECOND SIMULATION OF THE DUMMY LOADS

# A fanout-4 inv_1 chain with one dummy copy and a source of twice its
# current at each stage, against the same chain with three separate
# copies, on the kit's schematic inv_1 at 25 C. The two circuits take
# different time points, which moved the delays by 0.03% when this was
# written; a wrong current gain moves them by several percent.
proc chain_deck {lines path {gain 2}} {
    set netlist [file join $::cases chain_inv.spice]
    set template [sutau::util::read_file [file join $sutau::root templates chain.sp]]
    set circuit [sutau::deck::substitute $template [dict create kit hd corner tt_025C_1v80 chain "test chain" \
        models [sutau::deck::models tt] netlist $netlist temperature 25 vdd 1.8 \
        ramp 6e-11 t1 2e-11 t2 1e-9 gain $gain instances [join $lines \n]]]
    set circuit [string map [list "\n.end\n" "\n.control\ntran 5e-13 2e-9 0 5e-13\nmeas tran rise trig v(s3) val=0.9 fall=1 targ v(s4) val=0.9 rise=1\nmeas tran fall trig v(s3) val=0.9 rise=1 targ v(s4) val=0.9 fall=1\n.endc\n.end\n"] $circuit]
    sutau::util::write_atomic $path $circuit
    set log [sutau::spice::run $path [file dirname $path]]
    return [sutau::spice::parse $log {rise fall} $path]
}

test effort-11.1 {one dummy and a current source load a stage as three dummies do} -body {
    set folder [file join [temporaryDirectory] dummies]
    file delete -force $folder
    set chain [dict create index 0 cell inv_1 pin A sense negative_unate levels {} fanout 4]
    set lumped [chain_deck [sutau::effort::chain_lines $chain hd [file join $cases chain_inv.spice] before 3 after 3] [file join $folder lumped.sp]]
    set lines {}
    for {set stage 1} {$stage <= 8} {incr stage} {
        lappend lines "x$stage s[expr {$stage - 1}] vgnd vgnd vpwr vpwr s$stage sky130_fd_sc_hd__inv_1"
        if {$stage < 8} {
            foreach copy {1 2 3} {
                lappend lines "x${stage}_$copy s$stage vgnd vgnd vpwr vpwr d${stage}_$copy sky130_fd_sc_hd__inv_1"
            }
        }
    }
    set separate [chain_deck $lines [file join $folder separate.sp]]
    set worst 0
    foreach edge {rise fall} {
        set worst [expr {max($worst, abs([dict get $lumped $edge] / [dict get $separate $edge] - 1))}]
    }
    list [expr {$worst < 1e-3}] [expr {[dict get $separate rise] > 5e-11}]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# SIDE STATE OF A CHAIN

# Two states of a21oi_1 B1 on a 2 x 2 grid: the first is slower on the
# rise, the second on the fall, everywhere; a third is slower on both.
proc flat {value} {
    return [list [list $value $value] [list $value $value]]
}
proc state {levels rise fall} {
    return [dict create pin B1 sense negative_unate levels $levels \
        tables [dict create cell_rise [flat $rise] cell_fall [flat $fall] rise_transition [flat 0.05] fall_transition [flat 0.04]]]
}
proc a21oi_source {states} {
    set arcs [list [dict create pin B1 sense negative_unate \
        cell_rise [flat 0.1] cell_fall [flat 0.1] rise_transition [flat 0.05] fall_transition [flat 0.04]]]
    return [dict create a21oi_1 [dict create netlist none grid {slews {0.01 1.0} loads {0.001 0.1}} \
        arcs $arcs states $states capacitances {B1 {rise 0.002 fall 0.002}}]]
}
set table_header [dict merge $header {slew_derate_from_library 1.0}]

test effort-12.1 {rise and fall slowest in different states give two chains a fanout, in state order} {
    set chains [sutau::effort::chains [a21oi_source [list [state {A1 0 A2 1} 0.09 0.05] [state {A1 1 A2 0} 0.06 0.08]]] $table_header]
    list [llength $chains] [lmap chain [lrange $chains 0 1] {dict get $chain levels}]
} {14 {{A1 0 A2 1} {A1 1 A2 0}}}

test effort-12.2 {the same states in the other order} {
    set chains [sutau::effort::chains [a21oi_source [list [state {A1 1 A2 0} 0.06 0.08] [state {A1 0 A2 1} 0.09 0.05]]] $table_header]
    list [llength $chains] [lmap chain [lrange $chains 0 1] {dict get $chain levels}]
} {14 {{A1 0 A2 1} {A1 1 A2 0}}}

test effort-12.3 {a state slowest on both edges gives one chain a fanout, first or last} {
    set slow [state {A1 0 A2 0} 0.12 0.11]
    set other [state {A1 0 A2 1} 0.09 0.05]
    list [lsort -unique [lmap chain [sutau::effort::chains [a21oi_source [list $slow $other]] $table_header] {dict get $chain levels}]] \
        [lsort -unique [lmap chain [sutau::effort::chains [a21oi_source [list $other $slow]] $table_header] {dict get $chain levels}]]
} {{{A1 0 A2 0}} {{A1 0 A2 0}}}

test effort-12.4 {an arc without side-state tables fails} -body {
    sutau::effort::chains [a21oi_source {}] $table_header
} -returnCodes error -result {B1 negative_unate has no side-state table of cell_rise}

# The circuit that serves every fanout keeps its copy at every stage: a
# gain of 2 must load the stage as three copies do, as above, and a gain of
# -1 as no copy at all
test effort-11.2 {a shared circuit loads a stage as three copies at gain 2 and as none at gain -1} -body {
    set folder [file join [temporaryDirectory] shared]
    file delete -force $folder
    set four_chain [dict create index 0 cell inv_1 pin A sense negative_unate levels {} fanout 4]
    set shared_lines [sutau::effort::chain_lines $four_chain hd [file join $cases chain_inv.spice] before 3 after 3 shared 1]
    set gain_two [chain_deck $shared_lines [file join $folder four.sp] 2]
    set gain_less [chain_deck $shared_lines [file join $folder one.sp] -1]
    set lumped [chain_deck [sutau::effort::chain_lines $four_chain hd [file join $cases chain_inv.spice] before 3 after 3] [file join $folder lumped.sp]]
    set no_copy [chain_deck [sutau::effort::chain_lines [dict replace $four_chain fanout 1] hd [file join $cases chain_inv.spice] before 3 after 3] [file join $folder alone.sp]]
    set worst 0
    foreach edge {rise fall} {
        set worst [expr {max($worst, abs([dict get $gain_two $edge] / [dict get $lumped $edge] - 1), abs([dict get $gain_less $edge] / [dict get $no_copy $edge] - 1))}]
    }
    list [expr {$worst < 2e-3}] [expr {[dict get $gain_two rise] > 1.5 * [dict get $gain_less rise]}] \
        [llength [lsearch -all -regexp $shared_lines {^f0_\d+ s\d+ 0 v0_\d+ 'gain'$}]]
} -cleanup {
    file delete -force $folder
} -result {1 1 7}

# MEASUREMENT LINES

test effort-13.1 {an inverting chain times its rise from a falling stage-three output} {
    set chain [dict create index 5 cell inv_1 pin A sense negative_unate levels {} fanout 2]
    set timing {ramp 5e-11 t1 2e-11 t2 1e-9 stop 2e-9 step 1e-12}
    lsearch -all -inline -regexp [sutau::effort::run_lines $chain $timing $header 1.8 chain.sp] {^meas tran c[rf]_}
} {{meas tran cr_5 trig v(s3) val=0.9 fall=1 targ v(s4) val=0.9 rise=1} {meas tran cf_5 trig v(s3) val=0.9 rise=1 targ v(s4) val=0.9 fall=1}}

test effort-13.2 {a non-inverting chain times each edge from the same edge} {
    set chain [dict create index 0 cell buf_1 pin A sense positive_unate levels {} fanout 2]
    set timing {ramp 5e-11 t1 2e-11 t2 1e-9 stop 2e-9 step 1e-12}
    lsearch -all -inline -regexp [sutau::effort::run_lines $chain $timing $header 1.8 chain.sp] {^meas tran c[rf]_}
} {{meas tran cr_0 trig v(s3) val=0.9 rise=1 targ v(s4) val=0.9 rise=1} {meas tran cf_0 trig v(s3) val=0.9 fall=1 targ v(s4) val=0.9 fall=1}}

test effort-13.3 {a non-inverting chain must end low at stage five} -body {
    set chain [dict create index 0 cell buf_1 pin A sense positive_unate levels {} fanout 1]
    sutau::effort::measured [list $chain] {cr_0 4e-11 cf_0 4e-11 ir_0 2e-11 if_0 2e-11 sa_0 1.8 sb_0 1.8} $header 1.8 case
} -returnCodes error -result {case: chain 0 (buf_1 A, fanout 1) stands at 1.8 V in sb_0, not settled at 0.0 V}

# CHAIN SHAPE

set inv [dict create index 0 cell inv_1 pin A sense negative_unate levels {} fanout 2]
set inv_timing {ramp 5e-11 t1 2e-11 t2 1e-9 stop 2e-9 step 1e-12}

proc stage_nodes {lines} {
    lmap line [lsearch -all -inline -regexp $lines {^x0_\d+ }] {lindex $line end-1}
}

test effort-14.1 {three stages before and after: seven stages, a last copy and stage four measured} {
    set lines [sutau::effort::chain_lines $inv hd [file join $cases chain_inv.spice] before 3 after 3]
    list [stage_nodes $lines] [lsearch -all -inline -regexp [sutau::effort::run_lines $inv $inv_timing $header 1.8 chain.sp before 3 after 3] {^meas tran (cr|sa|sb)_}]
} {{s1 s2 s3 s4 s5 s6 s7 s8} {{meas tran cr_0 trig v(s3) val=0.9 fall=1 targ v(s4) val=0.9 rise=1} {meas tran sa_0 find v(s4) at=1e-09} {meas tran sb_0 find v(s5) at=1.99e-09}}}

test effort-14.2 {the default chain has three stages before the measured one and one after} {
    set netlist [file join $cases chain_inv.spice]
    list [stage_nodes [sutau::effort::chain_lines $inv hd $netlist]] \
        [expr {[sutau::effort::chain_lines $inv hd $netlist before 3 after 1] eq [sutau::effort::chain_lines $inv hd $netlist]}] \
        [expr {[sutau::effort::run_lines $inv $inv_timing $header 1.8 chain.sp before 3 after 1] eq [sutau::effort::run_lines $inv $inv_timing $header 1.8 chain.sp]}] \
        [expr {[sutau::effort::timing {slew 0.05 delay 3e-11 fast_edge 4e-11 slow_edge 6e-11} $header before 3 after 1]
            eq [sutau::effort::timing {slew 0.05 delay 3e-11 fast_edge 4e-11 slow_edge 6e-11} $header]}]
} {{s1 s2 s3 s4 s5 s6} 1 1 1}

test effort-14.3 {one stage before and after: three stages, a last copy and stage two measured} {
    set lines [sutau::effort::chain_lines $inv hd [file join $cases chain_inv.spice] before 1 after 1]
    list [stage_nodes $lines] [llength [lsearch -all -regexp $lines {^x0_\d+_dummy}]] \
        [lsearch -all -inline -regexp [sutau::effort::run_lines $inv $inv_timing $header 1.8 chain.sp before 1 after 1] {^meas tran (cr|if|sa|sb)_}]
} {{s1 s2 s3 s4} 3 {{meas tran cr_0 trig v(s1) val=0.9 fall=1 targ v(s2) val=0.9 rise=1} {meas tran if_0 trig v(s1) val=0.36000000000000004 rise=1 targ v(s1) val=1.4400000000000002 rise=1} {meas tran sa_0 find v(s2) at=1e-09} {meas tran sb_0 find v(s3) at=1.99e-09}}}

# A 0.03 ns slew at 20 to 80% is a 50 ps ramp, so with a 10 ps delay and
# a 12 ps slow edge the second edge comes at 20 + 50 + 1.3 (4 x 10 + 12) =
# 137.6 ps with three stages before the measured one and 20 + 50 + 1.3
# (2 x 10 + 12) = 111.6 ps with one.
test effort-14.4 {the second edge waits for the measured stage} {
    set estimate {slew 0.03 delay 1e-11 fast_edge 8e-12 slow_edge 1.2e-11}
    lmap shape {{before 3 after 3} {before 1 after 1}} {format %.4g [dict get [sutau::effort::timing $estimate $header {*}$shape] t2]}
} {1.376e-10 1.116e-10}

test effort-14.5 {an inverting chain measured at stage three settles low, then low at stage four} {
    set chain [lindex [sutau::effort::measured $one [dict merge $good {sa_0 0.01 sb_0 0.02}] $header 1.8 case before 2 after 1] 0]
    format %.3f [dict get $chain rise]
} 44.000

test effort-14.6 {stage three of an inverting chain left at the supply fails} -body {
    sutau::effort::measured $one $good $header 1.8 case before 2 after 2
} -returnCodes error -result {case: chain 0 (inv_1 A, fanout 1) stands at 1.8 V in sa_0, not settled at 0.0 V}

test effort-14.7 {a chain without a stage after the measured one fails} -body {
    sutau::effort::chain_lines $inv hd [file join $cases chain_inv.spice] before 2 after 0
} -returnCodes error -result {a chain needs at least one stage after the measured one, not '0'}

# CHAIN STAGE STUDY

test effort-15.1 {0.49% and 0.51 ps over 100 ps is within, 0.51% is past} {
    lmap value {100.49 100.51 99.51 99.49} {dict get [sutau::chainstudy::difference $value 100] within}
} {1 0 1 0}

test effort-15.2 {0.19 ps over 20 ps is within, 0.21 ps is past} {
    lmap value {20.19 20.21 19.81 19.79} {dict get [sutau::chainstudy::difference $value 20] within}
} {1 0 1 0}

test effort-15.3 {a difference is signed in ps and percent} {
    set difference [sutau::chainstudy::difference 99 100]
    list [format %.3f [dict get $difference ps]] [format %.3f [dict get $difference pct]] [format %.3f [dict get $difference share]]
} {-1.000 -1.000 2.000}

proc study_row {cell value reference} {
    return [dict merge [dict create cell $cell] [sutau::chainstudy::difference $value $reference]]
}

test effort-15.4 {the worst row, greater share first} {
    dict get [sutau::chainstudy::worst [list [study_row inv_1 99.4 100] [study_row nand2_1 100.3 100]]] cell
} inv_1

test effort-15.5 {the worst row, greater share second} {
    dict get [sutau::chainstudy::worst [list [study_row nand2_1 100.3 100] [study_row inv_1 99.4 100]]] cell
} inv_1

test effort-15.6 {the cheapest passing candidate, in either order, and the reference when none passes} {
    set cheap {{1 1} {outside 0 cpu 10.0} {2 1} {outside 0 cpu 12.0} {2 2} {outside 3 cpu 9.0}}
    set dear {{2 2} {outside 3 cpu 9.0} {2 1} {outside 0 cpu 12.0} {1 1} {outside 0 cpu 10.0}}
    list [sutau::chainstudy::adopted $cheap] [sutau::chainstudy::adopted $dear] [sutau::chainstudy::adopted {{1 1} {outside 1 cpu 1.0}}]
} {{1 1} {1 1} {3 3}}

set study_deck "* hd tt_025C_1v80 effort chains of inv_1, 3 stages at fanouts 1\n* chain 0: inv_1 A negative_unate, no side input, fanout 1\n"

test effort-15.7 {the study reads delays of a settled chain} {
    set chain [lindex [sutau::chainstudy::delays $study_deck {cr_0 4.4e-11 cf_0 3.1e-11 ir_0 2.1e-11 if_0 4.0e-11 sa_0 1.8 sb_0 1.8} $header 1.8 {1 1} case] 0]
    list [format %.3f [dict get $chain rise]] [format %.3f [dict get $chain fall]]
} {44.000 31.000}

test effort-15.8 {a missing measurement fails the study} -body {
    sutau::chainstudy::delays $study_deck {cr_0 4.4e-11 ir_0 2.1e-11 if_0 4.0e-11 sa_0 1.8 sb_0 1.8} $header 1.8 {1 1} case
} -returnCodes error -result {case: chain measurement cf_0 is missing}

test effort-15.9 {a garbled measurement fails the study} -body {
    sutau::chainstudy::delays $study_deck {cr_0 4.4e-11 cf_0 3.1e-1x ir_0 2.1e-11 if_0 4.0e-11 sa_0 1.8 sb_0 1.8} $header 1.8 {1 1} case
} -returnCodes error -result {case: chain measurement cf_0 is '3.1e-1x', not a number}

test effort-15.10 {a garbled delay fails the comparison} -body {
    sutau::chainstudy::difference failed 100
} -returnCodes error -result {delay 'failed' is not a number}

test effort-15.11 {a candidate chain of another fanout fails the comparison} -body {
    set reference [list [dict merge [lindex $one 0] {rise 44 fall 31}]]
    set candidate [list [dict merge [lindex $one 0] {fanout 2 rise 44 fall 31}]]
    sutau::chainstudy::compare $reference $candidate case
} -returnCodes error -result {case: chain 0 has fanout 2, the reference 1}

test effort-15.12 {a candidate with a chain missing fails the comparison} -body {
    set reference [list [dict merge [lindex $one 0] {rise 44 fall 31}]]
    sutau::chainstudy::compare $reference {} case
} -returnCodes error -result {case: 0 chains against 1 in the reference}

test effort-15.13 {the load-only deck still reads every circuit} {
    sutau::chainstudy::load_only "* title\n.control\nsource a.sp\ntran 1e-12 1e-9 0 1e-12\nmeas tran cr_0 find v(s1) at=1e-9\ndestroy all\nremcirc\n.endc"
} "* title\n.control\nsource a.sp\ndestroy all\nremcirc\nquit 0\n.endc"

test effort-15.14 {a failed run fails the workers once the others finish} -body {
    sutau::chainstudy::pool [list {echo first} {sh -c {echo broken; exit 3}} {echo third}] 2
} -returnCodes error -result {1 of 3 runs failed: sh -c {echo broken; exit 3}: broken}

test effort-15.15 {workers give their outputs in command order} {
    lmap output [sutau::chainstudy::pool [list {sh -c {sleep 0.2; echo slow}} {echo quick}] 2] {string trim $output}
} {slow quick}

test effort-15.16 {a garbled time record fails} -body {
    sutau::chainstudy::read_time [makeFile "Command terminated by signal 9" time.txt]
} -returnCodes error -match glob -result {*: cannot read a time from 'Command terminated by signal 9'}

cleanupTests
