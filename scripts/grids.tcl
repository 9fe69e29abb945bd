lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Writes the committed grids and their report from the largest-load rows
# (.row) and the midpoint studies (.study) that refine some of them
# With -keep first, the rows of the committed grids and report of every
# cell that the given rows do not study again stay as they are.

# A report row, | flavour | kit | corner | cell | ..., with its key
proc report_row {line} {
    return [list [lmap cell [lrange [split $line |] 1 4] {string trim $cell}] $line]
}

sutau::util::main {
    set keep 0
    if {[lindex $argv 0] eq "-keep"} {
        set keep 1
        set argv [lrange $argv 1 end]
    }
    # -source FLAVOUR/CORNER: where a cell's grid is studied from seven by
    # seven and its other corners start from, as the Makefile names it
    if {[lindex $argv 0] ne "-source" || [llength [split [lindex $argv 1] /]] != 2} {
        error "usage: grids.tcl ?-keep? -source FLAVOUR/CORNER ROW_FILE..."
    }
    lassign [split [lindex $argv 1] /] source_flavour source_corner
    set argv [lrange $argv 2 end]
    set rows {}
    set studies {}
    foreach path $argv {
        foreach line [split [string trim [sutau::util::read_file $path]] \n] {
            if {[string match *.study $path]} {
                if {[llength $line] != 13} {
                    error "$path: garbled study row '$line'"
                }
                dict set studies [lrange $line 0 3] [lrange $line 4 end]
                continue
            }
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

    set grid_lines [list \
        "# Written by scripts/grids.tcl (make grids) from largest-load searches and midpoint studies in ngspice; do not edit." \
        "# grid flavour kit corner cell {input slews, ns} {loads, pF}"]
    set report [list "# Characterisation grids" "" \
        "Written by scripts/grids.tcl (make grids); do not edit." "" \
        "Every grid starts with seven input slews, geometric from 10 ps to 1.5 ns, and seven loads, geometric from 0.5 fF to the cell's largest load." \
        "The largest load is where the slowest output transition of any arc and side state reaches 1.5 ns with a 10 ps input." \
        "It was found by a secant search in ngspice on the netlist of each flavour." "" \
        "Each grid is then refined by a midpoint study, and a grid marked not studied keeps its seven by seven points." \
        "Each round simulates the grid together with the midpoint of every interval of both axes and every cell centre, and compares bilinear interpolation of the tables with ngspice there." \
        "A point measured in an earlier round is not simulated again, because a refined grid point is written exactly as the midpoint it was." \
        "An interval whose midpoint or centre uses more than [format %g $sutau::gridstudy::accept] of the 5% or 2 ps bound of the arcs check is split, the worst first, up to $sutau::gridstudy::most_rounds rounds and $sutau::gridstudy::most_points points an axis." \
        "The shares give the largest share of the bound at any midpoint, over every arc, side state and table, on the seven by seven grid and on the grid written." "" \
        "Every other corner of the $source_flavour flavour starts from the cell's $source_corner grid: every midpoint of that grid is simulated at the new corner, and the grid is kept when its largest share is within [format %g $sutau::gridstudy::accept] (plan, \"The 125 C corner\"), with no study round; otherwise the study runs from seven by seven." \
        "A kept grid ends at its start's largest load, not at the largest load of its own row." \
        "The plain flavour is studied from seven by seven; a plain row that names a start tried the extracted grid first, before this rule, and missed." \
        "Transients and CPU seconds count every deck of the cell's study, the start's included, and read - for a study run before they were recorded." "" \
        "| flavour | kit | corner | cell | largest load (fF) | transition there (ns) | runs | slews x loads | started from | share there | study rounds | largest midpoint share, 7 x 7 | largest midpoint share, written | transients | CPU (s) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row flavour kit corner cell largest transition runs
        set grid [sutau::gridstudy::base $largest]
        set study [list "7 x 7" - "not studied" - - - -]
        set key [list $flavour $kit $corner $cell]
        if {[dict exists $studies $key]} {
            lassign [dict get $studies $key] slews loads rounds greatest first from start transients seconds
            set grid [dict create slews $slews loads $loads]
            if {$from eq "-"} {
                set study [list "7 x 7" - $rounds $first $greatest $transients $seconds]
            } elseif {$rounds == 0} {
                set study [list [string map {/ " "} $from] $start 0 - $start $transients $seconds]
            } else {
                set study [list "[string map {/ " "} $from], missed; then 7 x 7" $start $rounds $first $greatest $transients $seconds]
            }
        }
        lappend grid_lines "grid $flavour $kit $corner $cell {[dict get $grid slews]} {[dict get $grid loads]}"
        lappend report "| $flavour | $kit | $corner | $cell | [format %.2f [expr {$largest * 1000}]] | [format %.4f $transition] | $runs | [llength [dict get $grid slews]] x [llength [dict get $grid loads]] | [join $study { | }] |"
    }
    set keys [lmap row $rows {lrange $row 0 3}]
    foreach key [dict keys $studies] {
        if {$key ni $keys} {
            error "the study of [join $key] has no largest-load row"
        }
    }
    if {$keep} {
        set grids_path [file join $sutau::root templates grids.tcl]
        set kept [sutau::util::kept_rows [sutau::util::read_file $grids_path] grid $keys $grids_path]
        set header [lrange $grid_lines 0 1]
        set grid_lines [concat $header [lsort [concat [lrange $grid_lines 2 end] $kept]]]
        set report_path [file join $sutau::root reports grids.md]
        set table {}
        foreach line [split [sutau::util::read_file $report_path] \n] {
            if {[regexp {^\| (plain|extracted) \| } $line]} {
                set cells [lrange [split $line |] 1 end-1]
                # A row of the report before the reuse rule: studied from
                # seven by seven, its transients not recorded
                if {[llength $cells] == 11} {
                    set cells [concat [lrange $cells 0 7] {" 7 x 7 " " - "} [lrange $cells 8 end] {" - " " - "}]
                    set line |[join $cells |]|
                } elseif {[llength $cells] != 15} {
                    error "$report_path: garbled row '$line'"
                }
                lappend table [report_row $line]
            }
        }
        set first [lsearch -regexp $report {^\| (plain|extracted) \| }]
        set fresh [lmap line [lrange $report $first end] {report_row $line}]
        foreach row $table {
            if {[lindex $row 0] ni $keys} {
                lappend fresh $row
            }
        }
        set report [concat [lrange $report 0 [expr {$first - 1}]] [lmap row [lsort -index 0 $fresh] {lindex $row 1}]]
    }
    sutau::util::write_atomic [file join $sutau::root templates grids.tcl] [join $grid_lines \n]\n
    sutau::util::write_atomic [file join $sutau::root reports grids.md] [join $report \n]\n
}
