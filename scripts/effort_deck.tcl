lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    set kind [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $kind {
        chains {
            sutau::util::arguments {kit corner cell header build output}
            set header [sutau::header::load $header]
            set sources [dict create $cell [sutau::liberty::cell_source $build $kit $corner $cell $header]]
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
            set source [sutau::liberty::cell_source $build $kit $corner inv_1 $header]
            set arc [lindex [dict get $source arcs] 0]
            set estimate [sutau::effort::estimate $arc [dict get $source grid] $header [dict get $source capacitances A rise]]
            sutau::util::write_atomic $output [sutau::effort::ring_text $kit $corner [dict get $source netlist] $estimate]
        }
        default {
            error "usage: effort_deck.tcl chains|ring ..."
        }
    }
}
