lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    sutau::util::arguments {flavour kit corner cell probe measurements capacitance_measurements leakage_measurements header output}
    set header [sutau::header::load $header]
    set grid [sutau::deck::grid $flavour $kit $corner $cell]
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    lassign [sutau::liberty::pruned_values $cell $grid $probe $measurements] values kept
    set arcs [sutau::liberty::arcs $cell $values $grid $header $vdd $measurements $kept]
    # A study build may write the libraries by another definition
    if {[info exists ::env(SUTAU_CAPACITANCE)]} {
        set sutau::liberty::definition $::env(SUTAU_CAPACITANCE)
    }
    set capacitances [sutau::liberty::capacitances $cell [sutau::spice::read_cache $capacitance_measurements {}] $vdd $header $capacitance_measurements]
    set leakage [sutau::leakage::states $cell [sutau::spice::read_cache $leakage_measurements {}] $vdd \
        [sutau::leakage::unit [dict get $header leakage_power_unit]] $leakage_measurements]
    set area [sutau::kits::area $kit $cell]
    set name [sutau::liberty::library_name $flavour $kit $corner]
    set generator "Written by scripts/liberty.tcl (make liberty) from Sutau's own ngspice runs; do not edit."
    sutau::util::write_atomic [file rootname $output].leakage.csv [sutau::leakage::csv $flavour $kit $corner $cell $leakage $vdd]
    sutau::util::write_atomic [file rootname $output].capacitance.csv [sutau::liberty::capacitance_csv $kit $cell $capacitances]
    sutau::util::write_atomic $output [sutau::liberty::cell_library $name $header $corner $generator $kit $cell $area $grid $arcs $capacitances "" $leakage]
}
