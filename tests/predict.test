package require tcltest
namespace import ::tcltest::*
package require sutau

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build]

# FAN-IN

# tests/cases/fanin/fanin.v under made-up parameters: tau 20 ps, p_inv 0.5,
# every pin 2 fF, no wire, 4 fF on the port y. Each inv_1 (g 1, alpha 1)
# drives one 2 fF pin, h = 1, so 20 x (1 + 0.5) = 30 ps. The nand2_1
# (g 1.5, alpha 2) drives the port, h = 4 / 2 = 2, so 20 x (3 + 1) = 80 ps.
# y arrives at 30 + 30 + 80 = 140 ps through A and at 80 ps through B, 60 ps
# earlier; the later one counts.
proc fanin_case {} {
    set netlist [sutau::predict::netlist [sutau::util::read_file [file join $::cases fanin fanin.v]] fanin.v]
    set cells {
        sky130_fd_sc_hd__inv_1 {area 3.75 pins {A 0.002}}
        sky130_fd_sc_hd__nand2_1 {area 3.75 pins {A 0.002 B 0.002}}
    }
    set rows {}
    foreach {cell pin g alpha} {inv_1 A 1.0 1.0 nand2_1 A 1.5 2.0 nand2_1 B 1.5 2.0} {
        foreach edge {rise fall} {
            lappend rows [dict create kit hd corner tt_025C_1v80 cell $cell related_pin $pin sense negative_unate \
                edge $edge g $g alpha $alpha tau_ps 20.0 p_inv 0.5]
        }
    }
    set parameters [sutau::predict::parameters $rows hd tt_025C_1v80]
    set loads [sutau::predict::loads $netlist $cells {n1 0.0 n2 0.0 y 0.0} {y 0.004}]
    return [list $netlist $cells $loads $parameters]
}

test predict-1.1 {the later fan-in arrival counts, as calculated by hand} {
    lassign [fanin_case] netlist cells loads parameters
    set arrivals [sutau::predict::arrivals $netlist $cells $loads $parameters]
    lmap edge {rise fall} {format %.3f [dict get $arrivals y $edge]}
} {140.000 140.000}

test predict-1.2 {the port's SDC load is part of the last stage's load} {
    lassign [fanin_case] netlist cells loads parameters
    list [dict get $loads y] [dict get $loads n1]
} {0.004 0.002}

test predict-1.3 {each fan-in alone gives its own arrival, in both orders} {
    list [sutau::predict::combine {140.0 80.0}] [sutau::predict::combine {80.0 140.0}]
} {140.0 140.0}

test predict-1.4 {the path through A sums to the same 140 ps} {
    lassign [fanin_case] netlist cells loads parameters
    set arrivals [sutau::predict::arrivals $netlist $cells $loads $parameters]
    set stages {}
    foreach {instance cell input edge_in edge_out} {first sky130_fd_sc_hd__inv_1 A rise fall second sky130_fd_sc_hd__inv_1 A fall rise
            join sky130_fd_sc_hd__nand2_1 A rise fall} {
        lappend stages [dict create instance $instance cell $cell input $input output Y input_edge $edge_in output_edge $edge_out]
    }
    set path [sutau::predict::path $netlist $cells $loads $parameters $arrivals $stages y fall]
    list [lmap delay [dict get $path delays] {format %.1f $delay}] [format %.1f [dict get $path sum]] [format %.1f [dict get $path graph]]
} {{30.0 30.0 80.0} 140.0 140.0}

test predict-1.5 {a missing parameter row fails} -body {
    lassign [fanin_case] netlist cells loads parameters
    sutau::predict::arrivals $netlist $cells $loads [dict remove $parameters {nand2_1 B negative_unate rise}]
} -returnCodes error -result {no effort parameters of nand2_1 B negative_unate rise}

test predict-1.6 {a net the SPEF lacks fails} -body {
    lassign [fanin_case] netlist cells
    sutau::predict::loads $netlist $cells {n1 0.0 y 0.0} {y 0.004}
} -returnCodes error -result {the SPEF has no net n2}

test predict-1.7 {an output port without an SDC load fails} -body {
    lassign [fanin_case] netlist cells
    sutau::predict::loads $netlist $cells {n1 0.0 n2 0.0 y 0.0} {}
} -returnCodes error -result {no SDC load of output port y}

test predict-1.8 {a netlist in a loop fails} -body {
    lassign [fanin_case] netlist cells loads parameters
    set text [string map {".A(a)," ".A(n2),"} [sutau::util::read_file [file join $::cases fanin fanin.v]]]
    sutau::predict::arrivals [sutau::predict::netlist $text loop.v] $cells $loads $parameters
} -returnCodes error -result {the netlist has a loop or an undriven input through first join second}

test predict-1.9 {a garbled instance fails} -body {
    sutau::predict::netlist [string map {"join (" "join"} [sutau::util::read_file [file join $::cases fanin fanin.v]]] garbled.v
} -returnCodes error -match glob -result {garbled.v: cannot read 'sky130_fd_sc_hd__nand2_1 join*}

# LIBERTY

set small {library (x) {
  cell ("k__inv_1") {
    area : 3.75;
    pin ("A") {
      direction : input;
      capacitance : 0.0022;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0021;
    }
    pin ("Y") {
      direction : output;
      max_capacitance : 0.14;
      timing () { related_pin : "A"; }
    }
  }
  cell ("k__nand2_1") {
    area : 5.0;
    pin ("A") { capacitance : 0.0024; }
    pin ("B") { capacitance : 0.0025; }
    pin ("Y") { max_capacitance : 0.1; }
  }
}}

test predict-2.1 {area and the plain capacitance of each input pin are read, not max_capacitance} {
    sutau::predict::liberty_cells $small small.lib
} {k__inv_1 {area 3.75 pins {A 0.0022}} k__nand2_1 {area 5.0 pins {A 0.0024 B 0.0025}}}

test predict-2.2 {a cell without area fails} -body {
    sutau::predict::liberty_cells [string map {"area : 5.0;" ""} $small] small.lib
} -returnCodes error -result {small.lib: cell k__nand2_1 has no area}

# A BUILT PATH FROM THE TABLE

# Path 19 of hd at 25 C (oe_n to a pad enable) from the written table:
# each stage's delay is tau (g h + alpha p_inv) with that stage's row of
# params.csv, its load from the prediction and the capacitance of its input
# pin in the library, summed here with the test's own arithmetic
test predict-3.1 {an exported path's effort sum against the test's own sum from the parameter table} {
    set rows [sutau::effort::read_csv [file join $build effort params.csv]]
    set liberty [sutau::util::read_file [file join $build lib extracted hd sutau_sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set stages [sutau::paths::read_csv [file join $build predict hd tt_025C_1v80.stages.csv] \
        {kit corner path stage instance cell input output input_edge output_edge load_pf effort_ps ngspice_ps error_pct}]
    set paths [sutau::paths::read_csv [file join $build predict hd tt_025C_1v80.csv] \
        {kit corner path start end ngspice_ps sta_ps effort_sum_ps effort_graph_ps sta_error_pct sum_error_pct graph_error_pct}]
    set total 0.0
    set count 0
    foreach stage $stages {
        if {[dict get $stage path] != 19} {
            continue
        }
        incr count
        set sense [expr {[dict get $stage input_edge] eq [dict get $stage output_edge] ? "positive_unate" : "negative_unate"}]
        set chosen {}
        foreach row $rows {
            if {[dict get $row kit] eq "hd" && [dict get $row corner] eq "tt_025C_1v80" && [dict get $row cell] eq [dict get $stage cell]
                    && [dict get $row related_pin] eq [dict get $stage input] && [dict get $row sense] eq $sense
                    && [dict get $row edge] eq [dict get $stage output_edge]} {
                set chosen $row
            }
        }
        set cell_start [string first "cell (\"sky130_fd_sc_hd__[dict get $stage cell]\")" $liberty]
        set pin_start [string first "pin (\"[dict get $stage input]\")" $liberty $cell_start]
        regexp -start $pin_start {capacitance : ([0-9.]+);} $liberty -> capacitance
        set h [expr {[dict get $stage load_pf] / $capacitance}]
        set total [expr {$total + [dict get $chosen tau_ps] * ([dict get $chosen g] * $h + [dict get $chosen alpha] * [dict get $chosen p_inv])}]
    }
    foreach path $paths {
        if {[dict get $path path] == 19} {
            set predicted [dict get $path effort_sum_ps]
        }
    }
    list $count [expr {abs($total - $predicted) < 0.01 ? "agrees" : "$total against $predicted"}]
} {3 agrees}

cleanupTests
