package require tcltest
namespace import ::tcltest::*
package require sutau

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.stepcheck.[pid]]
file mkdir $scratch

# LIMITS

test stepcheck-1.1 {the corners and the middle of a grid} {
    sutau::stepcheck::corners {slews {0.01 0.1 1.5} loads {0.0005 0.001 0.01 0.07}}
} {{2 0} {0 3} {2 3} {0 0} {1 1}}

test stepcheck-1.1a {names of the benchmark points, and a point off the list fails} -body {
    set grid {slews {0.01 0.1 1.5} loads {0.0005 0.001 0.01 0.07}}
    list [sutau::stepcheck::place 2 0 $grid] [sutau::stepcheck::place 0 3 $grid] [sutau::stepcheck::place 1 1 $grid] \
        [sutau::stepcheck::place 1 2 $grid]
} -returnCodes error -result {grid point 1 2 is not one of the benchmark}

test stepcheck-1.2 {just inside and just past 0.5% where 0.2 ps is smaller} {
    list [sutau::stepcheck::within 100.49e-12 100e-12 0.5 0.2] [sutau::stepcheck::within 100.51e-12 100e-12 0.5 0.2] \
        [sutau::stepcheck::within 99.49e-12 100e-12 0.5 0.2]
} {1 0 0}

test stepcheck-1.3 {just inside and just past 0.2 ps where 0.5% is smaller} {
    list [sutau::stepcheck::within 10.19e-12 10e-12 0.5 0.2] [sutau::stepcheck::within 10.21e-12 10e-12 0.5 0.2] \
        [sutau::stepcheck::within 9.79e-12 10e-12 0.5 0.2]
} {1 0 0}

# REFERENCE

test stepcheck-2.1 {the reference is the finer of the first two halvings that agree} {
    sutau::stepcheck::reference [list {cr_0_1_0 100e-12 rt_0_1_0 50e-12} {cr_0_1_0 101e-12 rt_0_1_0 50.5e-12} \
        {cr_0_1_0 101.3e-12 rt_0_1_0 50.6e-12} {cr_0_1_0 101.31e-12 rt_0_1_0 50.601e-12}] case
} {3 {cr_0_1_0 101.31e-12 rt_0_1_0 50.601e-12}}

test stepcheck-2.2 {one figure that has not settled holds the others} {
    lindex [sutau::stepcheck::reference [list {cr_0_1_0 100e-12 rt_0_1_0 50e-12} {cr_0_1_0 100e-12 rt_0_1_0 52e-12} \
        {cr_0_1_0 100e-12 rt_0_1_0 52.001e-12}] case] 0
} 2

test stepcheck-2.3 {figures that never settle fail} -body {
    sutau::stepcheck::reference [list {cr_0_1_0 100e-12} {cr_0_1_0 110e-12} {cr_0_1_0 120e-12}] "hd inv_1"
} -returnCodes error -result {hd inv_1: figures did not settle in 2 halvings}

test stepcheck-2.4 {a halving that measured other figures fails} -body {
    sutau::stepcheck::reference [list {cr_0_1_0 100e-12} {cf_0_1_0 100e-12}] "hd inv_1"
} -returnCodes error -result {hd inv_1: halving 1 measured other figures than the one before}

# FIGURES

test stepcheck-3.1 {delays and transitions are kept, settled levels are not} {
    sutau::stepcheck::figures {cr_0_6_0 1.2e-10 rt_0_6_0 3e-11 sa_0_6_0 1.79 cf_1_0_6 2e-10 ft_1_0_6 9e-10 sb_1_0_6 0.01} case
} {cr_0_6_0 1.2e-10 rt_0_6_0 3e-11 cf_1_0_6 2e-10 ft_1_0_6 9e-10}

test stepcheck-3.2 {a garbled time fails} -body {
    sutau::stepcheck::figures {cr_0_6_0 failed} case.sp
} -returnCodes error -result {case.sp: cr_0_6_0 is failed, not a time}

test stepcheck-3.2a {a negative delay is kept, a negative transition fails} -body {
    sutau::stepcheck::figures {cf_0_6_0 -1.7e-11 ft_0_6_0 -2e-12} case.sp
} -returnCodes error -result {case.sp: transition ft_0_6_0 is -2e-12, not a positive time}

test stepcheck-3.2b {a negative delay is a figure, and its difference keeps the sign of the change} {
    set figures [sutau::stepcheck::figures {cf_0_6_0 -1.7e-11} case.sp]
    lmap value [lindex [sutau::stepcheck::compare $figures {cf_0_6_0 -1.6e-11} case] 0] {
        expr {[string is double $value] ? [format %.6g $value] : $value}
    }
} {cf_0_6_0 -1.7e-11 -1.6e-11 -6.25 -1 0}

test stepcheck-3.3 {a deck without delays fails} -body {
    sutau::stepcheck::figures {sa_0_6_0 1.79} case.sp
} -returnCodes error -result {case.sp: no delay or transition measured}

test stepcheck-3.4 {differences against the reference, by hand: 101 ps against 100 ps is +1% and +1 ps} {
    lmap value [lindex [sutau::stepcheck::compare {cr_0_1_0 101e-12} {cr_0_1_0 100e-12} case] 0] {
        expr {[string is double $value] ? [format %.6g $value] : $value}
    }
} {cr_0_1_0 1.01e-10 1e-10 1 1 0}

test stepcheck-3.5 {a figure missing from a coarser cap fails} -body {
    sutau::stepcheck::compare {cr_0_1_0 101e-12} {cr_0_1_0 100e-12 rt_0_1_0 50e-12} "hd inv_1"
} -returnCodes error -result {hd inv_1: rt_0_1_0 is missing}

test stepcheck-3.6 {the worst row, whichever comes first} {
    set small {cr_0_1_0 1 1 0.1 0.1 1}
    set large {rt_0_1_0 1 1 -0.4 -1.5 1}
    list [lindex [sutau::stepcheck::worst [list $small $large]] 0] [lindex [sutau::stepcheck::worst [list $large $small]] 0]
} {rt_0_1_0 rt_0_1_0}

test stepcheck-3.7 {the share of the bound is the smaller of the two, as either bound passes a figure} {
    set slow {cr_0_1_0 1 1 0.4 0.19 1}
    set fast {rt_0_1_0 1 1 0.3 0.3 1}
    list [lindex [sutau::stepcheck::worst [list $slow $fast]] 0] [lindex [sutau::stepcheck::worst [list $fast $slow]] 0]
} {cr_0_1_0 cr_0_1_0}

# REPORT

proc table {name lines} {
    set path [file join $::scratch $name.csv]
    sutau::util::write_atomic $path "flavour,kit,cell,corner,point,divisor,reference_divisor,figure,value_ps,reference_ps,difference_pct,difference_ps,pass\n[join $lines \n]\n"
    return $path
}

test stepcheck-4.1 {only product-cap figures outside the bound count as misses} {
    set path [table counted {
        extracted,hd,inv_1,tt_060C_1v80,slow-small,40,160,cr_0_6_0,100.0,100.1,-0.1,-0.1,1
        extracted,hd,inv_1,tt_060C_1v80,slow-small,40,160,cf_0_0_6,100.0,101.0,-0.99,-1.0,0
        extracted,hd,inv_1,tt_060C_1v80,slow-small,20,160,cr_0_6_0,100.0,103.0,-2.9,-3.0,0
        extracted,hd,inv_1,tt_060C_1v80,slow-small,20,160,cf_0_0_6,100.0,101.0,-0.99,-1.0,0
        extracted,hd,inv_1,tt_060C_1v80,slow-small,10,160,cr_0_6_0,100.0,103.0,-2.9,-3.0,0
        extracted,hd,inv_1,tt_060C_1v80,slow-small,10,160,cf_0_0_6,100.0,101.0,-0.99,-1.0,0
    }]
    lindex [sutau::stepcheck::report [sutau::stepcheck::read_rows [list $path]]] 1
} 1

test stepcheck-4.2 {a garbled line fails with the file named} -body {
    sutau::stepcheck::read_rows [list [table garbled {extracted,hd,inv_1,tt_060C_1v80,slow-small,40,160,cr_0_6_0,100.0,abc,-0.1,-0.1,1}]]
} -returnCodes error -match glob -result {*garbled.csv: garbled line 2: extracted,hd,inv_1,tt_060C_1v80,slow-small,40,160,cr_0_6_0,100.0,abc,-0.1,-0.1,1}

test stepcheck-4.3 {a table without figures fails} -body {
    sutau::stepcheck::read_rows [list [table empty {}]]
} -returnCodes error -match glob -result {*empty.csv: no figures}

test stepcheck-4.4 {a missing table fails} -body {
    sutau::stepcheck::read_rows [list [file join $scratch absent.csv]]
} -returnCodes error -match glob -result {cannot read *absent.csv}

file delete -force $scratch
cleanupTests
