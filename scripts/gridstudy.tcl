lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Midpoint study of one cell's grid, from its largest-load row
sutau::util::main {
    sutau::util::arguments {flavour kit corner cell netlist header row output}
    set fields [string trim [sutau::util::read_file $row]]
    if {[llength $fields] != 7 || [lrange $fields 0 3] ne [list $flavour $kit $corner $cell]} {
        error "$row: garbled largest-load row '$fields'"
    }
    set base [sutau::gridstudy::base [lindex $fields 4]]
    set folder [file join [file dirname $output] $cell.rounds]
    set cache [file join $sutau::root build cache]
    lassign [sutau::gridstudy::study $flavour $kit $corner $cell $netlist [sutau::header::load $header] $base $folder $cache] \
        grid rounds greatest first
    sutau::util::write_atomic $output [list $flavour $kit $corner $cell [dict get $grid slews] [dict get $grid loads] \
        $rounds [format %.3f $greatest] [format %.3f $first]]\n
}
