lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    sutau::util::arguments {flavour kit corner cell netlist header output}
    set header [sutau::header::load $header]
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    set limit $sutau::deck::table_slew_limit
    set slew 0.01
    set folder [file join [file dirname $output] $cell]
    set cache [file join $sutau::root build cache]

    proc transition {load} {
        global flavour kit corner cell netlist header vdd slew folder cache
        set grid [dict create slews [list $slew] loads [list $load]]
        set deck [file join $folder [format "load_%.6g.sp" $load]]
        sutau::util::write_atomic $deck [sutau::deck::text $cell $kit $corner $flavour $netlist $header $grid drive {}]
        lassign [sutau::spice::simulate $deck $folder $cache] values
        set largest 0
        foreach arc [sutau::liberty::arcs $cell $values $grid $header $vdd $deck] {
            foreach table {rise_transition fall_transition} {
                set largest [expr {max($largest, [lindex [dict get $arc $table] 0 0])}]
            }
        }
        return $largest
    }

    lassign [sutau::deck::largest_load transition $limit] high high_value runs
    set largest [format %.4g $high]
    sutau::util::write_atomic $output "$flavour $kit $corner $cell $largest $high_value $runs\n"
}
