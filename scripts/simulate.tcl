lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    sutau::util::arguments {deck folder cache output}
    lassign [sutau::spice::simulate $deck $folder $cache] values source
    puts "$deck: [dict size $values] measurements from $source"
    sutau::spice::write_cache $output $values
}
