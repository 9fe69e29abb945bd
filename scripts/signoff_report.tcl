lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    set commit ""
    if {[lindex $argv 0] eq "-commit"} {
        set argv [lassign $argv - commit]
    }
    # The plain configurations' scope, as make signoff ran them
    while {[lindex $argv 0] eq "-D"} {
        set argv [lassign $argv - setting]
        if {![regexp {^(\w+)=(.*)$} $setting -> name value]} {
            error "cannot read the setting '$setting'"
        }
        dict set sutau::signoff::variables $name $value
    }
    if {[llength $argv] < 3 || $commit eq "-commit"} {
        error "usage: signoff_report.tcl ?-commit ID? ?-D NAME=VALUE ...? OUTPUT BUILD CONFIG..."
    }
    set argv [lassign $argv output build]
    set root [file dirname [file dirname [file normalize [info script]]]]

    # A report written later from an older build names that build's commit
    set run [sutau::report::commit $root]
    if {$commit ne ""} {
        set run "commit $commit, as given to the generator, which ran on $run"
    }
    sutau::util::write_atomic $output [sutau::signoff::report $root $build $argv $run]
}
