namespace eval sutau::design {
    variable longest_chain 4    ;# stages of a chain of the variants' design
}

# VARIANTS' DESIGN

# Kit-neutral name of a drive variant in designs/boundary/cells.v
proc sutau::design::neutral {cell} {
    if {![sutau::drives::variant $cell]} {
        error "$cell is no drive variant"
    }
    lassign [sutau::drives::split_name $cell] kind size
    return SUTAU_[string toupper $kind]_$size
}

# CELLS split into chains in their order, as even as can be and the first
# ones longer, none over longest_chain stages
proc sutau::design::chains {cells} {
    variable longest_chain
    set count [llength $cells]
    set number [expr {($count + $longest_chain - 1) / $longest_chain}]
    set chains {}
    set first 0
    for {set index 0} {$index < $number} {incr index} {
        set length [expr {$count / $number + ($index < $count % $number)}]
        lappend chains [lrange $cells $first [expr {$first + $length - 1}]]
        incr first $length
    }
    return $chains
}

# Verilog of the variants' design: one stage of each of CELLS, chained as
# the sample design is. Each chain runs from a port of its own through the
# first input of every stage to an output port, and every other input comes
# from a port named after its stage and pin.
proc sutau::design::drives {cells} {
    if {[llength $cells] == 0} {
        error "the variants' design needs at least one variant"
    }
    if {[llength [lsort -unique $cells]] != [llength $cells]} {
        error "a variant is listed twice in '$cells'"
    }
    foreach cell $cells {
        neutral $cell
    }
    set inputs {}
    set outputs {}
    set wires {}
    set stages {}
    set number 0
    foreach chain [chains $cells] {
        incr number
        set net data$number
        lappend inputs $net
        foreach cell $chain {
            set pins [sutau::cells::inputs $cell]
            set connections [list ".[lindex $pins 0]($net)"]
            foreach pin [lrange $pins 1 end] {
                set port ${cell}_[string tolower $pin]
                lappend inputs $port
                lappend connections ".$pin\($port\)"
            }
            if {$cell eq [lindex $chain end]} {
                set net out$number
                lappend outputs $net
            } else {
                set net ${cell}_[string tolower [sutau::cells::output $cell]]
                lappend wires $net
            }
            lappend connections ".[sutau::cells::output $cell]\($net\)"
            lappend stages "    (* keep *) [neutral $cell] $cell ([join $connections {, }]);"
        }
    }

    set ports [concat [lmap port $inputs {string cat "    input  " $port}] [lmap port $outputs {string cat "    output " $port}]]
    set lines [list "// One stage of each drive variant of a library, chained, written by scripts/drives_design.tcl." ""]
    lappend lines "module drives (" [join $ports ",\n"] ");" ""
    if {[llength $wires]} {
        lappend lines "    wire [join $wires {, }];" ""
    }
    lappend lines {*}$stages "" "endmodule"
    return [join $lines \n]\n
}
