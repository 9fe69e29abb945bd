lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    lassign $argv report makefile
    set cells [lrange $argv 2 end]
    if {[llength $cells] == 0} {
        error "usage: twins.tcl REPORT MAKEFILE CELL..."
    }
    set usable [sutau::kits::twins $cells [sutau::kits::names] [file join $sutau::root signoff pending] $report]
    set lines [list "# Written by scripts/twins.tcl from $report; do not edit."]
    dict for {kit found} $usable {
        lappend lines "TWINS_$kit := $found"
    }
    sutau::util::write_atomic $makefile [join $lines \n]\n
}
