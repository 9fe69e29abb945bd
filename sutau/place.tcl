namespace eval sutau::place {
    variable markers {read_verilog read_sdc read_spef read_sdf done}
}

# READING BY OPENSTA

# Problems in what sta printed while it read our netlist, SDC, SPEF and SDF.
# The run must reach every marker in order and print nothing else after the
# first, so a warning, an error or a crash fails it. Lines before the first
# marker belong to the Liberty reading, which is the sign-off command's.
proc sutau::place::reading {output status} {
    variable markers
    set problems {}
    set expected $markers
    set started 0
    foreach line [split $output \n] {
        if {[regexp {^sutau: (\S+)$} $line -> marker]} {
            if {$marker ne [lindex $expected 0]} {
                lappend problems "marker '$marker' out of order"
                break
            }
            set expected [lrange $expected 1 end]
            set started 1
            continue
        }
        if {$started && [string trim $line] ne ""} {
            lappend problems "sta printed '$line'"
        }
    }
    if {[llength $expected] > 0} {
        lappend problems "sta stopped before [lindex $expected 0]"
    }
    if {$status != 0} {
        lappend problems "sta exited with $status"
    }
    return $problems
}

proc sutau::place::read_views {liberty netlist sdc spef sdf} {
    foreach path [list $liberty $netlist $sdc $spef $sdf] {
        if {![file readable $path]} {
            return [list "cannot read $path"]
        }
    }
    set script [file join $sutau::root scripts views.tcl]
    set ::env(SUTAU_ARGV) [list read $liberty $netlist $sdc $spef $sdf]
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output options]
    unset ::env(SUTAU_ARGV)
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return [list "sta did not run: $output"]
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [reading $output $status]
}

# WIRES

# Total capacitance of every net in a SPEF, in its C_UNIT converted to pF
proc sutau::place::net_capacitance {text source} {
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)\s*$} $text -> scale unit]} {
        error "$source has no *C_UNIT"
    }
    set factors {PF 1.0 FF 1e-3}
    if {![dict exists $factors [string toupper $unit]] || ![sutau::util::is_number $scale]} {
        error "$source: cannot read the capacitance unit '$scale $unit'"
    }
    set factor [dict get $factors [string toupper $unit]]
    set nets {}
    foreach line [split $text \n] {
        if {![string match {\*D_NET*} $line]} {
            continue
        }
        if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $line -> net total] || ![sutau::util::is_number $total]} {
            error "$source: cannot read '$line'"
        }
        dict set nets $net [expr {$total * $scale * $factor}]
    }
    if {[dict size $nets] == 0} {
        error "$source holds no *D_NET"
    }
    return $nets
}
