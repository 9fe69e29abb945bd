package require tcltest
namespace import ::tcltest::*
package require sutau

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sutau.scopes.[pid]]
file mkdir $scratch

# The cells of every flavour and kit that make builds in SCOPE, from the
# Makefile's own lists, in a build folder of the test's own
proc scope_cells {scope} {
    set text [exec make -s --no-print-directory -C $::root BUILD=[file join $::scratch $scope] SCOPE=$scope scopecells 2>@1]
    set result {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(plain|extracted) (\w+) (.*)$} $line -> flavour kit cells]} {
            error "cannot read '$line'"
        }
        dict set result $flavour $kit $cells
    }
    return $result
}

# The cells that a configuration lists in SCOPE, without the kit prefix
proc config_cells {flavour kit scope} {
    set name $kit[expr {$flavour eq "plain" ? "_plain" : ""}]
    set sutau::signoff::variables [dict create scope $scope]
    set cells [dict get [sutau::signoff::configuration [file join $::root signoff $name.toml]] cells]
    set sutau::signoff::variables {}
    return [lmap cell $cells {sutau::kits::short_name $cell}]
}

foreach scope {ci full} {
    foreach flavour {extracted plain} {
        foreach kit {hd hdll} {
            test scopes-$scope-$flavour-$kit "the $flavour $kit configuration lists the cells that the $scope scope builds" -body {
                set built [dict get [scope_cells $scope] $flavour $kit]
                set listed [config_cells $flavour $kit $scope]
                expr {[lsort $built] eq [lsort $listed] ? "equal" : "built $built, listed $listed"}
            } -result equal
        }
    }
}

test scopes-2.1 {the CI scope's plain cells are the five named, in both kits} -body {
    set cells [scope_cells ci]
    list [dict get $cells plain hd] [dict get $cells plain hdll] [llength [dict get $cells extracted hd]]
} -result {{inv_1 nand2_1 a21oi_1 mux2i_1 xnor2_1} {inv_1 nand2_1 a21oi_1 mux2i_1 xnor2_1} 12}

test scopes-2.2 {a scope of another name fails} -body {
    scope_cells nightly
} -returnCodes error -match glob -result {*SCOPE is ci or full, not 'nightly'*}

file delete -force $scratch
cleanupTests
