namespace eval sutau::standby {
    # S, each operating point runs at both, in this order, as the cells' leakage decks do
    variable gmins [list ga [lindex $sutau::deck::leakage_gmins 0] gb [lindex $sutau::deck::leakage_gmins 1]]
    variable gmin_limit 1.0                ;# %, between the supply currents of the two gmins
    variable model_limit 5.0               ;# %, state-table model against ngspice
    variable units {pW -3 nW 0 uW 3 mW 6 W 9}
}

# LIBERTY GROUPS

# Groups of TYPE directly inside TEXT, as {name body} with the body
# between the group's braces. Comments must be gone.
proc sutau::standby::groups {text type source} {
    set heads {}
    set pattern "\\m$type\\s*\\(\\s*\"?(\[^\")\]*)\"?\\s*\\)\\s*\[\{\]"
    foreach {whole name} [regexp -all -indices -inline $pattern $text] {
        dict set heads [lindex $whole 1] [string range $text {*}$name]
    }
    set found {}
    set depth 0
    set open ""
    foreach brace [regexp -all -indices -inline {[{}]} $text] {
        set position [lindex $brace 0]
        if {[string index $text $position] eq "\{"} {
            if {$depth == 0 && [dict exists $heads $position]} {
                set open $position
            }
            incr depth
            continue
        }
        incr depth -1
        if {$depth < 0} {
            error "$source: a closing brace at character $position has no opening one"
        }
        if {$depth == 0 && $open ne ""} {
            lappend found [list [dict get $heads $open] [string range $text $open+1 $position-1]]
            set open ""
        }
    }
    if {$depth != 0} {
        error "$source: $depth groups are not closed"
    }
    return $found
}

# Simple attributes of a group body, outside its inner groups, with their
# quotes taken off
proc sutau::standby::attributes {body} {
    set outer ""
    set depth 0
    set from 0
    foreach brace [regexp -all -indices -inline {[{}]} $body] {
        set position [lindex $brace 0]
        if {[string index $body $position] eq "\{"} {
            if {$depth == 0} {
                append outer [string range $body $from $position-1] \;
            }
            incr depth
        } else {
            incr depth -1
            if {$depth == 0} {
                set from [expr {$position + 1}]
            }
        }
    }
    append outer [string range $body $from end]
    set found {}
    foreach {match name value} [regexp -all -inline {(\w+)\s*:\s*("[^"]*"|[^;"]*?)\s*;} $outer] {
        dict set found $name [string trim [string trim $value] \"]
    }
    return $found
}

# STATE TABLE

# A decimal number as {mantissa exponent}, so that sums stay exact
proc sutau::standby::decimal {text} {
    if {![regexp {^\s*\+?([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?\s*$} $text -> whole fraction exponent]
            || "$whole$fraction" eq ""} {
        error "'$text' is not a non-negative number"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    set digits [string trimleft $whole$fraction 0]
    set mantissa [expr {$digits eq "" ? 0 : $digits}]
    return [list $mantissa [expr {[scan $exponent %d] - [string length $fraction]}]]
}

# Pin levels of a when condition, such as !A&B, naming every input once
proc sutau::standby::when_levels {when inputs} {
    set levels {}
    foreach term [split $when &] {
        if {![regexp {^\s*(!?)\s*(\w+)\s*$} $term -> invert pin]} {
            error "cannot read when '$when'"
        }
        if {$pin ni $inputs} {
            error "when '$when' names $pin, which is not an input (inputs: $inputs)"
        }
        if {[dict exists $levels $pin]} {
            error "when '$when' names $pin twice"
        }
        dict set levels $pin [expr {$invert eq "" ? 1 : 0}]
    }
    if {[dict size $levels] != [llength $inputs]} {
        error "when '$when' does not name every input of $inputs"
    }
    return [lmap pin $inputs {dict get $levels $pin}]
}

proc sutau::standby::condition {inputs levels} {
    set pins {}
    foreach pin $inputs level $levels {
        dict set pins $pin $level
    }
    return [sutau::cells::condition $pins]
}

# Every cell of a Liberty text with its inputs, its output and function,
# and the leakage power of every input vector in nW, both as text and as
# {mantissa exponent}. States are keyed by the input levels in pin order.
proc sutau::standby::liberty_states {text source} {
    variable units
    regsub -all {/\*.*?\*/} $text { } text
    set libraries [groups $text library $source]
    if {[llength $libraries] != 1} {
        error "$source holds [llength $libraries] library groups"
    }
    set library [lindex $libraries 0 1]
    set header [attributes $library]
    if {![dict exists $header leakage_power_unit]
            || ![regexp {^(1|10|100)(pW|nW|uW|mW|W)$} [dict get $header leakage_power_unit] -> multiplier unit]} {
        error "$source: no leakage_power_unit of 1, 10 or 100 pW, nW, uW, mW or W"
    }
    set shift [expr {[dict get $units $unit] + [string length $multiplier] - 1}]

    set cells {}
    foreach cell [groups $library cell $source] {
        lassign $cell name body
        set inputs {}
        set outputs {}
        foreach pin [groups $body pin $source] {
            lassign $pin pin_name pin_body
            set pin_attributes [attributes $pin_body]
            if {![dict exists $pin_attributes direction]} {
                error "$source: $name pin $pin_name has no direction"
            }
            switch -- [dict get $pin_attributes direction] {
                input { lappend inputs $pin_name }
                output {
                    if {![dict exists $pin_attributes function]} {
                        error "$source: $name output $pin_name has no function"
                    }
                    lappend outputs $pin_name [dict get $pin_attributes function]
                }
                default { error "$source: $name pin $pin_name is [dict get $pin_attributes direction]" }
            }
        }
        if {[llength $outputs] != 2} {
            error "$source: $name has [expr {[llength $outputs] / 2}] outputs, not one"
        }
        if {[llength $inputs] == 0} {
            error "$source: $name has no input"
        }

        # One leakage group for every input vector
        set powers {}
        foreach group [groups $body leakage_power $source] {
            set group_attributes [attributes [lindex $group 1]]
            foreach attribute {when value} {
                if {![dict exists $group_attributes $attribute]} {
                    error "$source: $name has a leakage_power group without $attribute"
                }
            }
            if {[catch {when_levels [dict get $group_attributes when] $inputs} levels]} {
                error "$source: $name: $levels"
            }
            if {[dict exists $powers $levels]} {
                error "$source: $name has two leakage groups for [condition $inputs $levels]"
            }
            set value [dict get $group_attributes value]
            if {[catch {decimal $value} exact]} {
                error "$source: $name [condition $inputs $levels]: leakage $exact"
            }
            lassign $exact mantissa exponent
            dict set powers $levels [dict create text $value nw [expr {double($value) * 10.0 ** $shift}] \
                exact [list $mantissa [expr {$exponent + $shift}]]]
        }
        for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
            set levels [sutau::util::bits $code [llength $inputs]]
            if {![dict exists $powers $levels]} {
                error "$source: $name has no leakage group for [condition $inputs $levels]"
            }
        }
        dict set cells $name [dict create inputs $inputs output [lindex $outputs 0] function [lindex $outputs 1] powers $powers]
    }
    if {[dict size $cells] == 0} {
        error "$source holds no cell"
    }
    return $cells
}

# FUNCTIONS

# A Liberty function as a Tcl expression over bit-parallel values: ! and
# the postfix ' invert, then ^, then & (also * or a space), then | (also
# +), the order the Liberty format gives. Pins become $values(PIN), 1 the
# all-ones $mask; the result must be masked.
proc sutau::standby::function_expression {function inputs} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $function]
    set position 0
    set expression [parse_or $tokens position $inputs $function]
    if {$position != [llength $tokens]} {
        error "cannot read function '$function' from '[lindex $tokens $position]'"
    }
    return $expression
}

proc sutau::standby::parse_or {tokens positionVar inputs function} {
    upvar 1 $positionVar position
    set terms [list [parse_and $tokens position $inputs $function]]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        lappend terms [parse_and $tokens position $inputs $function]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms { | }])"}]
}

proc sutau::standby::parse_and {tokens positionVar inputs function} {
    upvar 1 $positionVar position
    set terms [list [parse_xor $tokens position $inputs $function]]
    while {1} {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {!($token in {! (} || [regexp {^\w+$} $token])} {
            break
        }
        lappend terms [parse_xor $tokens position $inputs $function]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms { & }])"}]
}

proc sutau::standby::parse_xor {tokens positionVar inputs function} {
    upvar 1 $positionVar position
    set terms [list [parse_unary $tokens position $inputs $function]]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        lappend terms [parse_unary $tokens position $inputs $function]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms { ^ }])"}]
}

proc sutau::standby::parse_unary {tokens positionVar inputs function} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        set term "(~[parse_unary $tokens position $inputs $function])"
    } elseif {$token eq "("} {
        set term [parse_or $tokens position $inputs $function]
        if {[lindex $tokens $position] ne ")"} {
            error "function '$function' has no closing bracket"
        }
        incr position
    } elseif {$token eq "1"} {
        set term {$mask}
    } elseif {$token eq "0"} {
        set term 0
    } elseif {[regexp {^[A-Za-z_]\w*$} $token]} {
        if {$token ni $inputs} {
            error "function '$function' names $token, which is not an input (inputs: $inputs)"
        }
        set term "\$values($token)"
    } else {
        error "cannot read function '$function' at '$token'"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set term "(~$term)"
    }
    return $term
}

# Value of a function expression under VALUES (pin to bit-parallel value)
proc sutau::standby::evaluate {expression pin_values mask} {
    array set values $pin_values
    return [expr "($expression) & \$mask"]
}

# BIT-PARALLEL VALUES

# Bit v of an input's value is its level in vector v. The first input is
# the most significant bit of the vector number.
proc sutau::standby::input_patterns {count} {
    set size [expr {1 << $count}]
    set mask [expr {(1 << $size) - 1}]
    set patterns {}
    for {set index 0} {$index < $count} {incr index} {
        set run [expr {1 << ($count - 1 - $index)}]
        set block [expr {((1 << $run) - 1) << $run}]
        lappend patterns [expr {$block * $mask / ((1 << (2 * $run)) - 1)}]
    }
    return $patterns
}

# Index of the lowest set bit of a positive value
proc sutau::standby::lowest_bit {value} {
    if {$value <= 0} {
        error "no bit set"
    }
    set bit [expr {$value & -$value}]
    set low 0
    set high 1
    while {($bit >> $high) != 0} {
        set high [expr {$high * 2}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {($bit >> $middle) != 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Adds an addend, held as one value per bit plane, to a sum held the same way
proc sutau::standby::add_planes {sum addend} {
    set carry 0
    set result {}
    set count [expr {max([llength $sum], [llength $addend])}]
    for {set bit 0} {$bit < $count} {incr bit} {
        set first [expr {$bit < [llength $sum] ? [lindex $sum $bit] : 0}]
        set second [expr {$bit < [llength $addend] ? [lindex $addend $bit] : 0}]
        set half [expr {$first ^ $second}]
        lappend result [expr {$half ^ $carry}]
        set carry [expr {($first & $second) | ($half & $carry)}]
    }
    if {$carry != 0} {
        lappend result $carry
    }
    return $result
}

# MODEL

# Input ports of a parsed netlist in port order, as {port net}
proc sutau::standby::input_ports {netlist} {
    set ports {}
    dict for {port entry} [dict get $netlist ports] {
        lassign $entry direction net
        if {$direction eq "input"} {
            lappend ports [list $port $net]
        }
    }
    if {[llength $ports] == 0} {
        error "the netlist has no input port"
    }
    return $ports
}

# Net values of the netlist for every input vector at once, and the
# standby power of every vector as a sum over the cells' states, exact in
# units of 10^scale nW, held in bit planes. CELLS are liberty_states.
proc sutau::standby::model {netlist cells} {
    set ports [input_ports $netlist]
    set count [llength $ports]
    if {$count > 20} {
        error "$count inputs are too many to enumerate"
    }
    set size [expr {1 << $count}]
    set mask [expr {(1 << $size) - 1}]
    set values {}
    foreach port $ports pattern [input_patterns $count] {
        dict set values [lindex $port 1] $pattern
    }

    # Instances in an order in which every input is known
    set ordered {}
    set expressions {}
    set waiting [dict get $netlist instances]
    while {[dict size $waiting] > 0} {
        set progress 0
        dict for {name instance} $waiting {
            lassign $instance type pins
            if {![dict exists $cells $type]} {
                error "instance $name is a $type, which the library does not hold"
            }
            set cell [dict get $cells $type]
            set nets {}
            foreach pin [concat [dict get $cell inputs] [dict get $cell output]] {
                if {![dict exists $pins $pin]} {
                    error "instance $name ($type) has no connection to $pin"
                }
                lappend nets [dict get $pins $pin]
            }
            set ready 1
            foreach net [lrange $nets 0 end-1] {
                if {![dict exists $values $net]} {
                    set ready 0
                }
            }
            if {!$ready} {
                continue
            }
            if {![dict exists $expressions $type]} {
                dict set expressions $type [function_expression [dict get $cell function] [dict get $cell inputs]]
            }
            set pin_values {}
            foreach pin [dict get $cell inputs] net [lrange $nets 0 end-1] {
                lappend pin_values $pin [dict get $values $net]
            }
            set output [lindex $nets end]
            if {[dict exists $values $output]} {
                error "net $output has two drivers, one of them $name"
            }
            dict set values $output [evaluate [dict get $expressions $type] $pin_values $mask]
            lappend ordered [list $name $type [lrange $nets 0 end-1]]
            dict unset waiting $name
            set progress 1
        }
        if {!$progress} {
            error "the netlist has a loop or an undriven input through [lsort [dict keys $waiting]]"
        }
    }

    # One unit for every state power
    set scale ""
    dict for {type cell} $cells {
        dict for {levels power} [dict get $cell powers] {
            set exponent [lindex [dict get $power exact] 1]
            if {$scale eq "" || $exponent < $scale} {
                set scale $exponent
            }
        }
    }

    # Each cell adds the power of its state in every vector. Its states
    # exclude each other, so one addend holds all of them.
    set sum {}
    foreach entry $ordered {
        lassign $entry name type nets
        set cell [dict get $cells $type]
        set indicators [list $mask]
        foreach net $nets {
            set value [dict get $values $net]
            set split {}
            foreach indicator $indicators {
                lappend split [expr {$indicator & ~$value}] [expr {$indicator & $value}]
            }
            set indicators $split
        }
        set addend {}
        set code 0
        foreach indicator $indicators {
            lassign [dict get $cell powers [sutau::util::bits $code [llength $nets]] exact] mantissa exponent
            set amount [expr {$mantissa * 10 ** ($exponent - $scale)}]
            incr code
            for {set bit 0} {$amount >> $bit != 0} {incr bit} {
                if {($amount >> $bit) & 1} {
                    while {[llength $addend] <= $bit} {
                        lappend addend 0
                    }
                    lset addend $bit [expr {[lindex $addend $bit] | $indicator}]
                }
            }
        }
        set sum [add_planes $sum $addend]
    }
    return [dict create ports $ports count $count mask $mask values $values instances $ordered scale $scale planes $sum]
}

# The least or most leaky vector, the lower vector number among equals
proc sutau::standby::extreme {model kind} {
    set mask [dict get $model mask]
    set candidates $mask
    set planes [dict get $model planes]
    for {set bit [expr {[llength $planes] - 1}]} {$bit >= 0} {incr bit -1} {
        set plane [lindex $planes $bit]
        switch -- $kind {
            least { set kept [expr {$candidates & ~$plane}] }
            most { set kept [expr {$candidates & $plane}] }
            default { error "no extreme $kind (least or most)" }
        }
        if {$kept != 0} {
            set candidates $kept
        }
    }
    return [lowest_bit $candidates]
}

proc sutau::standby::check_vector {model vector} {
    if {![string is digit -strict $vector] || $vector >= (1 << [dict get $model count])} {
        error "vector $vector is not one of the [expr {1 << [dict get $model count]}] vectors"
    }
}

# Standby power of one vector in nW, summed over the cells' states
proc sutau::standby::power {model cells vector} {
    check_vector $model $vector
    set total 0.0
    foreach entry [dict get $model instances] {
        lassign $entry name type nets
        set levels [lmap net $nets {expr {([dict get $model values $net] >> $vector) & 1}}]
        set total [expr {$total + [dict get $cells $type powers $levels nw]}]
    }
    return $total
}

# The same sum from the bit planes, as an exact decimal text
proc sutau::standby::exact_power {model vector} {
    check_vector $model $vector
    set units 0
    set bit 0
    foreach plane [dict get $model planes] {
        set units [expr {$units | ((($plane >> $vector) & 1) << $bit)}]
        incr bit
    }
    return "${units}e[dict get $model scale]"
}

# VECTORS

# Six vectors fixed by the number of inputs: every input low, every input
# high, the odd and the even inputs in port order high, and the first and
# the second half high (the first half holding the middle input)
proc sutau::standby::fixed_vectors {count} {
    set all [expr {(1 << $count) - 1}]
    set odd 0
    for {set index 0} {$index < $count} {incr index 2} {
        set odd [expr {$odd | (1 << ($count - 1 - $index))}]
    }
    set second [expr {(1 << ($count / 2)) - 1}]
    return [list 0 $all $odd [expr {$all ^ $odd}] [expr {$all ^ $second}] $second]
}

# The vectors that ngspice runs, as {kind vector}
proc sutau::standby::vectors {model} {
    set chosen [list least [extreme $model least] most [extreme $model most]]
    set number 0
    foreach vector [fixed_vectors [dict get $model count]] {
        lappend chosen fixed[incr number] $vector
    }
    return $chosen
}

# Levels of a vector as PORT=LEVEL in port order
proc sutau::standby::inputs_text {ports vector} {
    return [join [lmap port $ports level [sutau::util::bits $vector [llength $ports]] {string cat [lindex $port 0] = $level}]]
}

# DECK

# A SPICE node for a Verilog net
proc sutau::standby::node {net} {
    return n_[regsub -all {[^A-Za-z0-9_]} $net _]
}

# The operating points of the whole netlist at every vector of VECTORS
# ({kind vector}), each at both gmins. NETLISTS gives the extracted
# subcircuit file of every cell type. Every vector sets all inputs with
# alterparam, and the reset that applies them also drops the gmin option,
# so the option follows the reset.
proc sutau::standby::deck_text {kit corner netlist netlists vectors} {
    variable gmins
    set settings [sutau::kits::corner $corner]
    set vdd [dict get $settings vdd]
    set ports [input_ports $netlist]

    set lines [list "* $kit $corner standby operating points of the boundary logic, extracted netlists" \
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        [sutau::deck::models [dict get $settings process]]]
    set used [lsort -unique [lmap {name instance} [dict get $netlist instances] {lindex $instance 0}]]
    set subckt_ports {}
    foreach type $used {
        if {![dict exists $netlists $type]} {
            error "no extracted netlist of $type"
        }
        set path [file normalize [dict get $netlists $type]]
        set text [sutau::util::read_file $path]
        if {$type ni [sutau::kits::subckt_names $path]} {
            error "$path holds no subcircuit $type"
        }
        dict set subckt_ports $type [sutau::netlist::ports [join [sutau::netlist::block $text $type $path] \n]]
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $settings temperature]" ""

    # SUPPLIES
    lappend lines "* SUPPLIES" "vpwr vpwr 0 $vdd" "vpb vpb 0 $vdd" "vgnd vgnd 0 0" "vnb vnb 0 0" ""

    # INPUTS
    lappend lines "* INPUTS"
    set nodes {}
    set index 0
    foreach port $ports {
        lappend lines ".param level_$index=0" "vin_$index [node [lindex $port 1]] 0 dc {level_$index}"
        incr index
    }
    lappend lines ""

    # CELLS
    lappend lines "* CELLS"
    set names {}
    dict for {name instance} [dict get $netlist instances] {
        lassign $instance type pins
        set connections {}
        foreach port [dict get $subckt_ports $type] {
            switch -- $port {
                VPWR { lappend connections vpwr }
                VPB { lappend connections vpb }
                VGND { lappend connections vgnd }
                VNB { lappend connections vnb }
                default {
                    if {![dict exists $pins $port]} {
                        error "instance $name leaves port $port of $type open"
                    }
                    set net [dict get $pins $port]
                    set spice [node $net]
                    if {[dict exists $nodes $spice] && [dict get $nodes $spice] ne $net} {
                        error "nets $net and [dict get $nodes $spice] both become node $spice"
                    }
                    dict set nodes $spice $net
                    lappend connections $spice
                }
            }
        }
        set spice_name x[regsub -all {[^A-Za-z0-9_]} $name _]
        if {$spice_name in $names} {
            error "two instances become $spice_name"
        }
        lappend names $spice_name
        lappend lines "$spice_name [join $connections] $type"
    }
    lappend lines ""

    # OPERATING POINTS
    lappend lines ".control"
    foreach {kind vector} $vectors {
        lappend lines "* $kind: vector $vector"
        set index 0
        foreach level [sutau::util::bits $vector [llength $ports]] {
            lappend lines "alterparam level_$index=[expr {$level ? $vdd : 0}]"
            incr index
        }
        lappend lines "reset"
        dict for {label gmin} $gmins {
            lappend lines "option gmin=$gmin" "op" "let ${kind}_$label = -(i(vpwr) + i(vpb))" "print ${kind}_$label"
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# RESULTS

# Standby power in nW of every vector from the supply currents of a run,
# at the lower gmin. The two gmins must agree within gmin_limit.
proc sutau::standby::measured {values vectors vdd source} {
    variable gmins
    variable gmin_limit
    set powers {}
    foreach {kind vector} $vectors {
        set currents {}
        dict for {label gmin} $gmins {
            set name [string tolower ${kind}_$label]
            if {![dict exists $values $name]} {
                error "$source: no supply current of $kind (vector $vector) at gmin $gmin"
            }
            set current [dict get $values $name]
            if {![sutau::util::is_number $current] || $current <= 0} {
                error "$source: the supply current of $kind (vector $vector) at gmin $gmin is '$current', not a positive number"
            }
            lappend currents $current
        }
        set first [lindex $currents 0]
        set last [lindex $currents end]
        set change [expr {abs($first - $last) / $last * 100.0}]
        if {$change > $gmin_limit} {
            error [format "%s: %s (vector %d) draws %.6g A at gmin %s and %.6g A at gmin %s, %.3f%% apart, past %g%%" \
                $source $kind $vector $first [lindex $gmins 1] $last [lindex $gmins end] $change $gmin_limit]
        }
        dict set powers $kind [dict create currents $currents nw [expr {$vdd * $last * 1e9}]]
    }
    return $powers
}

proc sutau::standby::columns {} {
    return {kit corner kind vector inputs model_nw ngspice_nw error_pct}
}

# CSV rows of the model against ngspice. PLAN holds {kind vector inputs
# model_nw} of every vector.
proc sutau::standby::rows {kit corner plan powers} {
    set rows {}
    foreach entry $plan {
        lassign $entry kind vector inputs model
        if {![dict exists $powers $kind]} {
            error "$kit $corner: no ngspice power of $kind"
        }
        set ngspice [dict get $powers $kind nw]
        lappend rows [dict create kit $kit corner $corner kind $kind vector $vector inputs $inputs \
            model_nw $model ngspice_nw $ngspice error_pct [expr {($model - $ngspice) / $ngspice * 100.0}]]
    }
    return $rows
}

# Rows whose model misses ngspice by more than model_limit
proc sutau::standby::misses {rows} {
    variable model_limit
    set misses {}
    foreach row $rows {
        if {![sutau::util::is_number [dict get $row error_pct]]} {
            error "[dict get $row kit] [dict get $row corner] [dict get $row kind]: error '[dict get $row error_pct]' is not a number"
        }
        if {abs([dict get $row error_pct]) > $model_limit} {
            lappend misses [format "%s %s %s vector %s (%s): model %.6g nW, ngspice %.6g nW, %+.2f%% past %g%%" \
                [dict get $row kit] [dict get $row corner] [dict get $row kind] [dict get $row vector] [dict get $row inputs] \
                [dict get $row model_nw] [dict get $row ngspice_nw] [dict get $row error_pct] $model_limit]
        }
    }
    return $misses
}
