lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    sutau::util::arguments {libraries netlist sdc spef sdf summary}
    set problems [sutau::place::read_views $libraries $netlist $sdc $spef $sdf]
    if {[llength $problems] > 0} {
        error "OpenSTA does not read $spef and $sdf cleanly:\n[join $problems \n]"
    }
    set nets [sutau::place::net_capacitance [sutau::util::read_file $spef] $spef]
    set total 0.0
    foreach capacitance [dict values $nets] {
        set total [expr {$total + $capacitance}]
    }
    sutau::util::write_atomic $summary "nets [dict size $nets] wire_pf [format %.6f $total]\n"
}
