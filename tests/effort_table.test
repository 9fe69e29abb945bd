package require tcltest
namespace import ::tcltest::*
package require sutau

# The written parameter table against a refit of each kit's own inv_1
# chain measurements, done here apart from the product's fit: the mean of
# the rise and fall stage-four delays at fanouts 1, 2, 4 and 8, and the
# least-squares line through them by its textbook sums.
set build [file join [file dirname [file dirname [file normalize [info script]]]] build]

proc refit {build kit corner} {
    set deck [file join $build effort $kit $corner inv_1.chains.sp]
    set measurements [file join $build effort $kit $corner inv_1.chains.meas]
    set values {}
    foreach line [split [string trim [sutau::util::read_file $measurements]] \n] {
        lassign $line name value
        dict set values $name $value
    }
    set points {}
    foreach line [split [sutau::util::read_file $deck] \n] {
        if {[regexp {^\* chain (\d+): inv_1 A negative_unate, no side input, fanout (\d+)$} $line -> index fanout]
                && $fanout in {1 2 4 8}} {
            lappend points $fanout [expr {([dict get $values cr_$index] + [dict get $values cf_$index]) / 2 * 1e12}]
        }
    }
    if {[dict size $points] != 4} {
        error "$deck: inv_1 chains at fanouts [dict keys $points], not 1, 2, 4 and 8"
    }
    set n 4.0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    dict for {x y} $points {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set tau [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $tau * $sx) / $n}]
    return [list $tau [expr {$intercept / $tau}]]
}

set rows [sutau::effort::read_csv [file join $build effort params.csv]]

foreach kit {hd hdll} {
    foreach corner {tt_025C_1v80 tt_060C_1v80} {
        test effort_table-$kit-$corner "$kit $corner tau and p_inv in every row equal a refit of its inv_1 chains" {
            lassign [refit $build $kit $corner] tau p_inv
            set wrong {}
            set count 0
            foreach row $rows {
                if {[dict get $row kit] ne $kit || [dict get $row corner] ne $corner} {
                    continue
                }
                incr count
                if {abs([dict get $row tau_ps] - $tau) > 0.0006 || abs([dict get $row p_inv] - $p_inv) > 0.00006} {
                    lappend wrong "[dict get $row cell] [dict get $row related_pin] [dict get $row edge]: tau [dict get $row tau_ps], p_inv [dict get $row p_inv]"
                }
            }
            if {$count == 0} {
                lappend wrong "no row of $kit $corner"
            }
            if {[llength $wrong]} {
                return "refit tau [format %.3f $tau] ps and p_inv [format %.4f $p_inv] differ from [llength $wrong] rows, first [lindex $wrong 0]"
            }
            return ok
        } ok
    }
}

# Every row's held-out error again, from the table's own g, alpha, tau and
# p_inv and the slowest measured chain of its arc and edge at fanouts 3, 5
# and 6. The table rounds g and alpha to four decimals, which moves an
# error by far less than the 0.05 points allowed. Two fanouts can tie in
# size with opposite signs (+0.149% and -0.148% in hd o22ai_1 A2 fall at
# 60 C), and the rounding then picks the other one, so the table's figure
# must match the error of a fanout whose size is within 0.05 points of the
# largest.
proc chain_delays {build kit corner cell} {
    set deck [file join $build effort $kit $corner $cell.chains.sp]
    set values {}
    foreach line [split [string trim [sutau::util::read_file [file rootname $deck].meas]] \n] {
        lassign $line name value
        dict set values $name $value
    }
    set delays {}
    foreach line [split [sutau::util::read_file $deck] \n] {
        if {![regexp {^\* chain (\d+): \w+ (\w+) (\w+), [^,]+, fanout (\d+)$} $line -> index pin sense fanout]} {
            continue
        }
        foreach edge {rise fall} code {r f} {
            set delay [expr {[dict get $values c${code}_$index] * 1e12}]
            set key [list $pin $sense $edge $fanout]
            if {![dict exists $delays $key] || [dict get $delays $key] < $delay} {
                dict set delays $key $delay
            }
        }
    }
    return $delays
}

foreach kit {hd hdll} {
    foreach corner {tt_025C_1v80 tt_060C_1v80} {
        test effort_table-heldout-$kit-$corner "$kit $corner held-out errors of every row, computed again" {
            set wrong {}
            set cached {}
            foreach row $rows {
                if {[dict get $row kit] ne $kit || [dict get $row corner] ne $corner} {
                    continue
                }
                set cell [dict get $row cell]
                if {![dict exists $cached $cell]} {
                    dict set cached $cell [chain_delays $build $kit $corner $cell]
                }
                set errors {}
                foreach fanout {3 5 6} {
                    set measured [dict get $cached $cell [list [dict get $row related_pin] [dict get $row sense] [dict get $row edge] $fanout]]
                    set model [expr {[dict get $row tau_ps] * ([dict get $row g] * $fanout + [dict get $row alpha] * [dict get $row p_inv])}]
                    lappend errors [expr {100.0 * ($model / $measured - 1)}]
                }
                set largest [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
                set matched 0
                foreach error $errors {
                    if {abs($error) >= $largest - 0.05 && abs($error - [dict get $row heldout_worst_pct]) <= 0.05} {
                        set matched 1
                    }
                }
                if {!$matched} {
                    lappend wrong "$cell [dict get $row related_pin] [dict get $row sense] [dict get $row edge]: [join [lmap error $errors {format %.3f $error}] {, }] against [dict get $row heldout_worst_pct]"
                }
            }
            expr {[llength $wrong] ? $wrong : "ok"}
        } ok
    }
}

cleanupTests
