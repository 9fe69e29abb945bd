lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    sutau::util::arguments {kit output}
    sutau::header::write [sutau::header::read $kit] $output
}
