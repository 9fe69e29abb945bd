namespace eval sutau::report {
    variable equal_share 0.01   ;# twins within 1% at every common point are equal
}

# HISTOGRAMS

# Text histogram of errors in % with bins of 1%, from the bin of the least
# value to that of the greatest
proc sutau::report::histogram {values} {
    if {[llength $values] == 0} {
        return [list "(no values)"]
    }
    set low [expr {int(floor([tcl::mathfunc::min {*}$values]))}]
    set high [expr {int(floor([tcl::mathfunc::max {*}$values]))}]
    set counts {}
    foreach value $values {
        dict incr counts [expr {int(floor($value))}]
    }
    set lines {}
    for {set bin $low} {$bin <= $high} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend lines [format "%+4d%% to %+4d%% | %-40s %d" $bin [expr {$bin + 1}] [string repeat # [expr {min($count, 40)}]] $count]
    }
    return $lines
}

# PATHS

proc sutau::report::error_pct {model reference} {
    if {![sutau::util::is_number $model] || ![sutau::util::is_number $reference]} {
        error "cannot compare '$model' with '$reference'"
    }
    if {$reference <= 0} {
        error "reference delay $reference is not positive"
    }
    return [expr {($model - $reference) / $reference * 100.0}]
}

# Stage rows of every path of PATH_ROWS (paths.csv) by path, in stage
# order. Every path must have exactly as many stages as its row gives,
# numbered from 1, each with a report_dcalc delay.
proc sutau::report::path_stages {path_rows stage_rows} {
    set found {}
    foreach row $stage_rows {
        set index [dict get $row path]
        set number [dict get $row stage]
        if {![string is integer -strict $number]} {
            error "path $index: stage '$number' is not a number"
        }
        if {![sutau::util::is_number [dict get $row dcalc_ps]]} {
            error "path $index stage $number: report_dcalc delay '[dict get $row dcalc_ps]' is not a number"
        }
        if {[dict exists $found $index $number]} {
            error "path $index has stage $number twice"
        }
        dict set found $index $number $row
    }
    set result {}
    foreach path $path_rows {
        set index [dict get $path path]
        set count [dict get $path stages]
        if {![string is integer -strict $count] || $count < 1} {
            error "path $index: '$count' stages"
        }
        set stages {}
        for {set number 1} {$number <= $count} {incr number} {
            if {![dict exists $found $index $number]} {
                error "path $index has no stage $number of its $count"
            }
            lappend stages [dict get $found $index $number]
            dict unset found $index $number
        }
        if {[dict exists $found $index] && [dict size [dict get $found $index]] > 0} {
            error "path $index has stages [lsort -integer [dict keys [dict get $found $index]]] past its $count"
        }
        dict unset found $index
        dict set result $index $stages
    }
    if {[dict size $found] > 0} {
        error "stages of paths [lsort [dict keys $found]] that have no path row"
    }
    return $result
}

# Sum in ps of the report_dcalc delays of a path's stages. It holds every
# cell arc at the slew and load of that path, and no wire delay.
proc sutau::report::dcalc_sum {stages} {
    if {[llength $stages] == 0} {
        error "no stage to sum"
    }
    return [tcl::mathop::+ {*}[lmap stage $stages {dict get $stage dcalc_ps}]]
}

# OUTPUTS

# The row of the slowest path in ngspice to every output port, from rows
# of the prediction CSV, by output in the order of OUTPUTS
proc sutau::report::slowest_paths {outputs rows} {
    set slowest {}
    foreach row $rows {
        set end [dict get $row end]
        if {$end ni $outputs} {
            error "path [dict get $row path] ends at $end, which is no output port"
        }
        if {![sutau::util::is_number [dict get $row ngspice_ps]]} {
            error "path [dict get $row path]: ngspice delay '[dict get $row ngspice_ps]' is not a number"
        }
        if {![dict exists $slowest $end] || [dict get $row ngspice_ps] > [dict get $slowest $end ngspice_ps]} {
            dict set slowest $end $row
        }
    }
    set result {}
    foreach output $outputs {
        if {![dict exists $slowest $output]} {
            error "no ngspice path ends at output $output"
        }
        dict set result $output [dict get $slowest $output]
    }
    return $result
}

# TWINS

# Common physical points of two kits' grids: loads in pF of 0.5 fF, the
# smaller of the two largest loads and their geometric middle, and 20-80%
# input times inside both kits' slew axes, each kit's table slew being that
# time over its derate. Returns {times loads}.
proc sutau::report::common_points {first_grid first_derate second_grid second_derate} {
    set low [expr {max([lindex [dict get $first_grid slews] 0] * $first_derate, [lindex [dict get $second_grid slews] 0] * $second_derate)}]
    set high [expr {min([lindex [dict get $first_grid slews] end] * $first_derate, [lindex [dict get $second_grid slews] end] * $second_derate)}]
    set largest [expr {min([lindex [dict get $first_grid loads] end], [lindex [dict get $second_grid loads] end])}]
    set smallest 0.0005
    if {$high <= $low || $largest <= $smallest} {
        error "the two grids share no range"
    }
    return [list [list $low [expr {sqrt($low * $high)}] $high] [list $smallest [expr {sqrt($smallest * $largest)}] $largest]]
}

# Delay ratios, second kit over first, of one table at every common point
# where both delays are positive
proc sutau::report::ratios {first_table first_grid first_derate second_table second_grid second_derate} {
    lassign [common_points $first_grid $first_derate $second_grid $second_derate] times loads
    set ratios {}
    foreach time $times {
        foreach load $loads {
            set first [sutau::table::lookup [dict get $first_grid slews] [dict get $first_grid loads] $first_table \
                [expr {$time / $first_derate}] $load]
            set second [sutau::table::lookup [dict get $second_grid slews] [dict get $second_grid loads] $second_table \
                [expr {$time / $second_derate}] $load]
            # A slow input into a light load can cross its output before its
            # own 50% point; such a point has no ratio
            if {$first > 0 && $second > 0} {
                lappend ratios [expr {$second / $first}]
            }
        }
    }
    return $ratios
}

# slower or faster where every ratio lies on one side of 1, equal where
# every ratio lies within equal_share of it, different otherwise
proc sutau::report::verdict {ratios} {
    variable equal_share
    if {[llength $ratios] == 0} {
        error "no ratio to judge"
    }
    set equal 1
    set above 0
    set below 0
    foreach ratio $ratios {
        if {abs($ratio - 1.0) > $equal_share} {
            set equal 0
        }
        if {$ratio > 1.0} {
            incr above
        } elseif {$ratio < 1.0} {
            incr below
        }
    }
    if {$equal} {
        return equal
    }
    if {$below == 0} {
        return slower
    }
    if {$above == 0} {
        return faster
    }
    return different
}

# CAPACITANCE OVER SIDE STATES

# Largest over least side-state capacitance of one pin, on the edge where
# that ratio is the larger, from STATES (a list of {levels figures}, as
# sutau::capstudy::read_state_capacitances gives them). Returns ratio, edge
# and the levels of the largest and the least state.
proc sutau::report::capacitance_spread {states} {
    if {[llength $states] == 0} {
        error "no side state to compare"
    }
    set spread {}
    foreach edge {rise fall} {
        set largest {}
        set least {}
        foreach state $states {
            lassign $state levels figures
            if {![dict exists $figures $edge] || ![sutau::util::is_number [dict get $figures $edge]] || [dict get $figures $edge] <= 0} {
                error "side state [sutau::liberty::state_name $levels] has no positive $edge capacitance"
            }
            set value [dict get $figures $edge]
            if {$largest eq "" || $value > [lindex $largest 0]} {
                set largest [list $value $levels]
            }
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $levels]
            }
        }
        set ratio [expr {[lindex $largest 0] / [lindex $least 0]}]
        if {$spread eq "" || $ratio > [dict get $spread ratio]} {
            set spread [dict create ratio $ratio edge $edge largest [lindex $largest 1] least [lindex $least 1]]
        }
    }
    return $spread
}

# MARKDOWN

proc sutau::report::table {columns rows} {
    set lines [list "| [join $columns { | }] |" "|[string repeat ---| [llength $columns]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# The commit of the tree under ROOT that a report names, and whether
# tracked files differed from it
proc sutau::report::commit {root} {
    set id [exec git -C $root rev-parse --short HEAD]
    set changes [exec git -C $root status --porcelain --untracked-files=no]
    return [expr {$changes eq "" ? "commit $id" : "commit $id with uncommitted changes"}]
}

proc sutau::report::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "no value to take the median of"
    }
    set middle [expr {$count / 2}]
    return [expr {$count % 2 ? [lindex $sorted $middle] : ([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}
