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
        default {
            error "usage: effort_deck.tcl chains|ring ..."
        }
    }
}
