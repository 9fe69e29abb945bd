lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    sutau::util::arguments {flavour kit cell output}
    if {$flavour ne "plain"} {
        error "no $flavour netlists yet; only plain"
    }
    sutau::netlist::write $kit $cell $output
}
