package require tcltest
namespace import ::tcltest::*
package require sutau

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases standby]

proc case_text {name} {
    return [sutau::util::read_file [file join $::cases $name]]
}

proc case_netlist {name} {
    return [sutau::predict::netlist [case_text $name] $name]
}

# pair.lib with its @ names replaced by POWERS
proc pair_cells {powers} {
    set map {}
    dict for {name value} $powers {
        lappend map @$name@ $value
    }
    return [sutau::standby::liberty_states [string map $map [case_text pair.lib]] pair.lib]
}

proc extremes {netlist cells} {
    set model [sutau::standby::model [case_netlist $netlist] $cells]
    return [list [sutau::standby::extreme $model least] [sutau::standby::extreme $model most]]
}

proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# THREE GATES

# three.v: first = inv_1(a), second = nand2_1(first, b), third =
# nor2_1(second, c), under the made-up powers of three.lib (nW):
#   inv_1    !A 0.011, A 0.023
#   nand2_1  !A!B 0.005, !AB 0.007, A!B 0.013, AB 0.031
#   nor2_1   !A!B 0.041, !AB 0.017, A!B 0.019, AB 0.003
# Vector abc, each gate's state and the sum:
#   000  inv !A, nand A!B, nor A!B   0.011 + 0.013 + 0.019 = 0.043
#   001  inv !A, nand A!B, nor AB    0.011 + 0.013 + 0.003 = 0.027
#   010  inv !A, nand AB, nor !A!B   0.011 + 0.031 + 0.041 = 0.083
#   011  inv !A, nand AB, nor !AB    0.011 + 0.031 + 0.017 = 0.059
#   100  inv A, nand !A!B, nor A!B   0.023 + 0.005 + 0.019 = 0.047
#   101  inv A, nand !A!B, nor AB    0.023 + 0.005 + 0.003 = 0.031
#   110  inv A, nand !AB, nor A!B    0.023 + 0.007 + 0.019 = 0.049
#   111  inv A, nand !AB, nor AB     0.023 + 0.007 + 0.003 = 0.033
proc three_case {} {
    set cells [sutau::standby::liberty_states [case_text three.lib] three.lib]
    return [list [sutau::standby::model [case_netlist three.v] $cells] $cells]
}

test standby-1.1 {the standby sum of every vector of three gates, as worked out by hand} {
    lassign [three_case] model cells
    lmap vector {0 1 2 3 4 5 6 7} {format %.3f [sutau::standby::power $model $cells $vector]}
} {0.043 0.027 0.083 0.059 0.047 0.031 0.049 0.033}

test standby-1.2 {the bit planes hold the same sums exactly} {
    lassign [three_case] model cells
    lmap vector {0 1 2 3 4 5 6 7} {sutau::standby::exact_power $model $vector}
} {43e-3 27e-3 83e-3 59e-3 47e-3 31e-3 49e-3 33e-3}

test standby-1.3 {the least leaky vector is 001 and the most leaky 010} {
    lassign [three_case] model cells
    list [sutau::standby::extreme $model least] [sutau::standby::extreme $model most]
} {1 2}

test standby-1.4 {the eight vectors and their inputs in port order} {
    lassign [three_case] model cells
    set vectors [sutau::standby::vectors $model]
    list $vectors [sutau::standby::inputs_text [dict get $model ports] [dict get $vectors least]]
} {{least 1 most 2 fixed1 0 fixed2 7 fixed3 5 fixed4 2 fixed5 6 fixed6 1} {a=0 b=0 c=1}}

test standby-1.5 {the fixed vectors of the boundary logic's 17 inputs} {
    sutau::standby::fixed_vectors 17
} {0 131071 87381 43690 130816 255}

test standby-1.6 {the net values of every vector follow the gates' functions} {
    lassign [three_case] model cells
    set wrong {}
    for {set vector 0} {$vector < 8} {incr vector} {
        lassign [sutau::util::bits $vector 3] a b c
        set an [expr {!$a}]
        set n2 [expr {!($an && $b)}]
        set y [expr {!($n2 || $c)}]
        foreach net {an n2 y} {
            if {(([dict get $model values $net] >> $vector) & 1) != [set $net]} {
                lappend wrong "$net at $vector"
            }
        }
    }
    set wrong
} {}

# LEAST AND MOST

test standby-2.1 {unequal powers: the cheaper input level is the least leaky} {
    extremes inverter.v [pair_cells {A0 0.002 A1 0.009 A0B0 1 A0B1 1 A1B0 1 A1B1 1}]
} {0 1}

test standby-2.2 {unequal powers in the other order} {
    extremes inverter.v [pair_cells {A0 0.009 A1 0.002 A0B0 1 A0B1 1 A1B0 1 A1B1 1}]
} {1 0}

test standby-2.3 {a power just below the other is picked, in both orders} {
    list [extremes inverter.v [pair_cells {A0 0.0050001 A1 0.005 A0B0 1 A0B1 1 A1B0 1 A1B1 1}]] \
        [extremes inverter.v [pair_cells {A0 0.005 A1 0.0050001 A0B0 1 A0B1 1 A1B0 1 A1B1 1}]]
} {{1 0} {0 1}}

test standby-2.4 {equal powers go to the lower vector number, least and most} {
    extremes nand.v [pair_cells {A0 1 A1 1 A0B0 0.02 A0B1 0.05 A1B0 5e-2 A1B1 2e-2}]
} {0 1}

test standby-2.5 {equal powers the other way round} {
    extremes nand.v [pair_cells {A0 1 A1 1 A0B0 0.05 A0B1 0.02 A1B0 2e-2 A1B1 5e-2}]
} {1 0}

# STATE TABLE

test standby-3.1 {a cell without a leakage group for one vector fails, naming both} {
    error_of {sutau::standby::liberty_states [case_text missing.lib] missing.lib}
} {missing.lib: sky130_fd_sc_hd__nor2_1 has no leakage group for A&B}

test standby-3.2 {a garbled leakage value fails} {
    error_of {pair_cells {A0 0.002 A1 0.0x9 A0B0 1 A0B1 1 A1B0 1 A1B1 1}}
} {pair.lib: sky130_fd_sc_hd__inv_1 A: leakage '0.0x9' is not a non-negative number}

test standby-3.3 {a when that leaves an input out fails} {
    error_of {sutau::standby::liberty_states [string map {{"!A&!B"} {"!A"}} [case_text three.lib]] three.lib}
} {three.lib: sky130_fd_sc_hd__nand2_1: when '!A' does not name every input of A B}

test standby-3.4 {powers in pW are taken to nW} {
    set cells [sutau::standby::liberty_states [string map {1nW 1pW} [case_text three.lib]] three.lib]
    list [dict get $cells sky130_fd_sc_hd__inv_1 powers 1 nw] [dict get $cells sky130_fd_sc_hd__inv_1 powers 1 exact]
} {2.3e-5 {23 -6}}

test standby-3.5 {a netlist cell that the library does not hold fails} {
    error_of {sutau::standby::model [case_netlist three.v] [pair_cells {A0 1 A1 1 A0B0 1 A0B1 1 A1B0 1 A1B1 1}]}
} {instance third is a sky130_fd_sc_hd__nor2_1, which the library does not hold}

test standby-3.6 {every function of the cell table, read from Liberty, matches the table at every level} {
    set wrong {}
    foreach cell [sutau::cells::names] {
        set inputs [sutau::cells::inputs $cell]
        set count [llength $inputs]
        set size [expr {1 << $count}]
        set mask [expr {(1 << $size) - 1}]
        set values {}
        foreach pin $inputs pattern [sutau::standby::input_patterns $count] {
            lappend values $pin $pattern
        }
        set expression [sutau::standby::function_expression [sutau::cells::function $cell] $inputs]
        set result [sutau::standby::evaluate $expression $values $mask]
        for {set vector 0} {$vector < $size} {incr vector} {
            set levels {}
            foreach pin $inputs level [sutau::util::bits $vector $count] {
                lappend levels $pin $level
            }
            if {(($result >> $vector) & 1) != [sutau::cells::evaluate [sutau::cells::function $cell] $levels]} {
                lappend wrong "$cell $levels"
            }
        }
    }
    set wrong
} {}

test standby-3.7 {Liberty order: ^ before &, & before |, a space and ' as and and not} {
    set values [list A [expr {0b1100}] B [expr {0b1010}] C [expr {0b0110}]]
    lmap function {{A|B&C} {A^B&C} {A B'} {!A+B*C}} {
        format %04b [sutau::standby::evaluate [sutau::standby::function_expression $function {A B C}] $values 15]
    }
} {1110 0110 0100 0011}

# OPERATING POINTS

proc three_deck {} {
    lassign [three_case] model cells
    set file [file join $::cases cells.spice]
    set netlists [dict create sky130_fd_sc_hd__inv_1 $file sky130_fd_sc_hd__nand2_1 $file sky130_fd_sc_hd__nor2_1 $file]
    return [sutau::standby::deck_text hd tt_025C_1v80 [case_netlist three.v] $netlists [sutau::standby::vectors $model]]
}

test standby-4.1 {every vector sets all inputs, resets, then sets gmin before each operating point} {
    set lines [split [three_deck] \n]
    set start [lsearch -exact $lines "* most: vector 2"]
    join [lrange $lines $start [expr {$start + 14}]] \n
} {* most: vector 2
alterparam level_0=0
alterparam level_1=1.8
alterparam level_2=0
reset
option gmin=1e-18
op
let most_ga = -(i(vpwr) + i(vpb))
print most_ga
option gmin=1e-19
op
let most_gb = -(i(vpwr) + i(vpb))
print most_gb
destroy all
* fixed1: vector 0}

test standby-4.2 {supplies and cells of the deck} {
    set lines [split [three_deck] \n]
    lmap line $lines {if {[regexp {^(v|x)} $line]} {set line} else continue}
} {{vpwr vpwr 0 1.8} {vpb vpb 0 1.8} {vgnd vgnd 0 0} {vnb vnb 0 0} {vin_0 n_a 0 dc {level_0}} {vin_1 n_b 0 dc {level_1}} {vin_2 n_c 0 dc {level_2}} {xfirst n_a vgnd vnb vpb vpwr n_an sky130_fd_sc_hd__inv_1} {xsecond n_an n_b vgnd vnb vpb vpwr n_n2 sky130_fd_sc_hd__nand2_1} {xthird n_n2 n_c vgnd vnb vpb vpwr n_y sky130_fd_sc_hd__nor2_1}}

test standby-4.3 {a run's log gives the power of every vector at the lower gmin} {
    set names [sutau::spice::expected_names [three_deck]]
    set values [sutau::spice::parse [case_text run.txt] $names run.log]
    lassign [three_case] model cells
    set powers [sutau::standby::measured $values [sutau::standby::vectors $model] 1.8 run.log]
    list [llength $names] [format %.6g [dict get $powers most nw]]
} {16 0.00602679}

test standby-4.4 {a garbled operating-point line fails} {
    set names [sutau::spice::expected_names [three_deck]]
    error_of {sutau::spice::parse [case_text garbled.txt] $names garbled.log}
} {garbled.log: 1 measurements failed: most_gb (3.3482l6e-12)}

test standby-4.5 {a missing operating point fails, naming the vector} {
    error_of {sutau::standby::measured {least_ga 1e-12} {least 5} 1.8 run.log}
} {run.log: no supply current of least (vector 5) at gmin 1e-19}

test standby-4.6 {a supply current that is not positive fails} {
    error_of {sutau::standby::measured {least_ga 1e-12 least_gb -1e-12} {least 5} 1.8 run.log}
} {run.log: the supply current of least (vector 5) at gmin 1e-19 is '-1e-12', not a positive number}

# GMIN AND MODEL LIMITS

test standby-5.1 {two gmins just within 1% pass, from above and below} {
    list [dict get [sutau::standby::measured {least_ga 1.0099e-12 least_gb 1e-12} {least 5} 1.8 run.log] least nw] \
        [dict get [sutau::standby::measured {least_ga 0.9901e-12 least_gb 1e-12} {least 5} 1.8 run.log] least nw]
} {0.0018 0.0018}

test standby-5.2 {two gmins just past 1% fail, naming the vector} {
    error_of {sutau::standby::measured {least_ga 1.0101e-12 least_gb 1e-12} {least 5} 1.8 run.log}
} {run.log: least (vector 5) draws 1.0101e-12 A at gmin 1e-18 and 1e-12 A at gmin 1e-19, 1.010% apart, past 1%}

test standby-5.3 {two gmins just past 1% the other way fail} {
    string match {*9.899e-13 A at gmin 1e-18*1.010% apart, past 1%} [error_of {sutau::standby::measured {least_ga 0.9899e-12 least_gb 1e-12} {least 5} 1.8 run.log}]
} 1

proc model_rows {model ngspice} {
    return [sutau::standby::rows hd tt_025C_1v80 [list [list most 2 {a=0 b=1 c=0} $model]] [dict create most [dict create nw $ngspice]]]
}

test standby-5.4 {a model just within 5% of ngspice passes, above and below} {
    list [sutau::standby::misses [model_rows 1.0499 1.0]] [sutau::standby::misses [model_rows 0.9501 1.0]]
} {{} {}}

test standby-5.5 {a model just past 5% fails with the vector and both figures} {
    sutau::standby::misses [model_rows 1.0501 1.0]
} {{hd tt_025C_1v80 most vector 2 (a=0 b=1 c=0): model 1.0501 nW, ngspice 1 nW, +5.01% past 5%}}

test standby-5.6 {a model just past 5% below fails} {
    sutau::standby::misses [model_rows 0.9499 1.0]
} {{hd tt_025C_1v80 most vector 2 (a=0 b=1 c=0): model 0.9499 nW, ngspice 1 nW, -5.01% past 5%}}

cleanupTests
