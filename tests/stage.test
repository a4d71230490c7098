package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::ring
package require andelay::check

set root $::andelay::spice::root
set scratch [file join [temporaryDirectory] andelay-stage-[pid]]

# the bench's AC gain against gm over the summed conductances of the same .op, within 5 %
test stage-gain-hand {stage bench gain matches the hand small-signal gain at tt 27 C} -body {
    set corner [::andelay::spice::corner tt_27c]
    set deck [::andelay::spice::compose [file join $root benches stage.sp] $corner \
        [list [file join $root netlist delay_cell.spice]]]
    set bench [dict get [::andelay::spice::figures \
        [::andelay::spice::run $deck [file join $scratch bench]] {gain}] gain]
    set hand [dict get [::andelay::ring::stage_gain_op tt_27c [file join $scratch op]] gain]
    list [::andelay::check::within $hand $bench 0.05] [expr {$bench > 1.5}]
} -result {1 1}

file delete -force $scratch
cleanupTests
