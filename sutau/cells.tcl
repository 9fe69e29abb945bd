namespace eval sutau::cells {
    # name inputs output function (Liberty syntax, fully bracketed)
    variable table {
        inv_1   {A}           Y {!A}
        inv_2   {A}           Y {!A}
        inv_4   {A}           Y {!A}
        inv_8   {A}           Y {!A}
        buf_1   {A}           X {A}
        buf_2   {A}           X {A}
        nand2_1 {A B}         Y {!(A&B)}
        nor2_1  {A B}         Y {!(A|B)}
        nand3_1 {A B C}       Y {!(A&B&C)}
        o22ai_1 {A1 A2 B1 B2} Y {!((A1|A2)&(B1|B2))}
        a21oi_1 {A1 A2 B1}    Y {!((A1&A2)|B1)}
        mux2i_1 {A0 A1 S}     Y {!((A0&!S)|(A1&S))}
        xnor2_1 {A B}         Y {!(A^B)}
        nand2_2 {A B}         Y {!(A&B)}
        nand2_4 {A B}         Y {!(A&B)}
        nor2_2  {A B}         Y {!(A|B)}
        nor2_4  {A B}         Y {!(A|B)}
        nand3_2 {A B C}       Y {!(A&B&C)}
        nand3_4 {A B C}       Y {!(A&B&C)}
        o22ai_2 {A1 A2 B1 B2} Y {!((A1|A2)&(B1|B2))}
        o22ai_4 {A1 A2 B1 B2} Y {!((A1|A2)&(B1|B2))}
        a21oi_2 {A1 A2 B1}    Y {!((A1&A2)|B1)}
        a21oi_4 {A1 A2 B1}    Y {!((A1&A2)|B1)}
        mux2i_2 {A0 A1 S}     Y {!((A0&!S)|(A1&S))}
        mux2i_4 {A0 A1 S}     Y {!((A0&!S)|(A1&S))}
        xnor2_2 {A B}         Y {!(A^B)}
        xnor2_4 {A B}         Y {!(A^B)}
    }
}

proc sutau::cells::names {} {
    variable table
    set names {}
    foreach {name inputs output function} $table {
        lappend names $name
    }
    return $names
}

proc sutau::cells::describe {cell} {
    variable table
    foreach {name inputs output function} $table {
        if {$name eq $cell} {
            return [dict create inputs $inputs output $output function $function]
        }
    }
    error "no cell $cell in the cell table (cells: [names])"
}

proc sutau::cells::inputs {cell} {
    return [dict get [describe $cell] inputs]
}

proc sutau::cells::output {cell} {
    return [dict get [describe $cell] output]
}

proc sutau::cells::function {cell} {
    return [dict get [describe $cell] function]
}

# Value of a Liberty function for a dict of pin levels (0 or 1)
proc sutau::cells::evaluate {function levels} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S} $function] {
        switch -- $token {
            & { append expression " && " }
            | { append expression " || " }
            ^ { append expression " ^ " }
            ! - ( - ) { append expression $token }
            default {
                if {![regexp {^[A-Za-z_]} $token]} {
                    error "cannot read '$token' in function $function"
                }
                if {![dict exists $levels $token]} {
                    error "function $function names pin $token, which has no level"
                }
                set level [dict get $levels $token]
                if {$level ni {0 1}} {
                    error "pin $token has level $level, not 0 or 1"
                }
                append expression $level
            }
        }
    }
    return [expr "!!($expression)"]
}

# Every assignment of the other inputs under which the output follows PIN,
# each as {sense levels}. Levels are ordered as the cell's inputs.
proc sutau::cells::side_states {cell pin} {
    set inputs [inputs $cell]
    if {$pin ni $inputs} {
        error "$cell has no input $pin (inputs: $inputs)"
    }
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set function [function $cell]
    set states {}
    for {set code 0} {$code < (1 << [llength $others])} {incr code} {
        set levels {}
        set shift [llength $others]
        foreach other $others {
            incr shift -1
            dict set levels $other [expr {($code >> $shift) & 1}]
        }
        set low [evaluate $function [dict merge $levels [dict create $pin 0]]]
        set high [evaluate $function [dict merge $levels [dict create $pin 1]]]
        if {$low == $high} {
            continue
        }
        set sense [expr {$high ? "positive_unate" : "negative_unate"}]
        lappend states [list $sense $levels]
    }
    return $states
}

proc sutau::cells::condition {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Timing arcs of a cell: one per input pin and sense, each with the side
# states it covers and, for a pin whose sense depends on the side state, the
# when condition that selects those states.
proc sutau::cells::arcs {cell} {
    set arcs {}
    foreach pin [inputs $cell] {
        set states [side_states $cell $pin]
        if {[llength $states] == 0} {
            error "$cell output does not depend on $pin"
        }
        set senses [lsort -unique [lmap state $states {lindex $state 0}]]
        foreach sense $senses {
            set chosen {}
            set conditions {}
            foreach state $states {
                lassign $state state_sense levels
                if {$state_sense eq $sense} {
                    lappend chosen $levels
                    lappend conditions [condition $levels]
                }
            }
            set when [expr {[llength $senses] > 1 ? [join $conditions " | "] : ""}]
            lappend arcs [dict create pin $pin sense $sense when $when states $chosen]
        }
    }
    return $arcs
}

# Side-state runs of a deck, in a fixed order: {pin sense levels arc_index}
proc sutau::cells::runs {cell} {
    set runs {}
    set index 0
    foreach arc [arcs $cell] {
        foreach levels [dict get $arc states] {
            lappend runs [list [dict get $arc pin] [dict get $arc sense] $levels $index]
        }
        incr index
    }
    return $runs
}
