package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::jitter
package require andelay::fit

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join [temporaryDirectory] andelay-following-[pid]]
file delete -force $scratch
file mkdir $scratch

# one pair half of the ring as the bench reads it (eight fingers of 2 um by 1 um in one instance),
# at four points {gate drain source bulk}: saturated at a crossing, twice in triode with its
# output low, and off
set model sky130_fd_pr__nfet_01v8
set half [dict create index 5 path xring.x2.xma1 model $model count 8 gate xring.s1p drain xring.s2n source xring.t2 \
    bulk xring.t2 parameters [dict create w 2 l 1 ad 0.28 as 0.28 pd 2.28 ps 2.28]]
set points [dict create 5 {{1.38 1.53 0.6 0.6} {1.68 0.85 0.79 0.79} {1.5 0.84 0.78 0.78} {0.8 1.6 0.8 0.8}}]
set corner [::andelay::spice::corner tt_27c]
set header [split [::andelay::spice::header $corner] \n]
set hold 1.2e-10

set log [::andelay::spice::run [::andelay::jitter::following_deck $header [list $half] $points] [file join $scratch tables]]
set tables [dict get [::andelay::jitter::read_following $log [list $half] $points] 5]

# the same device in a deck of its own at one point, as the characterisation measures its noise
proc own_noise {name gate drain source bulk} {
    set deck [list "* one pair half at one point" {*}$::header \
        "vg g 0 dc $gate ac 0" "vd d 0 dc $drain" "vs s 0 dc $source" "vb b 0 dc $bulk" "vid d di 0" "h1 o 0 vid 1" \
        "x1 di g s b $::model w=2 l=1 ad=0.28 as=0.28 pd=2.28 ps=2.28 m=8" \
        .control "set num_threads=1" op "let gm = @m.x1.m$::model\[gm\]" "print gm" \
        "noise v(o) vg lin 1 1e6 1e6 1" "let sid = 'onoise.m.x1.m$::model.id'" "print sid" .endc .end]
    set log [::andelay::spice::run [join $deck \n] [file join $::scratch $name]]
    return [::andelay::spice::figures $log {gm sid}]
}

test following-table-second-deck {the table's density at the saturated point equals a deck of its own, within 0.1 %} -body {
    set own [own_noise own 1.38 1.53 0.6 0.6]
    set density [expr {[dict get $own sid] ** 2}]
    set sigma [expr {exp([::andelay::jitter::table_value $tables 0.78 0.93 $hold])}]
    puts [format "following-table-second-deck: S %.4g A^2/Hz from the deck of its own, sigma %.4g A from the table" \
        $density $sigma]
    expr {abs($sigma / sqrt($density / (2.0 * $hold)) - 1.0) < 1e-3}
} -result 1

test following-table-hand {the saturated point's density against 4 kT gamma_n gm by hand, within 1 dB} -body {
    set own [own_noise hand 1.38 1.53 0.6 0.6]
    set table [dict get [::andelay::fit::read_gamma [file join $root data fits noise_nfet_L1.csv]] tt_27c]
    set voltages [dict get $table vgs]
    set factors [dict get $table gamma_n]
    set at [lsearch -sorted -real -bisect $voltages 0.78]
    set fraction [expr {(0.78 - [lindex $voltages $at]) / ([lindex $voltages $at+1] - [lindex $voltages $at])}]
    set gamma [expr {[lindex $factors $at] + $fraction * ([lindex $factors $at+1] - [lindex $factors $at])}]
    set hand [expr {4.0 * 1.380649e-23 * 300.15 * $gamma * [dict get $own gm]}]
    set density [expr {exp(2.0 * [::andelay::jitter::table_value $tables 0.78 0.93 $hold] + log(2.0 * $hold))}]
    set decibels [expr {10.0 * log10($density / $hand)}]
    puts [format "following-table-hand: %.4g A^2/Hz in the table, %.4g by hand (gamma_n %.3f), %+.2f dB" \
        $density $hand $gamma $decibels]
    expr {abs($decibels) < 1.0}
} -result 1

test following-table-classes {the triode point is read from the low table, equal to a deck of its own, and the off point far under} -body {
    set own [own_noise triode 1.68 0.85 0.79 0.79]
    set triode [expr {exp([::andelay::jitter::table_value $tables 0.89 0.06 $hold])}]
    set off [::andelay::jitter::table_value $tables 0.0 0.8 $hold]
    set saturated [::andelay::jitter::table_value $tables 0.78 0.93 $hold]
    list [llength [dict get $tables low]] [llength [dict get $tables high]] \
        [expr {abs($triode / sqrt([dict get $own sid] ** 2 / (2.0 * $hold)) - 1.0) < 1e-3}] [expr {$off < $saturated - 5.0}]
} -result {2 2 1 1}

# the B source in ngspice: its unit source held at 1 V, its nets at one point, its current read
proc b_current {gate drain source} {
    set lines [::andelay::jitter::following_line [dict create index 5 gate g drain d source s] $::tables $::hold]
    set deck [list "* the B source of one pair half at one point" "vu fu5 0 dc 1" "vg g 0 dc $gate" \
        "vd dd 0 dc $drain" "vs s 0 dc $source" "vid dd d 0" {*}$lines \
        .control "set num_threads=1" op "let ib = i(vid)" "print ib" .endc .end]
    set log [::andelay::spice::run [join $deck \n] [file join $::scratch b[incr ::b_runs]]]
    return [dict get [::andelay::spice::figures $log ib] ib]
}

test following-b-source {the B source carries exp of the table at the point's voltages, both classes, current from drain to source} -body {
    lmap {gate drain source} {1.38 1.53 0.6 1.68 0.85 0.79} {
        set current [b_current $gate $drain $source]
        set expected [expr {exp([::andelay::jitter::table_value $tables [expr {$gate - $source}] [expr {$drain - $source}] $hold])}]
        expr {abs($current / $expected - 1.0) < 1e-4}
    }
} -result {1 1}

file delete -force $scratch
cleanupTests
