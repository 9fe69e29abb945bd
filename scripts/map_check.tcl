lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    if {[llength $argv] < 4} {
        error "usage: map_check.tcl build table {library...} FLAVOUR/KIT/CORNER/DESIGN..."
    }
    set libraries [lindex $argv 2]
    if {[llength $libraries] == 0} {
        error "map_check.tcl: no library of the scope given"
    }
    set rows [sutau::map::check [lindex $argv 0] [lrange $argv 3 end] $libraries]
    set table [lindex $argv 1]
    set lines [list [join {flavour kit corner design cell instances} ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    sutau::util::write_atomic $table [join $lines \n]\n
}
