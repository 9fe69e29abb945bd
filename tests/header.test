package require tcltest
namespace import ::tcltest::*
package require sutau

set cases [file join [file dirname [file normalize [info script]]] cases]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.header.[pid]]
set text [sutau::util::read_file [file join $cases header.lib]]

customMatch close {apply {{expected actual} {
    expr {abs($actual - $expected) <= 1e-9 * abs($expected)}
}}}

proc kit_header {kit} {
    if {![info exists ::kit_headers($kit)]} {
        set ::kit_headers($kit) [sutau::header::read $kit]
    }
    return $::kit_headers($kit)
}

proc edited {from to} {
    set edited [string map [list $from $to] $::text]
    if {$edited eq $::text} {
        error "edit '$from' found nothing"
    }
    return $edited
}

# PARSING

test header-1.1 {library-level attributes in order, numbers as numbers} {
    sutau::header::parse $text case
} {time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW pulling_resistance_unit 1kohm capacitive_load_unit {1 pf} input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 slew_derate_from_library 0.75}

test header-1.2 {the capacitive load unit is a list of scale and unit} {
    dict get [sutau::header::parse [edited {(1.0000000000, "pf")} {(10, "ff")}] case] capacitive_load_unit
} {10 ff}

test header-1.3 {a missing derate fails} -body {
    sutau::header::parse [edited {slew_derate_from_library : 0.7500000000;} {}] case
} -returnCodes error -result {case: attribute slew_derate_from_library missing}

test header-1.4 {an attribute found only inside a cell group is missing} -body {
    sutau::header::parse [edited {time_unit : "1ns";} {}] case
} -returnCodes error -result {case: attribute time_unit missing}

test header-1.5 {a garbled threshold fails} -body {
    sutau::header::parse [edited {input_threshold_pct_rise : 50.000000000} {input_threshold_pct_rise : 5O.0}] case
} -returnCodes error -result {case: attribute input_threshold_pct_rise unparsable: 5O.0}

test header-1.6 {a garbled unit fails} -body {
    sutau::header::parse [edited {"1kohm"} {"kilo ohm"}] case
} -returnCodes error -result {case: attribute pulling_resistance_unit unparsable: kilo ohm}

test header-1.7 {an attribute given twice fails} -body {
    sutau::header::parse [edited {delay_model : "table_lookup";} {time_unit : "1ps";}] case
} -returnCodes error -result {case: attribute time_unit given twice}

test header-1.8 {text without a library group fails} -body {
    sutau::header::parse {time_unit : "1ns";} case
} -returnCodes error -result {case: no library group}

# LIMITS

test header-2.1 {derate of exactly 1 is taken} {
    dict get [sutau::header::parse [edited 0.7500000000 1.0] case] slew_derate_from_library
} 1.0

test header-2.2 {derate just above 1 fails} -body {
    sutau::header::parse [edited 0.7500000000 1.01] case
} -returnCodes error -match glob -result {case: attribute slew_derate_from_library out of range: 1.01 *}

test header-2.3 {derate of 0 fails} -body {
    sutau::header::parse [edited 0.7500000000 0] case
} -returnCodes error -match glob -result {case: attribute slew_derate_from_library out of range: 0.0 *}

test header-2.4 {a threshold just above 100 fails} -body {
    sutau::header::parse [edited {output_threshold_pct_fall : 50.000000000} {output_threshold_pct_fall : 100.5}] case
} -returnCodes error -match glob -result {case: attribute output_threshold_pct_fall out of range: 100.5 *}

test header-2.5 {lower slew threshold equal to the upper fails} -body {
    sutau::header::parse [edited {slew_lower_threshold_pct_rise : 20.000000000} {slew_lower_threshold_pct_rise : 80}] case
} -returnCodes error -result {case: slew_lower_threshold_pct_rise 80.0 is not below slew_upper_threshold_pct_rise 80.0}

# KIT HEADERS AND FILES

test header-3.1 {kit derates} {
    list [dict get [kit_header hd] slew_derate_from_library] \
        [dict get [kit_header hdll] slew_derate_from_library]
} {1.0 0.75}

test header-3.2 {a header file reads back to the same dict} -body {
    set header [kit_header hdll]
    set path [file join [temporaryDirectory] hdll.tcl]
    sutau::header::write $header $path
    expr {[sutau::header::load $path] eq $header}
} -cleanup {
    file delete $path
} -result 1

test header-3.3 {a header file without the derate fails} -body {
    set header [dict remove [sutau::header::parse $text case] slew_derate_from_library]
    sutau::header::load [makeFile "return [list $header]" partial.tcl]
} -returnCodes error -match glob -result {*partial.tcl: attribute slew_derate_from_library missing}

test header-3.4 {a garbled header file fails} -body {
    sutau::header::load [makeFile "return \{time_unit" garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl: not a header file}

test header-3.5 {a missing header file fails} -body {
    sutau::header::load [file join [temporaryDirectory] absent.tcl]
} -returnCodes error -match glob -result {cannot read *absent.tcl}

# SLEWS

test header-4.1 {hd table slew 0.3 ns is a 0.5 ns full-swing ramp} -body {
    sutau::header::ramp [kit_header hd] 0.3 rise
} -match close -result 0.5

test header-4.2 {hdll table slew 0.3 ns is a 0.375 ns full-swing ramp} -body {
    sutau::header::ramp [kit_header hdll] 0.3 fall
} -match close -result 0.375

test header-4.3 {ramp needs rise or fall} -body {
    sutau::header::ramp [kit_header hd] 0.3 both
} -returnCodes error -result {edge must be rise or fall, not both}

test header-4.4 {hd writes a measured 60 ps as 60 ps} -body {
    sutau::header::table_slew [kit_header hd] 0.060
} -match close -result 0.060

test header-4.5 {hdll writes a measured 60 ps as 80 ps} -body {
    sutau::header::table_slew [kit_header hdll] 0.060
} -match close -result 0.080

cleanupTests
file delete -force [temporaryDirectory]
