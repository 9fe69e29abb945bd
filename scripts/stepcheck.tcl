lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Step benchmark of one cell: every figure at the corners and middle of its grid
sutau::util::main {
    sutau::util::arguments {flavour kit corner cell netlist header output}
    set grid [sutau::deck::grid $flavour $kit $corner $cell]
    set folder [file join [file dirname $output] $cell]
    set cache [file join $sutau::root build cache]
    lassign [sutau::stepcheck::run $flavour $kit $corner $cell $netlist [sutau::header::load $header] $grid $folder $cache] \
        reference rows
    set lines [list "flavour,kit,cell,corner,point,divisor,reference_divisor,figure,value_ps,reference_ps,difference_pct,difference_ps,pass"]
    foreach row $rows {
        lassign $row divisor name value settled percent picoseconds pass
        regexp {_(\d+)_(\d+)$} $name -> slew_index load_index
        lappend lines [join [list $flavour $kit $cell $corner [sutau::stepcheck::place $slew_index $load_index $grid] $divisor $reference $name \
            [format %.4f [expr {$value * 1e12}]] [format %.4f [expr {$settled * 1e12}]] \
            [format %.4f $percent] [format %.4f $picoseconds] $pass] ,]
    }
    sutau::util::write_atomic $output [join $lines \n]\n
}
