lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Usage: default_mapping.tcl DESIGN TOP SDC PENDING FOLDER LIBRARY...
sutau::util::main {
    if {[llength $argv] < 6} {
        error "usage: [file tail $argv0] design top sdc pending folder library..."
    }
    set libraries [lassign $argv design top sdc pending folder]
    set rows [sutau::kits::pending $pending]

    # MAPPING AND TIMING
    set results {}
    set lines [list [join {configuration corner library outcome detail} ,]]
    foreach liberty $libraries {
        set key [sutau::map::default_key $liberty]
        if {[dict exists $results $key]} {
            error "two libraries of $key"
        }
        set result [sutau::map::default_mapping $liberty $design $top $sdc [file join $folder [string map {/ _} $key]]]
        dict set results $key $result
        lassign $result outcome detail
        if {$outcome eq "pass"} {
            puts "default mapping $key: pass, latest arrival $detail ns"
        } else {
            puts "default mapping $key: fail, $detail"
        }
        lappend lines [join [list {*}[split $key /] [file tail $liberty] $outcome [string map {, ";"} $detail]] ,]
    }
    sutau::util::write_atomic [file join $folder results.csv] [join $lines \n]\n

    # PENDING LIST
    lassign [sutau::map::default_outcome $results $rows] problems misses
    foreach miss $misses {
        puts "listed miss $miss"
    }
    if {[llength $problems] > 0} {
        error "default mapping: [join $problems "\n"]"
    }
}
