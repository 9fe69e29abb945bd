package require tcltest
namespace import ::tcltest::*
package require sutau

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.deck.[pid]]
configure -tmpdir $scratch
file mkdir $scratch

set grid {slews {0.3 1.5} loads {0.001 0.01}}
set drive 150.0   ;# ns/pF, 1.5 ns over the largest load of 0.01 pF

customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {abs($got - $want) > 1e-9 * abs($want)} {
            return 0
        }
    }
    return 1
}}}

foreach kit {hd hdll} {
    set headers($kit) [sutau::header::read $kit]
    set netlists($kit) [file join $scratch $kit inv_1.spice]
    sutau::netlist::write $kit inv_1 $netlists($kit)
    set decks($kit) [sutau::deck::text inv_1 $kit tt_025C_1v80 plain $netlists($kit) $headers($kit) $grid tail 0.05e-9]
}

# Settings of every transient in a deck, in order: {ramp t1 load step stop base top}
proc points {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^alterparam (ramp|t1) = (\S+)$} $line -> name value]} {
            dict set point $name $value
        } elseif {[regexp {^alter cload = (\S+)$} $line -> value]} {
            dict set point cload $value
        } elseif {[regexp {^alter va_base dc = (\S+)$} $line -> value]} {
            dict set point base_a $value
        } elseif {[regexp {^alter ea gain = (\S+)$} $line -> value]} {
            dict set point top_a [expr {[dict get $point base_a] + $value}]
        } elseif {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $line -> step stop cap]} {
            if {$step ne $cap} {
                error "step $step and cap $cap differ"
            }
            lappend found [list [dict get $point ramp] [dict get $point t1] \
                [dict get $point cload] $step $stop [dict get $point base_a] [dict get $point top_a]]
        }
    }
    return $found
}

# CORNERS

test deck-1.1 {the hd deck sets 25 C} {
    regexp -all -line {^\.temp 25$} $decks(hd)
} 1

test deck-1.2 {the hdll deck sets 25 C} {
    regexp -all -line {^\.temp 25$} $decks(hdll)
} 1

test deck-1.3 {a deck at tt_060C_1v80 sets 60 C} {
    set text [sutau::deck::text inv_1 hd tt_060C_1v80 plain $netlists(hd) $headers(hd) $grid tail 0.05e-9]
    list [regexp -all -line {^\.temp 60$} $text] [regexp -all -line {^\.temp} $text]
} {1 1}

test deck-1.4 {a corner not on this machine fails} -body {
    sutau::deck::text inv_1 hd tt_100C_1v80 plain $netlists(hd) $headers(hd) $grid
} -returnCodes error -match glob -result {no corner tt_100C_1v80 *}

test deck-1.5 {nokit fails} -body {
    sutau::deck::text inv_1 nokit tt_025C_1v80 plain $netlists(hd) $headers(hd) $grid
} -returnCodes error -result {no kit nokit on this machine (kits: hd hdll)}

# RAMPS

# Two transients a point, one for each input edge
set slew_order {0.3 0.3 0.3 0.3 1.5 1.5 1.5 1.5}
set load_order {0.001 0.001 0.01 0.01 0.001 0.001 0.01 0.01}

test deck-2.1 {hd: a table slew of 0.3 ns is a 0.5 ns ramp} -body {
    lmap point [lrange [points $decks(hd)] 0 3] {lindex $point 0}
} -match close -result {5e-10 5e-10 5e-10 5e-10}

test deck-2.2 {hdll: a table slew of 0.3 ns is a 0.375 ns ramp} -body {
    lmap point [lrange [points $decks(hdll)] 0 3] {lindex $point 0}
} -match close -result {3.75e-10 3.75e-10 3.75e-10 3.75e-10}

test deck-2.3 {the 1.5 ns points: 2.5 ns in hd, 1.875 ns in hdll} -body {
    concat [lmap point [lrange [points $decks(hd)] 4 7] {lindex $point 0}] \
        [lmap point [lrange [points $decks(hdll)] 4 7] {lindex $point 0}]
} -match close -result {2.5e-9 2.5e-9 2.5e-9 2.5e-9 1.875e-9 1.875e-9 1.875e-9 1.875e-9}

test deck-2.4 {loads in farads, load index fastest} -body {
    lmap point [points $decks(hd)] {lindex $point 2}
} -match close -result {1e-15 1e-15 1e-14 1e-14 1e-15 1e-15 1e-14 1e-14}

test deck-2.5 {the input rises in the first transient of a point and falls in the second} {
    lmap point [lrange [points $decks(hd)] 0 1] {lrange $point 5 6}
} {{0 1.8} {1.8 0.0}}

test deck-2.6 {buf_1: a rising input measures the rising output and settles high} {
    set netlist [file join $scratch hd buf_1.spice]
    sutau::netlist::write hd buf_1 $netlist
    set text [sutau::deck::text buf_1 hd tt_025C_1v80 plain $netlist $headers(hd) $grid tail 0.05e-9]
    set lines [split $text \n]
    set start [lsearch $lines "tran *"]
    set end [lsearch -start $start $lines "destroy all"]
    list [lmap line [lsearch -all -inline [lrange $lines $start $end] "meas *"] {lindex $line 2}] \
        [regexp -line {^meas tran cr_0_0_0 trig v\(a\) val=0.9 rise=1 targ v\(x\) val=0.9 rise=1$} $text]
} {{cr_0_0_0 rt_0_0_0 sa_0_0_0} 1}

# TIMING

test deck-3.1 {hd, 0.3 ns and 1 fF: ramp 0.5 ns, edge 0.25 ns, so the step is 0.25 ns / 40} -body {
    dict values [sutau::deck::timing $headers(hd) 0.3 0.001 $drive]
} -match close -result {5e-10 1.25e-9 6.25e-12}

test deck-3.2 {hd, 0.3 ns and 10 fF: edge 2.5 ns, so the ramp sets the step} -body {
    dict values [sutau::deck::timing $headers(hd) 0.3 0.01 $drive]
} -match close -result {5e-10 8.0e-9 1.25e-11}

test deck-3.3 {hd, 1.5 ns and 1 fF: the edge sets the step} -body {
    dict values [sutau::deck::timing $headers(hd) 1.5 0.001 $drive]
} -match close -result {2.5e-9 3.25e-9 6.25e-12}

test deck-3.4 {hdll, 0.3 ns and 1 fF: ramp 0.375 ns, edge 0.1875 ns} -body {
    dict values [sutau::deck::timing $headers(hdll) 0.3 0.001 $drive]
} -match close -result {3.75e-10 0.9375e-9 4.6875e-12}

test deck-3.5 {no drive: the ramp alone sets the step, 10 ns of settling} -body {
    dict values [sutau::deck::timing $headers(hd) 0.3 0.001 ""]
} -match close -result {5e-10 1.1e-8 1.25e-11}

test deck-3.6 {the step cap of every hd transient is the one timing gives} {
    set wrong {}
    foreach point [points $decks(hd)] slew $slew_order load $load_order {
        set step [format %.4g [dict get [sutau::deck::timing $headers(hd) $slew $load $drive] step]]
        if {[lindex $point 3] ne $step} {
            lappend wrong "$slew $load: [lindex $point 3] for $step"
        }
    }
    set wrong
} {}

test deck-3.7 {the step cap of every hdll transient is the one timing gives} {
    set wrong {}
    foreach point [points $decks(hdll)] slew $slew_order load $load_order {
        set step [format %.4g [dict get [sutau::deck::timing $headers(hdll) $slew $load $drive] step]]
        if {[lindex $point 3] ne $step} {
            lappend wrong "$slew $load: [lindex $point 3] for $step"
        }
    }
    set wrong
} {}

test deck-3.8 {hd step caps against a hand calculation} -body {
    lmap point [points $decks(hd)] {lindex $point 3}
} -match close -result {6.25e-12 6.25e-12 1.25e-11 1.25e-11 6.25e-12 6.25e-12 2e-11 2e-11}

test deck-3.8a {the step cap stops at 20 ps, just past 0.8 ns of edge and ramp, and follows them just short of it} -body {
    set long [sutau::deck::timing $headers(hd) 0.486 0.00324 150.0]
    set short [sutau::deck::timing $headers(hd) 0.474 0.00316 150.0]
    list [dict get $long step] [dict get $short step]
} -match close -result {2e-11 1.975e-11}

test deck-3.8b {a 2.5 ns ramp into 0.496 fF: the 124 ps edge is just below a twentieth of the ramp, so the step is 125 ps / 40} -body {
    dict get [sutau::deck::timing $headers(hd) 1.5 0.000496 150.0] step
} -match close -result 3.125e-12

test deck-3.8c {a 124 ps ramp into 10 fF: the ramp is just below a twentieth of the 2.5 ns edge, so the step is 125 ps / 40} -body {
    dict get [sutau::deck::timing $headers(hd) 0.0744 0.01 150.0] step
} -match close -result 3.125e-12

test deck-3.8d {just above a twentieth both ways, the faster of ramp and edge sets the step (126 ps / 40)} -body {
    list [dict get [sutau::deck::timing $headers(hd) 1.5 0.000504 150.0] step] \
        [dict get [sutau::deck::timing $headers(hd) 0.0756 0.01 150.0] step]
} -match close -result {3.15e-12 3.15e-12}

test deck-3.8e {with no drive known the step follows the ramp alone} -body {
    dict get [sutau::deck::timing $headers(hd) 0.01 0.01 ""] step
} -match close -result [expr {0.01 / 0.6 * 1e-9 / 40}]

test deck-3.9 {each transient stops one window after t1} {
    set wrong {}
    foreach kit {hd hdll} {
        foreach point [points $decks($kit)] slew $slew_order load $load_order {
            lassign $point ramp t1 cload step stop
            set length [sutau::waveform::length [sutau::waveform::shape $kit]]
            set window [dict get [sutau::deck::timing $headers($kit) $slew $load $drive 40 $length 0.05e-9] window]
            if {abs($stop - $t1 - $window) > 1e-5 * $window} {
                lappend wrong "$kit $slew $load: t1 $t1 stop $stop window $window"
            }
        }
    }
    set wrong
} {}

# The hd driver waveform is 1.702 ramps long, so at 0.3 ns (a 0.5 ns ramp)
# the input edge takes 0.851 ns where an ideal ramp took 0.5 ns. At 1 fF
# the expected edge is 150 ns/pF x 0.001 pF / 0.6 = 0.25 ns, so the window
# is 0.851 + 3 x 0.25 + 0.05 = 1.651 ns and the stop 1.671 ns.
test deck-3.10 {hd stop times against a hand calculation: 0.02 ns plus one window with a 0.05 ns tail} -body {
    lmap point [points $decks(hd)] {lindex $point 4}
} -match close -result {1.671e-9 1.671e-9 8.421e-9 8.421e-9 5.075e-9 5.075e-9 1.1825e-8 1.1825e-8}

test deck-3.11 {the output levels are taken in the last 1% of the window} -body {
    regexp -all -inline -line {^meas tran s[ab]_0_0_0 find v\(y\) at=(\S+)$} $decks(hd)
} -result {{meas tran sa_0_0_0 find v(y) at=1.65449e-09} 1.65449e-09 {meas tran sb_0_0_0 find v(y) at=1.65449e-09} 1.65449e-09}

test deck-3.12 {every point measures both delays, both slews and both levels} {
    sutau::spice::expected_names $decks(hd)
} {cf_0_0_0 ft_0_0_0 sa_0_0_0 cr_0_0_0 rt_0_0_0 sb_0_0_0 cf_0_0_1 ft_0_0_1 sa_0_0_1 cr_0_0_1 rt_0_0_1 sb_0_0_1 cf_0_1_0 ft_0_1_0 sa_0_1_0 cr_0_1_0 rt_0_1_0 sb_0_1_0 cf_0_1_1 ft_0_1_1 sa_0_1_1 cr_0_1_1 rt_0_1_1 sb_0_1_1}

test deck-3.13 {charge runs take the grid's middle point} {
    list [sutau::deck::charge_point $grid] [sutau::deck::charge_point {slews {0.01 0.1 1.5} loads {0.001 0.01 0.1}}]
} {{1.5 0.01} {0.1 0.01}}

# SUBSTITUTE

test deck-4.1 {every name is replaced} {
    sutau::deck::substitute {.temp ${temperature} ${vdd}} {temperature 25 vdd 1.8}
} {.temp 25 1.8}

test deck-4.2 {a name left in the template fails} -body {
    sutau::deck::substitute {.temp ${temperature} ${vdd}} {temperature 25}
} -returnCodes error -result {template leaves ${vdd} unset}

test deck-4.3 {a name with a digit left in the template fails} -body {
    sutau::deck::substitute {.param t1=${t1}} {temperature 25}
} -returnCodes error -result {template leaves ${t1} unset}

# GRIDS

test deck-5.1 {the grid of a cell} {
    sutau::deck::grid plain hd tt_025C_1v80 inv_1 [file join $cases grids.tcl]
} {slews {0.3 1.5} loads {0.001 0.01}}

test deck-5.2 {a cell without a grid fails} -body {
    sutau::deck::grid plain hd tt_025C_1v80 nand3_1 [file join $cases grids.tcl]
} -returnCodes error -match glob -result {*grids.tcl: no grid for nand3_1 in plain hd tt_025C_1v80 (make grids writes it)}

test deck-5.3 {a grid of another corner is not taken} -body {
    sutau::deck::grid plain hd tt_060C_1v80 inv_1 [file join $cases grids.tcl]
} -returnCodes error -match glob -result {*grids.tcl: no grid for inv_1 in plain hd tt_060C_1v80 *}

test deck-5.4 {a falling axis fails} -body {
    sutau::deck::grid plain hd tt_025C_1v80 inv_2 [file join $cases grids.tcl]
} -returnCodes error -match glob -result {*grids.tcl: inv_2 slews of plain hd tt_025C_1v80 must rise and be positive (1.5 0.3)}

test deck-5.5 {an axis with a repeated point fails} -body {
    sutau::deck::grid plain hd tt_025C_1v80 inv_4 [file join $cases grids.tcl]
} -returnCodes error -match glob -result {*grids.tcl: inv_4 loads of plain hd tt_025C_1v80 must rise and be positive (0.01 0.01)}

test deck-5.6 {an axis of one point fails} -body {
    sutau::deck::grid plain hd tt_025C_1v80 inv_8 [file join $cases grids.tcl]
} -returnCodes error -match glob -result {*grids.tcl: inv_8 loads of plain hd tt_025C_1v80 has fewer than two points}

test deck-5.7 {a slew of zero fails} -body {
    sutau::deck::grid plain hd tt_025C_1v80 buf_1 [file join $cases grids.tcl]
} -returnCodes error -match glob -result {*grids.tcl: buf_1 slews of plain hd tt_025C_1v80 must rise and be positive (0 1.5)}

test deck-5.8 {a garbled number fails} -body {
    sutau::deck::grid plain hd tt_025C_1v80 nand2_1 [file join $cases grids.tcl]
} -returnCodes error -match glob -result {*grids.tcl: nand2_1 slews of plain hd tt_025C_1v80 must rise and be positive (0.3 1.5x)}

test deck-5.9 {a row without loads fails} -body {
    sutau::deck::grid plain hd tt_025C_1v80 inv_1 [file join $cases grids_short_row.tcl]
} -returnCodes error -match glob -result {*grids_short_row.tcl: grid row 'plain hd tt_025C_1v80 inv_1 {0.3 1.5}' needs flavour, kit, corner, cell, slews and loads}

test deck-5.10 {a missing grid file fails} -body {
    sutau::deck::grid plain hd tt_025C_1v80 inv_1 [file join $cases absent_grids.tcl]
} -returnCodes error -match glob -result {cannot read *absent_grids.tcl}

test deck-5.11 {two grids for one cell fail} -body {
    sutau::deck::grid plain hd tt_025C_1v80 inv_1 [file join $cases grids_twice.tcl]
} -returnCodes error -match glob -result {*grids_twice.tcl: two grids for inv_1 in plain hd tt_025C_1v80}

test deck-5.12 {rise and fall slew thresholds that differ fail} -body {
    sutau::deck::timing [dict replace $headers(hd) slew_lower_threshold_pct_fall 10] 0.3 0.001 $drive
} -returnCodes error -result {rise and fall slew thresholds differ; a deck has one ramp for both input edges}

# LARGEST LOAD

proc linear {load} {
    expr {0.02 + 20.0 * $load}
}

proc flat {load} {
    return 0.7
}

proc curved {load} {
    expr {0.02 + 300.0 * $load * $load}
}

test deck-7.1 {a linear transition settles on its third run} {
    lmap value [sutau::deck::largest_load linear 1.5] {format %.6g $value}
} {0.074 1.5 3}

test deck-7.2 {0.19% off the limit on the second run stops there} {
    proc near {load} {expr {$load == 0.05 ? 1.5 * 1.0019 : 0.5}}
    lindex [sutau::deck::largest_load near 1.5] 2
} 2

test deck-7.3 {0.21% off the limit on the second run goes on} {
    proc near {load} {expr {$load == 0.05 ? 1.5 * 1.0021 : 0.02 + 20.0 * $load}}
    expr {[lindex [sutau::deck::largest_load near 1.5] 2] > 2}
} 1

test deck-7.4 {a transition that does not change with load fails} -body {
    sutau::deck::largest_load flat 1.5
} -returnCodes error -result {the transition does not change with load (0.7 ns at 0.01 and 0.05 pF)}

test deck-7.5 {a search that has not settled by its last run fails} -body {
    sutau::deck::largest_load curved 1.5 0.002 3
} -returnCodes error -match glob -result {the largest load did not settle in 3 runs *}

test deck-7.6 {a transition command that fails stops the search} -body {
    sutau::deck::largest_load nocommand 1.5
} -returnCodes error -match glob -result {invalid command name*}

# MODELS

test deck-6.1 {the FET load includes five files of the combined library} {
    set lines [split [sutau::deck::models tt] \n]
    list [llength $lines] [lmap line $lines {file rootname [file tail [lindex $line 1]]}]
} {5 {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet}}

test deck-6.2 {the section load names the tt section} {
    string map [list [sutau::deck::model_folder] FOLDER] [sutau::deck::models tt section]
} {.lib FOLDER/sky130.lib.spice tt}

test deck-6.3 {an unknown model load fails} -body {
    sutau::deck::models tt all
} -returnCodes error -result {unknown model load all (fet or section)}

# CORNERS

test deck-9.1 {a 60 C deck sets .temp 60 and a 25 C deck .temp 25, and their cache keys differ} {
    set keys {}
    set temperatures {}
    foreach corner {tt_025C_1v80 tt_060C_1v80} {
        set path [file join $scratch $corner.sp]
        sutau::util::write_atomic $path [sutau::deck::text inv_1 hd $corner plain $netlists(hd) $headers(hd) $grid tail 0.05e-9]
        lappend temperatures {*}[regexp -all -inline -line {^\.temp.*$} [sutau::util::read_file $path]]
        lappend keys [sutau::spice::key $path]
    }
    list $temperatures [expr {[lindex $keys 0] ne [lindex $keys 1]}]
} {{{.temp 25} {.temp 60}} 1}

# SETTLE WINDOWS

test deck-10.1 {the windows of a cell, in seconds} -body {
    concat {*}[sutau::deck::windows plain hd tt_025C_1v80 inv_1 $grid [file join $cases windows.tcl]]
} -match close -result {2e-10 9e-10 1.1e-9 2.5e-9}

test deck-10.2 {a cell without windows fails} -body {
    sutau::deck::windows plain hd tt_025C_1v80 nor2_1 $grid [file join $cases windows.tcl]
} -returnCodes error -match glob -result {*windows.tcl: no windows for nor2_1 in plain hd tt_025C_1v80 (make windows writes them)}

test deck-10.3 {two tables for one cell fail} -body {
    sutau::deck::windows plain hd tt_025C_1v80 nand2_1 $grid [file join $cases windows.tcl]
} -returnCodes error -match glob -result {*windows.tcl: two window tables for nand2_1 in plain hd tt_025C_1v80}

test deck-10.4 {a table with a row missing fails} -body {
    sutau::deck::windows plain hd tt_025C_1v80 inv_2 $grid [file join $cases windows.tcl]
} -returnCodes error -match glob -result {*windows.tcl: the windows of inv_2 in plain hd tt_025C_1v80 have 1 rows for 2 slews}

test deck-10.5 {a short row fails} -body {
    sutau::deck::windows plain hd tt_025C_1v80 inv_4 $grid [file join $cases windows.tcl]
} -returnCodes error -match glob -result {*windows.tcl: the windows of inv_4 in plain hd tt_025C_1v80 have a row of 1 for 2 loads}

test deck-10.6 {a window of zero fails} -body {
    sutau::deck::windows plain hd tt_025C_1v80 inv_8 $grid [file join $cases windows.tcl]
} -returnCodes error -match glob -result {*windows.tcl: the windows of inv_8 in plain hd tt_025C_1v80 hold '0', not a time}

test deck-10.7 {a garbled window fails} -body {
    sutau::deck::windows plain hd tt_025C_1v80 buf_1 $grid [file join $cases windows.tcl]
} -returnCodes error -match glob -result {*windows.tcl: the windows of buf_1 in plain hd tt_025C_1v80 hold '2.5x', not a time}

test deck-10.8 {a row without a table fails} -body {
    sutau::deck::windows plain hd tt_025C_1v80 inv_1 $grid [file join $cases windows_short_row.tcl]
} -returnCodes error -match glob -result {*windows_short_row.tcl: window row needs flavour, kit, corner, cell and a table in ns}

test deck-10.9 {each point of an arc deck stops one window of its own after t1, both edges alike} -body {
    set text [sutau::deck::text inv_1 hd tt_025C_1v80 plain $netlists(hd) $headers(hd) $grid windows {{2e-10 9e-10} {1.1e-9 2.5e-9}}]
    lmap point [points $text] {expr {[lindex $point 4] - [lindex $point 1]}}
} -match close -result {2e-10 2e-10 9e-10 9e-10 1.1e-9 1.1e-9 2.5e-9 2.5e-9}

test deck-10.10 {the tail lengthens the study's windows by itself} -body {
    set short [sutau::deck::timing $headers(hd) 0.3 0.001 $drive 40 1.0 0]
    set long [sutau::deck::timing $headers(hd) 0.3 0.001 $drive 40 1.0 0.25e-9]
    list [expr {[dict get $long window] - [dict get $short window]}] [expr {[dict get $long step] - [dict get $short step]}]
} -match close -result {0.25e-9 0}

# The study measures when the output enters its band. At 0.3 ns in hd the
# ramp is 0.5 ns, and the input crosses 50% after 0.5656 ramps, 0.2828 ns.
# Outputs settled at 1.8 ns and 1.0 ns from t1 = 0.02 ns need
# 1.78 / 0.99 x 1.1 + 0.01 = 1.98778 ns, rounded up to 1.9878 ns; where
# both settle at 0.1 ns the input's crossing sets it: 0.2828 / 0.99 x 1.1
# + 0.01 = 0.32422 ns, rounded up to 0.3243 ns.
test deck-10.11 {the windows a study needs, against a hand calculation} -body {
    set one {slews {0.3} loads {0.001 0.002}}
    set values {wf_0_0_0 1.8e-9 wr_0_0_0 1.0e-9 wf_0_0_1 1.2e-10 wr_0_0_1 1.1e-10}
    concat {*}[sutau::deck::needed_windows inv_1 $one $headers(hd) $values 0.5656 case]
} -match close -result {1.9878e-9 3.243e-10}

test deck-10.12 {the latest settling output sets the window, in both orders} -body {
    set one {slews {0.3} loads {0.001}}
    list [sutau::deck::needed_windows inv_1 $one $headers(hd) {wf_0_0_0 1.8e-9 wr_0_0_0 1.0e-9} 0.5656 case] \
        [sutau::deck::needed_windows inv_1 $one $headers(hd) {wf_0_0_0 1.0e-9 wr_0_0_0 1.8e-9} 0.5656 case]
} -match close -result {1.9878e-9 1.9878e-9}

test deck-10.13 {a missing settle time fails} -body {
    sutau::deck::needed_windows inv_1 {slews {0.3} loads {0.001}} $headers(hd) {wf_0_0_0 1e-9} 0.5656 case
} -returnCodes error -result {case: settle time wr_0_0_0 is missing}

test deck-10.14 {a garbled settle time fails} -body {
    sutau::deck::needed_windows inv_1 {slews {0.3} loads {0.001}} $headers(hd) {wf_0_0_0 failed wr_0_0_0 1e-9} 0.5656 case
} -returnCodes error -result {case: wf_0_0_0 is 'failed', not a time}

test deck-10.15 {a study deck measures when each output enters its 2% band} {
    set text [sutau::deck::text inv_1 hd tt_025C_1v80 plain $netlists(hd) $headers(hd) {slews {0.3} loads {0.001}} tail 0.6e-9 study 1]
    regexp -all -inline -line {^meas tran w.*$} $text
} {{meas tran wf_0_0_0 when v(y)=0.036 fall=LAST} {meas tran wr_0_0_0 when v(y)=1.764 rise=LAST}}

test deck-10.16 {only failed settle times call for a longer tail} {
    list [sutau::deck::unsettled "d.sp: 2 measurements failed: wf_0_3_1 (failed), wr_2_0_0 (failed)"] \
        [sutau::deck::unsettled "d.sp: 2 measurements failed: cf_0_3_1 (failed), wr_2_0_0 (failed)"] \
        [sutau::deck::unsettled "d.sp: ngspice reported timestep too small; see d.log"] \
        [sutau::deck::unsettled "d.sp: 1 measurements failed: wf_0_3_1 (absent)"]
} {1 0 0 0}

test deck-10.17 {the windows file holds the study rows sorted, in either order} {
    set rows [list [file join $cases windows o22ai_1.row] [file join $cases windows inv_1.row]]
    list [lrange [split [sutau::deck::windows_text $rows] \n] 2 3] [expr {[sutau::deck::windows_text $rows] eq [sutau::deck::windows_text [lreverse $rows]]}]
} {{{window extracted hdll tt_060C_1v80 o22ai_1 {{0.5 1.2} {1.3 3.1}}} {window plain hd tt_025C_1v80 inv_1 {{0.2 0.9} {1.1 2.5}}}} 1}

test deck-10.18 {a garbled study row fails} -body {
    sutau::deck::windows_text [list [file join $cases windows inv_1.row] [file join $cases windows garbled.row]]
} -returnCodes error -match glob -result {*garbled.row: garbled study row}

test deck-10.19 {a negative window fails} -body {
    sutau::deck::windows_text [list [file join $cases windows negative.row]]
} -returnCodes error -match glob -result {*negative.row: garbled study row}

test deck-10.20 {no study rows fail} -body {
    sutau::deck::windows_text {}
} -returnCodes error -result {no study rows}

# PRUNED DECKS

proc transients {text} {
    set found {}
    set run {}
    foreach line [split $text \n] {
        if {[regexp {^meas tran c([rf])_(\d+)_(\d+)_(\d+) } $line -> edge run slew load]} {
            lappend found "$run $slew $load $edge"
        }
    }
    return $found
}

test deck-11.1 {a probe deck runs the chosen points only} {
    set text [sutau::deck::text inv_1 hd tt_025C_1v80 plain $netlists(hd) $headers(hd) $grid tail 0.05e-9 points {{0 0} {1 1}}]
    transients $text
} {{0 0 0 f} {0 0 0 r} {0 1 1 f} {0 1 1 r}}

test deck-11.2 {an arc deck leaves the probe points out} {
    set text [sutau::deck::text inv_1 hd tt_025C_1v80 plain $netlists(hd) $headers(hd) $grid tail 0.05e-9 omit {{0 0} {1 1}}]
    transients $text
} {{0 0 1 f} {0 0 1 r} {0 1 0 f} {0 1 0 r}}

test deck-11.3 {a run keeps only the output edges it is given, and one given none runs nothing} {
    set netlist [file join $scratch hd a21oi_1.spice]
    sutau::netlist::write hd a21oi_1 $netlist
    set one {slews {0.3} loads {0.001}}
    set text [sutau::deck::text a21oi_1 hd tt_025C_1v80 plain $netlist $headers(hd) $one tail 0.05e-9 \
        edges {0 {rise fall} 1 {} 2 rise 3 fall 4 {}}]
    list [transients $text] [regexp -all -line {^\* run 1: .*, pruned$} $text]
} {{{0 0 0 f} {0 0 0 r} {2 0 0 r} {3 0 0 f}} 1}

test deck-11.4 {every transient is followed by ngspice's count of its time and steps} {
    set lines [split $decks(hd) \n]
    set missing 0
    foreach index [lsearch -all $lines "tran *"] {
        if {[lindex $lines [expr {$index + 1}]] ne [sutau::spice::rusage_line]} {
            incr missing
        }
    }
    list [llength [lsearch -all $lines "tran *"]] $missing
} {8 0}

# GMIN

# Every kind of deck that writes a library, the effort fit or a figure runs
# at our decks' gmin, which the sign-off configurations give the command
test deck-12.1 {the decks' gmin is 1e-18, the first of the leakage decks'} {
    list $sutau::deck::gmin [lindex $sutau::deck::leakage_gmins 0]
} {1e-18 1e-18}

test deck-12.2 {arc, probe and capacitance decks set our gmin once} {
    set probe [sutau::deck::text inv_1 hd tt_025C_1v80 plain $netlists(hd) $headers(hd) $grid tail 0.05e-9 points {{0 0}}]
    set capacitance [sutau::deck::capacitance_text inv_1 hd tt_025C_1v80 plain $netlists(hd) $netlists(hd) $headers(hd) $grid]
    lmap text [list $decks(hd) $decks(hdll) $probe $capacitance] {sutau::spice::gmin $text deck}
} {1e-18 1e-18 1e-18 1e-18}

test deck-12.3 {chain, ring, driver waveform and path decks set our gmin once} {
    set chain [sutau::deck::substitute [sutau::util::read_file [file join $sutau::root templates chain.sp]] [dict create \
        kit hd corner tt_025C_1v80 chain test models {} netlist $netlists(hd) temperature 25 vdd 1.8 \
        ramp 6e-11 t1 2e-11 t2 1e-9 gain 2 instances {}]]
    set ring [sutau::effort::ring_text hd tt_025C_1v80 $netlists(hd) {delay 1e-11 fast_edge 2e-11}]
    set waveform [sutau::waveform::deck_text hd tt_025C_1v80 $netlists(hd)]
    set stage [dict create sta_delay 0.05 slew 0.1 input_edge rise output_edge fall]
    set path [sutau::paths::deck_text hd tt_025C_1v80 test $headers(hd) {} [list [dict create index 0 \
        stages [list $stage] repaired [dict create text {} stages {{a y}} start a end y]]]]
    lmap text [list $chain $ring $waveform $path] {sutau::spice::gmin $text deck}
} {1e-18 1e-18 1e-18 1e-18}

test deck-12.4 {the header of a sign-off run gives gmin with its seed} {
    sutau::spice::gmin ".lib x tt\n.option seed=1 gmin=1e-18\n.temp 25\n" header
} 1e-18

test deck-12.5 {a deck at another gmin shows it, in either case} {
    sutau::spice::gmin "* t\n.OPTIONS itl1=100 GMIN=1e-12\n.end\n" deck
} 1e-12

test deck-12.6 {a deck that leaves gmin to ngspice fails} -body {
    sutau::spice::gmin "* t\n.option itl1=100 itl4=10\n.control\noption gmin=1e-18\n.endc\n" deck
} -returnCodes error -result {deck: gmin is set 0 times, not once}

test deck-12.7 {a deck that sets gmin twice fails} -body {
    sutau::spice::gmin "* t\n.option gmin=1e-18\n.option gmin=1e-12\n" deck
} -returnCodes error -result {deck: gmin is set 2 times (1e-18, 1e-12), not once}

test deck-12.8 {a garbled gmin fails} -body {
    sutau::spice::gmin "* t\n.option gmin=small\n" deck
} -returnCodes error -result {deck: gmin 'small' is not a number}


file delete -force $scratch
# A partial study keeps the committed rows of every cell it does not study
set committed "# committed\nwindow plain hd tt_025C_1v80 inv_1 {{9 9} {9 9}}\nwindow plain hd tt_025C_1v80 nand2_2 {{0.3 0.8} {1.0 2.0}}\n"

test deck-10.22 {a row studied again replaces its committed one, and the other stays} {
    lrange [split [sutau::deck::windows_text [list [file join $cases windows inv_1.row]] $committed] \n] 2 3
} {{window plain hd tt_025C_1v80 inv_1 {{0.2 0.9} {1.1 2.5}}} {window plain hd tt_025C_1v80 nand2_2 {{0.3 0.8} {1.0 2.0}}}}

test deck-10.21 {a garbled committed row fails} -body {
    sutau::deck::windows_text [list [file join $cases windows inv_1.row]] "window plain hd tt_025C_1v80\n"
} -returnCodes error -result {committed windows: garbled window row 'window plain hd tt_025C_1v80'}

cleanupTests
