namespace eval sutau::header {
    variable units {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
    }
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable attributes [list {*}$units capacitive_load_unit {*}$thresholds slew_derate_from_library]
}

# PARSING

proc sutau::header::parse {text source} {
    variable attributes

    # Library level only
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    if {[regexp -indices {(?:^|\W)cell\s*\(} $text match]} {
        set text [string range $text 0 [lindex $match 0]]
    }
    if {![regexp {(?:^|\W)library\s*\([^)]*\)\s*\{} $text]} {
        error "$source: no library group"
    }

    # Statements at depth one, strings kept whole
    set raw [dict create]
    set depth 0
    set statement ""
    foreach token [regexp -all -inline {"[^"]*"|[{};\n]|[^"{};\n]+} $text] {
        switch -- $token {
            "\{" - "\}" - ";" - "\n" {
                if {$depth == 1} {
                    statement $statement $source raw
                }
                set statement ""
                if {$token eq "\{"} {
                    incr depth
                } elseif {$token eq "\}"} {
                    incr depth -1
                }
            }
            default {
                append statement $token
            }
        }
    }
    if {$depth == 1} {
        statement $statement $source raw
    }

    set header [dict create]
    foreach name $attributes {
        if {![dict exists $raw $name]} {
            error "$source: attribute $name missing"
        }
        dict set header $name [dict get $raw $name]
    }
    return [check $header $source]
}

proc sutau::header::statement {statement source rawName} {
    variable attributes
    upvar 1 $rawName raw

    set statement [string trim $statement]
    if {[regexp {^(\w+)\s*:\s*(.*?)\s*$} $statement -> name value]} {
        set value [string trim $value \"]
    } elseif {[regexp {^(\w+)\s*\((.*)\)$} $statement -> name value]} {
        set value [string map {, " " \" ""} $value]
    } else {
        return
    }
    if {$name ni $attributes} {
        return
    }
    if {[dict exists $raw $name]} {
        error "$source: attribute $name given twice"
    }
    dict set raw $name $value
}

# VALUES AND LIMITS

proc sutau::header::check {header source} {
    variable attributes
    variable units
    variable thresholds

    set checked [dict create]
    foreach name $attributes {
        if {![dict exists $header $name]} {
            error "$source: attribute $name missing"
        }
        set value [string trim [dict get $header $name]]
        if {$name in $units} {
            if {![regexp {^[0-9.]+[A-Za-z]+$} $value]} {
                error "$source: attribute $name unparsable: $value"
            }
        } elseif {$name eq "capacitive_load_unit"} {
            if {[catch {llength $value} count] || $count != 2
                || ![sutau::util::is_number [lindex $value 0]]
                || [string tolower [lindex $value 1]] ni {pf ff}} {
                error "$source: attribute $name unparsable: $value"
            }
            lassign $value scale unit
            set scale [expr {double($scale)}]
            if {$scale == round($scale)} {
                set scale [expr {round($scale)}]
            }
            set value [list $scale $unit]
        } else {
            if {![sutau::util::is_number $value]} {
                error "$source: attribute $name unparsable: $value"
            }
            set value [expr {double($value)}]
        }
        dict set checked $name $value
    }

    # Limits
    foreach name $thresholds {
        set value [dict get $checked $name]
        if {$value < 0 || $value > 100} {
            error "$source: attribute $name out of range: $value (0 to 100)"
        }
    }
    foreach edge {rise fall} {
        set lower [dict get $checked slew_lower_threshold_pct_$edge]
        set upper [dict get $checked slew_upper_threshold_pct_$edge]
        if {$lower >= $upper} {
            error "$source: slew_lower_threshold_pct_$edge $lower is not below slew_upper_threshold_pct_$edge $upper"
        }
    }
    set derate [dict get $checked slew_derate_from_library]
    if {$derate <= 0 || $derate > 1} {
        error "$source: attribute slew_derate_from_library out of range: $derate (above 0, at most 1)"
    }
    return $checked
}

# FILES

proc sutau::header::read {kit} {
    set path [sutau::kits::view $kit liberty]
    return [parse [sutau::util::read_file $path] $path]
}

proc sutau::header::write {header path} {
    variable attributes
    set header [check $header $path]
    set lines {}
    foreach name $attributes {
        lappend lines "    [list $name [dict get $header $name]]"
    }
    sutau::util::write_atomic $path "return \{\n[join $lines \n]\n\}\n"
}

# The file is a script that returns the header, so it is evaluated in a safe
# interpreter to keep a garbled file from touching anything.
proc sutau::header::load {path} {
    variable attributes
    set text [sutau::util::read_file $path]
    set interpreter [interp create -safe]
    set failed [catch {$interpreter eval $text} header]
    interp delete $interpreter
    if {$failed || [catch {dict size $header}]} {
        error "$path: not a header file"
    }
    foreach name [dict keys $header] {
        if {$name ni $attributes} {
            error "$path: unknown attribute $name"
        }
    }
    return [check $header $path]
}

# SLEWS

proc sutau::header::span {header edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    return [expr {($upper - $lower) / 100.0}]
}

# A table slew stands for a threshold-to-threshold time of slew x derate, so the
# full-swing ramp is that time over the threshold span.
proc sutau::header::ramp {header slew edge} {
    if {![sutau::util::is_number $slew]} {
        error "slew $slew is not a number"
    }
    set span [span $header $edge]
    return [expr {$slew * [dict get $header slew_derate_from_library] / $span}]
}

proc sutau::header::table_slew {header measured} {
    if {![sutau::util::is_number $measured]} {
        error "measured slew $measured is not a number"
    }
    return [expr {$measured / [dict get $header slew_derate_from_library]}]
}
