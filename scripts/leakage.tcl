lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    set kind [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $kind {
        params {
            # The standby model from every cell's leakage states
            set output [lindex $argv 0]
            set rows {}
            foreach path [lrange $argv 1 end] {
                lappend rows {*}[sutau::leakage::read_csv $path]
            }
            sutau::util::write_atomic $output [sutau::leakage::model_csv [sutau::leakage::model $rows]]
        }
        check {
            # I_leak must rise with temperature in every kit, or stand on the list
            sutau::util::arguments {params pending flavour first second}
            set rows [sutau::paths::read_csv $params [sutau::leakage::model_columns]]
            lassign [sutau::leakage::temperature_problems $rows [sutau::kits::pending $pending] $flavour $first $second] wrong listed
            foreach entry [sutau::leakage::temperature_rise $rows $flavour $first $second] {
                lassign $entry kit low high
                puts [format "%s I_leak %.4g A at %s, %.4g A at %s" $kit $low $first $high $second]
            }
            foreach text $listed {
                puts "listed miss: $text"
            }
            if {[llength $wrong]} {
                error [join $wrong \n]
            }
        }
        default {
            error "usage: leakage.tcl params|check ..."
        }
    }
}
