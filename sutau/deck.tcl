namespace eval sutau::deck {
    variable table_slew_limit 1.5   ;# ns, the output transition that sets each cell's largest load
}

# MODELS

proc sutau::deck::model_folder {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# The cells hold only MOSFETs, so decks load the FET part of the combined
# library's section; the whole section costs about 6 s per ngspice process.
proc sutau::deck::models {process {load fet}} {
    set folder [model_folder]
    switch -- $load {
        fet {
            set lines {}
            foreach part [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global models_fet] {
                set path [file join $folder continuous $part.spice]
                if {![file readable $path]} {
                    error "model file $path is missing"
                }
                lappend lines ".include $path"
            }
            return [join $lines \n]
        }
        section {
            return ".lib [file join $folder sky130.lib.spice] $process"
        }
        default {
            error "unknown model load $load (fet or section)"
        }
    }
}

# GRIDS

proc sutau::deck::grids_file {} {
    return [file join $sutau::root templates grids.tcl]
}

proc sutau::deck::grid {flavour kit corner cell {path ""}} {
    if {$path eq ""} {
        set path [grids_file]
    }
    set reader [interp create -safe]
    $reader eval {set found {}; proc grid {args} {global found; lappend found $args}}
    $reader eval [sutau::util::read_file $path]
    set rows [$reader eval {set found}]
    interp delete $reader
    foreach row $rows {
        if {[llength $row] != 6} {
            error "$path: grid row '$row' needs flavour, kit, corner, cell, slews and loads"
        }
        lassign $row row_flavour row_kit row_corner row_cell slews loads
        if {[list $row_flavour $row_kit $row_corner $row_cell] ne [list $flavour $kit $corner $cell]} {
            continue
        }
        foreach axis {slews loads} {
            set values [set $axis]
            if {[llength $values] < 2} {
                error "$path: $cell $axis of $flavour $kit $corner has fewer than two points"
            }
            set previous 0
            foreach value $values {
                if {![sutau::util::is_number $value] || $value <= $previous} {
                    error "$path: $cell $axis of $flavour $kit $corner must rise and be positive ($values)"
                }
                set previous $value
            }
        }
        return [dict create slews $slews loads $loads]
    }
    error "$path: no grid for $cell in $flavour $kit $corner (make grids writes it)"
}

# TIMING OF ONE POINT

# Window and step cap of one transient, in seconds. The input ramp is the
# header's full-swing ramp. The expected output edge comes from the cell's
# drive (table slew per load, ns/pF); it ignores the intrinsic part, so it is
# a lower bound and the step cap errs short.
proc sutau::deck::timing {header slew load drive} {
    set ramp [expr {[sutau::header::ramp $header $slew rise] * 1e-9}]
    set swing [expr {([dict get $header slew_upper_threshold_pct_rise] - [dict get $header slew_lower_threshold_pct_rise]) / 100.0}]
    set derate [dict get $header slew_derate_from_library]
    if {$drive eq ""} {
        set edge Inf
        set window [expr {2 * $ramp + 10e-9}]
    } else {
        set edge [expr {$drive * $load * $derate / $swing * 1e-9}]
        set window [expr {2 * $ramp + 4 * $edge + 0.3e-9}]
    }
    set step [expr {min($ramp, $edge) / 40.0}]
    return [dict create ramp $ramp window $window step $step]
}

# DECK TEXT

proc sutau::deck::substitute {template values} {
    set mapping {}
    dict for {name value} $values {
        lappend mapping "\${$name}" $value
    }
    set text [string map $mapping $template]
    if {[regexp {\$\{([A-Za-z_]+)\}} $text -> missing]} {
        error "template leaves \${$missing} unset"
    }
    return $text
}

proc sutau::deck::node {pin} {
    return [string tolower $pin]
}

# One transient: the pin rises at t1 and falls at t2, the other inputs hold
# their levels, and the output's delays, slews and settled levels are measured.
proc sutau::deck::point_lines {header vdd cell pin sense levels tag slew load drive} {
    set timing [timing $header $slew $load $drive]
    set ramp [dict get $timing ramp]
    set window [dict get $timing window]
    set t1 2e-11
    set t2 [expr {$t1 + $window}]
    set stop [expr {$t2 + $window}]
    set output [node [sutau::cells::output $cell]]
    set input [node $pin]

    set lines {}
    foreach other [sutau::cells::inputs $cell] {
        set net [node $other]
        if {$other eq $pin} {
            lappend lines "alterparam base_$net = 0" "alterparam top_$net = $vdd"
        } else {
            set level [expr {[dict get $levels $other] * $vdd}]
            lappend lines "alterparam base_$net = $level" "alterparam top_$net = $level"
        }
    }
    lappend lines "alterparam ramp = $ramp" "alterparam t1 = $t1" "alterparam t2 = $t2" "alterparam cload = [expr {$load * 1e-12}]"
    lappend lines reset
    lappend lines [format "tran %.4g %.6g 0 %.4g" [dict get $timing step] $stop [dict get $timing step]]

    # Input rise first: a negative unate output falls on it
    if {$sense eq "negative_unate"} {
        set first fall
        set second rise
    } else {
        set first rise
        set second fall
    }
    foreach edge [list $first $second] input_edge {rise fall} {
        set input_level [expr {[dict get $header input_threshold_pct_$input_edge] / 100.0 * $vdd}]
        set output_level [expr {[dict get $header output_threshold_pct_$edge] / 100.0 * $vdd}]
        set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0 * $vdd}]
        set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0 * $vdd}]
        set code [string index $edge 0]
        lappend lines "meas tran c${code}_$tag trig v($input) val=$input_level $input_edge=1 targ v($output) val=$output_level $edge=1"
        if {$edge eq "rise"} {
            lappend lines "meas tran ${code}t_$tag trig v($output) val=$lower rise=1 targ v($output) val=$upper rise=1"
        } else {
            lappend lines "meas tran ${code}t_$tag trig v($output) val=$upper fall=1 targ v($output) val=$lower fall=1"
        }
    }
    lappend lines "meas tran sa_$tag find v($output) at=$t2" "meas tran sb_$tag find v($output) at=[expr {$stop - 0.01 * $window}]"
    return $lines
}

# Input capacitance: the charge of the pin's source over a whole ramp and
# the settling after it, with the output loaded.
proc sutau::deck::charge_lines {header vdd cell pin levels tag slew load drive} {
    set lines [point_lines $header $vdd $cell $pin negative_unate $levels $tag $slew $load $drive]
    set lines [lsearch -all -inline -not -glob $lines "meas *"]
    set window [dict get [timing $header $slew $load $drive] window]
    set t1 2e-11
    set t2 [expr {$t1 + $window}]
    set stop [expr {$t2 + $window}]
    set source v[node $pin]
    lappend lines "meas tran qr_$tag integ i($source) from=$t1 to=$t2" "meas tran qf_$tag integ i($source) from=$t2 to=$stop"
    return $lines
}

# Deck of one cell: every side-state run over the whole grid, then one
# charge run per side state at the grid's middle point.
proc sutau::deck::text {cell kit corner flavour netlist header grid args} {
    set options [dict merge {drive auto load fet} $args]
    set conditions [sutau::kits::corner $corner]
    set vdd [dict get $conditions vdd]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set drive [dict get $options drive]
    if {$drive eq "auto"} {
        variable table_slew_limit
        set drive [expr {$table_slew_limit / [lindex $loads end]}]
    }

    set sources {}
    foreach pin [sutau::cells::inputs $cell] {
        set net [node $pin]
        lappend sources ".param base_$net=0 top_$net=0"
        lappend sources "v$net $net 0 pwl(0 'base_$net' 't1' 'base_$net' 't1+ramp' 'top_$net' 't2' 'top_$net' 't2+ramp' 'base_$net')"
    }

    set ports {}
    foreach port [sutau::netlist::ports [sutau::util::read_file $netlist]] {
        switch -- $port {
            VPWR - VPB { lappend ports vpwr }
            VGND - VNB { lappend ports vgnd }
            default {
                if {$port ni [concat [sutau::cells::inputs $cell] [sutau::cells::output $cell]]} {
                    error "$netlist: port $port of $cell is neither a supply nor a pin of the cell table"
                }
                lappend ports [node $port]
            }
        }
    }

    set runs {}
    set index 0
    foreach run [sutau::cells::runs $cell] {
        lassign $run pin sense levels
        lappend runs "* run $index: $pin $sense, [expr {[dict size $levels] ? [sutau::cells::condition $levels] : {no side input}}]"
        foreach slew $slews slew_index [range [llength $slews]] {
            foreach load $loads load_index [range [llength $loads]] {
                lappend runs {*}[point_lines $header $vdd $cell $pin $sense $levels ${index}_${slew_index}_$load_index $slew $load $drive]
            }
        }
        incr index
    }

    lassign [charge_point $grid] slew load
    set index 0
    foreach run [sutau::cells::runs $cell] {
        lassign $run pin sense levels
        lappend runs "* charge $index: $pin, [expr {[dict size $levels] ? [sutau::cells::condition $levels] : {no side input}}]"
        lappend runs {*}[charge_lines $header $vdd $cell $pin $levels $index $slew $load $drive]
        incr index
    }

    set template [sutau::util::read_file [file join $sutau::root templates arc.sp]]
    return [substitute $template [dict create \
        cell $cell flavour $flavour kit $kit corner $corner \
        models [models [dict get $conditions process] [dict get $options load]] \
        netlist [file normalize $netlist] temperature [dict get $conditions temperature] vdd $vdd \
        sources [join $sources \n] ports [join $ports] subckt [sutau::kits::cell $kit $cell] \
        output [node [sutau::cells::output $cell]] runs [join $runs \n]]]
}

# Charge runs use the middle slew and the middle load of the grid
proc sutau::deck::charge_point {grid} {
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    return [list [lindex $slews [expr {[llength $slews] / 2}]] [lindex $loads [expr {[llength $loads] / 2}]]]
}

proc sutau::deck::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}
