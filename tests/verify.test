package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::verify

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
proc case {args} { file join $::here cases {*}$args }
proc fixture {args} { file join $::here fixtures verify {*}$args }
set scratch [file join [temporaryDirectory] andelay-verify-[pid]]
file mkdir $scratch

proc recorded {folder {ictl 36e-6}} {
    ::andelay::verify::read_run $folder [::andelay::spice::slurp [file join $folder run.txt]] tt_27c $ictl
}

# --- the recorded runs and the oscillation rule

# the core current and the tail margin of a run, checked against the record itself: the supply
# column averaged over the measured periods plus ictl within 1 %, and the least tail voltage
# there less vdsat_tail from the log within 1 mV; {core_ok margin_ok}
proc running_check {run folder ictl} {
    set channel [open [file join $folder record.txt]]
    gets $channel header
    set time {}
    set idd {}
    set tail {}
    while {[gets $channel line] >= 0} {
        lassign $line t - - v i
        lappend time $t
        lappend tail $v
        lappend idd $i
    }
    close $channel
    set first [dict get $run first]
    set last [dict get $run last]
    set sum 0.0
    set count 0
    set least Inf
    foreach t $time i $idd v $tail {
        if {$t < $first || $t > $last} continue
        set sum [expr {$sum + $i}]
        incr count
        set least [expr {min($least, $v)}]
    }
    regexp -line {^vdsat_tail = (\S+)} [::andelay::spice::slurp [file join $folder run.txt]] -> vdsat
    set core [expr {$sum / $count + $ictl}]
    list [expr {abs([dict get $run core] / $core - 1) <= 0.01}] \
        [expr {abs([dict get $run margin] - ($least - $vdsat)) <= 1e-3}]
}

test verify-running {a running ring: frequency over its last 10 periods, core current and tail margin from its record} -body {
    set run [recorded [fixture running]]
    list [dict get $run oscillates] [expr {abs([dict get $run f] / 116.7e6 - 1) < 0.01}] \
        [expr {[dict get $run swing] >= 0.8 * 2 * [dict get $run vsw]}] \
        {*}[running_check $run [fixture running] 36e-6]
} -result {1 1 1 1 1}

# tests/faults/verify_core_from_tail.patch, a deliberate test bug, on a copy of lib/
test verify-running-patched {a copy that averages the tail voltage for the core current fails the check} -body {
    set copy [file join $scratch patched]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root lib] [file join $copy lib]
    exec patch -s -p1 -d $copy -i [file join $here faults verify_core_from_tail.patch]
    set child [interp create]
    # a new interpreter has the default auto_path, without the product's lib/
    $child eval [list lappend ::auto_path [file join $copy lib]]
    $child eval {package require andelay::verify}
    set folder [fixture running]
    set run [$child eval [list ::andelay::verify::read_run $folder \
        [::andelay::spice::slurp [file join $folder run.txt]] tt_27c 36e-6 1.8]]
    interp delete $child
    list [format %.2f [dict get $run core]] {*}[running_check $run $folder 36e-6]
} -result {0.66 0 1}

test verify-dead {a ring held for the whole record prints 0 MHz and the record length} -body {
    set run [recorded [fixture held]]
    list [dict get $run f] [dict get $run why]
} -result {0.0 {0 rising crossings in a record of 60.0 ns}}

test verify-starved {a ring starved of current dies within its first periods} -body {
    set run [recorded [fixture starved] 2e-6]
    list [dict get $run f] [string match {* rising crossings in a record of 400.0 ns} [dict get $run why]]
} -result {0.0 1}

test verify-decaying {a swing that fades over the last 10 periods prints 0 MHz} -body {
    set run [recorded [case verify_decaying]]
    list [dict get $run f] [string match {decaying, *} [dict get $run why]]
} -result {0.0 1}

proc copy_run {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [fixture running] $folder
    return $folder
}

test verify-truncated {a record cut to one row fails} -body {
    set folder [copy_run truncated]
    set path [file join $folder record.txt]
    set lines [split [::andelay::spice::slurp $path] \n]
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 1] \n]
    close $channel
    recorded $folder
} -returnCodes error -match glob -result {table */record.txt has 1 rows}

test verify-garbled {a record with text for a number fails} -body {
    set folder [copy_run garbled]
    set path [file join $folder record.txt]
    set text [::andelay::spice::slurp $path]
    set channel [open $path w]
    puts -nonewline $channel [regsub {(\n\s*\S+\s+)\S+} $text {\1x}]
    close $channel
    recorded $folder
} -returnCodes error -match glob -result {table */record.txt: row 1 has no number in d: 'x'}

test verify-log-cut {a log without the .op figures fails} -body {
    set folder [copy_run cut]
    set path [file join $folder run.txt]
    set text [::andelay::spice::slurp $path]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [string first "idd_op =" $text]-1]
    close $channel
    recorded $folder
} -returnCodes error -result {figure idd_op is missing from the output}

test verify-missing {a run without its record fails} -body {
    set folder [copy_run missing]
    file delete [file join $folder record.txt]
    recorded $folder
} -returnCodes error -match glob -result {ngspice wrote no table */record.txt}

test verify-crossings {rising and falling zero crossings by linear interpolation} -body {
    list [::andelay::verify::crossings {0 1 2 3 4} {-1 1 -1 1 -1}] [::andelay::verify::crossings {0 1 2 3 4} {-1 1 -1 1 -1} fall]
} -result {{0.5 2.5} {1.5 3.5}}

# --- the search

test verify-next-one {from one run the current scales with the frequency} -body {
    ::andelay::verify::next_current [list {ictl 40e-6 f 120e6}] 100e6
} -result 3.3333333333333335e-5

test verify-next-two {from two runs the log-log line through them} -body {
    # f = 2.5e12 ictl, slope 1; the nearer run to 100 MHz is kept first
    format %.4e [::andelay::verify::next_current [list {ictl 40e-6 f 100e6} {ictl 20e-6 f 50e6}] 120e6]
} -result 4.8000e-05

test verify-next-dead {with no run oscillating the search has nothing to go on} -body {
    ::andelay::verify::next_current [list {ictl 40e-6 f 0.0}] 100e6
} -returnCodes error -result {no run oscillated, so the search has nothing to go on}

test verify-search-count {the search stops after four runs of a corner, even off target} -setup {
    rename ::andelay::spice::pool_results ::andelay::spice::pool_kept
    rename ::andelay::verify::read_run ::andelay::verify::read_kept
    # a ring whose frequency never moves: every step misses, and the count must end the search
    proc ::andelay::spice::pool_results {jobs} { lmap {deck folder} $jobs { list ok "" 0.0 } }
    proc ::andelay::verify::read_run {folder log corner ictl} {
        dict create f 90e6 oscillates 1 ictl $ictl core 1e-4 margin 0.1
    }
} -body {
    lassign [::andelay::verify::run tt_0c \
        [dict create tt_0c {f_min 60e6 f_max 130e6 ictl_100 30e-6}] {ictl_min 20e-6 ictl_max 50e-6} $scratch] runs count
    list $count [lsort [dict keys [dict get $runs tt_0c]]]
} -cleanup {
    rename ::andelay::spice::pool_results {}
    rename ::andelay::verify::read_run {}
    rename ::andelay::spice::pool_kept ::andelay::spice::pool_results
    rename ::andelay::verify::read_kept ::andelay::verify::read_run
} -result {6 {f_max f_min search1 search2 search3 search4}}

# --- errors, verdicts and keys

test verify-error-sign {the error is simulated over predicted less one, so a fast ring is positive} -body {
    list [format %+.3f [lindex [::andelay::verify::compare tt_0c frequency 100e6 118e6 0.15] 4]] \
        [format %+.3f [lindex [::andelay::verify::compare tt_0c current 1e-3 0.86e-3 0.15] 4]] \
        [lindex [::andelay::verify::compare tt_0c frequency 100e6 118e6 0.15] 6] \
        [lindex [::andelay::verify::compare tt_0c current 1e-3 0.86e-3 0.15] 6]
} -result {+0.180 -0.140 MISS pass}

test verify-error-edge {just inside and just past 15 %} -body {
    list [lindex [::andelay::verify::compare tt_0c f 100 114.9 0.15] 6] [lindex [::andelay::verify::compare tt_0c f 100 115.1 0.15] 6] \
        [lindex [::andelay::verify::compare tt_0c f 100 85.1 0.15] 6] [lindex [::andelay::verify::compare tt_0c f 100 84.9 0.15] 6]
} -result {pass MISS pass MISS}

test verify-dead-row {a step that never oscillated is a miss} -body {
    lindex [::andelay::verify::compare tt_0c f_min 60e6 0.0 0.15] 6
} -result MISS

test verify-keys {pending keys of a missed row} -body {
    list [::andelay::verify::key {ss_0c frequency}] [::andelay::verify::key {tt_85c spec:f_low}]
} -result {andelay:verify_frequency_ss_0c andelay:verify_f_low_tt_85c}

test verify-spec-limits {the locked limits of the rows that verify holds} -body {
    set spec [::andelay::verify::spec_limits [file join $root signoff ring.limits.toml]]
    list [dict get $spec f_low] [dict get $spec f_high] [lrange [dict get $spec core_current] 0 1] \
        [dict get $spec core_current corners] [dict get $spec pushing]
} -result {{max 80} {min 120} {max 0.8} {tt_0c tt_85c} {max 8}}

test verify-spec-missing {limits without one of the rows fail} -body {
    set path [file join $scratch limits.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"f_low\"\nmax = 80"
    close $channel
    ::andelay::verify::spec_limits $path
} -returnCodes error -match glob -result {limits * have no spec row f_high}

# --- the spec rows of verify::rows just past each limit, the corner filter and a dead ring

set spec [::andelay::verify::spec_limits [file join $root signoff ring.limits.toml]]
set predicted {f_min 70e6 f_max 130e6 current 0.3e-3 ictl_100 30e-6 margin 0.2}

# the runs of one corner: both ends of the range and one search run at 100 MHz
proc one_corner {f_min f_max core} {
    dict create \
        f_min [dict create f $f_min oscillates [expr {$f_min > 0}]] \
        f_max [dict create f $f_max oscillates [expr {$f_max > 0}]] \
        search1 [dict create f 100e6 oscillates 1 core $core ictl 30e-6 margin 0.2]
}

proc spec_verdict {corner runs name} {
    set rows [::andelay::verify::rows [dict create $corner $runs] [dict create $corner $::predicted] $::spec]
    set row [lsearch -inline -index 1 $rows spec:$name]
    expr {$row eq "" ? "none" : [lindex $row 6]}
}

test verify-spec-f-low {the bottom of the range at 79.9 MHz passes and at 80.1 MHz misses} -body {
    list [spec_verdict tt_0c [one_corner 79.9e6 130e6 0.3e-3] f_low] [spec_verdict tt_0c [one_corner 80.1e6 130e6 0.3e-3] f_low]
} -result {pass MISS}

test verify-spec-f-high {the top of the range at 120.1 MHz passes and at 119.9 MHz misses} -body {
    list [spec_verdict tt_0c [one_corner 70e6 120.1e6 0.3e-3] f_high] [spec_verdict tt_0c [one_corner 70e6 119.9e6 0.3e-3] f_high]
} -result {pass MISS}

test verify-spec-current {a core current of 0.799 mA passes and of 0.801 mA misses} -body {
    list [spec_verdict tt_85c [one_corner 70e6 130e6 0.799e-3] core_current] \
        [spec_verdict tt_85c [one_corner 70e6 130e6 0.801e-3] core_current]
} -result {pass MISS}

test verify-spec-corners {the core current row holds at tt only, so ss_0c has none even at 0.9 mA} -body {
    list [spec_verdict ss_0c [one_corner 70e6 130e6 0.9e-3] core_current] [spec_verdict tt_0c [one_corner 70e6 130e6 0.9e-3] core_current]
} -result {none MISS}

test verify-spec-dead {a bottom of the range that never oscillated misses f_low, under its own key} -body {
    set rows [::andelay::verify::rows [dict create tt_85c [one_corner 0.0 130e6 0.3e-3]] [dict create tt_85c $predicted] $spec]
    lmap row [lsearch -all -inline -index 6 $rows MISS] { ::andelay::verify::key $row }
} -result {andelay:verify_dead_f_min_tt_85c andelay:verify_dead_f_low_tt_85c}

test verify-key-margin {a negative tail margin is a miss of the margin, not a dead ring} -body {
    ::andelay::verify::key {ss_0c tail_margin 0.2 -0.01 {} 0.0 MISS}
} -result andelay:verify_tail_margin_ss_0c

# bin/andelay verify with the pool and the reading stubbed: tt_85c dead at the bottom of the range
test verify-command-dead {make verify fails on a ring that does not run at the bottom of the range} -body {
    set status [catch {exec tclsh [case verify_stubbed.tcl] [file join $scratch stubbed] \
        [file join $root signoff pending]} output]
    list $status [regexp -line {^misses not in .*pending: (.*)$} $output -> unlisted] $unlisted
} -result {1 1 {andelay:verify_dead_f_low_tt_85c, andelay:verify_dead_f_min_tt_85c}}

# --- the search when corners reach the target at different steps

test verify-search-two-corners {tt_0c meets 100 MHz at its first run and ss_0c needs three} -setup {
    rename ::andelay::spice::pool_results ::andelay::spice::pool_kept
    rename ::andelay::verify::read_run ::andelay::verify::read_kept
    proc ::andelay::spice::pool_results {jobs} { lmap {deck folder} $jobs { list ok "" 0.0 } }
    # the frequency of each run by its folder's name
    proc ::andelay::verify::read_run {folder log corner ictl} {
        set f [dict get {tt_0c_f_min 60e6 tt_0c_f_max 130e6 tt_0c_search1 100e6
            ss_0c_f_min 55e6 ss_0c_f_max 125e6 ss_0c_search1 80e6 ss_0c_search2 95e6 ss_0c_search3 100.2e6} [file tail $folder]]
        dict create f $f oscillates 1 ictl $ictl core 1e-4 margin 0.1
    }
} -body {
    set prediction [dict create tt_0c {f_min 60e6 f_max 130e6 ictl_100 30e-6} ss_0c {f_min 55e6 f_max 125e6 ictl_100 32e-6}]
    lassign [::andelay::verify::run {tt_0c ss_0c} $prediction {ictl_min 20e-6 ictl_max 50e-6} $scratch] runs count
    list $count [lsort [dict keys [dict get $runs tt_0c]]] [lsort [dict keys [dict get $runs ss_0c]]] \
        [dict get [::andelay::verify::final [dict get $runs ss_0c]] f]
} -cleanup {
    rename ::andelay::spice::pool_results {}
    rename ::andelay::verify::read_run {}
    rename ::andelay::spice::pool_kept ::andelay::spice::pool_results
    rename ::andelay::verify::read_kept ::andelay::verify::read_run
} -result {8 {f_max f_min search1} {f_max f_min search1 search2 search3} 100.2e6}

# --- the pushing deck

test verify-pushing-deck {the deck steps the supply through the five supplies in one pwl} -body {
    set deck [::andelay::verify::pushing_deck tt_27c 30e-6 100e6]
    regexp -line {^vdd vdd 0 pwl\((.*)\)$} $deck -> points
    list [lsort -unique -real [lmap {t v} $points {set v}]] [regexp -line {^vdd vdd 0 \{vdd\}} $deck]
} -result {{1.62 1.71 1.8 1.89 1.98} 0}

test verify-pushing-deck-start {the staircase begins at 1.62 V and holds it to the end of the first step} -body {
    set deck [::andelay::verify::pushing_deck tt_27c 30e-6 100e6]
    regexp -line {^vdd vdd 0 pwl\((.*)\)$} $deck -> points
    list [lrange $points 0 1] [lindex $points 3] [regexp -line {^\.param vdd=1\.62$} $deck]
} -result {{0 1.62} 1.62 1}

test verify-pushing-deck-hold {hold_b follows the staircase once released, so the hold's pfets stay off at 1.98 V} -body {
    set deck [::andelay::verify::pushing_deck tt_27c 30e-6 100e6]
    list [regexp -all -line {^vhold_b } $deck] \
        [regexp -line {^vhold_b vdd hold_b dc 0 pwl\(0 \{vdd\} \{hold_end\} \{vdd\} \{hold_end \+ 0\.1n\} 0\)$} $deck]
} -result {1 1}

test verify-pushing-deck-line {a bench whose supply line differs fails, rather than run every step at one supply} -setup {
    rename ::andelay::verify::deck ::andelay::verify::deck_kept
    proc ::andelay::verify::deck {args} {
        string map [list "vdd vdd 0 {vdd}" "vdd vdd 0 dc {vdd}"] [::andelay::verify::deck_kept {*}$args]
    }
} -body {
    ::andelay::verify::pushing_deck tt_27c 30e-6 100e6
} -cleanup {
    rename ::andelay::verify::deck {}
    rename ::andelay::verify::deck_kept ::andelay::verify::deck
} -returnCodes error -result {the bench has 0 lines 'vdd vdd 0 {vdd}', not one}

# --- pushing from a recorded staircase is not in CI; its arithmetic is

# five steps of 50 periods at 1.00, 1.01, 1.02, 1.03 and 1.05 times 100 MHz, d a square wave of
# amplitude `amplitude` times Vsw (vbp 1.0 V under each step's supply) in the steps of `scaled`
# and of Vsw in the others
proc staircase {{amplitude 1.0} {scaled {}}} {
    set record {time {} d {} vbp {}}
    set step [expr {50 / 100e6}]
    foreach scale {1.00 1.01 1.02 1.03 1.05} index {0 1 2 3 4} supply $::andelay::equations::supplies {
        set period [expr {1.0 / (100e6 * $scale)}]
        set start [expr {20e-9 + $index * $step}]
        set level [expr {$index in $scaled ? $amplitude : 1.0}]
        for {set t [expr {$start + $period / 4}]} {$t < $start + $step} {set t [expr {$t + $period / 2}]} {
            dict lappend record time $t
            dict lappend record d [expr {int(($t - $start) / ($period / 2)) % 2 ? $level : -$level}]
            dict lappend record vbp [expr {$supply - 1.0}]
        }
    }
    return $record
}

test verify-pushing-figures {pushing is the largest neighbouring step per volt over f at 1.8 V} -body {
    lassign [::andelay::verify::pushing_figures [staircase] 100e6] push - dead
    list [format %.1f $push] $dead
} -result {21.8 {}}

# 80 % of 2 Vsw is the rule: a step at 0.79 of the swing is dead, one at 0.81 runs
test verify-pushing-dead-step {a step whose swing is under 80 % of 2 Vsw has no frequency, and pushing none} -body {
    lassign [::andelay::verify::pushing_figures [staircase 0.79 {0}] 100e6] push frequencies dead
    list $push [lindex $frequencies 0] $dead
} -result {0.0 0.0 1.62}

test verify-pushing-live-step {a step at 81 % of 2 Vsw runs} -body {
    lassign [::andelay::verify::pushing_figures [staircase 0.81 {0}] 100e6] push - dead
    list [format %.1f $push] $dead
} -result {21.8 {}}

test verify-pushing-dead-key {a pushing run with a dead step has its own key} -body {
    ::andelay::verify::key {tt_0c spec:pushing 11.7 0.0 "" "max 8" MISS}
} -result andelay:verify_dead_pushing_tt_0c

# the run of 2026-12-25 at sf 0 C pushed -12.9 %/V, and the key took it for a dead ring
test verify-pushing-falling-key {pushing that falls with VDD keeps the key of a running ring, in both senses} -body {
    list [::andelay::verify::key {sf_0c spec:pushing -17.4 -12.929 -0.258 "max 8" MISS}] \
        [::andelay::verify::key {sf_0c spec:pushing 12.0 12.929 0.08 "max 8" MISS}] \
        [::andelay::verify::key {sf_0c frequency 1e8 -1.0 -2.0 0.15 MISS}]
} -result {andelay:verify_pushing_sf_0c andelay:verify_pushing_sf_0c andelay:verify_dead_frequency_sf_0c}

# --- the regulated tail current over the supply, equations against ngspice at tt 27 C

# the record ends 158 ns after the hold's release, inside the bias loop's settling, so the held
# state shows through; a listed miss is expected to miss, so the case fails when it passes again
test verify-tail-current-supply {stage 4's tail current changes with VDD as the equations predict, within 1 %/V, or the miss is listed} -body {
    set prediction [dict get [::andelay::ring::read_predictions [file join $root data size prediction.csv]] tt_27c]
    set ictl [dict get $prediction ictl_100]
    set jobs {}
    foreach vdd {1.62 1.98} {
        lappend jobs [::andelay::verify::tail_deck tt_27c $ictl $vdd 160e-9] [file join $scratch tail_$vdd]
    }
    set simulated {}
    foreach result [::andelay::spice::pool_results $jobs] vdd {1.62 1.98} {
        lassign $result status log
        if {$status ne "ok"} { error "ngspice at $vdd V: $log" }
        set record [::andelay::spice::columns [file join $scratch tail_$vdd record.txt] {time d vbp tail idd itail} any]
        lappend simulated [::andelay::verify::tail_current $record]
    }
    set fits [::andelay::equations::load_fits [file join $root data fits]]
    set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
    set predicted [lmap vdd {1.62 1.98} {
        dict get [::andelay::equations::point [::andelay::equations::context $fits tt_27c $vdd] $design $ictl] iss
    }]
    set slope [list apply {{pair} { expr {([lindex $pair 1] / [lindex $pair 0] - 1.0) / 0.36 * 100.0} }}]
    set difference [expr {[{*}$slope $simulated] - [{*}$slope $predicted]}]
    puts [format "tail current over 1.62 to 1.98 V at tt_27c: %+.2f %%/V simulated, %+.2f %%/V predicted" \
        [{*}$slope $simulated] [{*}$slope $predicted]]
    set listed [regexp -line {^andelay:verify_tail_current_supply\s} [::andelay::spice::slurp [file join $root signoff pending]]]
    expr {(abs($difference) <= 1.0) != $listed}
} -result 1

test verify-tail-current-short {a record with fewer than 11 rising crossings has no tail current} -body {
    ::andelay::verify::tail_current {time {0 1 2 3} d {-1 1 -1 1} itail {1 1 1 1}}
} -returnCodes error -result {2 rising crossings, not 11}

test verify-tail-deck-line {a bench without the lines the tail deck extends fails} -setup {
    rename ::andelay::verify::deck ::andelay::verify::deck_kept
    proc ::andelay::verify::deck {args} {
        string map [list "wrdata record.txt d vbp tail idd" "wrdata record.txt d vbp tail"] [::andelay::verify::deck_kept {*}$args]
    }
} -body {
    ::andelay::verify::tail_deck tt_27c 30e-6 1.62 100e-9
} -cleanup {
    rename ::andelay::verify::deck {}
    rename ::andelay::verify::deck_kept ::andelay::verify::deck
} -returnCodes error -result {the bench has 0 lines 'wrdata record.txt d vbp tail idd', not one}

# --- the corners

test verify-unknown-corner {a corner missing from data/corners.csv fails before any run} -body {
    set status [catch {exec tclsh [file join $root bin andelay] verify -corners nocorner -dir [file join $scratch none]} output]
    list $status [string match "*unknown corner 'nocorner'*" $output] [file exists [file join $scratch none]]
} -result {1 1 0}

file delete -force $scratch
test verify-from-without-tag {a further design's folder without its tag, or a tag without a folder, fails} -body {
    set results {}
    foreach args [list [list -from [file join $scratch nowhere]] [list -tag wide]] {
        set status [catch {exec tclsh [file join $root bin andelay] verify -corners tt_0c -dir [file join $scratch from] {*}$args} output options]
        lappend results [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] [lindex [split [string trim $output] \n] 0]
    }
    set results
} -result {2 {andelay: -from and -tag go together} 2 {andelay: -from and -tag go together}}

test verify-tag-key {a further design's miss carries its tag in the pending key, a spec row is not judged for it} -body {
    set ::andelay::verify::tag long
    try {
        set key [::andelay::verify::key {ff_85c current 0.8e-3 0.97e-3 0.21 0.15 MISS}]
    } finally {
        set ::andelay::verify::tag ""
    }
    list $key [::andelay::verify::key {ff_85c current 0.8e-3 0.97e-3 0.21 0.15 MISS}]
} -result {andelay:verify_long_current_ff_85c andelay:verify_current_ff_85c}

cleanupTests
