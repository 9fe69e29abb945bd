namespace eval sutau::kits {
    variable libraries {hd sky130_fd_sc_hd hdll sky130_fd_sc_hdll}
    variable formats {hd spice hdll cdl}
    variable views {
        hd {
            netlist sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
            gds sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
            lef sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
            liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
        }
        hdll {
            netlist sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl
            gds sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds
            lef sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef
            liberty sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz
        }
    }
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temperature 25}
        tt_060C_1v80 {process tt vdd 1.8 temperature 60}
    }
    variable twin_views {netlist gds lef}
}

# KITS AND NAMES

proc sutau::kits::names {} {
    variable libraries
    return [dict keys $libraries]
}

proc sutau::kits::check {kit} {
    if {$kit ni [names]} {
        error "no kit $kit on this machine (kits: [names])"
    }
}

proc sutau::kits::library {kit} {
    variable libraries
    check $kit
    return [dict get $libraries $kit]
}

proc sutau::kits::cell {kit cell} {
    return [library $kit]__$cell
}

# The cell name without its kit's prefix
proc sutau::kits::short_name {name} {
    if {![regexp {^sky130_fd_sc_([a-z]+)__(\w+)$} $name -> kit cell]} {
        error "$name is not a kit cell name"
    }
    check $kit
    return $cell
}

proc sutau::kits::netlist_format {kit} {
    variable formats
    check $kit
    return [dict get $formats $kit]
}

proc sutau::kits::view {kit view} {
    variable views
    check $kit
    set known [dict get $views $kit]
    if {![dict exists $known $view]} {
        error "no view $view (views: [dict keys $known])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file normalize [file join $::env(PDK_ROOT) [dict get $known $view]]]
}

proc sutau::kits::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "no corner $name (corners: [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# VIEW READERS

proc sutau::kits::gds_structures {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set offset 0
    set names {}
    set first 1
    while 1 {
        if {$offset + 4 > $size} {
            error "$path: GDS ends at byte $offset without ENDLIB (truncated)"
        }
        binary scan $data @${offset}Sucucu length record type
        if {$length < 4 || $offset + $length > $size} {
            error "$path: bad GDS record of length $length at byte $offset"
        }
        # HEADER must open the stream, or the walk is reading something else.
        if {$first && $record != 0x00} {
            error "$path: not a GDS stream (first record type $record)"
        }
        set first 0

        # STRNAME
        if {$record == 0x06} {
            if {$type != 0x06} {
                error "$path: STRNAME at byte $offset is not ASCII (data type $type)"
            }
            set name [string range $data $offset+4 [expr {$offset + $length - 1}]]
            lappend names [string trimright $name \x00]
        }

        # ENDLIB, after which only block padding follows
        if {$record == 0x04} {
            break
        }
        incr offset $length
    }
    return $names
}

proc sutau::kits::lef_sizes {path} {
    set sizes [dict create]
    set macro ""
    set size ""
    set skipping 0
    set number 0
    foreach line [split [sutau::util::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]

        # Property definitions also start with MACRO, so they are passed over.
        if {$skipping} {
            if {$keyword eq "END" && [lindex $words 1] eq "PROPERTYDEFINITIONS"} {
                set skipping 0
            }
            continue
        }
        if {$keyword eq "PROPERTYDEFINITIONS"} {
            set skipping 1
            continue
        }

        # MACRO blocks
        if {$keyword eq "MACRO"} {
            if {$macro ne ""} {
                error "$path line $number: MACRO inside macro $macro"
            }
            if {[llength $words] != 2} {
                error "$path line $number: garbled MACRO line: $line"
            }
            set macro [lindex $words 1]
            set size ""
            continue
        }
        if {$macro eq ""} {
            continue
        }
        if {$keyword eq "SIZE"} {
            if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height]
                || ![sutau::util::is_number $width] || ![sutau::util::is_number $height]} {
                error "$path line $number: garbled SIZE of macro $macro: $line"
            }
            set size [list $width $height]
        } elseif {$keyword eq "END" && [lindex $words 1] eq $macro} {
            if {$size eq ""} {
                error "$path: macro $macro has no SIZE"
            }
            if {[dict exists $sizes $macro]} {
                error "$path: macro $macro defined twice"
            }
            dict set sizes $macro $size
            set macro ""
        }
    }
    if {$skipping} {
        error "$path: PROPERTYDEFINITIONS not closed"
    }
    if {$macro ne ""} {
        error "$path: macro $macro not closed"
    }
    return $sizes
}

proc sutau::kits::subckt_names {path} {
    set names {}
    foreach line [split [sutau::util::read_file $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# TWIN CHECK

proc sutau::kits::pending {path} {
    set rows [dict create]
    set number 0
    foreach line [split [sutau::util::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number: pending row without a reason: $line"
        }
        dict set rows $key $reason
    }
    return $rows
}

# Misses (key to text) judged against the pending rows: a miss without its
# row, and a row matching PATTERN under which nothing misses, are problems;
# the texts of the misses that stand on the list are listed misses
proc sutau::kits::judge {misses pending pattern} {
    set problems {}
    set listed {}
    dict for {key text} $misses {
        if {[dict exists $pending $key]} {
            lappend listed $text
        } else {
            lappend problems "$text, and signoff/pending has no row $key"
        }
    }
    dict for {key reason} $pending {
        if {[regexp $pattern $key] && ![dict exists $misses $key]} {
            lappend problems "signoff/pending row $key stands, but nothing under it fails"
        }
    }
    return [list $problems $listed]
}

proc sutau::kits::twins {cells kits pending_path out_path} {
    variable twin_views
    if {[llength $cells] == 0 || [llength $kits] == 0} {
        error "twins needs at least one cell and one kit"
    }
    foreach kit $kits {
        check $kit
    }
    set pending [pending $pending_path]

    set lines {}
    set usable [dict create]
    set unlisted {}
    foreach kit $kits {
        # Names per view
        set present [dict create \
            netlist [subckt_names [view $kit netlist]] \
            gds [gds_structures [view $kit gds]] \
            lef [dict keys [lef_sizes [view $kit lef]]]]

        dict set usable $kit {}
        foreach cell $cells {
            set name [cell $kit $cell]
            set missing {}
            foreach view $twin_views {
                if {$name ni [dict get $present $view]} {
                    lappend missing $view
                }
            }
            if {[llength $missing] == 0} {
                lappend lines "$kit $cell ok"
                dict lappend usable $kit $cell
                continue
            }
            lappend lines "$kit $cell missing [join $missing]"
            if {![dict exists $pending sutau:twins:$kit/$cell]} {
                lappend unlisted "$kit/$cell (missing [join $missing])"
            }
        }
    }

    # Remove an older result, so that make never sees a passing file after a failure.
    if {[llength $unlisted]} {
        file delete -force $out_path
        error "missing twins not on $pending_path: [join $unlisted {, }]"
    }
    sutau::util::write_atomic $out_path [join $lines \n]\n
    return $usable
}

proc sutau::kits::usable {path} {
    variable twin_views
    set usable [dict create]
    set number 0
    foreach line [split [sutau::util::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words kit cell state
        set views [lrange $words 3 end]
        set good [expr {[llength $words] >= 3 && $kit in [names]}]
        if {$good && $state eq "ok"} {
            set good [expr {[llength $views] == 0}]
        } elseif {$good && $state eq "missing"} {
            set good [expr {[llength $views] > 0}]
            foreach view $views {
                if {$view ni $twin_views} {
                    set good 0
                }
            }
        } else {
            set good 0
        }
        if {!$good} {
            error "$path line $number: garbled twin line: $line"
        }

        if {![dict exists $usable $kit]} {
            dict set usable $kit {}
        }
        if {$state eq "ok"} {
            dict lappend usable $kit $cell
        }
    }
    return $usable
}

# Cell area in square microns from the kit LEF
proc sutau::kits::area {kit cell} {
    set sizes [lef_sizes [view $kit lef]]
    set name [cell $kit $cell]
    if {![dict exists $sizes $name]} {
        error "[view $kit lef]: no MACRO $name"
    }
    lassign [dict get $sizes $name] width height
    return [expr {$width * $height}]
}
