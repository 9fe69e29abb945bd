lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    set kind [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $kind {
        probe {
            sutau::util::arguments {flavour kit corner cell netlist header output}
            set grid [sutau::deck::grid $flavour $kit $corner $cell]
            set text [sutau::deck::text $cell $kit $corner $flavour $netlist [sutau::header::load $header] $grid \
                points [sutau::states::probe_points $grid]]
        }
        arc {
            sutau::util::arguments {flavour kit corner cell netlist header probe output}
            set grid [sutau::deck::grid $flavour $kit $corner $cell]
            set kept [sutau::states::kept $cell [sutau::spice::read_cache $probe {}] $grid $probe]
            set text [sutau::deck::text $cell $kit $corner $flavour $netlist [sutau::header::load $header] $grid \
                omit [sutau::states::probe_points $grid] edges $kept]
        }
        capacitance {
            sutau::util::arguments {flavour kit corner cell netlist driver header output}
            set grid [sutau::deck::grid $flavour $kit $corner $cell]
            set text [sutau::deck::capacitance_text $cell $kit $corner $flavour $netlist $driver [sutau::header::load $header] $grid]
        }
        leakage {
            sutau::util::arguments {flavour kit corner cell netlist output}
            set text [sutau::deck::leakage_text $cell $kit $corner $flavour $netlist]
        }
        bench {
            # bench FLAVOUR KIT SET BUILD: every arc of every cell of the
            # library of SET (first, or drives) at the sign-off corner, run
            # on the sign-off command's header at its bench point, against
            # the library's tables; the worst share of the 5% or 2 ps bound
            # among delays and among transitions as name = number
            sutau::util::arguments {flavour kit set build}
            set corner [sutau::util::signoff_corner]
            foreach name {SIGNOFF_HEADER SIGNOFF_DIR} {
                if {![info exists ::env($name)]} {
                    error "$name is not set"
                }
            }
            set given [sutau::spice::gmin [sutau::util::read_file $::env(SIGNOFF_HEADER)] $::env(SIGNOFF_HEADER)]
            if {$given != $sutau::deck::gmin} {
                error "the sign-off header sets gmin $given, and our decks set $sutau::deck::gmin after it"
            }
            set library [file join $build lib $flavour $kit \
                [sutau::liberty::library_name $flavour $kit $corner [expr {$set eq "first" ? "" : $set}]].lib]
            set cells [sutau::liberty::read_timing [sutau::util::read_file $library] $library]
            set header [sutau::header::load [file join $build headers $kit.tcl]]
            set vdd [dict get [sutau::kits::corner $corner] vdd]
            set rows {}
            dict for {cell arcs} $cells {
                lassign [dict get [lindex $arcs 0] cell_rise] slews loads
                set point [sutau::gridstudy::bench_point $slews $loads]
                set grid [dict create slews [lindex $point 0] loads [lindex $point 1]]
                set deck [file join $::env(SIGNOFF_DIR) $cell.sp]
                sutau::util::write_atomic $deck [sutau::deck::text $cell $kit $corner $flavour \
                    [sutau::liberty::netlist_path $build $flavour $kit $cell] $header $grid \
                    drive [sutau::deck::drive [dict create slews $slews loads $loads]] tail $sutau::deck::settle_tail \
                    header $::env(SIGNOFF_HEADER)]
                lassign [sutau::spice::simulate $deck [file join $::env(SIGNOFF_DIR) $cell] [file join $build cache]] values
                set measured [sutau::liberty::arcs $cell $values $grid $header $vdd $deck]
                lappend rows {*}[sutau::gridstudy::bench_rows $cell $arcs $measured $point]
            }
            foreach row $rows {
                lassign $row cell pin sense when table expected spice share
                puts [format "%s %s %s%s %s at %.4g ns, %.4g pF: library %.2f ps, ngspice %.2f ps, %+.2f%%, %.3f of the bound" \
                    $cell $pin $sense [expr {$when eq "" ? "" : " when $when"}] $table {*}$point \
                    [expr {$expected * 1000}] [expr {$spice * 1000}] [expr {100 * ($expected - $spice) / $spice}] $share]
            }
            foreach kind {delay transition} {
                puts [format "%s_share = %.4f" $kind [lindex [sutau::gridstudy::bench_worst $rows $kind] end]]
            }
            exit 0
        }
        default {
            error "usage: deck.tcl probe|arc|capacitance|leakage|bench ..."
        }
    }
    sutau::util::write_atomic $output $text
}
