namespace eval sutau::signoff {}

# RUN FILES

# Corners, cells and netlists of a sign-off configuration. Only the keys
# the report needs are read, each from a line of its own.
namespace eval sutau::signoff {
    variable variables {}                ;# the -D values of the sign-off run, over each file's [vars]
}

# A configuration and every file it includes. An included path may hold a
# variable, as the plain configurations' scopes do.
proc sutau::signoff::files {path} {
    variable variables
    set includes {}
    set values {}
    set table {}
    foreach line [split [sutau::util::read_file $path] \n] {
        if {[regexp {^\s*include\s*=\s*(.*)$} $line -> value]} {
            foreach {- included} [regexp -all -inline {"([^"]+)"} $value] {
                lappend includes $included
            }
        }
        if {[regexp {^\s*\[vars\]\s*$} $line]} {
            set table vars
        } elseif {[regexp {^\s*\[} $line]} {
            set table {}
        } elseif {$table eq "vars" && [regexp {^\s*(\w+)\s*=\s*"([^"]*)"\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set values [dict merge $values $variables]
    set root [file dirname [file dirname [file normalize $path]]]
    set files [list $path]
    foreach included $includes {
        dict for {name value} $values {
            set included [string map [list \$$name $value] $included]
        }
        if {[string first \$ $included] >= 0} {
            error "$path: include $included names a variable without a value"
        }
        lappend files [file join $root $included]
    }
    return $files
}

# Corners, cells and netlists from the configuration and its includes
proc sutau::signoff::configuration {path} {
    set files [files $path]

    # A corner counts where it names a library; the limits files name
    # corners without one
    set corners {}
    set cells {}
    set netlist ""
    foreach file $files {
        set table {}
        set corner ""
        foreach line [split [sutau::util::read_file $file] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> table]} {
                set corner ""
                continue
            }
            if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
                continue
            }
            switch -- $table,$key {
                corner,name {
                    if {![regexp {^"([^"]+)"$} $value -> corner]} {
                        error "$file: corner name $value is not a string"
                    }
                }
                corner,lib {
                    if {$corner eq ""} {
                        error "$file: a corner's lib comes before its name"
                    }
                    lappend corners $corner
                }
                library,cells {
                    if {![regexp {^\[.*\]$} $value]} {
                        error "$file: cells must be listed on one line"
                    }
                    foreach {- cell} [regexp -all -inline {"([^"]+)"} $value] {
                        lappend cells $cell
                    }
                }
                library,netlist {
                    if {![regexp {^"([^"]+)"$} $value -> netlist]} {
                        error "$file: netlist $value is not a string"
                    }
                }
            }
        }
    }
    if {[llength $corners] == 0} {
        error "$path: no \[\[corner\]\] with a name and a lib"
    }
    if {[llength $cells] == 0} {
        error "$path: no cells in \[library\]"
    }

    # Without a netlist key the command simulates the kit's schematic SPICE
    if {$netlist eq ""} {
        set kind plain
    } elseif {[string match build/netlists/extracted/* $netlist]} {
        set kind extracted
    } else {
        error "$path: netlist $netlist is neither the kit's nor our extracted one"
    }
    return [dict create corners $corners cells $cells netlists $kind]
}

# The configurations under ROOT that make signoff runs: every signoff/*.toml
# but the locked limits files and the scopes' files (NAME.ci.toml,
# NAME.full.toml), which configurations include
proc sutau::signoff::configurations {root} {
    set names {}
    foreach path [lsort [glob -nocomplain -directory [file join $root signoff] *.toml]] {
        set name [file rootname [file tail $path]]
        if {![regexp {\.(limits|ci|full)$} $name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "no configuration in [file join $root signoff]"
    }
    return $names
}

# Every configuration under ROOT as make signoff runs it: with its own
# [vars], and with scope ci where it has a file for that scope. Returns
# {label path variables} each.
proc sutau::signoff::variants {root} {
    set variants {}
    foreach name [configurations $root] {
        set path [file join $root signoff $name.toml]
        lappend variants [list $name $path {}]
        if {[file exists [file join $root signoff $name.ci.toml]]} {
            lappend variants [list "$name -D scope=ci" $path {scope ci}]
        }
    }
    return $variants
}

# SCRIPT run at the level of the caller with the run's -D VALUES
proc sutau::signoff::with_variables {values script} {
    variable variables
    set saved $variables
    set variables $values
    try {
        return [uplevel 1 $script]
    } finally {
        set variables $saved
    }
}

# Every KEY = VALUE line of a configuration and its included files, as
# {file table key value}, the table of an array of tables without its
# brackets. Only one-line values are read.
proc sutau::signoff::lines {path} {
    set lines {}
    foreach file [files $path] {
        set table {}
        foreach line [split [sutau::util::read_file $file] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> table]} {
                continue
            }
            if {[regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
                lappend lines [list $file $table $key $value]
            }
        }
    }
    return $lines
}

# The value of a one-line TOML string, or an error naming FILE
proc sutau::signoff::string_value {value file key} {
    if {![regexp {^"([^"\\]*)"\s*(#.*)?$} $value -> text] && ![regexp {^'([^']*)'\s*(#.*)?$} $value -> text]} {
        error "$file: $key $value is not a string on one line"
    }
    return $text
}

# Names of the [[spec]] rows of a configuration and its included files
proc sutau::signoff::spec_rows {path} {
    set names {}
    set rows 0
    foreach line [lines $path] {
        lassign $line file table key value
        if {$table eq "spec" && $key eq "name"} {
            lappend names [string_value $value $file name]
        }
    }
    foreach file [files $path] {
        incr rows [regexp -all -line {^\s*\[\[spec\]\]\s*$} [sutau::util::read_file $file]]
    }
    if {$rows != [llength $names]} {
        error "$path: [llength $names] names for $rows \[\[spec\]\] rows"
    }
    return $names
}

# GMIN

# Problems of the gmin that a configuration's [spice] options give the
# command's simulations, against EXPECTED, the gmin of our decks:
# none given, given more than once, not a number, or another value. The
# command's own gmin floor lifts the leakage of extracted nand3_1 with all
# inputs low by 1.36 times.
proc sutau::signoff::gmin_problems {path expected} {
    set found {}
    set problems {}
    foreach line [lines $path] {
        lassign $line file table key value
        if {$table ne "spice" || $key ne "options"} {
            continue
        }
        if {[catch {string_value $value $file {[spice] options}} options]} {
            lappend problems $options
            continue
        }
        foreach {- gmin} [regexp -all -inline -nocase {(?:^|\s)gmin\s*=\s*(\S*)} $options] {
            lappend found [list $file $gmin]
        }
    }
    if {[llength $found] == 0 && [llength $problems] == 0} {
        lappend problems "$path: no gmin in the \[spice\] options of the configuration or its includes"
    }
    if {[llength $found] > 1} {
        lappend problems "$path: gmin is given [llength $found] times: [join [lmap entry $found {join $entry { gmin=}}] {, }]"
    }
    foreach entry $found {
        lassign $entry file gmin
        if {![sutau::util::is_number $gmin]} {
            lappend problems "$file: gmin '$gmin' in \[spice\] options is not a number"
        } elseif {$gmin != $expected} {
            lappend problems "$file: gmin $gmin in \[spice\] options, but our decks run at $expected"
        }
    }
    return $problems
}

# LOCKED CORNERS

# What a configuration runs at its corners: the number of its [[spec]]
# rows, the corners of its included limits files (those holding a kind key
# outside any table), and the libraries it names at each corner, relative to
# the project's root
proc sutau::signoff::corners {path} {
    set files [files $path]
    set specs 0
    set locked {}
    set libraries {}
    foreach file $files {
        set table {}
        set corner ""
        set limits 0
        set named {}
        foreach line [split [sutau::util::read_file $file] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[regexp {^\[(\[?)([A-Za-z_.]+)\]?\]$} $line -> array table]} {
                set corner ""
                if {$array ne "" && $table eq "spec"} {
                    incr specs
                }
                continue
            }
            if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
                continue
            }
            switch -- $table,$key {
                ,kind {
                    set limits 1
                }
                corner,name {
                    if {![regexp {^"([^"]+)"$} $value -> corner]} {
                        error "$file: corner name $value is not a string"
                    }
                    lappend named $corner
                }
                corner,lib {
                    if {$corner eq ""} {
                        error "$file: a corner's lib comes before its name"
                    }
                    set paths [lmap {- library} [regexp -all -inline {"([^"]+)"} $value] {set library}]
                    if {[llength $paths] == 0} {
                        error "$file: the lib of corner $corner names no library"
                    }
                    dict lappend libraries $corner {*}$paths
                }
            }
        }
        if {$limits && $file ne $path} {
            lappend locked {*}$named
        }
    }
    return [dict create specs $specs locked [lsort -unique $locked] libraries $libraries]
}

# Locked corners of a configuration with [[spec]] rows that have no library
# built. A [[spec]] row runs at every locked corner, so each of them must
# name libraries, every one of them in BUILT (paths relative to the working
# folder). A configuration without [[spec]] rows may leave a corner out.
proc sutau::signoff::unbuilt_corners {path built} {
    set corners [corners $path]
    if {[dict get $corners specs] == 0} {
        return {}
    }
    if {[llength [dict get $corners locked]] == 0} {
        error "$path has \[\[spec\]\] rows but includes no limits file with a corner"
    }
    set root [file dirname [file dirname [file normalize $path]]]
    set built [lmap library $built {file normalize $library}]
    set missing {}
    foreach corner [dict get $corners locked] {
        set libraries {}
        if {[dict exists $corners libraries $corner]} {
            set libraries [dict get $corners libraries $corner]
        }
        set unbuilt [expr {[llength $libraries] == 0}]
        foreach library $libraries {
            if {[file normalize [file join $root $library]] ni $built} {
                set unbuilt 1
            }
        }
        if {$unbuilt} {
            lappend missing $corner
        }
    }
    return $missing
}

# The command's report.json as a dict. The tcllib reader ignores text after
# the first value, so the whole file must be one object.
proc sutau::signoff::load_report {path} {
    package require json
    set text [string trim [sutau::util::read_file $path]]
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
        error "$path: not one JSON object"
    }
    if {[catch {json::json2dict $text} report]} {
        error "$path: $report"
    }
    foreach key {version name verdict figures checks} {
        if {![dict exists $report $key]} {
            error "$path: no $key"
        }
    }
    return $report
}

# The verdict line that the run printed last, which must be of the same
# configuration and verdict as its report.json
proc sutau::signoff::last_line {path name verdict} {
    set line ""
    foreach text [split [sutau::util::read_file $path] \n] {
        if {[string trim $text] ne ""} {
            set line [string trim $text]
        }
    }
    if {![regexp {^SIGNOFF (\S+) ([^\s:]+)} $line -> printed_verdict printed_name]} {
        error "$path: the last line is not a verdict: '$line'"
    }
    if {$printed_verdict ne $verdict || $printed_name ne $name} {
        error "$path: the last line is SIGNOFF $printed_verdict of $printed_name, report.json SIGNOFF $verdict of $name"
    }
    return $line
}

# ARCS

# Every delay and slew item of the arcs check, as dicts of cell, corner,
# kind, arc, edge, between, table and the ngspice values over side states
proc sutau::signoff::arcs {report source} {
    if {![dict exists $report checks arcs items]} {
        error "$source: no arcs check"
    }
    set arcs {}
    foreach item [dict get $report checks arcs items] {
        set name [dict get $item name]
        set parts [split $name /]
        if {[lindex $parts 2] ni {delay slew}} {
            continue
        }
        if {[llength $parts] ni {5 6} || ([llength $parts] == 6 && [lindex $parts 5] ne "between")} {
            error "$source: arcs item $name is not CELL/CORNER/KIND/ARC/EDGE"
        }
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
            error "$source: arcs item $name has no table_ps and ngspice_ps"
        }
        set table [dict get $item table_ps]
        set ngspice [dict get $item ngspice_ps]
        if {![sutau::util::is_number $table] || [llength $ngspice] == 0} {
            error "$source: arcs item $name holds table '$table' and ngspice '$ngspice'"
        }
        lassign $parts cell corner kind arc edge
        # A delay can be negative, from a slow input into a light load
        foreach value $ngspice {
            if {![sutau::util::is_number $value] || $value == 0 || ($kind eq "slew" && $value < 0)} {
                error "$source: arcs item $name holds ngspice '$ngspice'"
            }
        }
        lappend arcs [dict create cell $cell corner $corner kind $kind arc $arc edge $edge \
            between [expr {[llength $parts] == 6}] table $table ngspice $ngspice]
    }
    if {[llength $arcs] == 0} {
        error "$source: no delay or slew items in the arcs check"
    }
    return $arcs
}

# The ngspice value an arc's table is held to, as the command judges it: a
# delay against the slowest side state, a slew against the span of the side
# states, at its nearer end or at the table itself inside it
proc sutau::signoff::reference {arc} {
    set least [tcl::mathfunc::min {*}[dict get $arc ngspice]]
    set greatest [tcl::mathfunc::max {*}[dict get $arc ngspice]]
    if {[dict get $arc kind] eq "delay"} {
        return $greatest
    }
    return [expr {min(max([dict get $arc table], $least), $greatest)}]
}

# Over the size of the reference, so that a table above a negative delay
# is a positive error
proc sutau::signoff::error_pct {arc} {
    set reference [reference $arc]
    if {$reference == 0} {
        error "[dict get $arc cell] [dict get $arc arc]: ngspice gave 0 ps"
    }
    return [expr {([dict get $arc table] - $reference) / abs($reference) * 100.0}]
}

# The arc of ARCS with the largest error in size; the first of equals
proc sutau::signoff::worst_arc {arcs} {
    set worst {}
    set largest -1
    foreach arc $arcs {
        set size [expr {abs([error_pct $arc])}]
        if {$size > $largest} {
            set largest $size
            set worst $arc
        }
    }
    if {$worst eq ""} {
        error "no arcs to compare"
    }
    return $worst
}

proc sutau::signoff::arc_text {arc} {
    set cell [dict get $arc cell]
    regexp {^sky130_fd_sc_[a-z]+__(.+)$} $cell -> cell
    if {![regexp {^([^-]+)-([^@]+)(?:@(.+))?$} [dict get $arc arc] -> input output condition]} {
        error "arc [dict get $arc arc] of $cell is not INPUT-OUTPUT"
    }
    set text "$cell $input to $output"
    if {$condition ne ""} {
        append text " when $condition"
    }
    append text " [dict get $arc edge] [expr {[dict get $arc kind] eq "delay" ? "delay" : "transition"}]"
    return "$text at [corner_text [dict get $arc corner]]"
}

# FIGURES

proc sutau::signoff::corner_text {corner} {
    return "[dict get [sutau::kits::corner $corner] temperature] C"
}

# Cells of the configuration that a failed present item of the liberty
# check says the library lacks
proc sutau::signoff::missing_cells {report} {
    set missing {}
    if {[dict exists $report checks liberty items]} {
        foreach item [dict get $report checks liberty items] {
            if {[dict get $item status] ne "pass" && [regexp {^([^/]+)/[^/]+/present$} [dict get $item name] -> cell]} {
                dict set missing $cell 1
            }
        }
    }
    return [dict keys $missing]
}

# Kit medians by corner, from figures kit_median_error_CORNER_FLAVOUR_pct
proc sutau::signoff::kit_medians {report} {
    set medians {}
    dict for {key value} [dict get $report figures] {
        if {![regexp {^kit_median_error_(.+)_(extracted|plain)_pct$} $key -> corner]} {
            continue
        }
        if {![sutau::util::is_number $value]} {
            error "figure $key is '$value'"
        }
        dict set medians $corner $value
    }
    if {[dict size $medians] == 0} {
        error "no kit median figure"
    }
    return $medians
}

# Every item that did not pass, with its check and the reason it stands on
# signoff/pending, empty when it does not
proc sutau::signoff::open_items {report} {
    set items {}
    dict for {check body} [dict get $report checks] {
        if {![dict exists $body items]} {
            continue
        }
        foreach item [dict get $body items] {
            if {[dict get $item status] eq "pass"} {
                continue
            }
            set reason [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]
            lappend items [list $check [dict get $item name] [dict get $item status] [dict get $item text] $reason]
        }
    }
    return $items
}

# REPORT

proc sutau::signoff::cell_text {text} {
    return [string map [list | \\| \n " "] $text]
}

proc sutau::signoff::ps {value} {
    return [format %.2f $value]
}

proc sutau::signoff::ngspice_text {arc} {
    set least [tcl::mathfunc::min {*}[dict get $arc ngspice]]
    set greatest [tcl::mathfunc::max {*}[dict get $arc ngspice]]
    if {[ps $least] eq [ps $greatest]} {
        return [ps $greatest]
    }
    return "[ps $least] to [ps $greatest]"
}

# Figures of one configuration NAME from signoff/NAME.toml under ROOT and
# its run under BUILD
proc sutau::signoff::summary {root build name} {
    set config [configuration [file join $root signoff $name.toml]]
    set path [file join $build signoff $name report.json]
    set report [load_report $path]
    if {[dict get $report name] ne $name} {
        error "$path is the report of [dict get $report name], not of $name"
    }
    set verdict [dict get $report verdict]
    set line [last_line [file join $build signoff-$name.txt] $name $verdict]
    set arcs [arcs $report $path]
    set between {}
    set grid {}
    foreach arc $arcs {
        if {[dict get $arc between]} {
            lappend between $arc
        } else {
            lappend grid $arc
        }
    }
    set spec {}
    dict for {key value} [dict get $report figures] {
        if {[regexp {^spec\.(.+)$} $key -> row]} {
            dict set spec $row $value
        }
    }
    set notes {}
    if {[dict exists $report not_run] && [llength [dict get $report not_run]]} {
        lappend notes [list run "checks not run: [join [dict get $report not_run] {, }]"]
    }
    dict for {check body} [dict get $report checks] {
        if {[dict exists $body notes]} {
            foreach note [dict get $body notes] {
                lappend notes [list $check $note]
            }
        }
    }
    return [dict create name $name config $config report $report verdict $verdict line $line \
        written [clock format [file mtime $path] -format "%Y-%m-%d %H:%M:%S UTC" -gmt 1] \
        missing [missing_cells $report] medians [kit_medians $report] \
        between [worst_arc $between] grid [worst_arc $grid] spec $spec open [open_items $report] notes $notes]
}

proc sutau::signoff::report {root build names run} {
    set summaries [lmap name $names {summary $root $build $name}]
    set lines [list "# Sign-off runs" "" \
        "Generated by scripts/signoff_report.tcl (make signoffreport) from build/signoff/NAME/report.json and the last line of build/signoff-NAME.txt, which `make signoff` writes, and from signoff/NAME.toml. The runs are those of $run. Every figure below is the sign-off command's or is read from its arcs items." ""]

    # RUNS
    lappend lines "## Runs" "" \
        "report.json holds no date, so the time given is that of the file." ""
    set rows {}
    foreach summary $summaries {
        lappend rows [list "`signoff/[dict get $summary name].toml`" [dict get $summary report version] [dict get $summary written]]
    }
    lappend lines {*}[sutau::report::table {configuration "command version" "report.json written"} $rows] ""

    # VERDICTS
    lappend lines "## Verdicts" "" \
        "Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands on `signoff/pending`." ""
    set rows {}
    foreach summary $summaries {
        set config [dict get $summary config]
        set count [llength [dict get $config cells]]
        set missing [llength [dict get $summary missing]]
        lappend rows [list "`signoff/[dict get $summary name].toml`" [dict get $config netlists] \
            [join [lmap corner [dict get $config corners] {corner_text $corner}] {, }] \
            [expr {$missing ? "[expr {$count - $missing}] of $count" : $count}] \
            [dict get $summary verdict] "`[cell_text [dict get $summary line]]`"]
    }
    lappend lines {*}[sutau::report::table {configuration netlists corners cells verdict "last line"} $rows] ""

    # KIT MEDIAN
    lappend lines "## Kit median" "" \
        "The median error of our delays and slews against the kit's tables at the same points, the command's own figure. The notes below say which corners it did not compare." ""
    set rows {}
    foreach summary $summaries {
        dict for {corner median} [dict get $summary medians] {
            lappend rows [list "`signoff/[dict get $summary name].toml`" [corner_text $corner] [format %.2f%% $median]]
        }
    }
    lappend lines {*}[sutau::report::table {configuration corner "kit median error"} $rows] ""

    # ARCS
    lappend lines "## Worst arcs" "" \
        "Read from the arcs items of report.json as (table - ngspice) / ngspice, with the size of the ngspice value below the line because a delay can be negative. Values are in ps. A delay is held to the slowest side state that ngspice gave. A slew is held to the span of the side states, so its error is zero inside the span and is taken from the nearer end outside it. The ngspice column gives the span." ""
    set rows {}
    foreach summary $summaries {
        foreach {key where} {between "between grid points" grid "on a grid point"} {
            set arc [dict get $summary $key]
            lappend rows [list "`signoff/[dict get $summary name].toml`" $where [format %+.2f%% [error_pct $arc]] \
                [cell_text [arc_text $arc]] [ps [dict get $arc table]] [ngspice_text $arc]]
        }
    }
    lappend lines {*}[sutau::report::table {configuration where error arc table ngspice} $rows] ""

    # SPEC ROWS
    lappend lines "## Spec rows" "" \
        "Figures of the `\[\[spec\]\]` rows, which the project's own benches print, as the command read them, with the item it printed." ""
    set rows {}
    foreach summary $summaries {
        set items {}
        if {[dict exists $summary report checks spec items]} {
            foreach item [dict get $summary report checks spec items] {
                dict set items [dict get $item name] $item
            }
        }
        dict for {row value} [dict get $summary spec] {
            if {![dict exists $items $row]} {
                error "[dict get $summary name]: figure spec.$row has no spec item"
            }
            lappend rows [list "`signoff/[dict get $summary name].toml`" $row $value \
                [dict get $items $row status] [cell_text [dict get $items $row text]]]
        }
    }
    if {[llength $rows]} {
        lappend lines {*}[sutau::report::table {configuration row figure status printed} $rows] ""
    } else {
        lappend lines "No configuration has a spec row." ""
    }

    # OPEN ITEMS
    lappend lines "## Open items" "" "Every item that did not pass, with its reason on `signoff/pending` as the run read it." ""
    set rows {}
    foreach summary $summaries {
        foreach item [dict get $summary open] {
            lassign $item check name status text reason
            lappend rows [list "`signoff/[dict get $summary name].toml`" $check [cell_text $name] $status [cell_text $text] \
                [expr {$reason eq "" ? "not on the list" : [cell_text $reason]}]]
        }
    }
    if {[llength $rows]} {
        lappend lines {*}[sutau::report::table {configuration check item status printed "reason on the list"} $rows] ""
    } else {
        lappend lines "None." ""
    }

    # NOTES
    lappend lines "## Notes of the runs" ""
    foreach summary $summaries {
        foreach note [dict get $summary notes] {
            lappend lines "- `signoff/[dict get $summary name].toml`, [lindex $note 0]: [lindex $note 1]"
        }
    }
    return [join $lines \n]\n
}
