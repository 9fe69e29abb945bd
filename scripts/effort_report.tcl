lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# git status refreshes the index first, so a file rewritten with the same
# contents does not count as a change
proc run_name {} {
    if {[catch {exec git -C $sutau::root rev-parse --short HEAD} commit]
            || [catch {exec git -C $sutau::root status --porcelain --untracked-files=no} changes]} {
        return "make effort outside a git checkout"
    }
    return "make effort on commit $commit[expr {$changes eq "" ? "" : " with uncommitted changes"}]"
}

proc cell_text {row} {
    return "[dict get $row cell] [dict get $row related_pin] [dict get $row sense] [dict get $row edge]"
}

# Text bars of signed errors in 1% bins
proc histogram {errors} {
    set counts {}
    foreach error $errors {
        set bin [expr {int(floor($error))}]
        dict incr counts $bin
    }
    set lines {}
    foreach bin [lsort -integer [dict keys $counts]] {
        set count [dict get $counts $bin]
        lappend lines [format "%+4d%% to %+4d%%  %-40s %d" $bin [expr {$bin + 1}] [string repeat # $count] $count]
    }
    return $lines
}

# Median, then least and greatest with the arc, pin or vector of each
proc ratio_text {summaries key} {
    if {![dict exists $summaries $key]} {
        return none
    }
    set summary [dict get $summaries $key]
    return [format "%.3f (%.3f %s, %.3f %s)" [dict get $summary median] [dict get $summary least] \
        [dict get $summary least_where] [dict get $summary greatest] [dict get $summary greatest_where]]
}

proc drives_section {rows build} {
    set text [list "## Drive variants against the paper's assumption" ""]
    set variants [sutau::drives::variants $rows]
    if {[llength $variants] == 0} {
        lappend text "No drive variant was fitted, so there is nothing to compare."
        return $text
    }
    lappend text "The paper keeps a gate's g and alpha at every size n and scales its input capacitance and leakage with n,\
        so every ratio below is 1.0 under its assumption. Each fitted variant is compared with the _1 cell of the same kit\
        and corner: g, alpha and the model delay g h + alpha p_inv at h = [join $sutau::drives::fanouts { and }] arc by arc,\
        and the Liberty pin capacitance and the leakage power of each input vector over n times the _1 cell's, read from the\
        CSVs beside each Liberty under $build/lib/extracted. An entry gives the median over the cell's arcs, pins or vectors,\
        then the least and the greatest with where each occurs. Arcs are named by pin and output edge, and + marks a\
        positive-unate arc." ""

    set effort [sutau::drives::effort $rows]
    set measured {capacitance {} leakage {}}
    foreach variant $variants {
        lassign $variant kit corner cell
        set folder [file join $build lib extracted $kit $corner]
        dict for {what found} [sutau::drives::measured $folder extracted $kit $corner $cell] {
            dict lappend measured $what {*}$found
        }
    }

    set columns [concat g_ratio alpha_ratio [lmap h $sutau::drives::fanouts {string cat delay_ratio_$h}]]
    set summaries {}
    foreach column $columns {
        dict set summaries $column [sutau::drives::summary $effort $column]
    }
    set counts {}
    foreach variant $variants {
        dict set counts $variant 0
    }
    set missing {}
    foreach row $effort {
        if {![dict get $row missing]} {
            dict incr counts [list [dict get $row kit] [dict get $row corner] [dict get $row cell]]
        } else {
            lappend missing "- [dict get $row kit] [dict get $row corner] [dict get $row cell] [dict get $row where]:\
                [sutau::drives::unit [dict get $row cell]] has no such arc in the parameter table, so it is not compared."
        }
    }
    lappend text "### Effort" "" \
        "| kit | corner | cell | arcs and edges compared | g | alpha | [join [lmap h $sutau::drives::fanouts {string cat "delay at h = $h"}] { | }] |" \
        "|---|---|---|---|---|---|[string repeat ---| [llength $sutau::drives::fanouts]]"
    foreach variant $variants {
        lappend text "| [join $variant { | }] | [dict get $counts $variant] |\
            [join [lmap column $columns {ratio_text [dict get $summaries $column] $variant}] { | }] |"
    }
    lappend text ""
    if {[llength $missing]} {
        lappend text {*}$missing ""
    }

    foreach what {capacitance leakage} title {"Input capacitance" "Leakage"} heading {"pins and edges" "vectors"} \
            ratio {"C / (n C_1)" "P / (n P_1)"} {
        set summary [sutau::drives::summary [dict get $measured $what] ratio]
        lappend text "### $title" "" "| kit | corner | cell | $heading | $ratio |" "|---|---|---|---|---|"
        foreach variant $variants {
            lappend text "| [join $variant { | }] | [dict get $summary $variant count] | [ratio_text $summary $variant] |"
        }
        lappend text ""
    }
    return [lrange $text 0 end-1]
}

sutau::util::main {
    if {[llength $::argv] ni {3 4}} {
        error "usage: [file tail $::argv0] params rings output ?build?"
    }
    lassign $::argv params rings output build
    set rows [sutau::effort::read_csv $params]
    set ring_rows [sutau::effort::read_rings $rings]
    set limit $sutau::effort::class_limit
    set groups {}
    foreach row $rows {
        dict lappend groups [list [dict get $row kit] [dict get $row corner]] $row
    }

    set measured [expr {$sutau::effort::before + 1}]
    set stages [expr {$measured + $sutau::effort::after}]
    set ordinal [lindex {{} first second third fourth fifth sixth seventh eighth ninth} $measured]
    set count [lindex {{} one two three four five six seven eight nine ten} $stages]
    if {$ordinal eq "" || $count eq ""} {
        error "no words for stage $measured of $stages"
    }

    set text {}
    lappend text "# Effort model calibration" "" \
        "Generated by scripts/effort_report.tcl from build/effort/params.csv and build/effort/ring.csv, written by [run_name]." ""
    lappend text "We fit d = tau (g h + alpha p_inv) to the $ordinal stage of $count-stage chains of every arc of the extracted cells,\
        each stage driving one next stage and h - 1 copies of the same pin, with side inputs in the state that the cell's own\
        tables find slowest at the chain's slew and load. Fanouts 1, 2, 4 and 8 are fitted and 3, 5 and 6 are held out, so every\
        error below is on held-out fanouts only. tau and p_inv come from the inv_1 chains, rise and fall averaged; g and alpha of\
        each arc and output edge come from the line through its own chain. A five-stage inv_1 ring oscillator checks tau and p_inv\
        by a second simulation." ""

    lappend text "## tau and p_inv" "" \
        "| kit | corner | tau (ps) | p_inv | ring period (ps) | 10 tau (1 + p_inv) (ps) | error |" \
        "|---|---|---|---|---|---|---|"
    dict for {key ring} $ring_rows {
        lappend text "| [dict get $ring kit] | [dict get $ring corner] | [dict get $ring tau_ps] | [dict get $ring p_inv] |\
            [dict get $ring period_ps] | [dict get $ring model_ps] | [format %+.2f%% [dict get $ring error_pct]] |"
    }
    lappend text ""
    foreach kit [lsort -unique [lmap key [dict keys $ring_rows] {lindex $key 0}]] {
        foreach parameter {tau_ps p_inv} name {tau p_inv} {
            set cold [list $kit tt_025C_1v80]
            set hot [list $kit tt_060C_1v80]
            if {![dict exists $ring_rows $cold] || ![dict exists $ring_rows $hot]} {
                continue
            }
            set low [dict get $ring_rows $cold $parameter]
            set high [dict get $ring_rows $hot $parameter]
            set verdict [expr {$high > $low ? "rises" : "does not rise"}]
            lappend text "- $kit $name $verdict from 25 C to 60 C ($low to $high)."
        }
    }
    lappend text ""

    lappend text "## Classes" "" \
        "Each class must hold every arc and edge within $limit% on held-out fanouts. The input slews are the table slews that\
        reach the measured stage at the held-out fanouts; the model has no slew term, so their spread is what the bound must absorb." "" \
        "| kit | corner | class | arcs and edges | worst held-out error | where | held-out input slews (ps) |" \
        "|---|---|---|---|---|---|---|"
    dict for {key members} $groups {
        lassign $key kit corner
        dict for {class cells} $sutau::effort::classes {
            set worst {}
            set low Inf
            set high -Inf
            set count 0
            foreach row $members {
                if {[dict get $row class] ne $class} {
                    continue
                }
                incr count
                if {$worst eq "" || abs([dict get $row heldout_worst_pct]) > abs([dict get $worst heldout_worst_pct])} {
                    set worst $row
                }
                set low [expr {min($low, [dict get $row heldout_slew_min_ps])}]
                set high [expr {max($high, [dict get $row heldout_slew_max_ps])}]
            }
            if {$count == 0} {
                lappend text "| $kit | $corner | $class | none: left out, see signoff/pending | | | |"
                continue
            }
            lappend text "| $kit | $corner | $class | $count | [format %+.2f%% [dict get $worst heldout_worst_pct]] |\
                [cell_text $worst] | [format %.1f $low] to [format %.1f $high] |"
        }
    }
    lappend text ""

    lappend text "## Error histograms" "" "Worst held-out error of each arc and edge, by class, all kits and corners together." ""
    dict for {class cells} $sutau::effort::classes {
        set errors {}
        foreach row $rows {
            if {[dict get $row class] eq $class} {
                lappend errors [dict get $row heldout_worst_pct]
            }
        }
        lappend text "### $class" "" "```" {*}[histogram $errors] "```" ""
    }

    lappend text "## Parameters" "" "g and alpha of every arc and output edge." "" \
        "| kit | corner | cell | pin | sense | edge | g | alpha | worst held-out | side states |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend text "| [dict get $row kit] | [dict get $row corner] | [dict get $row cell] | [dict get $row related_pin] |\
            [dict get $row sense] | [dict get $row edge] | [dict get $row g] | [dict get $row alpha] |\
            [format %+.2f%% [dict get $row heldout_worst_pct]] | [dict get $row side_states] |"
    }
    if {$build ne ""} {
        lappend text "" {*}[drives_section $rows $build]
    }
    sutau::util::write_atomic $output [join $text \n]\n
}
