namespace eval sutau::predict {}

# NETLIST

# Instances of a flat mapped netlist with their pin connections, and the
# net of every port bit. Continuous assignments join a port or net to
# another net (as Yosys writes output buses); every name is resolved to the
# net that the cells connect. Returns {instances {name {type pins}} ports
# {bit net}}.
proc sutau::predict::netlist {text source} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    set instances {}
    set widths {}
    set aliases {}
    foreach statement [split $text \;] {
        set statement [string trim $statement]
        if {[regexp {^endmodule\M\s*(.*)$} $statement -> statement]} {
            set statement [string trim $statement]
        }
        if {$statement eq "" || [string match module* $statement]} {
            continue
        }
        if {[regexp {^(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\S+)$} $statement -> direction high low name]} {
            dict set widths $name [list $direction $high $low]
            continue
        }
        if {[regexp {^wire\s} $statement]} {
            continue
        }
        if {[regexp {^assign\s+(\S+)\s*=\s*(.+)$} $statement -> target value]} {
            set value [string trim $value]
            if {[regexp {^\{(.*)\}$} $value -> parts]} {
                set parts [lmap part [split $parts ,] {string trim $part}]
            } else {
                set parts [list $value]
            }
            dict set aliases $target $parts
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> type name body]} {
            error "$source: cannot read '$statement'"
        }
        set pins {}
        foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()\s]+)\s*\)} $body] {
            dict set pins $pin $net
        }
        if {[dict size $pins] == 0} {
            error "$source: instance $name has no connection"
        }
        dict set instances $name [list $type $pins]
    }

    # Port bits, through the assignments to the cells' nets
    set ports {}
    dict for {name width} $widths {
        lassign $width direction high low
        if {$high eq ""} {
            set bits [list $name]
        } else {
            set bits {}
            for {set bit $high} {$bit >= $low} {incr bit -1} {
                lappend bits "$name\[$bit\]"
            }
        }
        if {[dict exists $aliases $name]} {
            set nets [dict get $aliases $name]
            if {[llength $nets] != [llength $bits]} {
                error "$source: $name has [llength $bits] bits and [llength $nets] nets"
            }
        } else {
            set nets $bits
        }
        foreach bit $bits net $nets {
            dict set ports $bit [list $direction $net]
        }
    }
    return [dict create instances $instances ports $ports]
}

# LIBERTY

# Area and input pin capacitance of every cell of a Liberty file, in um2
# and pF. A pin's group runs to the next pin group or the cell's end.
proc sutau::predict::liberty_cells {text source} {
    set starts [regexp -all -indices -inline {\mcell\s*\(\s*"?[A-Za-z0-9_]+"?\s*\)} $text]
    if {[llength $starts] == 0} {
        error "$source holds no cell group"
    }
    lappend starts [list [string length $text] [string length $text]]
    set result {}
    for {set index 0} {$index < [llength $starts] - 1} {incr index} {
        set body [string range $text [lindex $starts $index 0] [expr {[lindex $starts $index+1 0] - 1}]]
        regexp {cell\s*\(\s*"?([A-Za-z0-9_]+)"?} $body -> name
        if {![regexp {\marea\s*:\s*([0-9.eE+-]+)\s*;} $body -> area]} {
            error "$source: cell $name has no area"
        }
        set pins {}
        set pin_starts [regexp -all -indices -inline {\mpin\s*\(\s*"?\w+"?\s*\)} $body]
        lappend pin_starts [list [string length $body] [string length $body]]
        for {set pin 0} {$pin < [llength $pin_starts] - 1} {incr pin} {
            set group [string range $body [lindex $pin_starts $pin 0] [expr {[lindex $pin_starts $pin+1 0] - 1}]]
            regexp {pin\s*\(\s*"?(\w+)"?} $group -> pin_name
            if {[regexp {\mcapacitance\s*:\s*([0-9.eE+-]+)\s*;} $group -> capacitance]} {
                dict set pins $pin_name $capacitance
            }
        }
        dict set result $name [dict create area $area pins $pins]
    }
    return $result
}

# LOADS

# Load of every net driven by a cell, in pF: its wire from the SPEF, the
# input pins on it and the SDC load of every output port on it
proc sutau::predict::loads {netlist cells wires port_loads} {
    set loads {}
    dict for {name instance} [dict get $netlist instances] {
        lassign $instance type pins
        set cell [sutau::kits::short_name $type]
        set output [sutau::cells::output $cell]
        if {![dict exists $pins $output]} {
            error "instance $name has no output $output"
        }
        set net [dict get $pins $output]
        if {![dict exists $wires $net]} {
            error "the SPEF has no net $net"
        }
        dict set loads $net [dict get $wires $net]
    }
    dict for {name instance} [dict get $netlist instances] {
        lassign $instance type pins
        set cell [sutau::kits::short_name $type]
        foreach pin [sutau::cells::inputs $cell] {
            set net [dict get $pins $pin]
            if {[dict exists $loads $net]} {
                dict set loads $net [expr {[dict get $loads $net] + [pin_capacitance $cells $type $pin]}]
            }
        }
    }
    dict for {port entry} [dict get $netlist ports] {
        lassign $entry direction net
        if {$direction eq "output"} {
            if {![dict exists $port_loads $port]} {
                error "no SDC load of output port $port"
            }
            if {![dict exists $loads $net]} {
                error "output port $port is on $net, which no cell drives"
            }
            dict set loads $net [expr {[dict get $loads $net] + [dict get $port_loads $port]}]
        }
    }
    return $loads
}

proc sutau::predict::pin_capacitance {cells type pin} {
    if {![dict exists $cells $type pins $pin]} {
        error "the library has no capacitance of $type $pin"
    }
    return [dict get $cells $type pins $pin]
}

# MODEL

# Parameter rows of one kit and corner by {cell pin sense edge}
proc sutau::predict::parameters {rows kit corner} {
    set found {}
    foreach row $rows {
        if {[dict get $row kit] eq $kit && [dict get $row corner] eq $corner} {
            dict set found [list [dict get $row cell] [dict get $row related_pin] [dict get $row sense] [dict get $row edge]] $row
        }
    }
    if {[dict size $found] == 0} {
        error "no parameter row of $kit $corner"
    }
    return $found
}

# Delay in ps of one cell on one arc and output edge, d = tau (g h + alpha
# p_inv), with h its load over the capacitance of the pin it is entered at
proc sutau::predict::delay {parameters cells type pin sense edge load} {
    set cell [sutau::kits::short_name $type]
    set key [list $cell $pin $sense $edge]
    if {![dict exists $parameters $key]} {
        error "no effort parameters of $key"
    }
    set row [dict get $parameters $key]
    set fanout [expr {$load / [pin_capacitance $cells $type $pin]}]
    return [expr {[dict get $row tau_ps] * ([dict get $row g] * $fanout + [dict get $row alpha] * [dict get $row p_inv])}]
}

# The arrival that a cell output takes from its fan-in
proc sutau::predict::combine {arrivals} {
    return [tcl::mathfunc::max {*}$arrivals]
}

# Arrival of both edges at every net in ps, from 0 at every input port,
# through the whole netlist in topological order: each cell output takes,
# for each edge, the latest of its inputs' arrivals plus the cell's delay
# on that arc
proc sutau::predict::arrivals {netlist cells loads parameters} {
    set arrivals {}
    dict for {port entry} [dict get $netlist ports] {
        lassign $entry direction net
        if {$direction eq "input"} {
            dict set arrivals $net {rise 0.0 fall 0.0}
        }
    }
    set waiting [dict get $netlist instances]
    while {[dict size $waiting] > 0} {
        set progress 0
        dict for {name instance} $waiting {
            lassign $instance type pins
            set cell [sutau::kits::short_name $type]
            set ready 1
            foreach pin [sutau::cells::inputs $cell] {
                if {![dict exists $arrivals [dict get $pins $pin]]} {
                    set ready 0
                }
            }
            if {!$ready} {
                continue
            }
            set output [dict get $pins [sutau::cells::output $cell]]
            foreach edge {rise fall} {
                set candidates {}
                foreach arc [sutau::cells::arcs $cell] {
                    set pin [dict get $arc pin]
                    set sense [dict get $arc sense]
                    set input_edge [expr {$sense eq "positive_unate" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
                    lappend candidates [expr {[dict get $arrivals [dict get $pins $pin] $input_edge]
                        + [delay $parameters $cells $type $pin $sense $edge [dict get $loads $output]]}]
                }
                dict set arrivals $output $edge [combine $candidates]
            }
            dict unset waiting $name
            set progress 1
        }
        if {!$progress} {
            error "the netlist has a loop or an undriven input through [lsort [dict keys $waiting]]"
        }
    }
    return $arrivals
}

# Effort delay of every stage of an exported path and their sum, and the
# graph arrival at the path's end, in ps. STAGES are the plan's.
proc sutau::predict::path {netlist cells loads parameters arrivals stages end_net end_edge} {
    set delays {}
    foreach stage $stages {
        set type [dict get $stage cell]
        set instance [dict get $netlist instances [dict get $stage instance]]
        set output [dict get [lindex $instance 1] [dict get $stage output]]
        lappend delays [delay $parameters $cells $type [dict get $stage input] [sutau::paths::sense $stage] \
            [dict get $stage output_edge] [dict get $loads $output]]
    }
    return [dict create delays $delays sum [tcl::mathop::+ {*}$delays] graph [dict get $arrivals $end_net $end_edge]]
}
