lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Writes reports/stepcheck.md from the cells' CSV files, and fails when a
# figure of the product step cap misses the bound
sutau::util::main {
    if {[llength $argv] == 0} {
        error "usage: stepcheck_report.tcl CSV..."
    }
    set rows [sutau::stepcheck::read_rows $argv]
    lassign [sutau::stepcheck::report $rows] text misses
    sutau::util::write_atomic [file join $sutau::root reports stepcheck.md] $text
    if {$misses} {
        error "$misses figures of the one-fortieth cap miss the bound; see reports/stepcheck.md"
    }
}
