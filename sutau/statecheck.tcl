namespace eval sutau::statecheck {
    variable bound_pct 0.5
    variable bound_ps 0.2
    variable columns {flavour kit corner cell pin sense table slew_index load_index pruned_ns full_ns difference_pct difference_ps pass}
}

# Output edges of every run that the arc deck left out, as a dict of run
# index to edges
proc sutau::statecheck::complement {kept} {
    set left {}
    dict for {run edges} $kept {
        dict set left $run {}
        foreach edge {rise fall} {
            if {$edge ni $edges} {
                dict lappend left $run $edge
            }
        }
    }
    return $left
}

proc sutau::statecheck::count {kept} {
    set total 0
    dict for {run edges} $kept {
        incr total [llength $edges]
    }
    return $total
}

# Every table of every arc of the pruned library against the full-state
# one, point by point, as rows of the columns above (times in ns)
proc sutau::statecheck::compare {stem pruned full} {
    variable bound_pct
    variable bound_ps
    if {[llength $pruned] != [llength $full]} {
        error "[llength $pruned] pruned arcs against [llength $full] full-state arcs"
    }
    set rows {}
    foreach arc $pruned reference $full {
        foreach key {pin sense} {
            if {[dict get $arc $key] ne [dict get $reference $key]} {
                error "pruned arc [dict get $arc pin] [dict get $arc sense] stands against [dict get $reference pin] [dict get $reference sense]"
            }
        }
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            set slew_index 0
            foreach row [dict get $arc $table] reference_row [dict get $reference $table] {
                if {[llength $row] != [llength $reference_row]} {
                    error "[dict get $arc pin] $table rows of [llength $row] and [llength $reference_row] values"
                }
                set load_index 0
                foreach value $row settled $reference_row {
                    set difference [expr {$value - $settled}]
                    set percent [expr {$settled == 0 ? ($difference == 0 ? 0.0 : Inf) : 100.0 * $difference / abs($settled)}]
                    set pass [expr {abs($percent) <= $bound_pct || abs($difference) * 1e3 <= $bound_ps}]
                    lappend rows [list {*}$stem [dict get $arc pin] [dict get $arc sense] $table $slew_index $load_index \
                        $value $settled $percent [expr {$difference * 1e3}] $pass]
                    incr load_index
                }
                incr slew_index
            }
        }
    }
    return $rows
}

proc sutau::statecheck::csv {rows runs kept} {
    variable columns
    set lines [list "# run-edges [expr {2 * $runs}] kept [count $kept]" [join $columns ,]]
    foreach row $rows {
        lassign $row flavour kit corner cell pin sense table slew_index load_index value settled percent picoseconds pass
        lappend lines [join [list $flavour $kit $corner $cell $pin $sense $table $slew_index $load_index \
            [format %.6g $value] [format %.6g $settled] [format %.4f $percent] [format %.4f $picoseconds] $pass] ,]
    }
    return [join $lines \n]\n
}

# Rows and run-edge counts of one table written by csv
proc sutau::statecheck::read {path} {
    variable columns
    set lines [split [string trim [sutau::util::read_file $path]] \n]
    if {![regexp {^# run-edges (\d+) kept (\d+)$} [lindex $lines 0] -> total kept] || [lindex $lines 1] ne [join $columns ,]} {
        error "$path: not a state check table"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns] || [lindex $fields end] ni {0 1}
                || [lindex $fields 6] ni {cell_rise cell_fall rise_transition fall_transition}} {
            error "$path: garbled line $number: $line"
        }
        foreach value [lrange $fields 9 12] {
            if {![sutau::util::is_number $value]} {
                error "$path: garbled line $number: $line"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path: no figures"
    }
    return [list $rows $total $kept]
}

# The row whose difference is largest against the bound
proc sutau::statecheck::worst {rows} {
    variable bound_pct
    variable bound_ps
    return [sutau::util::worst_row $rows 11 12 $bound_pct $bound_ps]
}

# Returns {markdown misses}
proc sutau::statecheck::report {paths} {
    variable bound_pct
    variable bound_ps
    set lines [list "# Side-state pruning check" "" \
        "Written by scripts/statecheck.tcl (make statecheck); do not edit." "" \
        "Each side state runs first at the four corners and the middle of its grid (the probe deck), and a state goes on to the rest of the grid for an output edge only where its delay is the slowest of its arc, or within ${::sutau::states::prune_pct}% of the slowest, at one of those points. This check runs the states and edges that were left out on the rest of the grid, builds every arc from all states, and compares every table of the pruned library with it at every point. Every value must lie within ${bound_pct}% or ${bound_ps} ps." "" \
        "| flavour | kit | corner | cell | run-edges | on the whole grid | values | outside | worst difference |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set misses 0
    set total_edges 0
    set total_kept 0
    foreach path [lsort $paths] {
        lassign [read $path] rows total kept
        incr total_edges $total
        incr total_kept $kept
        set outside [llength [lsearch -all -index 13 $rows 0]]
        incr misses $outside
        lassign [worst $rows] flavour kit corner cell pin sense table slew_index load_index value settled percent picoseconds
        lappend lines "| $flavour | $kit | $corner | $cell | $total | $kept | [llength $rows] | $outside |\
            [format %+.3f $percent]% ([format %+.3f $picoseconds] ps, $pin $sense $table at slew $slew_index, load $load_index) |"
    }
    lappend lines "" "Of $total_edges run-edges (a side state and an output edge), $total_kept ran on the whole grid."
    return [list [join $lines \n]\n $misses]
}
