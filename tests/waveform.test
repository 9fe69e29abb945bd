package require tcltest
namespace import ::tcltest::*
package require sutau

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.waveform.[pid]]
configure -tmpdir $scratch
set header [sutau::header::load [file join $build headers hd.tcl]]

proc waveforms {text} {
    return [makeFile $text waveforms.tcl]
}

# READING

test waveform-1.1 {each kit's waveform is read from the file} {
    set path [waveforms "waveform hd {{0 0} {1 0.5} {2 1}}\nwaveform hdll {{0 0} {1 0.4} {2.5 1}}\n"]
    list [sutau::waveform::shape hd $path] [sutau::waveform::length [sutau::waveform::shape hdll $path]]
} {{{0 0} {1 0.5} {2 1}} 2.5}

test waveform-1.2 {a kit without a waveform fails} -body {
    sutau::waveform::shape hdll [waveforms "waveform hd {{0 0} {1 0.5} {2 1}}\n"]
} -returnCodes error -match glob -result {*waveforms.tcl holds 0 waveforms of hdll, not one}

test waveform-1.3 {a kit with two waveforms fails} -body {
    sutau::waveform::shape hd [waveforms "waveform hd {{0 0} {1 0.5} {2 1}}\nwaveform hd {{0 0} {1 0.5} {2 1}}\n"]
} -returnCodes error -match glob -result {*waveforms.tcl holds 2 waveforms of hd, not one}

test waveform-1.4 {a garbled point fails} -body {
    sutau::waveform::shape hd [waveforms "waveform hd {{0 0} {1 x} {2 1}}\n"]
} -returnCodes error -match glob -result {*waveform point '1 x' is not a pair of numbers}

test waveform-1.5 {time that stands still fails} -body {
    sutau::waveform::shape hd [waveforms "waveform hd {{0 0} {1 0.5} {1 1}}\n"]
} -returnCodes error -match glob -result {*waveform point '1 1' does not follow the one before}

test waveform-1.6 {a waveform that does not end at the full swing fails} -body {
    sutau::waveform::shape hd [waveforms "waveform hd {{0 0} {1 0.5} {2 0.9}}\n"]
} -returnCodes error -match glob -result {*a waveform runs from {0 0} to a share of 1}

# EXPRESSION

# On {0 0} {1 0.5} {2 1}: half the first step is a quarter of the swing,
# half the second three quarters
test waveform-2.1 {the source expression is linear between points, 0 before and 1 after} {
    set expression [sutau::waveform::expression {{0 0} {1 0.5} {2 1}} x]
    lmap x {-1 0 0.5 1.5 2 3} {expr [string map [list x $x] $expression]}
} {0 0 0.25 0.75 1 1}

test waveform-2.2 {the hd waveform crosses 20% and 80% 0.6 ramps apart} {
    set points [sutau::waveform::shape hd]
    set expression [sutau::waveform::expression $points x]
    set crossings {}
    foreach share {0.2 0.8} {
        for {set step 0} {$step < 4000} {incr step} {
            if {[expr [string map [list x [expr {$step / 1000.0}]] $expression]] >= $share} {
                lappend crossings [expr {$step / 1000.0}]
                break
            }
        }
    }
    format %.3f [expr {[lindex $crossings 1] - [lindex $crossings 0]}]
} 0.600

test waveform-2.3 {the deck source holds the one edge from 0 to 1, starting at t1} {
    set lines [sutau::waveform::sources {a} {{0 0} {1 0.5} {2 1}}]
    regexp {^bwave wave 0 v=(.*)$} [lindex $lines 0] -> expression
    set values [lmap time {0 2e-11 1.2e-10 2.2e-10 1e-9} {format %.6f [expr [string map [list time $time t1 2e-11 ramp 1e-10] $expression]]}]
    list $values [lrange $lines 1 end]
} {{0.000000 0.000000 0.500000 1.000000 1.000000} {{va_base a_base 0 'base_a'} {ea a a_base wave 0 'top_a-base_a'}}}

# FROM CROSSINGS

proc crossings {rise fall} {
    set values {}
    foreach share $sutau::waveform::shares index [sutau::deck::range [llength $sutau::waveform::shares]] {
        dict set values r$index [apply $rise $share]
        dict set values f$index [apply $fall $share]
    }
    return $values
}

# An ideal ramp crosses each share at share x 100 ps, so in ramp units each
# point is its share, and the closing points continue the first and last
# steps to 0 and 1
test waveform-3.1 {an ideal ramp gives the straight line} {
    set line {share {expr {1e-9 + $share * 1e-10}}}
    set points [sutau::waveform::from_values [crossings $line $line] $header]
    list [lindex $points 0] [lindex $points 1] [lindex $points 4] [lindex $points end]
} {{0 0} {0.0100 0.01} {0.1000 0.1} {1.0000 1}}

# A fall twice as slow as the rise, both linear, gives the same line in
# units of its own ramp, so the mean is the line too
test waveform-3.2 {rise and fall of different speed, each straight, give the straight line} {
    set points [sutau::waveform::from_values [crossings {share {expr {1e-9 + $share * 1e-10}}} {share {expr {3e-9 + $share * 2e-10}}}] $header]
    lindex $points 7
} {0.4000 0.4}

test waveform-3.3 {a missing crossing fails} -body {
    set line {share {expr {1e-9 + $share * 1e-10}}}
    sutau::waveform::from_values [dict remove [crossings $line $line] f3] $header
} -returnCodes error -result {no crossing f3}

test waveform-3.4 {an edge that crosses 80% before 20% fails} -body {
    set line {share {expr {1e-9 + $share * 1e-10}}}
    sutau::waveform::from_values [crossings $line {share {expr {2e-9 - $share * 1e-10}}}] $header
} -returnCodes error -result {the falling edge crosses 0.8 before 0.2}

# COMMITTED WAVEFORMS

test waveform-4.1 {every sign-off configuration declares its kit's waveform as the decks use it} {
    set wrong {}
    foreach config {hd hdll hd_plain hdll_plain} {
        set kit [lindex [split $config _] 0]
        set text [sutau::util::read_file [file join $root signoff $config.toml]]
        if {![regexp -line {^waveform = \[(.*)\]$} $text -> array]} {
            lappend wrong "$config: no waveform"
            continue
        }
        set declared [lmap {time share} [regexp -all -inline {[-0-9.]+} $array] {list $time $share}]
        set used [sutau::waveform::shape $kit]
        foreach point $declared other $used {
            if {abs([lindex $point 0] - [lindex $other 0]) > 1e-9 || abs([lindex $point 1] - [lindex $other 1]) > 1e-9} {
                lappend wrong "$config: $point against $other"
            }
        }
    }
    set wrong
} {}

# The committed file against a new run of the generator's deck for both
# kits, through the cache
test waveform-4.2 {the committed waveforms are what their decks give} {
    set wrong {}
    foreach kit {hd hdll} {
        set netlist [file join $build netlists extracted $kit [sutau::kits::cell $kit inv_1].spice]
        set deck [makeFile [sutau::waveform::deck_text $kit tt_025C_1v80 $netlist] $kit.sp]
        lassign [sutau::spice::simulate $deck [file join [temporaryDirectory] run] [file join $build cache]] values
        set points [sutau::waveform::from_values $values [sutau::header::load [file join $build headers $kit.tcl]]]
        if {$points ne [sutau::waveform::shape $kit]} {
            lappend wrong $kit
        }
    }
    set wrong
} {}

cleanupTests
file delete -force $scratch
