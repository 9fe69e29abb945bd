lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    sutau::util::arguments {deck folder cache output}
    if {[file extension $output] ne ".meas"} {
        error "$output: the output must end in .meas"
    }
    lassign [sutau::spice::simulate $deck $folder $cache] values source cost
    puts "$deck: [dict size $values] measurements and [dict get $cost transients] transients from $source"
    sutau::spice::write_cache [file rootname $output].cost $cost
    sutau::spice::write_cache $output $values
}
