lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# The largest load of a cell is where its slowest output edge, driven by the
# fastest slew of the grid, reaches the table slew limit. Transition time is
# close to linear in load, so a secant search settles in a few runs.
sutau::util::main {
    sutau::util::arguments {flavour kit corner cell netlist header output}
    set header [sutau::header::load $header]
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    set limit $sutau::deck::table_slew_limit
    set slew 0.01
    set folder [file join [file dirname $output] $cell]
    set cache [file join $sutau::root build cache]

    set worst {}
    proc transition {load} {
        upvar flavour flavour kit kit corner corner cell cell netlist netlist header header vdd vdd slew slew folder folder cache cache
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

    set low 0.01
    set high 0.05
    set low_value [transition $low]
    set high_value [transition $high]
    set runs 2
    while {abs($high_value - $limit) > 0.002 * $limit} {
        if {[incr runs] > 12} {
            error "$kit $cell: the largest load did not settle in 12 runs (last $high pF, $high_value ns)"
        }
        if {$high_value == $low_value} {
            error "$kit $cell: transition does not change with load"
        }
        set next [expr {$high + ($limit - $high_value) * ($high - $low) / ($high_value - $low_value)}]
        if {$next <= 0} {
            set next [expr {$high / 2}]
        }
        set low $high
        set low_value $high_value
        set high $next
        set high_value [transition $high]
    }
    set largest [format %.4g $high]
    sutau::util::write_atomic $output "$flavour $kit $corner $cell $largest $high_value $runs\n"
}
