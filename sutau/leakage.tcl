namespace eval sutau::leakage {
    variable gmin_limit 0.01             ;# supply current at the second gmin against the first
    variable level_limit 0.1             ;# of the supply, for an output at the level its function gives
}

# The power of a unit such as 1nW, in W
proc sutau::leakage::unit {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
    if {![regexp {^\s*([0-9.]+)\s*([fpnum]?)W\s*$} $text -> number prefix] || ![string is double -strict $number] || $number <= 0} {
        error "cannot read the leakage power unit '$text'"
    }
    return [expr {$number * [dict get $scales $prefix]}]
}

# Every input vector of a cell from its leakage deck's measurements: the
# vector's levels and when, the supply current (VPWR and VPB) at both gmins
# and the ground current (VGND and VNB) at the first, in A, and the power
# in UNIT (W). A supply current that is not positive, one that moves past
# the limit between the gmins, or an output off the level of the cell's
# function fails with the cell and vector named.
proc sutau::leakage::states {cell values vdd unit source} {
    variable gmin_limit
    variable level_limit
    set inputs [sutau::cells::inputs $cell]
    set states {}
    for {set index 0} {$index < (1 << [llength $inputs])} {incr index} {
        set levels [sutau::deck::vector_levels $inputs $index]
        set when [sutau::cells::condition $levels]
        set where "$cell vector $index ($when)"
        set figures {}
        foreach run {a b} {
            foreach name {lp lb lg ln lo} {
                set key $name$index$run
                if {![dict exists $values $key]} {
                    error "$source: measurement $key of $where is missing"
                }
                set value [dict get $values $key]
                if {![string is double -strict $value]} {
                    error "$source: measurement $key of $where is '$value', not a number"
                }
                dict set figures $name$run $value
            }
        }
        set supply [expr {[dict get $figures lpa] + [dict get $figures lba]}]
        set repeat [expr {[dict get $figures lpb] + [dict get $figures lbb]}]
        if {$supply <= 0 || $repeat <= 0} {
            error "$source: $where draws [format %.4g $supply] A and [format %.4g $repeat] A from the supply, not a positive current"
        }
        set change [expr {$repeat / $supply - 1}]
        if {abs($change) > $gmin_limit} {
            error "$source: $where draws [format %.4g $supply] A at gmin [lindex $sutau::deck::leakage_gmins 0] and [format %.4g $repeat] A at [lindex $sutau::deck::leakage_gmins 1], [format %+.2f [expr {100 * $change}]]%, past [format %.0f [expr {100 * $gmin_limit}]]%: the gmin floor"
        }
        set expected [expr {[sutau::cells::evaluate [sutau::cells::function $cell] $levels] * $vdd}]
        foreach run {a b} {
            set level [dict get $figures lo$run]
            if {abs($level - $expected) > $level_limit * $vdd} {
                error "$source: $where leaves the output at [format %.4g $level] V, not at [format %.4g $expected] V"
            }
        }
        lappend states [dict create index $index levels $levels when $when supply $supply repeat $repeat \
            ground [expr {[dict get $figures lga] + [dict get $figures lna]}] \
            power [expr {$supply * $vdd / $unit}]]
    }
    return $states
}

# The mean power over every vector, as the kits write cell_leakage_power
proc sutau::leakage::mean {states} {
    if {[llength $states] == 0} {
        error "no leakage state to take the mean of"
    }
    set sum 0.0
    foreach state $states {
        set sum [expr {$sum + [dict get $state power]}]
    }
    return [expr {$sum / [llength $states]}]
}

# Liberty lines of a cell's leakage: one group per vector and the mean
proc sutau::leakage::liberty_lines {states} {
    set lines {}
    foreach state $states {
        lappend lines "    leakage_power () \{" \
            "      when : \"[dict get $state when]\";" \
            "      related_pg_pin : \"VPWR\";" \
            "      value : [sutau::liberty::number [dict get $state power]];" \
            "    \}"
    }
    lappend lines "    cell_leakage_power : [sutau::liberty::number [mean $states]];"
    return $lines
}

# STATE FILES

proc sutau::leakage::columns {} {
    return {flavour kit corner cell vector when supply_a repeat_a ground_a power_w}
}

# One row per vector of a cell, beside its Liberty, the power in W
proc sutau::leakage::csv {flavour kit corner cell states vdd} {
    set lines [list [join [columns] ,]]
    foreach state $states {
        lappend lines [join [list $flavour $kit $corner $cell [dict get $state index] [dict get $state when] \
            [format %.6g [dict get $state supply]] [format %.6g [dict get $state repeat]] \
            [format %.6g [dict get $state ground]] [format %.6g [expr {[dict get $state supply] * $vdd}]]] ,]
    }
    return [join $lines \n]\n
}

proc sutau::leakage::read_csv {path} {
    set rows [sutau::paths::read_csv $path [columns]]
    foreach row $rows {
        foreach column {supply_a repeat_a ground_a power_w} {
            if {![string is double -strict [dict get $row $column]]} {
                error "$path: cannot read $column '[dict get $row $column]' of [dict get $row cell] vector [dict get $row vector]"
            }
        }
    }
    return $rows
}

# STANDBY MODEL

# The drive n of a cell, from its name: inv_4 is 4
proc sutau::leakage::drive {cell} {
    if {![regexp {_(\d+)$} $cell -> n] || $n < 1} {
        error "no drive in the cell name $cell"
    }
    return [scan $n %d]
}

# The paper's P = n s I_leak VDD over state rows of one or more flavours,
# kits and corners: I_leak is inv_1's mean supply current over its two
# vectors, and each cell and vector gets s = P / (n I_leak VDD). Returns
# the rows with i_leak_a, n and s added.
proc sutau::leakage::model {rows} {
    set currents {}
    foreach row $rows {
        if {[dict get $row cell] eq "inv_1"} {
            dict lappend currents [list [dict get $row flavour] [dict get $row kit] [dict get $row corner]] [dict get $row supply_a]
        }
    }
    set result {}
    foreach row $rows {
        set key [list [dict get $row flavour] [dict get $row kit] [dict get $row corner]]
        if {![dict exists $currents $key]} {
            error "no inv_1 rows for [join $key { }], so no I_leak"
        }
        set inv [dict get $currents $key]
        if {[llength $inv] != 2} {
            error "inv_1 of [join $key { }] has [llength $inv] vectors, not 2"
        }
        set i_leak [expr {([lindex $inv 0] + [lindex $inv 1]) / 2.0}]
        set vdd [dict get [sutau::kits::corner [dict get $row corner]] vdd]
        set n [drive [dict get $row cell]]
        set power [dict get $row power_w]
        lappend result [dict merge $row [dict create i_leak_a $i_leak n $n s [expr {$power / ($n * $i_leak * $vdd)}]]]
    }
    return $result
}

proc sutau::leakage::model_columns {} {
    return {flavour kit corner cell n vector when power_w i_leak_a s}
}

proc sutau::leakage::model_csv {rows} {
    set lines [list [join [model_columns] ,]]
    foreach row $rows {
        set fields {}
        foreach column [model_columns] {
            set value [dict get $row $column]
            lappend fields [expr {$column in {power_w i_leak_a s} ? [format %.6g $value] : $value}]
        }
        lappend lines [join $fields ,]
    }
    return [join $lines \n]\n
}

# I_leak of each kit at two corners of one flavour, and whether it rises
# from the first to the second: a list of kit, both currents and rises
proc sutau::leakage::temperature_rise {rows flavour first second} {
    set currents {}
    foreach row $rows {
        if {[dict get $row flavour] eq $flavour && [dict get $row corner] in [list $first $second]} {
            dict set currents [dict get $row kit] [dict get $row corner] [dict get $row i_leak_a]
        }
    }
    set result {}
    foreach kit [lsort [dict keys $currents]] {
        foreach corner [list $first $second] {
            if {![dict exists $currents $kit $corner]} {
                error "no I_leak of $flavour $kit at $corner"
            }
        }
        set low [dict get $currents $kit $first]
        set high [dict get $currents $kit $second]
        lappend result [list $kit $low $high [expr {$high > $low}]]
    }
    return $result
}

# I_leak of every kit that does not rise from FIRST to SECOND judged
# against the pending list: problems, and the listed misses
proc sutau::leakage::temperature_problems {rows pending flavour first second} {
    set misses {}
    foreach entry [temperature_rise $rows $flavour $first $second] {
        lassign $entry kit low high rises
        if {!$rises} {
            dict set misses sutau:leakage:temperature:$kit:i_leak \
                [format "%s I_leak does not rise: %.4g A at %s, %.4g A at %s" $kit $low $first $high $second]
        }
    }
    return [sutau::kits::judge $misses $pending {^sutau:leakage:temperature:}]
}
