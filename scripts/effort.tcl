lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

proc chained_cells {build kit corner} {
    set path [file join $build effort $kit $corner cells]
    set cells [string trim [sutau::util::read_file $path]]
    if {[llength $cells] == 0 || [llength [split $cells \n]] != 1} {
        error "$path must hold one line of cells"
    }
    foreach cell $cells {
        sutau::cells::describe $cell
    }
    return $cells
}

# Measured chains of a kit and corner, from each cell's chain deck. With
# SIMULATE the decks go through the cache, as the sign-off bench runs them.
proc fit_group {build kit corner cells {simulate 0}} {
    set header [sutau::header::load [file join $build headers $kit.tcl]]
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    set measured {}
    foreach cell $cells {
        set deck [file join $build effort $kit $corner $cell.chains.sp]
        if {$simulate} {
            lassign [sutau::spice::simulate $deck [file join $build run effort-bench $kit $corner $cell] [file join $build cache]] values
            set source $deck
        } else {
            set source [file rootname $deck].meas
            set values [sutau::spice::read_cache $source {}]
        }
        set chains [sutau::effort::deck_chains [sutau::util::read_file $deck] $deck]
        lappend measured {*}[sutau::effort::measured $chains $values $header $vdd $source]
    }
    return [sutau::effort::fit $kit $corner $measured]
}

sutau::util::main {
    set kind [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $kind {
        fit {
            # fit BUILD PARAMS RING_CSV KIT/CORNER... over the cells in BUILD/effort/KIT/CORNER/cells
            set build [lindex $argv 0]
            set params [lindex $argv 1]
            set ring_csv [lindex $argv 2]
            set groups [lrange $argv 3 end]
            if {[llength $groups] == 0} {
                error "usage: effort.tcl fit build params ring_csv kit/corner..."
            }
            set rows {}
            set rings [list [join [sutau::effort::ring_columns] ,]]
            foreach group $groups {
                lassign [split $group /] kit corner
                set fitted [fit_group $build $kit $corner [chained_cells $build $kit $corner]]
                set missed [sutau::effort::missed_classes $fitted]
                foreach row $fitted {
                    if {![dict exists $missed [dict get $row class]]} {
                        lappend rows $row
                    }
                }
                dict for {class error} $missed {
                    puts stderr "effort: $kit $corner class $class misses its bound at [format %+.2f $error]%; its arcs are left out"
                }
                set first [lindex $fitted 0]
                set tau [dict get $first tau]
                set p_inv [dict get $first p_inv]
                set ring [file join $build effort $kit $corner ring.meas]
                set result [sutau::effort::ring [sutau::spice::read_cache $ring {}] $tau $p_inv $ring]
                lappend rings [join [list $kit $corner [dict get [sutau::kits::corner $corner] temperature] \
                    [format %.3f $tau] [format %.4f $p_inv] [format %.2f [dict get $result period]] \
                    [format %.2f [dict get $result model]] [format %.3f [dict get $result error]]] ,]
            }
            sutau::util::write_atomic $ring_csv [join $rings \n]\n
            sutau::util::write_atomic $params [sutau::effort::csv $rows]
        }
        bench {
            # Class worst held-out errors at the sign-off corner, as name = number
            sutau::util::arguments {kit build}
            set corner [sutau::util::signoff_corner]
            set fitted [fit_group $build $kit $corner [chained_cells $build $kit $corner] 1]
            set worst [sutau::effort::class_worst $fitted]
            dict for {class cells} $sutau::effort::classes {
                if {![dict exists $worst $class]} {
                    error "no arc of class $class was fitted for $kit $corner"
                }
                puts "${class}_pct = [format %.3f [expr {abs([dict get $worst $class])}]]"
            }
        }
        check {
            # check PARAMS RING_CSV PENDING KIT...
            lassign $argv params ring_csv pending
            set kits [lrange $argv 3 end]
            set problems [sutau::effort::problems [sutau::effort::read_csv $params] [sutau::effort::read_rings $ring_csv] \
                [sutau::kits::pending $pending] $kits {tt_025C_1v80 tt_060C_1v80}]
            if {[llength $problems]} {
                error "effort model: [join $problems {; }]"
            }
            puts "effort model: ring oscillators, classes and temperature rule hold for [join $kits {, }]"
        }
        default {
            error "usage: effort.tcl fit|bench|check ..."
        }
    }
}
