package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::equations
package require andelay::netlist
package require andelay::transition
package require andelay::jitter

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
proc case {name} { file join $::here cases $name }

set fits [::andelay::equations::load_fits [file join $root data fits]]
set context [::andelay::equations::context $fits tt_27c 1.8]
proc relative {a b} { expr {abs($a - $b) / abs($b)} }

# a stage of tables only: no pair current and no gate capacitance (beta, cox and cov zero), a
# constant load current and output capacitance, no tail current; so each output is a linear
# capacitor charged by a constant current
proc linear_stage {current capacitance} {
    set row [dict create vt0 0.5 gamma 0.5 phi2 0.7 eta 0.0 n 1.3 beta 0.0 lambda 0.0 theta 0.0 cox 0.0 cov 0.0]
    set flat [list apply {{value v} { return $value }}]
    return [dict create vdd 1.8 vbp 0.7 celsius 27 pair $row fingers 4 isolated 0 \
        load_current [::andelay::transition::table 0.0 2.0 [list {*}$flat $current]] \
        output [::andelay::transition::table 0.0 2.0 [list {*}$flat $capacitance]] \
        tail_current [::andelay::transition::table 0.0 2.0 [list {*}$flat 0.0]] \
        tail_node [::andelay::transition::table 0.0 2.0 [list {*}$flat 1e-13]]]
}

# a drive held still: inputs, next stage and slopes constant over 2 * samples + 1 half steps
proc still_drive {} {
    lrepeat [expr {2 * $::andelay::transition::samples + 1}] {0.0 0.0 1.3 0.0 0.0 0.0 0.0 0.0 0.0 0.0}
}

# --- the integration against hand calculations

# 20 uA into 50 fF from 0.3 V, over 4 ns, reaches the 1.3 V of the held tail node after C V / I = 2.5 ns
test transition-linear-hand {a linear capacitor charged by a constant current crosses after C V / I, within 1 %} -body {
    set stage [linear_stage 20e-6 50e-15]
    set waves [::andelay::transition::integrate $stage 0.0 [still_drive] 4e-9 {0.3 0.3 1.3}]
    set t [::andelay::transition::crossing $waves 4e-9 0 2]
    expr {[relative $t 2.5e-9] < 0.01}
} -result 1

test transition-linear-extra {20 fF more on the outputs lengthens the crossing to C V / I with 70 fF} -body {
    set stage [linear_stage 20e-6 50e-15]
    set waves [::andelay::transition::integrate $stage 20e-15 [still_drive] 5e-9 {0.3 0.3 1.3}]
    expr {[relative [::andelay::transition::crossing $waves 5e-9 0 2] 3.5e-9] < 0.01}
} -result 1

test transition-linear-split {splitting each step in four gives the same crossing within 0.1 %} -body {
    set stage [linear_stage 20e-6 50e-15]
    set one [::andelay::transition::integrate $stage 0.0 [still_drive] 4e-9 {0.3 0.3 1.3} 1]
    set four [::andelay::transition::integrate $stage 0.0 [still_drive] 4e-9 {0.3 0.3 1.3} 4]
    expr {[relative [::andelay::transition::crossing $four 4e-9 0 2] [::andelay::transition::crossing $one 4e-9 0 2]] < 1e-3}
} -result 1

test transition-no-crossing {a half period in which the outputs never cross fails} -body {
    set stage [linear_stage 0.0 50e-15]
    set waves [::andelay::transition::integrate $stage 0.0 [still_drive] 5e-9 {0.3 0.3 1.3}]
    ::andelay::transition::crossing $waves 5e-9 0 2
} -returnCodes error -result {0 crossings of the outputs in the half period, not one}

test transition-outside-table {a node that leaves the tables fails} -body {
    ::andelay::transition::lookup [::andelay::transition::table 0.0 1.0 {apply {{v} {expr {$v}}}}] 1.2
} -returnCodes error -match glob -result {1.200 V lies outside the table*}

test transition-lookup-hand {the table interpolates linearly} -body {
    set table [::andelay::transition::table 0.0 1.0 {apply {{v} {expr {$v * $v}}}}]
    # 0.51 V lies between 0.50 and 0.52, whose squares are 0.25 and 0.2704
    expr {abs([::andelay::transition::lookup $table 0.51] - 0.2602) < 1e-12}
} -result 1

# Anderson's mixing of two passes of a linear map x -> 0.5 - 0.8 x lands on its fixed point 0.5 / 1.8
test transition-mix-linear {two passes of a linear map mix to its fixed point} -body {
    set step [list apply {{x} { expr {0.5 - 0.8 * $x - $x} }}]
    set history [list [list {0.0} [list [{*}$step 0.0]]] [list {0.5} [list [{*}$step 0.5]]]]
    set next [lindex [::andelay::transition::mix $history] 0]
    expr {abs($next - 0.5 / 1.8) < 1e-12}
} -result 1

test transition-mix-first {with one pass the mixing takes that pass's step} -body {
    ::andelay::transition::mix [list [list {1.0 2.0} {0.5 -0.5}]]
} -result {1.5 1.5}

# --- each capacitance's change with voltage, sign and size

test transition-junction-falls {a junction's capacitance falls as its reverse voltage rises, nfet and pfet} -body {
    set n [dict get $context cv nfet 1]
    set p [dict get $context cv pfet 0.35]
    list [expr {[::andelay::transition::clamped $n cj 0.2] > [::andelay::transition::clamped $n cj 1.5]}] \
        [expr {[::andelay::transition::clamped $p cj 0.2] > [::andelay::transition::clamped $p cj 1.5]}]
} -result {1 1}

test transition-junction-held {a junction outside the tables is held at their ends} -body {
    set n [dict get $context cv nfet 1]
    list [expr {[::andelay::transition::clamped $n cj -0.1] == [::andelay::transition::clamped $n cj 0.0]}] \
        [expr {[::andelay::transition::clamped $n cj 2.2] == [::andelay::transition::clamped $n cj 2.0]}]
} -result {1 1}

# the gate of the next stage's pair: off (0.2 V over its source) it is overlap and depletion, on
# (1.0 V) the channel adds at least 0.3 of its oxide; in triode (drain at the source) the drain side gets half the
# channel, in saturation (drain 1 V up) only the overlap
test transition-next-gate {the next pair's gate grows as it turns on, and its drain part falls into saturation} -body {
    set row [::andelay::equations::row $context nfet 1]
    lassign [::andelay::transition::nfet $row 27 4 0.7 1.2 0.5] - off_s off_d off_b
    lassign [::andelay::transition::nfet $row 27 4 1.5 1.2 0.5] - on_s on_d on_b
    lassign [::andelay::transition::nfet $row 27 4 1.5 0.5 0.5] - triode_s triode_d
    set oxide [expr {4 * [dict get $row cox]}]
    list [expr {$on_s + $on_d + $on_b > $off_s + $off_d + $off_b + 0.3 * $oxide}] \
        [expr {$triode_d > $on_d + 0.3 * $oxide}] [expr {$on_d < 4 * [dict get $row cov] * 1.1}] \
        [expr {$triode_s + $triode_d < $oxide + 8 * [dict get $row cov] + 1e-18}]
} -result {1 1 1 1}

test transition-nfet-reversed {with the drain below the source the current turns and the terminals swap} -body {
    set row [::andelay::equations::row $context nfet 1]
    lassign [::andelay::transition::nfet $row 27 4 1.5 0.9 0.5] forward fs fd
    lassign [::andelay::transition::nfet $row 27 4 1.5 0.5 0.9] reverse rs rd
    list [expr {$reverse < 0}] [expr {[relative [expr {-$reverse}] $forward] < 1e-12}] [expr {$rs == $fd && $rd == $fs}]
} -result {1 1 1}

test transition-load-current {the symmetric load carries nothing at vdd, and more the lower the output} -body {
    set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
    set levels [::andelay::equations::levels $context $design 15e-6]
    set stage [::andelay::transition::stage $context $design $levels]
    set table [dict get $stage load_current]
    list [expr {abs([::andelay::transition::lookup $table 1.8]) < 1e-9}] \
        [expr {[::andelay::transition::lookup $table 1.0] > [::andelay::transition::lookup $table 1.5]}] \
        [expr {[::andelay::transition::lookup $table 1.9] < 0}]
} -result {1 1 1}

# --- the fixed point

test transition-ring-settles {the committed ring at tt 27 C settles, its outputs cross between their levels} -body {
    set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
    set point [::andelay::equations::point $context $design 15e-6]
    dict with point {}
    list [expr {$low < $vx && $vx < $high}] [expr {$high <= 1.85 && $low > $vbp - 0.1}] [expr {$delay_last > $delay}] \
        [expr {$tail > 0 && $tail < $vx}]
} -result {1 1 1 1}

test transition-ring-unsettled {a fixed point given too few passes fails and says so} -body {
    set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
    set saved $::andelay::transition::passes
    set ::andelay::transition::passes 1
    try {
        ::andelay::equations::point $context $design 15e-6
    } finally {
        set ::andelay::transition::passes $saved
    }
} -returnCodes error -match glob -result {the stage delay did not settle in 1 passes*}

test transition-warm-start {a point started from another supply's solution gives the cold start's frequency within 0.2 %} -body {
    set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
    set nominal [::andelay::equations::point $context $design 15e-6]
    set low [::andelay::equations::context $fits tt_27c 1.71]
    set cold [::andelay::equations::point $low $design 15e-6]
    set warm [::andelay::equations::point $low $design 15e-6 [dict get $nominal solution]]
    expr {[relative [dict get $warm f] [dict get $cold f]] < 2e-3}
} -result 1

# --- the window of a shared noise

# one pole at fp: the mean over a time W of a noise with a one-sided spectrum S0 / (1 + (f / fp)^2)
# has the variance S0 (pi / 2) fp 2 (tc / W)^2 (W / tc - 1 + exp(-W / tc)), tc = 1 / (2 pi fp). The
# periods of a record of N about their own mean vary by that at W = T less that at W = N T
proc mean_variance {s0 fp window} {
    set tc [expr {1.0 / (2.0 * acos(-1) * $fp)}]
    set a [expr {$window / $tc}]
    return [expr {$s0 * acos(-1) / 2.0 * $fp * 2.0 / $a ** 2 * ($a - 1.0 + exp(-$a))}]
}

test transition-window-pole {the window variance of one pole against its closed form, within 2 %} -body {
    set period 10e-9
    set exact [expr {[mean_variance 1e-20 9e6 $period] - [mean_variance 1e-20 9e6 [expr {300 * $period}]]}]
    set found [::andelay::jitter::window_variance 1e-20 [list ::andelay::jitter::one_pole 9e6] $period]
    expr {[relative $found $exact] < 0.02}
} -result 1

# a filter's pole far below 1 / (N T): what is left is about kT W / (3 R C^2) of the slow noise,
# a few percent of its whole variance, and the closed form holds it within 2 %
test transition-window-slow-pole {a pole at 20 kHz under a 300-period window, against the closed form within 2 %} -body {
    set period 10e-9
    set exact [expr {[mean_variance 1e-14 2e4 $period] - [mean_variance 1e-14 2e4 [expr {300 * $period}]]}]
    set found [::andelay::jitter::window_variance 1e-14 [list ::andelay::jitter::one_pole 2e4] $period]
    set whole [expr {1e-14 * acos(-1) / 2.0 * 2e4}]
    list [expr {[relative $found $exact] < 0.02}] [expr {$found < 0.2 * $whole && $found > 0.05 * $whole}]
} -result {1 1}

test transition-window-white {a pole far above 1 / T leaves S0 / (2 T) less S0 / (2 N T), within 3 %} -body {
    set found [::andelay::jitter::window_variance 1e-20 [list ::andelay::jitter::one_pole 1e12] 10e-9]
    expr {[relative $found [expr {1e-20 / 2e-8 * (1.0 - 1.0 / 300)}]] < 0.03}
} -result 1

test transition-window-periods {a longer record keeps more of a slow noise} -body {
    set short [::andelay::jitter::window_variance 1e-14 [list ::andelay::jitter::one_pole 2e4] 10e-9 300]
    set long [::andelay::jitter::window_variance 1e-14 [list ::andelay::jitter::one_pole 2e4] 10e-9 3000]
    expr {$long > 3.0 * $short}
} -result 1

test transition-ratio-transfer {the ratio of polynomials at one pole is the one pole} -body {
    # 1 / (1 + s tau) at f = 1 / (2 pi tau) is half the power
    set tau 1e-8
    expr {abs([::andelay::equations::ratio_transfer {2.0} [list 2.0 [expr {2.0 * $tau}]] [expr {1.0 / (2.0 * acos(-1) * $tau)}]] - 0.5) < 1e-12}
} -result 1

cleanupTests
