package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]

set here [file dirname [file normalize [info script]]]

# a suite of two files, one of which stops at its package require, through tests/all.tcl
test runner-stopped-file {a test file that stops before its tests fails the suite and is printed} -body {
    set status [catch {exec tclsh [file join $here all.tcl] -testdir [file join $here cases suite_stopped]} output]
    list $status [regexp -line {^Test file error: can't find package andelay::nosuchpackage} $output] \
        [regexp -line {^tcltest: 1 passed, 0 failed, 0 skipped$} $output]
} -result {1 1 1}

test runner-passing-suite {the same suite without the stopping file passes} -body {
    set status [catch {exec tclsh [file join $here all.tcl] -testdir [file join $here cases suite_stopped] \
        -file passing.test} output]
    list $status [regexp -line {^tcltest: 1 passed, 0 failed, 0 skipped$} $output]
} -result {0 1}

cleanupTests
