namespace eval sutau::map {
    # Every mapped netlist must hold these, so that the path correlation can
    # reach them. buf_1 is left out because no path of the boundary logic
    # needs a buffer, and the extracted hdll library holds none.
    variable covered {inv_1 inv_2 inv_4 inv_8 nand2_1 nor2_1 nand3_1 o22ai_1 a21oi_1 mux2i_1 xnor2_1}
}

# LIBRARY CELLS

proc sutau::map::liberty_cells {text source} {
    set cells [regexp -all -inline {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text]
    set names {}
    foreach {match name} $cells {
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "$source holds no cell group"
    }
    return $names
}

# NETLIST INSTANCES

# Reads a flat structural netlist as Yosys writes it with -noattr -noexpr
# and returns a dict of cell type to instance count. A continuous assignment
# may only join nets or tie one to a constant, since any operator in it is
# logic that was not mapped.
proc sutau::map::instances {text source} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    set counts {}
    set modules 0
    foreach statement [split $text \;] {
        set statement [string trim $statement]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^endmodule\M\s*(.*)$} $statement -> statement]} {
            set statement [string trim $statement]
            if {$statement eq ""} {
                continue
            }
        }
        set word [lindex [regexp -inline {^\S+} $statement] 0]
        switch -- $word {
            module {
                incr modules
            }
            input - output - inout - wire {
                if {![regexp {^\w+\s*(\[\d+:\d+\]\s*)?[\\\w\[\]\.$]+$} $statement]} {
                    error "$source: cannot read declaration '$statement'"
                }
            }
            assign {
                set term [string map {NET {[\\\w\[\]\.:$']+}} {(NET|\{\s*NET(\s*,\s*NET)*\s*\})}]
                if {![regexp "^assign\\s+$term\\s*=\\s*$term\$" $statement]} {
                    error "$source: unmapped logic in '$statement'"
                }
            }
            default {
                if {![regexp {^(\\?\$?[\w$]+)\s+(\\\S+|[\w$]+)\s*\((.*)\)$} $statement -> type name pins]
                        || ![regexp {^\s*(\.\w+\s*\([^()]*\)\s*,\s*)*\.\w+\s*\([^()]*\)\s*$} $pins]} {
                    error "$source: cannot read statement '$statement'"
                }
                dict incr counts [string trimleft $type \\]
            }
        }
    }
    if {$modules != 1} {
        error "$source must hold exactly one module, not $modules"
    }
    return $counts
}

# CHECKS

# Problems of one mapped netlist against its library, each naming the cell
proc sutau::map::problems {counts library kit} {
    variable covered
    set problems {}
    dict for {type count} $counts {
        if {[string match {$*} $type]} {
            lappend problems "Yosys internal cell $type ($count)"
        } elseif {$type ni $library} {
            lappend problems "$type is not a cell of the library ($count)"
        }
    }
    foreach cell $covered {
        set name [sutau::kits::cell $kit $cell]
        if {![dict exists $counts $name]} {
            lappend problems "no $name, which the path correlation needs"
        }
    }
    if {[dict size $counts] == 0} {
        lappend problems "no cell at all"
    }
    return $problems
}

# FLAVOUR, KIT AND CORNER OF A MERGED LIBRARY

proc sutau::map::library_key {path} {
    set name [file tail $path]
    if {![regexp {^sutau_(plain_)?sky130_fd_sc_([a-z]+)__([A-Za-z0-9_]+)\.lib$} $name -> plain kit corner]} {
        error "$path is not named as a merged library"
    }
    sutau::kits::check $kit
    sutau::kits::corner $corner
    set flavour [expr {$plain eq "" ? "extracted" : "plain"}]
    set expected [file join $flavour $kit]
    set folder [file join [file tail [file dirname [file dirname $path]]] [file tail [file dirname $path]]]
    if {$folder ne $expected} {
        error "$path lies in $folder, not $expected"
    }
    return [list $flavour $kit $corner]
}

proc sutau::map::libraries {build} {
    set paths [lsort [glob -nocomplain -directory [file join $build lib] -type f */*/*.lib]]
    if {[llength $paths] == 0} {
        error "no merged library under [file join $build lib]"
    }
    return $paths
}

proc sutau::map::netlist_of {build key} {
    return [file join $build map {*}$key boundary.v]
}

# Every merged library must have its own mapped netlist, made only of its
# cells and holding every covered cell. Returns the cell counts per library.
proc sutau::map::check {build} {
    set problems {}
    set rows {}
    foreach path [libraries $build] {
        set key [library_key $path]
        lassign $key flavour kit corner
        set netlist [netlist_of $build $key]
        if {![file exists $netlist]} {
            lappend problems "[file tail $path] has no mapped netlist $netlist"
            continue
        }
        set library [liberty_cells [sutau::util::read_file $path] $path]
        if {[catch {instances [sutau::util::read_file $netlist] $netlist} counts]} {
            lappend problems $counts
            continue
        }
        foreach problem [problems $counts $library $kit] {
            lappend problems "$netlist: $problem"
        }
        foreach type [lsort [dict keys $counts]] {
            lappend rows [list $flavour $kit $corner $type [dict get $counts $type]]
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return $rows
}
