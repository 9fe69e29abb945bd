namespace eval sutau::liberty {
    variable settle_fraction 0.02        ;# of the supply, for an output counted as settled
    variable second_method_limit 0.03    ;# inv_1-driven charge against the ramp's
    variable replacement_limit 0.01      ;# inv_1 delay into the equivalent capacitor against into the pin
    variable definitions {delay window full}
    variable definition delay            ;# the pin capacitance Liberty gets, of the definitions
    variable waveform_template sutau_driver_waveform
    variable waveform_name inv_1_fo4     ;# the edge of the kit's inv_1 at fanout 4
}

# SET is empty for the first release's library and drives for the drive
# variants' library of the same flavour, kit and corner
proc sutau::liberty::library_name {flavour kit corner {set ""}} {
    if {$flavour ni {plain extracted}} {
        error "no flavour $flavour (plain or extracted)"
    }
    if {$set ni {"" drives}} {
        error "no library set $set (none or drives)"
    }
    set prefix [expr {$flavour eq "extracted" ? "sutau" : "sutau_$flavour"}]
    return ${prefix}[expr {$set eq "" ? "" : "_$set"}]_[sutau::kits::library $kit]__$corner
}

proc sutau::liberty::number {value} {
    return [format %.6g $value]
}

# MEASURED TABLES

proc sutau::liberty::check_settled {values name rail vdd what where source} {
    variable settle_fraction
    set level [measured $values $name $source]
    if {abs($level - $rail) > $settle_fraction * $vdd} {
        error "$source: $what at $level V, not settled at $rail V, $where"
    }
}

proc sutau::liberty::measured {values name source} {
    if {![dict exists $values $name]} {
        error "$source: measurement $name is missing"
    }
    return [dict get $values $name]
}

# Tables of one run in ns, after checking that the output settled at its
# rail: cell_rise and rise_transition for the rise of EDGES, cell_fall and
# fall_transition for the fall.
proc sutau::liberty::run_tables {values run sense grid header vdd source {edges {rise fall}}} {
    set tables {}
    foreach edge $edges {
        # The first transient of a point has a rising input
        set settle [expr {($edge eq "rise") == ($sense eq "positive_unate") ? "sa" : "sb"}]
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        set code [string index $edge 0]
        set delays {}
        set transitions {}
        set slew_index 0
        foreach slew [dict get $grid slews] {
            set delay_row {}
            set transition_row {}
            set load_index 0
            foreach load [dict get $grid loads] {
                set tag ${run}_${slew_index}_$load_index
                set where "run $run at slew $slew ns and load $load pF"
                check_settled $values ${settle}_$tag $rail $vdd output $where $source
                lappend delay_row [expr {[measured $values c${code}_$tag $source] * 1e9}]
                set time [measured $values ${code}t_$tag $source]
                if {$time <= 0} {
                    error "$source: ${edge}_transition of $time s is not positive, $where"
                }
                lappend transition_row [sutau::header::table_slew $header [expr {$time * 1e9}]]
                incr load_index
            }
            lappend delays $delay_row
            lappend transitions $transition_row
            incr slew_index
        }
        dict set tables cell_$edge $delays
        dict set tables ${edge}_transition $transitions
    }
    return $tables
}

# Arcs of a cell with the worst side state's tables at every point. KEPT
# maps each run index to the output edges it ran on over the whole grid
# (all: every run on both).
proc sutau::liberty::arcs {cell values grid header vdd source {kept all}} {
    set runs [sutau::cells::runs $cell]
    set arcs {}
    set index 0
    foreach arc [sutau::cells::arcs $cell] {
        foreach edge {rise fall} {
            set delays {}
            set transitions {}
            set run_index 0
            foreach run $runs {
                if {[lindex $run 3] == $index && ($kept eq "all" || $edge in [dict get $kept $run_index])} {
                    set tables [run_tables $values $run_index [dict get $arc sense] $grid $header $vdd $source $edge]
                    lappend delays [dict get $tables cell_$edge]
                    lappend transitions [dict get $tables ${edge}_transition]
                }
                incr run_index
            }
            if {[llength $delays] == 0} {
                error "$source: [dict get $arc pin] [dict get $arc sense] has no side state on the whole grid for its $edge edge"
            }
            lassign [sutau::table::slowest_pair $delays $transitions] delay_table transition_table
            dict set arc cell_$edge $delay_table
            dict set arc ${edge}_transition $transition_table
        }
        lappend arcs $arc
        incr index
    }
    return $arcs
}

# Measurements of a cell's arcs: the probe deck's, which run every state at
# the probe points, and the arc deck's, which runs the rest of the grid for
# the states kept. Returns {values kept}.
proc sutau::liberty::pruned_values {cell grid probe_path arc_path} {
    set probe [sutau::spice::read_cache $probe_path {}]
    set values [sutau::spice::read_cache $arc_path {}]
    dict for {name value} $probe {
        if {[dict exists $values $name]} {
            error "$arc_path: $name was measured by the probe deck too"
        }
        dict set values $name $value
    }
    return [list $values [sutau::states::kept $cell $probe $grid $probe_path]]
}

# Pin capacitance in pF from the capacitance deck, the larger over side
# states, by three definitions: delay_rise and delay_fall, the capacitor
# that gives the inv_1 its delay into the pin; window_rise and window_fall,
# the inv_1's charge while the pin moves between the slew thresholds over
# that part of the swing; full_rise and full_fall, the ideal ramp's charge
# over the whole swing. driven_rise and driven_fall are the inv_1's charge
# over the whole swing, and ramp_window_rise and ramp_window_fall the ramp's
# over the thresholds. rise and fall are the values of DEFINITION, which
# Liberty gets. Each pin also holds states, every side state's levels and
# figures.
proc sutau::liberty::capacitances {cell values vdd header source {definition ""}} {
    variable second_method_limit
    variable replacement_limit
    variable definitions
    if {$definition eq ""} {
        set definition $sutau::liberty::definition
    }
    if {$definition ni $definitions} {
        error "no capacitance definition '$definition' ([join $definitions {, }])"
    }
    set found {}
    set index 0
    foreach run [sutau::cells::runs $cell] {
        set pin [lindex $run 0]
        set where "$pin in charge run $index"
        foreach {name rail} [list sa_$index 0.0 sb_$index $vdd] {
            check_settled $values $name $rail $vdd "driven $pin" "charge run $index" $source
        }
        # Sources deliver a rising edge's charge, so their current is negative then
        set figures [dict create \
            full_rise [expr {-[measured $values qr_$index $source] / $vdd * 1e12}] \
            full_fall [expr {[measured $values qf_$index $source] / $vdd * 1e12}] \
            driven_rise [expr {[measured $values gr_$index $source] / $vdd * 1e12}] \
            driven_fall [expr {-[measured $values gf_$index $source] / $vdd * 1e12}] \
            delay_rise [expr {[measured $values eqr_$index $source] * 1e12}] \
            delay_fall [expr {[measured $values eqf_$index $source] * 1e12}]]
        foreach edge {rise fall} sign {1 -1} {
            set code [string index $edge 0]
            foreach name [list window_$edge ramp_window_$edge] stimulus {g q} {
                set swing [window_swing $values w$stimulus${code}_$index $edge $vdd $header $source]
                dict set figures $name [expr {$sign * ($stimulus eq "q" ? -1 : 1) * [measured $values w$stimulus${code}_$index $source] / $swing * 1e12}]
            }
        }
        dict for {name value} $figures {
            if {$value <= 0} {
                error "$source: $name capacitance of [number $value] pF is not positive, $where"
            }
        }
        foreach edge {rise fall} {
            set error [expr {[dict get $figures driven_$edge] / [dict get $figures full_$edge] - 1}]
            if {abs($error) > $second_method_limit} {
                error "$source: $edge charge through the inv_1 differs from the ramp's by [format %+.2f [expr {100 * $error}]]%, $where"
            }
            set code [string index $edge 0]
            set driver_delay [measured $values d${code}_$index $source]
            set error [expr {[measured $values x${code}_$index $source] / $driver_delay - 1}]
            if {abs($error) > $replacement_limit} {
                error "$source: the $edge delay-equivalent capacitance gives the inv_1 a delay [format %+.2f [expr {100 * $error}]]% off its delay into the pin, $where"
            }
        }
        dict set figures rise [dict get $figures ${definition}_rise]
        dict set figures fall [dict get $figures ${definition}_fall]
        dict for {name value} $figures {
            if {![dict exists $found $pin $name] || $value > [dict get $found $pin $name]} {
                dict set found $pin $name $value
            }
        }
        set states [expr {[dict exists $found $pin states] ? [dict get $found $pin states] : {}}]
        dict set found $pin states [linsert $states end [list [lindex $run 2] $figures]]
        incr index
    }
    return $found
}

# The swing between the slew thresholds in V of a window charge NAME, whose
# start and end crossings (NAMEa, NAMEb) must come in that order
proc sutau::liberty::window_swing {values name edge vdd header source} {
    set start [measured $values ${name}a $source]
    set end [measured $values ${name}b $source]
    if {$end <= $start} {
        error "$source: the $edge window of $name ends at [format %.4g $end] s, not after its start at [format %.4g $start] s"
    }
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    return [expr {($upper - $lower) / 100.0 * $vdd}]
}

# Side state of a capacitance CSV row: the condition of its levels, "none"
# for a pin without side inputs, and "max" for the row of the larger figures
# over states, which Liberty gets
proc sutau::liberty::state_name {levels} {
    return [expr {[dict size $levels] ? [sutau::cells::condition $levels] : "none"}]
}

# The levels of a state name, as state_name writes it
proc sutau::liberty::state_levels {name} {
    if {$name eq "none"} {
        return {}
    }
    set levels {}
    foreach term [split $name &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> negated pin] || [dict exists $levels $pin]} {
            error "cannot read side state '$name'"
        }
        dict set levels $pin [expr {$negated eq "" ? 1 : 0}]
    }
    return $levels
}

proc sutau::liberty::capacitance_csv {kit cell capacitances} {
    set names {rise fall delay_rise delay_fall window_rise window_fall full_rise full_fall driven_rise driven_fall ramp_window_rise ramp_window_fall}
    set lines [list [join [concat kit cell pin state [lmap name $names {string cat $name _pf}]] ,]]
    dict for {pin figures} $capacitances {
        set rows [list max $figures]
        foreach state [dict get $figures states] {
            lassign $state levels state_figures
            lappend rows [state_name $levels] $state_figures
        }
        foreach {state row_figures} $rows {
            set row [list $kit $cell $pin $state]
            foreach name $names {
                lappend row [number [dict get $row_figures $name]]
            }
            lappend lines [join $row ,]
        }
    }
    return [join $lines \n]\n
}

# DRIVER WAVEFORM

# Every table slew of a library, the sorted union of its cells' slew axes
proc sutau::liberty::library_slews {flavour kit corner cells {path ""}} {
    set slews {}
    foreach cell $cells {
        lappend slews {*}[dict get [sutau::deck::grid $flavour $kit $corner $cell $path] slews]
    }
    return [lsort -real -unique $slews]
}

# The edge the arc decks drive, declared for every slew of the library.
# One waveform serves both edges, so the rise and fall slew thresholds must
# span the same share of the swing.
proc sutau::liberty::waveform_text {kit header slews {path ""}} {
    variable waveform_template
    variable waveform_name
    if {[llength $slews] == 0} {
        error "no slews to declare the driver waveform at"
    }
    if {[sutau::header::span $header rise] != [sutau::header::span $header fall]} {
        error "rise and fall slew thresholds span different shares, so one driver waveform cannot serve both edges"
    }
    set points [sutau::waveform::shape $kit $path]

    # Times in ns, one row a slew
    set slew_index [join [lmap slew $slews {number $slew}] {, }]
    set share_index [join [lmap point $points {number [lindex $point 1]}] {, }]
    set rows {}
    foreach slew $slews {
        set ramp [sutau::header::ramp $header $slew rise]
        lappend rows [format {"%s"} [join [lmap point $points {number [expr {[lindex $point 0] * $ramp}]}] {, }]]
    }

    return [join [list \
        "  lu_table_template (\"$waveform_template\") \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : normalized_voltage;" \
        "    index_1 (\"$slew_index\");" \
        "    index_2 (\"$share_index\");" \
        "  \}" \
        "  normalized_driver_waveform (\"$waveform_template\") \{" \
        "    driver_waveform_name : \"$waveform_name\";" \
        "    index_1 (\"$slew_index\");" \
        "    index_2 (\"$share_index\");" \
        "    values ([join $rows ", \\\n            "]);" \
        "  \}"] \n]
}

# TEXT

proc sutau::liberty::table_text {indent name template grid rows} {
    set lines [list "$indent$name (\"$template\") \{"]
    lappend lines "$indent    index_1 (\"[join [lmap value [dict get $grid slews] {number $value}] {, }]\");"
    lappend lines "$indent    index_2 (\"[join [lmap value [dict get $grid loads] {number $value}] {, }]\");"
    set quoted [lmap row $rows {format {"%s"} [join [lmap value $row {number $value}] {, }]}]
    lappend lines "$indent    values ([join $quoted ", \\\n$indent            "]);"
    lappend lines "$indent\}"
    return [join $lines \n]
}

proc sutau::liberty::template_name {cell} {
    return sutau_$cell
}

proc sutau::liberty::template_text {cell grid} {
    set slews [join [lmap value [dict get $grid slews] {number $value}] {, }]
    set loads [join [lmap value [dict get $grid loads] {number $value}] {, }]
    return [join [list \
        "  lu_table_template (\"[template_name $cell]\") \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"$slews\");" \
        "    index_2 (\"$loads\");" \
        "  \}"] \n]
}

proc sutau::liberty::cell_text {kit cell area grid arcs capacitances {leakage {}}} {
    variable waveform_name
    set template [template_name $cell]
    set lines [list "  cell (\"[sutau::kits::cell $kit $cell]\") \{" "    area : [number $area];"]
    if {[llength $leakage]} {
        lappend lines {*}[sutau::leakage::liberty_lines $leakage]
    }
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "    pg_pin (\"$pin\") \{" "      pg_type : $type;" "      voltage_name : \"$pin\";"
        if {$type in {pwell nwell}} {
            lappend lines "      physical_connection : device_layer;"
        }
        lappend lines "    \}"
    }
    foreach pin [sutau::cells::inputs $cell] {
        set rise [dict get $capacitances $pin rise]
        set fall [dict get $capacitances $pin fall]
        # Ranges run from the least side state's value to the largest's
        set least [dict create rise Inf fall Inf]
        foreach state [dict get $capacitances $pin states] {
            foreach edge {rise fall} {
                dict set least $edge [expr {min([dict get $least $edge], [dict get [lindex $state 1] $edge])}]
            }
        }
        lappend lines "    pin (\"$pin\") \{" \
            "      direction : input;" \
            "      capacitance : [number [expr {max($rise, $fall)}]];" \
            "      rise_capacitance : [number $rise];" \
            "      fall_capacitance : [number $fall];" \
            "      rise_capacitance_range ([number [dict get $least rise]], [number $rise]);" \
            "      fall_capacitance_range ([number [dict get $least fall]], [number $fall]);" \
            "      related_power_pin : \"VPWR\";" \
            "      related_ground_pin : \"VGND\";" \
            "      driver_waveform_rise : \"$waveform_name\";" \
            "      driver_waveform_fall : \"$waveform_name\";" \
            "    \}"
    }
    lappend lines "    pin (\"[sutau::cells::output $cell]\") \{" \
        "      direction : output;" \
        "      function : \"[sutau::cells::function $cell]\";" \
        "      max_capacitance : [number [lindex [dict get $grid loads] end]];" \
        "      related_power_pin : \"VPWR\";" \
        "      related_ground_pin : \"VGND\";"
    foreach arc $arcs {
        lappend lines "      timing () \{" \
            "        related_pin : \"[dict get $arc pin]\";" \
            "        timing_sense : [dict get $arc sense];" \
            "        timing_type : combinational;"
        if {[dict get $arc when] ne ""} {
            lappend lines "        when : \"[dict get $arc when]\";"
        }
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            lappend lines [table_text "        " $table $template $grid [dict get $arc $table]]
        }
        lappend lines "      \}"
    }
    lappend lines "    \}" "  \}"
    return [join $lines \n]
}

proc sutau::liberty::header_text {name header corner generator kit slews {waveforms ""}} {
    set conditions [sutau::kits::corner $corner]
    set vdd [dict get $conditions vdd]
    set temperature [dict get $conditions temperature]
    lassign [dict get $header capacitive_load_unit] scale unit
    set lines [list "/* $generator */" "library (\"$name\") \{" \
        "  technology (cmos);" \
        "  delay_model : table_lookup;"]
    foreach attribute {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        lappend lines "  $attribute : \"[dict get $header $attribute]\";"
    }
    lappend lines "  capacitive_load_unit ($scale, $unit);"
    foreach attribute {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
            slew_derate_from_library} {
        lappend lines "  $attribute : [number [dict get $header $attribute]];"
    }
    lappend lines "  nom_process : 1;" "  nom_temperature : [number $temperature];" "  nom_voltage : [number $vdd];" \
        "  operating_conditions (\"$corner\") \{" \
        "    process : 1;" "    temperature : [number $temperature];" "    voltage : [number $vdd];" \
        "  \}" \
        "  default_operating_conditions : \"$corner\";"
    foreach {supply level} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        lappend lines "  voltage_map (\"$supply\", [number $level]);"
    }
    lappend lines [waveform_text $kit $header $slews $waveforms]
    return [join $lines \n]
}

# Text between these markers is what merge takes from a cell's file
proc sutau::liberty::markers {cell} {
    return [list "  /* begin $cell */" "  /* end $cell */"]
}

proc sutau::liberty::cell_library {name header corner generator kit cell area grid arcs capacitances {waveforms ""} {leakage {}}} {
    lassign [markers $cell] begin end
    set slews [dict get $grid slews]
    return [join [list [header_text $name $header $corner $generator $kit $slews $waveforms] $begin [template_text $cell $grid] \
        [cell_text $kit $cell $area $grid $arcs $capacitances $leakage] $end "\}"] \n]\n
}

proc sutau::liberty::merge {name header corner generator kit slews cells_and_files {waveforms ""}} {
    set parts [list [header_text $name $header $corner $generator $kit $slews $waveforms]]
    foreach {cell path} $cells_and_files {
        set text [sutau::util::read_file $path]
        lassign [markers $cell] begin end
        set first [string first $begin $text]
        set last [string first $end $text]
        if {$first < 0 || $last < $first} {
            error "$path: no cell group of $cell between its markers"
        }
        lappend parts [string range $text $first [expr {$last + [string length $end] - 1}]]
    }
    lappend parts "\}"
    return [join $parts \n]\n
}

# READING

# Timing of every cell of a library that we wrote: a dict from each cell's
# short name, by its markers, to its arcs, each a dict of pin, sense, when
# and the four tables, each {slews loads rows} in ns and pF
proc sutau::liberty::read_timing {text source} {
    set cells {}
    set cell ""
    set arc {}
    set table ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        set where "$source:$number"
        if {[regexp {^/\* begin (\S+) \*/$} $line -> name]} {
            if {$cell ne ""} {
                error "$where: $name begins inside $cell"
            }
            set cell $name
            set arcs {}
            continue
        }
        if {[regexp {^/\* end (\S+) \*/$} $line -> name]} {
            if {$name ne $cell || [llength $arc] || $table ne ""} {
                error "$where: $name ends inside [expr {$cell eq "" ? "no cell" : $cell}] or one of its groups"
            }
            if {[llength $arcs] == 0} {
                error "$where: $cell has no timing group"
            }
            if {[dict exists $cells $cell]} {
                error "$where: $cell is written twice"
            }
            dict set cells $cell $arcs
            set cell ""
            continue
        }
        if {$cell eq ""} {
            continue
        }

        # TABLE
        if {$table ne ""} {
            if {$line ne "\}"} {
                append body " $line"
                continue
            }
            dict set arc $table [table_of $body "$source: $cell $table of [dict get $arc pin] ending at line $number"]
            set table ""
            continue
        }

        # TIMING GROUP
        if {$line eq "timing () \{"} {
            if {[llength $arc]} {
                error "$where: a timing group inside another"
            }
            set arc [dict create when ""]
            continue
        }
        if {![llength $arc]} {
            continue
        }
        if {[regexp {^(cell_rise|cell_fall|rise_transition|fall_transition) \("[^"]*"\) \{$} $line -> table]} {
            if {[dict exists $arc $table]} {
                error "$where: $table twice in one timing group"
            }
            set body ""
        } elseif {[regexp {^related_pin : "([^"]+)";$} $line -> pin]} {
            dict set arc pin $pin
        } elseif {[regexp {^timing_sense : (positive_unate|negative_unate);$} $line -> sense]} {
            dict set arc sense $sense
        } elseif {[regexp {^when : "([^"]+)";$} $line -> when]} {
            dict set arc when $when
        } elseif {$line eq "timing_type : combinational;"} {
        } elseif {$line eq "\}"} {
            foreach key {pin sense cell_rise cell_fall rise_transition fall_transition} {
                if {![dict exists $arc $key]} {
                    error "$where: a timing group of $cell without $key"
                }
            }
            lappend arcs $arc
            set arc {}
        } else {
            error "$where: unread line '$line' in a timing group of $cell"
        }
    }
    if {$cell ne ""} {
        error "$source: $cell has no end marker"
    }
    if {[dict size $cells] == 0} {
        error "$source: no cell between markers"
    }
    return $cells
}

# One table's index_1, index_2 and values, as written by table_text
proc sutau::liberty::table_of {body where} {
    set axes {}
    foreach index {index_1 index_2} {
        if {[regexp -all "$index \\(" $body] != 1 || ![regexp "$index \\(\"(\[^\"\]*)\"\\);" $body -> axis]} {
            error "$where: no single $index"
        }
        set values [split [string map {" " ""} $axis] ,]
        foreach value $values {
            if {![sutau::util::is_number $value]} {
                error "$where: $index holds '$value'"
            }
        }
        lappend axes $values
    }
    if {![regexp {values \((.*)\);$} $body -> quoted]} {
        error "$where: no values"
    }
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $quoted] {
        set values [split [string map {" " ""} $row] ,]
        foreach value $values {
            if {![sutau::util::is_number $value]} {
                error "$where: values hold '$value'"
            }
        }
        lappend rows $values
    }
    lassign $axes slews loads
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "$where: a row of [llength $row] values against [llength $loads] loads"
        }
    }
    if {[llength $rows] != [llength $slews]} {
        error "$where: [llength $rows] rows against [llength $slews] slews"
    }
    return [list $slews $loads $rows]
}

# Netlist of one cell under BUILD. Extracted netlists carry the cell's full
# name, plain ones its short name.
proc sutau::liberty::netlist_path {build flavour kit cell} {
    if {$flavour ni {plain extracted}} {
        error "no flavour $flavour (plain or extracted)"
    }
    sutau::kits::check $kit
    set name [expr {$flavour eq "extracted" ? [sutau::kits::cell $kit $cell] : $cell}]
    return [file join $build netlists $flavour $kit $name.spice]
}

# Tables of every side state, worst-state arcs and pin capacitance of one
# cell, from its characterised runs under BUILD. A state holds the tables of
# the output edges it ran on over the whole grid.
proc sutau::liberty::cell_source {build kit corner cell header {flavour extracted}} {
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    set grid [sutau::deck::grid $flavour $kit $corner $cell]
    set folder [file join $build meas $flavour $kit $corner]
    set measurements [file join $folder $cell.meas]
    set capacitance [file join $folder $cell.capacitance.meas]
    lassign [pruned_values $cell $grid [file join $folder $cell.probe.meas] $measurements] values kept
    set states {}
    set index 0
    foreach run [sutau::cells::runs $cell] {
        lassign $run pin sense levels
        lappend states [dict create pin $pin sense $sense levels $levels \
            tables [sutau::liberty::run_tables $values $index $sense $grid $header $vdd $measurements [dict get $kept $index]]]
        incr index
    }
    return [dict create \
        netlist [netlist_path $build $flavour $kit $cell] \
        grid $grid states $states \
        arcs [sutau::liberty::arcs $cell $values $grid $header $vdd $measurements $kept] \
        capacitances [sutau::liberty::capacitances $cell [sutau::spice::read_cache $capacitance {}] $vdd $header $capacitance]]
}
