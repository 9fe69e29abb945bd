lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# The states and edges that the arc deck left out, run on the rest of the
# grid, and every table of the pruned arcs against the full-state arcs
proc check {flavour kit corner cell netlist header probe measurements output} {
    set header [sutau::header::load $header]
    set grid [sutau::deck::grid $flavour $kit $corner $cell]
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    lassign [sutau::liberty::pruned_values $cell $grid $probe $measurements] values kept
    set left [sutau::statecheck::complement $kept]
    set full $values
    if {[sutau::statecheck::count $left]} {
        set folder [file join [file dirname $output] $cell]
        set deck [file join $folder left.sp]
        sutau::util::write_atomic $deck [sutau::deck::text $cell $kit $corner $flavour $netlist $header $grid \
            omit [sutau::states::probe_points $grid] edges $left]
        lassign [sutau::spice::simulate $deck [file join $folder run] [file join $sutau::root build cache]] extra
        dict for {name value} $extra {
            if {[dict exists $full $name]} {
                error "$deck: $name was measured by the arc deck too"
            }
            dict set full $name $value
        }
    }
    set pruned [sutau::liberty::arcs $cell $values $grid $header $vdd $measurements $kept]
    set reference [sutau::liberty::arcs $cell $full $grid $header $vdd "$measurements with every state"]
    set rows [sutau::statecheck::compare [list $flavour $kit $corner $cell] $pruned $reference]
    sutau::util::write_atomic $output [sutau::statecheck::csv $rows [llength [sutau::cells::runs $cell]] $kept]
}

sutau::util::main {
    set mode [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $mode {
        check {
            sutau::util::arguments {flavour kit corner cell netlist header probe measurements output}
            check $flavour $kit $corner $cell $netlist $header $probe $measurements $output
        }
        report {
            lassign [sutau::statecheck::report [lrange $argv 1 end]] text misses
            sutau::util::write_atomic [lindex $argv 0] $text
            if {$misses} {
                error "$misses pruned table values lie outside the bound; see [lindex $argv 0]"
            }
        }
        default {
            error "usage: statecheck.tcl check|report ..."
        }
    }
}
