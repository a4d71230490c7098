package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
configure -testdir $here -tmpdir [file join $here .. build tests] -singleproc 1 {*}$argv
lappend ::auto_path [file join $here .. lib]

# tcltest's own summary goes to stdout; the totals line is ours so CI can read it
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}
runAllTests
lassign $::totals passed failed skipped
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
