package require tcltest
namespace import ::tcltest::*
package require sutau

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.extract.[pid]]
configure -tmpdir $scratch
file mkdir $scratch
set aoi_ports {A1 A2 B1 VGND VNB VPB VPWR Y}

# EXTRACTED NETLIST

test extract-1.1 {ports take the schematic's order where Magic's differs; remarks and zero capacitors go} {
    sutau::extract::netlist [sutau::util::read_file [file join $cases magic_order.spice]] case_aoi $aoi_ports "hd case_aoi"
} {* case_aoi extracted from the kit GDS by Magic, capacitance only; written by scripts/extract.tcl
.subckt case_aoi A1 A2 B1 VGND VNB VPB VPWR Y
X0 a_199_47# A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.09588 pd=0.945 as=0.091 ps=0.93 w=0.65 l=0.15
X1 a_113_297# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.1475 ps=1.295 w=1 l=0.15
X2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.17225 ps=1.83 w=0.65 l=0.15
C0 B1 VGND 0.0436f
C1 VNB a_113_297# 0.034f
.ends
}

test extract-1.1a {capacitors written in another order with their nodes swapped give the same netlist} {
    set text [sutau::util::read_file [file join $cases magic_order.spice]]
    set shuffled [string map [list "C0 VGND B1 0.0436f" "C7 a_113_297# VNB 0.034f" "C2 a_113_297# VNB 0.034f \$ **FLOATING" "C3 B1 VGND 0.0436f"] $text]
    expr {$shuffled ne $text
          && [sutau::extract::netlist $shuffled case_aoi $aoi_ports "hd case_aoi"] eq [sutau::extract::netlist $text case_aoi $aoi_ports "hd case_aoi"]}
} 1

test extract-1.2 {a garbled transistor card fails with the cell named} -body {
    sutau::extract::netlist [sutau::util::read_file [file join $cases magic_garbled.spice]] case_aoi $aoi_ports "hdll case_aoi"
} -returnCodes error -result {hdll case_aoi: garbled parameter l= at line 5: X1 a_113_297# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.1475 ps=1.295 w=1 l=}

test extract-1.3 {a schematic port that Magic did not make a port fails} -body {
    sutau::extract::netlist [sutau::util::read_file [file join $cases magic_no_port.spice]] case_buf {A VGND VNB VPB VPWR X} "hdll case_buf"
} -returnCodes error -result {hdll case_buf: extracted ports {VGND VPWR A VPB VNB} are not the schematic's {A VGND VNB VPB VPWR X}}

test extract-1.4 {a line that is neither transistor nor capacitor fails} -body {
    sutau::extract::netlist ".subckt case_r A Y\nR0 A Y 12.5\n.ends\n" case_r {A Y} "hd case_r"
} -returnCodes error -result {hd case_r: line 2 is neither a transistor nor a capacitor: R0 A Y 12.5}

test extract-1.5 {a capacitor without a number fails} -body {
    sutau::extract::netlist ".subckt case_c A Y\nX0 A Y A A sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A Y 0.1pf\n.ends\n" case_c {A Y} "hd case_c"
} -returnCodes error -result {hd case_c: line 3 is not a capacitor card: C0 A Y 0.1pf}

test extract-1.6 {an empty or cut netlist fails} -body {
    sutau::extract::netlist ".subckt case_aoi A1 A2 B1 VGND VNB VPB VPWR Y\n" case_aoi $aoi_ports "hd case_aoi"
} -returnCodes error -result {hd case_aoi: the netlist has no complete subcircuit}

test extract-1.7 {another subcircuit name fails} -body {
    sutau::extract::netlist ".subckt case_other A Y\n.ends\n" case_aoi $aoi_ports "hd case_aoi"
} -returnCodes error -result {hd case_aoi: Magic wrote subcircuit case_other, not case_aoi}

# MAGIC

test extract-2.1 {Magic annotates ports from the schematic before it extracts, and keeps capacitance only} {
    set script [sutau::extract::magic_script /kit/cells.gds {case_inv} /work/run]
    list [regexp {load case_inv\nreadspice /work/run/case_inv.schematic.spice\n} $script] \
        [regexp {extract no resistance} $script] [regexp {ext2spice cthresh 0} $script] \
        [regexp {ext2spice -o /work/run/case_inv.magic.spice} $script]
} {1 1 1 1}

test extract-2.2 {a cell missing from the kit GDS fails with the cell named, before Magic runs} -body {
    sutau::extract::run hd {inv_1 inv_99} [file join $scratch missing]
} -returnCodes error -match glob -result {hd inv_99: no structure sky130_fd_sc_hd__inv_99 in */sky130_fd_sc_hd.gds}

test extract-2.3 {nokit fails} -body {
    sutau::extract::run nokit {inv_1} [file join $scratch nokit]
} -returnCodes error -result {no kit nokit on this machine (kits: hd hdll)}

# SCHEMATIC FOR LVS

test extract-3.1 {hdll M cards become calls of the prefixed model; parameters and continuations stay} {
    set text [sutau::extract::schematic hdll inv_1]
    list [regexp -line {^XMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 } $text] \
        [regexp -line {^\+ sb=} $text] [regexp -line {^M} $text]
} {1 1 0}

test extract-3.2 {the hd schematic is the kit's block as it stands} {
    set path [sutau::kits::view hd netlist]
    set block [join [sutau::netlist::block [sutau::util::read_file $path] sky130_fd_sc_hd__inv_1 $path] \n]
    string equal [sutau::extract::schematic hd inv_1] $block\n
} 1

# LVS

test extract-4.1 {a matching pair passes, its capacitors left out} {
    sutau::extract::compare [file join $cases lvs_layout.spice] [file join $cases lvs_schematic.spice] case_inv [file join $scratch case_inv.log]
} {}

test extract-4.2 {a width outside the kit tolerance is a property error, so a mismatch} {
    sutau::extract::compare [file join $cases lvs_layout.spice] [file join $cases lvs_schematic.spice] case_inv_wide [file join $scratch case_inv_wide.log]
} {property errors (Circuits match uniquely.)}

test extract-4.3 {a gate on the wrong net is a mismatch} {
    sutau::extract::compare [file join $cases lvs_layout.spice] [file join $cases lvs_schematic.spice] case_inv_open [file join $scratch case_inv_open.log]
} {Top level cell failed pin matching.}

test extract-4.4 {a missing layout file is no match} {
    expr {[sutau::extract::compare [file join $cases absent.spice] [file join $cases lvs_schematic.spice] case_inv [file join $scratch absent.log]] ne ""}
} 1

test extract-4.5 {verdicts of comparison logs} {
    list [sutau::extract::lvs_verdict "Final result: Circuits match uniquely.\n"] \
        [sutau::extract::lvs_verdict "Final result: Circuits match correctly.\n"] \
        [sutau::extract::lvs_verdict "Netlists match uniquely with property errors.\nFinal result: Circuits match uniquely.\n"] \
        [sutau::extract::lvs_verdict "Final result: Netlists do not match.\n"] \
        [sutau::extract::lvs_verdict "Netlists match uniquely.\n"] \
        [sutau::extract::lvs_verdict ""]
} {{} {} {property errors (Circuits match uniquely.)} {Netlists do not match.} {the log has no final result} {the log has no final result}}

# BUILT NETLISTS

test extract-5.1 {every built extracted netlist has the kit schematic's ports, in its order} -body {
    set wrong {}
    foreach path [glob -nocomplain [file join $sutau::root build netlists extracted * *.spice]] {
        set kit [file tail [file dirname $path]]
        set cell [string range [file rootname [file tail $path]] [string length [sutau::kits::library $kit]__] end]
        set want [sutau::netlist::ports [sutau::extract::schematic $kit $cell]]
        if {[sutau::netlist::ports [sutau::util::read_file $path]] ne $want} {
            lappend wrong $kit/$cell
        }
    }
    list [llength [glob -nocomplain [file join $sutau::root build netlists extracted * *.spice]]] $wrong
} -match glob -result {[1-9]* {}}

file delete -force $scratch
# A twin listed for its LVS mismatch must still mismatch
test extract-9.1 {the listed mismatch still ends in "Netlists do not match."} {
    sutau::extract::listed_verdict hdll a21oi_2 "Netlists do not match."
} {hdll a21oi_2: still the listed mismatch (Netlists do not match.)}

test extract-9.2 {a listed twin that now matches fails, naming its row} -body {
    sutau::extract::listed_verdict hdll a21oi_2 ""
} -returnCodes error -result {hdll a21oi_2 now matches the kit schematic; remove its sutau:lvs:hdll/a21oi_2 row from signoff/pending}

test extract-9.3 {a listed twin whose comparison ends otherwise fails} -body {
    sutau::extract::listed_verdict hdll a21oi_2 "Netgen wrote no comparison log"
} -returnCodes error -result {hdll a21oi_2: the listed LVS mismatch ends otherwise: Netgen wrote no comparison log}

cleanupTests
