lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    if {[llength $argv] < 3} {
        error "usage: map_check.tcl build table FLAVOUR/KIT/CORNER/DESIGN..."
    }
    set rows [sutau::map::check [lindex $argv 0] [lrange $argv 2 end]]
    set table [lindex $argv 1]
    set lines [list [join {flavour kit corner design cell instances} ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    sutau::util::write_atomic $table [join $lines \n]\n
}
