package require tcltest
namespace import ::tcltest::*
package require sutau

set cases [file join [file dirname [file normalize [info script]]] cases signoff_report]
set build [file join $cases build]

proc arc {kind table ngspice} {
    return [dict create cell sky130_fd_sc_hd__inv_1 corner tt_025C_1v80 kind $kind arc A-Y edge fall between 0 \
        table $table ngspice $ngspice]
}

proc small_arcs {} {
    set path [file join $::build signoff small report.json]
    return [sutau::signoff::arcs [sutau::signoff::load_report $path] $path]
}

# CONFIGURATION

test signoff_report-1.1 {corners, cells and netlists of an extracted configuration} {
    sutau::signoff::configuration [file join $cases signoff small.toml]
} {corners {tt_025C_1v80 tt_060C_1v80} cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1} netlists extracted}

test signoff_report-1.2 {a configuration without a netlist key runs the kit's own netlists} {
    dict get [sutau::signoff::configuration [file join $cases signoff plain.toml]] netlists
} plain

test signoff_report-1.3 {a missing configuration file fails} -body {
    sutau::signoff::summary $cases $build absent
} -returnCodes error -match glob -result {cannot read */signoff/absent.toml}

test signoff_report-1.4 {a cell list over two lines fails} -body {
    sutau::signoff::configuration [file join $cases signoff wrapped.toml]
} -returnCodes error -match glob -result {*wrapped.toml: cells must be listed on one line}

test signoff_report-1.5 {the cells of an included file named by a variable, its own value} {
    dict get [sutau::signoff::configuration [file join $cases signoff scoped.toml]] cells
} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1}

test signoff_report-1.6 {the cells of an included file named by a variable, the run's value} -body {
    set sutau::signoff::variables {scope ci}
    dict get [sutau::signoff::configuration [file join $cases signoff scoped.toml]] cells
} -cleanup {
    set sutau::signoff::variables {}
} -result {sky130_fd_sc_hd__inv_1}

test signoff_report-1.7 {an included file that is missing fails} -body {
    set sutau::signoff::variables {scope nightly}
    sutau::signoff::configuration [file join $cases signoff scoped.toml]
} -cleanup {
    set sutau::signoff::variables {}
} -returnCodes error -match glob -result {cannot read */signoff/scoped.nightly.toml}

# LOCKED CORNERS OF SPEC ROWS (design review W2)

set spec_cases [file join [file dirname $cases] spec_corners]

proc spec_config {name} {
    return [file join $::spec_cases signoff $name.toml]
}

# Libraries built in a made-up scope, by path below the case root
proc built {args} {
    return [lmap library $args {file join $::spec_cases build lib extracted hd $library.lib}]
}

set both_hd [built sutau_sky130_fd_sc_hd__tt_025C_1v80 sutau_sky130_fd_sc_hd__tt_060C_1v80 sutau_drives_sky130_fd_sc_hd__tt_025C_1v80]

proc spec_check {scope libraries args} {
    return [exec [info nameofexecutable] [file join $::sutau::root scripts spec_corners.tcl] $scope $libraries \
        {*}[lmap name $args {spec_config $name}]]
}

test signoff_report-6.1 {spec rows, locked corners from the limits file alone, and the libraries of each corner} {
    list [sutau::signoff::corners [spec_config open]] [dict get [sutau::signoff::corners [spec_config whole]] locked]
} {{specs 1 locked {tt_025C_1v80 tt_060C_1v80} libraries {tt_025C_1v80 build/lib/extracted/hd/sutau_drives_sky130_fd_sc_hd__tt_025C_1v80.lib}} {tt_025C_1v80 tt_060C_1v80}}

test signoff_report-6.2 {spec rows with a locked corner that names no library: that corner} {
    sutau::signoff::unbuilt_corners [spec_config open] $both_hd
} tt_060C_1v80

test signoff_report-6.3 {no spec rows with the same corner left out: nothing} {
    sutau::signoff::unbuilt_corners [spec_config bare] $both_hd
} {}

test signoff_report-6.4 {spec rows with every locked corner built: nothing} {
    sutau::signoff::unbuilt_corners [spec_config whole] $both_hd
} {}

test signoff_report-6.5 {spec rows with every corner named but one library not built in the scope: that corner} {
    sutau::signoff::unbuilt_corners [spec_config whole] [built sutau_sky130_fd_sc_hd__tt_025C_1v80 sutau_drives_sky130_fd_sc_hd__tt_025C_1v80]
} tt_060C_1v80

test signoff_report-6.6 {spec rows in the scope's included file count} -body {
    set sutau::signoff::variables {scope ci}
    list [dict get [sutau::signoff::corners [spec_config bare]] specs] [sutau::signoff::unbuilt_corners [spec_config bare] $both_hd]
} -cleanup {
    set sutau::signoff::variables {}
} -result {1 tt_060C_1v80}

test signoff_report-6.7 {spec rows without a limits file fail} -body {
    sutau::signoff::unbuilt_corners [spec_config unlocked] $both_hd
} -returnCodes error -match glob -result {*unlocked.toml has \[\[spec\]\] rows but includes no limits file with a corner}

test signoff_report-6.8 {a corner's library before its name fails} -body {
    sutau::signoff::unbuilt_corners [spec_config garbled] $both_hd
} -returnCodes error -match glob -result {*garbled.toml: a corner's lib comes before its name}

test signoff_report-6.9 {a missing configuration fails} -body {
    sutau::signoff::unbuilt_corners [spec_config absent] $both_hd
} -returnCodes error -match glob -result {cannot read *absent.toml}

test signoff_report-6.10 {the check fails naming the configuration and corner, and passes the others} -body {
    spec_check full $both_hd whole bare open
} -returnCodes error -match glob -result {spec_corners.tcl: *signoff/open.toml: locked corner tt_060C_1v80 has no library built in the full scope, and its \[\[spec\]\] rows run there}

test signoff_report-6.11 {the check passes configurations with spec rows and every corner built, and one without spec rows} {
    spec_check full $both_hd whole bare
} {spec corners: every locked corner of the 1 configurations with [[spec]] rows has its libraries built in the full scope}

test signoff_report-6.12 {the check reads the scope's included file} -body {
    spec_check ci $both_hd bare
} -returnCodes error -match glob -result {*bare.toml: locked corner tt_060C_1v80 has no library built in the ci scope*}

test signoff_report-6.13 {the check without configurations, or without libraries, fails} -body {
    list [catch {spec_check full $both_hd} message] $message [catch {spec_check full {} whole} message] $message
} -result {1 {spec_corners.tcl: usage: spec_corners.tcl SCOPE LIBRARIES CONFIG...} 1 {spec_corners.tcl: no library is built in the full scope}}

# make -n gives the step's command in each scope with BUILD in a folder of
# the test's own, so that the project's build is left as it is; the
# configurations name the libraries under build/, so the command runs with
# that folder named so.
test signoff_report-6.14 {every configuration that make check signs off has its locked corners built, in both scopes} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.speccorners.[pid]]
    set found [lmap scope {ci full} {
        set scope_build [file join $folder $scope]
        set command [exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -n -s --no-print-directory -C $::sutau::root BUILD=$scope_build SCOPE=$scope speccorners 2>@1]
        set command [string map [list $scope_build/ build/] [lindex [split [string trim $command] \n] end]]
        exec sh -c "cd [list $::sutau::root] && $command" 2>@1
    }]
    file delete -force $folder
    set found
} {{spec corners: every locked corner of the 3 configurations with [[spec]] rows has its libraries built in the ci scope} {spec corners: every locked corner of the 4 configurations with [[spec]] rows has its libraries built in the full scope}}

# REPORT.JSON

test signoff_report-2.1 {a garbled report.json fails} -body {
    sutau::signoff::load_report [file join $cases garbled.json]
} -returnCodes error -match glob -result {*garbled.json: unexpected token*}

test signoff_report-2.2 {text after the JSON object fails} -body {
    sutau::signoff::load_report [file join $cases trailing.json]
} -returnCodes error -match glob -result {*trailing.json: not one JSON object}

test signoff_report-2.3 {a report.json without delay or slew items in its arcs check fails} -body {
    set path [file join $cases no_arcs.json]
    sutau::signoff::arcs [sutau::signoff::load_report $path] $path
} -returnCodes error -match glob -result {*no_arcs.json: no delay or slew items in the arcs check}

test signoff_report-2.4 {a report.json without an arcs check fails} -body {
    set report [sutau::signoff::load_report [file join $build signoff small report.json]]
    dict unset report checks arcs
    sutau::signoff::arcs $report small
} -returnCodes error -result {small: no arcs check}

test signoff_report-2.5 {an arc without its ngspice values fails} -body {
    set report [sutau::signoff::load_report [file join $build signoff small report.json]]
    set items [dict get $report checks arcs items]
    lset items 1 [dict remove [lindex $items 1] ngspice_ps]
    dict set report checks arcs items $items
    sutau::signoff::arcs $report small
} -returnCodes error -result {small: arcs item sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall has no table_ps and ngspice_ps}

test signoff_report-2.6 {a last line of another verdict fails} -body {
    sutau::signoff::last_line [file join $build pass.txt] small OPEN
} -returnCodes error -match glob -result {*pass.txt: the last line is SIGNOFF PASS of small, report.json SIGNOFF OPEN of small}

test signoff_report-2.7 {the last line of the run is kept as printed} {
    sutau::signoff::last_line [file join $build signoff-small.txt] small OPEN
} {SIGNOFF OPEN small (not signed off): 2 passed; open: liberty}

# ARC ERRORS

# Delay: table 98 ps against the slowest side state, 100 ps: -2%. Slew:
# 95 ps lies in the span 90 to 100 ps: 0%; 88 ps below a span of 90 ps:
# (88 - 90) / 90 = -2.2222%.
test signoff_report-3.1 {the errors of the case's on-grid arcs, worked out by hand} {
    set errors {}
    foreach arc [small_arcs] {
        if {![dict get $arc between]} {
            lappend errors [format %.4f [sutau::signoff::error_pct $arc]]
        }
    }
    set errors
} {-2.0000 0.0000 -2.2222}

# A table of -4.2 ps against -4 ps is 0.2 ps faster: -5%
test signoff_report-3.2 {a negative delay keeps the sign of table less ngspice} {
    format %.4f [sutau::signoff::error_pct [arc delay -4.2 {-4.0 -4.0}]]
} -5.0000

test signoff_report-3.3 {a slew above its span is taken from the upper end} {
    format %.4f [sutau::signoff::error_pct [arc slew 105.0 {90.0 100.0}]]
} 5.0000

test signoff_report-3.4 {a zero ngspice delay fails} -body {
    set path [file join $build signoff small report.json]
    set report [sutau::signoff::load_report $path]
    set items [dict get $report checks arcs items]
    lset items 1 [dict replace [lindex $items 1] ngspice_ps {0.0 0.0}]
    dict set report checks arcs items $items
    sutau::signoff::arcs $report small
} -returnCodes error -match glob -result {small: arcs item *delay/A-Y/fall holds ngspice '0.0 0.0'}

# WORST ARC

test signoff_report-4.1 {the larger error wins when it comes first} {
    dict get [sutau::signoff::worst_arc [list [arc delay 97.0 {100.0}] [arc delay 102.0 {100.0}]]] table
} 97.0

test signoff_report-4.2 {the larger error wins when it comes last} {
    dict get [sutau::signoff::worst_arc [list [arc delay 102.0 {100.0}] [arc delay 97.0 {100.0}]]] table
} 97.0

test signoff_report-4.3 {the worst arcs of the case on and between grid points} {
    set summary [sutau::signoff::summary $cases $build small]
    list [format %.2f [sutau::signoff::error_pct [dict get $summary grid]]] \
        [sutau::signoff::arc_text [dict get $summary grid]] \
        [format %.2f [sutau::signoff::error_pct [dict get $summary between]]] \
        [sutau::signoff::arc_text [dict get $summary between]]
} {-2.22 {inv_1 A to Y rise transition at 60 C} -5.00 {inv_1 A to Y fall delay at 60 C}}

test signoff_report-4.4 {no arcs to pick from fails} -body {
    sutau::signoff::worst_arc {}
} -returnCodes error -result {no arcs to compare}

# REPORT

test signoff_report-5.1 {the report names its generator, the cells left out, the open item and the spec figure} {
    set text [sutau::signoff::report $cases $build small "commit 0000000"]
    list [lindex [split $text \n] 2] \
        [regexp -line {^\| `signoff/small.toml` \| extracted \| 25 C, 60 C \| 1 of 2 \| OPEN \| `SIGNOFF OPEN small} $text] \
        [regexp -line {^\| `signoff/small.toml` \| liberty \| sky130_fd_sc_hd__buf_1/tt_025C_1v80/present \| fail \| .* \| left out for a test \|$} $text] \
        [regexp -line {^\| `signoff/small.toml` \| path_error \| 4.25 \| pass \|} $text] \
        [regexp -line {^\| `signoff/small.toml` \| 25 C \| 7.50% \|$} $text]
} [list "Generated by scripts/signoff_report.tcl (make signoffreport) from build/signoff/NAME/report.json and the last line of build/signoff-NAME.txt, which `make signoff` writes, and from signoff/NAME.toml. The runs are those of commit 0000000. Every figure below is the sign-off command's or is read from its arcs items." 1 1 1 1]

test signoff_report-5.2 {a configuration whose run is missing fails} -body {
    sutau::signoff::summary $cases $build plain
} -returnCodes error -match glob -result {cannot read */build/signoff/plain/report.json}

cleanupTests
