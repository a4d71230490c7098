package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::bias

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
proc case {args} { file join $::here cases bias {*}$args }
proc fixture {args} { file join $::here fixtures bias {*}$args }
set scratch [file join [temporaryDirectory] andelay-bias-[pid]]
file mkdir $scratch

proc log_of {folder} { ::andelay::spice::slurp [file join $folder run.txt] }
proc step_run {folder} { ::andelay::bias::read_step $folder [log_of $folder] }
proc powerup_run {folder {vsupply 1.62}} { ::andelay::bias::read_powerup $folder [log_of $folder] $vsupply 2e-6 }
proc pick {figures names} {
    lmap name $names {
        set value [dict get $figures $name]
        expr {[string match *time $name] ? [format %.1f [expr {$value * 1e9}]] : [format %.4g $value]}
    }
}

# --- the recorded runs

test bias-step-recorded {the bias loop at tt_27c overshoots by 5 to 40 % and settles within 500 ns} -body {
    set run [step_run [fixture step]]
    dict with run {}
    list [expr {$overshoot >= 0.05 && $overshoot <= 0.40}] [expr {$settle_time > 0 && $settle_time < 500e-9}] \
        [expr {abs(($i1 - $i0) / $i0 - 0.05) < 0.005}] [expr {$vbn_op > 0 && $vref_op > 0}]
} -result {1 1 1 1}

test bias-powerup-recorded {the ring at tt_27c and 1.62 V settles before release and starts within 20 cycles} -body {
    set run [powerup_run [fixture powerup]]
    dict with run {}
    list $settled $started [expr {$cycles >= 1 && $cycles <= 20}] [expr {abs($vbn_release / $vbn_op - 1) <= 0.01}] \
        [expr {$settle_time < 1.8e-6}]
} -result {1 1 1 1 1}

# --- step response

test bias-step-peak-first {of two peaks, the larger and first one is the overshoot} -body {
    pick [step_run [case step_peak_first]] {i0 i1 overshoot peak_time settle_time}
} -result {0.0002 0.00021 0.3 100.0 515.0}

test bias-step-peak-last {of two peaks, the larger and last one is the overshoot} -body {
    pick [step_run [case step_peak_last]] {overshoot peak_time settle_time}
} -result {0.3 300.0 515.0}

test bias-step-seen {a step of 1.01 % of i0 is seen, and settles at the end of its ramp} -body {
    set run [step_run [case step_seen]]
    list [expr {[dict get $run overshoot] < 1e-9}] {*}[pick $run settle_time]
} -result {1 15.0}

test bias-step-no-overshoot {a response that never passes i1 has no overshoot} -body {
    set run [::andelay::bias::step_figures {time {0 0.95e-6 1e-6 1.02e-6 1.04e-6 2.9e-6 3e-6}
        itail {100.0 100.0 100.0 101.0 102.0 102.0 102.0}}]
    pick $run {i0 i1 overshoot peak_time settle_time}
} -result {100 102 0 0.0 20.0}

test bias-step-small {a step of 0.99 % of i0 is no step} -body {
    step_run [case step_small]
} -returnCodes error -match glob -result {no step seen: i1 - i0 = * A is under 1 % of i0 = 0.0002 A}

test bias-step-short {a record that ends at 2.999 us fails} -body {
    step_run [case step_short]
} -returnCodes error -result {the record ends at 2.999 us, before 3 us}

test bias-step-late {a record that starts at the step has no level before it} -body {
    step_run [case step_late]
} -returnCodes error -result {the record has no samples in the 100 ns before the step}

test bias-step-garbled {a record with text for a number fails} -body {
    step_run [case step_garbled]
} -returnCodes error -match glob -result {table */step.txt: row 4 has no number in itail: '2.0x-04'}

test bias-step-no-column {a record without the current fails} -body {
    step_run [case step_no_column]
} -returnCodes error -match glob -result {table */step.txt: header is 'time', not 'time itail'}

test bias-step-missing {a run without its record fails} -body {
    step_run [case step_missing]
} -returnCodes error -match glob -result {ngspice wrote no table */step.txt}

test bias-step-log-cut {a log without vref_op fails} -body {
    step_run [case step_log_cut]
} -returnCodes error -result {figure vref_op is missing from the output}

test bias-step-dict {a record dict without itail fails} -body {
    ::andelay::bias::step_figures {time {0 1e-6 3e-6}}
} -returnCodes error -result {the record has no column itail}

test bias-step-unsorted {a record whose time goes back fails} -body {
    ::andelay::bias::step_figures {time {0 2e-6 1e-6} itail {1 1 1}}
} -returnCodes error -result {time does not rise at '1e-6'}

# --- power-up

test bias-powerup-started {periods at 89.9 % and then 90.1 % of Vsw: the ring starts in the third} -body {
    pick [powerup_run [case powerup_started]] {settle_time settled vbn_release vsw cycles started}
} -result {1180.0 1 0.6 1.03 3 1}

test bias-powerup-unsettled {vbn still ramping at release is not settled} -body {
    pick [powerup_run [case powerup_unsettled]] {settle_time settled vbn_release}
} -result {2000.0 0 0.5455}

test bias-powerup-dead {d near zero after release: no start, and the cycles are the 30 recorded periods} -body {
    pick [powerup_run [case powerup_dead]] {started cycles}
} -result {0 30}

test bias-powerup-swing-both {a swing of 90.1 % one way and 89.9 % the other is no start, in both orders} -body {
    concat [pick [powerup_run [case powerup_high_short]] {started cycles}] \
        [pick [powerup_run [case powerup_low_short]] {started cycles}]
} -result {0 30 0 30}

test bias-powerup-band-inside {vbn at 0.995 % above and below vbn_op before release is settled} -body {
    pick [powerup_run [case powerup_band_inside]] {settle_time settled}
} -result {1180.0 1}

test bias-powerup-band-outside {vbn at 1.005 % above or below vbn_op 100 ns before release is not settled} -body {
    concat [pick [powerup_run [case powerup_band_high]] {settle_time settled}] \
        [pick [powerup_run [case powerup_band_low]] {settle_time settled}]
} -result {1900.0 0 1900.0 0}

test bias-powerup-band-early {vbn outside the band 220 ns before release is settled, and sets the settle time} -body {
    pick [powerup_run [case powerup_band_early]] {settle_time settled}
} -result {1780.0 1}

test bias-powerup-short {a record that ends 299.5 ns after release fails} -body {
    powerup_run [case powerup_short]
} -returnCodes error -result {the record ends at 2299.5 ns, before release + 300 ns}

test bias-powerup-garbled {a record with text for a number fails} -body {
    powerup_run [case powerup_garbled]
} -returnCodes error -match glob -result {table */powerup.txt: row 121 has no number in d: '0.4x'}

test bias-powerup-no-column {a record without vbp fails} -body {
    powerup_run [case powerup_no_column]
} -returnCodes error -match glob -result {table */powerup.txt: header is 'time d vbn', not 'time d vbn vbp'}

test bias-powerup-missing {a run without its record fails} -body {
    powerup_run [case powerup_missing]
} -returnCodes error -match glob -result {ngspice wrote no table */powerup.txt}

test bias-powerup-log-cut {a log without vbn_op fails} -body {
    powerup_run [case powerup_log_cut]
} -returnCodes error -result {figure vbn_op is missing from the output}

test bias-powerup-dict {a record dict without vbp fails} -body {
    ::andelay::bias::powerup_figures {time {0 1e-6} d {0 0} vbn {0 0}} 0.6 1.62 2e-6
} -returnCodes error -result {the record has no column vbp}

test bias-powerup-supply {Vsw of zero at release is undecided and fails} -body {
    ::andelay::bias::powerup_figures {time {0 2e-6 2.4e-6} d {0 0 0} vbn {0.6 0.6 0.6} vbp {1.62 1.62 1.62}} 0.6 1.62 2e-6
} -returnCodes error -result {Vsw at release is 0 V}

# --- decks

test bias-step-deck {the step deck holds the tails at the given vtail and steps the given current} -body {
    set deck [::andelay::bias::step_deck tt_27c 36.044e-6 0.37037]
    list [regexp -line {^\.param ictl=36\.044u$} $deck] [regexp -line {^\.param vtail=0\.37037$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -all -line {^\.include .*/(tail_mirror|bias_cell)\.spice$} $deck] \
        [regexp {\mm=} $deck]
} -result {1 1 1 2 0}

test bias-powerup-deck {the power-up deck sets the supply and current, a 1 us ramp, and stops 400 ns after release} -body {
    set deck [::andelay::bias::powerup_deck tt_27c 36.044e-6 1.62 1.5e-6]
    list [regexp -line {^\.param vsupply=1\.62$} $deck] [regexp -line {^\.param release=1500n$} $deck] \
        [regexp -line {^\.csparam tstop=\{release \+ after\}$} $deck] [regexp -line {^\.param after=400n$} $deck] \
        [regexp -line {^\.param ramp=1000n$} $deck] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -all -line {^\.include .*/(delay_cell|tail_mirror|bias_cell|ring4)\.spice$} $deck] [regexp {\mm=} $deck]
} -result {1 1 1 1 1 1 4 0}

test bias-powerup-deck-release {the release defaults to 2 us} -body {
    regexp -line {^\.param release=2000n$} [::andelay::bias::powerup_deck tt_27c 36e-6 1.8]
} -result 1

test bias-powerup-deck-ramp {a slow power-up sets its ramp, release and a record 600 ns past release} -body {
    set deck [::andelay::bias::powerup_deck sf_0c 36.24e-6 1.62 22e-6 20e-6 600e-9]
    list [regexp -line {^\.param ramp=20000n$} $deck] [regexp -line {^\.param release=22000n$} $deck] \
        [regexp -line {^\.param after=600n$} $deck] \
        [regexp -line {^vdd vdd 0 dc \{vsupply\} pwl\(0 0 \{ramp\} \{vsupply\}\)$} $deck] \
        [regexp -line {^vhold hold 0 dc \{vsupply\} pwl\(0 0 \{ramp\} } $deck] [regexp -line {^tran .* uic$} $deck]
} -result {1 1 1 1 1 1}

test bias-powerup-deck-op {without a ramp every source starts at its final value and the transient from its .op} -body {
    set deck [::andelay::bias::powerup_deck sf_0c 36.24e-6 1.62 5e-9 0 600e-9]
    list [regexp -line {^vdd vdd 0 dc \{vsupply\}$} $deck] [regexp -line {^iref pref 0 dc \{ictl\}$} $deck] \
        [regexp -line {^vhold hold 0 dc \{vsupply\} pwl\(0 \{vsupply\} \{release\} } $deck] \
        [regexp -line {^vhold_b hold_b 0 dc 0 pwl\(0 0 \{release\} } $deck] \
        [regexp -line {^tran \$&tstep \$&tstop 0 \$&maxstep$} $deck] [regexp {uic} $deck] [regexp {\{ramp\}} $deck]
} -result {1 1 1 1 1 0 0}

test bias-deck-corner {an unknown corner fails before any run} -body {
    ::andelay::bias::step_deck nocorner 36e-6 0.37
} -returnCodes error -match glob -result {unknown corner 'nocorner'*}

# --- runs, with the pool stubbed

# the stub copies a case folder into every job's folder; a folder named in failing gets an error
proc stub_pool {source failing} {
    rename ::andelay::spice::pool_results ::andelay::spice::pool_kept
    proc ::andelay::spice::pool_results {jobs {workers 0}} [string map [list @source@ $source @failing@ $failing] {
        lmap {deck folder} $jobs {
            if {[file tail $folder] in {@failing@}} { list error "ngspice failed on $folder" 1.0 } else {
                file delete -force $folder
                file mkdir [file dirname $folder]
                file copy @source@ $folder
                list ok [::andelay::spice::slurp [file join $folder run.txt]] 2.5
            }
        }
    }]
}
proc unstub_pool {} {
    rename ::andelay::spice::pool_results {}
    rename ::andelay::spice::pool_kept ::andelay::spice::pool_results
}

test bias-run-step {run_step gives each corner its figures and seconds} -setup {
    stub_pool [case step_peak_first] {}
} -body {
    set runs [::andelay::bias::run_step {tt_27c ss_0c} [file join $scratch step]]
    list [dict keys $runs] [pick [dict get $runs ss_0c] {overshoot seconds}]
} -cleanup unstub_pool -result {{tt_27c ss_0c} {0.3 2.5}}

test bias-run-powerup {run_powerup reads each supply with its own Vsw, so the same swing starts at 1.62 V only} -setup {
    stub_pool [case powerup_started] {}
} -body {
    set runs [::andelay::bias::run_powerup tt_27c {1.62 1.98} [file join $scratch powerup]]
    list [dict keys [dict get $runs tt_27c]] [pick [dict get $runs tt_27c 1.62] {started cycles seconds}] \
        [pick [dict get $runs tt_27c 1.98] {vsw started cycles}]
} -cleanup unstub_pool -result {{1.62 1.98} {1 3 2.5} {1.39 0 30}}

test bias-run-starts {a ramp's case is released its wait after the ramp's end and read 500 ns past release} -setup {
    stub_pool [case powerup_late] {}
} -body {
    set runs [::andelay::bias::run_starts {{tt_27c 1.62 100 1e-6 1e-6} {tt_27c 1.98 low 1e-6 1e-6}} \
        [file join $scratch starts]]
    list [dict keys [dict get $runs tt_27c]] [pick [dict get $runs tt_27c 1.62_ramp1us_100] {started running cycles}]
} -cleanup unstub_pool -result {{1.62_ramp1us_100 1.98_ramp1us_low} {1 1 3}}

test bias-run-starts-short {a record that ends 499.5 ns after the release of a start case fails} -setup {
    stub_pool [case powerup_late_short] {}
} -body {
    ::andelay::bias::run_starts {{tt_27c 1.62 100 1e-6 1e-6}} [file join $scratch starts_short]
} -cleanup unstub_pool -returnCodes error -result {tt_27c 1.62_ramp1us_100: the record ends at 2499.5 ns, before release + 500 ns}

test bias-run-starts-release {the release is the ramp and its wait, or op_release from the .op, and the step may grow to 10 ns} -setup {
    set kept_jobs {}
    rename ::andelay::spice::pool_results ::andelay::spice::pool_kept
    proc ::andelay::spice::pool_results {jobs {workers 0}} {
        lappend ::kept_jobs {*}$jobs
        lmap {deck folder} $jobs { list error "not run" 1.0 }
    }
} -body {
    catch {::andelay::bias::run_starts {{sf_0c 1.62 100 20e-6 2e-6} {sf_0c 1.71 high 0 3e-6}} [file join $scratch none]}
    lmap {deck folder} $kept_jobs {
        list [file tail $folder] [lindex [regexp -inline -line {^\.param release=.*$} $deck] 0] \
            [lindex [regexp -inline -line {^\.param ictl=.*$} $deck] 0] \
            [lindex [regexp -inline -line {^\.param maxstep=.*$} $deck] 0]
    }
} -cleanup unstub_pool -result {{sf_0c_1.62_ramp20us_100 {.param release=22000n} {.param ictl=39.08u} {.param maxstep=10n}} {sf_0c_1.71_op_high {.param release=5n} {.param ictl=51.2u} {.param maxstep=10n}}}

test bias-case-current {the ends of the datasheet range, and the corner's own current for 100 MHz} -body {
    set prediction {sf_0c {ictl_100 3.62e-05}}
    set sizes {ictl_min 2.29e-05 ictl_max 5.12e-05}
    lmap current {low 100 high} { ::andelay::bias::case_current $prediction $sizes sf_0c $current }
} -result {2.29e-05 3.62e-05 5.12e-05}

test bias-case-current-unknown {a control current that is not low, 100 or high fails} -body {
    ::andelay::bias::case_current {} {ictl_min 2.29e-05 ictl_max 5.12e-05} sf_0c top
} -returnCodes error -result {control current 'top' is not low, 100 or high}

test bias-case-current-corner {the current for 100 MHz at a corner without predictions fails} -body {
    ::andelay::bias::case_current {sf_0c {ictl_100 3.62e-05}} {} nocorner 100
} -returnCodes error -result {the predictions have no corner nocorner}

test bias-case-label {a case is named by its supply, its ramp in us or op, and its current} -body {
    list [::andelay::bias::case_label 1.62 20e-6 100] [::andelay::bias::case_label 1.98 1e-6 low] \
        [::andelay::bias::case_label 1.71 0 high]
} -result {1.62_ramp20us_100 1.98_ramp1us_low 1.71_op_high}

test bias-matrix-starts {the matrix holds every supply, current and start at each corner, released 3 us after a ramp} -body {
    set cases [::andelay::bias::matrix_starts {sf_0c ss_0c}]
    list [llength $cases] [llength [lsearch -all -index 0 $cases ss_0c]] [lsort -unique [lmap case $cases {lindex $case 1}]] \
        [lsort -unique [lmap case $cases {lindex $case 2}]] [lsort -unique -real [lmap case $cases {lindex $case 3}]] \
        [lsort -unique [lmap case $cases {lindex $case 4}]]
} -result {72 36 {1.62 1.71 1.8 1.98} {100 high low} {0 1e-6 20e-6} 3e-6}

test bias-run-failures {a failed run and a run that can't be read fail the call, both listed} -setup {
    stub_pool [case step_missing] tt_0c_step
} -body {
    ::andelay::bias::run_step {tt_0c tt_85c} [file join $scratch failing]
} -cleanup unstub_pool -returnCodes error -match glob \
    -result "tt_0c: ngspice failed on */tt_0c_step\ntt_85c: ngspice wrote no table */step.txt"

test bias-run-corner {a corner without predictions fails before any run} -body {
    ::andelay::bias::run_step nocorner [file join $scratch none]
} -returnCodes error -result {the predictions have no corner nocorner}

# the .op of that copy lands in the state with no current, so vbn is judged against the
# equations' vbn at ff_85c. Recorded on the sizes of e11c931 the .op sits at 0.105 V, over the
# 0.05 V of this test, which must then stand as a row of signoff/pending
test bias-powerup-no-follower {without its start-up follower the bias cell at ff_85c and 1.62 V rests with no current} -body {
    set folder [fixture powerup_no_follower]
    set vbn_op [dict get [::andelay::spice::figures [log_of $folder] vbn_op] vbn_op]
    set expected [dict get [::andelay::bias::predictions] ff_85c vbn]
    set record [::andelay::spice::columns [file join $folder powerup.txt] $::andelay::bias::powerup_columns any]
    set run [::andelay::bias::powerup_figures $record $expected 1.62 2e-6]
    set listed [regexp -line {^andelay:bias_no_follower_op\s} [::andelay::spice::slurp [file join $root signoff pending]]]
    list [expr {($vbn_op < 0.05) != $listed}] [dict get $run settled] [dict get $run started]
} -result {1 0 0}

# --- the verdict rows, just inside and just past each limit

set predicted {tt_27c {overshoot 0.14 peak_time 30e-9 settle_time 80e-9} ss_0c {overshoot 0.14 peak_time 30e-9 settle_time 80e-9}}
proc verdict {rows where figure} {
    lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows $where] $figure] 5
}
proc step_of {overshoot {peak 30e-9}} { dict create overshoot $overshoot peak_time $peak settle_time 80e-9 }
proc start_of {settled cycles {started 1} {running 1}} {
    dict create settle_time 1.3e-6 settled $settled cycles $cycles started $started running $running
}

test bias-rows-overshoot {an overshoot of 24.9 % passes and of 25.1 % misses} -body {
    list [verdict [::andelay::bias::rows [dict create ss_0c [step_of 0.249]] {} $predicted] ss_0c overshoot] \
        [verdict [::andelay::bias::rows [dict create ss_0c [step_of 0.251]] {} $predicted] ss_0c overshoot]
} -result {pass MISS}

test bias-rows-hand {the equations' overshoot within 5 points and peak time within a factor of 1.4, both senses} -body {
    set found {}
    foreach overshoot {0.189 0.191 0.091 0.089} {
        lappend found [verdict [::andelay::bias::rows [dict create tt_27c [step_of $overshoot]] {} $predicted] tt_27c hand_overshoot]
    }
    foreach peak {41.9e-9 42.1e-9 21.5e-9 21.3e-9} {
        lappend found [verdict [::andelay::bias::rows [dict create tt_27c [step_of 0.14 $peak]] {} $predicted] tt_27c hand_peak_time]
    }
    set found
} -result {pass MISS pass MISS pass MISS pass MISS}

test bias-rows-hand-corner {the hand comparison is made at tt_27c only} -body {
    llength [lsearch -all -index 1 [::andelay::bias::rows [dict create ss_0c [step_of 0.9]] {} $predicted] hand_*]
} -result 0

test bias-rows-start {full swing in 20 periods passes, in 21 misses, and a ring that never starts misses} -body {
    set found {}
    foreach {cycles started} {20 1 21 1 3 0} {
        lappend found [verdict [::andelay::bias::rows {} [dict create ss_0c [dict create 1.62 [start_of 1 $cycles $started]]] \
            $predicted] ss_0c_1.62 start_cycles]
    }
    set found
} -result {pass MISS MISS}

test bias-rows-running {a ring that starts and then stops before the end of the record misses} -body {
    verdict [::andelay::bias::rows {} [dict create ss_0c [dict create 1.62 [start_of 1 1 1 0]]] $predicted] ss_0c_1.62 start_cycles
} -result MISS

# a ring released at 2 us with full swing for its first 10 periods, then a swing that has died
test bias-powerup-dies {a record whose swing dies after release has started but is not running} -body {
    set record {time {} d {} vbn {} vbp {}}
    for {set index 0} {$index <= 2400} {incr index} {
        set t [expr {$index * 1e-9}]
        set amplitude [expr {$t < 2e-6 ? 0.0 : ($t < 2.1e-6 ? 1.0 : 0.05)}]
        dict lappend record time $t
        dict lappend record d [expr {$amplitude * sin(2 * acos(-1) * 1e8 * ($t - 2e-6) - 0.3)}]
        dict lappend record vbn 0.6
        dict lappend record vbp 0.8
    }
    set run [::andelay::bias::powerup_figures $record 0.6 1.8 2e-6]
    list [dict get $run started] [dict get $run running]
} -result {1 0}

# released at 2 us with full swing for 10 periods, then `amplitude` times Vsw of 1 V each way
proc fading {amplitude} {
    set record {time {} d {} vbn {} vbp {}}
    for {set index 0} {$index <= 24000} {incr index} {
        set t [expr {$index * 0.1e-9}]
        set level [expr {$t < 2e-6 ? 0.0 : ($t < 2.1e-6 ? 1.0 : $amplitude)}]
        dict lappend record time $t
        dict lappend record d [expr {$level * sin(2 * acos(-1) * 1e8 * ($t - 2e-6) - 0.3)}]
        dict lappend record vbn 0.6
        dict lappend record vbp 0.8
    }
    return $record
}

test bias-powerup-running-limit {a last period of 79.9 % of 2 Vsw peak to peak is not running, 80.1 % is} -body {
    lmap amplitude {0.799 0.801} { dict get [::andelay::bias::powerup_figures [fading $amplitude] 0.6 1.8 2e-6] running }
} -result {0 1}

test bias-rows-settled {vbn not settled before the release misses, under its own key} -body {
    set rows [::andelay::bias::rows {} [dict create ff_85c [dict create 1.98 [start_of 0 1]]] $predicted]
    list [verdict $rows ff_85c_1.98 vbn_settled] [::andelay::bias::key [lindex $rows 0]]
} -result {MISS andelay:bias_vbn_settled_ff_85c_1.98}

test bias-rows-no-prediction {a step run at a corner the predictions lack fails} -body {
    ::andelay::bias::rows [dict create ff_0c [step_of 0.1]] {} $predicted
} -returnCodes error -result {the predictions have no overshoot at ff_0c}

file delete -force $scratch
cleanupTests
