lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

proc read_plan {path} {
    set plan [sutau::paths::read_lines $path 4]
    foreach entry $plan {
        lassign $entry kind vector inputs model
        if {![string is digit -strict $vector] || ![sutau::util::is_number $model]} {
            error "$path: cannot read '$entry'"
        }
    }
    return $plan
}

sutau::util::main {
    set argv [lassign $argv command]
    switch -- $command {
        deck {
            # The model over every vector, and the deck of the vectors it picks
            sutau::util::arguments {kit corner build deck plan}
            set path [file join $build map extracted $kit $corner boundary.v]
            set netlist [sutau::predict::netlist [sutau::util::read_file $path] $path]
            set liberty [file join $build lib extracted $kit [sutau::liberty::library_name extracted $kit $corner].lib]
            set cells [sutau::standby::liberty_states [sutau::util::read_file $liberty] $liberty]
            set started [clock milliseconds]
            set model [sutau::standby::model $netlist $cells]
            set vectors [sutau::standby::vectors $model]
            set lines {}
            foreach {kind vector} $vectors {
                set power [sutau::standby::power $model $cells $vector]
                lappend lines [list $kind $vector [sutau::standby::inputs_text [dict get $model ports] $vector] [format %.12g $power]]
            }
            set netlists {}
            dict for {name instance} [dict get $netlist instances] {
                set type [lindex $instance 0]
                dict set netlists $type [file join $build netlists extracted $kit $type.spice]
            }
            sutau::util::write_atomic $deck [sutau::standby::deck_text $kit $corner $netlist $netlists $vectors]
            sutau::util::write_atomic $plan [join $lines \n]\n
            puts "$kit $corner: [expr {1 << [dict get $model count]}] vectors in [expr {([clock milliseconds] - $started) / 1000.0}] s,\
least [dict get $vectors least] ([lindex $lines 0 3] nW), most [dict get $vectors most] ([lindex $lines 1 3] nW)"
        }
        compare {
            sutau::util::arguments {kit corner meas plan csv}
            set plan [read_plan $plan]
            set vectors [concat {*}[lmap entry $plan {lrange $entry 0 1}]]
            set values [sutau::spice::read_cache $meas {}]
            set vdd [dict get [sutau::kits::corner $corner] vdd]
            set powers [sutau::standby::measured $values $vectors $vdd $meas]
            sutau::util::write_atomic $csv [sutau::paths::csv [sutau::standby::columns] [sutau::standby::rows $kit $corner $plan $powers]]
        }
        check {
            if {[llength $argv] == 0} {
                error "usage: [file tail $::argv0] check CSV..."
            }
            set rows {}
            foreach path $argv {
                lappend rows {*}[sutau::paths::read_csv $path [sutau::standby::columns]]
            }
            set misses [sutau::standby::misses $rows]
            if {[llength $misses] > 0} {
                error "[llength $misses] standby vectors miss:\n[join $misses \n]"
            }
            set worst [lindex $rows 0]
            foreach row $rows {
                if {abs([dict get $row error_pct]) > abs([dict get $worst error_pct])} {
                    set worst $row
                }
            }
            puts [format "standby: %d vectors within %g%%, the worst %+.2f%% at %s %s %s" [llength $rows] $sutau::standby::model_limit \
                [dict get $worst error_pct] [dict get $worst kit] [dict get $worst corner] [dict get $worst kind]]
        }
        default {
            error "usage: [file tail $::argv0] deck|compare|check ..."
        }
    }
}
