lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

sutau::util::main {
    set kind [lindex $argv 0]
    set argv [lrange $argv 1 end]
    switch -- $kind {
        write {
            # After a full-scope run: SCOPE holds every stem of the decks
            lassign $argv manifest build configs scope libraries
            set decks [lrange $argv 5 end]
            if {[llength $decks] == 0} {
                error "usage: manifest.tcl write MANIFEST BUILD CONFIGS SCOPE LIBRARIES DECK..."
            }
            set outside [sutau::manifest::outside [lmap deck $decks {sutau::manifest::deck_name $deck}] $scope]
            if {[llength $outside]} {
                error "the manifest needs a full-scope run, and [llength $outside] stems lie outside this scope: [join [lrange $outside 0 4] {, }]"
            }
            set verdicts [sutau::manifest::verdicts $configs $build $libraries]
            set keys [sutau::manifest::keys $decks]
            set hashes [sutau::manifest::hashes $sutau::root $sutau::manifest::writers]
            set commit [sutau::manifest::commit $sutau::root $manifest]
            sutau::util::write_atomic $manifest [sutau::manifest::text "scripts/manifest.tcl (make manifest)" $commit $verdicts $keys $hashes]
            puts "$manifest: [dict size $keys] decks, [dict size $hashes] writer files and [dict size $verdicts] verdicts of commit $commit"
        }
        check {
            lassign $argv manifest scope
            set decks [lrange $argv 2 end]
            if {[llength $decks] == 0} {
                error "usage: manifest.tcl check MANIFEST SCOPE DECK..."
            }
            set recorded [sutau::manifest::parse [sutau::util::read_file $manifest] $manifest]
            set keys [sutau::manifest::keys $decks]
            set hashes [sutau::manifest::hashes $sutau::root $sutau::manifest::writers]
            lassign [sutau::manifest::compare $recorded $keys $hashes $scope] failures notes
            if {[llength $failures]} {
                set count [llength $failures]
                error "$manifest: $count [expr {$count == 1 ? "record differs" : "records differ"}], so a full-scope run and make manifest must write it again:\n[join $failures \n]"
            }
            set summary "$manifest: commit [string range [dict get $recorded commit] 0 6] matches [dict size $keys] full-scope decks and [dict size $hashes] writer files"
            if {[llength $notes]} {
                append summary " but for [llength $notes] inside this scope, which it simulates"
            }
            puts $summary
        }
        default {
            error "usage: manifest.tcl write|check ..."
        }
    }
}
