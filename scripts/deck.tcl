lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    sutau::util::arguments {flavour kit corner cell netlist header output}
    set grid [sutau::deck::grid $flavour $kit $corner $cell]
    set text [sutau::deck::text $cell $kit $corner $flavour $netlist [sutau::header::load $header] $grid]
    sutau::util::write_atomic $output $text
}
