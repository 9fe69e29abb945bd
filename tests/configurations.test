package require tcltest
namespace import ::tcltest::*
package require sutau

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases configurations signoff]
set gmin $sutau::deck::gmin

proc case_problems {name} {
    sutau::signoff::gmin_problems [file join $::cases $name.toml] $::gmin
}

# CONFIGURATIONS

test configurations-1.1 {the configurations that make signoff runs are found, the scopes' files and limits files left out} {
    sutau::signoff::configurations $root
} {hd hd_drives hd_plain hd_plain_drives hdll hdll_drives hdll_plain hdll_plain_drives}

test configurations-1.2 {a folder without configurations fails} -body {
    sutau::signoff::configurations [file join $root tests cases absent]
} -returnCodes error -match glob -result {no configuration in */absent/signoff}

test configurations-1.3 {the run's values hold inside the script alone, after an error too} -body {
    set inside [sutau::signoff::with_variables {scope ci} {set sutau::signoff::variables}]
    catch {sutau::signoff::with_variables {scope ci} {error stop}} message
    list $inside $message $sutau::signoff::variables
} -result {{scope ci} stop {}}

# GMIN

test configurations-2.1 {every configuration gives the command the gmin of our decks} -body {
    set problems {}
    set read {}
    foreach variant [sutau::signoff::variants $root] {
        lassign $variant label path variables
        lappend read $label
        lappend problems {*}[sutau::signoff::with_variables $variables {sutau::signoff::gmin_problems $path $gmin}]
    }
    list $read $problems
} -result {{hd hd_drives {hd_drives -D scope=ci} hd_plain {hd_plain -D scope=ci} hd_plain_drives hdll hdll_drives hdll_plain {hdll_plain -D scope=ci} hdll_plain_drives} {}}

test configurations-2.2 {our decks' gmin, which the leakage decks run first, is the one the configurations give} {
    set gmin
} 1e-18

test configurations-2.3 {the command's own gmin fails} {
    case_problems wrong
} [list "[file join $cases wrong.toml]: gmin 1e-15 in \[spice\] options, but our decks run at 1e-18"]

test configurations-2.4 {a gmin just off the decks' fails} {
    case_problems near
} [list "[file join $cases near.toml]: gmin 1.000001e-18 in \[spice\] options, but our decks run at 1e-18"]

test configurations-2.5 {a configuration without [spice] fails} {
    case_problems none
} [list "[file join $cases none.toml]: no gmin in the \[spice\] options of the configuration or its includes"]

test configurations-2.6 {options without gmin fail} {
    case_problems no_gmin
} [list "[file join $cases no_gmin.toml]: no gmin in the \[spice\] options of the configuration or its includes"]

test configurations-2.7 {a gmin in an included file is read} {
    case_problems included
} {}

test configurations-2.8 {a garbled gmin fails} {
    case_problems garbled
} [list "[file join $cases garbled.toml]: gmin '1e-1B' in \[spice\] options is not a number"]

test configurations-2.9 {options over several lines fail} {
    case_problems wrapped
} [list "[file join $cases wrapped.toml]: \[spice\] options \"\"\" is not a string on one line"]

test configurations-2.10 {a gmin in the configuration and in an included file fails} -body {
    case_problems twice
} -match glob -result {{*twice.toml: gmin is given 2 times: *twice.toml gmin=1e-18, *included.spice.toml gmin=1e-18}}

test configurations-2.11 {a missing included file fails} -body {
    case_problems dangling
} -returnCodes error -match glob -result {cannot read */configurations/signoff/absent.spice.toml*}

# SPEC ROWS

test configurations-3.1 {the spec rows of a configuration, by name} {
    sutau::signoff::spec_rows [file join $root signoff hd.toml]
} {effort_inverters_buffers effort_nand_nor effort_aoi_oai effort_mux effort_xnor path_error stage_error_pct driven_stage_error_pct}

test configurations-3.2 {a spec row without a name fails} -body {
    sutau::signoff::spec_rows [file join $cases unnamed_spec.toml]
} -returnCodes error -match glob -result {*unnamed_spec.toml: 1 names for 2 \[\[spec\]\] rows}

cleanupTests
