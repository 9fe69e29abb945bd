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

proc sutau::table::shape {table} {
    return [list [llength $table] [llength [lindex $table 0]]]
}
