namespace eval sutau::paths {
    variable path_bound 10.0    ;# %, STA path delay against ngspice
    # Stage bounds of report_dcalc against ngspice, in % and the floor in ps
    # where the % is less. A path's first cell is driven by the kit's driver
    # waveform, as in characterisation; every later cell by the cell before
    # it, whose own edge the tables cannot know (design review B17).
    variable stage_bounds {first {5.0 2.0} driven {10.0 4.0}}
    variable start_delay 2e-11  ;# s, before the input ramp of a rebuilt source
    variable settle 0.02        ;# share of the supply every stage output must settle within
}

# TIMING REPORT

# Points of the data path of one report_checks text (fields slew, cap and
# input_pins): pin, edge, arrival, slew and cell, in ns and the ports'
# cell names "in" and "out".
proc sutau::paths::report_points {text source} {
    set points {}
    foreach line [split $text \n] {
        if {[string match *data\ arrival\ time* $line]} {
            break
        }
        if {![regexp {^\s*((?:[-+0-9.eE]+\s+){3,4})([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$} $line -> numbers edge pin cell]} {
            # Every other line that starts with a figure must be a clock or
            # the input delay
            if {[regexp {^\s*[-+]?[0-9]*\.?[0-9]+\s} $line] && ![regexp {clock |external delay} $line]} {
                error "$source: cannot read '[string trim $line]'"
            }
            continue
        }
        set numbers [regexp -all -inline {\S+} $numbers]
        if {[llength $numbers] == 4} {
            lassign $numbers cap slew delay arrival
        } else {
            lassign $numbers slew delay arrival
            set cap ""
        }
        lappend points [dict create pin $pin edge [expr {$edge eq "^" ? "rise" : "fall"}] \
            arrival $arrival slew $slew cap $cap cell $cell]
    }
    if {[llength $points] < 4} {
        error "$source: a path needs a start port, a cell and an end port, found [llength $points] points"
    }
    if {[dict get [lindex $points 0] cell] ne "in" || [dict get [lindex $points end] cell] ne "out"} {
        error "$source: the path does not run from an input port to an output port"
    }
    return $points
}

# Cell stages of a path: each input pin point and the output pin point of
# the same instance after it
proc sutau::paths::stages {points source} {
    set inner [lrange $points 1 end-1]
    if {[llength $inner] % 2 != 0 || [llength $inner] == 0} {
        error "$source: [llength $inner] cell pins on the path, not pairs"
    }
    set stages {}
    foreach {input output} $inner {
        set instance [file dirname [dict get $input pin]]
        if {[file dirname [dict get $output pin]] ne $instance || [dict get $input cell] ne [dict get $output cell]} {
            error "$source: [dict get $input pin] and [dict get $output pin] are not pins of one cell"
        }
        if {[dict get $output cap] eq ""} {
            error "$source: no load at [dict get $output pin]"
        }
        lappend stages [dict create instance $instance cell [dict get $input cell] \
            input [file tail [dict get $input pin]] output [file tail [dict get $output pin]] \
            input_edge [dict get $input edge] output_edge [dict get $output edge] \
            slew [dict get $input slew] load [dict get $output cap] \
            sta_delay [expr {[dict get $output arrival] - [dict get $input arrival]}]]
    }
    return $stages
}

proc sutau::paths::sense {stage} {
    return [expr {[dict get $stage input_edge] eq [dict get $stage output_edge] ? "positive_unate" : "negative_unate"}]
}

# REPORT_DCALC

# Delay and output slew of one arc and edge pair in report_dcalc text,
# whose sections are headed "A ^ -> Y v". TEXT may hold the reports of
# several arcs, each after a line "# INPUT OUTPUT".
proc sutau::paths::dcalc_arc {text input output input_edge output_edge source} {
    set marks {rise ^ fall v}
    set heading "[file tail $input] [dict get $marks $input_edge] -> [file tail $output] [dict get $marks $output_edge]"
    set inside [expr {![string match "# *" [string trimleft $text]]}]
    set section 0
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^# (\S+) (\S+)$} $line -> from to]} {
            set inside [expr {$from eq $input && $to eq $output}]
            set section 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\S+ [\^v] -> \S+ [\^v]$} $line]} {
            set section [expr {$line eq $heading}]
            if {$section} {
                lappend found {}
            }
            continue
        }
        if {$section && [regexp {^(Delay|Slew) = (\S+)$} $line -> name value]} {
            lset found end [dict replace [lindex $found end] [string tolower $name] $value]
        }
    }
    if {[llength $found] != 1} {
        error "$source: [llength $found] arcs $heading of $input to $output, not one"
    }
    set arc [lindex $found 0]
    foreach name {delay slew} {
        if {![dict exists $arc $name] || ![sutau::util::is_number [dict get $arc $name]]} {
            error "$source: no $name of $heading of $input to $output"
        }
    }
    return $arc
}

# WRITE_PATH_SPICE DECKS

# The parts of one deck: its input source, stage instances and stage
# subcircuits, each as lines
proc sutau::paths::deck_parts {text source} {
    set lines [split $text \n]
    if {![regexp {^\* Path from (\S+) ([\^v]) to (\S+) ([\^v])$} [lindex $lines 0] -> start start_edge end end_edge]} {
        error "$source: no path line at the top"
    }
    set parts [dict create start $start end $end source {} instances {} subckts {}]
    set subckt ""
    set in_source 0
    foreach line $lines {
        if {$subckt ne ""} {
            if {$line eq ".ends"} {
                dict set parts subckts $subckt $body
                set subckt ""
            } else {
                lappend body $line
            }
            continue
        }
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> subckt ports]} {
            set body [list $ports]
            continue
        }
        if {[regexp {^v1 (\S+) 0 pwl\($} $line -> node]} {
            set in_source 1
            dict set parts source_node $node
            continue
        }
        if {$in_source} {
            if {$line eq "+)"} {
                set in_source 0
            } elseif {[regexp {^\+(\S+) (\S+)$} $line -> time value]} {
                dict lappend parts source [list $time $value]
            } else {
                error "$source: cannot read source line '$line'"
            }
            continue
        }
        if {[regexp {^xstage\d+ } $line]} {
            dict lappend parts instances [lrange $line 1 end]
        }
    }
    if {$subckt ne "" || $in_source} {
        error "$source: the deck ends inside a subcircuit or source"
    }
    if {[llength [dict get $parts instances]] < 2} {
        error "$source: the deck holds no cell stage"
    }
    if {[llength [dict get $parts source]] < 2} {
        error "$source: the input source has [llength [dict get $parts source]] points"
    }
    return $parts
}

# The input source rebuilt as the kit's driver waveform (WAVEFORM), whose
# ideal ramp is slew x derate / (upper - lower). write_path_spice writes the
# library's normalized_driver_waveform where it has one, and otherwise
# ramps over slew / (upper - lower) and ignores the derate; either way the
# edge runs from the first point's level to the last one's. The edge starts after
# start_delay. Returns the source's level before and after the edge, its
# start and its ideal ramp in s.
proc sutau::paths::input_edge {points header slew} {
    variable start_delay
    lassign [lindex $points 0] first_time first_value
    lassign [lindex $points end] second_time second_value
    if {$second_value == $first_value} {
        error "the input source stays at $first_value V"
    }
    set edge [expr {$second_value > $first_value ? "rise" : "fall"}]
    set ramp [expr {[sutau::header::ramp $header $slew $edge] * 1e-9}]
    return [dict create from $first_value to $second_value start $start_delay ramp $ramp]
}

# The source line of an input edge, as a behavioural source like the arc
# decks' inputs
proc sutau::paths::input_source {name node edge waveform} {
    set x "((time-[format %.6g [dict get $edge start]])/[format %.6g [dict get $edge ramp]])"
    set from [dict get $edge from]
    set to [dict get $edge to]
    return "b$name $node 0 v=[format %.6g $from]+([format %.6g [expr {$to - $from}]])*[sutau::waveform::expression $waveform $x]"
}

# Side-input sources of the path's cell in one stage subcircuit, as
# {pin {line index} value}
proc sutau::paths::side_sources {body instance} {
    set sources {}
    set index 0
    foreach line $body {
        if {[regexp "^(v\\d+) ([string map {. \\.} $instance])/(\\w+) 0 (\\S+)$" $line -> name owner pin value]
                && $pin ni {VGND VNB VPB VPWR}} {
            dict set sources $pin [list $index $value]
        }
        incr index
    }
    return $sources
}

# LOAD PINS

# Cells on a stage's output net that are not the stage's own cell, as
# write_path_spice writes them into the stage subcircuit, each as
# {instance cell pin tied}: the instance, its short cell name, the one pin
# on the net and its side-input sources (side_sources)
proc sutau::paths::load_pins {body instance} {
    set net {}
    foreach line $body {
        if {[regexp {^[RrCc]} $line]} {
            foreach node [lrange $line 1 2] {
                dict set net $node 1
            }
        }
    }
    set loads {}
    foreach line $body {
        if {![regexp {^[Xx]} $line]} {
            continue
        }
        set ports [lrange $line 1 end-1]
        set owner [file dirname [lindex $ports 0]]
        if {$owner eq $instance} {
            continue
        }
        set cell [sutau::kits::short_name [lindex $line end]]
        set pins [lmap port $ports {expr {[dict exists $net $port] ? [file tail $port] : [continue]}}]
        if {[llength $pins] != 1} {
            error "load $owner ($cell) has [llength $pins] pins on the net ([join $pins {, }]), not one"
        }
        lappend loads [list $owner $cell [lindex $pins 0] [side_sources $body $owner]]
    }
    return $loads
}

# Side levels of a load pin for an EDGE of its net: the side state whose
# capacitance of that edge is the larger, which Liberty holds for the pin.
# STATES maps cell to pin to a list of {levels figures}, as
# sutau::capstudy::read_state_capacitances gives them.
proc sutau::paths::load_state {states cell pin edge} {
    if {![dict exists $states $cell $pin] || [llength [dict get $states $cell $pin]] == 0} {
        error "load pin $pin of $cell has no side-state capacitance"
    }
    set largest -Inf
    foreach state [dict get $states $cell $pin] {
        lassign $state levels figures
        if {![dict exists $figures $edge]} {
            error "load pin $pin of $cell has a side state without $edge capacitance"
        }
        if {[dict get $figures $edge] > $largest} {
            set largest [dict get $figures $edge]
            set chosen $levels
        }
    }
    return $chosen
}

# REPAIR

# The sources of a subcircuit BODY that TIED names ({pin {line value}}) set
# to LEVELS (pin to 0 or 1) at the supply VDD. Returns the body and the
# number of sources whose value changed.
proc sutau::paths::tie {body tied levels vdd} {
    set changed 0
    dict for {pin level} $levels {
        lassign [dict get $tied $pin] line value
        set wanted [expr {$level ? $vdd : 0.0}]
        if {abs($value - $wanted) > 1e-6} {
            incr changed
        }
        lset body $line [lreplace [lindex $body $line] 3 3 [format %.3f $wanted]]
    }
    return [list $body $changed]
}

# Nodes of a stage subcircuit body: every token of its R and C lines but
# the name and value, and every connection of its cell lines
proc sutau::paths::body_nodes {body} {
    set nodes {}
    foreach line $body {
        switch -regexp -- $line {
            {^[RrCc]} {lappend nodes {*}[lrange $line 1 2]}
            {^[Xx]} {lappend nodes {*}[lrange $line 1 end-1]}
        }
    }
    return [lsort -unique $nodes]
}

# One path's part of the merged deck. Its top-level nodes are renumbered
# as pINDEX_nK, since measurements cannot name nodes with '/' or brackets,
# and its stage subcircuits are renamed pINDEX_stageK. Every cell's side
# inputs are set to the state chosen for its stage, the input edge is the
# kit's driver waveform with the derate, and every output port on a net of
# the path gets its SDC load
# (PORTS maps each output port to it in pF). Every load pin on a stage's
# output net takes the side state of its larger capacitance for the net's
# edge (LOAD_STATES, as load_state reads it). Returns the text, the number
# of side inputs changed on stages and on load pins, the load pins' states,
# and the nodes of every stage and of the whole path.
proc sutau::paths::repair {index parts stages header vdd waveform input_slew ports load_states} {
    set prefix p$index
    set nodes {}
    set node_of [dict create 0 0]
    set lines [list "* PATH $index: [dict get $parts start] to [dict get $parts end]"]

    # INPUT
    set edge [input_edge [dict get $parts source] $header $input_slew]
    dict set node_of [dict get $parts source_node] ${prefix}_n0
    lappend lines [input_source $prefix ${prefix}_n0 $edge $waveform]

    # STAGE INSTANCES
    set instances [dict get $parts instances]
    if {[llength $instances] != [llength $stages] + 1} {
        error "path $index: [llength $instances] stage instances for [llength $stages] cells"
    }
    foreach instance $instances {
        foreach port [lrange $instance 0 end-1] {
            if {![dict exists $node_of $port]} {
                dict set node_of $port ${prefix}_n[expr {[dict size $node_of] - 1}]
            }
        }
        lappend lines "x${prefix}_[lindex $instance end] [lmap port [lrange $instance 0 end-1] {dict get $node_of $port}] ${prefix}_[lindex $instance end]"
    }

    # STAGE SUBCIRCUITS
    set overrides 0
    set load_overrides 0
    set load_levels {}
    set loaded {}
    set position 0
    foreach instance $instances {
        set name [lindex $instance end]
        if {![dict exists $parts subckts $name]} {
            error "path $index: no subcircuit $name"
        }
        set body [dict get $parts subckts $name]
        set ports_line [lindex $body 0]
        set body [lrange $body 1 end]
        if {$position > 0} {
            set stage [lindex $stages [expr {$position - 1}]]
            set levels [dict get $stage levels]
            set tied [side_sources $body [dict get $stage instance]]
            if {[lsort [dict keys $tied]] ne [lsort [dict keys $levels]]} {
                error "path $index: [dict get $stage instance] ties [lsort [dict keys $tied]], its arc's states set [lsort [dict keys $levels]]"
            }
            lassign [tie $body $tied $levels $vdd] body changed
            incr overrides $changed

            # LOAD PINS
            foreach load [load_pins $body [dict get $stage instance]] {
                lassign $load owner cell pin tied
                if {[catch {load_state $load_states $cell $pin [dict get $stage output_edge]} levels]} {
                    error "path $index: $owner: $levels"
                }
                if {[lsort [dict keys $tied]] ne [lsort [dict keys $levels]]} {
                    error "path $index: load $owner ties [lsort [dict keys $tied]], the states of its pin $pin set [lsort [dict keys $levels]]"
                }
                lassign [tie $body $tied $levels $vdd] body changed
                incr load_overrides $changed
                lappend load_levels $owner/$pin $levels
            }
            lappend nodes [list [dict get $node_of [lindex $instance 0]] [dict get $node_of [lindex $instance 1]]]
        }
        foreach node [body_nodes $body] {
            if {[dict exists $ports $node]} {
                lappend body [format "cload_%s %s 0 %.6gp" [string map {[ _ ] _} $node] $node [dict get $ports $node]]
                lappend loaded $node
            }
        }
        lappend lines ".subckt ${prefix}_$name $ports_line" {*}$body ".ends"
        incr position
    }
    if {[dict get $parts end] ni $loaded} {
        error "path $index: the end port [dict get $parts end] is on no net of the deck"
    }
    return [dict create text [join $lines \n] overrides $overrides load_overrides $load_overrides load_levels $load_levels \
        stages $nodes loaded $loaded edge $edge \
        start [dict get $node_of [dict get $parts source_node]] end [dict get $node_of [lindex $instances end 2]]]
}

# MERGED DECK

proc sutau::paths::threshold {header kind edge} {
    return [expr {[dict get $header ${kind}_threshold_pct_$edge] / 100.0}]
}

# Measurements of one repaired path: every cell stage from its input pin's
# crossing to its output pin's, the whole path from port to port, and each
# stage output's level at the start and the stop, from which the edge is
# checked. EDGES lists the input and output edge of every stage.
proc sutau::paths::measure_lines {index repaired stages header vdd stop} {
    set lines {}
    set stage_number 0
    foreach nodes [dict get $repaired stages] stage $stages {
        incr stage_number
        lassign $nodes input output
        set name p${index}_s$stage_number
        set input_edge [dict get $stage input_edge]
        set output_edge [dict get $stage output_edge]
        set trig [expr {[threshold $header input $input_edge] * $vdd}]
        set targ [expr {[threshold $header output $output_edge] * $vdd}]
        lappend lines "meas tran $name trig v($input) val=$trig $input_edge=1 targ v($output) val=$targ $output_edge=1"
        lappend lines "meas tran ${name}_begin find v($output) at=0" "meas tran ${name}_end find v($output) at=[format %.6g [expr {0.99 * $stop}]]"
    }
    set first [lindex $stages 0]
    set last [lindex $stages end]
    set trig [expr {[threshold $header input [dict get $first input_edge]] * $vdd}]
    set targ [expr {[threshold $header output [dict get $last output_edge]] * $vdd}]
    lappend lines "meas tran p${index}_path trig v([dict get $repaired start]) val=$trig [dict get $first input_edge]=1\
targ v([dict get $repaired end]) val=$targ [dict get $last output_edge]=1"
    return $lines
}

# The deck of every path of a kit and corner, titled with WHAT. PATHS holds
# for each path its repaired part and its stages.
proc sutau::paths::deck_text {kit corner what header netlists paths} {
    set settings [sutau::kits::corner $corner]
    set vdd [dict get $settings vdd]
    set longest 0.0
    set fastest Inf
    foreach path $paths {
        set delay 0.0
        foreach stage [dict get $path stages] {
            set delay [expr {$delay + [dict get $stage sta_delay]}]
            foreach edge {rise fall} {
                set fastest [expr {min($fastest, [sutau::header::ramp $header [dict get $stage slew] $edge])}]
            }
        }
        set longest [expr {max($longest, $delay)}]
    }
    if {[llength $paths] == 0} {
        error "no path to simulate"
    }

    # Each path starts its ramp within 0.2 ns and must settle well before
    # the stop. The step follows the fastest stage input as the arc decks do.
    set stop [expr {(0.3 + 2.0 * $longest) * 1e-9}]
    set step [expr {min($fastest * 1e-9 / 40.0, $sutau::deck::edge_ceiling / 40.0)}]

    set lines [list "* $kit $corner $what" \
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        [sutau::deck::models [dict get $settings process]]]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines ".temp [dict get $settings temperature]" ".option [sutau::deck::options]" ""
    set measures {}
    foreach path $paths {
        lappend lines [dict get $path repaired text] ""
        lappend measures {*}[measure_lines [dict get $path index] [dict get $path repaired] [dict get $path stages] $header $vdd $stop]
    }
    lappend lines ".control" [format "tran %.4g %.6g 0 %.4g" $step $stop $step] [sutau::spice::rusage_line] {*}$measures "destroy all" ".endc" ".end"
    return [join $lines \n]\n
}

# PLAN

# Fixed paths of a design, run beside the worst ones: each line a start
# port, the cell that the port enters and an end port, as {start cell end}.
# Lines starting with # are comments.
proc sutau::paths::read_fixed {path} {
    set cases {}
    foreach line [split [sutau::util::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            error "$path: cannot read '$line'"
        }
        lappend cases $line
    }
    if {[llength $cases] == 0} {
        error "$path holds no path"
    }
    return $cases
}

proc sutau::paths::read_lines {path fields} {
    set rows {}
    foreach line [split [string trim [sutau::util::read_file $path]] \n] {
        if {[catch {llength $line} count] || $count != $fields} {
            error "$path: cannot read '$line'"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path is empty"
    }
    return $rows
}

# Everything the deck and the comparison need of the exported paths of one
# kit and corner, read from the export folder: for each path its index,
# ports, reason, end load, its delay as reported and at its own slews, its
# cell stages at its own slews with their side states and report_dcalc
# delays, and its write_path_spice deck in parts.
proc sutau::paths::read_export {folder} {
    set ports {}
    foreach row [read_lines [file join $folder ports.txt] 2] {
        lassign $row port load
        if {![sutau::util::is_number $load]} {
            error "[file join $folder ports.txt]: load '$load' of $port is not a number"
        }
        dict set ports $port $load
    }
    set paths {}
    foreach row [read_lines [file join $folder paths.txt] 5] {
        lassign $row index start end why port
        set stem [file join $folder path$index]
        set points [report_points [sutau::util::read_file $stem.report] $stem.report]
        set own_points [report_points [sutau::util::read_file $stem.own.report] $stem.own.report]
        set stages [stages $own_points $stem.own.report]
        set states [read_lines $stem.states 2]
        if {[llength $states] != [llength $stages]} {
            error "$stem.states holds [llength $states] states for [llength $stages] cells"
        }
        set reported [lmap point $points {list [dict get $point pin] [dict get $point edge]}]
        if {[lmap point $own_points {list [dict get $point pin] [dict get $point edge]}] ne $reported} {
            error "$stem.own.report does not follow the pins and edges of $stem.report"
        }
        set dcalc [sutau::util::read_file $stem.dcalc]
        set numbered {}
        foreach stage $stages state $states {
            lassign $state instance levels
            if {$instance ne [dict get $stage instance]} {
                error "$stem.states names $instance where the path has [dict get $stage instance]"
            }
            set input [dict get $stage instance]/[dict get $stage input]
            set output [dict get $stage instance]/[dict get $stage output]
            dict set stage levels $levels
            dict set stage dcalc_delay [dict get [dcalc_arc $dcalc $input $output \
                [dict get $stage input_edge] [dict get $stage output_edge] $stem.dcalc] delay]
            lappend numbered $stage
        }
        set deck ${stem}_1.sp
        set parts [deck_parts [sutau::util::read_file $deck] $deck]
        if {[dict get $parts start] ne $start || [dict get $parts end] ne $end} {
            error "$deck runs from [dict get $parts start] to [dict get $parts end], not $start to $end"
        }
        if {![dict exists $ports $end]} {
            error "[file join $folder ports.txt] has no load of $end"
        }
        lappend paths [dict create index $index start $start end $end why "$why $port" load [dict get $ports $end] \
            input_slew [dict get [lindex $points 0] slew] \
            sta_delay [expr {[dict get [lindex $points end] arrival] - [dict get [lindex $points 0] arrival]}] \
            own_delay [expr {[dict get [lindex $own_points end] arrival] - [dict get [lindex $own_points 0] arrival]}] \
            stages $numbered parts $parts ports $ports]
    }
    return $paths
}

# COMPARISON

proc sutau::paths::measured {values name} {
    if {![dict exists $values $name]} {
        error "no measurement $name"
    }
    return [dict get $values $name]
}

# Stage bound in ps for an ngspice delay in ps: the class's % or its
# floor, the larger
proc sutau::paths::stage_limit {reference class} {
    variable stage_bounds
    if {![dict exists $stage_bounds $class]} {
        error "no stage class $class (classes: [dict keys $stage_bounds])"
    }
    lassign [dict get $stage_bounds $class] bound floor
    return [expr {max(abs($reference) * $bound / 100.0, $floor)}]
}

proc sutau::paths::stage_class {number} {
    return [expr {$number == 1 ? "first" : "driven"}]
}

# Rows of paths.csv and stages.csv of one kit and corner from the plan and
# the measurements. A stage output that did not start at one rail and
# settle at the other in the reported direction has edge "wrong".
proc sutau::paths::compare {kit corner plan values vdd} {
    variable settle
    set path_rows {}
    set stage_rows {}
    foreach path $plan {
        set index [dict get $path index]
        set ngspice [expr {[measured $values p${index}_path] * 1e12}]
        set sta [expr {[dict get $path sta_delay] * 1e3}]
        lappend path_rows [dict create kit $kit corner $corner path $index start [dict get $path start] \
            end [dict get $path end] why [dict get $path why] stages [llength [dict get $path stages]] \
            overrides [dict get $path overrides] load_overrides [dict get $path load_overrides] \
            load_pf [dict get $path load] sta_ps $sta ngspice_ps $ngspice \
            error_pct [expr {($sta - $ngspice) / $ngspice * 100.0}]]
        set number 0
        foreach stage [dict get $path stages] {
            incr number
            set name p${index}_s$number
            set delay [expr {[measured $values $name] * 1e12}]
            set dcalc [expr {[dict get $stage dcalc_delay] * 1e3}]
            set begin [measured $values ${name}_begin]
            set end [measured $values ${name}_end]
            set low [expr {$settle * $vdd}]
            set high [expr {(1.0 - $settle) * $vdd}]
            if {[dict get $stage output_edge] eq "rise"} {
                set edge [expr {$begin < $low && $end > $high ? "ok" : "wrong"}]
            } else {
                set edge [expr {$begin > $high && $end < $low ? "ok" : "wrong"}]
            }
            lappend stage_rows [dict create kit $kit corner $corner path $index stage $number \
                instance [dict get $stage instance] cell [sutau::kits::short_name [dict get $stage cell]] \
                input [dict get $stage input] output [dict get $stage output] \
                input_edge [dict get $stage input_edge] output_edge [dict get $stage output_edge] \
                slew_ns [dict get $stage slew] load_pf [dict get $stage load] dcalc_ps $dcalc ngspice_ps $delay \
                error_ps [expr {$dcalc - $delay}] error_pct [expr {($dcalc - $delay) / $delay * 100.0}] \
                class [stage_class $number] bound_ps [stage_limit $delay [stage_class $number]] edge $edge]
        }
    }
    return [list $path_rows $stage_rows]
}

# Worst figures over rows, each with the row it comes from: the path error
# in %, and for each stage class the error in % over the stages whose bound
# is the class's %, and in ps over those whose bound is its floor
proc sutau::paths::worst {path_rows stage_rows} {
    variable stage_bounds
    set figures [dict create path_error_pct {0.0 {}}]
    foreach class [dict keys $stage_bounds] {
        set prefix [expr {$class eq "first" ? "stage" : "${class}_stage"}]
        dict set figures ${prefix}_error_pct {0.0 {}}
        dict set figures ${prefix}_error_ps {0.0 {}}
    }
    foreach row $path_rows {
        if {abs([dict get $row error_pct]) > abs([lindex [dict get $figures path_error_pct] 0])} {
            dict set figures path_error_pct [list [dict get $row error_pct] $row]
        }
    }
    foreach row $stage_rows {
        set class [dict get $row class]
        lassign [dict get $stage_bounds $class] bound floor
        set prefix [expr {$class eq "first" ? "stage" : "${class}_stage"}]
        if {[dict get $row ngspice_ps] * $bound / 100.0 >= $floor} {
            set figure ${prefix}_error_pct
            set value [dict get $row error_pct]
        } else {
            set figure ${prefix}_error_ps
            set value [dict get $row error_ps]
        }
        if {abs($value) > abs([lindex [dict get $figures $figure] 0])} {
            dict set figures $figure [list $value $row]
        }
    }
    return $figures
}

# What misses: a path past 10%, a stage past its bound, a wrong edge
proc sutau::paths::misses {path_rows stage_rows} {
    variable path_bound
    set misses {}
    foreach row $path_rows {
        if {abs([dict get $row error_pct]) > $path_bound} {
            lappend misses [format "%s %s path %s (%s to %s): STA %.2f ps against %.2f ps, %+.2f%%" \
                [dict get $row kit] [dict get $row corner] [dict get $row path] [dict get $row start] \
                [dict get $row end] [dict get $row sta_ps] [dict get $row ngspice_ps] [dict get $row error_pct]]
        }
    }
    foreach row $stage_rows {
        set where [format "%s %s path %s stage %s (%s %s %s to %s %s)" [dict get $row kit] [dict get $row corner] \
            [dict get $row path] [dict get $row stage] [dict get $row instance] [dict get $row input] \
            [dict get $row input_edge] [dict get $row output] [dict get $row output_edge]]
        if {[dict get $row edge] ne "ok"} {
            lappend misses "$where: ngspice did not give the reported edge"
        }
        if {abs([dict get $row error_ps]) > [dict get $row bound_ps]} {
            lappend misses [format "%s: report_dcalc %.2f ps against %.2f ps, %+.2f ps, past %.2f ps" $where \
                [dict get $row dcalc_ps] [dict get $row ngspice_ps] [dict get $row error_ps] [dict get $row bound_ps]]
        }
    }
    return $misses
}

# Instances of a mapped netlist (INSTANCES) that are a stage of no path in
# STAGE_ROWS
proc sutau::paths::uncovered {instances stage_rows} {
    set staged {}
    foreach row $stage_rows {
        dict set staged [dict get $row instance] 1
    }
    set missing {}
    foreach instance $instances {
        if {![dict exists $staged $instance]} {
            lappend missing $instance
        }
    }
    return $missing
}

# GATES

# Merged libraries of LIBRARIES that no timed-path gate is of, in their
# order. Each gate is FOLDER=LIBRARY. A garbled gate, a gate of a library
# that is not listed, a library listed twice and an empty list fail.
proc sutau::paths::ungated {libraries gates} {
    if {[llength $libraries] == 0} {
        error "no merged library to gate"
    }
    if {[llength [lsort -unique $libraries]] != [llength $libraries]} {
        error "a library is listed twice in '$libraries'"
    }
    set gated {}
    foreach gate $gates {
        if {![regexp {^([^=\s]+)=([^=\s]+)$} $gate -> folder library]} {
            error "cannot read gate '$gate', which is not FOLDER=LIBRARY"
        }
        if {$library ni $libraries} {
            error "gate $folder is of $library, which is not a merged library of the scope"
        }
        dict set gated $library $folder
    }
    set missing {}
    foreach library $libraries {
        if {![dict exists $gated $library]} {
            lappend missing $library
        }
    }
    return $missing
}

# CSV

proc sutau::paths::path_columns {} {
    return {kit corner path start end why stages overrides load_overrides load_pf sta_ps ngspice_ps error_pct}
}

proc sutau::paths::stage_columns {} {
    return {kit corner path stage instance cell input output input_edge output_edge slew_ns load_pf dcalc_ps ngspice_ps error_ps error_pct class bound_ps edge}
}

proc sutau::paths::csv {columns rows} {
    set lines [list [join $columns ,]]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            set value [dict get $row $column]
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.6g $value]
            }
            lappend fields $value
        }
        lappend lines [join $fields ,]
    }
    return [join $lines \n]\n
}

proc sutau::paths::read_csv {path columns} {
    set lines [split [string trim [sutau::util::read_file $path]] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path: the header is not [join $columns ,]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path: cannot read '$line'"
        }
        set row {}
        foreach column $columns field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no row"
    }
    return $rows
}
