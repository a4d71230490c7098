package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::check

test within-inside {just inside the tolerance passes} -body {
    ::andelay::check::within 1.0499 1.0 0.05
} -result 1

test within-past {just past the tolerance fails} -body {
    ::andelay::check::within 1.0501 1.0 0.05
} -result 0

test within-below {just past the tolerance on the low side fails} -body {
    ::andelay::check::within 0.9499 1.0 0.05
} -result 0

test within-orders {unequal values in both orders} -body {
    list [::andelay::check::within 2.0 1.0 0.05] [::andelay::check::within 1.0 2.0 0.05]
} -result {0 0}

test within-half {a factor of two is caught either way} -body {
    list [::andelay::check::relative_error 0.5 1.0] [::andelay::check::relative_error 2.0 1.0]
} -result {0.5 1.0}

test within-garbled {a value that is no number fails} -body {
    ::andelay::check::within abc 1.0 0.05
} -returnCodes error -result {not a number: 'abc'}

test within-zero {a zero reference fails} -body {
    ::andelay::check::within 1.0 0 0.05
} -returnCodes error -result {reference is zero}
cleanupTests
