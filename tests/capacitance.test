package require tcltest
namespace import ::tcltest::*
package require sutau

set thresholds {slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0}
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.capacitance.[pid]]
file mkdir $scratch

# SYNTHETIC CHARGE RUNS

# One charge run of a pin at 1.8 V: 2.0 fF full swing both ways, inv_1
# charge equal to it, delay-equivalent 1.9 fF rise and 1.6 fF fall, and a
# replacement run that reproduces the driver's delays exactly; between the
# 20% and 80% thresholds 1.8 fF rise and 1.7 fF fall through the inv_1,
# 2.1 fF and 1.85 fF on the ramp.
proc charge_run {index args} {
    set values [dict create \
        qr_$index -3.6e-15 qf_$index 3.6e-15 gr_$index 3.6e-15 gf_$index -3.6e-15 \
        eqr_$index 1.9e-15 eqf_$index 1.6e-15 dr_$index 7.0e-11 df_$index 3.5e-11 \
        xr_$index 7.0e-11 xf_$index 3.5e-11 sa_$index 0.0 sb_$index 1.8 \
        wgr_$index 1.944e-15 wgf_$index -1.836e-15 wqr_$index -2.268e-15 wqf_$index 1.998e-15]
    foreach name {wgr wgf wqr wqf} {
        dict set values ${name}_${index}a 1.0e-10
        dict set values ${name}_${index}b 2.0e-10
    }
    return [dict merge $values $args]
}

test capacitance-1.1 {values from one run, in pF} -body {
    set found [sutau::liberty::capacitances inv_1 [charge_run 0] 1.8 $thresholds synthetic]
    lmap name {rise fall full_rise full_fall driven_rise driven_fall} {format %.4f [expr {[dict get $found A $name] * 1000}]}
} -result {1.9000 1.6000 2.0000 2.0000 2.0000 2.0000}

test capacitance-1.1.1 {window charges from one run, in pF, both stimuli} -body {
    set found [sutau::liberty::capacitances inv_1 [charge_run 0] 1.8 $thresholds synthetic]
    lmap name {window_rise window_fall ramp_window_rise ramp_window_fall delay_rise delay_fall} {format %.4f [expr {[dict get $found A $name] * 1000}]}
} -result {1.8000 1.7000 2.1000 1.8500 1.9000 1.6000}

test capacitance-1.1.2 {Liberty gets the window charge when the definition is window} -body {
    set found [sutau::liberty::capacitances inv_1 [charge_run 0] 1.8 $thresholds synthetic window]
    lmap name {rise fall} {format %.4f [expr {[dict get $found A $name] * 1000}]}
} -result {1.8000 1.7000}

test capacitance-1.1.3 {Liberty gets the full-swing charge when the definition is full} -body {
    set found [sutau::liberty::capacitances inv_1 [charge_run 0] 1.8 $thresholds synthetic full]
    lmap name {rise fall} {format %.4f [expr {[dict get $found A $name] * 1000}]}
} -result {2.0000 2.0000}

test capacitance-1.1.4 {an unknown definition fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0] 1.8 $thresholds synthetic mean
} -returnCodes error -result {no capacitance definition 'mean' (delay, window, full)}

test capacitance-1.1.5 {a window that ends before it starts fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 wgf_0b 0.9e-10] 1.8 $thresholds synthetic
} -returnCodes error -match glob -result {synthetic: the fall window of wgf_0 ends at 9e-11 s, not after its start at 1e-10 s}

test capacitance-1.1.6 {a missing window crossing fails} -body {
    sutau::liberty::capacitances inv_1 [dict remove [charge_run 0] wqr_0a] 1.8 $thresholds synthetic
} -returnCodes error -result {synthetic: measurement wqr_0a is missing}

test capacitance-1.1.7 {a window charge of the wrong sign fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 wgr_0 -1.944e-15] 1.8 $thresholds synthetic
} -returnCodes error -result {synthetic: window_rise capacitance of -0.0018 pF is not positive, A in charge run 0}

# The window measurements of the deck on made-up waveforms at 1.8 V, 20% and
# 80% thresholds. The ramp node a rises over 1 to 2 ns and falls over 3 to
# 4 ns; the driven pin falls over 1 to 2 ns and rises over 3 to 4 ns, so
# each window is 1.2 to 1.8 ns or 3.2 to 3.8 ns. By hand: a current of 0 at
# 1 ns, 1 mA at 1.5 ns and 0 at 2 ns is 0.4 mA at 1.2 and 1.8 ns, so
# 2 x (0.4 + 1) / 2 x 0.3 ns = 0.42 pC over the window; one of 0 at 2.5 ns,
# 2 mA at 3.5 ns and 0 at 4 ns is 1.4 mA at 3.2 ns and 0.8 mA at 3.8 ns, so
# (1.4 + 2) / 2 x 0.3 + (2 + 0.8) / 2 x 0.3 = 0.93 pC. The ramp source
# carries the current source's current with the opposite sign.
test capacitance-1.1.8 {window charges of made-up currents against their hand integration} -body {
    set deck [join [list "* window charges of made-up currents" \
        "va a 0 pwl(0 0 1n 0 2n 1.8 3n 1.8 4n 0)" \
        "ia a 0 pwl(0 0 1n 0 1.5n 1m 2n 0 2.5n 0 3.5n -2m 4n 0)" \
        "vp pin_a 0 pwl(0 1.8 1n 1.8 2n 0 3n 0 4n 1.8)" \
        "isrc 0 x pwl(0 0 1n 0 1.5n -1m 2n 0 2.5n 0 3.5n 2m 4n 0)" \
        "vsense_a x 0 0" \
        ".control" "tran 1p 4.5n" {*}[sutau::deck::window_charge_lines 0 a $thresholds 1.8] ".endc" ".end"] \n]
    set folder [file join $scratch window]
    file mkdir $folder
    set path [file join $folder window.sp]
    sutau::util::write_atomic $path $deck\n
    set values [sutau::spice::parse [sutau::spice::run $path $folder] [sutau::spice::expected_names $deck] $path]
    lmap name {wqr_0 wqf_0 wgf_0 wgr_0} {format %.4f [expr {[dict get $values $name] * 1e12}]}
} -result {-0.4200 0.9300 -0.4200 0.9300}

test capacitance-1.2 {inv_1 charge 2.9% above the ramp's passes} -body {
    format %.6g [dict get [sutau::liberty::capacitances inv_1 [charge_run 0 gr_0 [expr {3.6e-15 * 1.029}]] 1.8 $thresholds synthetic] A rise]
} -result 0.0019

test capacitance-1.3 {inv_1 charge 3.1% above the ramp's fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 gr_0 [expr {3.6e-15 * 1.031}]] 1.8 $thresholds synthetic
} -returnCodes error -match glob -result {*rise charge through the inv_1 differs from the ramp's by +3.10%*}

test capacitance-1.4 {inv_1 charge 3.1% below the ramp's fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 gf_0 [expr {-3.6e-15 * 0.969}]] 1.8 $thresholds synthetic
} -returnCodes error -match glob -result {*fall charge through the inv_1 differs from the ramp's by -3.10%*}

test capacitance-1.5 {one edge's charge doubled fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 qf_0 7.2e-15] 1.8 $thresholds synthetic
} -returnCodes error -match glob -result {*fall charge through the inv_1 differs*}

test capacitance-1.6 {replacement delay 0.9% long passes} -body {
    format %.6g [dict get [sutau::liberty::capacitances inv_1 [charge_run 0 xf_0 [expr {3.5e-11 * 1.009}]] 1.8 $thresholds synthetic] A fall]
} -result 0.0016

test capacitance-1.7 {replacement delay 1.1% long fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 xf_0 [expr {3.5e-11 * 1.011}]] 1.8 $thresholds synthetic
} -returnCodes error -match glob -result {*fall delay-equivalent capacitance gives the inv_1 a delay +1.10%*}

test capacitance-1.8 {replacement delay 1.1% short fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 xr_0 [expr {7.0e-11 * 0.989}]] 1.8 $thresholds synthetic
} -returnCodes error -match glob -result {*rise delay-equivalent capacitance gives the inv_1 a delay -1.10%*}

test capacitance-1.9 {a negative equivalent capacitance fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 eqf_0 -1e-16] 1.8 $thresholds synthetic
} -returnCodes error -match glob -result {*fall capacitance of -0.0001 pF is not positive*}

test capacitance-1.10 {a missing measurement fails} -body {
    sutau::liberty::capacitances inv_1 [dict remove [charge_run 0] eqr_0] 1.8 $thresholds synthetic
} -returnCodes error -match glob -result {*measurement eqr_0 is missing*}

test capacitance-1.11 {a pin not back at its rail fails} -body {
    sutau::liberty::capacitances inv_1 [charge_run 0 sb_0 [expr {1.8 - 0.037}]] 1.8 $thresholds synthetic
} -returnCodes error -match glob -result {*not settled at 1.8 V*}

# a21oi_1 runs 2, 3 and 4 are B1's three side states
proc a21oi_runs {second third} {
    set values {}
    foreach index {0 1 2 3 4} {
        set values [dict merge $values [charge_run $index]]
    }
    return [dict merge $values [charge_run 3 eqr_3 $second] [charge_run 4 eqr_4 $third]]
}

test capacitance-2.1 {larger side state taken, larger one last} -body {
    format %.6g [dict get [sutau::liberty::capacitances a21oi_1 [a21oi_runs 1.8e-15 2.1e-15] 1.8 $thresholds synthetic] B1 rise]
} -result 0.0021

test capacitance-2.2 {larger side state taken, larger one first} -body {
    format %.6g [dict get [sutau::liberty::capacitances a21oi_1 [a21oi_runs 2.1e-15 1.8e-15] 1.8 $thresholds synthetic] B1 rise]
} -result 0.0021

# SECOND SIMULATION

# A nand2_1 drives four inv_1 inputs in hd, and then a capacitor of four
# times the written capacitance of each edge. The driver and its slew differ
# from the inv_1 reference of the capacitance deck. The full-swing value is
# run as well, since it is the quantity that Liberty no longer gets.
proc driver_delays {header netlists load} {
    set models [sutau::deck::models tt]
    set deck [join [list "* nand2_1 driving four inv_1 or a capacitor" \
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        $models {*}[lmap path $netlists {format ".include %s" $path}] ".temp 25" \
        "vdd vpwr 0 1.8" "vss vgnd 0 0" "vb b 0 1.8" \
        "va a 0 pwl(0 0 0.1n 0 0.6n 1.8 3n 1.8 3.5n 0)" \
        "xdriver a b vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nand2_1" \
        $load \
        ".control" "tran 1p 6n 0 1p" \
        "meas tran fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1" \
        "meas tran rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1" \
        ".endc" ".end"] \n]
    set folder [file join $::scratch run[incr ::run_count]]
    file mkdir $folder
    set path [file join $folder driver.sp]
    sutau::util::write_atomic $path $deck
    return [sutau::spice::parse [sutau::spice::run $path $folder] {rise fall} $path]
}

test capacitance-3.1 {written capacitance gives a nand2_1 driver its delay into four inv_1 within 2%} -body {
    set header [sutau::header::read hd]
    foreach cell {inv_1 nand2_1} {
        sutau::netlist::write hd $cell [file join $scratch $cell.spice]
    }
    set inv_1 [file join $scratch inv_1.spice]
    set grid [sutau::deck::grid plain hd tt_025C_1v80 inv_1]
    set deck [file join $scratch inv_1.capacitance.sp]
    sutau::util::write_atomic $deck [sutau::deck::capacitance_text inv_1 hd tt_025C_1v80 plain $inv_1 $inv_1 $header $grid]
    set folder [file join $scratch capacitance]
    set values [sutau::spice::parse [sutau::spice::run $deck $folder] [sutau::spice::expected_names [sutau::util::read_file $deck]] $deck]
    set written [dict get [sutau::liberty::capacitances inv_1 $values 1.8 $header $deck] A]

    set fanout {}
    foreach copy {1 2 3 4} {
        lappend fanout "xload$copy y vgnd vgnd vpwr vpwr out$copy sky130_fd_sc_hd__inv_1" "cload$copy out$copy 0 5f"
    }
    set netlists [list $inv_1 [file join $scratch nand2_1.spice]]
    set real [driver_delays $header $netlists [join $fanout \n]]
    set result {}
    foreach edge {rise fall} {
        set lumped [driver_delays $header $netlists "cpin y 0 [expr {4 * [dict get $written $edge]}]p"]
        set error [expr {[dict get $lumped $edge] / [dict get $real $edge] - 1}]
        puts "nand2_1 into four inv_1, $edge: [format %+.2f [expr {100 * $error}]]% with the written capacitance"
        lappend result $edge [expr {abs($error) <= 0.02 ? "within 2%" : [format %+.2f%% [expr {100 * $error}]]}]
    }
    set result
} -result {rise {within 2%} fall {within 2%}}

test capacitance-3.2 {the full-swing charge makes the same driver's fall more than 5% long (second review, case S1)} -body {
    set fanout {}
    foreach copy {1 2 3 4} {
        lappend fanout "xload$copy y vgnd vgnd vpwr vpwr out$copy sky130_fd_sc_hd__inv_1" "cload$copy out$copy 0 5f"
    }
    set real [driver_delays $header $netlists [join $fanout \n]]
    set lumped [driver_delays $header $netlists "cpin y 0 [expr {4 * [dict get $written full_fall]}]p"]
    set error [expr {[dict get $lumped fall] / [dict get $real fall] - 1}]
    puts "nand2_1 into four inv_1, fall: [format %+.2f [expr {100 * $error}]]% with the full-swing capacitance"
    expr {$error > 0.05}
} -result 1

file delete -force $scratch
cleanupTests
