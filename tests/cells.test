package require tcltest
namespace import ::tcltest::*
package require sutau

# Side states written out from each function: cell, then pin and its {sense levels} states
set hand_states {
    inv_1   {A {{negative_unate {}}}}
    inv_2   {A {{negative_unate {}}}}
    inv_4   {A {{negative_unate {}}}}
    inv_8   {A {{negative_unate {}}}}
    buf_1   {A {{positive_unate {}}}}
    buf_2   {A {{positive_unate {}}}}
    nand2_1 {
        A {{negative_unate {B 1}}}
        B {{negative_unate {A 1}}}
    }
    nor2_1 {
        A {{negative_unate {B 0}}}
        B {{negative_unate {A 0}}}
    }
    nand3_1 {
        A {{negative_unate {B 1 C 1}}}
        B {{negative_unate {A 1 C 1}}}
        C {{negative_unate {A 1 B 1}}}
    }
    o22ai_1 {
        A1 {{negative_unate {A2 0 B1 0 B2 1}} {negative_unate {A2 0 B1 1 B2 0}} {negative_unate {A2 0 B1 1 B2 1}}}
        A2 {{negative_unate {A1 0 B1 0 B2 1}} {negative_unate {A1 0 B1 1 B2 0}} {negative_unate {A1 0 B1 1 B2 1}}}
        B1 {{negative_unate {A1 0 A2 1 B2 0}} {negative_unate {A1 1 A2 0 B2 0}} {negative_unate {A1 1 A2 1 B2 0}}}
        B2 {{negative_unate {A1 0 A2 1 B1 0}} {negative_unate {A1 1 A2 0 B1 0}} {negative_unate {A1 1 A2 1 B1 0}}}
    }
    a21oi_1 {
        A1 {{negative_unate {A2 1 B1 0}}}
        A2 {{negative_unate {A1 1 B1 0}}}
        B1 {{negative_unate {A1 0 A2 0}} {negative_unate {A1 0 A2 1}} {negative_unate {A1 1 A2 0}}}
    }
    mux2i_1 {
        A0 {{negative_unate {A1 0 S 0}} {negative_unate {A1 1 S 0}}}
        A1 {{negative_unate {A0 0 S 1}} {negative_unate {A0 1 S 1}}}
        S  {{negative_unate {A0 0 A1 1}} {positive_unate {A0 1 A1 0}}}
    }
    xnor2_1 {
        A {{negative_unate {B 0}} {positive_unate {B 1}}}
        B {{negative_unate {A 0}} {positive_unate {A 1}}}
    }
}

# A drive variant has its _1 cell's function, so its side states are the
# ones written out for the _1 cell
foreach {variant unit} {
    nand2_2 nand2_1 nand2_4 nand2_1 nor2_2 nor2_1 nor2_4 nor2_1 nand3_2 nand3_1 nand3_4 nand3_1
    o22ai_2 o22ai_1 o22ai_4 o22ai_1 a21oi_2 a21oi_1 a21oi_4 a21oi_1 mux2i_2 mux2i_1 mux2i_4 mux2i_1
    xnor2_2 xnor2_1 xnor2_4 xnor2_1
} {
    dict set hand_states $variant [dict get $hand_states $unit]
}

# SIDE STATES

test cells-1.1 {the hand list covers every cell in the table order} {
    expr {[sutau::cells::names] eq [dict keys $hand_states]}
} 1

test cells-1.2 {side states of every pin of every cell} {
    set wrong {}
    foreach cell [sutau::cells::names] {
        set pins [dict get $hand_states $cell]
        if {[sutau::cells::inputs $cell] ne [dict keys $pins]} {
            lappend wrong "$cell pins [sutau::cells::inputs $cell]"
        }
        foreach pin [sutau::cells::inputs $cell] {
            set states [sutau::cells::side_states $cell $pin]
            if {![dict exists $pins $pin] || $states ne [dict get $pins $pin]} {
                lappend wrong "$cell $pin: $states"
            }
        }
    }
    set wrong
} {}

test cells-1.3 {a21oi_1 B1 follows under A1A2 = 00, 01 and 10 only} {
    lmap state [sutau::cells::side_states a21oi_1 B1] {
        lassign $state sense levels
        list $sense [dict get $levels A1][dict get $levels A2]
    }
} {{negative_unate 00} {negative_unate 01} {negative_unate 10}}

test cells-1.4 {o22ai_1 has three states per pin} {
    lmap pin [sutau::cells::inputs o22ai_1] {llength [sutau::cells::side_states o22ai_1 $pin]}
} {3 3 3 3}

test cells-1.5 {an unknown pin fails} -body {
    sutau::cells::side_states a21oi_1 C1
} -returnCodes error -result {a21oi_1 has no input C1 (inputs: A1 A2 B1)}

# ARCS

test cells-2.1 {mux2i_1 S gives one arc per sense, each with its when} {
    lmap arc [sutau::cells::arcs mux2i_1] {
        if {[dict get $arc pin] ne "S"} continue
        list [dict get $arc sense] [dict get $arc when] [dict get $arc states]
    }
} {{negative_unate !A0&A1 {{A0 0 A1 1}}} {positive_unate A0&!A1 {{A0 1 A1 0}}}}

test cells-2.2 {mux2i_1 data pins have one arc with no when} {
    lmap arc [sutau::cells::arcs mux2i_1] {
        if {[dict get $arc pin] eq "S"} continue
        list [dict get $arc pin] [dict get $arc sense] [dict get $arc when] [llength [dict get $arc states]]
    }
} {{A0 negative_unate {} 2} {A1 negative_unate {} 2}}

test cells-2.3 {xnor2_1 has four arcs} {
    lmap arc [sutau::cells::arcs xnor2_1] {
        list [dict get $arc pin] [dict get $arc sense] [dict get $arc when]
    }
} {{A negative_unate !B} {A positive_unate B} {B negative_unate !A} {B positive_unate A}}

test cells-2.4 {a21oi_1 B1 is one arc covering three states, no when} {
    set arc [lindex [sutau::cells::arcs a21oi_1] 2]
    list [dict get $arc pin] [dict get $arc sense] [dict get $arc when] [dict get $arc states]
} {B1 negative_unate {} {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}}

# RUNS

test cells-3.1 {runs per cell} {
    lmap cell [sutau::cells::names] {llength [sutau::cells::runs $cell]}
} {1 1 1 1 1 1 2 2 3 12 5 6 4 2 2 2 2 3 3 12 12 5 5 6 6 4 4}

test cells-3.2 {40 runs of the first release and 68 of the variants} {
    set total 0
    foreach cell [sutau::cells::names] {
        incr total [llength [sutau::cells::runs $cell]]
    }
    set total
} 108

test cells-3.3 {a21oi_1 runs point at their arcs} {
    lmap run [sutau::cells::runs a21oi_1] {list [lindex $run 0] [lindex $run 3]}
} {{A1 0} {A2 1} {B1 2} {B1 2} {B1 2}}

test cells-3.4 {xnor2_1 runs keep sense and levels} {
    sutau::cells::runs xnor2_1
} {{A negative_unate {B 0} 0} {A positive_unate {B 1} 1} {B negative_unate {A 0} 2} {B positive_unate {A 1} 3}}

# EVALUATE

test cells-4.1 {a21oi_1 function over two states} {
    list [sutau::cells::evaluate {!((A1&A2)|B1)} {A1 1 A2 1 B1 0}] \
        [sutau::cells::evaluate {!((A1&A2)|B1)} {A1 1 A2 0 B1 0}]
} {0 1}

test cells-4.2 {exclusive or} {
    lmap levels {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {sutau::cells::evaluate {!(A^B)} $levels}
} {1 0 0 1}

test cells-4.3 {a pin with no level fails} -body {
    sutau::cells::evaluate {!(A&B)} {A 1}
} -returnCodes error -result {function !(A&B) names pin B, which has no level}

test cells-4.4 {a level of 2 fails} -body {
    sutau::cells::evaluate {!(A&B)} {A 1 B 2}
} -returnCodes error -result {pin B has level 2, not 0 or 1}

test cells-4.5 {a garbled token fails} -body {
    sutau::cells::evaluate {!(A+B)} {A 1 B 0}
} -returnCodes error -result {cannot read '+' in function !(A+B)}

test cells-4.6 {a number in place of a pin fails} -body {
    sutau::cells::evaluate {!(A&1)} {A 1}
} -returnCodes error -result {cannot read '1' in function !(A&1)}

# DESCRIBE

test cells-5.1 {a21oi_1 description} {
    sutau::cells::describe a21oi_1
} {inputs {A1 A2 B1} output Y function !((A1&A2)|B1)}

test cells-5.2 {an unknown cell fails} -body {
    sutau::cells::describe nocell_1
} -returnCodes error -result {no cell nocell_1 in the cell table (cells: inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 nand2_1 nor2_1 nand3_1 o22ai_1 a21oi_1 mux2i_1 xnor2_1 nand2_2 nand2_4 nor2_2 nor2_4 nand3_2 nand3_4 o22ai_2 o22ai_4 a21oi_2 a21oi_4 mux2i_2 mux2i_4 xnor2_2 xnor2_4)}

test cells-5.3 {runs of an unknown cell fail} -body {
    sutau::cells::runs nocell_1
} -returnCodes error -match glob -result {no cell nocell_1 in the cell table *}

cleanupTests
