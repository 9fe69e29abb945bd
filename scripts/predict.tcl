lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

proc columns {kind} {
    return [dict get {
        paths {kit corner path start end ngspice_ps sta_ps effort_sum_ps effort_graph_ps sta_error_pct sum_error_pct graph_error_pct}
        stages {kit corner path stage instance cell input output input_edge output_edge load_pf effort_ps ngspice_ps error_pct}
    } $kind]
}

# Effort prediction of the exported paths of one kit and corner, against
# the same paths in ngspice
sutau::util::main {
    sutau::util::arguments {kit corner build paths_out stages_out}
    set netlist [sutau::predict::netlist [sutau::util::read_file [set path [file join $build map extracted $kit $corner boundary.v]]] $path]
    set library [sutau::liberty::library_name extracted $kit $corner]
    set liberty [file join $build lib extracted $kit $library.lib]
    set cells [sutau::predict::liberty_cells [sutau::util::read_file $liberty] $liberty]
    set spef [file join $build place extracted $kit $corner boundary.spef]
    set wires [sutau::place::net_capacitance [sutau::util::read_file $spef] $spef]
    set port_loads {}
    foreach row [sutau::paths::read_lines [file join $build paths $kit $corner export ports.txt] 2] {
        dict set port_loads {*}$row
    }
    set loads [sutau::predict::loads $netlist $cells $wires $port_loads]
    set parameters [sutau::predict::parameters [sutau::effort::read_csv [file join $build effort params.csv]] $kit $corner]
    set arrivals [sutau::predict::arrivals $netlist $cells $loads $parameters]

    set folder [file join $build paths $kit $corner]
    set measured {}
    foreach row [sutau::paths::read_csv [file join $folder paths.csv] [sutau::paths::path_columns]] {
        dict set measured [dict get $row path] $row
    }
    set stage_measured {}
    foreach row [sutau::paths::read_csv [file join $folder stages.csv] [sutau::paths::stage_columns]] {
        dict set stage_measured [list [dict get $row path] [dict get $row stage]] [dict get $row ngspice_ps]
    }

    set path_rows {}
    set stage_rows {}
    foreach path [split [string trim [sutau::util::read_file [file join $folder paths.plan]]] \n] {
        set index [dict get $path index]
        set stages [dict get $path stages]
        set end_net [lindex [dict get $netlist ports [dict get $path end]] 1]
        set predicted [sutau::predict::path $netlist $cells $loads $parameters $arrivals $stages $end_net \
            [dict get [lindex $stages end] output_edge]]
        set row [dict get $measured $index]
        set ngspice [dict get $row ngspice_ps]
        lappend path_rows [dict create kit $kit corner $corner path $index start [dict get $path start] end [dict get $path end] \
            ngspice_ps $ngspice sta_ps [dict get $row sta_ps] effort_sum_ps [dict get $predicted sum] \
            effort_graph_ps [dict get $predicted graph] sta_error_pct [dict get $row error_pct] \
            sum_error_pct [expr {([dict get $predicted sum] - $ngspice) / $ngspice * 100.0}] \
            graph_error_pct [expr {([dict get $predicted graph] - $ngspice) / $ngspice * 100.0}]]
        set number 0
        foreach stage $stages effort [dict get $predicted delays] {
            incr number
            set instance [dict get $netlist instances [dict get $stage instance]]
            set output [dict get [lindex $instance 1] [dict get $stage output]]
            set reference [dict get $stage_measured [list $index $number]]
            lappend stage_rows [dict create kit $kit corner $corner path $index stage $number instance [dict get $stage instance] \
                cell [sutau::kits::short_name [dict get $stage cell]] input [dict get $stage input] output [dict get $stage output] \
                input_edge [dict get $stage input_edge] output_edge [dict get $stage output_edge] load_pf [dict get $loads $output] \
                effort_ps $effort ngspice_ps $reference error_pct [expr {($effort - $reference) / $reference * 100.0}]]
        }
    }
    sutau::util::write_atomic $paths_out [sutau::paths::csv [columns paths] $path_rows]
    sutau::util::write_atomic $stages_out [sutau::paths::csv [columns stages] $stage_rows]
}
