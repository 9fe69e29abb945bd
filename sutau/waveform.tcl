namespace eval sutau::waveform {
    # Shares of the swing at which the driver's edge is sampled
    variable shares {0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99}
    variable stages 6
    variable sampled_stage 4
    variable fanout 4
    variable ramp 1e-10        ;# s, the ideal input of the first stage
}

# DRIVER WAVEFORM

# A normalised input edge for the arc decks: the edge of an inv_1 of the
# kit at fanout 4 inside a chain, in place of an ideal ramp. Times are in
# units of the ideal ramp of the same slew, so the edge crosses the lower
# and upper slew thresholds exactly where that ramp would.

proc sutau::waveform::file_path {} {
    return [file join $sutau::root templates waveforms.tcl]
}

proc sutau::waveform::shape {kit {path ""}} {
    if {$path eq ""} {
        set path [file_path]
    }
    set rows [sutau::util::command_rows $path waveform]
    set found {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "$path: waveform row '$row' needs a kit and its points"
        }
        lassign $row name points
        if {$name eq $kit} {
            lappend found $points
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] waveforms of $kit, not one"
    }
    check [lindex $found 0] $path
    return [lindex $found 0]
}

# Points {time share} from 0 to 1 in both, time rising throughout
proc sutau::waveform::check {points source} {
    if {[llength $points] < 3} {
        error "$source: a waveform needs three points or more"
    }
    set last_time -Inf
    set last_share -Inf
    foreach point $points {
        if {[llength $point] != 2 || ![sutau::util::is_number [lindex $point 0]] || ![sutau::util::is_number [lindex $point 1]]} {
            error "$source: waveform point '$point' is not a pair of numbers"
        }
        lassign $point time share
        if {$time <= $last_time || $share < $last_share} {
            error "$source: waveform point '$point' does not follow the one before"
        }
        set last_time $time
        set last_share $share
    }
    if {[lindex $points 0] ne {0 0} || [lindex $points end 1] != 1} {
        error "$source: a waveform runs from {0 0} to a share of 1"
    }
}

# Length of an edge in units of the ideal ramp
proc sutau::waveform::length {points} {
    return [lindex $points end 0]
}

# The share of the swing done at X ideal ramps after the edge starts, as an
# expression of X: linear between the points, 0 before and 1 after
proc sutau::waveform::expression {points x} {
    set text 1
    for {set index [expr {[llength $points] - 1}]} {$index > 0} {incr index -1} {
        lassign [lindex $points [expr {$index - 1}]] before_time before_share
        lassign [lindex $points $index] time share
        set slope [format %.6g [expr {($share - $before_share) / ($time - $before_time)}]]
        set text "($x<$time ? $before_share+($x-$before_time)*$slope : $text)"
    }
    return "($x<=0 ? 0 : $text)"
}

# Sources of a deck's inputs with shaped edges: one behavioural source
# gives the shared edge from 0 to 1 from t1, RAMP times the waveform's times
# long, and each input follows it from its base level to its top through a
# linear controlled source, so a falling input has base above top. A
# behavioural source, because ngspice stops a transient at a corner of the
# same edge as a PWL source, on both edges of one point (hd a21oi_1 B1
# with A1 low and A2 high, a 0.7775 ns ramp into 1.138 fF at 25 C: "timestep
# too small" at the 20% corner, 0.242287 ns, with a step of 1.28e-24 s,
# also with each input its own PWL source). One source for all inputs,
# because each costs its expression at every step (an o22ai_1 deck took 18%
# longer with four).
proc sutau::waveform::sources {nets points} {
    set lines [list "bwave wave 0 v=[expression $points "((time-t1)/ramp)"]"]
    foreach net $nets {
        lappend lines "v${net}_base ${net}_base 0 'base_$net'" "e$net $net ${net}_base wave 0 'top_$net-base_$net'"
    }
    return $lines
}

# CHAIN DECK

proc sutau::waveform::deck_text {kit corner netlist} {
    variable shares
    variable stages
    variable sampled_stage
    variable fanout
    variable ramp
    set conditions [sutau::kits::corner $corner]
    set vdd [dict get $conditions vdd]
    set subckt [sutau::kits::cell $kit inv_1]
    set lines {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set input [expr {$stage == 1 ? "in" : "n[expr {$stage - 1}]"}]
        lappend lines "x$stage [sutau::deck::instance_ports $netlist inv_1 [dict create A $input Y n$stage]] $subckt"
        for {set copy 1} {$copy < $fanout} {incr copy} {
            lappend lines "x${stage}_$copy [sutau::deck::instance_ports $netlist inv_1 [dict create A n$stage Y d${stage}_$copy]] $subckt"
        }
    }
    set measures {}
    foreach share $shares index [sutau::deck::range [llength $shares]] {
        lappend measures "meas tran r$index when v(n$sampled_stage)=[expr {$share * $vdd}] rise=1" \
            "meas tran f$index when v(n$sampled_stage)=[expr {(1.0 - $share) * $vdd}] fall=1"
    }
    set t2 2e-9
    set stop 4e-9
    return [join [list \
        "* $kit $corner driver waveform, inv_1 chain at fanout $fanout" \
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        [sutau::deck::models [dict get $conditions process]] \
        ".include [file normalize $netlist]" \
        ".temp [dict get $conditions temperature]" \
        ".option [sutau::deck::options]" "" \
        "vdd vpwr 0 $vdd" "vss vgnd 0 0" \
        "vin in 0 pwl(0 0 2e-11 0 [expr {2e-11 + $ramp}] $vdd $t2 $vdd [expr {$t2 + $ramp}] 0)" \
        {*}$lines "" \
        ".control" "tran 2.5e-13 $stop 0 2.5e-13" [sutau::spice::rusage_line] {*}$measures ".endc" ".end"] \n]\n
}

# The normalised edge from the measured crossings: each share's time in
# units of the ideal ramp through the same slew thresholds, rise and fall
# averaged, closed by a point of share 0 and one of share 1 that continue
# the first and last steps, and moved to start at 0
proc sutau::waveform::from_values {values header} {
    variable shares
    set lower [expr {[dict get $header slew_lower_threshold_pct_rise] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_rise] / 100.0}]
    foreach edge {rise fall} {
        if {[dict get $header slew_lower_threshold_pct_$edge] / 100.0 != $lower
                || [dict get $header slew_upper_threshold_pct_$edge] / 100.0 != $upper} {
            error "rise and fall slew thresholds differ"
        }
    }
    set times {}
    foreach edge {r f} {
        set crossings {}
        foreach share $shares index [sutau::deck::range [llength $shares]] {
            if {![dict exists $values $edge$index] || ![sutau::util::is_number [dict get $values $edge$index]]} {
                error "no crossing $edge$index"
            }
            dict set crossings $share [dict get $values $edge$index]
        }
        set low [interpolate $crossings $lower]
        set high [interpolate $crossings $upper]
        if {$high <= $low} {
            error "the [expr {$edge eq "r" ? "rising" : "falling"}] edge crosses $upper before $lower"
        }
        foreach share $shares {
            dict lappend times $share [expr {$lower + ($upper - $lower) * ([dict get $crossings $share] - $low) / ($high - $low)}]
        }
    }
    set points {}
    foreach share $shares {
        lassign [dict get $times $share] rise fall
        lappend points [list [expr {($rise + $fall) / 2.0}] $share]
    }
    set first [expr {2 * [lindex $points 0 0] - [lindex $points 1 0]}]
    set last [expr {2 * [lindex $points end 0] - [lindex $points end-1 0]}]
    set points [concat [list [list $first 0]] $points [list [list $last 1]]]
    set result {}
    foreach point $points {
        lassign $point time share
        lappend result [list [format %.4f [expr {$time - $first}]] $share]
    }
    lset result 0 {0 0}
    return $result
}

# Time at a share of the swing, linear between sampled shares
proc sutau::waveform::interpolate {crossings share} {
    set previous {}
    dict for {at time} $crossings {
        if {$at == $share} {
            return $time
        }
        if {$previous ne "" && $at > $share} {
            lassign $previous low_share low_time
            return [expr {$low_time + ($share - $low_share) / ($at - $low_share) * ($time - $low_time)}]
        }
        set previous [list $at $time]
    }
    error "share $share lies outside the sampled edge"
}
