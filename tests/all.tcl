package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
# a -testdir on the command line replaces this folder (tests/runner.test runs a case suite so)
configure -testdir $here -tmpdir [file join $here .. build tests] -singleproc 1 {*}$argv
lappend ::auto_path [file join $here .. lib]

# tcltest's own summary goes to stdout; the totals line is ours so CI can read it
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}
# runAllTests returns 1 when a test failed or a test file stopped before its end; such a file
# prints a "Test file error:" line, and its remaining tests are not counted, so the status is
# kept and fails the suite even when the counted tests all passed
set status [runAllTests]
lassign $::totals passed failed skipped
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $status != 0}]
