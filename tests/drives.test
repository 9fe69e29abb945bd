package require tcltest
namespace import ::tcltest::*
package require sutau

set cases [file join [file dirname [file normalize [info script]]] cases drives]
set library [file join $cases lib extracted hd tt_025C_1v80]

proc row {cell pin edge g alpha args} {
    return [dict merge [dict create kit hd corner tt_025C_1v80 cell $cell related_pin $pin sense negative_unate \
        edge $edge g $g alpha $alpha tau_ps 20.000 p_inv 0.7500] $args]
}

proc rounded {rows args} {
    lmap row $rows {
        lmap name $args {
            if {[dict exists $row $name]} {format %.6f [dict get $row $name]} else {string cat -}
        }
    }
}

# NAMES

test drives-1.1 {size, kind and _1 cell of a variant} {
    list [sutau::drives::size nand2_4] [sutau::drives::kind o22ai_2] [sutau::drives::unit nand2_4] [sutau::drives::unit mux2i_2]
} {4 o22ai nand2_1 mux2i_1}

test drives-1.2 {a name without a size fails} -body {
    sutau::drives::size nand2
} -returnCodes error -result {cell name nand2 has no drive size}

test drives-1.3 {size 0, just below the least, fails} -body {
    sutau::drives::unit nand2_0
} -returnCodes error -result {cell name nand2_0 has no drive size}

test drives-1.4 {a size that is no number fails} -body {
    sutau::drives::size nand2_x
} -returnCodes error -result {cell name nand2_x has no drive size}

test drives-1.5 {only the larger sizes of the seven kinds are variants} {
    lmap cell {nand2_1 nand2_2 xnor2_4 inv_2 inv_8 buf_1} {sutau::drives::variant $cell}
} {0 1 1 0 0 0}

# EFFORT

set units [list [row nand2_1 A rise 0.96 1.12] [row nand2_1 B rise 1.0 1.0] [row inv_1 A rise 1.19 1.15]]

# A: g and alpha both 1.25 times, so the delay too. B at h = 1:
# (1.1 + 1.5 x 0.75) / (1 + 0.75) = 1.271429; at h = 4: 5.525 / 4.75 = 1.163158.
test drives-2.1 {g, alpha and delay ratios of a _2 variant against its _1 arcs} {
    rounded [sutau::drives::effort [concat $units [list [row nand2_2 A rise 1.2 1.4] [row nand2_2 B rise 1.1 1.5]]]] \
        g_ratio alpha_ratio delay_ratio_1 delay_ratio_4
} {{1.250000 1.250000 1.250000 1.250000} {1.100000 1.500000 1.271429 1.163158}}

test drives-2.2 {a variant arc without its _1 arc is a row of its own} {
    set rows [sutau::drives::effort [concat $units [list [row nand2_2 B fall 0.9 0.9] [row nand2_2 A rise 1.2 1.4]]]]
    lmap row $rows {list [dict get $row cell] [dict get $row where] [dict get $row missing] [dict exists $row g_ratio]}
} {{nand2_2 {B fall} 1 0} {nand2_2 {A rise} 0 1}}

test drives-2.3 {the _1 arc of another kit or sense does not stand in} {
    set rows [sutau::drives::effort [concat $units [list [row nand2_2 A rise 1.2 1.4 kit hdll] \
        [row nand2_2 A rise 1.2 1.4 sense positive_unate]]]]
    lmap row $rows {list [dict get $row where] [dict get $row missing]}
} {{{A rise} 1} {{A+ rise} 1}}

test drives-2.4 {first-release cells alone give no row} {
    sutau::drives::effort $units
} {}

test drives-2.5 {a garbled g of a variant fails} -body {
    sutau::drives::effort [concat $units [list [row nand2_2 A rise 1.2x 1.4]]]
} -returnCodes error -result {hd tt_025C_1v80 nand2_2 A rise: g '1.2x' is not a number}

test drives-2.6 {a garbled alpha of a _1 arc fails} -body {
    sutau::drives::effort [list [row nand2_1 A rise 0.96 nan] [row nand2_2 A rise 1.2 1.4]]
} -returnCodes error -result {hd tt_025C_1v80 nand2_1 A rise: alpha 'nan' is not a number}

test drives-2.7 {a p_inv of another fit fails} -body {
    sutau::drives::effort [concat $units [list [row nand2_2 A rise 1.2 1.4 p_inv 0.7501]]]
} -returnCodes error -result {hd tt_025C_1v80 nand2_1 A negative_unate rise has p_inv 0.7500, nand2_2 has 0.7501; they come from different fits}

test drives-2.8 {a _1 g of zero gives no ratio and fails} -body {
    sutau::drives::effort [list [row nand2_1 A rise 0 1.12] [row nand2_2 A rise 1.2 1.4]]
} -returnCodes error -result {hd tt_025C_1v80 nand2_1 A negative_unate rise has g 0, so no ratio to it}

test drives-2.9 {two rows of one _1 arc fail} -body {
    sutau::drives::effort [concat $units $units]
} -returnCodes error -result {two parameter rows of hd tt_025C_1v80 nand2_1 A negative_unate rise}

test drives-2.10 {a row of a cell without a size fails} -body {
    sutau::drives::effort [concat $units [list [row nand2 A rise 1.2 1.4]]]
} -returnCodes error -result {cell name nand2 has no drive size}

# HAND FIT

# A variant arc with chain points (1, 45 ps) and (4, 117 ps), tau 20 ps and
# p_inv 0.75. By hand: slope = (117 - 45) / (4 - 1) = 24 ps and intercept =
# 45 - 24 = 21 ps, so g = slope / tau = 24 / 20 = 1.2 and alpha = intercept /
# (tau p_inv) = 21 / (20 x 0.75) = 1.4. Against nand2_1 A rise (g 0.96,
# alpha 1.12) both ratios are 1.25.
test drives-3.1 {a variant's effort row against a hand fit of two made-up chain points} -setup {
    set fitted $sutau::effort::fitted
    set held_out $sutau::effort::held_out
    set sutau::effort::fitted {1 4}
    set sutau::effort::held_out {}
} -body {
    set line [sutau::effort::line {{1 45.0} {4 117.0}}]
    set fit [sutau::effort::arc_fit {1 45.0 4 117.0} 20.0 0.75]
    set variant [row nand2_2 A rise [dict get $fit g] [dict get $fit alpha]]
    list [lmap value $line {format %.6f $value}] [format %.6f [dict get $fit g]] [format %.6f [dict get $fit alpha]] \
        {*}[rounded [sutau::drives::effort [concat $units [list $variant]]] g_ratio alpha_ratio]
} -cleanup {
    set sutau::effort::fitted $fitted
    set sutau::effort::held_out $held_out
} -result {{24.000000 21.000000} 1.200000 1.400000 {1.250000 1.250000}}

# CAPACITANCE

test drives-4.1 {capacitance over n times the _1 cell's, per pin and edge} {
    set variant [sutau::drives::read_capacitance [file join $library nand2_2.capacitance.csv] hd nand2_2]
    set unit [sutau::drives::read_capacitance [file join $library nand2_1.capacitance.csv] hd nand2_1]
    set rows [sutau::drives::capacitance hd tt_025C_1v80 nand2_2 $variant $unit]
    lmap row $rows {list [dict get $row where] [format %.6f [dict get $row ratio]]}
} {{{A rise} 0.690000} {{A fall} 0.720000} {{B rise} 0.750000} {{B fall} 0.700000}}

test drives-4.2 {a garbled capacitance CSV fails} -body {
    sutau::drives::read_capacitance [file join $cases capacitance_garbled.csv] hd nand2_2
} -returnCodes error -match glob -result {*capacitance_garbled.csv: cannot read rise_pf '0.0034S' of pin B}

test drives-4.3 {a CSV of another cell fails} -body {
    sutau::drives::read_capacitance [file join $library nand2_1.capacitance.csv] hd nand2_2
} -returnCodes error -match glob -result {*: a row of hd nand2_1, not hd nand2_2}

test drives-4.4 {a pin the _1 cell lacks fails} -body {
    set variant [sutau::drives::read_capacitance [file join $library nand2_2.capacitance.csv] hd nand2_2]
    set unit [sutau::drives::read_capacitance [file join $cases capacitance_one_pin.csv] hd nand2_2]
    sutau::drives::capacitance hd tt_025C_1v80 nand2_2 $variant $unit
} -returnCodes error -result {nand2_2 has pins A, B, nand2_1 has A}

# LEAKAGE

test drives-5.1 {leakage over n times the _1 cell's, matched by when and not by order} {
    set variant [sutau::drives::read_leakage [file join $library nand2_2.leakage.csv] extracted hd tt_025C_1v80 nand2_2]
    set unit [sutau::drives::read_leakage [file join $library nand2_1.leakage.csv] extracted hd tt_025C_1v80 nand2_1]
    set rows [sutau::drives::leakage hd tt_025C_1v80 nand2_2 $variant $unit]
    lmap row $rows {list [dict get $row when] [format %.6f [dict get $row ratio]]}
} {{A&B 1.000000} {A&!B 1.100000} {!A&B 0.900000} {!A&!B 1.800000}}

test drives-5.2 {a garbled leakage CSV fails} -body {
    sutau::drives::read_leakage [file join $cases leakage_garbled.csv] extracted hd tt_025C_1v80 nand2_2
} -returnCodes error -match glob -result {*leakage_garbled.csv: cannot read power_w '3.3e-1x' of nand2_2 vector 2}

test drives-5.3 {a vector the variant lacks fails} -body {
    set variant [sutau::drives::read_leakage [file join $cases leakage_three_vectors.csv] extracted hd tt_025C_1v80 nand2_2]
    set unit [sutau::drives::read_leakage [file join $library nand2_1.leakage.csv] extracted hd tt_025C_1v80 nand2_1]
    sutau::drives::leakage hd tt_025C_1v80 nand2_2 $variant $unit
} -returnCodes error -result {nand2_2 has vectors !A&!B, !A&B, A&B, nand2_1 has !A&!B, !A&B, A&!B, A&B}

test drives-5.4 {a leakage CSV of another corner fails} -body {
    sutau::drives::read_leakage [file join $library nand2_2.leakage.csv] extracted hd tt_060C_1v80 nand2_2
} -returnCodes error -match glob -result {*: a row of extracted hd tt_025C_1v80 nand2_2, not extracted hd tt_060C_1v80 nand2_2}

test drives-5.5 {a missing CSV fails} -body {
    sutau::drives::measured [file join $cases lib extracted hd tt_060C_1v80] extracted hd tt_060C_1v80 nand2_2
} -returnCodes error -match glob -result {cannot read *tt_060C_1v80/nand2_2.capacitance.csv}

# SUMMARY

proc ratios {pairs} {
    lmap pair $pairs {
        lassign $pair ratio where
        dict create kit hd corner tt_025C_1v80 cell nand2_2 where $where ratio $ratio
    }
}

proc summed {rows} {
    set summary [dict get [sutau::drives::summary $rows ratio] {hd tt_025C_1v80 nand2_2}]
    list [dict get $summary count] [format %.3f [dict get $summary median]] \
        [dict get $summary least] [dict get $summary least_where] [dict get $summary greatest] [dict get $summary greatest_where]
}

test drives-6.1 {least and greatest with where, in one order} {
    summed [ratios {{1.1 {A rise}} {0.9 {B fall}} {1.3 {A fall}}}]
} {3 1.100 0.9 {B fall} 1.3 {A fall}}

test drives-6.2 {least and greatest with where, in the other order} {
    summed [ratios {{1.3 {A fall}} {0.9 {B fall}} {1.1 {A rise}}}]
} {3 1.100 0.9 {B fall} 1.3 {A fall}}

test drives-6.3 {the median of an even count is the mean of the middle two} {
    set variant [sutau::drives::read_capacitance [file join $library nand2_2.capacitance.csv] hd nand2_2]
    set unit [sutau::drives::read_capacitance [file join $library nand2_1.capacitance.csv] hd nand2_1]
    lassign [summed [sutau::drives::capacitance hd tt_025C_1v80 nand2_2 $variant $unit]] count median least least_where greatest greatest_where
    list $count $median [format %.3f $least] $least_where [format %.3f $greatest] $greatest_where
} {4 0.710 0.690 {A rise} 0.750 {B rise}}

test drives-6.4 {cells and kits are summarised apart, and missing arcs are left out} {
    set rows [sutau::drives::effort [concat $units [list [row nand2_2 A rise 1.2 1.4] [row nand2_2 B fall 0.9 0.9] \
        [row nand2_4 A rise 1.92 2.24] [row nand2_2 A rise 1.2 1.4 kit hdll]]]]
    set summary [sutau::drives::summary $rows g_ratio]
    dict map {key value} $summary {format %.3f [dict get $value median]}
} {{hd tt_025C_1v80 nand2_2} 1.250 {hd tt_025C_1v80 nand2_4} 2.000}

# REPORT

proc report {params args} {
    set output [file join [temporaryDirectory] effort.md]
    exec [info nameofexecutable] [file join $sutau::root scripts effort_report.tcl] \
        [file join $::cases $params] [file join $::cases ring.csv] $output {*}$args
    set text [sutau::util::read_file $output]
    file delete $output
    return [split [string trim $text] \n]
}

test drives-7.1 {the report compares the variants of the parameter table} {
    set lines [report params.csv $cases]
    set start [lsearch -exact $lines "## Drive variants against the paper's assumption"]
    lmap line [lrange $lines $start end] {
        expr {[string match |*nand2_2* $line] || [string match -* $line] ? $line : [continue]}
    }
} {{| hd | tt_025C_1v80 | nand2_2 | 2 | 1.175 (1.100 B rise, 1.250 A rise) | 1.375 (1.250 A rise, 1.500 B rise) | 1.261 (1.250 A rise, 1.271 B rise) | 1.207 (1.163 B rise, 1.250 A rise) |} {- hd tt_025C_1v80 nand2_2 B fall: nand2_1 has no such arc in the parameter table, so it is not compared.} {| hd | tt_025C_1v80 | nand2_2 | 4 | 0.710 (0.690 A rise, 0.750 B rise) |} {| hd | tt_025C_1v80 | nand2_2 | 4 | 1.050 (0.900 !A&B, 1.800 !A&!B) |}}

test drives-7.2 {without variants the section says none was fitted} {
    lrange [report params_first_release.csv $cases] end-2 end
} {{## Drive variants against the paper's assumption} {} {No drive variant was fitted, so there is nothing to compare.}}

test drives-7.3 {without the build folder the report has no such section} {
    lsearch -glob [report params.csv] "## Drive variants*"
} -1

test drives-7.4 {a variant whose CSV is missing fails the report} -body {
    report params.csv [makeDirectory nolib]
} -returnCodes error -match glob -result {effort_report.tcl: cannot read *nolib/lib/extracted/hd/tt_025C_1v80/nand2_2.capacitance.csv}

cleanupTests
