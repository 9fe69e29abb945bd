package require tcltest
namespace import ::tcltest::*
package require sutau

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc pending_check {path} {
    exec [info nameofexecutable] [file join $::root scripts pending.tcl] $path
}

# ACCURACY GATES

test pending-1.1 {arcs, the kit median and spec rows are accuracy gates, a cell's whole leakage too} {
    lmap key {hd_plain:arcs hd:reference:tt_025C_1v80 hd:spec:path_error sutau:paths:stage_error_pct hd:arcs:sky130_fd_sc_hd__nand3_1/tt_025C_1v80/delay/A-Y/fall hd:arcs:sky130_fd_sc_hd__nand3_1/tt_025C_1v80/leakage hd:arcs:sky130_fd_sc_hd__nand3_1/tt_025C_1v80/leakage/*} {sutau::util::accuracy_gate $key}
} {1 1 1 1 1 1 1}

test pending-1.2 {parts not built yet, leaving a cell out and one leakage state are not} {
    lmap key {sutau:effort:model hd_plain:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present sutau:later:tt_125C single hd:arcs:sky130_fd_sc_hd__nand3_1/tt_025C_1v80/leakage/!A&!B&!C} {sutau::util::accuracy_gate $key}
} {0 0 0 0 0}

test pending-1.3 {every spec row of every configuration is an accuracy gate} -body {
    set keys {}
    foreach variant [sutau::signoff::variants $root] {
        lassign $variant label path variables
        set name [file rootname [file tail $path]]
        foreach row [sutau::signoff::with_variables $variables {sutau::signoff::spec_rows $path}] {
            lappend keys $name:spec:$row
        }
    }
    set keys [lsort -unique $keys]
    set missed {}
    foreach key $keys {
        if {![sutau::util::accuracy_gate $key]} {
            lappend missed $key
        }
    }
    list [expr {[llength $keys] > 0}] $missed
} -result {1 {}}

test pending-1.4 {the spec rows read include every effort class of both kits} -body {
    set effort [lsearch -all -inline -glob $keys *:spec:effort_*]
    list [llength $effort] [lsearch -inline $effort hd:spec:effort_mux] [lsearch -inline $effort hdll:spec:effort_xnor]
} -result {10 hd:spec:effort_mux hdll:spec:effort_xnor}

test pending-1.5 {a made-up key of the same row under a check that is no gate is not a gate} {
    sutau::util::accuracy_gate hd:bench:effort_mux
} 0

# THE LIST

test pending-2.1 {the project's list holds no accuracy gate} -body {
    pending_check [file join $root signoff pending]
} -match glob -result {signoff/pending, * rows:*}

test pending-2.2 {a list with an arcs row fails} -body {
    pending_check [file join $cases pending_gates]
} -returnCodes error -match glob -result {*accuracy gates stand on the pending list: hd_plain:arcs:sky130_fd_sc_hd__inv_1*}

test pending-2.3 {a row without a reason fails} -body {
    pending_check [file join $cases pending_garbled]
} -returnCodes error -match glob -result {*pending row without a reason*}

test pending-2.4 {a missing list fails} -body {
    pending_check [file join $cases absent_pending]
} -returnCodes error -match glob -result {*cannot read*absent_pending*}

cleanupTests
