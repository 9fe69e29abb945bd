lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    sutau::util::arguments {build table}
    set rows [sutau::map::check $build]
    set lines [list [join {flavour kit corner cell instances} ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    sutau::util::write_atomic $table [join $lines \n]\n
}
