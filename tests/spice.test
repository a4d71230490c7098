package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::spice

set here [file dirname [file normalize [info script]]]
proc case {name} { file join $::here cases $name }
proc fixture {name} { file join $::here fixtures $name }
proc slurp {path} { ::andelay::spice::slurp $path }
set scratch [file join [temporaryDirectory] andelay-spice-[pid]]

test figures-recorded {figures from a recorded ngspice log} -body {
    set figures [::andelay::spice::figures [slurp [fixture stage_tt_27c.txt]] {gain vbal}]
    format "%.4f %.4f" [dict get $figures gain] [dict get $figures vbal]
} -result {14.6560 0.9079}

test figures-truncated {a log cut before the figure fails} -body {
    ::andelay::spice::figures [slurp [case stage_truncated.txt]] {gain vbal}
} -returnCodes error -result {figure gain is missing from the output}

test figures-garbled {a garbled number fails} -body {
    ::andelay::spice::figures [slurp [case stage_garbled.txt]] {gain}
} -returnCodes error -match glob -result {figure gain has no number*}

test figures-nan {nan is no number} -body {
    ::andelay::spice::figures "gain = nan\n" {gain}
} -returnCodes error -match glob -result {figure gain has no number*}

test figures-twice {a figure printed twice fails} -body {
    ::andelay::spice::figures "gain = 1\ngain = 2\n" {gain}
} -returnCodes error -result {figure gain is printed twice}

test figures-empty {an empty log fails} -body {
    ::andelay::spice::figures "" {gain}
} -returnCodes error -result {figure gain is missing from the output}

test figures-meas {a meas line keeps its value and drops the position} -body {
    ::andelay::spice::figures "swing               =  1.164499e+00 at=  3.558700e-07\n" {swing}
} -result {swing 1.164499}

test figures-meas-garbled {a meas line with a garbled tail fails} -body {
    ::andelay::spice::figures "swing = 1.16 at= 3.5e-07 junk\n" {swing}
} -returnCodes error -result {figure swing is missing from the output}

test set-param {a bench default is replaced} -body {
    ::andelay::spice::set_param ".param iss=140u\n.param issue=1\n" iss 120u
} -result ".param iss=120u\n.param issue=1\n"

test set-param-missing {a parameter the bench lacks fails} -body {
    ::andelay::spice::set_param ".param iss=140u\n" cload 1f
} -returnCodes error -result {the deck has no .param cload to set}

test corners-table {eleven corners with tt at 27 C} -body {
    set table [::andelay::spice::corners]
    list [dict size $table] [dict get $table tt_27c] [dict get $table ss_0c process]
} -result {11 {process tt temp 27 vdd 1.8} ss}

test corners-unknown {an unknown corner fails} -body {
    ::andelay::spice::corner tt_200c
} -returnCodes error -match glob -result {unknown corner 'tt_200c'*}

test corners-garbled {a corner table with a bad number fails} -body {
    ::andelay::spice::corners [case corners_garbled.csv]
} -returnCodes error -match glob -result {*bad number*}

test corners-header {a corner table with the wrong columns fails} -body {
    ::andelay::spice::corners [case corners_header.csv]
} -returnCodes error -match glob -result {*header must be*}

test corners-missing {a missing corner table fails} -body {
    ::andelay::spice::corners [case no_such_table.csv]
} -returnCodes error -match glob -result {*is missing}

test header-nokit {a kit that is not installed fails} -body {
    ::andelay::spice::header [::andelay::spice::corner tt_27c] nokit
} -returnCodes error -match glob -result {kit 'nokit' has no model library*}

test header-process {a process the library lacks fails} -body {
    ::andelay::spice::header {process xx temp 27 vdd 1.8}
} -returnCodes error -match glob -result {process 'xx' is not one of*}

test header-lines {the model library, temperature and supply} -body {
    set lines [split [::andelay::spice::header [::andelay::spice::corner ss_85c]] \n]
    list [lindex [lindex $lines 0] end] [lindex $lines 1] [lindex $lines 2]
} -result {ss {.temp 85} {.param vdd=1.8}}

test compose-missing {a missing bench fails} -body {
    ::andelay::spice::compose [case no_such_bench.sp] [::andelay::spice::corner tt_27c] {}
} -returnCodes error -match glob -result {bench * is missing}

test run-error {an ngspice error fails the run} -body {
    ::andelay::spice::run [slurp [case unknown_model.sp]] [file join $scratch unknown]
} -returnCodes error -match glob -result {ngspice*}

test run-own-folder {each run writes only into its own folder} -body {
    ::andelay::spice::run "* two sources\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n" \
        [file join $scratch tiny]
    lsort [glob -tails -directory [file join $scratch tiny] *]
} -result {deck.sp run.log}

test pool-order {pooled runs return their logs in job order} -body {
    set jobs {}
    foreach value {3 1 2} {
        lappend jobs "* source $value\nv1 a 0 $value\nr1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n" \
            [file join $scratch pool$value]
    }
    lmap log [::andelay::spice::pool $jobs 2] {
        expr {int([dict get [::andelay::spice::figures $log {va}] va])}
    }
} -result {3 1 2}

test pool-failure {one failed run fails the pool and names its deck} -body {
    ::andelay::spice::pool [list \
        "* fine\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n" [file join $scratch good] \
        [slurp [case unknown_model.sp]] [file join $scratch bad]] 2
} -returnCodes error -match glob -result {ngspice*bad*deck.sp*}

test corners-nan {a corner table with nan for a temperature fails} -body {
    set path [file join $scratch corners_nan.csv]
    set channel [open $path w]
    puts $channel "name,process,temp,vdd\ntt_27c,tt,nan,1.8"
    close $channel
    ::andelay::spice::corners $path
} -returnCodes error -result "corner table [file join $scratch corners_nan.csv]: bad number in 'tt_27c,tt,nan,1.8'"

file delete -force $scratch
cleanupTests
