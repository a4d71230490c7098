package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::spice
package require andelay::check
package require andelay::ring

set scratch [file join [temporaryDirectory] andelay-trial-[pid]]

set logs [::andelay::spice::pool [list \
    [::andelay::ring::trial_deck ring_trial tt_27c {maxstep 20p}] [file join $scratch coarse] \
    [::andelay::ring::trial_deck ring_trial tt_27c {maxstep 5p}] [file join $scratch fine]]]
lassign [lmap log $logs {
    ::andelay::spice::figures $log {f_mhz f_single_mhz vsw swing start}
}] coarse fine

# the differential rising crossings against one single-ended output of another stage
test trial-frequency {ring frequency by two methods at tt 27 C} -body {
    dict with coarse {
        list [::andelay::check::within $f_mhz $f_single_mhz 0.005] [expr {round($f_mhz)}]
    }
} -result {1 108}

# the peak of outp - outn against VDD - vbp of the replica
test trial-swing {differential peak equals Vsw} -body {
    dict with coarse { ::andelay::check::within $swing $vsw 0.02 }
} -result 1

# the start after the hold against a run with a four times finer step
test trial-start {start after the hold by two time steps} -body {
    ::andelay::check::within [dict get $coarse start] [dict get $fine start] 0.05
} -result 1

file delete -force $scratch
cleanupTests
