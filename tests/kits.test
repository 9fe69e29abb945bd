package require tcltest
namespace import ::tcltest::*
package require sutau

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.kits.[pid]]
configure -tmpdir $scratch

proc gds_record {record type {payload ""}} {
    return [binary format SucucuA* [expr {4 + [string length $payload]}] $record $type $payload]
}

proc write_binary {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

# NAMES, VIEWS, CORNERS

test kits-1.1 {the two kits} {
    sutau::kits::names
} {hd hdll}

test kits-1.2 {an unknown kit is refused} -body {
    sutau::kits::library nokit
} -returnCodes error -result {no kit nokit on this machine (kits: hd hdll)}

test kits-1.3 {library and cell names} {
    list [sutau::kits::library hd] [sutau::kits::cell hdll inv_1]
} {sky130_fd_sc_hd sky130_fd_sc_hdll__inv_1}

test kits-1.4 {views under PDK_ROOT} {
    set root [file normalize $::env(PDK_ROOT)]
    list [string map [list $root ROOT] [sutau::kits::view hd netlist]] \
        [string map [list $root ROOT] [sutau::kits::view hdll liberty]] \
        [sutau::kits::netlist_format hd] [sutau::kits::netlist_format hdll]
} {ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz spice cdl}

test kits-1.5 {every view of both kits exists} {
    set absent {}
    foreach kit {hd hdll} {
        foreach view {netlist gds lef liberty} {
            if {![file readable [sutau::kits::view $kit $view]]} {
                lappend absent $kit/$view
            }
        }
    }
    set absent
} {}

test kits-1.6 {an unknown view is refused} -body {
    sutau::kits::view hd verilog
} -returnCodes error -result {no view verilog (views: netlist gds lef liberty)}

test kits-1.7 {views need PDK_ROOT} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    sutau::kits::view hd lef
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test kits-1.8 {corners} {
    list [sutau::kits::corner tt_025C_1v80] [dict get [sutau::kits::corner tt_060C_1v80] temperature]
} {{process tt vdd 1.8 temperature 25} 60}

test kits-1.9 {an unknown corner is refused} -body {
    sutau::kits::corner tt_100C_1v80
} -returnCodes error -match glob -result {no corner tt_100C_1v80 *}

# GDS

test kits-2.1 {structure names, NUL padding stripped} {
    set path [write_binary [file join $scratch small.gds] [join [list \
        [gds_record 0x00 0x02 [binary format S 600]] \
        [gds_record 0x05 0x02 [string repeat \x00 24]] \
        [gds_record 0x06 0x06 cell_a] [gds_record 0x07 0x00] \
        [gds_record 0x05 0x02 [string repeat \x00 24]] \
        [gds_record 0x06 0x06 cell_b1\x00] [gds_record 0x07 0x00] \
        [gds_record 0x04 0x00] [string repeat \x00 16]] ""]]
    sutau::kits::gds_structures $path
} {cell_a cell_b1}

test kits-2.2 {a truncated GDS fails} -body {
    sutau::kits::gds_structures [write_binary [file join $scratch cut.gds] \x00\x06\x00\x02\x02]
} -returnCodes error -match glob -result {*cut.gds: bad GDS record of length 6 at byte 0}

test kits-2.3 {a GDS cut on a record boundary fails} -body {
    sutau::kits::gds_structures [write_binary [file join $scratch boundary.gds] \
        [gds_record 0x00 0x02 [binary format S 600]][gds_record 0x06 0x06 cell_a]]
} -returnCodes error -match glob -result {*boundary.gds: GDS ends at byte 16 without ENDLIB (truncated)}

test kits-2.4 {a record shorter than its header fails} -body {
    sutau::kits::gds_structures [write_binary [file join $scratch short.gds] \
        [gds_record 0x00 0x02 [binary format S 600]]\x00\x03\x06\x06abcd]
} -returnCodes error -match glob -result {*short.gds: bad GDS record of length 3 at byte 6}

test kits-2.5 {a file that is not GDS fails} -body {
    sutau::kits::gds_structures [file join $cases names.spice]
} -returnCodes error -match glob -result {*names.spice: *}

test kits-2.6 {a missing GDS fails} -body {
    sutau::kits::gds_structures [file join $scratch absent.gds]
} -returnCodes error -match glob -result {cannot read *absent.gds}

# LEF

test kits-3.1 {inv_1 of hd is 1.38 by 2.72} {
    lassign [dict get [sutau::kits::lef_sizes [sutau::kits::view hd lef]] sky130_fd_sc_hd__inv_1] width height
    list [expr {$width == 1.38}] [expr {$height == 2.72}]
} {1 1}

test kits-3.2 {property definitions are not macros} {
    sutau::kits::lef_sizes [file join $cases properties.lef]
} {case_inv {1.380 2.720} case_nand {2.300 2.720}}

test kits-3.3 {a macro without SIZE fails} -body {
    sutau::kits::lef_sizes [file join $cases no_size.lef]
} -returnCodes error -match glob -result {*no_size.lef: macro case_unsized has no SIZE}

test kits-3.4 {a garbled SIZE fails} -body {
    sutau::kits::lef_sizes [file join $cases garbled_size.lef]
} -returnCodes error -match glob -result {*garbled_size.lef line 2: garbled SIZE of macro case_inv: *}

# NETLIST NAMES

test kits-4.1 {subcircuit keywords in any case} {
    sutau::kits::subckt_names [file join $cases names.spice]
} {case_lower case_upper case_indented}

test kits-4.2 {a missing netlist fails} -body {
    sutau::kits::subckt_names [file join $cases absent.spice]
} -returnCodes error -match glob -result {cannot read *absent.spice}

# TWINS

test kits-5.1 {three twins present in both kits} {
    set out [file join $scratch twins.txt]
    set usable [sutau::kits::twins {inv_1 nand2_1 a21oi_1} {hd hdll} [file join $cases pending_twins] $out]
    list $usable [sutau::util::read_file $out] [expr {[sutau::kits::usable $out] eq $usable}]
} {{hd {inv_1 nand2_1 a21oi_1} hdll {inv_1 nand2_1 a21oi_1}} {hd inv_1 ok
hd nand2_1 ok
hd a21oi_1 ok
hdll inv_1 ok
hdll nand2_1 ok
hdll a21oi_1 ok
} 1}

test kits-5.2 {a missing twin on the pending list is left out} {
    set out [file join $scratch listed.txt]
    set usable [sutau::kits::twins {inv_1 nocell_1} hd [file join $cases pending_twins] $out]
    list $usable [sutau::util::read_file $out]
} {{hd inv_1} {hd inv_1 ok
hd nocell_1 missing netlist gds lef
}}

test kits-5.3 {a missing twin not on the pending list fails and writes nothing} -body {
    set out [file join $scratch unlisted.txt]
    sutau::util::write_atomic $out "hd inv_1 ok\n"
    list [catch {sutau::kits::twins {inv_1 nocell_2} hd [file join $cases pending_twins] $out} message] \
        $message [file exists $out]
} -match glob -result {1 {missing twins not on *pending_twins: hd/nocell_2 (missing netlist gds lef)} 0}

test kits-5.4 {a missing pending file fails} -body {
    sutau::kits::twins inv_1 hd [file join $cases absent_pending] [file join $scratch never.txt]
} -returnCodes error -match glob -result {cannot read *absent_pending}

test kits-5.5 {a pending row without a reason fails} -body {
    sutau::kits::twins inv_1 hd [file join $cases pending_garbled] [file join $scratch never.txt]
} -returnCodes error -match glob -result {*pending_garbled line 1: pending row without a reason: *}

test kits-5.6 {twins of nokit fail} -body {
    sutau::kits::twins inv_1 {hd nokit} [file join $cases pending_twins] [file join $scratch never.txt]
} -returnCodes error -result {no kit nokit on this machine (kits: hd hdll)}

test kits-5.7 {a garbled twins line fails} -body {
    sutau::kits::usable [file join $cases twins_garbled.txt]
} -returnCodes error -match glob -result {*twins_garbled.txt line 2: garbled twin line: hd nand2_1 absent gds}

test kits-5.8 {an unknown view in a twins line fails} -body {
    sutau::kits::usable [file join $cases twins_bad_view.txt]
} -returnCodes error -match glob -result {*twins_bad_view.txt line 2: garbled twin line: *}

test kits-5.9 {a kit whose cells are all missing stays in the dict} {
    set path [makeFile "hd inv_1 ok\nhdll inv_1 missing gds" twins_partial.txt]
    sutau::kits::usable $path
} {hd inv_1 hdll {}}

file delete -force $scratch
cleanupTests
