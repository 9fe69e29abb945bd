package require tcltest
namespace import ::tcltest::*
package require sutau

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.models.[pid]]
configure -tmpdir $scratch
file mkdir $scratch

set grid {slews {0.3 1.5} loads {0.001 0.01}}

# Measurements of the inv_1 deck with one model load, in its own run folder
proc measured {kit load} {
    set folder [file join $::scratch $kit $load]
    set netlist [file join $::scratch $kit inv_1.spice]
    if {![file exists $netlist]} {
        sutau::netlist::write $kit inv_1 $netlist
    }
    set text [sutau::deck::text inv_1 $kit tt_025C_1v80 plain $netlist [sutau::header::read $kit] $::grid load $load tail 0.6e-9]
    set deck [file join $folder inv_1.sp]
    sutau::util::write_atomic $deck $text
    return [sutau::spice::parse [sutau::spice::run $deck $folder] [sutau::spice::expected_names $text] $deck]
}

# Printed values that differ between the FET files and the whole section
proc differences {kit} {
    set fet [measured $kit fet]
    set section [measured $kit section]
    set found {}
    dict for {name value} $fet {
        if {[dict get $section $name] ne $value} {
            lappend found "$name $value [dict get $section $name]"
        }
    }
    return [list [dict size $fet] [dict size $section] $found]
}

test models-1.0 {the two decks differ only in their model lines} {
    set netlist [file join $scratch inv_1.spice]
    sutau::netlist::write hd inv_1 $netlist
    set header [sutau::header::read hd]
    set fet [split [sutau::deck::text inv_1 hd tt_025C_1v80 plain $netlist $header $grid tail 0.6e-9] \n]
    set section [split [sutau::deck::text inv_1 hd tt_025C_1v80 plain $netlist $header $grid load section tail 0.6e-9] \n]
    list [llength [lsearch -all -inline -regexp $fet {^\.include .*/continuous/}]] \
        [lsearch -all -inline -regexp $section {^\.lib }] \
        [expr {[lsearch -all -inline -regexp -not $fet {^\.include .*/continuous/}] eq [lsearch -all -inline -regexp -not $section {^\.lib }]}]
} [list 5 [list ".lib [file join [sutau::deck::model_folder] sky130.lib.spice] tt"] 1]

test models-1.1 {hd inv_1: the FET files give the whole tt section's figures} {
    differences hd
} {24 24 {}}

test models-1.2 {hdll inv_1: the FET files give the whole tt section's figures} {
    differences hdll
} {24 24 {}}

file delete -force $scratch
cleanupTests
