lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

set time_format "%e %U %S"

# Every chain deck under FOLDER through the cache, largest first. Each
# ngspice run is timed on its own. Prints the deck count, how many ngspice
# ran and their summed CPU seconds.
proc run_decks {folder cache} {
    set decks [glob -nocomplain -directory $folder */*/*.chains.sp]
    if {[llength $decks] == 0} {
        error "no chain decks under $folder"
    }
    set decks [lsort -command {apply {{a b} {expr {[file size $b] - [file size $a]}}}} $decks]
    set commands {}
    set times {}
    foreach deck $decks {
        set cell [file rootname [file rootname [file tail $deck]]]
        set relative [file split [file dirname [string range $deck [string length $folder] end]]]
        set run [file join $folder run {*}[lrange $relative 1 end] $cell]
        file delete -force $run
        file mkdir $run
        set time [file join $run ngspice.time]
        lappend times $time
        lappend commands [list env SIM_PREFIX=[list /usr/bin/time -f $::time_format -o $time] \
            [info nameofexecutable] [file join $sutau::root scripts simulate.tcl] $deck $run $cache [file rootname $deck].meas]
    }
    set outputs [sutau::chainstudy::pool $commands $sutau::chainstudy::workers]
    set simulated 0
    set cpu 0.0
    foreach output $outputs time $times {
        if {[regexp {measurements from ngspice} $output]} {
            incr simulated
            set cpu [expr {$cpu + [dict get [sutau::chainstudy::read_time $time] cpu]}]
        } elseif {![regexp {measurements from cache} $output]} {
            error "cannot read the source of a run from '[string trim $output]'"
        }
    }
    puts "decks [llength $decks] simulated $simulated ngspice_cpu [format %.2f $cpu]"
}

# Decks and timed run of one shape. The time is kept only from a run in
# which ngspice ran every deck; a run served by the cache in full leaves
# the earlier time, and a mixed one removes it.
proc study_shape {base folder kits corners shape} {
    set name [sutau::chainstudy::name $shape]
    set decks [file join $folder $name]
    file delete -force $decks
    dict for {kit cells} $kits {
        foreach corner $corners {
            sutau::chainstudy::write_decks $base $decks $kit $corner $cells $shape
        }
    }
    set record [file join $folder $name.time]
    set temporary $record.new
    set output [exec /usr/bin/time -f $::time_format -o $temporary [info nameofexecutable] [info script] run $decks \
        [file join $folder cache] 2>@ stderr]
    puts "[sutau::chainstudy::shape_text $shape]: $output"
    if {![regexp {^decks (\d+) simulated (\d+) ngspice_cpu (\S+)$} [lindex [split [string trim $output] \n] end] -> count simulated ngspice]} {
        error "cannot read the run summary '$output'"
    }
    set time [sutau::chainstudy::read_time $temporary]
    file delete $temporary
    if {$simulated == $count} {
        sutau::util::write_atomic $record "[dict get $time wall] [dict get $time cpu] $ngspice\n"
    } elseif {$simulated > 0} {
        file delete $record
    }
}

proc shape_time {folder shape} {
    set record [file join $folder [sutau::chainstudy::name $shape].time]
    if {![file exists $record]} {
        error "no timed run of [sutau::chainstudy::shape_text $shape] in which ngspice ran every deck; remove $folder/cache and run again"
    }
    set fields [string trim [sutau::util::read_file $record]]
    if {[llength $fields] != 3} {
        error "$record: garbled time '$fields'"
    }
    foreach field $fields {
        if {![sutau::util::is_number $field]} {
            error "$record: garbled time '$fields'"
        }
    }
    return [dict create wall [lindex $fields 0] cpu [lindex $fields 1] ngspice [lindex $fields 2]]
}

# Measured chains of one deck of one shape
proc shape_chains {folder shape kit corner cell header} {
    set deck [file join $folder [sutau::chainstudy::name $shape] $kit $corner $cell.chains.sp]
    set values [sutau::spice::read_cache [file rootname $deck].meas {}]
    set vdd [dict get [sutau::kits::corner $corner] vdd]
    return [sutau::chainstudy::delays [sutau::util::read_file $deck] $values $header $vdd $shape $deck]
}

# Full and load-only runs of one reference deck, one after the other
proc load_figures {folder} {
    lassign $sutau::chainstudy::load_deck kit corner cell
    set deck [file join $folder [sutau::chainstudy::name $sutau::chainstudy::reference] $kit $corner $cell.chains.sp]
    set text [sutau::util::read_file $deck]
    set chains [llength [regexp -all -inline -line {^source } $text]]
    set run [file join $folder load]
    file delete -force $run
    file mkdir $run
    set only [file join $run $cell.load.sp]
    sutau::util::write_atomic $only [sutau::chainstudy::load_only $text]
    set figures [dict create deck $sutau::chainstudy::load_deck chains $chains]
    foreach {key path} [list full $deck only $only] {
        set time [file join $run $key.time]
        set ::env(SIM_PREFIX) [list /usr/bin/time -f $::time_format -o $time]
        sutau::spice::run $path [file join $run $key]
        unset ::env(SIM_PREFIX)
        dict set figures $key [sutau::chainstudy::read_time $time]
    }
    return $figures
}

# Decks, runs and report of every shape over the tables of the built tree
# BASE, with decks, cache and times under FOLDER. KITS maps each kit to its
# cells.
proc study {base folder corners kits} {
    set headers {}
    dict for {kit cells} $kits {
        dict set headers $kit [sutau::header::load [file join $base headers $kit.tcl]]
    }
    file mkdir $folder
    set reference $sutau::chainstudy::reference
    foreach shape [concat [list $reference] $sutau::chainstudy::candidates] {
        study_shape $base $folder $kits $corners $shape
    }

    # Comparison
    set results {}
    foreach shape $sutau::chainstudy::candidates {
        set rows {}
        set chains 0
        dict for {kit cells} $kits {
            foreach corner $corners {
                foreach cell $cells {
                    set header [dict get $headers $kit]
                    set base_chains [shape_chains $folder $reference $kit $corner $cell $header]
                    set candidate [shape_chains $folder $shape $kit $corner $cell $header]
                    incr chains [llength $candidate]
                    foreach row [sutau::chainstudy::compare $base_chains $candidate "$kit $corner $cell"] {
                        lappend rows [dict merge $row [dict create kit $kit corner $corner]]
                    }
                }
            }
        }
        dict set results $shape [dict create rows $rows chains $chains time [shape_time $folder $shape]]
    }

    # Report
    set load [load_figures $folder]
    lassign [sutau::chainstudy::report $results [shape_time $folder $reference] $chains $load \
        [dict keys $kits] $corners] text choice
    sutau::util::write_atomic [file join $sutau::root reports chainstudy.md] $text
    puts "chainstudy: [sutau::chainstudy::shape_text $choice] stages before and after the measured one are adopted; see reports/chainstudy.md"
}

sutau::util::main {
    if {[lindex $argv 0] eq "run"} {
        sutau::util::arguments {kind folder cache}
        run_decks [file normalize $folder] [file normalize $cache]
    } elseif {[llength $argv] >= 4} {
        set kits {}
        foreach pair [lrange $argv 3 end] {
            lassign [split $pair /] kit cell
            sutau::cells::describe $cell
            dict lappend kits $kit $cell
        }
        study [file normalize [lindex $argv 0]] [file normalize [lindex $argv 1]] [lindex $argv 2] $kits
    } else {
        error "usage: chainstudy.tcl BASE FOLDER CORNERS KIT/CELL... | run FOLDER CACHE"
    }
}
