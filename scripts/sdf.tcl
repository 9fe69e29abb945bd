lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::tool_arguments [info script]
sutau::util::main {
    sutau::util::arguments {liberty netlist sdc spef sdf}
    read_liberty $liberty
    read_verilog $netlist
    link_design boundary
    read_sdc $sdc
    read_spef $spef
    write_sdf -digits 5 -no_timestamp $sdf
}
