lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Writes the committed grids and their report from the largest-load rows
sutau::util::main {
    set rows {}
    foreach path $argv {
        foreach line [split [string trim [sutau::util::read_file $path]] \n] {
            if {[llength $line] != 7} {
                error "$path: garbled largest-load row '$line'"
            }
            lappend rows $line
        }
    }
    if {[llength $rows] == 0} {
        error "usage: grids.tcl ROW_FILE..."
    }
    set rows [lsort -index 0 [lsort -index 1 [lsort -index 2 [lsort -index 3 $rows]]]]

    set slews [sutau::util::geometric 0.01 1.5 7]
    set grid_lines [list \
        "# Written by scripts/grids.tcl (make grids) from largest-load searches in ngspice; do not edit." \
        "# grid flavour kit corner cell {input slews, ns} {loads, pF}"]
    set report [list "# Characterisation grids" "" \
        "Written by scripts/grids.tcl (make grids); do not edit." "" \
        "Every cell has seven input slews, geometric from 10 ps to 1.5 ns, and seven loads, geometric from 0.5 fF to its largest load." \
        "The largest load is where the slowest output transition of any arc and side state reaches 1.5 ns with a 10 ps input." \
        "It was found by a secant search in ngspice on the netlist of each flavour." "" \
        "| flavour | kit | corner | cell | largest load (fF) | transition there (ns) | runs |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row flavour kit corner cell largest transition runs
        set loads [sutau::util::geometric 0.0005 $largest 7]
        lappend grid_lines "grid $flavour $kit $corner $cell {[lmap value $slews {format %.4g $value}]} {[lmap value $loads {format %.4g $value}]}"
        lappend report "| $flavour | $kit | $corner | $cell | [format %.2f [expr {$largest * 1000}]] | [format %.4f $transition] | $runs |"
    }
    sutau::util::write_atomic [file join $sutau::root templates grids.tcl] [join $grid_lines \n]\n
    sutau::util::write_atomic [file join $sutau::root reports grids.md] [join $report \n]\n
}
