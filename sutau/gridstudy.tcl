namespace eval sutau::gridstudy {
    # Bound of the arcs check between grid points: 5% or 2 ps of ngspice
    variable bound_pct 5.0
    variable bound_ps 2.0
    # A grid is accepted when every midpoint lies within this share of it.
    # The rest is left for the difference between our decks and the sign-off
    # command's own runs, within 0.61% of 5% on grid points so far.
    variable accept 0.75
    variable most_rounds 4
    variable most_points 15
}

# BASE GRID

# Seven slews from 10 ps to 1.5 ns and seven loads from 0.5 fF to the
# largest load, both geometric
proc sutau::gridstudy::base {largest} {
    set slews [lmap value [sutau::util::geometric 0.01 1.5 7] {format %.4g $value}]
    set loads [lmap value [sutau::util::geometric 0.0005 $largest 7] {format %.4g $value}]
    return [dict create slews $slews loads $loads]
}

# INTERPOLATION

# Outside the axes the first or last interval is extended, as Liberty
# readers extrapolate
proc sutau::gridstudy::bilinear {grid rows slew load} {
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    if {[sutau::table::shape $rows] ne [list [llength $slews] [llength $loads]]} {
        error "a table of [sutau::table::shape $rows] does not fit a grid of [llength $slews] by [llength $loads]"
    }
    return [sutau::table::lookup $slews $loads $rows $slew $load]
}

# MIDPOINTS

# Midpoints are written the same way in the union grid and in a refined
# grid, so a refined grid point is exactly a midpoint measured before.
proc sutau::gridstudy::midpoint {low high} {
    return [format %.6g [expr {($low + $high) / 2.0}]]
}

# An axis with the midpoint of each interval put in; grid points fall on
# even indices and midpoints on odd ones
proc sutau::gridstudy::union {axis} {
    set result [list [lindex $axis 0]]
    for {set index 1} {$index < [llength $axis]} {incr index} {
        set low [lindex $axis $index-1]
        set high [lindex $axis $index]
        lappend result [midpoint $low $high] $high
    }
    return $result
}

# Share of the bound taken by TABLE against SPICE, both in ns
proc sutau::gridstudy::share {table spice} {
    variable bound_pct
    variable bound_ps
    set difference [expr {abs($table - $spice)}]
    set relative [expr {$spice == 0 ? Inf : $difference / abs($spice) * 100.0 / $bound_pct}]
    return [expr {min($relative, $difference * 1000.0 / $bound_ps)}]
}

# Interpolation error at every midpoint of one table measured on the union
# grid. Returns a dict with centre, slew and load, each a list of rows of
# shares: centre(i,j) lies between slews i, i+1 and loads j, j+1; slew(i,j)
# between slews i, i+1 at load j; load(i,j) at slew i between loads j, j+1.
proc sutau::gridstudy::shares {grid rows} {
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set wide [union $slews]
    set long [union $loads]
    if {[sutau::table::shape $rows] ne [list [llength $wide] [llength $long]]} {
        error "a table of [sutau::table::shape $rows] is not on the union grid of [llength $wide] by [llength $long]"
    }
    set table {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend row [lindex $rows [expr {2 * $i}] [expr {2 * $j}]]
        }
        lappend table $row
    }

    set result [dict create centre {} slew {} load {}]
    for {set i 0} {$i < [llength $wide]} {incr i} {
        set centre {}
        set along_slew {}
        set along_load {}
        for {set j 0} {$j < [llength $long]} {incr j} {
            set odd_i [expr {$i % 2}]
            set odd_j [expr {$j % 2}]
            if {!$odd_i && !$odd_j} {
                continue
            }
            set value [share [bilinear $grid $table [lindex $wide $i] [lindex $long $j]] [lindex $rows $i $j]]
            if {$odd_i && $odd_j} {
                lappend centre $value
            } elseif {$odd_i} {
                lappend along_slew $value
            } else {
                lappend along_load $value
            }
        }
        if {[llength $centre]} { dict lappend result centre $centre }
        if {[llength $along_slew]} { dict lappend result slew $along_slew }
        if {[llength $along_load]} { dict lappend result load $along_load }
    }
    return $result
}

# BENCH POINT

# The midpoint of the last slew interval and of the first load interval,
# where a slow input edge's delay rests most on the charge of the inner
# nodes before it
proc sutau::gridstudy::bench_point {slews loads} {
    if {[llength $slews] < 2 || [llength $loads] < 2} {
        error "a grid of [llength $slews] slews and [llength $loads] loads has no interval"
    }
    return [list [midpoint [lindex $slews end-1] [lindex $slews end]] [midpoint [lindex $loads 0] [lindex $loads 1]]]
}

# Every table of every arc of a cell's library group (LIBRARY, as
# sutau::liberty::read_timing gives it) at POINT, against the same arc
# measured there (MEASURED, as sutau::liberty::arcs gives it on a grid of
# that one point). Returns rows of cell, pin, sense, when, table, the
# library's and ngspice's value in ns, and the share of the bound.
proc sutau::gridstudy::bench_rows {cell library measured point} {
    lassign $point slew load
    set found {}
    foreach arc $measured {
        dict set found [list [dict get $arc pin] [dict get $arc sense] [dict get $arc when]] $arc
    }
    if {[dict size $found] != [llength $library]} {
        error "$cell: [llength $library] arcs in the library, [dict size $found] measured"
    }
    set rows {}
    foreach arc $library {
        set key [list [dict get $arc pin] [dict get $arc sense] [dict get $arc when]]
        if {![dict exists $found $key]} {
            error "$cell: no measured arc of [join $key {, }]"
        }
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            lassign [dict get $arc $table] slews loads values
            set expected [sutau::table::lookup $slews $loads $values $slew $load]
            set spice [lindex [dict get $found $key $table] 0 0]
            lappend rows [list $cell {*}$key $table $expected $spice [share $expected $spice]]
        }
    }
    return $rows
}

# The row of greatest share among delays (cell_rise, cell_fall) or among
# transitions
proc sutau::gridstudy::bench_worst {rows kind} {
    set tables [dict get {delay {cell_rise cell_fall} transition {rise_transition fall_transition}} $kind]
    set worst {}
    foreach row $rows {
        if {[lindex $row 4] in $tables && ([llength $worst] == 0 || [lindex $row end] > [lindex $worst end])} {
            set worst $row
        }
    }
    if {[llength $worst] == 0} {
        error "no $kind table to judge"
    }
    return $worst
}

# Greatest share of several share dicts, element by element
proc sutau::gridstudy::combine {list} {
    set result [lindex $list 0]
    foreach other [lrange $list 1 end] {
        foreach kind {centre slew load} {
            dict set result $kind [sutau::table::worst [list [dict get $result $kind] [dict get $other $kind]]]
        }
    }
    return $result
}

# Intervals to split, each with the share that asks for it. A centre over
# the limit splits the axis whose own midpoints next to it are worse, or both
# when they tie; a slew or load midpoint over the limit splits its own axis.
# Returns {slew_requests load_requests}, each a dict of interval and share.
proc sutau::gridstudy::requests {shares limit} {
    set centre [dict get $shares centre]
    set along_slew [dict get $shares slew]
    set along_load [dict get $shares load]
    set slew_requests [dict create]
    set load_requests [dict create]
    set ask {{requests interval share} {
        upvar 1 $requests found
        if {![dict exists $found $interval] || [dict get $found $interval] < $share} {
            dict set found $interval $share
        }
    }}
    for {set i 0} {$i < [llength $along_slew]} {incr i} {
        for {set j 0} {$j < [llength [lindex $along_slew $i]]} {incr j} {
            if {[lindex $along_slew $i $j] > $limit} {
                apply $ask slew_requests $i [lindex $along_slew $i $j]
            }
        }
    }
    for {set i 0} {$i < [llength $along_load]} {incr i} {
        for {set j 0} {$j < [llength [lindex $along_load $i]]} {incr j} {
            if {[lindex $along_load $i $j] > $limit} {
                apply $ask load_requests $j [lindex $along_load $i $j]
            }
        }
    }
    for {set i 0} {$i < [llength $centre]} {incr i} {
        for {set j 0} {$j < [llength [lindex $centre $i]]} {incr j} {
            set value [lindex $centre $i $j]
            if {$value <= $limit} {
                continue
            }
            set by_slew [expr {max([lindex $along_slew $i $j], [lindex $along_slew $i $j+1])}]
            set by_load [expr {max([lindex $along_load $i $j], [lindex $along_load $i+1 $j])}]
            if {$by_slew >= $by_load} {
                apply $ask slew_requests $i $value
            }
            if {$by_load >= $by_slew} {
                apply $ask load_requests $j $value
            }
        }
    }
    return [list $slew_requests $load_requests]
}

# Intervals to split on an axis of COUNT points: every request while the axis
# stays within MOST points, else the largest requests that fit
proc sutau::gridstudy::chosen {requests count most} {
    set room [expr {$most - $count}]
    set ranked [lsort -real -decreasing -stride 2 -index 1 $requests]
    set picked {}
    foreach {interval share} $ranked {
        if {[llength $picked] >= $room} {
            break
        }
        lappend picked $interval
    }
    return [lsort -integer $picked]
}

# Intervals to split, {slew_intervals load_intervals}, with no cap on points
proc sutau::gridstudy::splits {shares limit} {
    lassign [requests $shares $limit] slew_requests load_requests
    return [list [lsort -integer [dict keys $slew_requests]] [lsort -integer [dict keys $load_requests]]]
}

proc sutau::gridstudy::refine {axis intervals} {
    set result {}
    for {set index 0} {$index < [llength $axis]} {incr index} {
        lappend result [lindex $axis $index]
        if {$index in $intervals} {
            lappend result [midpoint [lindex $axis $index] [lindex $axis $index+1]]
        }
    }
    return $result
}

proc sutau::gridstudy::greatest {shares} {
    set greatest 0
    foreach kind {centre slew load} {
        foreach row [dict get $shares $kind] {
            foreach value $row {
                set greatest [expr {max($greatest, $value)}]
            }
        }
    }
    return $greatest
}

# STUDY

# Refines GRID until every midpoint of every table is within the accepted
# share of the bound. MEASURE is a command that takes a grid and a round
# number and returns the shares of that grid. Returns {grid rounds
# greatest_share first_share}, the last two being the largest share at any
# midpoint of the last and of the first round; a grid still over the limit
# after the last round, or with no interval left to split, is returned as it
# is, and the caller reports it.
proc sutau::gridstudy::refined {measure grid} {
    variable accept
    variable most_rounds
    variable most_points
    for {set round 1} {1} {incr round} {
        set shares [uplevel 1 [list {*}$measure $grid $round]]
        set greatest [greatest $shares]
        if {$round == 1} {
            set first $greatest
        }
        if {$greatest <= $accept || $round >= $most_rounds} {
            return [list $grid $round $greatest $first]
        }
        lassign [requests $shares $accept] slew_requests load_requests
        set slew_splits [chosen $slew_requests [llength [dict get $grid slews]] $most_points]
        set load_splits [chosen $load_requests [llength [dict get $grid loads]] $most_points]
        if {[llength $slew_splits] + [llength $load_splits] == 0} {
            return [list $grid $round $greatest $first]
        }
        set grid [dict create slews [refine [dict get $grid slews] $slew_splits] loads [refine [dict get $grid loads] $load_splits]]
    }
}

# Points of a union grid not measured yet, as {slew_index load_index}.
# MEASURED is a dict whose keys are {slew load}, values as written.
proc sutau::gridstudy::unmeasured {wide measured} {
    set points {}
    set slew_index 0
    foreach slew [dict get $wide slews] {
        set load_index 0
        foreach load [dict get $wide loads] {
            if {![dict exists $measured [list $slew $load]]} {
                lappend points [list $slew_index $load_index]
            }
            incr load_index
        }
        incr slew_index
    }
    return $points
}

# Shares of one cell's grid with all its midpoints, simulated at the base
# grid's drive. Each round's deck holds only the points that earlier rounds
# of the study did not measure; KNOWN names the caller's variable that keeps
# every measured point, {slew load} -> dict of values by run and name, and
# SPENT the caller's variable that adds up the transients and CPU seconds of
# the decks run, from the cache where a deck ran before.
proc sutau::gridstudy::measure {flavour kit corner cell netlist header drive folder cache known spent grid round} {
    upvar 1 $known measured
    upvar 1 $spent cost
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    set wide [dict create slews [union [dict get $grid slews]] loads [union [dict get $grid loads]]]
    set slews [dict get $wide slews]
    set loads [dict get $wide loads]
    set runs [llength [sutau::cells::runs $cell]]
    set names {cr cf rt ft sa sb}

    # NEW POINTS
    set points [unmeasured $wide $measured]
    if {[llength $points]} {
        set deck [file join $folder round_$round.sp]
        file mkdir $folder
        sutau::util::write_atomic $deck [sutau::deck::text $cell $kit $corner $flavour $netlist $header $wide \
            drive $drive points $points tail $sutau::deck::settle_tail]
        lassign [sutau::spice::simulate $deck [file join $folder run_$round] $cache] values source run_cost
        foreach name {transients seconds} {
            if {![dict exists $run_cost $name] || ![string is double -strict [dict get $run_cost $name]]} {
                error "$deck: the run's cost has no $name"
            }
            dict set cost $name [expr {[dict get $cost $name] + [dict get $run_cost $name]}]
        }
        foreach point $points {
            lassign $point slew_index load_index
            set found {}
            for {set run 0} {$run < $runs} {incr run} {
                foreach name $names {
                    set tag ${name}_${run}_${slew_index}_$load_index
                    dict set found ${run}_$name [sutau::liberty::measured $values $tag $deck]
                }
            }
            dict set measured [list [lindex $slews $slew_index] [lindex $loads $load_index]] $found
        }
    }

    # WHOLE UNION GRID
    set values {}
    set slew_index 0
    foreach slew $slews {
        set load_index 0
        foreach load $loads {
            set found [dict get $measured [list $slew $load]]
            for {set run 0} {$run < $runs} {incr run} {
                foreach name $names {
                    dict set values ${name}_${run}_${slew_index}_$load_index [dict get $found ${run}_$name]
                }
            }
            incr load_index
        }
        incr slew_index
    }
    set all {}
    foreach arc [sutau::liberty::arcs $cell $values $wide $header $vdd "$cell study round $round"] {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            lappend all [shares $grid [dict get $arc $table]]
        }
    }
    return [combine $all]
}

# REUSE OF A GRID

# A new corner starts from the grid of the cell's study at another corner
# (the Makefile names which): every midpoint of every table is simulated at
# the new corner, and the grid is kept where each lies within the accepted
# share of the bound, as the study itself requires (plan, "The 125 C
# corner"). Returns {kept greatest}, KEPT being 1 or 0.
proc sutau::gridstudy::reused {measure grid} {
    variable accept
    set greatest [greatest [uplevel 1 [list {*}$measure $grid 0]]]
    return [list [expr {$greatest <= $accept}] $greatest]
}

# The study of one cell. START is empty, or a grid to try first under the
# reuse rule, simulated at its own drive as the arc decks will be; a START
# that misses is followed by the study from BASE at the base grid's drive.
# Returns a dict: grid, rounds (0 for a kept START), greatest and first (the
# largest share at any midpoint of the last and of the first study round,
# or - without a study), start (the share of START, or - without one), and
# transients and seconds of every deck run, the try's included.
proc sutau::gridstudy::study {flavour kit corner cell netlist header base folder cache {start {}}} {
    set spent {transients 0 seconds 0}
    set result [dict create start -]
    if {[llength $start]} {
        set tried {}
        set measure [list sutau::gridstudy::measure $flavour $kit $corner $cell $netlist $header \
            [sutau::deck::drive $start] $folder $cache tried spent]
        lassign [reused $measure $start] kept share
        dict set result start $share
        if {$kept} {
            return [dict merge $result [dict create grid $start rounds 0 greatest - first - {*}$spent]]
        }
    }
    set known {}
    set measure [list sutau::gridstudy::measure $flavour $kit $corner $cell $netlist $header \
        [sutau::deck::drive $base] $folder $cache known spent]
    lassign [refined $measure $base] grid rounds greatest first
    return [dict merge $result [dict create grid $grid rounds $rounds greatest $greatest first $first {*}$spent]]
}
