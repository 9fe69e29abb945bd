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

# MARKDOWN

proc sutau::report::table {columns rows} {
    set lines [list "| [join $columns { | }] |" "|[string repeat ---| [llength $columns]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}
