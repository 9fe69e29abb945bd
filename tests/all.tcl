# Runs every suite in its own tclsh. tcltest exits with 0 even when tests
# fail, so the counts are read from each suite's summary line, and a suite
# that prints none (a crash, an error while sourcing) counts as failed.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::env(TCLLIBPATH) $root

set passed 0
set failed 0
set broken {}
set suites [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $::argv]} {
    set suites [lmap name $::argv {file join $here $name.test}]
}
if {[llength $suites] == 0} {
    puts "no test suites in $here"
    exit 1
}

foreach suite $suites {
    set name [file rootname [file tail $suite]]
    set status [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name (no summary; exit status $status)"
        continue
    }
    incr passed $pass
    incr failed $fail
    # Nothing may be skipped silently
    if {$skip > 0} {
        incr failed $skip
        lappend broken "$name ($skip skipped)"
    }
}

foreach suite $broken {
    puts "suite failed: $suite"
}
if {[llength $broken]} {
    incr failed [llength $broken]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
