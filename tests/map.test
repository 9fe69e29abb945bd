package require tcltest
namespace import ::tcltest::*
package require sutau

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases map]
set build [file join $root build]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.map.[pid]]
configure -tmpdir $scratch

proc case {name} {
    return [sutau::util::read_file [file join $::cases $name]]
}

# Spoilt copies of the complete netlist
proc spoilt {kind} {
    set text [case complete.v]
    switch -- $kind {
        internal_cell {set edit {"sky130_fd_sc_hd__inv_2 stage_x2" "\\$_NOT_ _5_"}}
        expression {set edit {"  assign y = { _0_, n9 };" "  assign y = { _0_, n9 };\n  assign n1 = ~a;"}}
        garbled {set edit {"    .Y(n5)\n" "    .Y(n5)\n  sky130_fd_sc_hd__inv_1 lost\n"}}
    }
    set spoilt [string map $edit $text]
    if {$spoilt eq $text} {
        error "no $kind edit made"
    }
    return $spoilt
}

proc library {} {
    return [sutau::map::liberty_cells [case cells.lib] cells.lib]
}

# A copy of a Liberty file without one cell group, cut at its braces
proc without_cell {text cell} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "no cell $cell"
    }
    set depth 0
    for {set index [string first "\{" $text $start]} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string replace $text $start $index]
                }
            }
        }
    }
    error "cell $cell does not close"
}

proc map_onto {liberty kit folder {design boundary}} {
    set netlist [file join $folder $design.v]
    set ::env(TMPDIR) /tmp
    exec yosys -q -l [file join $folder $design.log] -c [file join $::root scripts map.tcl] -- $liberty $kit \
        [file join $::root designs $design] $netlist
    return $netlist
}

# LIBRARY CELLS

test map-1.1 {cell names are read quoted and bare} {
    llength [library]
} 11

test map-1.2 {a Liberty file without a cell group fails} -body {
    sutau::map::liberty_cells "library (x) { }" empty.lib
} -returnCodes error -result {empty.lib holds no cell group}

# NETLIST INSTANCES

test map-2.1 {instances of a mapped netlist are counted by type} {
    set counts [sutau::map::instances [case complete.v] complete.v]
    list [dict size $counts] [dict get $counts sky130_fd_sc_hd__mux2i_1]
} {11 1}

test map-2.2 {a Yosys internal cell is counted under its own name} {
    dict get [sutau::map::instances [spoilt internal_cell] internal_cell.v] {$_NOT_}
} 1

test map-2.3 {an assignment with an operator is unmapped logic} -body {
    sutau::map::instances [spoilt expression] expression.v
} -returnCodes error -result {expression.v: unmapped logic in 'assign n1 = ~a'}

test map-2.8 {an operator inside a concatenation is unmapped logic} -body {
    sutau::map::instances [string map {"{ _0_, n9 }" "{ _0_, ~n9 }"} [case complete.v]] concatenation.v
} -returnCodes error -result {concatenation.v: unmapped logic in 'assign y = { _0_, ~n9 }'}

test map-2.4 {a garbled instance fails} -body {
    sutau::map::instances [spoilt garbled] garbled.v
} -returnCodes error -match glob -result {garbled.v: cannot read statement 'sky130_fd_sc_hd__nor2_1 _3_ (*}

test map-2.5 {a netlist of two modules fails} -body {
    sutau::map::instances "[case complete.v]\nmodule other(a);\n  input a;\nendmodule\n" two.v
} -returnCodes error -result {two.v must hold exactly one module, not 2}

test map-2.6 {an empty netlist fails} -body {
    sutau::map::instances "" empty.v
} -returnCodes error -result {empty.v must hold exactly one module, not 0}

test map-2.7 {a missing netlist fails} -body {
    sutau::map::instances [sutau::util::read_file [file join $cases absent.v]] absent.v
} -returnCodes error -match glob -result {cannot read *absent.v}

# PROBLEMS

test map-3.1 {a complete netlist of library cells has no problem} {
    sutau::map::problems [sutau::map::instances [case complete.v] complete.v] [library] hd boundary
} {}

test map-3.2 {a mapped netlist holding $_NOT_ fails} {
    sutau::map::problems [sutau::map::instances [spoilt internal_cell] internal_cell.v] [library] hd boundary
} {{Yosys internal cell $_NOT_ (1)} {no sky130_fd_sc_hd__inv_2, which the path correlation needs}}

test map-3.3 {a cell the library does not hold is named} {
    set counts [sutau::map::instances [case complete.v] complete.v]
    sutau::map::problems $counts [lsearch -all -inline -not [library] sky130_fd_sc_hd__o22ai_1] hd boundary
} {{sky130_fd_sc_hd__o22ai_1 is not a cell of the library (1)}}

test map-3.4 {every covered cell is asked for by the kit's name} {
    set counts [sutau::map::instances [case complete.v] complete.v]
    sutau::map::problems [dict remove $counts sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nor2_1] [library] hd boundary
} {{no sky130_fd_sc_hd__inv_8, which the path correlation needs} {no sky130_fd_sc_hd__nor2_1, which the path correlation needs}}

test map-3.5 {an hd netlist lacks every covered hdll cell} {
    llength [sutau::map::problems [sutau::map::instances [case complete.v] complete.v] [library] hdll boundary]
} 11

# LIBRARY NAMES

test map-4.1 {flavour, kit and corner come from the name and folder} {
    list [sutau::map::library_key build/lib/plain/hdll/sutau_plain_sky130_fd_sc_hdll__tt_025C_1v80.lib] \
        [sutau::map::library_key build/lib/extracted/hd/sutau_sky130_fd_sc_hd__tt_060C_1v80.lib]
} {{plain hdll tt_025C_1v80} {extracted hd tt_060C_1v80}}

test map-4.2 {a library in another flavour's folder fails} -body {
    sutau::map::library_key build/lib/extracted/hd/sutau_plain_sky130_fd_sc_hd__tt_025C_1v80.lib
} -returnCodes error -result {build/lib/extracted/hd/sutau_plain_sky130_fd_sc_hd__tt_025C_1v80.lib lies in extracted/hd, not plain/hd}

test map-4.3 {a kit not on this machine fails} -body {
    sutau::map::library_key build/lib/extracted/nokit/sutau_sky130_fd_sc_nokit__tt_025C_1v80.lib
} -returnCodes error -match glob -result {no kit nokit on this machine*}

test map-4.4 {a file not named as a merged library fails} -body {
    sutau::map::library_key build/lib/extracted/hd/inv_1.lib
} -returnCodes error -result {build/lib/extracted/hd/inv_1.lib is not named as a merged library}

test map-4.5 {a variants' library has the key of its flavour, kit and corner and the set drives} {
    set path build/lib/extracted/hdll/sutau_drives_sky130_fd_sc_hdll__tt_025C_1v80.lib
    set first build/lib/extracted/hdll/sutau_sky130_fd_sc_hdll__tt_025C_1v80.lib
    list [sutau::map::library_key $path] [sutau::map::library_set $path] [sutau::map::library_set $first]
} {{extracted hdll tt_025C_1v80} drives {}}

test map-4.6 {a variants' library in another flavour's folder fails} -body {
    sutau::map::library_key build/lib/extracted/hd/sutau_plain_drives_sky130_fd_sc_hd__tt_025C_1v80.lib
} -returnCodes error -result {build/lib/extracted/hd/sutau_plain_drives_sky130_fd_sc_hd__tt_025C_1v80.lib lies in extracted/hd, not plain/hd}

# EVERY LIBRARY MAPPED

proc tree {libraries netlists {design boundary}} {
    set folder [makeDirectory tree]
    file delete -force $folder
    foreach key $libraries {
        lassign $key flavour kit corner
        set name sutau_[expr {$flavour eq "plain" ? "plain_" : ""}]sky130_fd_sc_${kit}__$corner.lib
        file mkdir [file join $folder lib $flavour $kit]
        file copy [file join $::cases cells.lib] [file join $folder lib $flavour $kit $name]
    }
    foreach {key text} $netlists {
        file mkdir [file join $folder map {*}$key]
        sutau::util::write_atomic [file join $folder map {*}$key $design.v] $text
    }
    return $folder
}

# Design stems of library keys
proc stems {keys design} {
    return [lmap key $keys {join [list {*}$key $design] /}]
}

set both {{extracted hd tt_025C_1v80} {plain hd tt_025C_1v80}}

test map-5.1 {every library with its own netlist passes, with the cells counted} {
    set folder [tree $both [list {extracted hd tt_025C_1v80} [case complete.v] {plain hd tt_025C_1v80} [case complete.v]]]
    llength [sutau::map::check $folder [stems $both boundary]]
} 22

test map-5.2 {a merged library without a mapped netlist fails, named} -body {
    set folder [tree $both [list {extracted hd tt_025C_1v80} [case complete.v]]]
    sutau::map::check $folder [stems $both boundary]
} -returnCodes error -match glob -result {sutau_plain_sky130_fd_sc_hd__tt_025C_1v80.lib has no mapped netlist *map/plain/hd/tt_025C_1v80/boundary.v}

test map-5.3 {a netlist of another flavour does not stand in for a library's own} -body {
    set folder [tree $both [list {extracted hd tt_025C_1v80} [case complete.v] {plain hd tt_060C_1v80} [case complete.v]]]
    sutau::map::check $folder [stems $both boundary]
} -returnCodes error -match glob -result {sutau_plain_sky130_fd_sc_hd__tt_025C_1v80.lib has no mapped netlist *}

# A tree with the variants' library of extracted hd at 25 C beside the
# first release's, and the variants' netlist TEXT unless it is empty
proc drives_tree {text {first 1}} {
    set key {extracted hd tt_025C_1v80}
    set folder [tree [expr {$first ? [list $key] : {}}] [expr {$first ? [list $key [case complete.v]] : {}}]]
    file mkdir [file join $folder lib extracted hd] [file join $folder map {*}$key]
    file copy [file join $::cases drives.lib] [file join $folder lib extracted hd sutau_drives_sky130_fd_sc_hd__tt_025C_1v80.lib]
    if {$text ne ""} {
        sutau::util::write_atomic [file join $folder map {*}$key drives.v] $text
    }
    return $folder
}

set hd_stems {extracted/hd/tt_025C_1v80/boundary extracted/hd/tt_025C_1v80/drives}

test map-5.3a {a variants' library is checked against its own design beside the first release's, and a library of no such name fails} -body {
    set folder [drives_tree [case drives.v]]
    set rows [sutau::map::check $folder $hd_stems]
    file copy [file join $::cases cells.lib] [file join $folder lib extracted hd sutau_sizes_sky130_fd_sc_hd__tt_025C_1v80.lib]
    list [llength $rows] [lsearch -all -inline -index 3 $rows drives] [catch {sutau::map::check $folder $hd_stems} message] $message
} -match glob -result {13 {{extracted hd tt_025C_1v80 drives sky130_fd_sc_hd__a21oi_4 1} {extracted hd tt_025C_1v80 drives sky130_fd_sc_hd__nand2_2 1}} 1 {*sutau_sizes_sky130_fd_sc_hd__tt_025C_1v80.lib is not named as a merged library}}

test map-5.3b {a variants' library with no design named for it fails, named} -body {
    sutau::map::check [drives_tree [case drives.v]] extracted/hd/tt_025C_1v80/boundary
} -returnCodes error -result {sutau_drives_sky130_fd_sc_hd__tt_025C_1v80.lib has no design named to map onto it}

test map-5.3c {a variants' library without its mapped netlist fails, named} -body {
    sutau::map::check [drives_tree ""] $hd_stems
} -returnCodes error -match glob -result {sutau_drives_sky130_fd_sc_hd__tt_025C_1v80.lib has no mapped netlist *map/extracted/hd/tt_025C_1v80/drives.v}

test map-5.3d {a variants' netlist without one of its variants fails, with the variant named} -body {
    sutau::map::check [drives_tree [string map {sky130_fd_sc_hd__nand2_2 sky130_fd_sc_hd__nand2_1} [case drives.v]]] $hd_stems
} -returnCodes error -match glob -result {*drives.v: no sky130_fd_sc_hd__nand2_2, which the path correlation needs}

test map-5.3e {a variants' library without the first release's library beside it fails, named} -body {
    sutau::map::check [drives_tree [case drives.v] 0] extracted/hd/tt_025C_1v80/drives
} -returnCodes error -result {sutau_drives_sky130_fd_sc_hd__tt_025C_1v80.lib is mapped with sutau_sky130_fd_sc_hd__tt_025C_1v80.lib, which is missing}

# A tree built in the full scope and then checked in the CI scope keeps the
# full scope's variants' library, which the CI scope does not name
test map-5.3f {libraries given by the scope are judged and a library left over outside them is not} -body {
    set folder [drives_tree [case drives.v]]
    set first [file join $folder lib extracted hd sutau_sky130_fd_sc_hd__tt_025C_1v80.lib]
    list [llength [sutau::map::check $folder extracted/hd/tt_025C_1v80/boundary [list $first]]] \
        [catch {sutau::map::check $folder extracted/hd/tt_025C_1v80/boundary} message] $message
} -result {11 1 {sutau_drives_sky130_fd_sc_hd__tt_025C_1v80.lib has no design named to map onto it}}

test map-5.3g {a library given by the scope that was never written fails, named} -body {
    set folder [drives_tree [case drives.v]]
    sutau::map::check $folder extracted/hd/tt_025C_1v80/boundary [list [file join $folder lib extracted hd nokit.lib]]
} -returnCodes error -match glob -result {no merged library */lib/extracted/hd/nokit.lib}

test map-5.4 {a netlist with an internal cell fails its library} -body {
    set folder [tree {{extracted hd tt_025C_1v80}} [list {extracted hd tt_025C_1v80} [spoilt internal_cell]]]
    sutau::map::check $folder [stems {{extracted hd tt_025C_1v80}} boundary]
} -returnCodes error -match glob -result {*boundary.v: Yosys internal cell $_NOT_ (1)*}

test map-5.5 {a garbled netlist fails its library} -body {
    set folder [tree {{extracted hd tt_025C_1v80}} [list {extracted hd tt_025C_1v80} [spoilt garbled]]]
    sutau::map::check $folder [stems {{extracted hd tt_025C_1v80}} boundary]
} -returnCodes error -match glob -result {*boundary.v: cannot read statement 'sky130_fd_sc_hd__nor2_1 _3_ (*lost*}

test map-5.6 {no merged library at all fails} -body {
    sutau::map::check [tree {} {}] {}
} -returnCodes error -match glob -result {no merged library under *}

test map-5.7 {a merged library with no design named for it fails, named} -body {
    set folder [tree $both [list {extracted hd tt_025C_1v80} [case complete.v] {plain hd tt_025C_1v80} [case complete.v]]]
    sutau::map::check $folder [stems {{extracted hd tt_025C_1v80}} boundary]
} -returnCodes error -result {sutau_plain_sky130_fd_sc_hd__tt_025C_1v80.lib has no design named to map onto it}

test map-5.8 {the netlist of the design named for a library is the one checked} -body {
    set folder [tree {{plain hd tt_025C_1v80}} [list {plain hd tt_025C_1v80} [case complete.v]]]
    sutau::map::check $folder [stems {{plain hd tt_025C_1v80}} sample]
} -returnCodes error -match glob -result {sutau_plain_sky130_fd_sc_hd__tt_025C_1v80.lib has no mapped netlist *map/plain/hd/tt_025C_1v80/sample.v}

test map-5.9 {a garbled design stem fails} -body {
    sutau::map::check [tree $both {}] {plain/hd/tt_025C_1v80}
} -returnCodes error -result {plain/hd/tt_025C_1v80 is not FLAVOUR/KIT/CORNER/DESIGN}

test map-5.10 {a design that is not known fails} -body {
    sutau::map::problems [sutau::map::instances [case complete.v] complete.v] [library] hd adder
} -returnCodes error -result {no design adder (designs: boundary sample drives)}

# MAPPING BY YOSYS

set hd_library [file join $build lib extracted hd sutau_sky130_fd_sc_hd__tt_025C_1v80.lib]

test map-6.1 {the built extracted hd netlist holds every covered cell and only library cells} {
    set counts [sutau::map::instances [sutau::util::read_file [file join $build map extracted hd tt_025C_1v80 boundary.v]] boundary.v]
    sutau::map::problems $counts [sutau::map::liberty_cells [sutau::util::read_file $hd_library] $hd_library] hd boundary
} {}

test map-6.2 {a library without nor2_1 maps, and the coverage check names the cell} {
    set liberty [makeFile [without_cell [sutau::util::read_file $hd_library] sky130_fd_sc_hd__nor2_1] without_nor2.lib]
    set netlist [map_onto $liberty hd [makeDirectory without_nor2]]
    set counts [sutau::map::instances [sutau::util::read_file $netlist] $netlist]
    sutau::map::problems $counts [sutau::map::liberty_cells [sutau::util::read_file $liberty] $liberty] hd boundary
} {{no sky130_fd_sc_hd__nor2_1, which the path correlation needs}}

test map-6.3 {a library without mux2i_1 fails to map, with the cell named} -body {
    set liberty [makeFile [without_cell [sutau::util::read_file $hd_library] sky130_fd_sc_hd__mux2i_1] without_mux2i.lib]
    map_onto $liberty hd [makeDirectory without_mux2i]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__mux2i_1*}

# EQUIVALENCE

proc prove {liberty netlist {design boundary}} {
    set ::env(TMPDIR) /tmp
    set log [makeFile {} equiv.log]
    exec yosys -q -l $log -c [file join $::root scripts equiv.tcl] -- $liberty [file join $::root designs $design] $netlist
    return [regexp {SAT proof finished - no model found: SUCCESS!} [sutau::util::read_file $log]]
}

test map-7.1 {the built extracted hd netlist is equivalent to the design} {
    prove $hd_library [file join $build map extracted hd tt_025C_1v80 boundary.v]
} 1

test map-7.2 {a mapped netlist with the data pins of one mux2i swapped is not} -body {
    set text [sutau::util::read_file [file join $build map extracted hd tt_025C_1v80 boundary.v]]
    set start [string first "pad0_low_mux (" $text]
    set end [string first ");" $text $start]
    set cell [string map {.A0( .A1( .A1( .A0(} [string range $text $start $end]]
    prove $hd_library [makeFile [string replace $text $start $end $cell] swapped.v]
} -returnCodes error -match glob -result {*proof did fail*}

# SAMPLED LIBRARIES (design review V1)

# The build's plain library of KIT cut to the sampled cells
proc sampled_library {kit} {
    set path [file join $::build lib plain $kit sutau_plain_sky130_fd_sc_${kit}__tt_025C_1v80.lib]
    set text [sutau::util::read_file $path]
    foreach name [sutau::map::liberty_cells $text $path] {
        if {[sutau::kits::short_name $name] ni [dict get $sutau::map::covered sample]} {
            set text [without_cell $text $name]
        }
    }
    return [makeFile $text sampled_$kit.lib]
}

proc library_of {liberty} {
    return [sutau::map::liberty_cells [sutau::util::read_file $liberty] $liberty]
}

foreach kit {hd hdll} {
    set sampled($kit) [sampled_library $kit]
    set sample_netlist($kit) [map_onto $sampled($kit) $kit [makeDirectory sample_$kit] sample]
}

test map-11.1 {the sample design maps onto each kit's sampled library with only its cells, one of each} {
    lmap kit {hd hdll} {
        set counts [sutau::map::instances [sutau::util::read_file $sample_netlist($kit)] sample.v]
        list [llength [library_of $sampled($kit)]] [lsort -unique [dict values $counts]] \
            [sutau::map::problems $counts [library_of $sampled($kit)] $kit sample]
    }
} {{5 1 {}} {5 1 {}}}

test map-11.2 {a sample netlist holding a cell outside the sampled library fails, with the cell named} {
    set text [string map {"sky130_fd_sc_hd__nand2_1 gate" "sky130_fd_sc_hd__nor2_1 gate"} [sutau::util::read_file $sample_netlist(hd)]]
    sutau::map::problems [sutau::map::instances $text nor2.v] [library_of $sampled(hd)] hd sample
} {{sky130_fd_sc_hd__nor2_1 is not a cell of the library (1)} {no sky130_fd_sc_hd__nand2_1, which the path correlation needs}}

test map-11.3 {the boundary logic does not map onto a sampled library} -body {
    map_onto $sampled(hd) hd [makeDirectory boundary_sampled]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_*is not part of the design*}

test map-11.4 {the sample netlist of each kit is equivalent to the design} {
    lmap kit {hd hdll} {prove $sampled($kit) $sample_netlist($kit) sample}
} {1 1}

test map-11.5 {a sample netlist with the data pins of its mux2i swapped is not} -body {
    set text [sutau::util::read_file $sample_netlist(hd)]
    set start [string first "pick (" $text]
    set end [string first ");" $text $start]
    set cell [string map {.A0( .A1( .A1( .A0(} [string range $text $start $end]]
    prove $sampled(hd) [makeFile [string replace $text $start $end $cell] sample_swapped.v] sample
} -returnCodes error -match glob -result {*proof did fail*}

test map-11.6 {a sample netlist names its instances} {
    lsort [lmap cell [sutau::map::cells [sutau::util::read_file $sample_netlist(hd)] sample.v] {lindex $cell 1}]
} {drive flipper gate hold pick}

# THE VARIANTS' DESIGN

# The built variants' library of extracted hd at 25 C, whose cells the
# design is written of, mapped with the first release's library
set drives_library [file join $build lib extracted hd sutau_drives_sky130_fd_sc_hd__tt_025C_1v80.lib]
set variants [lmap name [library_of $drives_library] {sutau::kits::short_name $name}]
set drives_design [file join [makeDirectory drives_design] drives]
file mkdir $drives_design
sutau::util::write_atomic [file join $drives_design drives.v] [sutau::design::drives $variants]

proc map_design {libraries kit design netlist} {
    set ::env(TMPDIR) /tmp
    exec yosys -q -l [file rootname $netlist].log -c [file join $::root scripts map.tcl] -- $libraries $kit $design $netlist
    return $netlist
}

proc prove_design {libraries design netlist} {
    set ::env(TMPDIR) /tmp
    set log [makeFile {} equiv_design.log]
    exec yosys -q -l $log -c [file join $::root scripts equiv.tcl] -- $libraries $design $netlist
    return [regexp {SAT proof finished - no model found: SUCCESS!} [sutau::util::read_file $log]]
}

set drives_netlist [map_design [list $drives_library $hd_library] hd $drives_design [file join [makeDirectory drives_mapped] drives.v]]
set both_libraries [concat [library_of $drives_library] [library_of $hd_library]]

test map-12.1 {the variants' design maps onto the variants' library with the first release's, one instance of each variant and no other cell} {
    set counts [sutau::map::instances [sutau::util::read_file $drives_netlist] drives.v]
    list [expr {[lsort [dict keys $counts]] eq [lsort [library_of $drives_library]]}] [lsort -unique [dict values $counts]] \
        [sutau::map::problems $counts $both_libraries hd drives $variants]
} {1 1 {}}

test map-12.2 {the variants' netlist is equivalent to its design} {
    prove_design [list $drives_library $hd_library] $drives_design $drives_netlist
} 1

test map-12.3 {a variants' netlist with the data pins of its mux2i_2 swapped is not} -body {
    set text [sutau::util::read_file $drives_netlist]
    set start [string first "mux2i_2 (" $text]
    set end [string first ");" $text $start]
    set cell [string map {.A0( .A1( .A1( .A0(} [string range $text $start $end]]
    prove_design [list $drives_library $hd_library] $drives_design [makeFile [string replace $text $start $end $cell] drives_swapped.v]
} -returnCodes error -match glob -result {*proof did fail*}

test map-12.4 {a variant replaced by its _1 cell, or by a cell of neither library, is named} {
    set text [sutau::util::read_file $drives_netlist]
    list [sutau::map::problems [sutau::map::instances [string map {"sky130_fd_sc_hd__mux2i_2 " "sky130_fd_sc_hd__mux2i_1 "} $text] unit.v] \
            $both_libraries hd drives $variants] \
        [sutau::map::problems [sutau::map::instances [string map {"sky130_fd_sc_hd__mux2i_2 " "sky130_fd_sc_hd__mux2i_8 "} $text] eight.v] \
            $both_libraries hd drives $variants]
} {{{no sky130_fd_sc_hd__mux2i_2, which the path correlation needs}} {{sky130_fd_sc_hd__mux2i_8 is not a cell of the library (1)} {no sky130_fd_sc_hd__mux2i_2, which the path correlation needs}}}

test map-12.5 {the variants' design does not map onto the first release's library alone} -body {
    map_design [list $hd_library] hd $drives_design [file join [makeDirectory drives_first] drives.v]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__*_[24]*is not part of the design*}

test map-12.6 {a variants' library without a variant is a problem} {
    sutau::map::problems [sutau::map::instances [sutau::util::read_file $drives_netlist] drives.v] $both_libraries hd drives {}
} {{no variant in the variants' library}}

# FUNCTION OF THE DESIGN

test map-8.1 {the design follows its mode table at every control setting} {
    set simulation [file join [temporaryDirectory] testbench]
    exec iverilog -o $simulation [file join $root designs boundary models.v] [file join $root designs boundary boundary.v] \
        [file join $root tests cases boundary testbench.v]
    set output [exec vvp -n $simulation]
    file delete $simulation
    lindex [regexp -inline -line {^errors .*$} $output] 0
} {errors 0 of 131072}

# DEFAULT MAPPING

set sample [file join $root lib sutau_sky130_fd_sc_hd__tt_025C_1v80.lib]
set unit [file join $cases alu4.v]
set unit_sdc [file join $cases alu4.sdc]

# Cells whose function is one of their own pins
proc buffers {text} {
    set found {}
    foreach name [sutau::map::liberty_cells $text library] {
        set start [string first "cell (\"$name\")" $text]
        set next [string first "\n  cell (" $text [expr {$start + 1}]]
        set group [string range $text $start [expr {$next < 0 ? "end" : $next}]]
        if {[regexp {function\s*:\s*"\(?\s*[A-Za-z_]\w*\s*\)?"} $group]} {
            lappend found $name
        }
    }
    return $found
}

proc without_buffers {text} {
    foreach cell [buffers $text] {
        set text [without_cell $text $cell]
    }
    if {[llength [buffers $text]] > 0} {
        error "a buffer is left"
    }
    return $text
}

proc default_onto {liberty {sdc {}}} {
    if {$sdc eq ""} {
        set sdc $::unit_sdc
    }
    set folder [makeDirectory default.[file rootname [file tail $liberty]]]
    return [sutau::map::default_mapping $liberty $::unit alu4 $sdc $folder]
}

test map-9.1 {the committed hd sample maps with the default script onto its own cells and is timed} {
    lassign [default_onto $sample] outcome arrival
    set counts [sutau::map::instances [sutau::util::read_file [file join [temporaryDirectory] default.[file rootname [file tail $sample]] alu4.v]] alu4.v]
    set library [sutau::map::liberty_cells [sutau::util::read_file $sample] $sample]
    list $outcome [sutau::util::is_number $arrival] [expr {[dict size $counts] > 0}] [lmap type [dict keys $counts] {
        if {$type in $library} continue
        set type
    }]
} {pass 1 1 {}}

test map-9.2 {the sample holds exactly two buffers, buf_1 and buf_2} {
    buffers [sutau::util::read_file $sample]
} {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2}

test map-9.3 {the sample without its buffer fails, named} -body {
    default_onto [makeFile [without_buffers [sutau::util::read_file $sample]] without_buffer.lib]
} -result {fail {without_buffer.lib: yosys: ERROR: ABC failed with status B}}

test map-9.4 {a missing library fails} -body {
    default_onto [file join $cases absent.lib]
} -returnCodes error -match glob -result {cannot read *absent.lib}

test map-9.5 {a garbled library fails, named} -body {
    set text [sutau::util::read_file $sample]
    default_onto [makeFile [string range $text 0 [expr {[string first "cell (" $text] + 20}]] garbled.lib]
} -match glob -result {fail {garbled.lib: yosys: ERROR: *}}

test map-9.6 {a missing design fails} -body {
    sutau::map::default_mapping $sample [file join $cases absent.v] alu4 $unit_sdc [makeDirectory absent_design]
} -returnCodes error -match glob -result {cannot read *absent.v}

test map-9.7 {a warning from OpenSTA after the library is read fails} -body {
    set sdc [makeFile [string map {{set_output_delay 0.3 -clock virtual [all_outputs]} {}} [sutau::util::read_file $unit_sdc]] no_output_delay.sdc]
    default_onto $sample $sdc
} -match glob -result {fail {sutau_sky130_fd_sc_hd__tt_025C_1v80.lib: sta printed 'Warning: There are 6 output ports missing set_output_delay.';*}}

test map-9.8 {a constraint naming a missing port fails} -body {
    set sdc [makeFile "[sutau::util::read_file $unit_sdc]\nset_load 0.01 \[get_ports carry\]\n" missing_port.sdc]
    default_onto $sample $sdc
} -match glob -result {fail {*sta printed '*carry*}}

test map-9.9 {pending keys are named by configuration and corner} {
    list [sutau::map::default_key build/lib/plain/hdll/sutau_plain_sky130_fd_sc_hdll__tt_025C_1v80.lib] \
        [sutau::map::default_key build/lib/extracted/hd/sutau_sky130_fd_sc_hd__tt_060C_1v80.lib]
} {hdll_plain/tt_025C_1v80 hd/tt_060C_1v80}

# A stand-in for one tool, first on PATH while SCRIPT runs
proc standing_in {tool text script} {
    set folder [makeDirectory standin]
    set path [file join $folder $tool]
    sutau::util::write_atomic $path "#!/bin/sh\n$text\n"
    file attributes $path -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    set status [catch {uplevel 1 $script} result]
    set ::env(PATH) $saved
    file delete -force $folder
    return -code $status $result
}

test map-9.10 {a message from Yosys on a run that ends well fails} {
    standing_in yosys {echo "Warning: a made-up remark"} {default_onto $sample}
} {fail {sutau_sky130_fd_sc_hd__tt_025C_1v80.lib: yosys printed 'Warning: a made-up remark'}}

test map-9.11 {a Yosys run that writes no netlist fails} -body {
    standing_in yosys {exit 0} {default_onto $sample}
} -match glob -result {fail {sutau_sky130_fd_sc_hd__tt_025C_1v80.lib: yosys wrote no *alu4.v}}

test map-9.12 {an OpenSTA run that reports no path fails} {
    standing_in sta {printf 'sutau: read_verilog\nsutau: read_sdc\nsutau: check_setup\nsutau: report_checks\nsutau: done\n'} {default_onto $sample}
} {fail {sutau_sky130_fd_sc_hd__tt_025C_1v80.lib: sta timed no path}}

test map-9.13 {an OpenSTA run that stops fails} {
    standing_in sta {echo "sutau: read_verilog"; kill -SEGV $$} {default_onto $sample}
} {fail {sutau_sky130_fd_sc_hd__tt_025C_1v80.lib: sta ended on SIGSEGV: sutau: read_verilog}}

# PENDING DEFAULT MAPPING

set failed {fail {sutau_sky130_fd_sc_hdll__tt_025C_1v80.lib: yosys: ERROR: ABC failed with status B}}

test map-10.1 {a failed library with its row is a listed miss} {
    sutau::map::default_outcome [list hd/tt_025C_1v80 {pass 1.44} hdll/tt_025C_1v80 $failed] \
        {sutau:map:default:hdll/tt_025C_1v80 {no buffer}}
} {{} {{hdll/tt_025C_1v80: sutau_sky130_fd_sc_hdll__tt_025C_1v80.lib: yosys: ERROR: ABC failed with status B}}}

test map-10.2 {a failed library without a row fails} {
    sutau::map::default_outcome [list hdll/tt_025C_1v80 $failed hd/tt_025C_1v80 {pass 1.44}] {}
} {{{hdll/tt_025C_1v80: sutau_sky130_fd_sc_hdll__tt_025C_1v80.lib: yosys: ERROR: ABC failed with status B, and signoff/pending has no row sutau:map:default:hdll/tt_025C_1v80}} {}}

test map-10.3 {a row over a library that maps fails} {
    sutau::map::default_outcome {hd/tt_025C_1v80 {pass 1.44}} {sutau:map:default:hd/tt_025C_1v80 {no buffer}}
} {{{signoff/pending row sutau:map:default:hd/tt_025C_1v80 stands, but hd/tt_025C_1v80 maps and is timed}} {}}

test map-10.4 {a row over no mapped library fails} {
    sutau::map::default_outcome {hd/tt_025C_1v80 {pass 1.44}} {sutau:map:default:hd/tt_125C_1v80 {no buffer} sutau:later:tt_125C later}
} {{{signoff/pending row sutau:map:default:hd/tt_125C_1v80 stands, but no library of that configuration and corner was mapped}} {}}

test map-10.5 {an unknown outcome fails} -body {
    sutau::map::default_outcome {hd/tt_025C_1v80 {skipped {}}} {}
} -returnCodes error -result {hd/tt_025C_1v80: no outcome 'skipped' (outcomes: pass fail)}

# Every merged library of a tree goes through the driver script
proc default_driver {pending libraries} {
    set folder [makeDirectory driver]
    file delete -force $folder
    set paths {}
    foreach {key text} $libraries {
        lassign $key flavour kit corner
        set path [file join $folder lib $flavour $kit sutau_[expr {$flavour eq "plain" ? "plain_" : ""}]sky130_fd_sc_${kit}__$corner.lib]
        sutau::util::write_atomic $path $text
        lappend paths $path
    }
    set list [makeFile $pending driver.pending]
    exec [info nameofexecutable] [file join $::root scripts default_mapping.tcl] $::unit alu4 $::unit_sdc $list [file join $folder map default] {*}$paths
}

test map-10.6 {the driver prints a listed library that fails as a miss and passes} -body {
    default_driver "sutau:map:default:hd/tt_025C_1v80 no buffer\n" \
        [list {extracted hd tt_025C_1v80} [without_buffers [sutau::util::read_file $sample]]]
} -match glob -result {default mapping hd/tt_025C_1v80: fail, *
listed miss hd/tt_025C_1v80: sutau_sky130_fd_sc_hd__tt_025C_1v80.lib: yosys: ERROR: ABC failed with status B}

test map-10.7 {the driver fails on an unlisted library that fails, named, and writes every result} -body {
    set status [catch {default_driver "" [list {extracted hd tt_025C_1v80} [without_buffers [sutau::util::read_file $sample]] \
        {plain hd tt_025C_1v80} [sutau::util::read_file $sample]]} output]
    list $status [string match {*default mapping: hd/tt_025C_1v80: sutau_sky130_fd_sc_hd__tt_025C_1v80.lib: yosys: ERROR: ABC failed with status B, and signoff/pending has no row sutau:map:default:hd/tt_025C_1v80} $output] \
        [llength [split [string trim [sutau::util::read_file [file join [temporaryDirectory] driver map default results.csv]]] \n]]
} -result {1 1 3}

cleanupTests
file delete -force $scratch
