package require tcltest
namespace import ::tcltest::*
package require sutau

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.liberty.[pid]]
configure -tmpdir $scratch
file mkdir $scratch

set grid {slews {0.3 1.5} loads {0.001 0.01}}
set vdd 1.8
foreach kit {hd hdll} {
    set headers($kit) [sutau::header::read $kit]
}

proc flat {value} {
    if {[llength $value] == 1 && [lindex $value 0] eq $value} {
        return [list $value]
    }
    return [concat {*}[lmap item $value {flat $item}]]
}

customMatch close {apply {{expected actual} {
    set expected [flat $expected]
    set actual [flat $actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {abs($got - $want) > 1e-9 * abs($want) + 1e-15} {
            return 0
        }
    }
    return 1
}}}

# Measurements of one run on the 2x2 grid, times in ps, as {row0 row1} per name
proc run_values {run times {first 0.001} {second 1.799}} {
    set values {}
    foreach {code rows} $times {
        foreach row $rows slew_index {0 1} {
            foreach value $row load_index {0 1} {
                dict set values ${code}_${run}_${slew_index}_$load_index [expr {$value * 1e-12}]
            }
        }
    }
    foreach slew_index {0 1} {
        foreach load_index {0 1} {
            dict set values sa_${run}_${slew_index}_$load_index $first
            dict set values sb_${run}_${slew_index}_$load_index $second
        }
    }
    return $values
}

set inv_times {
    cr {{100 120} {140 170}}
    cf {{50 65} {80 99}}
    rt {{60 90} {75 130}}
    ft {{30 48} {42 66}}
}
set inv [run_values 0 $inv_times]

proc tables_of {result} {
    lmap name {cell_rise cell_fall rise_transition fall_transition} {dict get $result $name}
}

# RUN TABLES

test liberty-1.1 {hd: tables in ns, slews as measured} -body {
    tables_of [sutau::liberty::run_tables $inv 0 negative_unate $grid $headers(hd) $vdd case]
} -match close -result {
    {{0.1 0.12} {0.14 0.17}}
    {{0.05 0.065} {0.08 0.099}}
    {{0.06 0.09} {0.075 0.13}}
    {{0.03 0.048} {0.042 0.066}}
}

test liberty-1.2 {hdll: slews scaled back by the 0.75 derate, delays not} -body {
    tables_of [sutau::liberty::run_tables $inv 0 negative_unate $grid $headers(hdll) $vdd case]
} -match close -result {
    {{0.1 0.12} {0.14 0.17}}
    {{0.05 0.065} {0.08 0.099}}
    {{0.08 0.12} {0.1 0.17333333333333334}}
    {{0.04 0.064} {0.056 0.088}}
}

test liberty-1.3 {a 60 ps 20-80 time: 0.06 ns in hd, 0.08 ns in hdll} -body {
    list [lindex [dict get [sutau::liberty::run_tables $inv 0 negative_unate $grid $headers(hd) $vdd case] rise_transition] 0 0] \
        [lindex [dict get [sutau::liberty::run_tables $inv 0 negative_unate $grid $headers(hdll) $vdd case] rise_transition] 0 0]
} -match close -result {0.06 0.08}

test liberty-1.4 {an output 2% of the supply off its low rail is settled} -body {
    set values [dict replace $inv sa_0_1_0 0.0359]
    llength [sutau::liberty::run_tables $values 0 negative_unate $grid $headers(hd) $vdd case]
} -result 8

test liberty-1.5 {just past 2% of the supply off the low rail fails} -body {
    set values [dict replace $inv sa_0_1_0 0.0361]
    sutau::liberty::run_tables $values 0 negative_unate $grid $headers(hd) $vdd case
} -returnCodes error -result {case: output at 0.0361 V, not settled at 0.0 V, run 0 at slew 1.5 ns and load 0.001 pF}

test liberty-1.6 {just inside 2% below the high rail is settled} -body {
    set values [dict replace $inv sb_0_0_1 1.7641]
    llength [sutau::liberty::run_tables $values 0 negative_unate $grid $headers(hd) $vdd case]
} -result 8

test liberty-1.7 {just past 2% below the high rail fails} -body {
    set values [dict replace $inv sb_0_0_1 1.7639]
    sutau::liberty::run_tables $values 0 negative_unate $grid $headers(hd) $vdd case
} -returnCodes error -result {case: output at 1.7639 V, not settled at 1.8 V, run 0 at slew 0.3 ns and load 0.01 pF}

test liberty-1.8 {an output above the supply by just over 2% fails} -body {
    set values [dict replace $inv sb_0_1_1 1.8361]
    sutau::liberty::run_tables $values 0 negative_unate $grid $headers(hd) $vdd case
} -returnCodes error -result {case: output at 1.8361 V, not settled at 1.8 V, run 0 at slew 1.5 ns and load 0.01 pF}

test liberty-1.9 {a positive unate run settles high first} -body {
    set values [run_values 0 $inv_times 1.799 0.001]
    list [llength [sutau::liberty::run_tables $values 0 positive_unate $grid $headers(hd) $vdd case]] \
        [catch {sutau::liberty::run_tables $inv 0 positive_unate $grid $headers(hd) $vdd case} message] $message
} -result {8 1 {case: output at 0.001 V, not settled at 1.8 V, run 0 at slew 0.3 ns and load 0.001 pF}}

test liberty-1.10 {a transition of zero fails} -body {
    set values [dict replace $inv rt_0_1_1 0.0]
    sutau::liberty::run_tables $values 0 negative_unate $grid $headers(hd) $vdd case
} -returnCodes error -result {case: rise_transition of 0.0 s is not positive, run 0 at slew 1.5 ns and load 0.01 pF}

test liberty-1.11 {a negative transition fails} -body {
    set values [dict replace $inv ft_0_0_1 -1e-12]
    sutau::liberty::run_tables $values 0 negative_unate $grid $headers(hd) $vdd case
} -returnCodes error -result {case: fall_transition of -1e-12 s is not positive, run 0 at slew 0.3 ns and load 0.01 pF}

test liberty-1.12 {a missing measurement fails} -body {
    sutau::liberty::run_tables [dict remove $inv cf_0_1_1] 0 negative_unate $grid $headers(hd) $vdd case
} -returnCodes error -result {case: measurement cf_0_1_1 is missing}

# ARCS

# a21oi_1: runs 0 (A1) and 1 (A2), then B1 under A1A2 = 00, 01, 10
set b1_times {
    {cr {{100 120} {140 170}} cf {{50 60} {70 80}} rt {{60 90} {75 130}} ft {{30 48} {42 66}}}
    {cr {{105 118} {140 160}} cf {{55 58} {70 85}} rt {{59 95} {75 120}} ft {{31 47} {40 70}}}
    {cr {{99 121} {150 165}} cf {{40 61} {75 79}} rt {{58 91} {80 125}} ft {{29 49} {45 60}}}
}
# The slowest delay at every point, each transition from that same state:
# rise from the second, third, third and first states, fall from the
# second, third, third and second
set b1_worst {
    {{0.105 0.121} {0.15 0.17}}
    {{0.055 0.061} {0.075 0.085}}
    {{0.059 0.091} {0.08 0.13}}
    {{0.031 0.049} {0.045 0.07}}
}

proc a21oi_values {b1_order} {
    set values [dict merge [run_values 0 $::inv_times] [run_values 1 $::inv_times]]
    foreach run {2 3 4} times $b1_order {
        set values [dict merge $values [run_values $run $times]]
    }
    return $values
}

test liberty-2.1 {a21oi_1: the slowest B1 state at every point, with its own transition} -body {
    set arcs [sutau::liberty::arcs a21oi_1 [a21oi_values $b1_times] $grid $headers(hd) $vdd case]
    tables_of [lindex $arcs 2]
} -match close -result $b1_worst

test liberty-2.2 {the same B1 states in the other order} -body {
    set arcs [sutau::liberty::arcs a21oi_1 [a21oi_values [lreverse $b1_times]] $grid $headers(hd) $vdd case]
    tables_of [lindex $arcs 2]
} -match close -result $b1_worst

test liberty-2.3 {arcs keep pin, sense and when, one run each for A1 and A2} -body {
    set arcs [sutau::liberty::arcs a21oi_1 [a21oi_values $b1_times] $grid $headers(hd) $vdd case]
    list [lmap arc $arcs {list [dict get $arc pin] [dict get $arc sense] [dict get $arc when]}] \
        [tables_of [lindex $arcs 0]]
} -match glob -result {{{A1 negative_unate {}} {A2 negative_unate {}} {B1 negative_unate {}}} {{{0.1 0.12} {0.14 0.17}} *}}

test liberty-2.4 {an unsettled B1 state fails the cell} -body {
    set values [a21oi_values $b1_times]
    dict set values sa_3_0_0 0.5
    sutau::liberty::arcs a21oi_1 $values $grid $headers(hd) $vdd case
} -returnCodes error -result {case: output at 0.5 V, not settled at 0.0 V, run 3 at slew 0.3 ns and load 0.001 pF}

# The second B1 state ran on the whole grid for its fall only: rise comes
# from the first and third states, 100, 121, 150 and 170 ps, with the
# transitions of those states (60, 91, 80, 130 ps); fall as before
test liberty-2.5 {a pruned run adds nothing to the edge it was not kept for} -body {
    set kept {0 {rise fall} 1 {rise fall} 2 {rise fall} 3 fall 4 {rise fall}}
    set values [dict remove [a21oi_values $b1_times] cr_3_1_1 rt_3_1_1]
    tables_of [lindex [sutau::liberty::arcs a21oi_1 $values $grid $headers(hd) $vdd case $kept] 2]
} -match close -result {
    {{0.1 0.121} {0.15 0.17}}
    {{0.055 0.061} {0.075 0.085}}
    {{0.06 0.091} {0.08 0.13}}
    {{0.031 0.049} {0.045 0.07}}
}

test liberty-2.6 {an arc with no state kept for an edge fails} -body {
    set kept {0 {rise fall} 1 {rise fall} 2 fall 3 fall 4 fall}
    sutau::liberty::arcs a21oi_1 [a21oi_values $b1_times] $grid $headers(hd) $vdd case $kept
} -returnCodes error -result {case: B1 negative_unate has no side state on the whole grid for its rise edge}

test liberty-2.7 {a kept run missing a point fails} -body {
    set kept {0 {rise fall} 1 {rise fall} 2 {rise fall} 3 fall 4 {rise fall}}
    set values [dict remove [a21oi_values $b1_times] cf_3_1_1]
    sutau::liberty::arcs a21oi_1 $values $grid $headers(hd) $vdd case $kept
} -returnCodes error -result {case: measurement cf_3_1_1 is missing}

# inv_1 on the 2x2 grid, where every point is a probe point, so the arc
# deck measures nothing of its own
test liberty-2.8 {the probe deck's and the arc deck's measurements are merged} -body {
    sutau::spice::write_cache [file join $scratch probe.meas] $inv
    sutau::spice::write_cache [file join $scratch arc.meas] {}
    lassign [sutau::liberty::pruned_values inv_1 $grid [file join $scratch probe.meas] [file join $scratch arc.meas]] values kept
    list [dict size $values] $kept
} -result {24 {0 {rise fall}}}

test liberty-2.9 {a measurement taken by both decks fails} -body {
    sutau::spice::write_cache [file join $scratch probe.meas] $inv
    sutau::spice::write_cache [file join $scratch arc.meas] {cr_0_0_0 1e-10}
    sutau::liberty::pruned_values inv_1 $grid [file join $scratch probe.meas] [file join $scratch arc.meas]
} -returnCodes error -match glob -result {*arc.meas: cr_0_0_0 was measured by the probe deck too}

test liberty-2.10 {an output not settled at the end of its transient names the cell's file and the point} -body {
    set values [dict replace $inv sb_0_1_1 1.7]
    sutau::liberty::arcs inv_1 $values $grid $headers(hd) $vdd build/meas/extracted/hd/tt_025C_1v80/inv_1.meas
} -returnCodes error -result {build/meas/extracted/hd/tt_025C_1v80/inv_1.meas: output at 1.7 V, not settled at 1.8 V, run 0 at slew 1.5 ns and load 0.01 pF}

# CAPACITANCES

# One charge run at 1.8 V: 2 fF rising and 3 fF falling on the ramp and
# through the inv_1, delay-equivalent 1.9 fF and 2.5 fF, replacement delays
# equal to the driver's; between the 20% and 80% thresholds 1.8 fF and
# 2.7 fF through the inv_1, 2.1 fF and 3.1 fF on the ramp.
proc charge_run {index args} {
    set values [dict create \
        qr_$index -3.6e-15 qf_$index 5.4e-15 gr_$index 3.6e-15 gf_$index -5.4e-15 \
        eqr_$index 1.9e-15 eqf_$index 2.5e-15 dr_$index 7.0e-11 df_$index 3.5e-11 \
        xr_$index 7.0e-11 xf_$index 3.5e-11 sa_$index 0.0 sb_$index 1.8 \
        wgr_$index 1.944e-15 wgf_$index -2.916e-15 wqr_$index -2.268e-15 wqf_$index 3.348e-15]
    foreach name {wgr wgf wqr wqf} {
        dict set values ${name}_${index}a 1.0e-10
        dict set values ${name}_${index}b 2.0e-10
    }
    return [dict merge $values $args]
}

proc figures {found pin} {
    lmap name {full_rise full_fall driven_rise driven_fall rise fall} {dict get $found $pin $name}
}

test liberty-3.1 {a rising charge of -3.6 fC at 1.8 V is 0.002 pF} -body {
    figures [sutau::liberty::capacitances inv_1 [charge_run 0] $vdd $headers(hd) case] A
} -match close -result {0.002 0.003 0.002 0.003 0.0019 0.0025}

test liberty-3.2 {a rising charge of zero fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 qr_0 0.0] $vdd $headers(hd) case
} -returnCodes error -match glob -result {case: full_rise capacitance of * pF is not positive, A in charge run 0}

test liberty-3.3 {a rising charge of the wrong sign fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 qr_0 3.6e-15] $vdd $headers(hd) case
} -returnCodes error -result {case: full_rise capacitance of -0.002 pF is not positive, A in charge run 0}

test liberty-3.4 {a falling charge of zero fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 qf_0 0.0] $vdd $headers(hd) case
} -returnCodes error -result {case: full_fall capacitance of 0 pF is not positive, A in charge run 0}

test liberty-3.5 {a falling charge through the inv_1 of the wrong sign fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 gf_0 5.4e-15] $vdd $headers(hd) case
} -returnCodes error -result {case: driven_fall capacitance of -0.003 pF is not positive, A in charge run 0}

test liberty-3.6 {a missing charge fails} -body {
    sutau::liberty::capacitances inv_1 [dict remove [charge_run 0] qf_0] $vdd $headers(hd) case
} -returnCodes error -result {case: measurement qf_0 is missing}

# a21oi_1 charge runs 0 (A1), 1 (A2), then B1 under A1A2 = 00, 01, 10
proc a21oi_charges {second third} {
    set values {}
    foreach index {0 1 2} {
        set values [dict merge $values [charge_run $index]]
    }
    return [dict merge $values [charge_run 3 {*}$second] [charge_run 4 {*}$third]]
}

set larger {qr_3 -5.4e-15 gr_3 5.4e-15 eqr_3 2.8e-15}
set smaller {qf_4 3.6e-15 gf_4 -3.6e-15 eqf_4 1.5e-15}

test liberty-3.7 {B1 takes the larger state, rise larger in the second run} -body {
    figures [sutau::liberty::capacitances a21oi_1 [a21oi_charges $larger {}] $vdd $headers(hd) case] B1
} -match close -result {0.003 0.003 0.003 0.003 0.0028 0.0025}

test liberty-3.8 {B1 takes the larger state, rise larger in the third run} -body {
    figures [sutau::liberty::capacitances a21oi_1 [a21oi_charges {} [string map {_3 _4} $larger]] $vdd $headers(hd) case] B1
} -match close -result {0.003 0.003 0.003 0.003 0.0028 0.0025}

test liberty-3.9 {B1 keeps the larger fall when a later state is smaller} -body {
    figures [sutau::liberty::capacitances a21oi_1 [a21oi_charges {} $smaller] $vdd $headers(hd) case] B1
} -match close -result {0.002 0.003 0.002 0.003 0.0019 0.0025}

test liberty-3.10 {B1 takes a smaller fall first and the larger after it} -body {
    set values [dict merge [a21oi_charges {} {}] [charge_run 2 {*}[string map {_4 _2} $smaller]]]
    figures [sutau::liberty::capacitances a21oi_1 $values $vdd $headers(hd) case] B1
} -match close -result {0.002 0.003 0.002 0.003 0.0019 0.0025}

test liberty-3.11 {A1 and A2 keep their own runs} -body {
    set found [sutau::liberty::capacitances a21oi_1 [a21oi_charges $larger {}] $vdd $headers(hd) case]
    if {[dict keys $found] ne {A1 A2 B1}} {
        error "pins [dict keys $found]"
    }
    concat [figures $found A1] [figures $found A2]
} -match close -result {0.002 0.003 0.002 0.003 0.0019 0.0025 0.002 0.003 0.002 0.003 0.0019 0.0025}

test liberty-3.12 {a bad charge in one B1 state fails even when another is larger} -body {
    sutau::liberty::capacitances a21oi_1 [a21oi_charges $larger {qr_4 1.8e-15}] $vdd $headers(hd) case
} -returnCodes error -result {case: full_rise capacitance of -0.001 pF is not positive, B1 in charge run 4}

# B1 rises with 1.9 fF at A1A2 = 00 and 10 and with 2.8 fF at 01 (run 3)
test liberty-3.13 {the capacitance file holds the max row and a row of every side state, named} -body {
    set csv [sutau::liberty::capacitance_csv hd a21oi_1 [sutau::liberty::capacitances a21oi_1 [a21oi_charges $larger {}] $vdd $headers(hd) case]]
    lmap line [lrange [split [string trim $csv] \n] 1 end] {lrange [split $line ,] 2 4}
} -result {{A1 max 0.0019} {A1 A2&!B1 0.0019} {A2 max 0.0019} {A2 A1&!B1 0.0019} {B1 max 0.0028} {B1 !A1&!A2 0.0019} {B1 !A1&A2 0.0028} {B1 A1&!A2 0.0019}}

test liberty-3.14 {the side states read back from the file as levels, in its order} -body {
    set csv [sutau::liberty::capacitance_csv hd a21oi_1 [sutau::liberty::capacitances a21oi_1 [a21oi_charges $larger {}] $vdd $headers(hd) case]]
    set states [sutau::capstudy::read_state_capacitances [makeFile $csv a21oi_1.capacitance.csv] hd a21oi_1]
    lmap state [dict get $states B1] {list [lindex $state 0] [dict get [lindex $state 1] rise]}
} -result {{{A1 0 A2 0} 0.0019} {{A1 0 A2 1} 0.0028} {{A1 1 A2 0} 0.0019}}

test liberty-3.15 {a pin without side inputs is in state none} -body {
    lmap line [lrange [split [string trim [sutau::liberty::capacitance_csv hd inv_1 $inv_charges]] \n] 1 end] {lindex [split $line ,] 3}
} -setup {
    set inv_charges [sutau::liberty::capacitances inv_1 [charge_run 0] $vdd $headers(hd) case]
} -result {max none}

test liberty-3.16 {a garbled side state fails} -body {
    sutau::liberty::state_levels A1&&A2
} -returnCodes error -result {cannot read side state 'A1&&A2'}

test liberty-3.17 {a pin named twice in a side state fails} -body {
    sutau::liberty::state_levels A1&!A1
} -returnCodes error -result {cannot read side state 'A1&!A1'}

# NAMES

test liberty-4.1 {plain hd at 25 C} {
    sutau::liberty::library_name plain hd tt_025C_1v80
} sutau_plain_sky130_fd_sc_hd__tt_025C_1v80

test liberty-4.2 {extracted hdll at 60 C} {
    sutau::liberty::library_name extracted hdll tt_060C_1v80
} sutau_sky130_fd_sc_hdll__tt_060C_1v80

test liberty-4.3 {nokit fails} -body {
    sutau::liberty::library_name plain nokit tt_025C_1v80
} -returnCodes error -result {no kit nokit on this machine (kits: hd hdll)}

test liberty-4.5 {the drive variants' library names its set} {
    list [sutau::liberty::library_name extracted hd tt_025C_1v80 drives] [sutau::liberty::library_name plain hdll tt_025C_1v80 drives]
} {sutau_drives_sky130_fd_sc_hd__tt_025C_1v80 sutau_plain_drives_sky130_fd_sc_hdll__tt_025C_1v80}

test liberty-4.6 {a set of another name fails} -body {
    sutau::liberty::library_name extracted hd tt_025C_1v80 sizes
} -returnCodes error -result {no library set sizes (none or drives)}

test liberty-4.4 {an unknown flavour fails} -body {
    sutau::liberty::library_name layout hd tt_025C_1v80
} -returnCodes error -result {no flavour layout (plain or extracted)}

# WRITING AND MERGING

set inv_arcs [sutau::liberty::arcs inv_1 $inv $grid $headers(hd) $vdd case]
set inv_capacitances [sutau::liberty::capacitances inv_1 [charge_run 0 eqf_0 3e-15] $vdd $headers(hd) case]
set name [sutau::liberty::library_name plain hd tt_025C_1v80]
set inv_file [file join $scratch inv_1.lib]
sutau::util::write_atomic $inv_file \
    [sutau::liberty::cell_library $name $headers(hd) tt_025C_1v80 test hd inv_1 1.2512 $grid $inv_arcs $inv_capacitances]

test liberty-5.1 {the cell file carries the tables and capacitances} {
    set text [sutau::util::read_file $inv_file]
    list [regexp {capacitance : 0.003;\s+rise_capacitance : 0.0019;\s+fall_capacitance : 0.003;} $text] \
        [regexp {rise_transition \("sutau_inv_1"\) \{\s+index_1 \("0.3, 1.5"\);\s+index_2 \("0.001, 0.01"\);\s+values \("0.06, 0.09", \\\n\s+"0.075, 0.13"\);} $text] \
        [regexp {max_capacitance : 0.01;} $text] [regexp {library \("sutau_plain_sky130_fd_sc_hd__tt_025C_1v80"\)} $text]
} {1 1 1 1}

# B1 rises with 2.8 fF at A1A2 = 01 and falls with 1.5 fF at 10, then the
# other way round; every other state rises with 1.9 fF and falls with 2.5 fF
test liberty-5.6 {a pin's ranges run from its least side state to its largest, in both orders} {
    lmap values [list [a21oi_charges $larger [string map {_3 _4} $smaller]] [a21oi_charges [string map {_4 _3} $smaller] [string map {_3 _4} $larger]]] {
        set text [sutau::liberty::cell_text hd a21oi_1 4.38 $grid {} [sutau::liberty::capacitances a21oi_1 $values $vdd $headers(hd) case]]
        regexp {pin \("B1"\) \{[^\}]*rise_capacitance_range \(([^)]*)\);\s+fall_capacitance_range \(([^)]*)\);} $text -> rise fall
        list $rise $fall
    }
} {{{0.0019, 0.0028} {0.0015, 0.0025}} {{0.0019, 0.0028} {0.0015, 0.0025}}}

test liberty-5.7 {a pin of one state has a range of its own value} {
    regexp {rise_capacitance_range \(([^)]*)\);\s+fall_capacitance_range \(([^)]*)\);} [sutau::util::read_file $inv_file] -> rise fall
    list $rise $fall
} {{0.0019, 0.0019} {0.003, 0.003}}

test liberty-5.2 {merge takes the cell group between its markers} {
    set merged [sutau::liberty::merge $name $headers(hd) tt_025C_1v80 test hd {0.3 1.5} [list inv_1 $inv_file]]
    list [regexp -all {cell \("sky130_fd_sc_hd__inv_1"\)} $merged] [regexp -all {library \(} $merged] \
        [regexp -all {/\* begin inv_1 \*/} $merged] [regexp -all {/\* end inv_1 \*/} $merged]
} {1 1 1 1}

test liberty-5.3 {a file without the cell's markers fails} -body {
    sutau::liberty::merge $name $headers(hd) tt_025C_1v80 test hd {0.3 1.5} [list a21oi_1 $inv_file]
} -returnCodes error -match glob -result {*inv_1.lib: no cell group of a21oi_1 between its markers}

test liberty-5.4 {a file cut before its end marker fails} -body {
    set text [sutau::util::read_file $inv_file]
    set path [makeFile [string range $text 0 [string first "/* end inv_1 */" $text]-1] cut.lib]
    sutau::liberty::merge $name $headers(hd) tt_025C_1v80 test hd {0.3 1.5} [list inv_1 $path]
} -returnCodes error -match glob -result {*cut.lib: no cell group of inv_1 between its markers}

test liberty-5.5 {a missing file fails} -body {
    sutau::liberty::merge $name $headers(hd) tt_025C_1v80 test hd {0.3 1.5} [list inv_1 [file join $scratch absent.lib]]
} -returnCodes error -match glob -result {cannot read *absent.lib}

# DRIVER WAVEFORM

set cases [file join [file dirname [file normalize [info script]]] cases]
set shares {0 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99 1}

# The declared group as a dict: name, slews, shares and one row of times a slew
proc declared_waveform {text} {
    set pattern {normalized_driver_waveform \("sutau_driver_waveform"\) \{\s+driver_waveform_name : "([^"]*)";\s+index_1 \("([^"]*)"\);\s+index_2 \("([^"]*)"\);\s+values \(([^;]*)\);\s+\}}
    if {[regexp -all $pattern $text] != 1 || ![regexp $pattern $text -> name slews shares values]} {
        error "not one driver waveform group"
    }
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {string map {, ""} [string trim $row \"]}]
    return [dict create name $name slews [string map {, ""} $slews] shares [string map {, ""} $shares] rows $rows]
}

proc time_at {waveform slew share} {
    set row [lsearch -exact -real [dict get $waveform slews] $slew]
    set column [lsearch -exact -real [dict get $waveform shares] $share]
    return [lindex [dict get $waveform rows] $row $column]
}

proc pin_groups {text} {
    regexp -all -inline {\n    pin \("[^"]+"\) \{\n(?:      [^\n]*\n)*?    \}} $text
}

set wave_grid {slews {0.1 1.5} loads {0.001 0.01}}

# hd: ramp of a 0.1 ns slew is 0.1 x 1.0 / (0.8 - 0.2) = 0.16667 ns, and
# the edge reaches half the swing at 0.5656 ramps: 0.5656 x 0.1 / 0.6 = 0.094267 ns
test liberty-6.1 {hd: the 50% time at slew 0.1 ns} -body {
    set text [sutau::liberty::cell_library $name $headers(hd) tt_025C_1v80 test hd inv_1 1.2512 $wave_grid $inv_arcs $inv_capacitances]
    time_at [declared_waveform $text] 0.1 0.5
} -result 0.0942667

# hdll: the derate of 0.75 gives a ramp of 1.25 slews, and half the swing
# comes at 0.5773 ramps: 0.5773 x 0.1 x 0.75 / 0.6 = 0.072163 ns
test liberty-6.2 {hdll: the 50% time at slew 0.1 ns} -body {
    set arcs [sutau::liberty::arcs inv_1 $inv $wave_grid $headers(hdll) $vdd case]
    set text [sutau::liberty::cell_library [sutau::liberty::library_name plain hdll tt_025C_1v80] $headers(hdll) tt_025C_1v80 test hdll inv_1 1.5 $wave_grid $arcs $inv_capacitances]
    time_at [declared_waveform $text] 0.1 0.5
} -result 0.0721625

# hd at slew 1.5 ns: ramp 2.5 ns, edge 1.702 x 2.5 = 4.255 ns long
test liberty-6.3 {the group names the edge, takes the cell's slews and every share, from 0 to the edge's length} -body {
    set text [sutau::liberty::cell_library $name $headers(hd) tt_025C_1v80 test hd inv_1 1.2512 $wave_grid $inv_arcs $inv_capacitances]
    set waveform [declared_waveform $text]
    list [dict get $waveform name] [dict get $waveform slews] [expr {[dict get $waveform shares] == $shares}] \
        [lmap row [dict get $waveform rows] {llength $row}] [time_at $waveform 1.5 0] [time_at $waveform 1.5 1] \
        [regexp {lu_table_template \("sutau_driver_waveform"\) \{\s+variable_1 : input_net_transition;\s+variable_2 : normalized_voltage;\s+index_1 \("0.1, 1.5"\);} $text]
} -result {inv_1_fo4 {0.1 1.5} 1 {17 17} 0 4.255 1}

test liberty-6.4 {the library slews are the sorted union of the cells' axes, in either order} -body {
    set path [file join $cases liberty_grids.tcl]
    list [sutau::liberty::library_slews plain hd tt_025C_1v80 {inv_1 a21oi_1} $path] \
        [sutau::liberty::library_slews plain hd tt_025C_1v80 {a21oi_1 inv_1} $path]
} -result {{0.1 0.6 1.5} {0.1 0.6 1.5}}

test liberty-6.5 {a cell without a grid fails the library slews} -body {
    sutau::liberty::library_slews plain hd tt_025C_1v80 {inv_1 nand2_1} [file join $cases liberty_grids.tcl]
} -returnCodes error -match glob -result {*liberty_grids.tcl: no grid for nand2_1 in plain hd tt_025C_1v80 (make grids writes it)}

# inv_1 on slews {0.1 1.5}, a21oi_1 on {0.1 0.6}
set a21oi_grid {slews {0.1 0.6} loads {0.002 0.02}}
set a21oi_arcs [sutau::liberty::arcs a21oi_1 [a21oi_values $b1_times] $a21oi_grid $headers(hd) $vdd case]
set a21oi_capacitances [sutau::liberty::capacitances a21oi_1 [a21oi_charges {} {}] $vdd $headers(hd) case]
set wave_inv_file [file join $scratch wave_inv_1.lib]
set wave_a21oi_file [file join $scratch wave_a21oi_1.lib]
sutau::util::write_atomic $wave_inv_file \
    [sutau::liberty::cell_library $name $headers(hd) tt_025C_1v80 test hd inv_1 1.2512 $wave_grid $inv_arcs $inv_capacitances]
sutau::util::write_atomic $wave_a21oi_file \
    [sutau::liberty::cell_library $name $headers(hd) tt_025C_1v80 test hd a21oi_1 5.0048 $a21oi_grid $a21oi_arcs $a21oi_capacitances]
set wave_slews [sutau::liberty::library_slews plain hd tt_025C_1v80 {inv_1 a21oi_1} [file join $cases liberty_grids.tcl]]
set wave_merged [sutau::liberty::merge $name $headers(hd) tt_025C_1v80 test hd $wave_slews \
    [list inv_1 $wave_inv_file a21oi_1 $wave_a21oi_file]]

test liberty-6.6 {each cell file declares its own slews, the merged library their union} -body {
    list [dict get [declared_waveform [sutau::util::read_file $wave_a21oi_file]] slews] \
        [dict get [declared_waveform $wave_merged] slews] [llength [dict get [declared_waveform $wave_merged] rows]] \
        [regexp -all {normalized_driver_waveform \(} $wave_merged] [regexp -all {lu_table_template \("sutau_driver_waveform"\)} $wave_merged]
} -result {{0.1 0.6} {0.1 0.6 1.5} 3 1 1}

# 0.6 ns at 0.5656 ramps of 1 ns
test liberty-6.7 {the merged row of a slew only a21oi_1 has} -body {
    time_at [declared_waveform $wave_merged] 0.6 0.5
} -result 0.5656

test liberty-6.8 {every input pin names the waveform for both edges, the outputs do not} -body {
    lmap group [pin_groups $wave_merged] {
        regexp {pin \("([^"]+)"\)} $group -> pin
        list $pin [regexp -all {driver_waveform_rise : "inv_1_fo4";} $group] [regexp -all {driver_waveform_fall : "inv_1_fo4";} $group] \
            [regexp -all {driver_waveform} $group]
    }
} -result {{A 1 1 2} {Y 0 0 0} {A1 1 1 2} {A2 1 1 2} {B1 1 1 2} {Y 0 0 0}}

test liberty-6.9 {a garbled waveform row fails the cell library} -body {
    sutau::liberty::cell_library $name $headers(hd) tt_025C_1v80 test hd inv_1 1.2512 $wave_grid $inv_arcs $inv_capacitances \
        [file join $cases waveforms_garbled.tcl]
} -returnCodes error -match glob -result {*waveforms_garbled.tcl: waveform point '1.7020' is not a pair of numbers}

test liberty-6.10 {a garbled waveform row fails the merge} -body {
    sutau::liberty::merge $name $headers(hd) tt_025C_1v80 test hd $wave_slews [list inv_1 $wave_inv_file] \
        [file join $cases waveforms_garbled.tcl]
} -returnCodes error -match glob -result {*waveforms_garbled.tcl: waveform point '1.7020' is not a pair of numbers}

test liberty-6.11 {the same file's good hdll row is declared} -body {
    set text [sutau::liberty::waveform_text hdll $headers(hdll) {0.1} [file join $cases waveforms_garbled.tcl]]
    time_at [declared_waveform $text] 0.1 0.5
} -result 0.0721625

test liberty-6.12 {a missing waveform file fails} -body {
    sutau::liberty::waveform_text hd $headers(hd) {0.1} [file join $cases absent_waveforms.tcl]
} -returnCodes error -match glob -result {cannot read *absent_waveforms.tcl*}

test liberty-6.13 {a kit without a waveform fails} -body {
    sutau::liberty::waveform_text nokit $headers(hd) {0.1}
} -returnCodes error -match glob -result {*waveforms.tcl holds 0 waveforms of nokit, not one}

test liberty-6.14 {no slews fail} -body {
    sutau::liberty::waveform_text hd $headers(hd) {}
} -returnCodes error -result {no slews to declare the driver waveform at}

test liberty-6.15 {fall thresholds spanning less than the rise thresholds fail} -body {
    sutau::liberty::waveform_text hd [dict replace $headers(hd) slew_upper_threshold_pct_fall 79.9] {0.1}
} -returnCodes error -result {rise and fall slew thresholds span different shares, so one driver waveform cannot serve both edges}

test liberty-6.16 {rise thresholds spanning less than the fall thresholds fail} -body {
    sutau::liberty::waveform_text hd [dict replace $headers(hd) slew_lower_threshold_pct_rise 20.1] {0.1}
} -returnCodes error -result {rise and fall slew thresholds span different shares, so one driver waveform cannot serve both edges}

# The declared waveform against the deck's own source: at a table slew of
# 0.1 ns, the deck's behavioural source, evaluated at each declared time
# after t1, must stand at the declared share of the swing
foreach kit {hd hdll} {
    test liberty-7.$kit "$kit: the declared waveform at 0.1 ns is the arc deck's source at that slew" {
        set netlist [file join $scratch $kit inv_1.spice]
        sutau::netlist::write $kit inv_1 $netlist
        set deck [sutau::deck::text inv_1 $kit tt_025C_1v80 plain $netlist $headers($kit) {slews {0.1} loads {0.001}} tail 0.05e-9]
        regexp -line {^alterparam ramp = (\S+)$} $deck -> ramp
        regexp -line {^alterparam t1 = (\S+)$} $deck -> t1
        regexp -line {^bwave wave 0 v=(.*)$} $deck -> expression
        set group [sutau::liberty::waveform_text $kit $headers($kit) {0.1}]
        regexp {index_2 \("([^"]+)"\);\s+values \("([^"]+)"\)} $group -> shares times
        set wrong {}
        foreach share [split $shares ,] time [split $times ,] {
            set at [expr {$t1 + $time * 1e-9}]
            set value [expr [string map [list time $at t1 $t1 ramp $ramp] $expression]]
            if {abs($value - $share) > 1e-4} {
                lappend wrong "[string trim $time] ns: $value for $share"
            }
        }
        list [llength [split $shares ,]] $wrong
    } {17 {}}
}

# CELL NETLISTS

test liberty-8.1 {extracted netlists carry the full cell name, plain ones the short name} {
    list [sutau::liberty::netlist_path build extracted hdll nand2_1] [sutau::liberty::netlist_path build plain hd nand2_1]
} {build/netlists/extracted/hdll/sky130_fd_sc_hdll__nand2_1.spice build/netlists/plain/hd/nand2_1.spice}

test liberty-8.2 {an unknown flavour fails} -body {
    sutau::liberty::netlist_path build layout hd nand2_1
} -returnCodes error -result {no flavour layout (plain or extracted)}

test liberty-8.3 {a kit not on this machine fails} -body {
    sutau::liberty::netlist_path build plain nokit nand2_1
} -returnCodes error -match glob -result {no kit nokit on this machine*}

# READING TIMING BACK

test liberty-5.8 {the timing of a written cell reads back whole} {
    set read [sutau::liberty::read_timing [sutau::util::read_file $inv_file] inv.lib]
    set arc [lindex [dict get $read inv_1] 0]
    list [dict keys $read] [dict get $arc pin] [dict get $arc sense] [dict get $arc when] \
        [dict get $arc rise_transition] [expr {[dict get $arc cell_rise] eq [list {0.3 1.5} {0.001 0.01} [dict get [lindex $inv_arcs 0] cell_rise]]}]
} {inv_1 A negative_unate {} {{0.3 1.5} {0.001 0.01} {{0.06 0.09} {0.075 0.13}}} 1}

test liberty-5.9 {a when condition reads back with its arc} {
    set text [string map [list "timing_type : combinational;" "timing_type : combinational;\n        when : \"!B&C\";"] \
        [sutau::util::read_file $inv_file]]
    dict get [lindex [dict get [sutau::liberty::read_timing $text inv.lib] inv_1] 0] when
} {!B&C}

test liberty-5.10 {a table row short of the loads fails} -body {
    sutau::liberty::read_timing [string map {{"0.06, 0.09"} {"0.06"}} [sutau::util::read_file $inv_file]] inv.lib
} -returnCodes error -match glob -result {inv.lib: inv_1 rise_transition of A ending at line *: a row of 1 values against 2 loads}

test liberty-5.11 {a timing group without a table fails} -body {
    set text [sutau::util::read_file $inv_file]
    set first [string first "        cell_fall (" $text]
    set last [string first "        \}" $text $first]
    sutau::liberty::read_timing [string replace $text $first [expr {$last + 9}] ""] inv.lib
} -returnCodes error -match glob -result {inv.lib:*: a timing group of inv_1 without cell_fall}

test liberty-5.12 {an unread line in a timing group fails} -body {
    sutau::liberty::read_timing [string map {"timing_type : combinational;" "timing_type : rising_edge;"} \
        [sutau::util::read_file $inv_file]] inv.lib
} -returnCodes error -match glob -result {inv.lib:*: unread line 'timing_type : rising_edge;' in a timing group of inv_1}

test liberty-5.13 {a value that is no number fails} -body {
    sutau::liberty::read_timing [string map {{"0.06, 0.09"} {"0.06, x"}} [sutau::util::read_file $inv_file]] inv.lib
} -returnCodes error -match glob -result {*: values hold 'x'}

test liberty-5.14 {a cell without its end marker fails} -body {
    sutau::liberty::read_timing [string map {"/* end inv_1 */" ""} [sutau::util::read_file $inv_file]] inv.lib
} -returnCodes error -result {inv.lib: inv_1 has no end marker}

test liberty-5.15 {a library without cell markers fails} -body {
    sutau::liberty::read_timing "library (x) \{\n\}\n" empty.lib
} -returnCodes error -result {empty.lib: no cell between markers}


file delete -force $scratch
cleanupTests
