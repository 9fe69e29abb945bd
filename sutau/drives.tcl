namespace eval sutau::drives {
    variable kinds {nand2 nor2 nand3 o22ai a21oi mux2i xnor2}
    variable fanouts {1 4}      ;# h of the model delay ratios
}

# NAMES

proc sutau::drives::split_name {cell} {
    if {![regexp {^([a-z][a-z0-9]*)_([1-9][0-9]*)$} $cell -> kind size]} {
        error "cell name $cell has no drive size"
    }
    return [list $kind [scan $size %d]]
}

proc sutau::drives::size {cell} {
    return [lindex [split_name $cell] 1]
}

proc sutau::drives::kind {cell} {
    return [lindex [split_name $cell] 0]
}

proc sutau::drives::unit {cell} {
    return [kind $cell]_1
}

# A drive variant is a larger size of one of the kinds; inv_2, inv_4 and
# inv_8 belong to the first release and are not compared here.
proc sutau::drives::variant {cell} {
    variable kinds
    lassign [split_name $cell] kind size
    return [expr {$kind in $kinds && $size != 1}]
}

# Variants of parameter rows as {kit corner cell}, in the order they first appear
proc sutau::drives::variants {rows} {
    set found {}
    foreach row $rows {
        set key [list [dict get $row kit] [dict get $row corner] [dict get $row cell]]
        if {[variant [lindex $key 2]] && $key ni $found} {
            lappend found $key
        }
    }
    return $found
}

# Arcs are named by pin and output edge, a + marking a positive-unate arc
proc sutau::drives::arc_name {pin sense edge} {
    return "$pin[expr {$sense eq "positive_unate" ? "+" : ""}] $edge"
}

# EFFORT

proc sutau::drives::number {row name} {
    set value [dict get $row $name]
    if {![sutau::util::is_number $value]} {
        error "[dict get $row kit] [dict get $row corner] [dict get $row cell] [dict get $row related_pin]\
            [dict get $row edge]: $name '$value' is not a number"
    }
    return $value
}

# One row per variant arc and edge of parameter rows (sutau::effort::read_csv):
# g, alpha and the model delay g h + alpha p_inv at each h of fanouts, each
# over the same arc of the _1 cell. A variant arc that the _1 cell lacks
# gives a row with missing 1 and no ratios.
proc sutau::drives::effort {rows} {
    variable fanouts
    set units {}
    foreach row $rows {
        set cell [dict get $row cell]
        if {[size $cell] != 1} {
            continue
        }
        set key [list [dict get $row kit] [dict get $row corner] $cell \
            [dict get $row related_pin] [dict get $row sense] [dict get $row edge]]
        if {[dict exists $units $key]} {
            error "two parameter rows of [join $key { }]"
        }
        dict set units $key $row
    }

    set result {}
    foreach row $rows {
        set cell [dict get $row cell]
        if {![variant $cell]} {
            continue
        }
        set pin [dict get $row related_pin]
        set sense [dict get $row sense]
        set edge [dict get $row edge]
        set key [list [dict get $row kit] [dict get $row corner] [unit $cell] $pin $sense $edge]
        set compared [dict create kit [dict get $row kit] corner [dict get $row corner] cell $cell \
            pin $pin sense $sense edge $edge where [arc_name $pin $sense $edge]]
        if {![dict exists $units $key]} {
            lappend result [dict merge $compared {missing 1}]
            continue
        }
        set reference [dict get $units $key]
        set p_inv [number $row p_inv]
        if {[number $reference p_inv] != $p_inv} {
            error "[join $key { }] has p_inv [dict get $reference p_inv], $cell has $p_inv; they come from different fits"
        }
        dict set compared missing 0
        foreach name {g alpha} {
            set value [number $row $name]
            set base [number $reference $name]
            if {$base <= 0} {
                error "[join $key { }] has $name $base, so no ratio to it"
            }
            dict set compared ${name}_ratio [expr {double($value) / $base}]
        }
        foreach h $fanouts {
            set delay [expr {[dict get $row g] * $h + [dict get $row alpha] * $p_inv}]
            set base [expr {[dict get $reference g] * $h + [dict get $reference alpha] * $p_inv}]
            dict set compared delay_ratio_$h [expr {$delay / $base}]
        }
        lappend result $compared
    }
    return $result
}

# CAPACITANCE AND LEAKAGE

# Liberty rise and fall capacitance of a capacitance CSV (sutau::liberty::capacitance_csv)
# as pin -> {rise pF fall pF}
proc sutau::drives::read_capacitance {path kit cell} {
    set result {}
    dict for {pin figures} [sutau::capstudy::read_capacitance_csv $path $kit $cell] {
        foreach edge {rise fall} {
            if {![dict exists $figures $edge]} {
                error "$path: no ${edge}_pf of pin $pin"
            }
            dict set result $pin $edge [dict get $figures $edge]
        }
    }
    return $result
}

# Leakage rows of a cell (sutau::leakage::csv) as when -> power in W
proc sutau::drives::read_leakage {path flavour kit corner cell} {
    set result {}
    foreach row [sutau::leakage::read_csv $path] {
        if {[list [dict get $row flavour] [dict get $row kit] [dict get $row corner] [dict get $row cell]] ne [list $flavour $kit $corner $cell]} {
            error "$path: a row of [dict get $row flavour] [dict get $row kit] [dict get $row corner] [dict get $row cell],\
                not $flavour $kit $corner $cell"
        }
        set when [dict get $row when]
        if {[dict exists $result $when]} {
            error "$path: two vectors $when"
        }
        set power [dict get $row power_w]
        if {![sutau::util::is_number $power]} {
            error "$path: power_w '$power' of vector $when is not a number"
        }
        dict set result $when $power
    }
    return $result
}

# Every key of VARIANT must be a key of UNIT and the other way round
proc sutau::drives::same_keys {variant unit what cell} {
    set ours [lsort [dict keys $variant]]
    set theirs [lsort [dict keys $unit]]
    if {$ours ne $theirs} {
        error "$cell has $what [join $ours {, }], [unit $cell] has [join $theirs {, }]"
    }
}

# One row per pin and edge: the variant's capacitance over n times the _1
# cell's, from tables of read_capacitance
proc sutau::drives::capacitance {kit corner cell variant unit} {
    set n [size $cell]
    same_keys $variant $unit pins $cell
    set rows {}
    dict for {pin edges} $variant {
        foreach edge {rise fall} {
            set ratio [expr {[dict get $edges $edge] / ($n * [dict get $unit $pin $edge])}]
            lappend rows [dict create kit $kit corner $corner cell $cell pin $pin edge $edge where "$pin $edge" ratio $ratio]
        }
    }
    return $rows
}

# One row per input vector, matched by its when: the variant's power over
# n times the _1 cell's, from tables of read_leakage
proc sutau::drives::leakage {kit corner cell variant unit} {
    set n [size $cell]
    same_keys $variant $unit vectors $cell
    set rows {}
    dict for {when power} $variant {
        set base [dict get $unit $when]
        if {$base <= 0} {
            error "[unit $cell] vector $when has power $base W, so no ratio to it"
        }
        lappend rows [dict create kit $kit corner $corner cell $cell when $when where $when ratio [expr {$power / ($n * $base)}]]
    }
    return $rows
}

# Capacitance and leakage rows of one variant, from the CSVs beside its
# Liberty and its _1 cell's in FOLDER (build/lib/FLAVOUR/KIT/CORNER)
proc sutau::drives::measured {folder flavour kit corner cell} {
    set tables {}
    foreach name [list $cell [unit $cell]] {
        dict set tables $name capacitance [read_capacitance [file join $folder $name.capacitance.csv] $kit $name]
        dict set tables $name leakage [read_leakage [file join $folder $name.leakage.csv] $flavour $kit $corner $name]
    }
    set result {}
    foreach what {capacitance leakage} {
        dict set result $what [$what $kit $corner $cell [dict get $tables $cell $what] [dict get $tables [unit $cell] $what]]
    }
    return $result
}

# SUMMARY

# Median, least and greatest of COLUMN over the rows of each kit, corner
# and cell, with the where of the least and greatest; rows without COLUMN
# (a missing _1 arc) are left to the caller
proc sutau::drives::summary {rows column} {
    set groups {}
    foreach row $rows {
        if {![dict exists $row $column]} {
            continue
        }
        dict lappend groups [list [dict get $row kit] [dict get $row corner] [dict get $row cell]] $row
    }
    set result {}
    dict for {key members} $groups {
        set least [lindex $members 0]
        set greatest $least
        foreach row $members {
            if {[dict get $row $column] < [dict get $least $column]} {
                set least $row
            }
            if {[dict get $row $column] > [dict get $greatest $column]} {
                set greatest $row
            }
        }
        dict set result $key [dict create count [llength $members] \
            median [sutau::report::median [lmap row $members {dict get $row $column}]] \
            least [dict get $least $column] least_where [dict get $least where] \
            greatest [dict get $greatest $column] greatest_where [dict get $greatest where]]
    }
    return $result
}
