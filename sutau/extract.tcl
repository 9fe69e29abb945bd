namespace eval sutau::extract {
    variable magic_rc sky130A/libs.tech/magic/sky130A.magicrc
    variable netgen_setup sky130A/libs.tech/netgen/sky130A_setup.tcl
}

# MAGIC

proc sutau::extract::pdk_file {relative} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $relative]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# One Magic run reads the kit GDS once and extracts every cell of the list.
# Each cell's ports are first annotated from its schematic (readspice), which
# sets their order and makes a port of a pin label that lies off its pin
# shape (hdll buf_1 X and xnor2_1 Y, 15 nm to the left). Device area and
# perimeter and coupling capacitance are kept, resistance is not, and each
# cell is written flat as a subcircuit of its own.
proc sutau::extract::magic_script {gds names folder} {
    set lines [list "drc off" "gds drccheck false" [list gds read $gds]]
    foreach name $names {
        lappend lines \
            [list load $name] [list readspice [file join $folder $name.schematic.spice]] \
            "select top cell" [list extract path $folder] \
            "extract do capacitance" "extract do coupling" "extract no resistance" \
            "extract all" \
            "ext2spice lvs" "ext2spice hierarchy off" "ext2spice subcircuit top on" \
            "ext2spice cthresh 0" "ext2spice format ngspice" \
            [list ext2spice -o [file join $folder $name.magic.spice]]
    }
    lappend lines "quit -noprompt"
    return [join $lines \n]\n
}

# Extracts CELLS of KIT into FOLDER: CELL.magic.spice as Magic wrote it and
# CELL.spice checked line by line, with the schematic's port order. A cell
# missing from the GDS stops the run before Magic starts.
proc sutau::extract::run {kit cells folder} {
    variable magic_rc
    set gds [sutau::kits::view $kit gds]
    set structures [sutau::kits::gds_structures $gds]
    set names {}
    foreach cell $cells {
        set name [sutau::kits::cell $kit $cell]
        if {$name ni $structures} {
            error "$kit $cell: no structure $name in $gds"
        }
        lappend names $name
    }

    file mkdir $folder
    set folder [file normalize $folder]
    set ports {}
    foreach cell $cells name $names {
        file delete [file join $folder $name.magic.spice]
        set text [schematic $kit $cell]
        sutau::util::write_atomic [file join $folder $name.schematic.spice] $text
        dict set ports $cell [sutau::netlist::ports $text]
    }
    sutau::util::write_atomic [file join $folder extract.tcl] [magic_script $gds $names $folder]
    set log [file join $folder magic.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile [pdk_file $magic_rc] extract.tcl < /dev/null > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "$kit: Magic failed ($message); see $log"
    }

    set problems {}
    foreach cell $cells name $names {
        set raw [file join $folder $name.magic.spice]
        if {![file exists $raw]} {
            lappend problems "$kit $cell: Magic wrote no netlist; see $log"
            continue
        }
        if {[catch {netlist [sutau::util::read_file $raw] $name [dict get $ports $cell] "$kit $cell"} text]} {
            lappend problems $text
            continue
        }
        sutau::util::write_atomic [file join $folder $cell.spice] $text
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
}

# EXTRACTED NETLIST

# Checks every line of Magic's netlist and writes it again with the ports in
# the schematic's order. Magic's trailing "$ **FLOATING" remarks are cut,
# because Netgen reads them as nodes, and zero capacitors are dropped.
proc sutau::extract::netlist {text name ports source} {
    set output [list "* $name extracted from the kit GDS by Magic, capacitance only; written by scripts/extract.tcl"]
    set subckts 0
    set ends 0
    set transistors 0
    set capacitors {}
    set number 0
    foreach line [sutau::netlist::join_continuations [split $text \n]] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s+\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$ends} {
            error "$source: line $number follows .ends: $line"
        }
        switch -glob -- $first {
            .subckt {
                if {$subckts} {
                    error "$source: second .subckt at line $number"
                }
                incr subckts
                if {[lindex $words 1] ne $name} {
                    error "$source: Magic wrote subcircuit [lindex $words 1], not $name"
                }
                set found [lrange $words 2 end]
                if {[lsort $found] ne [lsort $ports]} {
                    error "$source: extracted ports {$found} are not the schematic's {$ports}"
                }
                lappend output ".subckt $name [join $ports]"
            }
            .ends {
                if {!$subckts} {
                    error "$source: .ends before .subckt at line $number"
                }
                incr ends
            }
            x* {
                if {!$subckts} {
                    error "$source: device before .subckt at line $number: $line"
                }
                if {[llength $words] < 8 || ![string match sky130_fd_pr__*fet_* [lindex $words 5]]} {
                    error "$source: line $number is not a transistor card: $line"
                }
                foreach word [lrange $words 6 end] {
                    if {![regexp {^[a-z]+=(\S+)$} $word -> value] || ![sutau::util::is_number $value]} {
                        error "$source: garbled parameter $word at line $number: $line"
                    }
                }
                incr transistors
                lappend output $line
            }
            c* {
                if {!$subckts} {
                    error "$source: capacitor before .subckt at line $number: $line"
                }
                if {[llength $words] != 4 || ![regexp {^([0-9.eE+-]+)([fa]?)$} [lindex $words 3] -> value unit]
                        || ![sutau::util::is_number $value]} {
                    error "$source: line $number is not a capacitor card: $line"
                }
                if {$value == 0} {
                    continue
                }
                lappend capacitors [list {*}[lsort [lrange $words 1 2]] [lindex $words 3]]
            }
            default {
                error "$source: line $number is neither a transistor nor a capacitor: $line"
            }
        }
    }
    if {!$subckts || !$ends} {
        error "$source: the netlist has no complete subcircuit"
    }
    if {!$transistors} {
        error "$source: the netlist has no transistor"
    }

    # Magic writes the same capacitors in a different order and with their
    # nodes swapped from one run to the next. Sorted and renumbered, a second
    # extraction gives the same text, and so the same cache key.
    set index 0
    foreach capacitor [lsort -index 0 [lsort -index 1 [lsort -index 2 $capacitors]]] {
        lappend output "C$index [join $capacitor]"
        incr index
    }
    lappend output .ends
    return [join $output \n]\n
}

# LVS

# The kit's own schematic of one cell, as Netgen and Magic's readspice read
# it. The hdll CDL writes its transistors as M cards of models named without
# the sky130_fd_pr__ prefix, where the extracted netlist calls the kit's model
# subcircuits, so each M card becomes an X card of the prefixed model. Its
# nodes and parameters are left as they are.
proc sutau::extract::schematic {kit cell} {
    set path [sutau::kits::view $kit netlist]
    set name [sutau::kits::cell $kit $cell]
    set lines [sutau::netlist::block [sutau::util::read_file $path] $name $path]
    if {[sutau::kits::netlist_format $kit] eq "cdl"} {
        set lines [lmap line $lines {
            if {[regexp -nocase {^\s*m(\S*)((?:\s+\S+){4})\s+(\S+)(.*)$} $line -> device nodes model tail]} {
                if {![string match sky130_fd_pr__* $model]} {
                    set model sky130_fd_pr__$model
                }
                string cat X $device $nodes " " $model $tail
            } else {
                set line
            }
        }]
    }
    return [join $lines \n]\n
}

# Verdict of a Netgen comparison log. Only a unique or correct match without
# property errors passes. Returns an empty string on a match, else the reason.
proc sutau::extract::lvs_verdict {log} {
    if {![regexp -line {^Final result:\s*(.*)$} $log -> final]} {
        return "the log has no final result"
    }
    set final [string trim $final]
    if {[regexp -nocase {property error} $log]} {
        return "property errors ($final)"
    }
    if {$final ni {"Circuits match uniquely." "Circuits match correctly."}} {
        return $final
    }
    return ""
}

# Compares LAYOUT with SCHEMATIC, both holding subcircuit NAME, and returns
# the reason of a mismatch or an empty string. The log goes to LOG.
proc sutau::extract::compare {layout schematic name log} {
    variable netgen_setup
    pdk_file $netgen_setup
    file delete $log
    set setup [file join $sutau::root scripts lvs_setup.tcl]
    if {[catch {exec netgen -batch lvs [list [file normalize $layout] $name] [list [file normalize $schematic] $name] \
            $setup [file normalize $log] < /dev/null > [file rootname $log].netgen.txt 2>@1} message]} {
        return "Netgen failed ($message)"
    }
    if {![file exists $log]} {
        return "Netgen wrote no comparison log"
    }
    return [lvs_verdict [sutau::util::read_file $log]]
}

proc sutau::extract::lvs {kit cell layout folder} {
    file mkdir $folder
    set schematic [file join $folder $cell.schematic.spice]
    sutau::util::write_atomic $schematic [schematic $kit $cell]
    set log [file join $folder $cell.log]
    set reason [compare $layout $schematic [sutau::kits::cell $kit $cell] $log]
    if {$reason ne ""} {
        error "$kit $cell: LVS mismatch against the kit schematic: $reason; see $log"
    }
}

# A twin listed on the pending list as sutau:lvs:KIT/CELL has no extracted
# flow, and its comparison must still end in "Netlists do not match.": a
# match means the row must go, and any other end (Netgen failing, no log,
# property errors) is not the listed mismatch.
proc sutau::extract::listed_verdict {kit cell reason} {
    if {$reason eq ""} {
        error "$kit $cell now matches the kit schematic; remove its sutau:lvs:$kit/$cell row from signoff/pending"
    }
    if {$reason ne "Netlists do not match."} {
        error "$kit $cell: the listed LVS mismatch ends otherwise: $reason"
    }
    return "$kit $cell: still the listed mismatch ($reason)"
}

proc sutau::extract::listed_lvs {kit cell layout folder} {
    file mkdir $folder
    set schematic [file join $folder $cell.schematic.spice]
    sutau::util::write_atomic $schematic [schematic $kit $cell]
    set log [file join $folder $cell.log]
    return [listed_verdict $kit $cell [compare $layout $schematic [sutau::kits::cell $kit $cell] $log]]
}
