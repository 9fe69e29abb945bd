lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Run by sta. The markers are checked by sutau::map::default_mapping.
sutau::util::tool_arguments [info script]
sutau::util::main {
    sutau::util::arguments {liberty netlist top sdc report}

    read_liberty $liberty
    puts "sutau: read_verilog"
    read_verilog $netlist
    link_design $top
    puts "sutau: read_sdc"
    read_sdc $sdc
    puts "sutau: check_setup"
    check_setup -verbose
    puts "sutau: report_checks"
    report_checks -path_delay max -digits 4 > $report
    puts "sutau: done"
}
