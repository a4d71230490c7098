# written for tests/verify.test: runs bin/andelay verify at tt_85c with the ngspice pool and the
# reading of each run replaced by stubs, in which the bottom of the control range never
# oscillates and every other run meets its prediction exactly
# usage: tclsh verify_stubbed.tcl RUN_FOLDER PENDING_LIST
lassign $argv folder listed
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require andelay::verify

set ::stub_prediction [dict get [::andelay::ring::read_predictions [file join $root data size prediction.csv]] tt_85c]
proc ::andelay::spice::pool_results {jobs} { lmap {deck run_folder} $jobs { list ok "" 0.0 } }
proc ::andelay::verify::read_run {run_folder log corner ictl {vdd ""}} {
    set row $::stub_prediction
    set op {vdsat_tail 0.08 id_tail 5e-7 id_replica 5e-7 id_half 5e-7 id_bias 5e-7 idd_op 2e-4}
    switch -- [file tail $run_folder] {
        tt_85c_f_min {
            return [dict merge $op [dict create f 0.0 swing 0.0 vsw 1.0 oscillates 0 ictl $ictl \
                why "0 rising crossings in a record of 100.0 ns"]]
        }
        tt_85c_f_max { set f [dict get $row f_max] }
        default { set f 100e6 }
    }
    dict merge $op [dict create f $f swing 2.0 vsw 1.0 oscillates 1 why "" ictl $ictl \
        core [dict get $row current] margin [dict get $row margin] tail 0.3]
}

set argv [list verify -corners tt_85c -dir $folder -listed $listed]
source [file join $root bin andelay]
