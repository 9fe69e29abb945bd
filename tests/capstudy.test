package require tcltest
namespace import ::tcltest::*
package require sutau

set cases [file join [file dirname [file normalize [info script]]] cases capstudy]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.capstudy.[pid]]
configure -tmpdir $scratch

# KIT VALUES

test capstudy-1.1 {input pins of two cells, rise and fall, the output left out} -body {
    set path [file join $cases kit.lib]
    sutau::capstudy::liberty_pins [sutau::util::read_file $path] $path {nokit__nand2_1 nokit__inv_1}
} -result {nokit__nand2_1 {A {rise 0.0024 fall 0.0023} B {rise 0.0025 fall 0.0021}} nokit__inv_1 {A {rise 0.0026 fall 0.0022}}}

test capstudy-1.2 {a cell the library lacks fails} -body {
    set path [file join $cases kit.lib]
    sutau::capstudy::liberty_pins [sutau::util::read_file $path] $path {nokit__nor2_1}
} -returnCodes error -match glob -result {*kit.lib holds no cell nokit__nor2_1}

test capstudy-1.3 {a garbled fall capacitance fails} -body {
    set path [file join $cases garbled.lib]
    sutau::capstudy::liberty_pins [sutau::util::read_file $path] $path {nokit__nand2_1}
} -returnCodes error -match glob -result {*garbled.lib: nokit__nand2_1 pin B has no fall_capacitance}

# OUR VALUES

test capstudy-2.1 {a capacitance file, every figure} -body {
    dict get [sutau::capstudy::read_capacitance_csv [file join $cases inv_1.capacitance.csv]] A
} -result {rise 0.0022 fall 0.002 delay_rise 0.0022 delay_fall 0.002 window_rise 0.0021 window_fall 0.0023 full_rise 0.0025 full_fall 0.0027 driven_rise 0.0025 driven_fall 0.0027 ramp_window_rise 0.0024 ramp_window_fall 0.0022}

test capstudy-2.2 {a missing figure fails} -body {
    sutau::capstudy::read_capacitance_csv [file join $cases garbled.capacitance.csv]
} -returnCodes error -match glob -result {*garbled.capacitance.csv: cannot read window_fall_pf '' of pin A}

test capstudy-2.3 {a missing file fails} -body {
    sutau::capstudy::read_capacitance_csv [file join $cases nothing.capacitance.csv]
} -returnCodes error -match glob -result {*nothing.capacitance.csv*}

test capstudy-2.4 {a garbled side state fails, with the pin named} -body {
    set text [string map {,none, ,A&&B,} [sutau::util::read_file [file join $cases inv_1.capacitance.csv]]]
    sutau::capstudy::read_capacitance_csv [makeFile $text state.capacitance.csv]
} -returnCodes error -match glob -result {*state.capacitance.csv: cannot read side state 'A&&B' of pin A}

test capstudy-2.5 {a pin without its max row fails} -body {
    set lines [split [string trim [sutau::util::read_file [file join $cases inv_1.capacitance.csv]]] \n]
    sutau::capstudy::read_capacitance_csv [makeFile [join [lreplace $lines 1 1] \n] nomax.capacitance.csv]
} -returnCodes error -match glob -result {*nomax.capacitance.csv: pin A has no max row}

test capstudy-2.6 {a file without the state column fails} -body {
    set text [string map {,state, , ,max, , ,none, ,} [sutau::util::read_file [file join $cases inv_1.capacitance.csv]]]
    sutau::capstudy::read_capacitance_csv [makeFile $text old.capacitance.csv]
} -returnCodes error -match glob -result {*old.capacitance.csv: the header is not kit,cell,pin,state and figures}

# By hand: the fall row of inv_1 A, kit 2.2 fF; delay 2.0 fF is 0.9091 of the
# kit's and 0.7407 of the full swing's 2.7 fF; window 2.3 fF is 1.0455 and
# 0.8519
test capstudy-2.4 {ratios to the kit's value and to the full-swing charge} -body {
    set ours [dict create inv_1 [sutau::capstudy::read_capacitance_csv [file join $cases inv_1.capacitance.csv]]]
    set rows [sutau::capstudy::pin_rows hd $ours {sky130_fd_sc_hd__inv_1 {A {rise 0.0026 fall 0.0022}}} {delay window full}]
    set row [lindex $rows 1]
    list [dict get $row edge] {*}[lmap name {delay_kit delay_full window_kit window_full full_kit full_full} {format %.4f [dict get $row $name]}]
} -result {fall 0.9091 0.7407 1.0455 0.8519 1.2273 1.0000}

test capstudy-2.5 {a pin the kit's cell lacks fails} -body {
    set ours [dict create inv_1 [sutau::capstudy::read_capacitance_csv [file join $cases inv_1.capacitance.csv]]]
    sutau::capstudy::pin_rows hd $ours {sky130_fd_sc_hd__inv_1 {B {rise 0.0026 fall 0.0022}}} {delay}
} -returnCodes error -result {the kit's library has no input pin A of sky130_fd_sc_hd__inv_1}

# FACTOR

test capstudy-3.1 {a value above the full swing counts by its inverse} -body {
    format %.4f [sutau::capstudy::factor_of 1.25]
} -result 1.2500

test capstudy-3.2 {a value below the full swing counts by its inverse} -body {
    format %.4f [sutau::capstudy::factor_of 0.8]
} -result 1.2500

test capstudy-3.3 {a ratio of zero fails} -body {
    sutau::capstudy::factor_of 0
} -returnCodes error -result {a capacitance ratio of 0 is not positive}

proc factor_rows {first second} {
    list [dict create cell one delay_full $first] [dict create cell two delay_full $second]
}

test capstudy-3.4 {the worst factor, worse row last} -body {
    lassign [sutau::capstudy::worst_factor [factor_rows 0.80 0.74] delay] factor row
    list [format %.4f $factor] [dict get $row cell]
} -result {1.3514 two}

test capstudy-3.5 {the worst factor, worse row first} -body {
    lassign [sutau::capstudy::worst_factor [factor_rows 0.74 0.80] delay] factor row
    list [format %.4f $factor] [dict get $row cell]
} -result {1.3514 one}

test capstudy-3.6 {no row fails} -body {
    sutau::capstudy::worst_factor {} delay
} -returnCodes error -result {no pin row to judge the delay definition by}

# CHOICE

proc candidate {factor {path 4.3} args} {
    dict merge [dict create path_error_pct $path stage_error_pct 4.8 stage_error_ps 1.1 \
        driven_stage_error_pct 7.5 driven_stage_error_ps 2.0 factor $factor] $args
}

test capstudy-4.1 {today's past the factor, the other just within it, today first} -body {
    sutau::capstudy::choose [dict create delay [candidate 1.359] window [candidate 1.3499]]
} -result {window window}

test capstudy-4.2 {today's past the factor, the other just within it, today last} -body {
    sutau::capstudy::choose [dict create window [candidate 1.3499] delay [candidate 1.359]]
} -result {window window}

test capstudy-4.3 {the other just past the factor: today's is kept, serving neither} -body {
    sutau::capstudy::choose [dict create delay [candidate 1.359] window [candidate 1.3501]]
} -result {delay {}}

test capstudy-4.4 {the other just past the factor, in the other order} -body {
    sutau::capstudy::choose [dict create window [candidate 1.3501] delay [candidate 1.359]]
} -result {delay {}}

test capstudy-4.5 {a stage error a hair worse than today's does not serve} -body {
    sutau::capstudy::choose [dict create delay [candidate 1.359] window [candidate 1.2 4.3 stage_error_pct 4.801]]
} -result {delay {}}

test capstudy-4.6 {a worse figure of the other sign does not serve} -body {
    sutau::capstudy::choose [dict create delay [candidate 1.359] window [candidate 1.2 4.3 driven_stage_error_ps -2.01]]
} -result {delay {}}

test capstudy-4.7 {today's serving is kept} -body {
    sutau::capstudy::choose [dict create delay [candidate 1.30] window [candidate 1.2 4.0]]
} -result {delay {delay window}}

test capstudy-4.8 {of two that serve, the least path error, both orders} -body {
    list [lindex [sutau::capstudy::choose [dict create delay [candidate 1.36] window [candidate 1.2 4.2] full [candidate 1.0 4.1]]] 0] \
        [lindex [sutau::capstudy::choose [dict create full [candidate 1.0 4.1] window [candidate 1.2 4.2] delay [candidate 1.36]]] 0] \
        [lindex [sutau::capstudy::choose [dict create delay [candidate 1.36] window [candidate 1.2 -4.0] full [candidate 1.0 4.1]]] 0]
} -result {full full window}

test capstudy-4.9 {a missing figure fails} -body {
    sutau::capstudy::choose [dict create delay [candidate 1.359] window [dict remove [candidate 1.2] stage_error_ps]]
} -returnCodes error -result {the window definition has no figure stage_error_ps}

test capstudy-4.10 {no figures for today's definition fails} -body {
    sutau::capstudy::choose [dict create window [candidate 1.2]]
} -returnCodes error -result {no figures for today's definition, delay}

cleanupTests
file delete -force $scratch
