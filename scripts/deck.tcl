lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    set kind [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $kind {
        probe {
            sutau::util::arguments {flavour kit corner cell netlist header output}
            set grid [sutau::deck::grid $flavour $kit $corner $cell]
            set text [sutau::deck::text $cell $kit $corner $flavour $netlist [sutau::header::load $header] $grid \
                points [sutau::states::probe_points $grid]]
        }
        arc {
            sutau::util::arguments {flavour kit corner cell netlist header probe output}
            set grid [sutau::deck::grid $flavour $kit $corner $cell]
            set kept [sutau::states::kept $cell [sutau::spice::read_cache $probe {}] $grid $probe]
            set text [sutau::deck::text $cell $kit $corner $flavour $netlist [sutau::header::load $header] $grid \
                omit [sutau::states::probe_points $grid] edges $kept]
        }
        capacitance {
            sutau::util::arguments {flavour kit corner cell netlist driver header output}
            set grid [sutau::deck::grid $flavour $kit $corner $cell]
            set text [sutau::deck::capacitance_text $cell $kit $corner $flavour $netlist $driver [sutau::header::load $header] $grid]
        }
        leakage {
            sutau::util::arguments {flavour kit corner cell netlist output}
            set text [sutau::deck::leakage_text $cell $kit $corner $flavour $netlist]
        }
        default {
            error "usage: deck.tcl probe|arc|capacitance|leakage ..."
        }
    }
    sutau::util::write_atomic $output $text
}
