package require tcltest
namespace import ::tcltest::*
package require sutau

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases paths]
set build [file join $root build]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.paths.[pid]]
configure -tmpdir $scratch
set headers(hd) [sutau::header::load [file join $build headers hd.tcl]]
set headers(hdll) [sutau::header::load [file join $build headers hdll.tcl]]

# TIMING REPORTS

set report {
      Cap        Slew       Delay        Time   Description
-------------------------------------------------------------
               0.000000    0.200000    0.200000 v input external delay
   0.006101    0.100000    0.000000    0.200000 v b1 (in)
               0.100200    0.000100    0.200100 v gate/B1 (sky130_fd_sc_hd__a21oi_1)
   0.003159    0.120800    0.147100    0.347200 ^ gate/Y (sky130_fd_sc_hd__a21oi_1)
               0.120800    0.000100    0.347300 ^ gate_out/A (sky130_fd_sc_hd__inv_1)
   0.012900    0.056900    0.082100    0.429400 v gate_out/Y (sky130_fd_sc_hd__inv_1)
               0.056900    0.000400    0.429800 v y (out)
                                       0.429800   data arrival time
}

test paths-1.1 {a report gives the ports and both pins of every cell with edges} {
    lmap point [sutau::paths::report_points $report case] {list [dict get $point pin] [dict get $point edge]}
} {{b1 fall} {gate/B1 fall} {gate/Y rise} {gate_out/A rise} {gate_out/Y fall} {y fall}}

test paths-1.2 {stages pair each cell's pins, with slew, load and delay} {
    set stage [lindex [sutau::paths::stages [sutau::paths::report_points $report case] case] 0]
    list [dict get $stage instance] [dict get $stage input] [dict get $stage output] [dict get $stage slew] \
        [dict get $stage load] [format %.6f [dict get $stage sta_delay]] [sutau::paths::sense $stage]
} {gate B1 Y 0.100200 0.003159 0.147100 negative_unate}

test paths-1.3 {a report that does not end at an output port fails} -body {
    sutau::paths::report_points [string map {"v y (out)" "v y (sky130_fd_sc_hd__inv_1)"} $report] case
} -returnCodes error -result {case: the path does not run from an input port to an output port}

test paths-1.4 {a report without a cell fails} -body {
    sutau::paths::report_points "   0.006101    0.100000    0.000000    0.200000 v b1 (in)\n" case
} -returnCodes error -result {case: a path needs a start port, a cell and an end port, found 1 points}

test paths-1.6 {a garbled point line fails} -body {
    sutau::paths::report_points [string map {"^ gate/Y (sky130_fd_sc_hd__a21oi_1)" "^ gate/Y"} $report] case
} -returnCodes error -result {case: cannot read '0.003159    0.120800    0.147100    0.347200 ^ gate/Y'}

test paths-1.5 {pins of two cells in one stage fail} -body {
    sutau::paths::stages [sutau::paths::report_points [string map {"^ gate/Y" "^ other/Y"} $report] case] case
} -returnCodes error -result {case: gate/B1 and other/Y are not pins of one cell}

# REPORT_DCALC

set dcalc {# gate/B1 gate/Y
Cell: sky130_fd_sc_hd__a21oi_1
B1 ^ -> Y v
Delay = 0.049660
Slew = 0.039660
B1 v -> Y ^
Delay = 0.147120
Slew = 0.123770
# gate_out/A gate_out/Y
A ^ -> Y v
Delay = 0.030000
Slew = 0.020000
}

test paths-2.1 {the arc of the path's edges is picked from its own section} {
    sutau::paths::dcalc_arc $dcalc gate/B1 gate/Y fall rise case
} {delay 0.147120 slew 0.123770}

test paths-2.2 {the other edge of the same pins gives the other arc} {
    sutau::paths::dcalc_arc $dcalc gate/B1 gate/Y rise fall case
} {delay 0.049660 slew 0.039660}

test paths-2.3 {an edge the report lacks fails} -body {
    sutau::paths::dcalc_arc $dcalc gate_out/A gate_out/Y fall rise case
} -returnCodes error -result {case: 0 arcs A v -> Y ^ of gate_out/A to gate_out/Y, not one}

test paths-2.4 {a section without its slew fails} -body {
    sutau::paths::dcalc_arc [string map {"Slew = 0.123770" ""} $dcalc] gate/B1 gate/Y fall rise case
} -returnCodes error -result {case: no slew of B1 v -> Y ^ of gate/B1 to gate/Y}

# DECKS OF WRITE_PATH_SPICE

set deck [sutau::util::read_file [file join $cases b1.sp]]

test paths-3.1 {a deck gives its source, stage instances and subcircuits} {
    set parts [sutau::paths::deck_parts $deck b1.sp]
    list [dict get $parts start] [dict get $parts end] [llength [dict get $parts instances]] \
        [lsort [dict keys [dict get $parts subckts]]] [dict get $parts source]
} {b1 y 3 {stage1 stage2 stage3} {{0.000e+00 1.800e+00} {1.667e-10 0.000e+00} {7.500e-10 0.000e+00}}}

test paths-3.2 {an empty deck fails} -body {
    sutau::paths::deck_parts "" empty.sp
} -returnCodes error -result {empty.sp: no path line at the top}

test paths-3.3 {a deck without a cell stage fails} -body {
    regsub -all -line {^xstage[23] .*$} $deck {} text
    sutau::paths::deck_parts $text b1.sp
} -returnCodes error -result {b1.sp: the deck holds no cell stage}

test paths-3.4 {a garbled source line fails} -body {
    sutau::paths::deck_parts [string map {"+1.667e-10 0.000e+00" "+1.667e-10"} $deck] b1.sp
} -returnCodes error -result {b1.sp: cannot read source line '+1.667e-10'}

# INPUT EDGE

# A 0.1 ns transition is a 0.1 x 0.75 / 0.6 = 0.125 ns ramp in hdll and
# 0.1 x 1.0 / 0.6 = 0.1667 ns in hd, where write_path_spice ramps over
# 0.1667 ns in both. The source's expression is evaluated here at every
# 0.01 ps for its 20% and 80% crossings, which must lie 0.6 ramps apart.
proc crossing {line share} {
    regexp {v=(.*)$} $line -> expression
    set from [expr [string map {time 0.0} $expression]]
    set to [expr [string map {time 1e-9} $expression]]
    for {set step 0} {$step < 100000} {incr step} {
        set value [expr [string map [list time [expr {$step * 1e-14}]] $expression]]
        if {($value - $from) / ($to - $from) >= $share} {
            return [expr {$step * 1e-14}]
        }
    }
    error "no crossing of $share"
}

foreach kit {hd hdll} ramp {166.667 125.000} span {100.0 75.0} {
    test paths-4.$kit "the $kit input edge follows the derate: a ramp of $ramp ps" {
        set edge [sutau::paths::input_edge {{0 1.8} {1.667e-10 0} {7.5e-10 0}} $headers($kit) 0.1]
        set line [sutau::paths::input_source p1 p1_n0 $edge [sutau::waveform::shape $kit]]
        list [format %.3f [expr {[dict get $edge ramp] * 1e12}]] \
            [format %.1f [expr {([crossing $line 0.8] - [crossing $line 0.2]) * 1e12}]]
    } [list $ramp $span]
}

test paths-4.3 {a rising source runs from 0 to the supply} {
    set edge [sutau::paths::input_edge {{0 0} {1.667e-10 1.8} {7.5e-10 1.8}} $headers(hd) 0.1]
    list [dict get $edge from] [dict get $edge to]
} {0 1.8}

# With the library's driver waveform declared, write_path_spice writes its
# points, and the first two can stand at the same level
test paths-4.4 {a source of the declared waveform falls from its first level to its last} {
    set edge [sutau::paths::input_edge {{0 1.8} {0 1.8} {2.925e-12 1.782} {6.7e-11 0.9} {2.2e-10 0}} $headers(hdll) 0.1]
    list [dict get $edge from] [dict get $edge to] [format %.1f [expr {[dict get $edge ramp] * 1e12}]]
} {1.8 0 125.0}

test paths-4.5 {a source that never moves fails} -body {
    sutau::paths::input_edge {{0 1.8} {1e-10 1.8}} $headers(hd) 0.1
} -returnCodes error -result {the input source stays at 1.8 V}

# WORST FIGURES AND BOUNDS

proc path_row {error} {
    return [dict create kit hd corner tt_025C_1v80 path 1 start a end y error_pct $error sta_ps 100 ngspice_ps 100]
}

# A stage of DELAY ps in ngspice with report_dcalc off by ERROR ps
proc stage_row {delay error {edge ok} {number 1}} {
    set class [sutau::paths::stage_class $number]
    return [dict create kit hd corner tt_025C_1v80 path 1 stage $number instance u input A output Y input_edge rise \
        output_edge fall dcalc_ps [expr {$delay + $error}] ngspice_ps $delay error_ps $error \
        error_pct [expr {$error / $delay * 100.0}] class $class bound_ps [sutau::paths::stage_limit $delay $class] edge $edge]
}

test paths-5.1 {the worst path error is the largest either way, in both orders} {
    list [lindex [dict get [sutau::paths::worst [list [path_row 3.0] [path_row -7.0]] {}] path_error_pct] 0] \
        [lindex [dict get [sutau::paths::worst [list [path_row -7.0] [path_row 3.0]] {}] path_error_pct] 0]
} {-7.0 -7.0}

test paths-5.2 {stages of 40 ps or more count in %, shorter ones in ps, in both orders} {
    set rows [list [stage_row 100.0 -3.0] [stage_row 20.0 1.5] [stage_row 200.0 8.0] [stage_row 30.0 -1.0]]
    set forward [sutau::paths::worst {} $rows]
    set backward [sutau::paths::worst {} [lreverse $rows]]
    list [format %.2f [lindex [dict get $forward stage_error_pct] 0]] [lindex [dict get $forward stage_error_ps] 0] \
        [format %.2f [lindex [dict get $backward stage_error_pct] 0]] [lindex [dict get $backward stage_error_ps] 0]
} {4.00 1.5 4.00 1.5}

test paths-5.3 {a path just past 10% misses and one just within does not} {
    list [llength [sutau::paths::misses [list [path_row 10.001]] {}]] [llength [sutau::paths::misses [list [path_row -10.001]] {}]] \
        [llength [sutau::paths::misses [list [path_row 9.999]] {}]]
} {1 1 0}

test paths-5.4 {a stage just past 5% misses, just within does not} {
    list [llength [sutau::paths::misses {} [list [stage_row 100.0 5.001]]]] [llength [sutau::paths::misses {} [list [stage_row 100.0 -5.001]]]] \
        [llength [sutau::paths::misses {} [list [stage_row 100.0 4.999]]]]
} {1 1 0}

test paths-5.5 {a short stage just past 2 ps misses, just within does not} {
    list [llength [sutau::paths::misses {} [list [stage_row 30.0 2.001]]]] [llength [sutau::paths::misses {} [list [stage_row 30.0 -2.001]]]] \
        [llength [sutau::paths::misses {} [list [stage_row 30.0 1.999]]]]
} {1 1 0}

test paths-5.7 {a later stage just past 10% misses, just within does not} {
    list [llength [sutau::paths::misses {} [list [stage_row 100.0 10.001 ok 2]]]] [llength [sutau::paths::misses {} [list [stage_row 100.0 -10.001 ok 2]]]] \
        [llength [sutau::paths::misses {} [list [stage_row 100.0 9.999 ok 2]]]]
} {1 1 0}

test paths-5.8 {a short later stage just past 4 ps misses, just within does not} {
    list [llength [sutau::paths::misses {} [list [stage_row 30.0 4.001 ok 3]]]] [llength [sutau::paths::misses {} [list [stage_row 30.0 -4.001 ok 3]]]] \
        [llength [sutau::paths::misses {} [list [stage_row 30.0 3.999 ok 3]]]]
} {1 1 0}

test paths-5.9 {first and later stages have figures of their own, in both orders} {
    set rows [list [stage_row 100.0 -3.0] [stage_row 100.0 8.0 ok 2] [stage_row 30.0 3.0 ok 2] [stage_row 20.0 1.0]]
    set forward [sutau::paths::worst {} $rows]
    set backward [sutau::paths::worst {} [lreverse $rows]]
    foreach figures [list $forward $backward] {
        lappend result [lmap name {stage_error_pct stage_error_ps driven_stage_error_pct driven_stage_error_ps} {
            format %.1f [lindex [dict get $figures $name] 0]}]
    }
    set result
} {{-3.0 1.0 8.0 3.0} {-3.0 1.0 8.0 3.0}}

test paths-5.10 {an unknown stage class fails} -body {
    sutau::paths::stage_limit 100.0 second
} -returnCodes error -result {no stage class second (classes: first driven)}

test paths-5.6 {a stage whose ngspice edge is not the reported one misses} {
    sutau::paths::misses {} [list [stage_row 100.0 0.0 wrong]]
} {{hd tt_025C_1v80 path 1 stage 1 (u A rise to Y fall): ngspice did not give the reported edge}}

# CSV

test paths-6.1 {a garbled stages.csv row fails} -body {
    set path [makeFile "[join [sutau::paths::stage_columns] ,]\nhd,tt_025C_1v80,1\n" stages.csv]
    sutau::paths::read_csv $path [sutau::paths::stage_columns]
} -returnCodes error -match glob -result {*stages.csv: cannot read 'hd,tt_025C_1v80,1'}

test paths-6.2 {a missing paths.csv fails} -body {
    sutau::paths::read_csv [file join [temporaryDirectory] absent.csv] [sutau::paths::path_columns]
} -returnCodes error -match glob -result {cannot read *absent.csv}

# A SMALL DESIGN IN NGSPICE

# tests/cases/paths/pair.v exported, repaired and simulated through the
# cache on the extracted hd library at 25 C
proc pair_flow {} {
    set folder [makeDirectory pair]
    set export [file join $folder export]
    set ::env(SUTAU_ARGV) [list extracted hd tt_025C_1v80 $::build [list [file join $::build lib extracted hd sutau_sky130_fd_sc_hd__tt_025C_1v80.lib]] [file join $::cases pair.v] [file join $::cases pair.sdc] none $export 20 none]
    exec sta -no_init -no_splash -exit [file join $::root scripts paths_export.tcl] > [file join $folder export.log] 2>@1
    unset ::env(SUTAU_ARGV)
    set deck [file join $folder paths.sp]
    exec [info nameofexecutable] [file join $::root scripts paths.tcl] deck extracted hd tt_025C_1v80 pair $::build $export $deck
    set plan [split [string trim [sutau::util::read_file [file rootname $deck].plan]] \n]
    lassign [sutau::spice::simulate $deck [file join $folder run] [file join $::build cache]] values
    lassign [sutau::paths::compare hd tt_025C_1v80 $plan $values 1.8] paths stages
    return [dict create deck [sutau::util::read_file $deck] plan $plan paths $paths stages $stages \
        ports [sutau::util::read_file [file join $export ports.txt]]]
}
set pair [pair_flow]

proc pair_path {start} {
    foreach path [dict get $::pair plan] {
        if {[dict get $path start] eq $start} {
            return $path
        }
    }
    error "no path from $start"
}

test paths-7.1 {the b1 path sets a21oi_1's side inputs to the state whose table is slowest} {
    set stage [lindex [dict get [pair_path b1] stages] 0]
    set source [sutau::liberty::cell_source $build hd tt_025C_1v80 a21oi_1 $headers(hd)]
    set grid [dict get $source grid]
    set delays {}
    set states 0
    foreach state [dict get $source states] {
        # A state left out of the rise edge's whole grid has no rise table
        if {[dict get $state pin] eq "B1" && [incr states] && [dict exists $state tables cell_rise]} {
            lappend delays [list [sutau::table::lookup [dict get $grid slews] [dict get $grid loads] \
                [dict get $state tables cell_rise] [dict get $stage slew] [dict get $stage load]] [dict get $state levels]]
        }
    }
    set slowest [lindex [lsort -real -index 0 $delays] end 1]
    set index [dict get [pair_path b1] index]
    set deck [dict get $pair deck]
    set start [string first ".subckt p${index}_stage2 " $deck]
    set body [string range $deck $start [string first ".ends" $deck $start]]
    set tied {}
    foreach {match pin value} [regexp -all -inline -line {^v\d+ gate/(A1|A2) 0 (\S+)$} $body] {
        dict set tied $pin [expr {$value > 0.9}]
    }
    list $states [expr {[llength $delays] >= 1}] [expr {$tied eq [dict get $stage levels]}] [expr {[dict get $stage levels] eq $slowest}] \
        [expr {$tied ne {A1 0 A2 0}}]
} {3 1 1 1 1}

test paths-7.2 {the b1 stage in ngspice agrees with report_dcalc within the stage bound} {
    set index [dict get [pair_path b1] index]
    foreach row [dict get $pair stages] {
        if {[dict get $row path] == $index && [dict get $row stage] == 1} {
            set found $row
        }
    }
    expr {abs([dict get $found error_ps]) <= [dict get $found bound_ps] ? "within" : "[dict get $found dcalc_ps] ps against [dict get $found ngspice_ps] ps"}
} within

test paths-7.3 {every stage of the xnor2_1 path gives the reported edge in ngspice} {
    set index [dict get [pair_path p] index]
    set edges {}
    foreach row [dict get $pair stages] {
        if {[dict get $row path] == $index} {
            lappend edges [dict get $row cell] [dict get $row output_edge] [dict get $row edge]
        }
    }
    set edges
} {xnor2_1 rise ok inv_2 fall ok}

test paths-7.4 {each end port carries the SDC load, as STA has it} {
    set loads {}
    foreach port {y z} sdc {0.012 0.03} {
        set sta [dict get [dict create {*}[join [split [string trim [dict get $pair ports]] \n]]] $port]
        regexp -line "^cload_$port $port 0 (\\S+)p$" [dict get $pair deck] -> deck
        lappend loads [expr {abs($deck - $sdc) < 1e-9 && abs($sta - $sdc) < 1e-9}]
    }
    set loads
} {1 1}

# SECOND SIMULATION

# The b1 stage of the pair again, as an arc deck of a21oi_1 alone at the
# stage's own slew and load (a one-point grid) with a capacitor for a load.
# Its B1 rise in the chosen side state must lie within 10% of the stage in
# the path deck; the fall of the same pin is a third of it.
test paths-8.1 {the b1 stage against an arc deck of a21oi_1 at the same slew and load} {
    set path [pair_path b1]
    set stage [lindex [dict get $path stages] 0]
    set netlist [file join $build netlists extracted hd sky130_fd_sc_hd__a21oi_1.spice]
    set grid [dict create slews [list [dict get $stage slew]] loads [list [dict get $stage load]]]
    set deck [file join [makeDirectory second] a21oi_1.sp]
    sutau::util::write_atomic $deck [sutau::deck::text a21oi_1 hd tt_025C_1v80 extracted $netlist $headers(hd) $grid tail 0.6e-9]
    lassign [sutau::spice::simulate $deck [file join [temporaryDirectory] second run] [file join $build cache]] values
    set index 0
    foreach run [sutau::cells::runs a21oi_1] {
        lassign $run pin sense levels
        if {$pin eq "B1" && $levels eq [dict get $stage levels]} {
            set rise [expr {[dict get $values cr_${index}_0_0] * 1e12}]
            set fall [expr {[dict get $values cf_${index}_0_0] * 1e12}]
        }
        incr index
    }
    foreach row [dict get $pair stages] {
        if {[dict get $row path] == [dict get $path index] && [dict get $row stage] == 1} {
            set in_path [dict get $row ngspice_ps]
        }
    }
    list [expr {abs($rise / $in_path - 1) < 0.10}] [expr {$fall / $in_path < 0.5}]
} {1 1}

# A PATH OF SOURCES

# tests/cases/paths/sources.sp drives every node of a two-stage path from a
# source, so ngspice measures 70 ps and 60 ps for the stages and 130 ps for
# the path. Its plan puts STA at 135.59 ps for the path, 5.59 ps or 4.3% over
# 130 ps, and report_dcalc at 72.59 ps and 63 ps for the stages, 3.7% and 5%
# over. A settled output lies within 2% of the supply, above 1.764 V or
# below 0.036 V.
set sources_plan [split [string trim [sutau::util::read_file [file join $cases sources.plan]]] \n]
set sources_values {p1_path 1.3e-10 p1_s1 7e-11 p1_s1_begin 1.8 p1_s1_end 0 p1_s2 6e-11 p1_s2_begin 0 p1_s2_end 1.8}

test paths-9.1 {the path error is STA against ngspice in % of ngspice, worked out by hand, STA slower and faster} {
    set plan [lindex $sources_plan 0]
    set slower [lindex [sutau::paths::compare hd tt_025C_1v80 [list $plan] $sources_values 1.8] 0 0]
    set faster [lindex [sutau::paths::compare hd tt_025C_1v80 [list [dict replace $plan sta_delay 0.12441]] $sources_values 1.8] 0 0]
    list [format %.3f [dict get $slower sta_ps]] [format %.3f [dict get $slower ngspice_ps]] \
        [format %.3f [dict get $slower error_pct]] [format %.3f [dict get $faster error_pct]]
} {135.590 130.000 4.300 -4.300}

test paths-9.2 {the stage errors are report_dcalc against ngspice in ps and in % of ngspice, worked out by hand} {
    lmap row [lindex [sutau::paths::compare hd tt_025C_1v80 $sources_plan $sources_values 1.8] 1] {
        list [format %.3f [dict get $row error_ps]] [format %.3f [dict get $row error_pct]] [dict get $row edge]
    }
} {{2.590 3.700 ok} {3.000 5.000 ok}}

test paths-9.3 {a stage output just short of either rail at the start or the end misses, with the stage named, and one just within does not} {
    set result {}
    foreach {name past within} {p1_s1_begin 1.763 1.765 p1_s1_end 0.037 0.035 p1_s2_begin 0.037 0.035 p1_s2_end 1.763 1.765} {
        foreach value [list $past $within] {
            lassign [sutau::paths::compare hd tt_025C_1v80 $sources_plan [dict replace $sources_values $name $value] 1.8] paths stages
            lappend result [sutau::paths::misses $paths $stages]
        }
    }
    join $result \n
} [join {
    {{hd tt_025C_1v80 path 1 stage 1 (u1 A rise to Y fall): ngspice did not give the reported edge}} {}
    {{hd tt_025C_1v80 path 1 stage 1 (u1 A rise to Y fall): ngspice did not give the reported edge}} {}
    {{hd tt_025C_1v80 path 1 stage 2 (u2 A fall to Y rise): ngspice did not give the reported edge}} {}
    {{hd tt_025C_1v80 path 1 stage 2 (u2 A fall to Y rise): ngspice did not give the reported edge}} {}
} \n]

test paths-9.4 {a missing stage measurement fails} -body {
    sutau::paths::compare hd tt_025C_1v80 $sources_plan [dict remove $sources_values p1_s2_end] 1.8
} -returnCodes error -result {no measurement p1_s2_end}

# The path bench on a build folder that holds only the deck and the plan,
# simulated in ngspice through a cache of its own
proc sources_bench {deck {design {}}} {
    set build [makeDirectory bench_[file rootname [file tail $deck]]$design]
    set folder [file join $build paths {*}[expr {$design eq "drives" ? "extracted hd tt_025C_1v80 drives" : "hd tt_025C_1v80"}]]
    file mkdir $folder
    file copy -force $deck [file join $folder paths.sp]
    file copy -force [file join $::cases sources.plan] [file join $folder paths.plan]
    return [exec env -u SIGNOFF_TEMP SIGNOFF_CORNER=tt_025C_1v80 [info nameofexecutable] \
        [file join $::root scripts paths.tcl] bench hd $build {*}$design]
}

test paths-9.5 {the path bench prints the path and stage errors worked out by hand} {
    sources_bench [file join $cases sources.sp]
} "path_error_pct = 4.300\nstage_error_pct = 3.700\ndriven_stage_error_pct = 5.000"

test paths-9.5a {the path bench of the variants' design reads its own folder, worked out by hand as for the boundary} {
    sources_bench [file join $cases sources.sp] drives
} "path_error_pct = 4.300\nstage_error_pct = 3.700\ndriven_stage_error_pct = 5.000"

test paths-9.5b {the path bench of the variants' design fails with the folder named when it has no deck} -body {
    set nodrives [makeDirectory bench_nodrives]
    file mkdir [file join $nodrives paths hd tt_025C_1v80]
    file copy -force [file join $cases sources.sp] [file join $nodrives paths hd tt_025C_1v80 paths.sp]
    exec env -u SIGNOFF_TEMP SIGNOFF_CORNER=tt_025C_1v80 [info nameofexecutable] \
        [file join $::root scripts paths.tcl] bench hd $nodrives drives
} -returnCodes error -match glob -result {*extracted/hd/tt_025C_1v80/drives/paths.sp*}

test paths-9.5c {an unknown design fails} -body {
    sources_bench [file join $cases sources.sp] nodesign
} -returnCodes error -match glob -result {*no design 'nodesign'*}

test paths-9.6 {the path bench fails on a stage whose output stalls short of the supply, with the stage named} -body {
    sources_bench [file join $cases sources_stalled.sp]
} -returnCodes error -result {paths.tcl: hd tt_025C_1v80 path 1 stage 2: ngspice did not give the reported edge}

# GATE CHECK OVER FOLDERS

# A folder of one kit and corner whose single stage is off by ERROR ps on 100 ps
proc gate_folder {name error} {
    set folder [makeDirectory $name]
    set path [dict merge [path_row 1.0] {why {to y} stages 1 overrides 0 load_overrides 0 load_pf 0.01}]
    set stage [dict merge [stage_row 100.0 $error] {cell inv_1 slew_ns 0.1 load_pf 0.01}]
    sutau::util::write_atomic [file join $folder paths.csv] [sutau::paths::csv [sutau::paths::path_columns] [list $path]]
    sutau::util::write_atomic [file join $folder stages.csv] [sutau::paths::csv [sutau::paths::stage_columns] [list $stage]]
    return $folder
}

proc check_gates {args} {
    return [exec [info nameofexecutable] [file join $::root scripts paths.tcl] check {*}$args]
}

test paths-10.1 {a stage just past its bound in the second folder fails, with that folder named} -body {
    check_gates [gate_folder within 4.999] [gate_folder past 5.001]
} -returnCodes error -match glob -result {paths.tcl: 1 paths or stages miss:
*past: hd tt_025C_1v80 path 1 stage 1 (u A rise to Y fall): report_dcalc 105.00 ps against 100.00 ps, +5.00 ps, past 5.00 ps}

test paths-10.2 {folders within their bounds pass, each with its own figures} {
    set output [check_gates [gate_folder low 1.0] [gate_folder high -4.0]]
    list [regexp -all -line {low: stage_error_pct = 1\.000$} $output] [regexp -all -line {high: stage_error_pct = -4\.000$} $output] \
        [lindex [split $output \n] end]
} {1 1 {paths: 2 paths and 2 stages within their bounds}}

test paths-10.3 {a check of no folder fails} -body {
    check_gates
} -returnCodes error -result {paths.tcl: usage: paths.tcl check FOLDER...}

test paths-10.4 {a folder without its stages fails} -body {
    set folder [gate_folder lost 1.0]
    file delete [file join $folder stages.csv]
    check_gates $folder
} -returnCodes error -match glob -result {paths.tcl: cannot read *lost/stages.csv}

# EVERY LIBRARY GATED

set made_up_libraries {lib/extracted/hd/a.lib lib/plain/hd/b.lib lib/extracted/hd/c.lib}

proc gates_of {args} {
    return [exec [info nameofexecutable] [file join $::root scripts paths.tcl] gates {*}$args]
}

test paths-12.1 {libraries that every gate names have no library left over, whichever gate comes first} {
    list [sutau::paths::ungated $made_up_libraries {paths/a=lib/extracted/hd/a.lib paths/b=lib/plain/hd/b.lib paths/c=lib/extracted/hd/c.lib}] \
        [sutau::paths::ungated $made_up_libraries {paths/c=lib/extracted/hd/c.lib paths/a2=lib/extracted/hd/a.lib paths/b=lib/plain/hd/b.lib paths/a=lib/extracted/hd/a.lib}]
} {{} {}}

test paths-12.2 {one library without a gate is named, in either place} {
    list [sutau::paths::ungated $made_up_libraries {paths/a=lib/extracted/hd/a.lib paths/c=lib/extracted/hd/c.lib}] \
        [sutau::paths::ungated $made_up_libraries {paths/b=lib/plain/hd/b.lib paths/c=lib/extracted/hd/c.lib}]
} {lib/plain/hd/b.lib lib/extracted/hd/a.lib}

test paths-12.3 {the gate check fails on one library without a gate, with the library named} -body {
    gates_of $made_up_libraries paths/a=lib/extracted/hd/a.lib paths/b=lib/plain/hd/b.lib
} -returnCodes error -result {paths.tcl: 1 merged library has no timed paths: lib/extracted/hd/c.lib}

test paths-12.4 {the gate check passes when every library has its gate} {
    gates_of $made_up_libraries paths/a=lib/extracted/hd/a.lib paths/b=lib/plain/hd/b.lib paths/c=lib/extracted/hd/c.lib
} {paths: every one of the 3 merged libraries has a timed-path gate}

test paths-12.5 {a garbled gate fails} -body {
    gates_of $made_up_libraries paths/a=lib/extracted/hd/a.lib paths/b:lib/plain/hd/b.lib paths/c=lib/extracted/hd/c.lib
} -returnCodes error -result {paths.tcl: cannot read gate 'paths/b:lib/plain/hd/b.lib', which is not FOLDER=LIBRARY}

test paths-12.6 {a gate of a library outside the list fails} -body {
    gates_of $made_up_libraries paths/a=lib/extracted/hd/a.lib paths/b=lib/plain/hd/b.lib paths/c=lib/extracted/hd/c.lib paths/d=lib/extracted/hd/d.lib
} -returnCodes error -result {paths.tcl: gate paths/d is of lib/extracted/hd/d.lib, which is not a merged library of the scope}

test paths-12.7 {no library, a library listed twice and no argument fail} -body {
    list [catch {gates_of {} paths/a=lib/extracted/hd/a.lib} message] $message \
        [catch {gates_of {lib/plain/hd/b.lib lib/plain/hd/b.lib} paths/b=lib/plain/hd/b.lib} message] $message \
        [catch {gates_of} message] $message
} -result {1 {paths.tcl: no merged library to gate} 1 {paths.tcl: a library is listed twice in 'lib/plain/hd/b.lib lib/plain/hd/b.lib'} 1 {paths.tcl: usage: paths.tcl gates LIBRARIES FOLDER=LIBRARY...}}

# THE SAMPLE DESIGN'S PATHS

test paths-11.1 {instances on no path are named, in the netlist's order} {
    list [sutau::paths::uncovered {pick gate drive} [list [dict create instance drive] [dict create instance pick] [dict create instance gate]]] \
        [sutau::paths::uncovered {pick gate hold drive} [list [dict create instance drive] [dict create instance pick]]]
} {{} {gate hold}}

# The sample design mapped onto the build's plain hd library cut to the
# sampled cells, and its paths exported without wires
proc sample_export {} {
    set folder [makeDirectory sample]
    set library [file join $::build lib plain hd sutau_plain_sky130_fd_sc_hd__tt_025C_1v80.lib]
    set text [sutau::util::read_file $library]
    foreach name [sutau::map::liberty_cells $text $library] {
        set cell [sutau::kits::short_name $name]
        if {$cell ni [dict get $sutau::map::covered sample]} {
            lassign [sutau::liberty::markers $cell] begin end
            set start [string first $begin $text]
            set stop [string first $end $text]
            if {$start < 0 || $stop < $start} {
                error "$library: no markers around $cell"
            }
            set text [string replace $text $start [expr {$stop + [string length $end]}]]
        }
    }
    set netlist [file join $folder sample.v]
    set ::env(TMPDIR) /tmp
    exec yosys -q -l [file join $folder sample.log] -c [file join $::root scripts map.tcl] -- \
        [makeFile $text cut.lib] hd [file join $::root designs sample] $netlist
    set export [file join $folder export]
    set ::env(SUTAU_ARGV) [list plain hd tt_025C_1v80 $::build [list $library] $netlist [file join $::root designs sample sample.sdc] none $export 20 none]
    exec sta -no_init -no_splash -exit [file join $::root scripts paths_export.tcl] > [file join $folder export.log] 2>@1
    unset ::env(SUTAU_ARGV)
    return [list $netlist [sutau::paths::read_export $export]]
}
lassign [sample_export] sample_netlist sample_paths

test paths-11.2 {the sample design's paths run through every one of its cells, and one through all five} {
    set rows {}
    set longest 0
    foreach path $sample_paths {
        lappend rows {*}[dict get $path stages]
        set longest [expr {max($longest, [llength [dict get $path stages]])}]
    }
    set instances [lmap cell [sutau::map::cells [sutau::util::read_file $sample_netlist] sample.v] {lindex $cell 1}]
    list [llength $instances] [sutau::paths::uncovered $instances $rows] $longest
} {5 {} 5}

test paths-11.3 {paths without the nand2_1 stage fail the cover check, with the instance named} -body {
    set rows {}
    foreach path $sample_paths {
        foreach stage [dict get $path stages] {
            if {[dict get $stage instance] ne "gate"} {
                lappend rows [dict merge [stage_row 100.0 1.0] [dict create instance [dict get $stage instance] cell inv_1 slew_ns 0.1 load_pf 0.01]]
            }
        }
    }
    set folder [makeDirectory uncovered]
    sutau::util::write_atomic [file join $folder stages.csv] [sutau::paths::csv [sutau::paths::stage_columns] $rows]
    exec [info nameofexecutable] [file join $::root scripts paths.tcl] cover $sample_netlist $folder
} -returnCodes error -match glob -result {paths.tcl: *uncovered/stages.csv: no path runs through gate of *sample.v}

test paths-11.4 {a cover check without stages fails} -body {
    exec [info nameofexecutable] [file join $::root scripts paths.tcl] cover $sample_netlist [makeDirectory empty]
} -returnCodes error -match glob -result {paths.tcl: cannot read *empty/stages.csv}

test paths-11.5 {the sample deck includes the plain netlists and is titled by its design} {
    set deck [file join [file dirname $sample_netlist] paths.sp]
    exec [info nameofexecutable] [file join $::root scripts paths.tcl] deck plain hd tt_025C_1v80 sample $build \
        [file join [file dirname $sample_netlist] export] $deck
    set text [sutau::util::read_file $deck]
    set plain [lmap {line name} [regexp -all -inline -line {^\.include \S+/netlists/plain/hd/(\w+)\.spice$} $text] {set name}]
    list [lindex [split $text \n] 0] [expr {[llength [regexp -all -inline -line {^\.include \S+/netlists/} $text]] == [llength $plain]}] \
        [lmap cell {a21oi_1 inv_1 mux2i_1 nand2_1 xnor2_1} {expr {$cell in $plain}}]
} {{* hd tt_025C_1v80 paths of the sample design, plain netlists} 1 {1 1 1 1 1}}

# THE VARIANTS' DESIGN'S PATHS

# The variants' design of the build's variants' library of extracted hd at
# 25 C, mapped with the first release's library and exported without wires
# from the libraries given
proc drives_export {name libraries} {
    set folder [makeDirectory $name]
    set first [file join $::build lib extracted hd sutau_sky130_fd_sc_hd__tt_025C_1v80.lib]
    set variants [file join $::build lib extracted hd sutau_drives_sky130_fd_sc_hd__tt_025C_1v80.lib]
    set cells [lmap name [sutau::map::liberty_cells [sutau::util::read_file $variants] $variants] {sutau::kits::short_name $name}]
    set design [file join $folder design drives]
    file mkdir $design
    sutau::util::write_atomic [file join $design drives.v] [sutau::design::drives $cells]
    set netlist [file join $folder drives.v]
    set ::env(TMPDIR) /tmp
    exec yosys -q -l [file join $folder drives.log] -c [file join $::root scripts map.tcl] -- [list $variants $first] hd $design $netlist
    set export [file join $folder export]
    set ::env(SUTAU_ARGV) [list extracted hd tt_025C_1v80 $::build [lmap library $libraries {set $library}] $netlist \
        [file join $::root designs drives drives.sdc] none $export 40 none]
    set status [catch {exec sta -no_init -no_splash -exit [file join $::root scripts paths_export.tcl] > [file join $folder export.log] 2>@1}]
    unset ::env(SUTAU_ARGV)
    if {$status} {
        error [sutau::util::read_file [file join $folder export.log]]
    }
    return [list $netlist $export $cells]
}
lassign [drives_export drives {variants first}] drives_netlist drives_folder drives_cells
set drives_paths [sutau::paths::read_export $drives_folder]

test paths-13.1 {the variants' design has paths through every one of its variants, and one through its whole first chain} {
    set rows {}
    set longest 0
    foreach path $drives_paths {
        lappend rows {*}[dict get $path stages]
        set longest [expr {max($longest, [llength [dict get $path stages]])}]
    }
    set instances [lmap cell [sutau::map::cells [sutau::util::read_file $drives_netlist] drives.v] {lindex $cell 1}]
    list [expr {[lsort $instances] eq [lsort $drives_cells]}] [sutau::paths::uncovered $instances $rows] \
        [expr {$longest == [llength [lindex [sutau::design::chains $drives_cells] 0]]}]
} {1 {} 1}

test paths-13.2 {the variants' deck includes the extracted netlist of every variant and is titled by its design} {
    set deck [file join [file dirname $drives_netlist] paths.sp]
    exec [info nameofexecutable] [file join $::root scripts paths.tcl] deck extracted hd tt_025C_1v80 drives $build $drives_folder $deck
    set text [sutau::util::read_file $deck]
    set included [lmap {line name} [regexp -all -inline -line {^\.include \S+/netlists/extracted/hd/sky130_fd_sc_hd__(\w+)\.spice$} $text] {set name}]
    list [lindex [split $text \n] 0] [lmap cell $drives_cells {expr {$cell in $included}}]
} [list {* hd tt_025C_1v80 paths of the drives design, extracted netlists} [lrepeat [llength $drives_cells] 1]]

test paths-13.3 {the variants' design cannot be exported from the first release's library alone} -body {
    drives_export drives_first first
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__*_[24]*}

test paths-13.4 {a netlist without a path from an input to an output fails the export} -body {
    set folder [makeDirectory no_path]
    set ::env(SUTAU_ARGV) [list extracted hd tt_025C_1v80 $::build [list [file join $::build lib extracted hd sutau_sky130_fd_sc_hd__tt_025C_1v80.lib]] \
        [file join $::cases no_path.v] [file join $::cases pair.sdc] none [file join $folder export] 20 none]
    exec sta -no_init -no_splash -exit [file join $::root scripts paths_export.tcl] 2>@1
} -cleanup {
    unset ::env(SUTAU_ARGV)
} -returnCodes error -match glob -result {*paths_export.tcl: no path from an input port to an output port*}

# LOAD PINS

# tests/cases/paths/loads.sp: a nand3_1 stage whose net drives the next
# stage and a load f1 of a made-up cell twostate_1, whose pin B has the
# side states !A and A and whose A write_path_spice ties low. In
# low_larger.capacitance.csv B's fall capacitance is 4.2 fF at !A and
# 3.6 fF at A, and its rise 3.0 and 3.4 fF; high_larger swaps the states.
set loads_parts [sutau::paths::deck_parts [sutau::util::read_file [file join $cases loads.sp]] loads.sp]

proc loads_stages {edge} {
    return [list \
        [dict create instance g input C output Y input_edge [expr {$edge eq "fall" ? "rise" : "fall"}] output_edge $edge levels {A 1 B 1}] \
        [dict create instance f0 input B output Y input_edge $edge output_edge $edge levels {A 1}]]
}

proc loads_repair {file edge} {
    set states [dict create twostate_1 [sutau::capstudy::read_state_capacitances [file join $::cases loads $file.capacitance.csv] hd twostate_1]]
    return [sutau::paths::repair 1 $::loads_parts [loads_stages $edge] $::headers(hd) 1.8 [sutau::waveform::shape hd] 0.1 {y 0.01} $states]
}

proc load_tie {repaired} {
    regexp -line {^v7 f1/A 0 (\S+)$} [dict get $repaired text] -> value
    return $value
}

test paths-14.1 {a two-state load pin takes the state of its larger fall capacitance on a falling net, in both orders} {
    lmap file {low_larger high_larger} {
        set repaired [loads_repair $file fall]
        list [load_tie $repaired] [dict get $repaired load_levels]
    }
} {{0.000 {f1/B {A 0}}} {1.800 {f1/B {A 1}}}}

test paths-14.2 {on a rising net the same pin takes the state of its larger rise capacitance, in both orders} {
    lmap file {low_larger high_larger} {load_tie [loads_repair $file rise]}
} {1.800 0.000}

test paths-14.3 {load-pin overrides are counted apart from the stages' own side inputs} {
    lmap file {low_larger high_larger} {
        set repaired [loads_repair $file fall]
        list [dict get $repaired overrides] [dict get $repaired load_overrides]
    }
} {{1 0} {1 1}}

test paths-14.4 {the load pins of a stage are the cells on its net but its own, none on the last net} {
    lmap stage {stage2 stage3} owner {g f0} {
        lmap load [sutau::paths::load_pins [lrange [dict get $loads_parts subckts $stage] 1 end] $owner] {lrange $load 0 2}
    }
} {{{f1 twostate_1 B}} {}}

test paths-14.5 {paths.csv carries the load-pin override count in a column of its own} {
    set plan [list [dict create index 1 start c end y why {fixed g/C} load 0.01 sta_delay 0.2 overrides 1 load_overrides 2 \
        stages [list [dict create instance g cell sky130_fd_sc_hd__nand3_1 input C output Y input_edge rise output_edge fall \
            slew 0.1 load 0.01 dcalc_delay 0.1]]]]
    set values {p1_path 2e-10 p1_s1 1e-10 p1_s1_begin 1.8 p1_s1_end 0}
    lassign [sutau::paths::compare hd tt_025C_1v80 $plan $values 1.8] path_rows
    set csv [sutau::paths::csv [sutau::paths::path_columns] $path_rows]
    set row [lindex [sutau::paths::read_csv [makeFile $csv overrides.csv] [sutau::paths::path_columns]] 0]
    list [dict get $row overrides] [dict get $row load_overrides] [dict get $row why]
} {1 2 {fixed g/C}}

test paths-14.6 {a load cell with no side-state capacitance fails, with the cell and pin named} -body {
    sutau::paths::repair 1 $loads_parts [loads_stages fall] $headers(hd) 1.8 [sutau::waveform::shape hd] 0.1 {y 0.01} {}
} -returnCodes error -result {path 1: f1: load pin B of twostate_1 has no side-state capacitance}

test paths-14.7 {a capacitance file with no side-state row of a pin fails} -body {
    sutau::capstudy::read_state_capacitances [file join $cases loads no_states.capacitance.csv] hd twostate_1
} -returnCodes error -match glob -result {*no_states.capacitance.csv: pin B has no side-state row}

test paths-14.8 {a load whose states set pins other than those tied fails} -body {
    set states [dict create twostate_1 [dict create B [list [list {C 1} {rise 0.003 fall 0.004}]]]]
    sutau::paths::repair 1 $loads_parts [loads_stages fall] $headers(hd) 1.8 [sutau::waveform::shape hd] 0.1 {y 0.01} $states
} -returnCodes error -result {path 1: load f1 ties A, the states of its pin B set C}

test paths-14.9 {a load with two pins on the net fails} -body {
    set parts $loads_parts
    dict set parts subckts stage2 [lmap line [dict get $parts subckts stage2] {string map {"R2 g/Y f1/B" "R2 f1/A f1/B"} $line}]
    sutau::paths::load_pins [lrange [dict get $parts subckts stage2] 1 end] g
} -returnCodes error -result {load f1 (twostate_1) has 2 pins on the net (A, B), not one}

# FIXED PATHS

test paths-15.1 {the boundary logic's fixed list holds mode[0] through the nand3_1 it enters to both pads} {
    sutau::paths::read_fixed [file join $root designs boundary boundary.paths]
} {{mode[0] nand3_1 pad_out[0]} {mode[0] nand3_1 pad_out[1]}}

test paths-15.2 {a garbled fixed list fails} -body {
    sutau::paths::read_fixed [makeFile "# start cell end\nmode\[0\] nand3_1\n" garbled.paths]
} -returnCodes error -match glob -result {*garbled.paths: cannot read 'mode\[0\] nand3_1'}

test paths-15.3 {a fixed list without a path fails} -body {
    sutau::paths::read_fixed [makeFile "# start cell end\n" empty.paths]
} -returnCodes error -match glob -result {*empty.paths holds no path}

proc fixed_export {list} {
    set folder [makeDirectory fixed]
    set export [file join $folder export]
    file delete -force $export
    set ::env(SUTAU_ARGV) [list extracted hd tt_025C_1v80 $::build [list [file join $::build lib extracted hd sutau_sky130_fd_sc_hd__tt_025C_1v80.lib]] \
        [file join $::cases pair.v] [file join $::cases pair.sdc] none $export 20 [makeFile $list fixed.paths]]
    set status [catch {exec sta -no_init -no_splash -exit [file join $::root scripts paths_export.tcl] 2>@1} output]
    unset ::env(SUTAU_ARGV)
    if {$status} {
        error $output
    }
    return [sutau::paths::read_lines [file join $export paths.txt] 5]
}

test paths-15.4 {a fixed path is exported beside the worst ones, marked with the pin it enters} {
    lmap row [fixed_export "a2 a21oi_1 y\n"] {expr {[lindex $row 3] eq "fixed" ? [lrange $row 1 end] : [continue]}}
} {{a2 y fixed gate/A2}}

test paths-15.5 {a fixed path through a cell its port does not enter fails, with both named} -body {
    fixed_export "p nand3_1 z\n"
} -returnCodes error -match glob -result {*fixed path: p enters 0 pins of nand3_1 (), not one*}

# Every built boundary path folder holds both fixed paths with their nand3_1 first
test paths-15.6 {the path flow's paths of the boundary logic hold the fixed pair at every kit and corner built} {
    set folders [glob -nocomplain -directory [file join $build paths] -type d {hd/*} {hdll/*}]
    set found {}
    foreach folder [lsort $folders] {
        set rows [sutau::paths::read_csv [file join $folder paths.csv] [sutau::paths::path_columns]]
        set stages [sutau::paths::read_csv [file join $folder stages.csv] [sutau::paths::stage_columns]]
        set fixed {}
        foreach row $rows {
            if {[lindex [dict get $row why] 0] eq "fixed"} {
                foreach stage $stages {
                    if {[dict get $stage path] == [dict get $row path] && [dict get $stage stage] == 1} {
                        lappend fixed "[dict get $row start] [dict get $row end] [dict get $stage cell]"
                    }
                }
            }
        }
        lappend found [expr {[lsort $fixed] eq {{mode[0] pad_out[0] nand3_1} {mode[0] pad_out[1] nand3_1}}}]
    }
    list [expr {[llength $folders] > 0}] [lsort -unique $found]
} {1 1}

cleanupTests
file delete -force $scratch
