namespace eval sutau::deck {
    variable table_slew_limit 1.5   ;# ns, the output transition that sets each cell's largest load
    variable edge_ceiling 0.8e-9    ;# s, the longest edge the step cap follows (20 ps at one fortieth)
    variable spread 20              ;# the step cap follows no edge faster than this share of the slower one
    variable settle_tail 0.6e-9     ;# s, the tail of the settle study's windows
    variable settle_band 0.02       ;# of the supply, an output counted as settled
    variable settle_reruns 3        ;# doublings of the study tail before a cell fails

    # Every deck runs at the gmin of the leakage decks and the sign-off
    # configurations. At ngspice's default of 1e-12 S the conductance, not
    # the devices' leakage, sets the charge of an off series stack's inner
    # nodes before an edge, and hd xnor2_4's B fall at 1.5 ns came out
    # 2.6 ps short.
    variable gmin 1e-18
}

# The options of every deck
proc sutau::deck::options {} {
    variable gmin
    return "itl1=100 itl4=10 gmin=$gmin"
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
    set rows [sutau::util::command_rows $path grid]
    set found {}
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
        if {[llength $found]} {
            error "$path: two grids for $cell in $flavour $kit $corner"
        }
        set found [dict create slews $slews loads $loads]
    }
    if {[llength $found] == 0} {
        error "$path: no grid for $cell in $flavour $kit $corner (make grids writes it)"
    }
    return $found
}

# SETTLE WINDOWS

proc sutau::deck::windows_file {} {
    return [file join $sutau::root templates windows.tcl]
}

# Window of every grid point of a cell in s, as rows of the slews
proc sutau::deck::windows {flavour kit corner cell grid {path ""}} {
    if {$path eq ""} {
        set path [windows_file]
    }
    set found {}
    foreach row [sutau::util::command_rows $path window] {
        if {[llength $row] != 5} {
            error "$path: window row needs flavour, kit, corner, cell and a table in ns"
        }
        lassign $row row_flavour row_kit row_corner row_cell table
        if {[list $row_flavour $row_kit $row_corner $row_cell] ne [list $flavour $kit $corner $cell]} {
            continue
        }
        if {[llength $found]} {
            error "$path: two window tables for $cell in $flavour $kit $corner"
        }
        if {[llength $table] != [llength [dict get $grid slews]]} {
            error "$path: the windows of $cell in $flavour $kit $corner have [llength $table] rows for [llength [dict get $grid slews]] slews"
        }
        foreach windows $table {
            if {[llength $windows] != [llength [dict get $grid loads]]} {
                error "$path: the windows of $cell in $flavour $kit $corner have a row of [llength $windows] for [llength [dict get $grid loads]] loads"
            }
            foreach window $windows {
                if {![sutau::util::is_number $window] || $window <= 0} {
                    error "$path: the windows of $cell in $flavour $kit $corner hold '$window', not a time"
                }
            }
            lappend found [lmap window $windows {expr {$window * 1e-9}}]
        }
    }
    if {[llength $found] == 0} {
        error "$path: no windows for $cell in $flavour $kit $corner (make windows writes them)"
    }
    return $found
}

# The window of every grid point, in s, from a settle study deck's
# measurements (VALUES): the latest time at which any run's output enters
# its settled band, or at which the input crosses its delay threshold if
# that is later, over 0.99 so that the settle check at 99% of the window
# finds the output settled, with a tenth and 10 ps to spare. MIDDLE is the
# input's threshold crossing in ideal ramps.
proc sutau::deck::needed_windows {cell grid header values middle source} {
    set t1 2e-11
    set runs [llength [sutau::cells::runs $cell]]
    set table {}
    foreach slew [dict get $grid slews] slew_index [range [llength [dict get $grid slews]]] {
        set ramp [expr {[sutau::header::ramp $header $slew rise] * 1e-9}]
        set row {}
        foreach load_index [range [llength [dict get $grid loads]]] {
            set needed [expr {$middle * $ramp}]
            for {set run 0} {$run < $runs} {incr run} {
                foreach code {r f} {
                    set name w${code}_${run}_${slew_index}_$load_index
                    if {![dict exists $values $name]} {
                        error "$source: settle time $name is missing"
                    }
                    set settled [dict get $values $name]
                    if {![sutau::util::is_number $settled]} {
                        error "$source: $name is '$settled', not a time"
                    }
                    set needed [expr {max($needed, $settled - $t1)}]
                }
            }
            # Whole tenths of a picosecond, rounded up
            lappend row [expr {ceil(($needed / 0.99 * 1.1 + 10e-12) * 1e13) / 1e13}]
        }
        lappend table $row
    }
    return $table
}

# Whether a study deck failed only because some output never entered its
# band, which a longer tail can cure; MESSAGE is the simulation's error
proc sutau::deck::unsettled {message} {
    return [regexp {measurements failed: (w[rf]_\d+_\d+_\d+ \(failed\)(, )?)+$} $message]
}

# The text of templates/windows.tcl from the study rows, one a file:
# flavour kit corner cell study_tail_ns reruns {windows in ns}
# With KEEP, the text of the committed windows, every row of a cell that
# PATHS do not study again stays as it is.
proc sutau::deck::windows_text {paths {keep ""}} {
    set lines {}
    foreach path $paths {
        set row [string trim [sutau::util::read_file $path]]
        if {[llength $row] != 7 || ![sutau::util::is_number [lindex $row 4]] || ![string is integer -strict [lindex $row 5]]} {
            error "$path: garbled study row"
        }
        foreach windows [lindex $row 6] {
            foreach window $windows {
                if {![sutau::util::is_number $window] || $window <= 0} {
                    error "$path: garbled study row"
                }
            }
        }
        lappend lines [list window {*}[lrange $row 0 3] [lindex $row 6]]
    }
    if {[llength $lines] == 0} {
        error "no study rows"
    }
    if {$keep ne ""} {
        lappend lines {*}[sutau::util::kept_rows $keep window [lmap line $lines {lrange $line 1 4}] "committed windows"]
    }
    set header [list "# Written by scripts/windows.tcl (make windows) from settle studies in ngspice; do not edit." \
        "# window flavour kit corner cell {windows in ns, a row a slew and a column a load}"]
    return [join [concat $header [lsort $lines]] \n]\n
}

# TIMING OF ONE POINT

# Window and step cap of one transient, in seconds. The input ramp is the
# header's full-swing ramp. The expected output edge comes from the cell's
# drive (table slew per load, ns/pF); it ignores the intrinsic part, so it is
# a lower bound and the step cap errs short.
proc sutau::deck::timing {header slew load drive {divisor 40} {length 1.0} {tail 0}} {
    # One ramp parameter serves both input edges
    if {[sutau::header::ramp $header 1.0 rise] != [sutau::header::ramp $header 1.0 fall]} {
        error "rise and fall slew thresholds differ; a deck has one ramp for both input edges"
    }
    set ramp [expr {[sutau::header::ramp $header $slew rise] * 1e-9}]
    set swing [expr {([dict get $header slew_upper_threshold_pct_rise] - [dict get $header slew_lower_threshold_pct_rise]) / 100.0}]
    set derate [dict get $header slew_derate_from_library]
    # This window, one input edge (LENGTH ramps), three expected output
    # edges and TAIL after the input starts, serves the settle study; the
    # arc decks take theirs from the study.
    if {$drive eq ""} {
        set edge Inf
        set window [expr {(1 + $length) * $ramp + 10e-9}]
    } else {
        set edge [expr {$drive * $load * $derate / $swing * 1e-9}]
        set window [expr {$length * $ramp + 3 * $edge + $tail}]
    }
    # The step follows the faster of the input ramp and the output edge, but
    # not below a twentieth of the slower. A gate's output swings no faster
    # than its input crosses the high-gain region, and an input ramp much
    # shorter than the output edge is over before the output has moved.
    variable spread
    set faster [expr {min($ramp, $edge)}]
    set slower [expr {max($ramp, $edge)}]
    if {$slower < Inf} {
        set faster [expr {max($faster, $slower / $spread)}]
    }

    # A slow input into a large load needs a ceiling as well: one fortieth of
    # its 2.5 ns edge moved a21oi_1's fall transition by 0.5% at 60 C.
    variable edge_ceiling
    set step [expr {min($faster, $edge_ceiling) / double($divisor)}]
    return [dict create ramp $ramp window $window step $step]
}

# DECK TEXT

proc sutau::deck::substitute {template values} {
    if {![dict exists $values options]} {
        dict set values options [options]
    }
    set mapping {}
    dict for {name value} $values {
        lappend mapping "\${$name}" $value
    }
    set text [string map $mapping $template]
    if {[regexp {\$\{([A-Za-z_][A-Za-z0-9_]*)\}} $text -> missing]} {
        error "template leaves \${$missing} unset"
    }
    return $text
}

proc sutau::deck::node {pin} {
    return [string tolower $pin]
}

# Source of one input: base level, then top from t1, then base again from t2
proc sutau::deck::pin_source {net} {
    return "v$net $net 0 pwl(0 'base_$net' 't1' 'base_$net' 't1+ramp' 'top_$net' 't2' 'top_$net' 't2+ramp' 'base_$net')"
}

proc sutau::deck::state_text {levels} {
    return [expr {[dict size $levels] ? [sutau::cells::condition $levels] : {no side input}}]
}

# One transient for each output edge of EDGES, each starting from the DC
# state before its input edge. A transient that carried both edges would
# start the second from the charge the first left on inner nodes (a21oi_1's
# pull-up node after A1 falls), which is not the slowest way there. Each
# transient's plot is destroyed once it is measured, because ngspice slows
# as plots pile up: an hd o22ai_1 deck of 1512 transients took 271 s with
# them kept and 107 s without, with the same measurements. OPTIONS holds
# divisor, length (of the input edge in ramps), tail (s), window (s, or
# empty for the one timing gives), edges and study (1 adds the time at
# which the output settles, for the settle study).
proc sutau::deck::point_lines {header vdd cell pin sense levels tag slew load drive options loaded_name} {
    upvar 1 $loaded_name loaded
    variable settle_band
    set timing [timing $header $slew $load $drive [dict get $options divisor] [dict get $options length] [dict get $options tail]]
    set ramp [dict get $timing ramp]
    set window [expr {[dict get $options window] eq "" ? [dict get $timing window] : [dict get $options window]}]
    set t1 2e-11
    set stop [expr {$t1 + $window}]
    set settled [expr {$stop - 0.01 * $window}]
    set output [node [sutau::cells::output $cell]]
    set input [node $pin]

    # The ramp and t1 are parameters of the behavioural source and take a
    # reset, which re-reads the circuit and cost 9 to 17 ms a transient on
    # hd nand2_1 and hdll o22ai_1 (design review V2); levels and the load are
    # set with alter, which needs none, so a reset comes only where the ramp
    # changes. Every alter is written before every transient, since a reset
    # drops them.
    set lines {}
    if {$loaded ne [list $ramp $t1]} {
        lappend lines "alterparam ramp = $ramp" "alterparam t1 = $t1" reset
        set loaded [list $ramp $t1]
    }
    set sides {}
    foreach other [sutau::cells::inputs $cell] {
        if {$other ne $pin} {
            set net [node $other]
            set level [expr {[dict get $levels $other] * $vdd}]
            lappend sides "alter v${net}_base dc = $level" "alter e$net gain = 0"
        }
    }

    # A negative unate output falls as the input rises
    foreach input_edge {rise fall} base [list 0 $vdd] top [list $vdd 0] settle {sa sb} {
        set edge [expr {($input_edge eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
        if {$edge ni [dict get $options edges]} {
            continue
        }
        set input_level [expr {[dict get $header input_threshold_pct_$input_edge] / 100.0 * $vdd}]
        set output_level [expr {[dict get $header output_threshold_pct_$edge] / 100.0 * $vdd}]
        set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0 * $vdd}]
        set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0 * $vdd}]
        set code [string index $edge 0]
        lappend lines {*}$sides "alter v${input}_base dc = $base" "alter e$input gain = [expr {$top - $base}]" \
            "alter cload = [expr {$load * 1e-12}]" \
            [format "tran %.4g %.6g 0 %.4g" [dict get $timing step] $stop [dict get $timing step]] [sutau::spice::rusage_line] \
            "meas tran c${code}_$tag trig v($input) val=$input_level $input_edge=1 targ v($output) val=$output_level $edge=1"
        if {$edge eq "rise"} {
            lappend lines "meas tran ${code}t_$tag trig v($output) val=$lower rise=1 targ v($output) val=$upper rise=1"
        } else {
            lappend lines "meas tran ${code}t_$tag trig v($output) val=$upper fall=1 targ v($output) val=$lower fall=1"
        }
        lappend lines "meas tran ${settle}_$tag find v($output) at=[format %.6g $settled]"
        if {[dict get $options study]} {
            set band [expr {$edge eq "rise" ? (1 - $settle_band) * $vdd : $settle_band * $vdd}]
            lappend lines "meas tran w${code}_$tag when v($output)=[format %.6g $band] $edge=LAST"
        }
        lappend lines "destroy all"
    }
    return $lines
}

# Deck of one cell. By default every side-state run over the whole grid;
# the options narrow it:
#   points  all, or the {slew_index load_index} points to run
#   omit    points to leave out
#   edges   all, or a dict of run index to the output edges it runs on
#   tail    empty for the cell's windows of templates/windows.tcl, or a
#           time in s past three expected output edges
#   windows the window of every grid point in s, in place of the file's
#   study   1 to measure when each output settles
#   header  a sign-off header to include in place of the kit's models
proc sutau::deck::text {cell kit corner flavour netlist header grid args} {
    sutau::kits::check $kit
    set options [dict merge {drive auto load fet divisor 40 points all omit {} edges all tail {} windows {} study 0 header {}} $args]
    set conditions [sutau::kits::corner $corner]
    set vdd [dict get $conditions vdd]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set drive [dict get $options drive]
    if {$drive eq "auto"} {
        set drive [drive $grid]
    }
    set tail [dict get $options tail]
    set windows [dict get $options windows]
    if {$tail eq ""} {
        set tail 0
        if {$drive ne "" && [llength $windows] == 0} {
            set windows [sutau::deck::windows $flavour $kit $corner $cell $grid]
        }
    }

    # Every input edge is the kit's driver waveform, not an ideal ramp
    set waveform [sutau::waveform::shape $kit]
    set length [sutau::waveform::length $waveform]
    set sources {}
    set nets {}
    foreach pin [sutau::cells::inputs $cell] {
        set net [node $pin]
        lappend sources ".param base_$net=0 top_$net=0"
        lappend nets $net
    }
    lappend sources {*}[sutau::waveform::sources $nets $waveform]

    set ports [instance_ports $netlist $cell {}]

    set chosen {}
    foreach point [expr {[dict get $options points] eq "all" ? {} : [dict get $options points]}] {
        dict set chosen $point 1
    }
    set omitted {}
    foreach point [dict get $options omit] {
        dict set omitted $point 1
    }
    set point_options [dict create divisor [dict get $options divisor] length $length tail $tail study [dict get $options study]]

    # The slew is the outer loop, so that one reset serves every run and load
    # of a slew
    set runs {}
    set index 0
    set run_edges {}
    foreach run [sutau::cells::runs $cell] {
        lassign $run pin sense levels
        set edges {rise fall}
        if {[dict get $options edges] ne "all"} {
            set edges [expr {[dict exists [dict get $options edges] $index] ? [dict get $options edges $index] : {}}]
        }
        lappend runs "* run $index: $pin $sense, [state_text $levels], [expr {[llength $edges] ? "output [join $edges { and }]" : "pruned"}]"
        lappend run_edges $edges
        incr index
    }
    set loaded {}
    foreach slew $slews slew_index [range [llength $slews]] {
        foreach run [sutau::cells::runs $cell] edges $run_edges index [range [llength $run_edges]] {
            lassign $run pin sense levels
            dict set point_options edges $edges
            foreach load $loads load_index [range [llength $loads]] {
                set point [list $slew_index $load_index]
                if {([dict get $options points] ne "all" && ![dict exists $chosen $point]) || [dict exists $omitted $point]
                        || [llength $edges] == 0} {
                    continue
                }
                dict set point_options window [expr {[llength $windows] ? [lindex $windows $slew_index $load_index] : ""}]
                lappend runs {*}[point_lines $header $vdd $cell $pin $sense $levels ${index}_${slew_index}_$load_index \
                    $slew $load $drive $point_options loaded]
            }
        }
    }

    set models [models [dict get $conditions process] [dict get $options load]]
    if {[dict get $options header] ne ""} {
        set models ".include \"[file normalize [dict get $options header]]\""
    }
    set template [sutau::util::read_file [file join $sutau::root templates arc.sp]]
    return [substitute $template [dict create \
        cell $cell flavour $flavour kit $kit corner $corner models $models \
        netlist [file normalize $netlist] temperature [dict get $conditions temperature] vdd $vdd \
        sources [join $sources \n] ports [join $ports] subckt [sutau::kits::cell $kit $cell] \
        output [node [sutau::cells::output $cell]] runs [join $runs \n]]]
}

# LARGEST LOAD

# The largest load of a cell is where its slowest output edge, driven by the
# fastest slew of the grid, reaches the table slew limit. Transition time is
# close to linear in load, so a secant search from 10 and 50 fF settles in a
# few runs. TRANSITION is a command that takes a load in pF and returns the
# slowest table slew in ns. Returns {load transition runs}.
proc sutau::deck::largest_load {transition limit {tolerance 0.002} {most 12}} {
    set low 0.01
    set high 0.05
    set low_value [uplevel 1 [list $transition $low]]
    set high_value [uplevel 1 [list $transition $high]]
    set runs 2
    while {abs($high_value - $limit) > $tolerance * $limit} {
        if {$runs >= $most} {
            error "the largest load did not settle in $most runs (last $high pF, $high_value ns)"
        }
        if {$high_value == $low_value} {
            error "the transition does not change with load ($high_value ns at $low and $high pF)"
        }
        set next [expr {$high + ($limit - $high_value) * ($high - $low) / ($high_value - $low_value)}]
        if {$next <= 0} {
            set next [expr {$high / 2}]
        }
        set low $high
        set low_value $high_value
        set high $next
        set high_value [uplevel 1 [list $transition $high]]
        incr runs
    }
    return [list $high $high_value $runs]
}

# Table slew per load (ns/pF) at the cell's largest load
proc sutau::deck::drive {grid} {
    variable table_slew_limit
    return [expr {$table_slew_limit / [lindex [dict get $grid loads] end]}]
}

# Nets of a subcircuit instance in the order of its ports. Supplies go to
# the rails, the bodies too unless BODIES is own (vpb and vnb), and each
# pin to its own net unless NETS names another.
proc sutau::deck::instance_ports {netlist cell nets {bodies tied}} {
    set ports {}
    foreach port [sutau::netlist::ports [sutau::util::read_file $netlist]] {
        switch -- $port {
            VPWR { lappend ports vpwr }
            VGND { lappend ports vgnd }
            VPB { lappend ports [expr {$bodies eq "own" ? "vpb" : "vpwr"}] }
            VNB { lappend ports [expr {$bodies eq "own" ? "vnb" : "vgnd"}] }
            default {
                if {$port ni [concat [sutau::cells::inputs $cell] [sutau::cells::output $cell]]} {
                    error "$netlist: port $port of $cell is neither a supply nor a pin of the cell table"
                }
                lappend ports [expr {[dict exists $nets $port] ? [dict get $nets $port] : [node $port]}]
            }
        }
    }
    return $ports
}

# CAPACITANCE DECK

# Every pin is driven three ways at the grid's middle slew and load: by an
# ideal ramp, whose charge over the whole edge gives the full-swing
# capacitance; by an inv_1 of the same kit through a 0 V source, whose
# charge is the same quantity by another stimulus; and the same inv_1 into
# capacitors, from which the delay-equivalent capacitance is interpolated
# and then checked by one more run at that value. Liberty gets the
# delay-equivalent values, because the Miller charge that follows the 50%
# point does not move the driver's delay.
proc sutau::deck::capacitance_text {cell kit corner flavour netlist driver_netlist header grid args} {
    set options [dict merge {load fet} $args]
    set conditions [sutau::kits::corner $corner]
    set vdd [dict get $conditions vdd]
    set inputs [sutau::cells::inputs $cell]
    set output [node [sutau::cells::output $cell]]
    set driver [sutau::kits::cell $kit inv_1]
    set subckt [sutau::kits::cell $kit $cell]
    set half [expr {$vdd / 2.0}]

    # Only the driven copy of the pin in hand is built, which the driven
    # parameter selects at each reset; the copies of the other pins would
    # switch with it and cost as much again each.
    set sources {".param driven=0"}
    set driven {}
    foreach pin $inputs pin_index [range [llength $inputs]] {
        set net [node $pin]
        lappend sources ".param base_$net=0 top_$net=0 level_$net=0"
        lappend sources [pin_source $net]
        set nets [dict create $pin driven_$net [sutau::cells::output $cell] out_$net]
        lappend driven ".if (driven == $pin_index)" \
            "xdriver_$net din vgnd vgnd vpwr vpwr pin_$net $driver" "vsense_$net pin_$net driven_$net 0"
        foreach other $inputs {
            if {$other ne $pin} {
                set other_net [node $other]
                dict set nets $other side_${net}_$other_net
                lappend driven "vside_${net}_$other_net side_${net}_$other_net 0 'level_$other_net'"
            }
        }
        lappend driven "xdriven_$net [instance_ports $netlist $cell $nets] $subckt" "cdriven_$net out_$net 0 'cload'" ".endif"
    }

    lassign [charge_point $grid] slew load
    variable settle_tail
    set timing [timing $header $slew $load [drive $grid] 40 1.0 $settle_tail]
    set ramp [dict get $timing ramp]
    # The inv_1 driver's own edge into the pin sets a floor on the window
    set window [expr {max([dict get $timing window], 2 * $ramp + 2e-9)}]
    set step [expr {min([dict get $timing step], $ramp / 40.0)}]
    set t1 2e-11
    set t2 [expr {$t1 + $window}]
    set stop [expr {$t2 + $window}]
    set settled [expr {$stop - 0.01 * $window}]
    set transient [format "tran %.4g %.6g 0 %.4g" $step $stop $step]

    set runs {}
    set index 0
    foreach run [sutau::cells::runs $cell] {
        lassign $run pin sense levels
        set net [node $pin]
        set tag $index
        lappend runs "* charge $index: $pin, [state_text $levels]" "alterparam driven = [lsearch -exact $inputs $pin]"
        foreach other $inputs {
            set other_net [node $other]
            if {$other eq $pin} {
                lappend runs "alterparam base_$other_net = 0" "alterparam top_$other_net = $vdd"
            } else {
                set level [expr {[dict get $levels $other] * $vdd}]
                lappend runs "alterparam base_$other_net = $level" "alterparam top_$other_net = $level" "alterparam level_$other_net = $level"
            }
        }
        lappend runs "alterparam ramp = $ramp" "alterparam t1 = $t1" "alterparam t2 = $t2" \
            "alterparam cload = [expr {$load * 1e-12}]" "alterparam ccap = 1e-15" reset $transient [sutau::spice::rusage_line]

        # Charges and the driver's delays into the pin; the driver falls first
        lappend runs "meas tran qr_$tag integ i(v$net) from=$t1 to=$t2" \
            "meas tran qf_$tag integ i(v$net) from=$t2 to=$stop" \
            "meas tran gf_$tag integ i(vsense_$net) from=$t1 to=$t2" \
            "meas tran gr_$tag integ i(vsense_$net) from=$t2 to=$stop" \
            "meas tran df_$tag trig v(din) val=$half rise=1 targ v(pin_$net) val=$half fall=1" \
            "meas tran dr_$tag trig v(din) val=$half fall=1 targ v(pin_$net) val=$half rise=1" \
            {*}[window_charge_lines $tag $net $header $vdd] \
            "meas tran sa_$tag find v(pin_$net) at=$t2" \
            "meas tran sb_$tag find v(pin_$net) at=$settled" \
            "let full_$tag = gr_$tag / $vdd" \
            "set full_$tag = \"\$&full_$tag\"" \
            "set dr_$tag = \"\$&dr_$tag\"" \
            "set df_$tag = \"\$&df_$tag\""

        # The same driver into the full-swing value and 0.7 of it
        foreach step_name {one two} factor {1 0.7} {
            lappend runs "let cap_$tag = $factor * \$full_$tag" "set cap${step_name}_$tag = \"\$&cap_$tag\"" \
                "alterparam ccap = \$cap${step_name}_$tag" reset $transient [sutau::spice::rusage_line] \
                "meas tran er${step_name}_$tag trig v(din) val=$half fall=1 targ v(reference) val=$half rise=1" \
                "meas tran ef${step_name}_$tag trig v(din) val=$half rise=1 targ v(reference) val=$half fall=1" \
                "set er${step_name}_$tag = \"\$&er${step_name}_$tag\"" \
                "set ef${step_name}_$tag = \"\$&ef${step_name}_$tag\""
        }

        # Delay-equivalent values by linear interpolation, then checked
        foreach edge {r f} first {fall rise} second {rise fall} {
            lappend runs "let eq${edge}_$tag = \$capone_$tag + (\$d${edge}_$tag - \$e${edge}one_$tag) * (\$captwo_$tag - \$capone_$tag) / (\$e${edge}two_$tag - \$e${edge}one_$tag)" \
                "print eq${edge}_$tag" \
                "set eq${edge}_$tag = \"\$&eq${edge}_$tag\"" \
                "alterparam ccap = \$eq${edge}_$tag" reset $transient [sutau::spice::rusage_line] \
                "meas tran x${edge}_$tag trig v(din) val=$half $first=1 targ v(reference) val=$half $second=1"
        }
        lappend runs "destroy all"
        incr index
    }

    set includes [list ".include [file normalize $netlist]"]
    if {$cell ne "inv_1"} {
        lappend includes ".include [file normalize $driver_netlist]"
    }
    set template [sutau::util::read_file [file join $sutau::root templates capacitance.sp]]
    return [substitute $template [dict create \
        cell $cell flavour $flavour kit $kit corner $corner \
        models [models [dict get $conditions process] [dict get $options load]] \
        netlists [join $includes \n] temperature [dict get $conditions temperature] vdd $vdd \
        sources [join $sources \n] ramp_ports [join [instance_ports $netlist $cell {}]] subckt $subckt \
        output $output driven [join $driven \n] driver $driver runs [join $runs \n]]]
}

# The charge drawn while the pin moves between the slew thresholds, of
# both stimuli: the ideal ramp's source v$net (rising, then falling) and the
# inv_1's 0 V source vsense_$net (falling, then rising). Each crossing time
# is measured first and read back into the integral's limits.
proc sutau::deck::window_charge_lines {tag net header vdd} {
    set lines {}
    foreach edge {rise fall} {
        set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0 * $vdd}]
        set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0 * $vdd}]
        set code [string index $edge 0]
        set levels [expr {$edge eq "rise" ? [list $lower $upper] : [list $upper $lower]}]
        foreach stimulus {q g} node [list $net pin_$net] source [list v$net vsense_$net] {
            set name w$stimulus${code}_$tag
            foreach limit {a b} level $levels {
                lappend lines "meas tran ${name}$limit when v($node)=[format %.6g $level] $edge=1" \
                    "set ${name}$limit = \"\$&${name}$limit\""
            }
            lappend lines "meas tran $name integ i($source) from=\$${name}a to=\$${name}b"
        }
    }
    return $lines
}

# LEAKAGE DECK

namespace eval sutau::deck {
    # An operating point runs at the decks' gmin and again at a tenth of
    # it; at ngspice's default of 1e-12 S the junction floor outweighs hd
    # inv_1's off current, at 1e-15 it still adds 1.3% to plain hd inv_1
    # with A low, and extracted hdll nand2_1 with both inputs low draws
    # 11.73, 10.08, 9.917, 9.806 and 9.805 fA at 1e-15 to 1e-19
    variable leakage_gmins [list $gmin 1e-19]
}

# Every input vector in turn, each an operating point at both gmins, with
# the current of each supply pin and the output's level. The options are
# set after each reset, which restores the deck's own.
proc sutau::deck::leakage_text {cell kit corner flavour netlist args} {
    variable leakage_gmins
    set options [dict merge {load fet} $args]
    set conditions [sutau::kits::corner $corner]
    set vdd [dict get $conditions vdd]
    set inputs [sutau::cells::inputs $cell]
    set output [node [sutau::cells::output $cell]]
    set sources {}
    foreach pin $inputs {
        set net [node $pin]
        lappend sources ".param level_$net=0" "v$net $net 0 'level_$net'"
    }
    set runs {}
    foreach index [range [expr {1 << [llength $inputs]}]] {
        set levels [vector_levels $inputs $index]
        lappend runs "* vector $index: [sutau::cells::condition $levels]"
        dict for {pin level} $levels {
            lappend runs "alterparam level_[node $pin] = [expr {$level * $vdd}]"
        }
        foreach gmin $leakage_gmins run {a b} {
            lappend runs reset "option gmin=$gmin" op \
                "let lp${index}$run = -i(vpwr)" "let lb${index}$run = -i(vpb)" \
                "let lg${index}$run = i(vgnd)" "let ln${index}$run = i(vnb)" \
                "let lo${index}$run = v($output)" \
                "print lp${index}$run lb${index}$run lg${index}$run ln${index}$run lo${index}$run"
        }
    }
    set template [sutau::util::read_file [file join $sutau::root templates leakage.sp]]
    return [substitute $template [dict create \
        cell $cell flavour $flavour kit $kit corner $corner \
        models [models [dict get $conditions process] [dict get $options load]] \
        netlist [file normalize $netlist] temperature [dict get $conditions temperature] vdd $vdd \
        sources [join $sources \n] ports [join [instance_ports $netlist $cell {} own]] \
        subckt [sutau::kits::cell $kit $cell] runs [join $runs \n]]]
}

# The levels of vector INDEX, the first input its most significant bit
proc sutau::deck::vector_levels {inputs index} {
    set levels {}
    foreach pin $inputs level [sutau::util::bits $index [llength $inputs]] {
        dict set levels $pin $level
    }
    return $levels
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
