lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Everything printed between the markers is read by sutau::place::reading
sutau::util::tool_arguments [info script]
sutau::util::main {
    sutau::util::arguments {liberty netlist sdc spef sdf}
    read_liberty $liberty
    puts "sutau: read_verilog"
    read_verilog $netlist
    link_design boundary
    puts "sutau: read_sdc"
    read_sdc $sdc
    puts "sutau: read_spef"
    read_spef $spef
    puts "sutau: read_sdf"
    read_sdf $sdf
    puts "sutau: done"
}
