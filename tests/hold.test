package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::spice
package require andelay::check
package require andelay::ring

set scratch [file join [temporaryDirectory] andelay-hold-[pid]]

proc deck {corner settings} { ::andelay::ring::trial_deck hold_trial $corner $settings }

set logs [::andelay::spice::pool [list \
    [deck tt_0c {pull_up 1}] [file join $scratch tt_0c] \
    [deck tt_0c {pull_up 1 maxstep 5p}] [file join $scratch tt_0c_fine] \
    [deck sf_0c {pull_up 1}] [file join $scratch sf_0c] \
    [deck sf_0c {pull_up 0}] [file join $scratch sf_0c_one_sided]]]
lassign [lmap log $logs {
    ::andelay::spice::figures $log {held late_swing start_ns vsw}
}] tt tt_fine sf sf_one_sided

test hold-apart {the differential hold keeps stage 1 about Vsw apart} -body {
    dict with tt { expr {$held < -0.8 * $vsw} }
} -result 1

test hold-starts {the ring starts within 5 ns of release at tt and sf 0 C} -body {
    list [expr {[dict get $tt start_ns] < 5}] [expr {[dict get $sf start_ns] < 5}]
} -result {1 1}

# the one-sided hold of the first drawing left sf 0 C dead after release
test hold-one-sided {with the pull-up idle, sf 0 C never reaches 0.9 Vsw} -body {
    dict with sf_one_sided { list [expr {$start_ns == 100}] [expr {abs($held) < 0.1}] [expr {$late_swing < 0.01}] }
} -result {1 1 1}

# second methods: a four times finer step, and the late swing against 2 Vsw of the replica
test hold-second-run {held level and start agree with a finer time step} -body {
    list [::andelay::check::within [dict get $tt held] [dict get $tt_fine held] 0.02] \
        [::andelay::check::within [dict get $tt start_ns] [dict get $tt_fine start_ns] 0.1]
} -result {1 1}

test hold-swing {late peak-to-peak swing equals 2 Vsw} -body {
    dict with tt { ::andelay::check::within $late_swing [expr {2 * $vsw}] 0.03 }
} -result 1

file delete -force $scratch
cleanupTests
