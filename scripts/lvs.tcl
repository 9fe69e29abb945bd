lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# The extracted netlist is written only after it matches the kit schematic.
# With listed first, the twin stands on signoff/pending as sutau:lvs:KIT/CELL
# and must still mismatch; OUTPUT then records that it does.
sutau::util::main {
    if {[lindex $argv 0] eq "listed"} {
        set argv [lrange $argv 1 end]
        sutau::util::arguments {kit cell layout folder output}
        set verdict [sutau::extract::listed_lvs $kit $cell $layout $folder]
        puts $verdict
        sutau::util::write_atomic $output $verdict\n
    } else {
        sutau::util::arguments {kit cell layout folder output}
        sutau::extract::lvs $kit $cell $layout $folder
        sutau::util::write_atomic $output [sutau::util::read_file $layout]
    }
}
