namespace eval sutau::states {
    variable prune_pct 0.5   ;# a state this close to the slowest at a probe point runs on the full grid
}

# PROBE POINTS

# The four corners and the middle of a grid, as {slew_index load_index}
proc sutau::states::probe_points {grid} {
    set last_slew [expr {[llength [dict get $grid slews]] - 1}]
    set last_load [expr {[llength [dict get $grid loads]] - 1}]
    return [lsort -unique [list [list 0 0] [list 0 $last_load] [list $last_slew 0] [list $last_slew $last_load] \
        [list [expr {$last_slew / 2}] [expr {$last_load / 2}]]]]
}

# PRUNING

# States that may be slowest: DELAYS maps each state to its delays at the
# probe points, in the same order for every state. A state is kept where it
# is the slowest, or within prune_pct of the slowest, at one point or more.
proc sutau::states::survivors {delays} {
    variable prune_pct
    if {[dict size $delays] == 0} {
        error "no state to prune"
    }
    set count [llength [lindex [dict values $delays] 0]]
    dict for {state values} $delays {
        if {[llength $values] != $count || $count == 0} {
            error "state $state has [llength $values] delays, not $count"
        }
        foreach value $values {
            if {![sutau::util::is_number $value]} {
                error "state $state has a delay of '$value'"
            }
        }
    }
    set kept {}
    for {set point 0} {$point < $count} {incr point} {
        set slowest -Inf
        dict for {state values} $delays {
            set slowest [expr {max($slowest, [lindex $values $point])}]
        }
        dict for {state values} $delays {
            if {$slowest - [lindex $values $point] <= $prune_pct / 100.0 * abs($slowest) && $state ni $kept} {
                lappend kept $state
            }
        }
    }
    set ordered {}
    foreach state [dict keys $delays] {
        if {$state in $kept} {
            lappend ordered $state
        }
    }
    return $ordered
}

# Output edges that each run of CELL keeps on the full grid, from the probe
# deck's measurements: a dict of run index to {rise fall}, {rise}, {fall}
# or {}. A run is judged against the other states of its arc.
proc sutau::states::kept {cell values grid source} {
    set points [probe_points $grid]
    set runs [sutau::cells::runs $cell]
    set kept {}
    for {set index 0} {$index < [llength $runs]} {incr index} {
        dict set kept $index {}
    }
    foreach edge {rise fall} {
        set code [string index $edge 0]
        set arcs {}
        set index 0
        foreach run $runs {
            set delays {}
            foreach point $points {
                lassign $point slew_index load_index
                set name c${code}_${index}_${slew_index}_$load_index
                if {![dict exists $values $name]} {
                    error "$source: probe measurement $name is missing"
                }
                lappend delays [dict get $values $name]
            }
            dict set arcs [lindex $run 3] $index $delays
            incr index
        }
        dict for {arc delays} $arcs {
            foreach index [survivors $delays] {
                dict lappend kept $index $edge
            }
        }
    }
    return $kept
}

# SLOWEST STATE

# The side levels of the state whose own table is slowest at SLEW and LOAD,
# among the states of PIN and SENSE that hold a table of EDGE's delay.
# STATES holds each state's pin, sense, levels and tables; GRID the axes.
proc sutau::states::slowest {states pin sense edge slew load grid} {
    set table [dict get {rise cell_rise fall cell_fall} $edge]
    set best {}
    set slowest -Inf
    set count 0
    foreach state $states {
        if {[dict get $state pin] ne $pin || [dict get $state sense] ne $sense || ![dict exists $state tables $table]} {
            continue
        }
        incr count
        set delay [sutau::table::lookup [dict get $grid slews] [dict get $grid loads] [dict get $state tables $table] $slew $load]
        if {$delay > $slowest} {
            set slowest $delay
            set best [dict get $state levels]
        }
    }
    if {$count == 0} {
        error "$pin $sense has no side-state table of $table"
    }
    return $best
}
