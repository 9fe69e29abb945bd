lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Settle study of one cell: every run and point with a long tail, doubled
# when an output has not settled, and the window each point needs
proc study {flavour kit corner cell netlist header output} {
    set header [sutau::header::load $header]
    set grid [sutau::deck::grid $flavour $kit $corner $cell]
    set waveform [sutau::waveform::shape $kit]
    set crossings {}
    foreach point $waveform {
        dict set crossings [lindex $point 1] [lindex $point 0]
    }
    set middle [sutau::waveform::interpolate $crossings [expr {[dict get $header input_threshold_pct_rise] / 100.0}]]
    set folder [file join [file dirname $output] $cell]
    set cache [file join $sutau::root build cache]
    set tail $sutau::deck::settle_tail
    for {set rerun 0} {$rerun <= $sutau::deck::settle_reruns} {incr rerun} {
        set deck [file join $folder study_$rerun.sp]
        sutau::util::write_atomic $deck [sutau::deck::text $cell $kit $corner $flavour $netlist $header $grid \
            tail $tail study 1]
        if {![catch {sutau::spice::simulate $deck [file join $folder run_$rerun] $cache} result]} {
            set windows [sutau::deck::needed_windows $cell $grid $header [lindex $result 0] $middle $deck]
            set table [lmap row $windows {lmap window $row {format %.4f [expr {$window * 1e9}]}}]
            sutau::util::write_atomic $output [list $flavour $kit $corner $cell [format %.3f [expr {$tail * 1e9}]] $rerun $table]\n
            return
        }

        # Only an output that never entered its band calls for a longer tail
        if {![sutau::deck::unsettled $result]} {
            error $result
        }
        puts stderr "$cell: $result; doubling the tail"
        set tail [expr {2 * $tail}]
    }
    error "$flavour $kit $corner $cell did not settle with a tail of [expr {$tail / 2 * 1e9}] ns"
}

sutau::util::main {
    set mode [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $mode {
        study {
            sutau::util::arguments {flavour kit corner cell netlist header output}
            study $flavour $kit $corner $cell $netlist $header $output
        }
        write {
            # write [-keep] OUTPUT ROW...: with -keep, OUTPUT's rows of cells
            # not studied again stay
            set keep ""
            if {[lindex $argv 0] eq "-keep"} {
                set argv [lrange $argv 1 end]
                set keep [sutau::util::read_file [lindex $argv 0]]
            }
            sutau::util::write_atomic [lindex $argv 0] [sutau::deck::windows_text [lrange $argv 1 end] $keep]
        }
        default {
            error "usage: windows.tcl study|write ..."
        }
    }
}
