package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::ring

set here [file dirname [file normalize [info script]]]
set scratch [file join [temporaryDirectory] andelay-ring-[pid]]

test trials-missing {a missing trial list fails} -body {
    ::andelay::ring::trials [file join $here cases no_such_list.csv] $scratch
} -returnCodes error -match glob -result {trial list * is missing}

test trials-header {a trial list with the wrong columns fails} -body {
    ::andelay::ring::trials [file join $here cases trials_header.csv] $scratch
} -returnCodes error -match glob -result {*header must be bench,corner,settings,figures}

test trials-setting {a setting that is not NAME=VALUE fails before any run} -body {
    ::andelay::ring::trials [file join $here cases trials_setting.csv] $scratch
} -returnCodes error -match glob -result {*setting 'iss:140u' is not NAME=VALUE}

test trials-corner {an unknown corner fails before any run} -body {
    ::andelay::ring::trials [file join $here cases trials_corner.csv] $scratch
} -returnCodes error -match glob -result {unknown corner 'tt_200c'*}

test trials-nothing-run {no run folder is written when the list is bad} -body {
    file exists $scratch
} -result 0

cleanupTests
