lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# The repaired deck of every exported path of a kit and corner, and the
# plan that the comparison reads beside it
proc write_deck {kit corner build export deck} {
    set header [sutau::header::load [file join $build headers $kit.tcl]]
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    set paths [sutau::paths::read_export $export]
    set waveform [sutau::waveform::shape $kit]
    set netlists {}
    foreach line [split [sutau::util::read_file [file join $export stubs.sp]] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            lappend netlists [file normalize [file join $build netlists extracted $kit $name.spice]]
        }
    }

    set plan {}
    set repaired_paths {}
    foreach path $paths {
        set repaired [sutau::paths::repair [dict get $path index] [dict get $path parts] [dict get $path stages] \
            $header $vdd $waveform [dict get $path input_slew] [dict get $path ports]]
        lappend repaired_paths [dict create index [dict get $path index] repaired $repaired stages [dict get $path stages]]
        lappend plan [dict merge [dict remove $path parts ports] [dict create overrides [dict get $repaired overrides] \
            loaded [dict get $repaired loaded]]]
    }
    sutau::util::write_atomic $deck [sutau::paths::deck_text $kit $corner $header $netlists $repaired_paths]
    sutau::util::write_atomic [file rootname $deck].plan [join $plan \n]\n
}

proc read_plan {path} {
    set plan [split [string trim [sutau::util::read_file $path]] \n]
    if {[llength $plan] == 0} {
        error "$path holds no path"
    }
    return $plan
}

proc compare_corner {kit corner build values} {
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    set plan [read_plan [file join $build paths $kit $corner paths.plan]]
    return [sutau::paths::compare $kit $corner $plan $values $vdd]
}

sutau::util::main {
    set kind [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $kind {
        deck {
            sutau::util::arguments {kit corner build export deck}
            write_deck $kit $corner $build $export $deck
        }
        compare {
            sutau::util::arguments {kit corner build measurements paths stages}
            lassign [compare_corner $kit $corner $build [sutau::spice::read_cache $measurements {}]] path_rows stage_rows
            sutau::util::write_atomic $paths [sutau::paths::csv [sutau::paths::path_columns] $path_rows]
            sutau::util::write_atomic $stages [sutau::paths::csv [sutau::paths::stage_columns] $stage_rows]
        }
        check {
            set path_rows {}
            set stage_rows {}
            foreach folder $argv {
                lappend path_rows {*}[sutau::paths::read_csv [file join $folder paths.csv] [sutau::paths::path_columns]]
                lappend stage_rows {*}[sutau::paths::read_csv [file join $folder stages.csv] [sutau::paths::stage_columns]]
            }
            set misses [sutau::paths::misses $path_rows $stage_rows]
            if {[llength $misses] > 0} {
                error "[llength $misses] paths or stages miss:\n[join $misses \n]"
            }
            dict for {figure entry} [sutau::paths::worst $path_rows $stage_rows] {
                lassign $entry value row
                puts [expr {$row eq "" ? "$figure: no stage" : [format "%s = %.3f" $figure $value]}]
            }
            puts "paths: [llength $path_rows] paths and [llength $stage_rows] stages within their bounds"
        }
        bench {
            # The path deck of the sign-off corner through the cache, and its
            # worst figures as name = number
            sutau::util::arguments {kit build}
            set corner [sutau::util::signoff_corner]
            set deck [file join $build paths $kit $corner paths.sp]
            lassign [sutau::spice::simulate $deck [file join $build run paths-bench $kit $corner] [file join $build cache]] values
            lassign [compare_corner $kit $corner $build $values] path_rows stage_rows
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
            error "usage: paths.tcl deck|compare|check|bench ..."
        }
    }
}
