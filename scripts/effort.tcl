lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Tables and pin capacitance of one extracted cell, for the chain estimates
proc cell_source {build kit corner cell header} {
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    set grid [sutau::deck::grid extracted $kit $corner $cell]
    set measurements [file join $build meas extracted $kit $corner $cell.meas]
    set capacitance [file join $build meas extracted $kit $corner $cell.capacitance.meas]
    set values [sutau::spice::read_cache $measurements {}]
    set states {}
    set index 0
    foreach run [sutau::cells::runs $cell] {
        lassign $run pin sense levels
        lappend states [dict create pin $pin sense $sense levels $levels \
            tables [sutau::liberty::run_tables $values $index $sense $grid $header $vdd $measurements]]
        incr index
    }
    return [dict create \
        netlist [file join $build netlists extracted $kit [sutau::kits::cell $kit $cell].spice] \
        grid $grid states $states \
        arcs [sutau::liberty::arcs $cell $values $grid $header $vdd $measurements] \
        capacitances [sutau::liberty::capacitances $cell [sutau::spice::read_cache $capacitance {}] $vdd $capacitance]]
}

proc chained_cells {build kit} {
    set path [file join $build effort $kit cells]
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
        chains {
            sutau::util::arguments {kit corner cell header build output}
            set header [sutau::header::load $header]
            set sources [dict create $cell [cell_source $build $kit $corner $cell $header]]
            set folder [file rootname $output]
            file delete -force $folder
            file mkdir $folder
            lassign [sutau::effort::chain_text $kit $corner $header $sources $folder] text circuits
            dict for {path circuit} $circuits {
                sutau::util::write_atomic $path $circuit
            }
            sutau::util::write_atomic $output $text
        }
        ring {
            sutau::util::arguments {kit corner header build output}
            set header [sutau::header::load $header]
            set source [cell_source $build $kit $corner inv_1 $header]
            set arc [lindex [dict get $source arcs] 0]
            set estimate [sutau::effort::estimate $arc [dict get $source grid] $header [dict get $source capacitances A rise]]
            sutau::util::write_atomic $output [sutau::effort::ring_text $kit $corner [dict get $source netlist] $estimate]
        }
        fit {
            # fit BUILD PARAMS RING_CSV KIT/CORNER... over the cells in BUILD/effort/KIT/cells
            set build [lindex $argv 0]
            set params [lindex $argv 1]
            set ring_csv [lindex $argv 2]
            set groups [lrange $argv 3 end]
            if {[llength $groups] == 0} {
                error "usage: effort.tcl fit build params ring_csv kit/corner..."
            }
            set rows {}
            set rings [list "kit,corner,temperature_c,tau_ps,p_inv,period_ps,model_ps,error_pct"]
            foreach group $groups {
                lassign [split $group /] kit corner
                set fitted [fit_group $build $kit $corner [chained_cells $build $kit]]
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
            if {![info exists ::env(SIGNOFF_CORNER)]} {
                error "SIGNOFF_CORNER is not set"
            }
            set corner $::env(SIGNOFF_CORNER)
            set temperature [dict get [sutau::kits::corner $corner] temperature]
            if {[info exists ::env(SIGNOFF_TEMP)] && $::env(SIGNOFF_TEMP) != $temperature} {
                error "corner $corner is at $temperature C, the sign-off corner at $::env(SIGNOFF_TEMP) C"
            }
            set fitted [fit_group $build $kit $corner [chained_cells $build $kit] 1]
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
            error "usage: effort.tcl chains|ring|fit|bench|check ..."
        }
    }
}
