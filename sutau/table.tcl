namespace eval sutau::table {}

# Element-wise greatest of equally shaped tables (lists of rows): the
# slowest side state at every grid point.
proc sutau::table::worst {tables} {
    if {[llength $tables] == 0} {
        error "no table to take the worst of"
    }
    set result [lindex $tables 0]
    set rows [llength $result]
    set columns [llength [lindex $result 0]]
    foreach row $result {
        if {[llength $row] != $columns} {
            error "a table with rows of $columns and [llength $row] values"
        }
        foreach value $row {
            if {![sutau::util::is_number $value]} {
                error "table entry '$value' is not a number"
            }
        }
    }
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != $rows} {
            error "tables of $rows and [llength $table] rows cannot be combined"
        }
        set combined {}
        foreach row $table kept $result {
            if {[llength $row] != $columns} {
                error "tables of $columns and [llength $row] columns cannot be combined"
            }
            lappend combined [lmap value $row previous $kept {expr {max($value, $previous)}}]
        }
        set result $combined
    }
    return $result
}

# The slowest side state at every grid point by its delay, with the
# transition of that same state: a worst transition from another state
# would pair two edges that no circuit has together. DELAYS and
# TRANSITIONS hold one table a state, in the same order. A tie in delay
# keeps the slower transition. Returns {delay_table transition_table}.
proc sutau::table::slowest_pair {delays transitions} {
    if {[llength $delays] == 0 || [llength $delays] != [llength $transitions]} {
        error "[llength $delays] delay tables and [llength $transitions] transition tables"
    }
    set shape [shape [lindex $delays 0]]
    foreach table [concat $delays $transitions] {
        if {[shape $table] ne $shape} {
            error "tables of [join $shape x] and [join [shape $table] x] cannot be combined"
        }
        foreach row $table {
            if {[llength $row] != [lindex $shape 1]} {
                error "a table with rows of [lindex $shape 1] and [llength $row] values"
            }
            foreach value $row {
                if {![sutau::util::is_number $value]} {
                    error "table entry '$value' is not a number"
                }
            }
        }
    }
    set delay_rows {}
    set transition_rows {}
    for {set row 0} {$row < [lindex $shape 0]} {incr row} {
        set delay_row {}
        set transition_row {}
        for {set column 0} {$column < [lindex $shape 1]} {incr column} {
            set best_delay -Inf
            set best_transition -Inf
            foreach delay_table $delays transition_table $transitions {
                set delay [lindex $delay_table $row $column]
                set transition [lindex $transition_table $row $column]
                if {$delay > $best_delay || ($delay == $best_delay && $transition > $best_transition)} {
                    set best_delay $delay
                    set best_transition $transition
                }
            }
            lappend delay_row $best_delay
            lappend transition_row $best_transition
        }
        lappend delay_rows $delay_row
        lappend transition_rows $transition_row
    }
    return [list $delay_rows $transition_rows]
}

proc sutau::table::shape {table} {
    return [list [llength $table] [llength [lindex $table 0]]]
}

# Bilinear value of a table at one slew and load. Outside the grid the
# end interval is extended, so a point past the last index follows the
# last two rows or columns.
proc sutau::table::lookup {slews loads table slew load} {
    if {[shape $table] ne [list [llength $slews] [llength $loads]]} {
        error "a table of [join [shape $table] x] does not fit [llength $slews] slews and [llength $loads] loads"
    }
    foreach value [list $slew $load] {
        if {![sutau::util::is_number $value]} {
            error "cannot look up a table at '$value'"
        }
    }
    lassign [interval $slews $slew] row row_share
    lassign [interval $loads $load] column column_share
    set corners {}
    foreach r [list $row [expr {$row + 1}]] {
        foreach c [list $column [expr {$column + 1}]] {
            lappend corners [lindex $table $r $c]
        }
    }
    lassign $corners low_low low_high high_low high_high
    set low [expr {$low_low + $column_share * ($low_high - $low_low)}]
    set high [expr {$high_low + $column_share * ($high_high - $high_low)}]
    return [expr {$low + $row_share * ($high - $low)}]
}

# Index of the interval that holds VALUE, and VALUE's share along it
proc sutau::table::interval {axis value} {
    set count [llength $axis]
    if {$count < 2} {
        error "an axis needs two points, not $count"
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $axis $index] <= [lindex $axis [expr {$index - 1}]]} {
            error "axis $axis does not rise"
        }
    }
    set index 0
    while {$index < $count - 2 && $value > [lindex $axis [expr {$index + 1}]]} {
        incr index
    }
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    return [list $index [expr {double($value - $low) / ($high - $low)}]]
}
