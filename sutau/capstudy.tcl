namespace eval sutau::capstudy {
    variable factor 1.35                 ;# the sign-off command's bound on pin capacitance against charge over swing
    variable today delay                 ;# the definition of the first release
    variable figures {path_error_pct stage_error_pct stage_error_ps driven_stage_error_pct driven_stage_error_ps}
}

# KIT VALUES

# Rise and fall capacitance in pF of every input pin of each of CELLS (full
# names) in a Liberty text. A cell's group runs to the next cell group, and
# a pin's to the next pin group.
proc sutau::capstudy::liberty_pins {text source cells} {
    set result {}
    foreach cell $cells {
        if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text found]} {
            error "$source holds no cell $cell"
        }
        set first [lindex $found 0]
        set last [string length $text]
        if {[regexp -indices -start [expr {[lindex $found 1] + 1}] {\mcell\s*\(} $text next]} {
            set last [lindex $next 0]
        }
        set body [string range $text $first [expr {$last - 1}]]
        set starts [regexp -all -indices -inline {\mpin\s*\(\s*"?\w+"?\s*\)} $body]
        lappend starts [list [string length $body] [string length $body]]
        set pins {}
        for {set index 0} {$index < [llength $starts] - 1} {incr index} {
            set group [string range $body [lindex $starts $index 0] [expr {[lindex $starts $index+1 0] - 1}]]
            regexp {pin\s*\(\s*"?(\w+)"?} $group -> pin
            if {![regexp {\mdirection\s*:\s*"?(\w+)"?\s*;} $group -> direction]} {
                error "$source: $cell pin $pin has no direction"
            }
            if {$direction ne "input"} {
                continue
            }
            foreach edge {rise fall} {
                if {![regexp "\\m${edge}_capacitance\\s*:\\s*(\[0-9.eE+-\]+)\\s*;" $group -> value] || ![string is double -strict $value]} {
                    error "$source: $cell pin $pin has no ${edge}_capacitance"
                }
                dict set pins $pin $edge $value
            }
        }
        if {[dict size $pins] == 0} {
            error "$source: $cell has no input pin"
        }
        dict set result $cell $pins
    }
    return $result
}

# PIN ROWS

# Rows of a capacitance CSV (sutau::liberty::capacitance_csv), each as
# {pin state figures} with figures name to value in pF. With KIT and CELL,
# a row of another kit or cell fails. Every pin has one max row, the
# figures Liberty gets, and a row of each side state.
proc sutau::capstudy::capacitance_rows {path {kit ""} {cell ""}} {
    set lines [split [string trim [sutau::util::read_file $path]] \n]
    set columns [split [lindex $lines 0] ,]
    if {[lrange $columns 0 3] ne {kit cell pin state} || [llength $columns] < 5} {
        error "$path: the header is not kit,cell,pin,state and figures"
    }
    set rows {}
    set seen {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path: cannot read '$line'"
        }
        if {$kit ne "" && [lrange $fields 0 1] ne [list $kit $cell]} {
            error "$path: a row of [join [lrange $fields 0 1]], not $kit $cell"
        }
        lassign $fields - - pin state
        if {$state ne "max"} {
            if {[catch {sutau::liberty::state_levels $state} message]} {
                error "$path: $message of pin $pin"
            }
        }
        if {[dict exists $seen $pin $state]} {
            error "$path: two rows of pin $pin in state $state"
        }
        dict set seen $pin $state 1
        set figures {}
        foreach column [lrange $columns 4 end] field [lrange $fields 4 end] {
            if {![string match *_pf $column] || ![string is double -strict $field] || $field <= 0} {
                error "$path: cannot read $column '$field' of pin $pin"
            }
            dict set figures [string range $column 0 end-3] $field
        }
        lappend rows [list $pin $state $figures]
    }
    if {[llength $rows] == 0} {
        error "$path holds no pin"
    }
    dict for {pin states} $seen {
        if {![dict exists $states max]} {
            error "$path: pin $pin has no max row"
        }
        if {[dict size $states] < 2} {
            error "$path: pin $pin has no side-state row"
        }
    }
    return $rows
}

# The max rows of a capacitance CSV as pin to name to value in pF
proc sutau::capstudy::read_capacitance_csv {path {kit ""} {cell ""}} {
    set result {}
    foreach row [capacitance_rows $path $kit $cell] {
        lassign $row pin state figures
        if {$state eq "max"} {
            dict set result $pin $figures
        }
    }
    return $result
}

# The side-state rows of a capacitance CSV as pin to a list of {levels
# figures}, in the file's order
proc sutau::capstudy::read_state_capacitances {path {kit ""} {cell ""}} {
    set result {}
    foreach row [capacitance_rows $path $kit $cell] {
        lassign $row pin state figures
        if {$state ne "max"} {
            dict lappend result $pin [list [sutau::liberty::state_levels $state] $figures]
        }
    }
    return $result
}

# One row per input pin and edge: each definition's value in pF, its ratio
# to the kit's and to the full-swing charge. OURS maps cell to the rows of
# its capacitance CSV (sutau::liberty::capacitance_csv), KIT maps full cell
# name to liberty_pins.
proc sutau::capstudy::pin_rows {kit ours kit_pins definitions} {
    set rows {}
    dict for {cell pins} $ours {
        set name [sutau::kits::cell $kit $cell]
        if {![dict exists $kit_pins $name]} {
            error "the kit's library has no $name"
        }
        dict for {pin figures} $pins {
            if {![dict exists $kit_pins $name $pin]} {
                error "the kit's library has no input pin $pin of $name"
            }
            foreach edge {rise fall} {
                set full [dict get $figures full_$edge]
                set reference [dict get $kit_pins $name $pin $edge]
                set row [dict create kit $kit cell $cell pin $pin edge $edge kit_pf $reference \
                    ramp_window_pf [dict get $figures ramp_window_$edge]]
                foreach definition $definitions {
                    set value [dict get $figures ${definition}_$edge]
                    dict set row ${definition}_pf $value
                    dict set row ${definition}_kit [expr {$value / $reference}]
                    dict set row ${definition}_full [expr {$value / $full}]
                }
                lappend rows $row
            }
        }
    }
    return $rows
}

# A value's distance from the full-swing charge as the factor the sign-off
# command bounds, at least 1
proc sutau::capstudy::factor_of {ratio} {
    if {$ratio <= 0} {
        error "a capacitance ratio of $ratio is not positive"
    }
    return [expr {max($ratio, 1.0 / $ratio)}]
}

# The pin row farthest from its full-swing charge under DEFINITION: the
# factor and the row
proc sutau::capstudy::worst_factor {rows definition} {
    set worst {0.0 {}}
    foreach row $rows {
        set factor [factor_of [dict get $row ${definition}_full]]
        if {$factor > [lindex $worst 0]} {
            set worst [list $factor $row]
        }
    }
    if {[lindex $worst 1] eq ""} {
        error "no pin row to judge the $definition definition by"
    }
    return $worst
}

# CHOICE

# The definition Liberty gets. CANDIDATES maps each definition to a dict of
# its worst path and stage figures (sutau::capstudy::figures, absolute)
# and its worst factor. A definition serves when its worst factor is within
# the command's and no figure is worse than today's; today's definition is
# kept while it serves or when none does, and of several others that serve
# the one with the least worst path error is taken.
proc sutau::capstudy::choose {candidates} {
    variable factor
    variable today
    variable figures
    if {![dict exists $candidates $today]} {
        error "no figures for today's definition, $today"
    }
    set reference [dict get $candidates $today]
    set serving {}
    dict for {definition entry} $candidates {
        foreach name [concat $figures factor] {
            if {![dict exists $entry $name] || ![string is double -strict [dict get $entry $name]]} {
                error "the $definition definition has no figure $name"
            }
        }
        if {[dict get $entry factor] > $factor} {
            continue
        }
        set worse 0
        foreach name $figures {
            if {abs([dict get $entry $name]) > abs([dict get $reference $name])} {
                set worse 1
            }
        }
        if {!$worse} {
            lappend serving $definition
        }
    }
    if {[llength $serving] == 0 || $today in $serving} {
        return [list $today $serving]
    }
    set best [lindex [lsort -command [list apply {{candidates first second} {
        set a [expr {abs([dict get $candidates $first path_error_pct])}]
        set b [expr {abs([dict get $candidates $second path_error_pct])}]
        expr {$a < $b ? -1 : $a > $b ? 1 : [string compare $first $second]}
    }} $candidates] $serving] 0]
    return [list $best $serving]
}

# PATH FIGURES

# Worst figures of the path comparison in FOLDERS (each holding paths.csv
# and stages.csv) as a dict of sutau::capstudy::figures, with the misses
proc sutau::capstudy::path_figures {folders} {
    variable figures
    set path_rows {}
    set stage_rows {}
    foreach folder $folders {
        lappend path_rows {*}[sutau::paths::read_csv [file join $folder paths.csv] [sutau::paths::path_columns]]
        lappend stage_rows {*}[sutau::paths::read_csv [file join $folder stages.csv] [sutau::paths::stage_columns]]
    }
    set worst [sutau::paths::worst $path_rows $stage_rows]
    set result [dict create paths [llength $path_rows] stages [llength $stage_rows] \
        misses [sutau::paths::misses $path_rows $stage_rows]]
    foreach name $figures {
        lassign [dict get $worst $name] value row
        dict set result $name $value
        dict set result ${name}_row $row
    }
    return $result
}
