namespace eval sutau::spice {
    variable init_lines {
        "set num_threads=1"
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
    }
}

# CACHE KEY

# Deck text with every included file's contents in place of its name. A
# text that includes nothing is returned as it is, without a pass over its
# lines: the key of a chain deck, whose every chain includes the models,
# took 9.3 s for the 42 chains of hd mux2i_1 when each line was looked at.
proc sutau::spice::expand {text folder {depth 0}} {
    if {$depth > 8} {
        error "includes nest deeper than 8 files below $folder"
    }
    if {![regexp -nocase -line {^\s*(\.include|\.lib|source)\s} $text]} {
        return $text
    }
    set expanded {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(include|lib)\s+("?)([^"\s]+)\2(\s+(\S+))?} $line -> card quote path -> section]} {
            if {[string tolower $card] eq "lib" && $section eq ""} {
                lappend expanded $line
                continue
            }
            set path [file join $folder $path]
            # The file's name stays out of the key, so a moved tree keeps its cache.
            lappend expanded [expand [sutau::util::read_file $path] [file dirname $path] [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^\s*source\s+(\S+)\s*$} $line -> path]} {
            # A circuit that the control section reads in is part of the deck
            set path [file join $folder $path]
            lappend expanded "source" [expand [sutau::util::read_file $path] [file dirname $path] [expr {$depth + 1}]]
        } else {
            lappend expanded $line
        }
    }
    return [join $expanded \n]
}

proc sutau::spice::version {} {
    set text [exec ngspice -v]
    if {![regexp -line {^\*+\s*(ngspice-\S+.*)$} $text -> line]} {
        error "cannot read the ngspice version from: $text"
    }
    return [string trim $line]
}

proc sutau::spice::key {deck} {
    set text [expand [sutau::util::read_file $deck] [file dirname [file normalize $deck]]]
    variable init_lines
    append text \n[join $init_lines \n]\n[version]\n
    set channel [file tempfile temporary]
    fconfigure $channel -translation binary -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    set digest [lindex [exec sha256sum $temporary] 0]
    file delete $temporary
    return $digest
}

# MEASUREMENTS

proc sutau::spice::expected {deck_text} {
    return [regexp -all -inline -line -nocase {^\s*meas\s+tran\s+(\w+)} $deck_text]
}

# Names of every meas and print line of a deck
proc sutau::spice::expected_names {deck_text} {
    set names {}
    foreach {line name} [expected $deck_text] {
        lappend names [string tolower $name]
    }
    foreach {line printed} [regexp -all -inline -line -nocase {^\s*print\s+(.+)$} $deck_text] {
        foreach name $printed {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Lines of a log that make a run worthless
# ngspice can stop a transient a few ulps short of its stop time, when its
# last step would be shorter than the least it takes (2.67438 ns stop, a
# 2.93e-24 s step left, in a hdll buf_1 deck). Every point up to the stop is
# then computed, so a step of under 1e-18 s left at a stop time of the deck
# is not an error; any other short step is.
proc sutau::spice::errors {log {stops {}}} {
    set found {}
    set excused 0
    foreach line [split $log \n] {
        if {[regexp -nocase {timestep too small; time = ([^,\s]+), timestep = ([^:\s]+)} $line -> time step]
                && [sutau::util::is_number $time] && [sutau::util::is_number $step] && $step < 1e-18} {
            set last 0
            foreach stop $stops {
                if {abs($time - $stop) <= 1e-6 * $stop} {
                    set last 1
                }
            }
            if {$last} {
                incr excused
                continue
            }
        }
        if {$excused && [regexp -nocase {^\s*tran simulation\(s\) aborted} $line]} {
            incr excused -1
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such command|unable to open|undefined parameter|too (few|many) parameters} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Stop times of every transient of a deck
proc sutau::spice::stops {deck_text} {
    set stops {}
    foreach {line stop} [regexp -all -inline -line -nocase {^\s*tran\s+\S+\s+(\S+)} $deck_text] {
        if {[sutau::util::is_number $stop]} {
            lappend stops $stop
        }
    }
    return $stops
}

# Measured values by name. Every expected name must be printed once with a
# number; a failed or absent measure fails the whole deck.
proc sutau::spice::parse {log names source} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {$name ni $names} {
                continue
            }
            if {[dict exists $values $name]} {
                error "$source: $name printed twice"
            }
            dict set values $name $value
        }
    }
    set failed {}
    set result {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(\w+)\s*=\s*failed|measure\s+(\w+)\s+failed|meas\w*\s+\w+\s+(\w+).*failed} $line -> first second third]} {
            lappend failed "[string tolower $first$second$third] (failed)"
        }
    }
    foreach name $names {
        if {[lsearch -glob $failed "$name (*"] >= 0} {
            continue
        }
        if {![dict exists $values $name]} {
            lappend failed "$name (absent)"
        } elseif {![sutau::util::is_number [dict get $values $name]]} {
            lappend failed "$name ([dict get $values $name])"
        } else {
            dict set result $name [dict get $values $name]
        }
    }
    if {[llength $failed]} {
        set shown [lrange [lsort -unique $failed] 0 9]
        error "$source: [llength [lsort -unique $failed]] measurements failed: [join $shown {, }]"
    }
    return $result
}

# COST

namespace eval sutau::spice {
    variable cost_names {transients seconds timepoints rejected most}
}

# Deck writers put this line right after every tran line
proc sutau::spice::rusage_line {} {
    return "rusage trantime tranpoints rejected"
}

# The rusage lines of a deck, one element each: 1 where ngspice's figures
# start again from zero, 0 where they go on from the transient before.
# ngspice adds up its transient figures over every analysis of one circuit
# until a reset or a newly read circuit (source), so a transient that
# follows another with neither between prints the sum of both. Every tran
# line must have a rusage line as its next line, blank lines and comments
# aside.
proc sutau::spice::rusage_restarts {deck_text source} {
    set wanted [rusage_line]
    set restarts {}
    set restart 1
    set pending ""
    foreach line [split $deck_text \n] {
        regsub -all {\s+} [string tolower [string trim $line]] " " words
        if {$words eq "" || [string index $words 0] eq "*"} {
            continue
        }
        if {$pending ne "" && $words ne $wanted} {
            error "$source: '[string trim $pending]' has no '$wanted' after it"
        }
        set pending ""
        if {$words eq $wanted} {
            lappend restarts $restart
            set restart 0
        } elseif {[regexp {^\.?tran } $words]} {
            set pending $line
        } elseif {$words eq "reset" || [regexp {^source } $words]} {
            set restart 1
        }
    }
    if {$pending ne ""} {
        error "$source: '[string trim $pending]' has no '$wanted' after it"
    }
    return $restarts
}

# Number of rusage lines of a deck
proc sutau::spice::rusage_count {deck_text source} {
    return [llength [rusage_restarts $deck_text $source]]
}

# Transient figures of a log, summed over its rusage blocks. A block is the
# three lines that one rusage line prints, in order, with only blank lines
# between them. A block that goes on from the one before (rusage_restarts)
# counts the difference, which may not be negative.
proc sutau::spice::cost {log deck_text source} {
    set restarts [rusage_restarts $deck_text $source]
    set expected [llength $restarts]
    set before {0 0 0}
    set labels {{Transient analysis time} {Transient timepoints} {Rejected timepoints}}
    set pattern {^\s*(Transient analysis time|Transient timepoints|Rejected timepoints)\s*=\s*(.*?)\s*$}
    set cost {transients 0 seconds 0 timepoints 0 rejected 0 most 0}
    set block {}
    foreach line [split $log \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set matched [regexp $pattern $line -> label value]
        set wanted [lindex $labels [llength $block]]
        if {!$matched} {
            if {[llength $block]} {
                error "$source: rusage block ends before '$wanted'"
            }
            continue
        }
        if {$label ne $wanted} {
            error "$source: '[string trim $line]' where '$wanted' was expected"
        }
        if {![sutau::util::is_number $value] || $value < 0
                || ($label ne "Transient analysis time" && ![string is digit -strict $value])} {
            error "$source: garbled rusage line '[string trim $line]'"
        }
        lappend block [expr {$label eq "Transient analysis time" ? double($value) : [scan $value %d]}]
        if {[llength $block] < 3} {
            continue
        }

        # One transient's figures
        set total $block
        if {[dict get $cost transients] < $expected && ![lindex $restarts [dict get $cost transients]]} {
            lassign [lmap value $total earlier $before {expr {$value - $earlier}}] seconds timepoints rejected
            if {$timepoints < 1 || $rejected < 0} {
                error "$source: rusage block [expr {[dict get $cost transients] + 1}] goes on from the one before it with no reset between, but adds [expr {$timepoints < 1 ? "$timepoints timepoints" : "$rejected rejected timepoints"}]"
            }
            # The seconds are rounded when printed
            set seconds [expr {max($seconds, 0.0)}]
        } else {
            lassign $total seconds timepoints rejected
        }
        set before $total
        dict incr cost transients
        dict set cost seconds [expr {[dict get $cost seconds] + $seconds}]
        dict set cost timepoints [expr {[dict get $cost timepoints] + $timepoints}]
        dict set cost rejected [expr {[dict get $cost rejected] + $rejected}]
        dict set cost most [expr {max([dict get $cost most], $timepoints)}]
        set block {}
    }
    if {[llength $block]} {
        error "$source: rusage block ends before '[lindex $labels [llength $block]]'"
    }
    if {[dict get $cost transients] != $expected} {
        error "$source: [dict get $cost transients] rusage blocks in the log for $expected rusage lines in the deck"
    }

    # Nine digits drop the rounding noise of the sum
    dict set cost seconds [format %.9g [dict get $cost seconds]]
    return $cost
}

# RUNS

proc sutau::spice::prefix {} {
    if {[info exists ::env(SIM_PREFIX)] && [string trim $::env(SIM_PREFIX)] ne ""} {
        return $::env(SIM_PREFIX)
    }
    return {}
}

# The gmin that a deck's .option lines set, before any control section
proc sutau::spice::gmin {text source} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            break
        }
        if {[regexp -nocase {^\s*\.options?\s} $line]} {
            foreach {- value} [regexp -all -inline -nocase {(?:^|\s)gmin\s*=\s*(\S+)} $line] {
                lappend found $value
            }
        }
    }
    if {[llength $found] != 1} {
        error "$source: gmin is set [llength $found] times[expr {[llength $found] ? " ([join $found {, }])" : ""}], not once"
    }
    set value [lindex $found 0]
    if {![sutau::util::is_number $value]} {
        error "$source: gmin '$value' is not a number"
    }
    return $value
}

# ngspice prints values on stdout and its notes and errors on stderr. The
# two go to separate files (NAME.out, NAME.err), because a note such as
# "Note: Starting dynamic gmin stepping" lands inside a printed value when
# both share one file. Returns stdout.
proc sutau::spice::run {deck folder} {
    variable init_lines
    file mkdir $folder
    sutau::util::write_atomic [file join $folder .spiceinit] [join $init_lines \n]\n
    set stem [file join [file normalize $folder] [file rootname [file tail $deck]]]
    set command [concat [prefix] [list ngspice -b [file normalize $deck]]]
    set status [catch {
        exec -ignorestderr {*}[list sh -c {cd "$2" && error=$1 && shift 2 && exec "$@" > "$0" 2> "$error"} $stem.out $stem.err $folder {*}$command]
    } message]
    if {$status} {
        error "$deck: ngspice failed ($message); see $stem.out and $stem.err"
    }
    return [checked $deck [sutau::util::read_file $stem.out] [sutau::util::read_file $stem.err] "$stem.out and $stem.err"]
}

# Stdout of a run once neither stream holds an error
proc sutau::spice::checked {deck output notes logs} {
    set found [errors $output\n$notes [stops [sutau::util::read_file $deck]]]
    if {[llength $found]} {
        error "$deck: ngspice reported [join [lrange $found 0 2] {; }]; see $logs"
    }
    return $output
}

# A cache entry holds "name value" lines and a closing count, so a
# truncated entry is recognised.
proc sutau::spice::read_cache {path names} {
    set lines [split [string trimright [sutau::util::read_file $path] \n] \n]
    set last [lindex $lines end]
    if {![regexp {^end (\d+)$} $last -> count] || $count != [llength $lines] - 1} {
        error "$path: cache entry is truncated"
    }
    set values {}
    foreach line [lrange $lines 0 end-1] {
        if {[llength $line] != 2 || ![sutau::util::is_number [lindex $line 1]]} {
            error "$path: garbled cache line '$line'"
        }
        dict set values [lindex $line 0] [lindex $line 1]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: cache entry lacks $name"
        }
    }
    return $values
}

proc sutau::spice::write_cache {path values} {
    set text ""
    dict for {name value} $values {
        append text "$name $value\n"
    }
    append text "end [dict size $values]\n"
    sutau::util::write_atomic $path $text
}

# A cost entry is a cache entry of exactly the cost names, with whole
# counts
proc sutau::spice::read_cost {path} {
    variable cost_names
    set cost [read_cache $path $cost_names]
    if {[dict size $cost] != [llength $cost_names]} {
        error "$path: cost entry holds [lsort [dict keys $cost]]"
    }
    dict for {name value} $cost {
        if {$value < 0 || ($name ne "seconds" && ![string is digit -strict $value])} {
            error "$path: garbled cost $name '$value'"
        }
    }
    if {[dict get $cost most] > [dict get $cost timepoints]} {
        error "$path: most timepoints of one transient exceed the sum"
    }
    return $cost
}

# Measurements and cost of a deck, from the cache when its key has both
# entries. Returns {values dict source cache|ngspice cost dict}.
proc sutau::spice::simulate {deck folder cache} {
    set text [sutau::util::read_file $deck]
    set names [expected_names $text]
    if {[llength $names] == 0} {
        error "$deck: the deck measures nothing"
    }
    set key [key $deck]
    set entry [file join $cache $key.meas]
    set cost_entry [file join $cache $key.cost]
    if {[file exists $entry]} {
        if {![catch {list [read_cache $entry $names] [read_cost $cost_entry]} cached]} {
            lassign $cached values cost
            return [list $values cache $cost]
        }
        puts stderr "$cached; simulating again"
        file delete $entry $cost_entry
    }
    set output [run $deck $folder]
    set values [parse $output $names $deck]
    set cost [cost $output $text $deck]
    write_cache $cost_entry $cost
    write_cache $entry $values
    return [list $values ngspice $cost]
}
