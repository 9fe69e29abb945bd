namespace eval sutau::netlist {
    variable dropped {topography area perim}
}

# SUBCIRCUIT BLOCKS

# Lines of the named subcircuit, from its .subckt line to the first .ends.
proc sutau::netlist::block {text name source} {
    set lines {}
    set found 0
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> subckt] && $subckt eq $name} {
                if {$found} {
                    error "$source: subcircuit $name defined twice"
                }
                set found 1
                set inside 1
                lappend lines $line
            }
            continue
        }
        lappend lines $line
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set inside 0
        }
    }
    if {!$found} {
        error "$source: no subcircuit $name"
    }
    if {$inside} {
        error "$source: subcircuit $name has no .ends"
    }
    return $lines
}

proc sutau::netlist::join_continuations {lines} {
    set joined {}
    foreach line $lines {
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation line with nothing to continue: $line"
            }
            lset joined end "[lindex $joined end] [string trim [string range $line 1 end]]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

proc sutau::netlist::ports {text} {
    foreach line [join_continuations [split $text \n]] {
        if {[regexp -nocase {^\s*\.subckt\s+\S+(.*)$} $line -> rest]} {
            set ports {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string match *=* $word] || [string equal -nocase $word params:]} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "no .subckt line in the netlist text"
}

# CDL CONVERSION

proc sutau::netlist::convert_cdl {text cellname {source CDL}} {
    set output {}
    foreach line [join_continuations [block $text $cellname $source]] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                lappend output ".subckt [join [lrange $words 1 end]]"
            }
            .ends {
                lappend output .ends
            }
            "" - "\\**" {
                lappend output $line
            }
            m* {
                lappend output [transistor $words $cellname $line]
            }
            default {
                error "$cellname: cannot convert line: $line"
            }
        }
    }
    return [join $output \n]\n
}

# An M card becomes an instance of the kit's model subcircuit. Only layout
# annotations are dropped, because the models' stress terms use sa, sb and sd.
proc sutau::netlist::transistor {words cellname line} {
    variable dropped
    if {[llength $words] < 6} {
        error "$cellname: transistor card too short: $line"
    }
    lassign $words name drain gate source bulk model
    if {![string match sky130_fd_pr__* $model]} {
        set model sky130_fd_pr__$model
    }

    set parameters {}
    set given {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(\S+)$} $word -> key value]} {
            error "$cellname: garbled parameter $word in line: $line"
        }
        set key [string tolower $key]
        lappend given $key
        if {$key ni $dropped} {
            lappend parameters $key=$value
        }
    }
    foreach key {w l} {
        if {$key ni $given} {
            error "$cellname: transistor without $key in line: $line"
        }
    }
    return [join [list X[string range $name 1 end] $drain $gate $source $bulk $model {*}$parameters]]
}

# PLAIN NETLISTS

proc sutau::netlist::plain {kit cell} {
    set path [sutau::kits::view $kit netlist]
    set name [sutau::kits::cell $kit $cell]
    set text [sutau::util::read_file $path]
    switch -- [sutau::kits::netlist_format $kit] {
        spice {
            return [join [block $text $name $path] \n]\n
        }
        cdl {
            return [convert_cdl $text $name $path]
        }
    }
}

proc sutau::netlist::write {kit cell path} {
    sutau::util::write_atomic $path [plain $kit $cell]
}
