lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    lassign $argv flavour kit corner header output
    set files [lrange $argv 5 end]
    if {[llength $files] == 0} {
        error "usage: merge.tcl flavour kit corner header output cell.lib..."
    }
    set pairs {}
    foreach path $files {
        lappend pairs [file rootname [file tail $path]] $path
    }
    # The library takes the name of its file, the first release's or the
    # drive variants' of this flavour, kit and corner
    set name [file rootname [file tail $output]]
    if {$name ni [list [sutau::liberty::library_name $flavour $kit $corner] [sutau::liberty::library_name $flavour $kit $corner drives]]} {
        error "$output is no library name of $flavour $kit $corner"
    }
    set slews [sutau::liberty::library_slews $flavour $kit $corner [dict keys $pairs]]
    set generator "Written by scripts/merge.tcl (make merge) from Sutau's per-cell Liberty; do not edit."
    sutau::util::write_atomic $output [sutau::liberty::merge $name [sutau::header::load $header] $corner $generator $kit $slews $pairs]
}
