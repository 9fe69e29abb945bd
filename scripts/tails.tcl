lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Settle study of one cell: every run and point with a long tail, doubled
# when an output has not settled, and the tail the cell needs
proc study {flavour kit corner cell netlist header output} {
    set header [sutau::header::load $header]
    set grid [sutau::deck::grid $flavour $kit $corner $cell]
    set drive [sutau::deck::drive $grid]
    set length [sutau::waveform::length [sutau::waveform::shape $kit]]
    set folder [file join [file dirname $output] $cell]
    set cache [file join $sutau::root build cache]
    set tail $sutau::deck::settle_tail
    for {set rerun 0} {$rerun <= $sutau::deck::settle_reruns} {incr rerun} {
        set deck [file join $folder study_$rerun.sp]
        sutau::util::write_atomic $deck [sutau::deck::text $cell $kit $corner $flavour $netlist $header $grid \
            tail $tail study 1]
        if {![catch {sutau::spice::simulate $deck [file join $folder run_$rerun] $cache} result]} {
            set needed [sutau::deck::needed_tail $cell $grid $header [lindex $result 0] $drive $length $deck]
            sutau::util::write_atomic $output [format "%s %s %s %s %.3f %.3f %d\n" $flavour $kit $corner $cell \
                [expr {$needed * 1e9}] [expr {$tail * 1e9}] $rerun]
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
            sutau::util::write_atomic [lindex $argv 0] [sutau::deck::tails_text [lrange $argv 1 end]]
        }
        default {
            error "usage: tails.tcl study|write ..."
        }
    }
}
