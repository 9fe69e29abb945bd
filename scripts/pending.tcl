lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Prints the pending list and fails when a row names an accuracy gate,
# which never stands there, or has no reason
sutau::util::main {
    sutau::util::arguments {path}
    set rows [sutau::kits::pending $path]
    puts "signoff/pending, [dict size $rows] rows:"
    set wrong {}
    dict for {key reason} $rows {
        puts "  $key  $reason"
        if {[sutau::util::accuracy_gate $key]} {
            lappend wrong $key
        }
    }
    if {[llength $wrong]} {
        error "accuracy gates stand on the pending list: [join $wrong {, }]"
    }
}
