package require tcltest
namespace import ::tcltest::*
package require sutau

set cases [file join [file dirname [file normalize [info script]]] cases]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.netlist.[pid]]
set small [sutau::util::read_file [file join $cases small.cdl]]

# CDL CONVERSION

test netlist-1.1 {M cards become X cards, stress terms kept, layout annotations dropped} {
    sutau::netlist::convert_cdl $small case_inv
} {.subckt case_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.3 sb=0.31 sd=0.28
.ends
}

test netlist-1.2 {a card without w fails} -body {
    sutau::netlist::convert_cdl $small case_no_width
} -returnCodes error -result {case_no_width: transistor without w in line: MMN1 Y A VGND VNB nfet_01v8 m=1 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14}

test netlist-1.3 {a card too short for nodes and model fails} -body {
    sutau::netlist::convert_cdl $small case_short
} -returnCodes error -result {case_short: transistor card too short: MMN1 Y A VGND nfet_01v8}

test netlist-1.4 {a diode card is not converted} -body {
    sutau::netlist::convert_cdl $small case_diode
} -returnCodes error -result {case_diode: cannot convert line: dI7 VNB DIODE ndiode m=1 area=0.4347 pj=2.64}

test netlist-1.5 {a missing cell fails} -body {
    sutau::netlist::convert_cdl $small case_absent small.cdl
} -returnCodes error -result {small.cdl: no subcircuit case_absent}

test netlist-1.6 {a subcircuit without .ends fails} -body {
    sutau::netlist::convert_cdl [sutau::util::read_file [file join $cases open.cdl]] case_open open.cdl
} -returnCodes error -result {open.cdl: subcircuit case_open has no .ends}

test netlist-1.7 {a subcircuit defined twice fails} -body {
    sutau::netlist::convert_cdl [sutau::util::read_file [file join $cases twice.cdl]] case_inv twice.cdl
} -returnCodes error -result {twice.cdl: subcircuit case_inv defined twice}

# PORTS

test netlist-2.1 {ports across a continuation line} {
    sutau::netlist::ports $small
} {A VGND VNB VPB VPWR Y}

test netlist-2.2 {text without a subcircuit fails} -body {
    sutau::netlist::ports "* nothing here\nR1 a b 1k\n"
} -returnCodes error -result {no .subckt line in the netlist text}

# KIT NETLISTS

test netlist-3.1 {hd inv_1 is copied as it is} {
    set text [sutau::netlist::plain hd inv_1]
    list [lindex [split $text \n] 0] [lindex [split [string trim $text] \n] end] \
        [llength [regexp -all -inline -line {^X\d+ .* sky130_fd_pr__\w+ w=\S+ l=\S+$} $text]]
} {{.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y} .ends 2}

test netlist-3.2 {hdll inv_1 from the CDL has X cards of sky130_fd_pr__ models} {
    set text [sutau::netlist::plain hdll inv_1]
    list [sutau::netlist::ports $text] \
        [regexp -line {^X\S+ Y A VGND VNB sky130_fd_pr__nfet_01v8 .*\msa=\S+ sb=\S+ sd=\S+$} $text] \
        [regexp -line {^X\S+ Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt } $text] \
        [regexp -nocase -line {^M|topography|area=|perim=} $text] \
        [lindex [split [string trim $text] \n] end]
} {{A VGND VNB VPB VPWR Y} 1 1 0 .ends}

test netlist-3.3 {a cell missing from the kit fails} -body {
    sutau::netlist::plain hdll nocell_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hdll.cdl: no subcircuit sky130_fd_sc_hdll__nocell_1}

test netlist-3.4 {plain netlists of nokit fail} -body {
    sutau::netlist::plain nokit inv_1
} -returnCodes error -result {no kit nokit on this machine (kits: hd hdll)}

test netlist-3.5 {write puts the plain netlist in a file} -body {
    set path [file join [temporaryDirectory] plain hd inv_1.spice]
    sutau::netlist::write hd inv_1 $path
    expr {[sutau::util::read_file $path] eq [sutau::netlist::plain hd inv_1]}
} -cleanup {
    file delete -force [file join [temporaryDirectory] plain]
} -result 1

cleanupTests
file delete -force [temporaryDirectory]
