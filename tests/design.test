package require tcltest
namespace import ::tcltest::*
package require sutau

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.design.[pid]]
configure -tmpdir $scratch

set every_variant {nand2_2 nand2_4 nor2_2 nor2_4 nand3_2 nand3_4 o22ai_2 o22ai_4 a21oi_2 a21oi_4 mux2i_2 mux2i_4 xnor2_2 xnor2_4}

# Instances of a generated design as {type name connections}
proc stages {text} {
    return [lmap {- type name pins} [regexp -all -inline -line {^\s*\(\* keep \*\) (\w+) (\w+) \((.*)\);$} $text] {list $type $name $pins}]
}

# Module names that a Verilog file of designs/boundary defines
proc modules {file} {
    set text [sutau::util::read_file [file join $::root designs boundary $file]]
    return [lmap {- name} [regexp -all -inline -line {^(?:\(\* blackbox \*\) )?module (\w+)} $text] {set name}]
}

# CHAINS

test design-1.1 {variants are chained in their order, at most four stages a chain, the first chains longer} {
    lmap count {1 3 4 5 8 9 12 13} {
        lmap chain [sutau::design::chains [lrange $every_variant 0 [expr {$count - 1}]]] {llength $chain}
    }
} {1 3 4 {3 2} {4 4} {3 3 3} {4 4 4} {4 3 3 3}}

test design-1.2 {the chains keep the order of the list} {
    sutau::design::chains {mux2i_2 a21oi_4 nand2_2 xnor2_4 nor2_2}
} {{mux2i_2 a21oi_4 nand2_2} {xnor2_4 nor2_2}}

# DESIGN TEXT

test design-2.1 {the CI variants make one chain from data1 to out1, every other input from a port of its stage} {
    set text [sutau::design::drives {nand2_2 a21oi_4 mux2i_2}]
    list [stages $text] [regexp -all -inline -line {^    (?:input|output) +\w+} $text]
} {{{SUTAU_NAND2_2 nand2_2 {.A(data1), .B(nand2_2_b), .Y(nand2_2_y)}} {SUTAU_A21OI_4 a21oi_4 {.A1(nand2_2_y), .A2(a21oi_4_a2), .B1(a21oi_4_b1), .Y(a21oi_4_y)}} {SUTAU_MUX2I_2 mux2i_2 {.A0(a21oi_4_y), .A1(mux2i_2_a1), .S(mux2i_2_s), .Y(out1)}}} {{    input  data1} {    input  nand2_2_b} {    input  a21oi_4_a2} {    input  a21oi_4_b1} {    input  mux2i_2_a1} {    input  mux2i_2_s} {    output out1}}}

test design-2.2 {two chains end at ports of their own, and the second starts at its own port} {
    set text [sutau::design::drives {nor2_2 nor2_4 xnor2_2 xnor2_4 nand3_2}]
    lmap stage [stages $text] {lindex $stage 2}
} {{.A(data1), .B(nor2_2_b), .Y(nor2_2_y)} {.A(nor2_2_y), .B(nor2_4_b), .Y(nor2_4_y)} {.A(nor2_4_y), .B(xnor2_2_b), .Y(out1)} {.A(data2), .B(xnor2_4_b), .Y(xnor2_4_y)} {.A(xnor2_4_y), .B(nand3_2_b), .C(nand3_2_c), .Y(out2)}}

test design-2.3 {every variant has its kit-neutral cell, techmap and function} {
    set names [lmap stage [stages [sutau::design::drives $every_variant]] {lindex $stage 0}]
    list [llength $names] [lmap file {cells.v techmap.v models.v} {
        llength [lmap name $names {if {$name in [modules $file]} continue; set name}]
    }]
} {14 {0 0 0}}

test design-2.4 {a cell of the first release is no variant and fails, named} -body {
    sutau::design::drives {nand2_2 nand2_1}
} -returnCodes error -result {nand2_1 is no drive variant}

test design-2.5 {an inverter of larger drive is no variant either} -body {
    sutau::design::drives {inv_8}
} -returnCodes error -result {inv_8 is no drive variant}

test design-2.6 {an empty list fails} -body {
    sutau::design::drives {}
} -returnCodes error -result {the variants' design needs at least one variant}

test design-2.7 {a variant listed twice fails} -body {
    sutau::design::drives {nand2_2 a21oi_4 nand2_2}
} -returnCodes error -result {a variant is listed twice in 'nand2_2 a21oi_4 nand2_2'}

test design-2.8 {a garbled cell name fails} -body {
    sutau::design::drives {nand2_2 nand2}
} -returnCodes error -result {cell name nand2 has no drive size}

# WRITER

test design-3.1 {the writer writes the design of the cells it is given} {
    set path [file join [temporaryDirectory] drives.v]
    exec [info nameofexecutable] [file join $root scripts drives_design.tcl] $path nand2_2 a21oi_4 mux2i_2
    set same [expr {[sutau::util::read_file $path] eq [sutau::design::drives {nand2_2 a21oi_4 mux2i_2}]}]
    file delete $path
    set same
} 1

test design-3.2 {the writer without cells fails} -body {
    exec [info nameofexecutable] [file join $root scripts drives_design.tcl] [file join [temporaryDirectory] none.v]
} -returnCodes error -result {drives_design.tcl: usage: drives_design.tcl VERILOG CELL...}

cleanupTests
file delete -force $scratch
