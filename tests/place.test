package require tcltest
namespace import ::tcltest::*
package require sutau

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases place]
set build [file join $root build]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.place.[pid]]
configure -tmpdir $scratch

# READING BY OPENSTA

set clean "OpenSTA 3.1.0\nWarning: a Liberty remark\nsutau: read_verilog\nsutau: read_sdc\nsutau: read_spef\nsutau: read_sdf\nsutau: done\n"

test place-1.1 {a run that reaches every marker and prints nothing else passes} {
    sutau::place::reading $clean 0
} {}

test place-1.2 {a warning while the SDF is read fails, quoted} {
    sutau::place::reading [string map {"sutau: done" "Warning 186: boundary.sdf line 18, pin pad9_low_mux/A0 not found.\nsutau: done"} $clean] 0
} {{sta printed 'Warning 186: boundary.sdf line 18, pin pad9_low_mux/A0 not found.'}}

test place-1.3 {a run that stops while the SPEF is read fails} {
    sutau::place::reading "sutau: read_verilog\nsutau: read_sdc\nsutau: read_spef\nError: 1670 boundary.spef line 9, syntax error\n" 1
} {{sta printed 'Error: 1670 boundary.spef line 9, syntax error'} {sta stopped before read_sdf} {sta exited with 1}}

test place-1.4 {a non-zero exit fails even with every marker} {
    sutau::place::reading $clean 134
} {{sta exited with 134}}

test place-1.5 {markers out of order fail} {
    sutau::place::reading "sutau: read_verilog\nsutau: read_sdc\nsutau: read_sdf\nsutau: read_spef\nsutau: done\n" 0
} {{marker 'read_sdf' out of order} {sta stopped before read_spef}}

test place-1.6 {no output at all fails} {
    sutau::place::reading "" 0
} {{sta stopped before read_verilog}}

test place-1.7 {a warning while the netlist is read fails} {
    sutau::place::reading [string map {"sutau: read_sdc" "Warning 1: boundary.v line 3, module sky130_fd_sc_hd__inv_9 not found.\nsutau: read_sdc"} $clean] 0
} {{sta printed 'Warning 1: boundary.v line 3, module sky130_fd_sc_hd__inv_9 not found.'}}

# The views of one placed library, copied so they can be spoilt
set placed [file join $build place extracted hd tt_025C_1v80]
set views [list [file join $build lib extracted hd sutau_sky130_fd_sc_hd__tt_025C_1v80.lib] \
    [file join $build map extracted hd tt_025C_1v80 boundary.v] [file join $root designs boundary boundary.sdc]]

proc spoilt {name from to} {
    set text [sutau::util::read_file [file join $::placed $name]]
    set count [regsub -line $from $text $to text]
    if {$count != 1} {
        error "'$from' found $count times in $name"
    }
    return [makeFile $text spoilt.$name]
}

test place-2.1 {OpenSTA reads the built SPEF and SDF cleanly} {
    sutau::place::read_views {*}$views [file join $placed boundary.spef] [file join $placed boundary.sdf]
} {}

test place-2.2 {a SPEF with a garbled line fails} -body {
    set spef [spoilt boundary.spef {^\*D_NET pad0_pad_out (\S+)$} {*D_NET pad0_pad_out \1 garbled}]
    sutau::place::read_views {*}$views $spef [file join $placed boundary.sdf]
} -match glob -result {{sta printed '*Error: 1670 * syntax error'} {sta stopped before read_sdf} {sta exited with 1}}

test place-2.3 {an SDF naming a missing instance fails} -body {
    set sdf [spoilt boundary.sdf {pad0_data_x8/A} {pad9_data_x8/A}]
    sutau::place::read_views {*}$views [file join $placed boundary.spef] $sdf
} -match glob -result {{sta printed 'Warning *pad9_data_x8/A not found.'}}

test place-2.5 {an SDC naming a missing port fails} -body {
    set sdc [makeFile [string map {"get_ports ie" "get_ports ie_n"} [sutau::util::read_file [lindex $views 2]]] spoilt.sdc]
    sutau::place::read_views {*}[lreplace $views 2 2 $sdc] [file join $placed boundary.spef] [file join $placed boundary.sdf]
} -match glob -result {{sta printed '*ie_n*'}*}

test place-2.4 {a missing SDF fails} {
    sutau::place::read_views {*}$views [file join $placed boundary.spef] [file join $placed absent.sdf]
} [list "cannot read [file join $placed absent.sdf]"]

# NET CAPACITANCE

test place-3.1 {net totals are converted from the file's unit to pF} {
    set nets [sutau::place::net_capacitance [sutau::util::read_file [file join $cases two_nets.spef]] two_nets.spef]
    list [dict get $nets a] [dict get $nets y]
} {0.00125 0.0035}

test place-3.2 {a garbled net line fails} -body {
    sutau::place::net_capacitance [sutau::util::read_file [file join $cases garbled_net.spef]] garbled_net.spef
} -returnCodes error -result {garbled_net.spef: cannot read '*D_NET y 3.5 extra'}

test place-3.3 {a SPEF without a capacitance unit fails} -body {
    sutau::place::net_capacitance [sutau::util::read_file [file join $cases no_unit.spef]] no_unit.spef
} -returnCodes error -result {no_unit.spef has no *C_UNIT}

test place-3.4 {an unknown capacitance unit fails} -body {
    sutau::place::net_capacitance [string map {"1 FF" "1 NF"} [sutau::util::read_file [file join $cases two_nets.spef]]] nf.spef
} -returnCodes error -result {nf.spef: cannot read the capacitance unit '1 NF'}

test place-3.5 {a SPEF without nets fails} -body {
    sutau::place::net_capacitance "*C_UNIT 1 PF\n" empty.spef
} -returnCodes error -result {empty.spef holds no *D_NET}

# WIRE CAPACITANCE FROM THE PLACEMENT

# The placed length of the net from the inv_8 of pad 0 to the port pad_out[0]:
# the port's shape centre in the DEF, and the driver pin at the mean of its
# LEF rectangle centres moved to the cell's placement (rows are N or FS).
# A two-pin net is one straight Manhattan run, so its capacitance must be
# that length times met1's 1.72375e-4 pF/um of the sky130hd platform.
proc pin_centre {lef macro pin} {
    set text [sutau::util::read_file $lef]
    set start [string first "MACRO $macro\n" $text]
    set body [string range $text $start [string first "END $macro\n" $text $start]]
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $body -> width height
    set pin_start [string first "PIN $pin\n" $body]
    set pin_body [string range $body $pin_start [string first "END $pin\n" $body $pin_start]]
    set xs 0.0; set ys 0.0; set count 0
    foreach {match x1 y1 x2 y2} [regexp -all -inline {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $pin_body] {
        set xs [expr {$xs + ($x1 + $x2) / 2.0}]
        set ys [expr {$ys + ($y1 + $y2) / 2.0}]
        incr count
    }
    return [list [expr {$xs / $count}] [expr {$ys / $count}] $height]
}

proc hand_length {def lef kit} {
    set text [sutau::util::read_file $def]
    regexp {UNITS DISTANCE MICRONS (\d+)} $text -> scale
    set port [string range $text [string first "- pad_out\[0\] + NET" $text] end]
    set port [string range $port 0 [string first ";" $port]]
    regexp {NET (\S+)} $port -> net
    regexp {LAYER \S+ \( (\S+) (\S+) \) \( (\S+) (\S+) \)} $port -> x1 y1 x2 y2
    regexp {PLACED \( (\S+) (\S+) \)} $port -> px py
    set port_x [expr {($px + ($x1 + $x2) / 2.0) / $scale}]
    set port_y [expr {($py + ($y1 + $y2) / 2.0) / $scale}]
    regexp {\- pad0_data_x8 (\S+) \+ PLACED \( (\S+) (\S+) \) (\S+) ;} $text -> macro cx cy orient
    lassign [pin_centre $lef $macro Y] pin_x pin_y height
    set driver_x [expr {$cx / double($scale) + $pin_x}]
    switch -- $orient {
        N {set driver_y [expr {$cy / double($scale) + $pin_y}]}
        FS {set driver_y [expr {$cy / double($scale) + $height - $pin_y}]}
        default {error "pad0_data_x8 is placed $orient"}
    }
    return [list $net [expr {abs($driver_x - $port_x) + abs($driver_y - $port_y)}]]
}

foreach kit {hd hdll} {
    test place-4.$kit "$kit: the SPEF capacitance of pad_out\[0\] is its placed length times met1's capacitance" {
        set folder [file join $build place extracted $kit tt_025C_1v80]
        lassign [hand_length [file join $folder boundary.def] [sutau::kits::view $kit lef] $kit] net length
        set nets [sutau::place::net_capacitance [sutau::util::read_file [file join $folder boundary.spef]] spef]
        set hand [expr {$length * 1.72375e-4}]
        set ratio [expr {[dict get $nets $net] / $hand}]
        expr {abs($ratio - 1) < 0.01 && $length > 5 ? "agrees" : "$net: $length um from the placement, [dict get $nets $net] pF against $hand pF"}
    } agrees
}

# TOP MODULE

test place-6.1 {the top of a mapped netlist is its one module} {
    list [sutau::place::top [file join $root tests cases paths pair.v]] \
        [sutau::place::top [makeFile "module sample (a, y);\n  input a;\n  output y;\nendmodule\n" sample.v]]
} {pair sample}

test place-6.2 {a netlist of two modules fails} -body {
    sutau::place::top [makeFile "module one (a);\n  input a;\nendmodule\nmodule two (a);\n  input a;\nendmodule\n" two.v]
} -returnCodes error -match glob -result {*two.v holds 2 modules, not one}

test place-6.3 {a netlist without a module fails} -body {
    sutau::place::top [makeFile "// nothing\n" none.v]
} -returnCodes error -match glob -result {*none.v holds 0 modules, not one}

test place-6.4 {a missing netlist fails} -body {
    sutau::place::top [file join $cases absent.v]
} -returnCodes error -match glob -result {cannot read *absent.v}

cleanupTests
file delete -force $scratch
