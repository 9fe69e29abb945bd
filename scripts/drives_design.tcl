lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    if {[llength $argv] < 2} {
        error "usage: drives_design.tcl VERILOG CELL..."
    }
    sutau::util::write_atomic [lindex $argv 0] [sutau::design::drives [lrange $argv 1 end]]
}
