lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    if {[llength $argv] < 3} {
        error "usage: extract.tcl KIT FOLDER CELL..."
    }
    sutau::extract::run [lindex $argv 0] [lrange $argv 2 end] [lindex $argv 1]
}
