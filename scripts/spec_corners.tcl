lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sutau

# Fails, naming the configuration and corner, when a configuration with
# [[spec]] rows locks a corner that has no library built in the scope
# (design review W2). LIBRARIES are the merged libraries that make builds
# in SCOPE.
sutau::util::main {
    if {[llength $argv] < 3} {
        error "usage: spec_corners.tcl SCOPE LIBRARIES CONFIG..."
    }
    lassign $argv scope libraries
    set configs [lrange $argv 2 end]
    if {[llength $libraries] == 0} {
        error "no library is built in the $scope scope"
    }
    set sutau::signoff::variables [dict create scope $scope]
    set problems {}
    set checked 0
    foreach config $configs {
        if {[dict get [sutau::signoff::corners $config] specs] > 0} {
            incr checked
        }
        foreach corner [sutau::signoff::unbuilt_corners $config $libraries] {
            lappend problems "$config: locked corner $corner has no library built in the $scope scope, and its \[\[spec\]\] rows run there"
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    puts "spec corners: every locked corner of the $checked configurations with \[\[spec\]\] rows has its libraries built in the $scope scope"
}
