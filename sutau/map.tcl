namespace eval sutau::map {
    # Every mapped netlist of a design must hold its cells, so that the path
    # correlation can reach them. The buffers are left out of the boundary's
    # because no path of the boundary logic needs one.
    variable covered {
        boundary {inv_1 inv_2 inv_4 inv_8 nand2_1 nor2_1 nand3_1 o22ai_1 a21oi_1 mux2i_1 xnor2_1}
        sample {inv_1 nand2_1 a21oi_1 mux2i_1 xnor2_1}
    }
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
# and returns its instances as {type name}. A continuous assignment may only
# join nets or tie one to a constant, since any operator in it is logic that
# was not mapped.
proc sutau::map::cells {text source} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    set cells {}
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
                lappend cells [list [string trimleft $type \\] [string trimleft $name \\]]
            }
        }
    }
    if {$modules != 1} {
        error "$source must hold exactly one module, not $modules"
    }
    return $cells
}

# Instance count of every cell type
proc sutau::map::instances {text source} {
    set counts {}
    foreach cell [cells $text $source] {
        dict incr counts [lindex $cell 0]
    }
    return $counts
}

# CHECKS

# Problems of one mapped netlist of DESIGN against its library, each naming
# the cell. The variants' design covers the cells of its own library,
# VARIANTS, and may use those of the first release beside them (LIBRARY
# holds both).
proc sutau::map::problems {counts library kit design {variants {}}} {
    variable covered
    if {$design eq "drives"} {
        set cells $variants
    } elseif {[dict exists $covered $design]} {
        set cells [dict get $covered $design]
    } else {
        error "no design $design (designs: [dict keys $covered] drives)"
    }
    set problems {}
    dict for {type count} $counts {
        if {[string match {$*} $type]} {
            lappend problems "Yosys internal cell $type ($count)"
        } elseif {$type ni $library} {
            lappend problems "$type is not a cell of the library ($count)"
        }
    }
    foreach cell $cells {
        set name [sutau::kits::cell $kit $cell]
        if {![dict exists $counts $name]} {
            lappend problems "no $name, which the path correlation needs"
        }
    }
    if {$design eq "drives" && [llength $cells] == 0} {
        lappend problems "no variant in the variants' library"
    }
    if {[dict size $counts] == 0} {
        lappend problems "no cell at all"
    }
    return $problems
}

# FLAVOUR, KIT AND CORNER OF A MERGED LIBRARY

# The first release's libraries and the variants' (set drives)
proc sutau::map::library_parts {path} {
    set name [file tail $path]
    if {![regexp {^sutau_(plain_)?(drives_)?sky130_fd_sc_([a-z]+)__([A-Za-z0-9_]+)\.lib$} $name -> plain set kit corner]} {
        error "$path is not named as a merged library"
    }
    return [list [expr {$plain eq "" ? "extracted" : "plain"}] $kit $corner [string trimright $set _]]
}

proc sutau::map::library_key {path} {
    lassign [library_parts $path] flavour kit corner
    sutau::kits::check $kit
    sutau::kits::corner $corner
    set expected [file join $flavour $kit]
    set folder [file join [file tail [file dirname [file dirname $path]]] [file tail [file dirname $path]]]
    if {$folder ne $expected} {
        error "$path lies in $folder, not $expected"
    }
    return [list $flavour $kit $corner]
}

# Library set of a merged library, empty for the first release's
proc sutau::map::library_set {path} {
    return [lindex [library_parts $path] 3]
}

# Every merged library, the variants' included
proc sutau::map::libraries {build} {
    set paths [lsort [glob -nocomplain -directory [file join $build lib] -type f */*/*.lib]]
    if {[llength $paths] == 0} {
        error "no merged library under [file join $build lib]"
    }
    return $paths
}

proc sutau::map::netlist_of {build key design} {
    return [file join $build map {*}$key $design.v]
}

# Every merged library must have its own mapped netlist of the design that
# STEMS (FLAVOUR/KIT/CORNER/DESIGN) name for it, made only of its cells and
# holding every covered cell. The variants' library maps the design drives,
# with the first release's library of its flavour, kit and corner. PATHS
# names the libraries of the scope, each of which must exist; without it,
# every library under BUILD is judged. Returns the cell counts per library.
proc sutau::map::check {build stems {paths {}}} {
    set designs {}
    foreach stem $stems {
        set parts [split $stem /]
        if {[llength $parts] != 4} {
            error "$stem is not FLAVOUR/KIT/CORNER/DESIGN"
        }
        set design [lindex $parts 3]
        dict set designs [list {*}[lrange $parts 0 2] [expr {$design eq "drives" ? "drives" : ""}]] $design
    }
    if {[llength $paths] == 0} {
        set paths [libraries $build]
    }
    foreach path $paths {
        if {![file isfile $path]} {
            error "no merged library $path"
        }
    }
    set problems {}
    set rows {}
    foreach path $paths {
        set key [library_key $path]
        set set [library_set $path]
        lassign $key flavour kit corner
        if {![dict exists $designs [list {*}$key $set]]} {
            lappend problems "[file tail $path] has no design named to map onto it"
            continue
        }
        set design [dict get $designs [list {*}$key $set]]
        set netlist [netlist_of $build $key $design]
        if {![file exists $netlist]} {
            lappend problems "[file tail $path] has no mapped netlist $netlist"
            continue
        }
        set library [liberty_cells [sutau::util::read_file $path] $path]
        set variants {}
        if {$set eq "drives"} {
            set variants [lmap cell $library {sutau::kits::short_name $cell}]
            set first [file join [file dirname $path] [sutau::liberty::library_name $flavour $kit $corner].lib]
            if {![file exists $first]} {
                lappend problems "[file tail $path] is mapped with [file tail $first], which is missing"
                continue
            }
            lappend library {*}[liberty_cells [sutau::util::read_file $first] $first]
        }
        if {[catch {instances [sutau::util::read_file $netlist] $netlist} counts]} {
            lappend problems $counts
            continue
        }
        foreach problem [problems $counts $library $kit $design $variants] {
            lappend problems "$netlist: $problem"
        }
        foreach type [lsort [dict keys $counts]] {
            lappend rows [list $flavour $kit $corner $design $type [dict get $counts $type]]
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return $rows
}

# DEFAULT MAPPING

# Configuration and corner of a merged library, as its pending rows name them
proc sutau::map::default_key {path} {
    lassign [library_key $path] flavour kit corner
    return $kit[expr {$flavour eq "plain" ? "_plain" : ""}]/$corner
}

# Maps DESIGN onto one library with Yosys's default script and times the
# netlist in OpenSTA against SDC. Returns pass with the latest data arrival
# in ns, or fail with the library's name and the tool's message. A missing
# input is an error, never a failed library.
proc sutau::map::default_mapping {liberty design top sdc folder} {
    foreach path [list $liberty $design $sdc] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set name [file tail $liberty]
    file mkdir $folder
    set netlist [file join $folder $top.v]
    set report [file join $folder report.txt]
    file delete $netlist $report

    # Yosys
    # ABC hangs when its temporary path is long, so TMPDIR is /tmp.
    set script [file join $sutau::root scripts default_map.tcl]
    set status [catch {exec env TMPDIR=/tmp yosys -q -l [file join $folder yosys.log] -c $script -- $liberty $design $top $netlist 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    set lines [lmap line [split $output \n] {
        if {[string trim $line] eq ""} continue
        string trim $line
    }]
    if {$status} {
        if {[llength $lines] == 0} {
            set lines [list "no message, [dict get $options -errorcode]"]
        }
        return [list fail "$name: yosys: [join $lines {; }]"]
    }
    if {[llength $lines] > 0} {
        return [list fail "$name: yosys printed '[join $lines {; }]'"]
    }
    if {![file exists $netlist]} {
        return [list fail "$name: yosys wrote no $netlist"]
    }

    # OpenSTA
    set script [file join $sutau::root scripts default_time.tcl]
    if {[catch {sutau::place::run_sta $script [list $liberty $netlist $top $sdc $report]} run]} {
        return [list fail "$name: $run"]
    }
    lassign $run output status
    sutau::util::write_atomic [file join $folder sta.log] $output
    set problems [sutau::place::reading $output $status {read_verilog read_sdc check_setup report_checks done}]
    if {[llength $problems] > 0} {
        return [list fail "$name: [join $problems {; }]"]
    }
    set text [expr {[file exists $report] ? [sutau::util::read_file $report] : ""}]
    if {![regexp -line {^\s*(\S+)\s+data arrival time\s*$} $text -> arrival]
            || ![regexp -line {^\s*\S+\s+slack \((MET|VIOLATED)\)\s*$} $text]} {
        return [list fail "$name: sta timed no path"]
    }
    return [list pass $arrival]
}

# Outcomes of the default mapping against the pending list. A failed
# library is a miss while its row sutau:map:default:CONFIG/CORNER stands and
# a problem otherwise; a row under which nothing fails is a problem too.
proc sutau::map::default_outcome {results pending} {
    set problems {}
    set misses {}
    dict for {key result} $results {
        lassign $result outcome detail
        if {$outcome ni {pass fail}} {
            error "$key: no outcome '$outcome' (outcomes: pass fail)"
        }
        set row sutau:map:default:$key
        if {$outcome eq "pass"} {
            if {[dict exists $pending $row]} {
                lappend problems "signoff/pending row $row stands, but $key maps and is timed"
            }
        } elseif {[dict exists $pending $row]} {
            lappend misses "$key: $detail"
        } else {
            lappend problems "$key: $detail, and signoff/pending has no row $row"
        }
    }
    foreach row [dict keys $pending sutau:map:default:*] {
        if {![dict exists $results [string range $row [string length sutau:map:default:] end]]} {
            lappend problems "signoff/pending row $row stands, but no library of that configuration and corner was mapped"
        }
    }
    return [list $problems $misses]
}
