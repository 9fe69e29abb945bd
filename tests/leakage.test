package require tcltest
namespace import ::tcltest::*
package require sutau

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.leakage.[pid]]
file mkdir $scratch

# UNITS

test leakage-1.1 {1nW is 1e-9 W, 1pW 1e-12 W} -body {
    lmap unit {1nW 1pW} {format %.3g [sutau::leakage::unit $unit]}
} -result {1e-09 1e-12}

test leakage-1.2 {a garbled unit fails} -body {
    sutau::leakage::unit 1nJ
} -returnCodes error -result {cannot read the leakage power unit '1nJ'}

# VECTORS

test leakage-2.1 {the first input is the most significant bit} -body {
    lmap index {0 1 2 3} {sutau::deck::vector_levels {A B} $index}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

# SYNTHETIC OPERATING POINTS

# inv_1 at 1.8 V: with A low 0.12 pA from VPWR and 0.005 pA from VPB, the
# output at 1.8 V; with A high 3.0 pA from VPB, the output at 0 V. The
# second gmin's run repeats the first unless ARGS change it.
proc inv_values {args} {
    set values {}
    foreach run {a b} {
        dict set values lp0$run 1.2e-13
        dict set values lb0$run 5e-15
        dict set values lg0$run 1.1e-13
        dict set values ln0$run 1.5e-14
        dict set values lo0$run 1.8
        dict set values lp1$run 4e-15
        dict set values lb1$run 3.0e-12
        dict set values lg1$run 3.004e-12
        dict set values ln1$run 0.0
        dict set values lo1$run 0.0
    }
    return [dict merge $values $args]
}

# By hand: 0.125 pA x 1.8 V = 0.225 fW = 0.000225 nW; 3.004 pA x 1.8 V =
# 5.4072 fW = 0.0054072 nW; their mean is 0.002816 nW
test leakage-3.1 {power of each vector in nW, by hand} -body {
    set states [sutau::leakage::states inv_1 [inv_values] 1.8 1e-9 case]
    list {*}[lmap state $states {list [dict get $state when] [format %.6g [dict get $state power]]}] \
        [format %.6g [sutau::leakage::mean $states]]
} -result {{!A 0.000225} {A 0.0054072} 0.0028161}

test leakage-3.2 {the second gmin 0.99% above the first passes} -body {
    llength [sutau::leakage::states inv_1 [inv_values lp0b [expr {1.2e-13 + 0.0099 * 1.25e-13}]] 1.8 1e-9 case]
} -result 2

test leakage-3.3 {the second gmin 1.01% above the first fails: the gmin floor} -body {
    sutau::leakage::states inv_1 [inv_values lp0b [expr {1.2e-13 + 0.0101 * 1.25e-13}]] 1.8 1e-9 case
} -returnCodes error -match glob -result {case: inv_1 vector 0 (!A) draws 1.25e-13 A at gmin 1e-18 and 1.263e-13 A at 1e-19, +1.01%, past 1%: the gmin floor}

test leakage-3.4 {the second gmin 1.01% below the first fails} -body {
    sutau::leakage::states inv_1 [inv_values lb1b [expr {3.0e-12 - 0.0101 * 3.004e-12}]] 1.8 1e-9 case
} -returnCodes error -match glob -result {case: inv_1 vector 1 (A) draws * -1.01%, past 1%: the gmin floor}

test leakage-3.5 {a missing measurement fails} -body {
    sutau::leakage::states inv_1 [dict remove [inv_values] ln1a] 1.8 1e-9 case
} -returnCodes error -result {case: measurement ln1a of inv_1 vector 1 (A) is missing}

test leakage-3.6 {a garbled operating-point figure fails} -body {
    sutau::leakage::states inv_1 [inv_values lp0a 1.2e-1x] 1.8 1e-9 case
} -returnCodes error -result {case: measurement lp0a of inv_1 vector 0 (!A) is '1.2e-1x', not a number}

test leakage-3.7 {a supply current of the wrong sign fails} -body {
    sutau::leakage::states inv_1 [inv_values lp0a -1.2e-13 lp0b -1.2e-13] 1.8 1e-9 case
} -returnCodes error -match glob -result {case: inv_1 vector 0 (!A) draws * not a positive current}

test leakage-3.8 {an output 0.19 V off its rail fails} -body {
    sutau::leakage::states inv_1 [inv_values lo1b 0.19] 1.8 1e-9 case
} -returnCodes error -result {case: inv_1 vector 1 (A) leaves the output at 0.19 V, not at 0 V}

test leakage-3.9 {an output 0.17 V off its rail passes} -body {
    llength [sutau::leakage::states inv_1 [inv_values lo0a 1.63] 1.8 1e-9 case]
} -result 2

test leakage-4.1 {Liberty lines of the two vectors} -body {
    join [sutau::leakage::liberty_lines [sutau::leakage::states inv_1 [inv_values] 1.8 1e-9 case]] \n
} -result {    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.000225;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.0054072;
    }
    cell_leakage_power : 0.0028161;}

# STANDBY MODEL

proc state_row {cell vector supply {kit hd} {corner tt_025C_1v80}} {
    dict create flavour extracted kit $kit corner $corner cell $cell vector $vector when v$vector \
        supply_a $supply repeat_a $supply ground_a $supply power_w [expr {$supply * 1.8}]
}

# By hand: I_leak = (0.2 + 2.6) / 2 = 1.4 pA; nand2_1's vector of 0.7 pA
# has P = 1.26 pW and s = 1.26 / (1 x 1.4 x 1.8) = 0.5; inv_4's vector of
# 11.2 pA has s = 20.16 / (4 x 1.4 x 1.8) = 2.0
test leakage-6.1 {I_leak from inv_1 and s of each vector, by hand} -body {
    set rows [sutau::leakage::model [list [state_row inv_1 0 0.2e-12] [state_row inv_1 1 2.6e-12] \
        [state_row nand2_1 0 0.7e-12] [state_row inv_4 1 11.2e-12]]]
    lmap row [lrange $rows 2 end] {list [dict get $row cell] [dict get $row n] [format %.4g [dict get $row i_leak_a]] [format %.4f [dict get $row s]]}
} -result {{nand2_1 1 1.4e-12 0.5000} {inv_4 4 1.4e-12 2.0000}}

test leakage-6.2 {a kit and corner without inv_1 has no I_leak} -body {
    sutau::leakage::model [list [state_row inv_1 0 0.2e-12] [state_row inv_1 1 2.6e-12] [state_row nand2_1 0 0.7e-12 hdll]]
} -returnCodes error -result {no inv_1 rows for extracted hdll tt_025C_1v80, so no I_leak}

test leakage-6.3 {a cell name without a drive fails} -body {
    sutau::leakage::drive nand2
} -returnCodes error -result {no drive in the cell name nand2}

proc rise_rows {low high} {
    sutau::leakage::model [list [state_row inv_1 0 $low hd tt_025C_1v80] [state_row inv_1 1 $low hd tt_025C_1v80] \
        [state_row inv_1 0 $high hd tt_060C_1v80] [state_row inv_1 1 $high hd tt_060C_1v80]]
}

test leakage-6.4 {I_leak that rises with temperature, and one that falls} -body {
    list [lindex [sutau::leakage::temperature_rise [rise_rows 1.0e-12 1.5e-12] extracted tt_025C_1v80 tt_060C_1v80] 0 3] \
        [lindex [sutau::leakage::temperature_rise [rise_rows 1.5e-12 1.0e-12] extracted tt_025C_1v80 tt_060C_1v80] 0 3]
} -result {1 0}

test leakage-6.5 {a corner without I_leak fails} -body {
    sutau::leakage::temperature_rise [rise_rows 1.0e-12 1.5e-12] extracted tt_025C_1v80 tt_100C_1v80
} -returnCodes error -result {no I_leak of extracted hd at tt_100C_1v80}

test leakage-6.7 {I_leak that falls without its row is a problem} -body {
    sutau::leakage::temperature_problems [rise_rows 1.5e-12 1.0e-12] {} extracted tt_025C_1v80 tt_060C_1v80
} -result {{{hd I_leak does not rise: 1.5e-12 A at tt_025C_1v80, 1e-12 A at tt_060C_1v80, and signoff/pending has no row sutau:leakage:temperature:hd:i_leak}} {}}

test leakage-6.8 {I_leak that falls with its row is a listed miss} -body {
    sutau::leakage::temperature_problems [rise_rows 1.5e-12 1.0e-12] {sutau:leakage:temperature:hd:i_leak {falls}} extracted tt_025C_1v80 tt_060C_1v80
} -result {{} {{hd I_leak does not rise: 1.5e-12 A at tt_025C_1v80, 1e-12 A at tt_060C_1v80}}}

test leakage-6.9 {a row over I_leak that rises is a problem} -body {
    lindex [sutau::leakage::temperature_problems [rise_rows 1.0e-12 1.5e-12] {sutau:leakage:temperature:hd:i_leak {falls}} extracted tt_025C_1v80 tt_060C_1v80] 0
} -result {{signoff/pending row sutau:leakage:temperature:hd:i_leak stands, but nothing under it fails}}

test leakage-6.10 {I_leak equal at both corners does not rise} -body {
    list [lindex [sutau::leakage::temperature_rise [rise_rows 1.0e-12 1.0e-12] extracted tt_025C_1v80 tt_060C_1v80] 0 3] \
        [sutau::leakage::temperature_problems [rise_rows 1.0e-12 1.0e-12] {} extracted tt_025C_1v80 tt_060C_1v80]
} -result {0 {{{hd I_leak does not rise: 1e-12 A at tt_025C_1v80, 1e-12 A at tt_060C_1v80, and signoff/pending has no row sutau:leakage:temperature:hd:i_leak}} {}}}

test leakage-6.6 {a garbled state file fails} -body {
    set path [file join $scratch garbled.leakage.csv]
    sutau::util::write_atomic $path "[join [sutau::leakage::columns] ,]\nextracted,hd,tt_025C_1v80,inv_1,0,!A,1e-13,1e-13,1e-13,x\n"
    sutau::leakage::read_csv $path
} -returnCodes error -match glob -result {*garbled.leakage.csv: cannot read power_w 'x' of inv_1 vector 0}

# SECOND SIMULATION

# With A low, the inv_1's supply current is what its off nfet carries: the
# same FET, drawn alone from the kit netlist's own line, with 1.8 V on its
# drain and 0 V on gate, source and body, must draw the vector's current
# within 5%
test leakage-5.1 {inv_1 with A low against its off nfet alone, plain hd at 25 C} -body {
    set netlist [file join $scratch inv_1.spice]
    sutau::netlist::write hd inv_1 $netlist
    set deck [file join $scratch inv_1.leakage.sp]
    sutau::util::write_atomic $deck [sutau::deck::leakage_text inv_1 hd tt_025C_1v80 plain $netlist]
    set values [sutau::spice::parse [sutau::spice::run $deck [file join $scratch cell]] \
        [sutau::spice::expected_names [sutau::util::read_file $deck]] $deck]
    set state [lindex [sutau::leakage::states inv_1 $values 1.8 1e-9 $deck] 0]

    if {![regexp -line {^X\S*\s+VGND\s+A\s+Y\s+VNB\s+(sky130_fd_pr__nfet_01v8)\s+(.*)$} [sutau::util::read_file $netlist] -> model sizes]} {
        error "$netlist: no nfet from VGND to Y"
    }
    set single [join [list "* hd inv_1's nfet alone" \
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        [sutau::deck::models tt] ".temp 25" \
        "vd d 0 1.8" "vg g 0 0" "vs s 0 0" "vb b 0 0" "xn s g d b $model $sizes" \
        ".control" "reset" "option gmin=[lindex $sutau::deck::leakage_gmins 0]" "op" "let fet = -i(vd)" "print fet" ".endc" ".end"] \n]
    set path [file join $scratch nfet.sp]
    sutau::util::write_atomic $path $single\n
    set fet [dict get [sutau::spice::parse [sutau::spice::run $path [file join $scratch fet]] {fet} $path] fet]
    set error [expr {$fet / [dict get $state supply] - 1}]
    puts "hd inv_1, A low: [format %.4g [dict get $state supply]] A from the supply, [format %.4g $fet] A through the nfet alone, [format %+.2f [expr {100 * $error}]]%"
    expr {abs($error) <= 0.05}
} -result 1

file delete -force $scratch
cleanupTests
