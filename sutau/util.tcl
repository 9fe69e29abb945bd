namespace eval sutau::util {}

proc sutau::util::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    if {[string match *.gz $path]} {
        return [exec gzip -dc $path]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write under a temporary name in the same folder and rename, so that an
# interrupted run never leaves a half-written file behind.
proc sutau::util::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc sutau::util::geometric {first last count} {
    if {$count < 2 || $first <= 0 || $last <= $first} {
        error "a geometric axis needs 0 < first < last and two points or more (got $first, $last, $count)"
    }
    set ratio [expr {pow(double($last) / $first, 1.0 / ($count - 1))}]
    set axis {}
    for {set index 0} {$index < $count} {incr index} {
        lappend axis [expr {$index == $count - 1 ? double($last) : $first * pow($ratio, $index)}]
    }
    return $axis
}

# A finite number; Tcl's double check also takes nan and inf
proc sutau::util::is_number {text} {
    return [regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $text]
}

# Entry points stop with the message and exit status 1, never a Tcl trace
proc sutau::util::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}

proc sutau::util::arguments {names} {
    if {[llength $::argv] != [llength $names]} {
        error "usage: [file tail $::argv0] [join $names]"
    }
    uplevel 1 [list lassign $::argv {*}$names]
}

# The COUNT bits of VALUE, the most significant first: the levels of input
# vector VALUE, its first input the most significant bit
proc sutau::util::bits {value count} {
    set bits {}
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        lappend bits [expr {($value >> $index) & 1}]
    }
    return $bits
}

# Accuracy gates: the kit median, the arcs on and between grid points, and
# the path and stage bounds, which are spec rows. None may be pending. The
# arcs check also compares each leakage state within a factor, which is no
# timing arc: an item CELL/CORNER/leakage/WHEN may stand on the list.
proc sutau::util::accuracy_gate {key} {
    set parts [split $key :]
    if {[llength $parts] < 2} {
        return 0
    }
    set check [lindex $parts 1]
    set item [split [join [lrange $parts 2 end] :] /]
    if {$check eq "arcs" && [llength $item] == 4 && [lindex $item 2] eq "leakage" && [lindex $item 3] ni {"" "*"}} {
        return 0
    }
    if {$check in {arcs reference spec}} {
        return 1
    }
    return [regexp -nocase {median|path_error|stage_error} $key]
}

# sta and openroad pass no arguments to a script, so make hands them over in
# SUTAU_ARGV
proc sutau::util::tool_arguments {script} {
    if {![info exists ::env(SUTAU_ARGV)]} {
        error "SUTAU_ARGV is not set"
    }
    set ::argv $::env(SUTAU_ARGV)
    set ::argv0 $script
}

# Argument lists of every COMMAND line of a Tcl data file, read in a safe
# interpreter so that the file can run nothing else
proc sutau::util::command_rows {path command} {
    set text [read_file $path]
    set reader [interp create -safe]
    $reader eval [list set command $command]
    $reader eval {set found {}; proc $command {args} {global found; lappend found $args}}
    set status [catch {$reader eval $text} message]
    set rows [$reader eval {set found}]
    interp delete $reader
    if {$status} {
        error "$path: $message"
    }
    return $rows
}

# The corner of a sign-off bench run, from the command's environment
proc sutau::util::signoff_corner {} {
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    set corner $::env(SIGNOFF_CORNER)
    set temperature [dict get [sutau::kits::corner $corner] temperature]
    if {[info exists ::env(SIGNOFF_TEMP)] && $::env(SIGNOFF_TEMP) != $temperature} {
        error "corner $corner is at $temperature C, the sign-off corner at $::env(SIGNOFF_TEMP) C"
    }
    return $corner
}

# The row whose difference is largest against a bound of PERCENT or
# PICOSECONDS, either passing; the differences stand at the two indices
proc sutau::util::worst_row {rows percent_index picoseconds_index percent picoseconds} {
    set worst {}
    set largest -1
    foreach row $rows {
        set share [expr {min(abs([lindex $row $percent_index]) / $percent, abs([lindex $row $picoseconds_index]) / $picoseconds)}]
        if {$share > $largest} {
            set largest $share
            set worst $row
        }
    }
    if {$largest < 0} {
        error "no figures to compare"
    }
    return $worst
}

# Rows of a committed file that a partial study keeps: every line whose
# first word is WORD and whose next four words (flavour kit corner cell)
# are not among KEYS, the rows the study writes anew. Other lines are
# dropped, and a WORD line of fewer than six words fails.
proc sutau::util::kept_rows {text word keys source} {
    set kept {}
    foreach line [split $text \n] {
        if {[lindex [split [string trim $line]] 0] ne $word} {
            continue
        }
        if {[catch {llength $line} count] || $count < 6} {
            error "$source: garbled $word row '$line'"
        }
        if {[lrange $line 1 4] ni $keys} {
            lappend kept $line
        }
    }
    return $kept
}
