namespace eval sutau::stepcheck {
    # Bound of the product step cap against the settled value
    variable bound_pct 0.5
    variable bound_ps 0.2
    # Two halvings agree to a tenth of the bound when the value has settled
    variable settle_pct 0.05
    variable settle_ps 0.02
    variable most_halvings 6
    # Coarser caps are reported beside the product's one fortieth
    variable candidates {20 10}
}

# Grid points of the benchmark, as {slew_index load_index}: the two opposite
# corners of the plan (slowest slew with the smallest load, fastest slew with
# the largest), the other two corners and the middle point. A slow input
# into a large load is where a coarse cap moves fall transitions most (hd
# a21oi_1 at 60 C: 6% at one tenth of the edge), and the plan's corners do
# not reach it.
proc sutau::stepcheck::corners {grid} {
    set last_slew [expr {[llength [dict get $grid slews]] - 1}]
    set last_load [expr {[llength [dict get $grid loads]] - 1}]
    return [list [list $last_slew 0] [list 0 $last_load] [list $last_slew $last_load] [list 0 0] \
        [list [expr {$last_slew / 2}] [expr {$last_load / 2}]]]
}

proc sutau::stepcheck::place {slew_index load_index grid} {
    set slews [llength [dict get $grid slews]]
    set loads [llength [dict get $grid loads]]
    set last_slew [expr {$slews - 1}]
    set last_load [expr {$loads - 1}]
    switch -- [list $slew_index $load_index] \
        [list $last_slew 0] { return slow-small } \
        [list 0 $last_load] { return fast-large } \
        [list $last_slew $last_load] { return slow-large } \
        [list 0 0] { return fast-small } \
        [list [expr {$last_slew / 2}] [expr {$last_load / 2}]] { return middle }
    error "grid point $slew_index $load_index is not one of the benchmark"
}

# Delays and transitions of a measurement dict, in seconds. A delay may be
# negative (a slow input into a light load), a transition may not. The
# settled levels (sa_, sb_) are checked when the Liberty is written and are
# no figure here.
proc sutau::stepcheck::figures {values source} {
    set figures [dict create]
    dict for {name value} $values {
        if {![regexp {^(c[rf]|[rf]t)_\d+_\d+_\d+$} $name]} {
            continue
        }
        if {![sutau::util::is_number $value]} {
            error "$source: $name is $value, not a time"
        }
        if {[string match {[rf]t_*} $name] && $value <= 0} {
            error "$source: transition $name is $value, not a positive time"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$source: no delay or transition measured"
    }
    return $figures
}

proc sutau::stepcheck::within {value reference percent picoseconds} {
    set difference [expr {abs($value - $reference)}]
    return [expr {$difference <= $percent / 100.0 * abs($reference) || $difference <= $picoseconds * 1e-12}]
}

# Figures of successive halvings, coarse to fine, as a list of dicts. The
# reference is the first of two neighbours that agree in every figure to
# the settling tolerance, taken from the finer one. Returns {index figures}.
proc sutau::stepcheck::reference {series source} {
    variable settle_pct
    variable settle_ps
    for {set index 1} {$index < [llength $series]} {incr index} {
        set coarse [lindex $series [expr {$index - 1}]]
        set fine [lindex $series $index]
        if {[lsort [dict keys $coarse]] ne [lsort [dict keys $fine]]} {
            error "$source: halving $index measured other figures than the one before"
        }
        set settled 1
        dict for {name value} $fine {
            if {![within [dict get $coarse $name] $value $settle_pct $settle_ps]} {
                set settled 0
                break
            }
        }
        if {$settled} {
            return [list $index $fine]
        }
    }
    error "$source: figures did not settle in [expr {[llength $series] - 1}] halvings"
}

# One row per figure: {name value reference difference_pct difference_ps pass}
proc sutau::stepcheck::compare {figures reference source} {
    variable bound_pct
    variable bound_ps
    set rows {}
    dict for {name value} $reference {
        if {![dict exists $figures $name]} {
            error "$source: $name is missing"
        }
        set measured [dict get $figures $name]
        lappend rows [list $name $measured $value \
            [expr {100.0 * ($measured - $value) / abs($value)}] [expr {($measured - $value) * 1e12}] \
            [within $measured $value $bound_pct $bound_ps]]
    }
    return $rows
}

# Row whose difference is largest against the bound, in either direction
proc sutau::stepcheck::worst {rows} {
    variable bound_pct
    variable bound_ps
    return [sutau::util::worst_row $rows 3 4 $bound_pct $bound_ps]
}

# Runs one cell at the two corners with the product cap, the candidate
# coarser caps and halvings down to a settled reference. Returns rows
# {divisor name value reference difference_pct difference_ps pass}.
proc sutau::stepcheck::run {flavour kit corner cell netlist header grid folder cache} {
    variable most_halvings
    variable candidates
    set points [corners $grid]
    set simulate [list apply {{flavour kit corner cell netlist header grid folder cache points divisor} {
        set deck [file join $folder step_$divisor.sp]
        sutau::util::write_atomic $deck [sutau::deck::text $cell $kit $corner $flavour $netlist $header $grid \
            divisor $divisor points $points]
        lassign [sutau::spice::simulate $deck [file join $folder run_$divisor] $cache] values
        return [sutau::stepcheck::figures $values $deck]
    }} $flavour $kit $corner $cell $netlist $header $grid $folder $cache $points]

    file mkdir $folder
    set series [list [{*}$simulate 40]]
    set divisor 40
    for {set halving 1} {$halving <= $most_halvings} {incr halving} {
        set divisor [expr {$divisor * 2}]
        lappend series [{*}$simulate $divisor]
        if {![catch {reference $series "$kit $cell"} found]} {
            break
        }
    }
    lassign [reference $series "$kit $cell"] index settled
    set reference_divisor [expr {40 << $index}]

    set rows {}
    foreach divisor [concat 40 $candidates] {
        set figures [expr {$divisor == 40 ? [lindex $series 0] : [{*}$simulate $divisor]}]
        foreach row [compare $figures $settled "$kit $cell"] {
            lappend rows [list $divisor {*}$row]
        }
    }
    return [list $reference_divisor $rows]
}

# REPORT

proc sutau::stepcheck::read_rows {paths} {
    set rows {}
    foreach path $paths {
        set lines [split [string trim [sutau::util::read_file $path]] \n]
        if {[lindex $lines 0] ne "flavour,kit,cell,corner,point,divisor,reference_divisor,figure,value_ps,reference_ps,difference_pct,difference_ps,pass"} {
            error "$path: not a step benchmark table"
        }
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [split $line ,]
            lassign $fields flavour kit cell corner point divisor reference figure value settled percent picoseconds pass
            if {[llength $fields] != 13 || $flavour ni {plain extracted} || ![regexp {^(c[rf]|[rf]t)_(\d+)_(\d+)_(\d+)$} $figure]
                    || $point ni {slow-small fast-large slow-large fast-small middle}
                    || $pass ni {0 1} || ![string is integer -strict $divisor] || ![string is integer -strict $reference]} {
                error "$path: garbled line $number: $line"
            }
            foreach value [list $value $settled $percent $picoseconds] {
                if {![sutau::util::is_number $value]} {
                    error "$path: garbled line $number: $line"
                }
            }
            lappend rows $fields
        }
        if {$number == 1} {
            error "$path: no figures"
        }
    }
    return $rows
}

# Returns {markdown misses}, where misses counts product-cap figures
# outside the bound
proc sutau::stepcheck::report {rows} {
    variable bound_pct
    variable bound_ps
    variable candidates
    set groups [dict create]
    foreach row $rows {
        lassign $row flavour kit cell corner point divisor reference figure value settled percent picoseconds pass
        set place [dict get {slow-small {slowest slew, smallest load} fast-large {fastest slew, largest load}
            slow-large {slowest slew, largest load} fast-small {fastest slew, smallest load} middle {middle of the grid}} $point]
        dict lappend groups [list $flavour $kit $cell $corner $place $reference] \
            [list $divisor $figure $value $settled $percent $picoseconds $pass]
    }

    set lines [list "# Step benchmark" "" \
        "Written by scripts/stepcheck_report.tcl (make stepcheck); do not edit." "" \
        "Each cell is simulated at the four corners and the middle point of its grid with the product step cap (one fortieth of the faster of the input ramp and the expected output edge, not below a twentieth of the slower and not above 0.8 ns) and the product window (the point's window of templates/windows.tcl), and then with the cap halved until two halvings agree in every figure within ${::sutau::stepcheck::settle_pct}% or ${::sutau::stepcheck::settle_ps} ps. The finer of the two is the reference. Every delay and transition of every arc and side state must lie within ${bound_pct}% or ${bound_ps} ps of it. Coarser caps are simulated beside it as candidates for a cheaper rule." "" \
        "| flavour | kit | cell | corner | grid point | figures | reference cap | worst at 1/40 | outside | [join [lmap divisor $candidates {string cat "worst at 1/$divisor | outside"}] { | }] |" \
        "|[string repeat ---| [expr {9 + 2 * [llength $candidates]}]]"]
    set misses 0
    foreach key [lsort [dict keys $groups]] {
        lassign $key flavour kit cell corner place reference
        set cells [list $flavour $kit $cell $corner $place [llength [lsearch -all -index 0 [dict get $groups $key] 40]] "1/$reference"]
        foreach divisor [concat 40 $candidates] {
            set chosen [lsearch -all -inline -index 0 [dict get $groups $key] $divisor]
            if {[llength $chosen] == 0} {
                error "$flavour $kit $cell $corner: no figures at one ${divisor}th of the step"
            }
            set compared [lmap item $chosen {lassign $item divisor figure value settled percent picoseconds pass; list $figure $value $settled $percent $picoseconds $pass}]
            lassign [worst $compared] figure value settled percent picoseconds
            set outside [llength [lsearch -all -index 5 $compared 0]]
            if {$divisor == 40} {
                incr misses $outside
            }
            lappend cells "[format %+.3f $percent]% ([format %+.3f $picoseconds] ps, $figure)" $outside
        }
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines "" "A figure is named by its measurement in the deck: cr and cf are rise and fall delays, rt and ft rise and fall transitions, followed by the run (arc and side state), the slew index and the load index."
    return [list [join $lines \n]\n $misses]
}
