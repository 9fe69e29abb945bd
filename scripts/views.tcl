lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Run by sta. write: the SDF from the SPEF. read: every view read once more,
# with markers in the output, which sutau::place::reading checks. LIBERTY is
# a list of libraries.
proc mark {kind step} {
    if {$kind eq "read"} {
        puts "sutau: $step"
    }
}

sutau::util::tool_arguments [info script]
sutau::util::main {
    sutau::util::arguments {kind libraries netlist sdc spef sdf}
    if {$kind ni {write read}} {
        error "no kind $kind (kinds: write read)"
    }

    foreach library $libraries {
        read_liberty $library
    }
    mark $kind read_verilog
    read_verilog $netlist
    link_design [sutau::place::top $netlist]
    mark $kind read_sdc
    read_sdc $sdc
    mark $kind read_spef
    read_spef $spef

    if {$kind eq "write"} {
        write_sdf -digits 5 -no_timestamp $sdf
    } else {
        mark $kind read_sdf
        read_sdf $sdf
        mark $kind done
    }
}
