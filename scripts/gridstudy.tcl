lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Midpoint study of one cell's grid, from its largest-load row. With START,
# a grid file (templates/grids.tcl, or the .study row of a study run beside
# this one) and the flavour and corner of its row, that row's grid is tried
# first under the reuse rule.
proc start_grid {path flavour kit corner cell} {
    if {[file extension $path] ne ".study"} {
        return [sutau::deck::grid $flavour $kit $corner $cell $path]
    }
    set fields [string trim [sutau::util::read_file $path]]
    if {[llength $fields] != 13 || [lrange $fields 0 3] ne [list $flavour $kit $corner $cell]} {
        error "$path: garbled study row, not of $flavour $kit $corner $cell"
    }
    return [dict create slews [lindex $fields 4] loads [lindex $fields 5]]
}

sutau::util::main {
    set start {}
    set from -
    if {[llength $argv] == 11} {
        lassign [lrange $argv 8 end] path start_flavour start_corner
        set argv [lrange $argv 0 7]
        set from $start_flavour/$start_corner
    }
    sutau::util::arguments {flavour kit corner cell netlist header row output}
    if {$from ne "-"} {
        set start [start_grid $path $start_flavour $kit $start_corner $cell]
    }
    set fields [string trim [sutau::util::read_file $row]]
    if {[llength $fields] != 7 || [lrange $fields 0 3] ne [list $flavour $kit $corner $cell]} {
        error "$row: garbled largest-load row '$fields'"
    }
    set base [sutau::gridstudy::base [lindex $fields 4]]
    set folder [file join [file dirname $output] $cell.rounds]
    set cache [file join $sutau::root build cache]
    set study [sutau::gridstudy::study $flavour $kit $corner $cell $netlist [sutau::header::load $header] $base $folder $cache $start]
    set shares [lmap name {greatest first start} {
        set value [dict get $study $name]
        expr {$value eq "-" ? "-" : [format %.3f $value]}
    }]
    set grid [dict get $study grid]
    sutau::util::write_atomic $output [list $flavour $kit $corner $cell [dict get $grid slews] [dict get $grid loads] \
        [dict get $study rounds] {*}[lrange $shares 0 1] $from [lindex $shares 2] \
        [dict get $study transients] [format %.1f [dict get $study seconds]]]\n
}
