lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Run by sta. Exports the worst path to every output port and from every
# input port into FOLDER, and the paths of the design's FIXED list (none
# for no list), with an index paths.txt and the SDC load of every output
# port in ports.txt. For each path: its timing report, the side state
# of every cell (the slowest by the cell's own tables at the stage's slew and
# load), the deck of write_path_spice, the report_dcalc of every cell arc on
# it at the path's own slews, and its timing report at those slews.
# LIBRARIES holds the variants' library with the first release's where the
# design is the variants'.
proc pin_names {end} {
    return [lreverse [lmap pin [[$end path] pins] {get_full_name $pin}]]
}

proc report_path {arguments file} {
    report_checks {*}$arguments -path_delay max -fields {slew cap input_pins} -digits 6 > $file
}

# Path arguments that fix the edge at every pin, as the first report has them
proc edge_arguments {points} {
    set arguments {}
    set last [expr {[llength $points] - 1}]
    set position 0
    foreach point $points {
        set kind [expr {$position == 0 ? "from" : $position == $last ? "to" : "through"}]
        lappend arguments -[dict get $point edge]_$kind [dict get $point pin]
        incr position
    }
    return $arguments
}

# The one pin of a kit cell CELL that port START enters. OpenSTA finds no
# net of a port object, so the port's net is taken by the port's name,
# which is how the mapped netlists name it.
proc entered_pin {start cell} {
    set found {}
    foreach pin [get_pins -of_objects [get_nets $start]] {
        set instance [get_cells -of_objects $pin]
        if {[get_property $pin direction] eq "input"
                && [sutau::kits::short_name [get_property $instance ref_name]] eq $cell} {
            lappend found [get_full_name $pin]
        }
    }
    if {[llength $found] != 1} {
        error "fixed path: $start enters [llength $found] pins of $cell ([join $found {, }]), not one"
    }
    return [lindex $found 0]
}

sutau::util::tool_arguments [info script]
sutau::util::main {
    sutau::util::arguments {flavour kit corner build libraries netlist sdc spef folder limit fixed}
    if {[llength $libraries] == 0} {
        error "no library to read"
    }
    set header [sutau::header::load [file join $build headers $kit.tcl]]
    set cells {}
    foreach liberty $libraries {
        read_liberty $liberty
        lappend cells {*}[sutau::map::liberty_cells [sutau::util::read_file $liberty] $liberty]
    }
    read_verilog $netlist
    link_design [sutau::place::top $netlist]
    # OpenSTA links a cell of no library read as a black box without arcs,
    # and only warns
    foreach instance [get_cells *] {
        set type [get_property $instance ref_name]
        if {$type ni $cells} {
            error "$netlist: [get_full_name $instance] is a $type, which no library read holds"
        }
    }
    read_sdc $sdc
    if {$spef ne "none"} {
        read_spef $spef
    }

    # SELECTION
    set chosen {}
    foreach end [find_timing_paths -path_delay max -group_path_count $limit -endpoint_path_count 1] {
        set pins [pin_names $end]
        if {![dict exists $chosen $pins]} {
            dict set chosen $pins [list to [lindex $pins end]]
        }
    }
    foreach port [lsort [lmap port [all_inputs] {get_full_name $port}]] {
        foreach end [find_timing_paths -from [get_ports $port] -path_delay max -group_path_count 1 -endpoint_path_count 1] {
            set pins [pin_names $end]
            if {![dict exists $chosen $pins]} {
                dict set chosen $pins [list from $port]
            }
        }
    }
    if {[dict size $chosen] == 0} {
        error "no path from an input port to an output port"
    }
    if {[dict size $chosen] > $limit} {
        error "[dict size $chosen] distinct paths, more than $limit"
    }

    # FIXED PATHS
    # A fixed path that is also a worst one is exported once, as fixed
    if {$fixed ne "none"} {
        foreach case [sutau::paths::read_fixed $fixed] {
            lassign $case start cell end
            set through [entered_pin $start $cell]
            set ends [find_timing_paths -from [get_ports $start] -through [get_pins $through] -to [get_ports $end] \
                -path_delay max -group_path_count 1 -endpoint_path_count 1]
            if {[llength $ends] != 1} {
                error "fixed path: [llength $ends] paths from $start through $through to $end, not one"
            }
            dict set chosen [pin_names [lindex $ends 0]] [list fixed $through]
        }
    }

    # STUB SUBCIRCUITS
    # write_path_spice stops on device lines with parameters after the
    # model name, so it reads the ports alone and the deck gets our netlists.
    file mkdir $folder
    set stubs [file join $folder stubs.sp]
    set lines {}
    foreach cell $cells {
        set cell_netlist [sutau::liberty::netlist_path $build $flavour $kit [sutau::kits::short_name $cell]]
        if {![regexp -line {^\.subckt\s+.*$} [sutau::util::read_file $cell_netlist] line]} {
            error "$cell_netlist holds no subcircuit"
        }
        lappend lines $line .ends ""
    }
    sutau::util::write_atomic $stubs [join $lines \n]
    set models [file join $folder models.sp]
    sutau::util::write_atomic $models "* the repaired deck includes the models\n"

    set lines {}
    foreach port [lsort [lmap port [all_outputs] {get_full_name $port}]] {
        lappend lines [list $port [expr {[sta::port_ext_pin_cap [get_ports $port] max] * 1e12}]]
    }
    sutau::util::write_atomic [file join $folder ports.txt] [join $lines \n]\n

    # EXPORT
    # Every timing report and deck is written before any slew is assigned
    set sources {}
    set index 0
    set lines {}
    set exported {}
    dict for {pins why} $chosen {
        incr index
        set stem [file join $folder path$index]
        set start [lindex $pins 0]
        set end [lindex $pins end]
        set through [lrange $pins 1 end-1]
        report_path [list -from $start -through $through -to $end] $stem.report
        set points [sutau::paths::report_points [sutau::util::read_file $stem.report] $stem.report]
        set arguments [edge_arguments $points]
        write_path_spice -path_args $arguments -spice_file $stem \
            -lib_subckt_file $stubs -model_file $models -power VPWR -ground VGND -simulator ngspice

        # SIDE STATES
        set stages [sutau::paths::stages $points $stem.report]
        set states {}
        foreach stage $stages {
            set cell [sutau::kits::short_name [dict get $stage cell]]
            if {![dict exists $sources $cell]} {
                dict set sources $cell [sutau::liberty::cell_source $build $kit $corner $cell $header $flavour]
            }
            set source [dict get $sources $cell]
            # The state whose own table is slowest at the stage's slew and load
            set levels [sutau::states::slowest [dict get $source states] [dict get $stage input] \
                [sutau::paths::sense $stage] [dict get $stage output_edge] [dict get $stage slew] [dict get $stage load] \
                [dict get $source grid]]
            lappend states [list [dict get $stage instance] $levels]
        }
        sutau::util::write_atomic $stem.states [join $states \n]\n
        lappend exported [list $stem $through $arguments $stages]
        lappend lines [list $index $start $end {*}$why]
    }

    # CELL DELAYS AT THE PATH'S OWN SLEWS
    # STA keeps the worst slew of all arcs at a pin, so a cell after an
    # xnor2_1 or mux2i_1 sees the slew of the arc that is not on the path.
    # Each cell output gets the slew that report_dcalc gives for the path's
    # own arc, and the next cell is calculated from it.
    foreach entry $exported {
        lassign $entry stem through arguments stages
        close [open $stem.dcalc w]
        foreach {input output} $through stage $stages {
            set channel [open $stem.dcalc a]
            puts $channel "# $input $output"
            close $channel
            report_dcalc -from $input -to $output -max -digits 6 > $stem.arc
            set arc [sutau::paths::dcalc_arc [sutau::util::read_file $stem.arc] $input $output \
                [dict get $stage input_edge] [dict get $stage output_edge] $stem.arc]
            set channel [open $stem.dcalc a]
            puts -nonewline $channel [sutau::util::read_file $stem.arc]
            close $channel
            set_assigned_transition -[dict get $stage output_edge] -max [dict get $arc slew] [get_pins $output]
        }
        file delete $stem.arc
        report_path $arguments $stem.own.report
    }
    sutau::util::write_atomic [file join $folder paths.txt] [join $lines \n]\n
}
