lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# The extracted netlist is written only after it matches the kit schematic
sutau::util::main {
    sutau::util::arguments {kit cell layout folder output}
    sutau::extract::lvs $kit $cell $layout $folder
    sutau::util::write_atomic $output [sutau::util::read_file $layout]
}
