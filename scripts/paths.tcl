lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# The repaired deck of every exported path of a design at a flavour, kit
# and corner, and the plan that the comparison reads beside it
proc write_deck {flavour kit corner design build export deck} {
    set header [sutau::header::load [file join $build headers $kit.tcl]]
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    set paths [sutau::paths::read_export $export]
    set waveform [sutau::waveform::shape $kit]
    set netlists {}
    set load_states {}
    foreach line [split [sutau::util::read_file [file join $export stubs.sp]] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set cell [sutau::kits::short_name $name]
            lappend netlists [file normalize [sutau::liberty::netlist_path $build $flavour $kit $cell]]
            # A cell without its file fails the deck only where it loads a path net
            set capacitance [file join $build lib $flavour $kit $corner $cell.capacitance.csv]
            if {[file exists $capacitance]} {
                dict set load_states $cell [sutau::capstudy::read_state_capacitances $capacitance $kit $cell]
            }
        }
    }

    set plan {}
    set repaired_paths {}
    foreach path $paths {
        set repaired [sutau::paths::repair [dict get $path index] [dict get $path parts] [dict get $path stages] \
            $header $vdd $waveform [dict get $path input_slew] [dict get $path ports] $load_states]
        lappend repaired_paths [dict create index [dict get $path index] repaired $repaired stages [dict get $path stages]]
        lappend plan [dict merge [dict remove $path parts ports] [dict create overrides [dict get $repaired overrides] \
            load_overrides [dict get $repaired load_overrides] load_levels [dict get $repaired load_levels] \
            loaded [dict get $repaired loaded]]]
    }
    # The boundary decks keep their title, and with it their cache keys
    set what [expr {$design eq "boundary" ? "interface paths of the boundary logic" : "paths of the $design design"}]
    sutau::util::write_atomic $deck [sutau::paths::deck_text $kit $corner "$what, $flavour netlists" $header $netlists $repaired_paths]
    sutau::util::write_atomic [file rootname $deck].plan [join $plan \n]\n
}

proc read_plan {path} {
    set plan [split [string trim [sutau::util::read_file $path]] \n]
    if {[llength $plan] == 0} {
        error "$path holds no path"
    }
    return $plan
}

proc compare_corner {kit corner plan values} {
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    return [sutau::paths::compare $kit $corner [read_plan $plan] $values $vdd]
}

sutau::util::main {
    set kind [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $kind {
        deck {
            sutau::util::arguments {flavour kit corner design build export deck}
            write_deck $flavour $kit $corner $design $build $export $deck
        }
        compare {
            # The plan lies beside the measurements
            sutau::util::arguments {kit corner measurements paths stages}
            lassign [compare_corner $kit $corner [file rootname $measurements].plan [sutau::spice::read_cache $measurements {}]] path_rows stage_rows
            sutau::util::write_atomic $paths [sutau::paths::csv [sutau::paths::path_columns] $path_rows]
            sutau::util::write_atomic $stages [sutau::paths::csv [sutau::paths::stage_columns] $stage_rows]
        }
        check {
            # Each folder is a kit and corner of one design, named in its misses and figures
            if {[llength $argv] == 0} {
                error "usage: paths.tcl check FOLDER..."
            }
            set misses {}
            set figures {}
            set path_count 0
            set stage_count 0
            foreach folder $argv {
                set path_rows [sutau::paths::read_csv [file join $folder paths.csv] [sutau::paths::path_columns]]
                set stage_rows [sutau::paths::read_csv [file join $folder stages.csv] [sutau::paths::stage_columns]]
                foreach miss [sutau::paths::misses $path_rows $stage_rows] {
                    lappend misses "$folder: $miss"
                }
                lappend figures $folder [sutau::paths::worst $path_rows $stage_rows]
                incr path_count [llength $path_rows]
                incr stage_count [llength $stage_rows]
            }
            if {[llength $misses] > 0} {
                error "[llength $misses] paths or stages miss:\n[join $misses \n]"
            }
            foreach {folder worst} $figures {
                dict for {figure entry} $worst {
                    lassign $entry value row
                    puts [expr {$row eq "" ? "$folder: $figure: no stage" : [format "%s: %s = %.3f" $folder $figure $value]}]
                }
            }
            puts "paths: $path_count paths and $stage_count stages within their bounds"
        }
        gates {
            # Every merged library of the scope must have timed paths
            if {[llength $argv] < 1} {
                error "usage: paths.tcl gates LIBRARIES FOLDER=LIBRARY..."
            }
            set libraries [lindex $argv 0]
            set missing [sutau::paths::ungated $libraries [lrange $argv 1 end]]
            if {[llength $missing] > 0} {
                error "[llength $missing] merged [expr {[llength $missing] == 1 ? "library has" : "libraries have"}] no timed paths: [join $missing {, }]"
            }
            puts "paths: every one of the [llength $libraries] merged libraries has a timed-path gate"
        }
        cover {
            # Every cell of a mapped netlist must be a stage of some path
            sutau::util::arguments {netlist folder}
            set instances [lmap cell [sutau::map::cells [sutau::util::read_file $netlist] $netlist] {lindex $cell 1}]
            set stages [file join $folder stages.csv]
            set missing [sutau::paths::uncovered $instances [sutau::paths::read_csv $stages [sutau::paths::stage_columns]]]
            if {[llength $missing] > 0} {
                error "$stages: no path runs through [join $missing {, }] of $netlist"
            }
            puts "paths: every one of the [llength $instances] cells of $netlist is a stage of a path in $folder"
        }
        bench {
            # bench KIT BUILD [DESIGN]: the path deck of the sign-off corner
            # through the cache, and its worst figures as name = number; of
            # the boundary logic on the extracted library, or of DESIGN on
            # the extracted library it is written for (drives: the
            # variants' design)
            if {[llength $argv] == 2} {
                lappend argv boundary
            }
            sutau::util::arguments {kit build design}
            set corner [sutau::util::signoff_corner]
            switch -- $design {
                boundary { set stem [list $kit $corner] }
                drives { set stem [list extracted $kit $corner drives] }
                default { error "paths bench: no design '$design' (boundary or drives)" }
            }
            set deck [file join $build paths {*}$stem paths.sp]
            lassign [sutau::spice::simulate $deck [file join $build run paths-bench {*}$stem] [file join $build cache]] values
            lassign [compare_corner $kit $corner [file rootname $deck].plan $values] path_rows stage_rows
            # A wrong edge, or a short stage past its floor in ps, has no
            # figure of its own, so it fails the bench
            foreach row $stage_rows {
                set where "$kit $corner path [dict get $row path] stage [dict get $row stage]"
                if {[dict get $row edge] ne "ok"} {
                    error "$where: ngspice did not give the reported edge"
                }
                lassign [dict get $sutau::paths::stage_bounds [dict get $row class]] bound floor
                if {[dict get $row ngspice_ps] * $bound / 100.0 < $floor && abs([dict get $row error_ps]) > $floor} {
                    error "$where: [format %+.2f [dict get $row error_ps]] ps, past its $floor ps"
                }
            }
            set figures [sutau::paths::worst $path_rows $stage_rows]
            foreach figure {path_error_pct stage_error_pct driven_stage_error_pct} {
                if {[lindex [dict get $figures $figure] 1] eq ""} {
                    error "$kit $corner: no path or stage for $figure"
                }
                puts [format "%s = %.3f" $figure [expr {abs([lindex [dict get $figures $figure] 0])}]]
            }
        }
        default {
            error "usage: paths.tcl deck|compare|check|gates|cover|bench ..."
        }
    }
}
