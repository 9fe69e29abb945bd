namespace eval sutau::chainstudy {
    variable bound_pct 0.5
    variable bound_ps 0.2
    variable reference {3 3}            ;# stages before and after the measured one
    variable candidates {{3 1} {2 1} {1 1}}
    variable workers 3
    variable load_deck {hd tt_025C_1v80 a21oi_1}
}

proc sutau::chainstudy::name {shape} {
    return [join $shape _]
}

proc sutau::chainstudy::options {shape} {
    return [list before [lindex $shape 0] after [lindex $shape 1]]
}

# DECKS

# Chain decks of one shape, one a cell, with each cell's circuits in a
# folder beside its deck; the cells' tables and netlists come from the
# built tree BASE. Returns the deck paths.
proc sutau::chainstudy::write_decks {base folder kit corner cells shape} {
    set header [sutau::header::load [file join $base headers $kit.tcl]]
    set decks {}
    foreach cell $cells {
        set sources [dict create $cell [sutau::liberty::cell_source $base $kit $corner $cell $header]]
        set deck [file join $folder $kit $corner $cell.chains.sp]
        set circuits [file rootname $deck]
        file delete -force $circuits
        file mkdir $circuits
        lassign [sutau::effort::chain_text $kit $corner $header $sources $circuits {*}[options $shape]] text written
        dict for {path circuit} $written {
            sutau::util::write_atomic $path $circuit
        }
        sutau::util::write_atomic $deck $text
        lappend decks $deck
    }
    return $decks
}

# Measured chains of one deck and its measurements, checked as the fit
# checks them
proc sutau::chainstudy::delays {text values header vdd shape source} {
    set chains [sutau::effort::deck_chains $text $source]
    return [sutau::effort::measured $chains $values $header $vdd $source {*}[options $shape]]
}

# COMPARISON

# Difference of a delay against its reference, both in ps, and its share
# of the bound: the smaller of the two ratios, so a share up to one is within
# 0.5% or 0.2 ps
proc sutau::chainstudy::difference {value reference} {
    variable bound_pct
    variable bound_ps
    foreach number [list $value $reference] {
        if {![sutau::util::is_number $number]} {
            error "delay '$number' is not a number"
        }
    }
    if {$reference <= 0} {
        error "reference delay $reference ps is not positive"
    }
    set ps [expr {$value - $reference}]
    set pct [expr {100.0 * $ps / $reference}]
    set share [expr {min(abs($pct) / $bound_pct, abs($ps) / $bound_ps)}]
    return [dict create ps $ps pct $pct share $share within [expr {$share <= 1.0}]]
}

# Rows of rise and fall delay differences of every chain of one deck,
# chains matched by index and checked to be the same arc, state and fanout
proc sutau::chainstudy::compare {reference candidate source} {
    if {[llength $reference] != [llength $candidate]} {
        error "$source: [llength $candidate] chains against [llength $reference] in the reference"
    }
    set rows {}
    foreach base $reference chain $candidate {
        foreach key {index cell pin sense levels fanout} {
            if {[dict get $base $key] ne [dict get $chain $key]} {
                error "$source: chain [dict get $chain index] has $key [dict get $chain $key], the reference [dict get $base $key]"
            }
        }
        foreach edge {rise fall} {
            set row [dict create cell [dict get $chain cell] class [sutau::effort::class_of [dict get $chain cell]] \
                pin [dict get $chain pin] sense [dict get $chain sense] levels [dict get $chain levels] \
                fanout [dict get $chain fanout] edge $edge \
                reference [dict get $base $edge] candidate [dict get $chain $edge]]
            lappend rows [dict merge $row [difference [dict get $chain $edge] [dict get $base $edge]]]
        }
    }
    return $rows
}

# Row of the greatest share; the first of equals
proc sutau::chainstudy::worst {rows} {
    if {[llength $rows] == 0} {
        error "no rows to take the worst of"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row share] > [dict get $worst share]} {
            set worst $row
        }
    }
    return $worst
}

proc sutau::chainstudy::outside {rows} {
    set count 0
    foreach row $rows {
        if {![dict get $row within]} {
            incr count
        }
    }
    return $count
}

# The candidate of least CPU time among those with every row within the
# bound, or the reference when none is. SUMMARIES maps each candidate
# shape to a dict of outside and cpu.
proc sutau::chainstudy::adopted {summaries} {
    variable reference
    set best $reference
    set least Inf
    dict for {shape summary} $summaries {
        if {[dict get $summary outside] == 0 && [dict get $summary cpu] < $least} {
            set best $shape
            set least [dict get $summary cpu]
        }
    }
    return $best
}

# WORKERS

# Runs every command with at most COUNT at once and returns their outputs
# in command order. A command that exits with an error fails the lot once
# the others have finished.
proc sutau::chainstudy::pool {commands count} {
    variable jobs [dict create]
    variable done 0
    set outputs [lrepeat [llength $commands] {}]
    set failures {}
    set next 0
    while {$next < [llength $commands] || [dict size $jobs]} {
        while {$next < [llength $commands] && [dict size $jobs] < $count} {
            set channel [open |[concat [lindex $commands $next] [list 2>@1]] r]
            fconfigure $channel -blocking 0
            dict set jobs $channel [dict create index $next output ""]
            fileevent $channel readable [list sutau::chainstudy::collect $channel]
            incr next
        }
        vwait sutau::chainstudy::done
        dict for {channel job} $jobs {
            if {[dict exists $job status]} {
                lset outputs [dict get $job index] [dict get $job output]
                if {[dict get $job status]} {
                    lappend failures "[lindex $commands [dict get $job index]]: [string trim [dict get $job output]]"
                }
                dict unset jobs $channel
            }
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] of [llength $commands] runs failed: [join [lrange $failures 0 2] {; }]"
    }
    return $outputs
}

proc sutau::chainstudy::collect {channel} {
    variable jobs
    variable done
    dict with jobs $channel {
        append output [read $channel]
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status [catch {close $channel}]
        dict set jobs $channel status $status
        incr done
    }
}

# TIMES

# Wall, user and system seconds written by /usr/bin/time -f "%e %U %S"
proc sutau::chainstudy::read_time {path} {
    set fields [string trim [sutau::util::read_file $path]]
    set last [lindex [split $fields \n] end]
    if {[llength $last] != 3 || ![sutau::util::is_number [lindex $last 0]]
            || ![sutau::util::is_number [lindex $last 1]] || ![sutau::util::is_number [lindex $last 2]]} {
        error "$path: cannot read a time from '$fields'"
    }
    lassign $last wall user system
    return [dict create wall $wall cpu [expr {$user + $system}]]
}

# The chain deck with its transients and measurements taken out: each
# chain's circuit is still read in, models and all, and removed. The deck
# quits at the end of its control section, because ngspice -b that has run
# no analysis then runs the loaded circuit, and fails with none.
proc sutau::chainstudy::load_only {text} {
    set lines {}
    foreach line [split $text \n] {
        if {$line eq ".endc"} {
            lappend lines "quit 0"
        }
        if {![regexp {^(tran|meas) } $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# REPORT

proc sutau::chainstudy::shape_text {shape} {
    return "[lindex $shape 0] and [lindex $shape 1]"
}

proc sutau::chainstudy::worst_text {rows} {
    set row [worst $rows]
    return [format "%+.3f%% (%+.3f ps, %s %s %s fanout %d)" [dict get $row pct] [dict get $row ps] \
        [dict get $row cell] [dict get $row pin] [dict get $row edge] [dict get $row fanout]]
}

# RESULTS maps each candidate shape to a dict of rows (every row with kit
# and corner), time (wall, cpu) and chains. REFERENCE_TIME is the reference
# run's; LOAD holds the model-loading figures of one deck.
proc sutau::chainstudy::report {results reference_time reference_chains load kits corners} {
    variable bound_pct
    variable bound_ps
    variable reference
    variable workers
    set summaries {}
    dict for {shape result} $results {
        dict set summaries $shape [dict create outside [outside [dict get $result rows]] cpu [dict get $result time cpu]]
    }
    set choice [adopted $summaries]
    set reference_cpu [dict get $reference_time cpu]
    set chosen_time [expr {$choice eq $reference ? $reference_time : [dict get $results $choice time]}]
    set loading [expr {[dict get $load only cpu] / [dict get $load chains] * $reference_chains}]

    set lines [list "# Chain stages, written by scripts/chainstudy.tcl (make chainstudy); do not edit" ""]
    lappend lines "We chain every arc, side state and fanout of the effort model with fewer stages before and after the measured one,\
        and compare the measured stage's rise and fall delays with those of today's chains of [shape_text $reference] stages.\
        A figure is within the bound when it lies within $bound_pct% or $bound_ps ps of the reference.\
        A candidate passes when every figure of every cell, kit and corner does, and the cheapest passing candidate by run CPU time is adopted.\
        Note that with an even number of stages before the measured one, each output edge of an inverting arc is measured in the other wave of the input pulse than in the reference.\
        Decks run with at most $workers ngspice processes at once, and each whole run is timed with /usr/bin/time." ""
    lappend lines "## Candidates" "" \
        "The run CPU time holds every process of a candidate's run, the cache keys and Tcl included, and the ngspice CPU time that of its ngspice processes alone." "" \
        "| before and after | figures | outside | worst difference | wall s | run CPU s | against reference | ngspice CPU s | against reference |" \
        "|---|---|---|---|---|---|---|---|---|" \
        [format "| %s (reference) | | | | %.1f | %.1f | 100.0%% | %.1f | 100.0%% |" [shape_text $reference] \
            [dict get $reference_time wall] $reference_cpu [dict get $reference_time ngspice]]
    dict for {shape result} $results {
        set rows [dict get $result rows]
        set time [dict get $result time]
        lappend lines [format "| %s | %d | %d | %s | %.1f | %.1f | %.1f%% | %.1f | %.1f%% |" [shape_text $shape] \
            [llength $rows] [outside $rows] [worst_text $rows] [dict get $time wall] [dict get $time cpu] \
            [expr {100.0 * [dict get $time cpu] / $reference_cpu}] [dict get $time ngspice] \
            [expr {100.0 * [dict get $time ngspice] / [dict get $reference_time ngspice]}]]
    }
    lappend lines "" "Every candidate chains the same $reference_chains arcs, side states and fanouts as the reference."

    foreach {title key values} [list "Worst difference by kit and corner" group {} "Worst difference by cell class" class [dict keys $sutau::effort::classes]] {
        if {$key eq "group"} {
            set values {}
            foreach kit $kits {
                foreach corner $corners {
                    lappend values [list $kit $corner]
                }
            }
        }
        set heading "| [expr {$key eq "group" ? "kit and corner" : "class"}] |"
        set rule "|---|"
        dict for {shape result} $results {
            append heading " [shape_text $shape] | outside |"
            append rule "---|---|"
        }
        lappend lines "" "## $title" "" $heading $rule
        foreach value $values {
            set line "| [join $value { }] |"
            dict for {shape result} $results {
                set chosen {}
                foreach row [dict get $result rows] {
                    if {($key eq "group" && [list [dict get $row kit] [dict get $row corner]] eq $value)
                            || ($key eq "class" && [dict get $row class] eq $value)} {
                        lappend chosen $row
                    }
                }
                if {[llength $chosen] == 0} {
                    error "candidate [shape_text $shape] has no figure of [join $value { }]"
                }
                append line " [worst_text $chosen] | [outside $chosen] |"
            }
            lappend lines $line
        }
    }

    lappend lines "" "## Model loading" "" \
        "Every chain reads its own circuit, which includes the models again.\
        We ran the reference deck of [join [dict get $load deck] { }] once as it is and once with its transients and measurements taken out, one after the other and each alone." "" \
        "| chains | deck CPU s | loading only CPU s | loading a chain ms | loading share of the deck |" \
        "|---|---|---|---|---|" \
        [format "| %d | %.2f | %.2f | %.1f | %.1f%% |" [dict get $load chains] [dict get $load full cpu] [dict get $load only cpu] \
            [expr {1000.0 * [dict get $load only cpu] / [dict get $load chains]}] \
            [expr {100.0 * [dict get $load only cpu] / [dict get $load full cpu]}]] "" \
        "At that cost a chain, loading the $reference_chains chains would take [format %.0f $loading] s of CPU time, which is\
        [format %.0f%% [expr {100.0 * $loading / [dict get $reference_time ngspice]}]] of the reference's ngspice CPU time\
        and [format %.0f%% [expr {100.0 * $loading / [dict get $chosen_time ngspice]}]] of the adopted chains'."

    lappend lines "" "## Adopted" ""
    if {$choice eq $reference} {
        lappend lines "No candidate keeps every figure within the bound, so the chains keep [shape_text $reference] stages before and after the measured one."
    } else {
        lappend lines "The cheapest candidate within the bound everywhere is [shape_text $choice] stages before and after the measured one\
            at [format %.1f%% [expr {100.0 * [dict get $summaries $choice cpu] / $reference_cpu}]] of the reference CPU time, and it is adopted as the package default."
    }
    set default [list $sutau::effort::before $sutau::effort::after]
    lappend lines "The package default is now [shape_text $default]."
    return [list [join $lines \n]\n $choice]
}
