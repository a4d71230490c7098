package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::equations
package require andelay::jitter
package require andelay::netlist
package require andelay::verify
package require andelay::ring
package require andelay::bias

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
proc case {name} { file join $::here cases $name }

set fits [::andelay::equations::load_fits [file join $root data fits]]
set context [::andelay::equations::context $fits tt_27c 1.8]

# Review finding 17 of the design review measured the ring landed before the regulated reference
# (its sizes in tests/cases/finding17_ring4.csv, the plain mirror) at tt 27 C, 1.8 V and 28.97 uA,
# with a trrandom source on every working device, part by part: pair and loads 6.9 ps, the four
# tails 3.2, the reference 3.7, the replica 5.6, all 10.4. Each part of the equations must come
# within a factor of 1.5 of it there. That netlist had no source and drain geometry on its
# fingers, while the C-V tables now hold the shared-gap geometry, so the equations run it at
# 87 MHz where it ran 100 MHz
set plain [::andelay::netlist::read_sizes [case finding17_ring4.csv] $::andelay::netlist::plain_names]
set at [::andelay::equations::point $context $plain 28.97e-6]
set up [::andelay::equations::point $context $plain [expr {28.97e-6 * 1.02}] [dict get $at solution]]
set eta [expr {log([dict get $up f] / [dict get $at f]) / log(1.02)}]
set parts [::andelay::jitter::predict $context $plain $at $eta]
proc within {part measured} {
    set ratio [expr {[dict get $::parts $part] / $measured}]
    puts [format "finding 17, %s: %.2f ps predicted against %.1f ps measured (x%.2f)" $part \
        [expr {[dict get $::parts $part] * 1e12}] [expr {$measured * 1e12}] $ratio]
    expr {$ratio <= 1.5 && $ratio >= 1.0 / 1.5}
}

test jitter-finding17-node {the pair and loads within a factor of 1.5 of 6.9 ps} -body { within node 6.9e-12 } -result 1
test jitter-finding17-tails {the four tails within a factor of 1.5 of 3.2 ps} -body { within tails 3.2e-12 } -result 1
test jitter-finding17-reference {the reference within a factor of 1.5 of 3.7 ps} -body { within reference 3.7e-12 } -result 1
test jitter-finding17-replica {the replica within a factor of 1.5 of 5.6 ps} -body { within replica 5.6e-12 } -result 1
test jitter-finding17-total {all of them within a factor of 1.5 of 10.4 ps} -body { within sigma 10.4e-12 } -result 1

# the vbn pole, 9.0 MHz in finding 17, from the reference's gm over the gates on vbn
test jitter-finding17-vbn-pole {the plain mirror's vbn pole within a factor of 1.5 of 9.0 MHz} -body {
    set ratio [expr {[dict get $parts vbn_pole] / 9.0e6}]
    expr {$ratio <= 1.5 && $ratio >= 1.0 / 1.5}
} -result 1

# vbp's pole, 70 MHz in finding 17, from the replica load's conductance over the gated loads'
# gates: outside a factor of 1.5 it must stand as a row of signoff/pending
test jitter-finding17-vbp-pole {the vbp pole within a factor of 1.5 of 70 MHz, or listed} -body {
    set ratio [expr {[dict get $parts vbp_pole] / 70e6}]
    puts [format "finding 17, vbp pole: %.0f MHz predicted against 70 MHz measured (x%.2f)" \
        [expr {[dict get $parts vbp_pole] / 1e6}] $ratio]
    set listed [regexp -line {^andelay:jitter_vbp_pole\s} [::andelay::spice::slurp [file join $root signoff pending]]]
    expr {($ratio <= 1.5 && $ratio >= 1.0 / 1.5) != $listed}
} -result 1

# d ln f / d ln ictl was 0.79 there
test jitter-finding17-eta {d ln f / d ln ictl within 10 % of the 0.79 of finding 17} -body {
    expr {abs($eta / 0.79 - 1.0) < 0.10}
} -result 1

test jitter-regulated-needs-loop {the regulated ring's jitter without its bias loop fails} -body {
    set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
    set point [::andelay::equations::point $context $design 15e-6]
    ::andelay::jitter::predict $context $design $point 0.8
} -returnCodes error -result {the regulated reference's jitter needs the bias loop}

test jitter-plain-sizes-missing {a plain-mirror sizes table without its reference fails} -body {
    ::andelay::netlist::read_sizes [case finding17_ring4.csv] [concat $::andelay::netlist::plain_names bogus]
} -returnCodes error -match glob -result {sizes table * has no row bogus}

# the tails' sensitivity eps = d ln t_d / d ln Iss with vbp held, against a second simulation: the
# written ring at tt 27 C and the control current predicted for 100 MHz, once as written and once
# with four more tail fingers in each stage's tail (vbn, the replicas and so vbp unchanged), so
# that Iss rises by 84 / 80 and f by that to the power eps; within a factor of 1.5, so that a
# factor of 2 or the wrong sense fails
test jitter-eps-ngspice {eps from the transition against the ring with 5 % more tail, within a factor of 1.5} -body {
    set scratch [file join [temporaryDirectory] andelay-jitter-[pid]]
    file delete -force $scratch
    file mkdir [file join $scratch netlist]
    set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
    set fingers [dict get $design tail_fingers]
    set text [::andelay::spice::slurp [file join $root netlist tail_mirror.spice]]
    set more {}
    foreach line [split $text \n] {
        lappend more $line
        for {set stage 1} {$stage <= 4} {incr stage} {
            if {[string match "xmt${stage}_$fingers *" $line]} {
                foreach extra {1 2 3 4} {
                    lappend more [regsub "^xmt${stage}_$fingers " $line "xmt${stage}_[expr {$fingers + $extra}] "]
                }
            }
        }
    }
    foreach name {delay_cell bias_cell ring4} {
        file copy [file join $root netlist $name.spice] [file join $scratch netlist $name.spice]
    }
    set channel [open [file join $scratch netlist tail_mirror.spice] w]
    puts $channel [join $more \n]
    close $channel
    set prediction [dict get [::andelay::ring::read_predictions [file join $root data size prediction.csv]] tt_27c]
    set ictl [dict get $prediction ictl_100]
    set jobs {}
    foreach {tag folder} [list "" [file join $root netlist] more [file join $scratch netlist]] {
        set ::andelay::verify::netlists $folder
        lappend jobs [::andelay::verify::deck tt_27c $ictl [::andelay::verify::stop_time 100e6]] [file join $scratch run$tag]
    }
    set ::andelay::verify::netlists ""
    set f {}
    foreach result [::andelay::spice::pool_results $jobs] tag {"" more} {
        lassign $result status log
        if {$status ne "ok"} { error "ngspice: $log" }
        lappend f [dict get [::andelay::verify::read_run [file join $scratch run$tag] $log tt_27c $ictl] f]
    }
    set simulated [expr {log([lindex $f 1] / [lindex $f 0]) / log(($fingers + 4.0) / $fingers)}]
    set point [::andelay::equations::point $context $design $ictl]
    set predicted [dict get [::andelay::equations::sensitivities $context $design $point] eps]
    puts [format "eps at tt 27 C: %.3f from the transition, %.3f from ngspice (%.2f MHz and %.2f MHz)" \
        $predicted $simulated [expr {[lindex $f 0] / 1e6}] [expr {[lindex $f 1] / 1e6}]]
    set ratio [expr {$predicted / $simulated}]
    expr {$ratio <= 1.5 && $ratio >= 1.0 / 1.5}
} -cleanup {
    file delete -force [file join [temporaryDirectory] andelay-jitter-[pid]]
} -result 1

# d ln f / d vbp with the tails held, against a second simulation: the same ring with the four
# stages' vbp 10 mV above the bias cell's, through a source in a copy of ring4.spice, so that the
# half-stage replica, vbn and the tails stay; within a factor of 1.5
test jitter-dvbp-ngspice {d ln f / d vbp from the transition against the ring with vbp 10 mV up, within a factor of 1.5} -body {
    set scratch [file join [temporaryDirectory] andelay-jitter-vbp-[pid]]
    file delete -force $scratch
    file mkdir [file join $scratch netlist]
    foreach name {delay_cell tail_mirror bias_cell} {
        file copy [file join $root netlist $name.spice] [file join $scratch netlist $name.spice]
    }
    set lines {}
    foreach line [split [::andelay::spice::slurp [file join $root netlist ring4.spice]] \n] {
        if {[regexp {^x[1-4] } $line]} { set line [regsub { vbp } $line { vbps }] }
        if {[string match ".ends*" $line]} { lappend lines "* the stages' vbp 10 mV above the bias cell's, for this test only" "vshift vbps vbp dc 0.01" }
        lappend lines $line
    }
    if {[llength [lsearch -all -regexp $lines { vbps }]] != 5} { error "ring4.spice has not four stages on vbp" }
    set channel [open [file join $scratch netlist ring4.spice] w]
    puts $channel [join $lines \n]
    close $channel
    set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
    set ictl [dict get [::andelay::ring::read_predictions [file join $root data size prediction.csv]] tt_27c ictl_100]
    set jobs {}
    foreach {tag folder} [list "" [file join $root netlist] up [file join $scratch netlist]] {
        set ::andelay::verify::netlists $folder
        lappend jobs [::andelay::verify::deck tt_27c $ictl [::andelay::verify::stop_time 100e6]] [file join $scratch run$tag]
    }
    set ::andelay::verify::netlists ""
    set f {}
    foreach result [::andelay::spice::pool_results $jobs] tag {"" up} {
        lassign $result status log
        if {$status ne "ok"} { error "ngspice: $log" }
        lappend f [dict get [::andelay::verify::read_run [file join $scratch run$tag] $log tt_27c $ictl] f]
    }
    set simulated [expr {log([lindex $f 1] / [lindex $f 0]) / 0.01}]
    set point [::andelay::equations::point $context $design $ictl]
    set predicted [dict get [::andelay::equations::sensitivities $context $design $point] dvbp]
    puts [format "d ln f / d vbp at tt 27 C: %.2f /V from the transition, %.2f /V from ngspice (%.2f MHz and %.2f MHz)" \
        $predicted $simulated [expr {[lindex $f 0] / 1e6}] [expr {[lindex $f 1] / 1e6}]]
    set ratio [expr {$predicted / $simulated}]
    expr {$ratio <= 1.5 && $ratio >= 1.0 / 1.5}
} -cleanup {
    file delete -force [file join [temporaryDirectory] andelay-jitter-vbp-[pid]]
} -result 1

# the committed ring at tt 27 C and the control current for 100 MHz, with its bias loop
set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
lassign [::andelay::equations::control_point $context $design 100e6] ictl point eta
set loop [::andelay::equations::loop $context $design $point]
set regulated [::andelay::jitter::predict $context $design $point $eta $loop]

# complex numbers as {re im}
proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c* {a b} {
    lassign $a p q
    lassign $b r t
    list [expr {$p * $r - $q * $t}] [expr {$p * $t + $q * $r}]
}
proc c/ {a b} {
    lassign $b r t
    set m [expr {$r ** 2 + $t ** 2}]
    c* $a [list [expr {$r / $m}] [expr {-$t / $m}]]
}
proc cabs2 {a} { expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2} }

# vbn over a voltage in series with the amplifier's th input, from the two nodes written out:
# (g_amp + jw(C_vbn + Cc))(1 + jw tau) v1 - gm_amp k_r v1 - (gm_amp + jw Cc)(1 + jw tau) v2 = -gm_amp (1 + jw tau) v
# (gm_ref - jw Cc) v1 + (g_ref + jw(C_ref + Cc)) v2 = 0
proc amplifier_gain {loop f} {
    dict with loop {}
    set w [expr {2.0 * acos(-1) * $f}]
    set lag [list 1.0 [expr {$w * $tau_replica}]]
    set y11 [c+ [c* [list $g_amp [expr {$w * ($c_vbn + $c_c)}]] $lag] [list [expr {-$gm_amp * $k_r}] 0.0]]
    set y12 [c* [list $gm_amp [expr {$w * $c_c}]] $lag]
    set y21 [list $gm_ref [expr {-$w * $c_c}]]
    set y22 [list $g_ref [expr {$w * ($c_ref + $c_c)}]]
    set v1 [c/ [c* [list [expr {-$gm_amp}] 0.0] $lag] [c+ $y11 [c/ [c* $y12 $y21] $y22]]]
    cabs2 $v1
}

test jitter-amplifier-transfer-hand {|H|^2 of the amplifier's input to vbn at 1 and 10 MHz over DC, by hand, within 10 %} -body {
    lmap f {1e6 10e6} {
        set hand [expr {[amplifier_gain $loop $f] / [amplifier_gain $loop 0.0]}]
        set tool [::andelay::equations::ratio_transfer [::andelay::equations::amp_transfer $loop 1] \
            [dict get $loop denominator] $f]
        puts [format "amplifier to vbn at %.0f MHz, |H|^2 over DC: %.3f by hand, %.3f by the tool" [expr {$f / 1e6}] $hand $tool]
        expr {abs($tool / $hand - 1.0) < 0.1}
    }
} -result {1 1}

# at DC the amplifier's input acts as a control current of -g_ref times it, so vbn moves by
# g_ref / (gm_ref - g_ref k_r) of it when the amplifier's own conductance is left out
test jitter-amplifier-transfer-dc {the amplifier's transfer to vbn at DC within 2 % of g_ref / (gm_ref - g_ref k_r)} -body {
    dict with loop {}
    set hand [expr {$g_ref / ($gm_ref - $g_ref * $k_r)}]
    expr {abs(sqrt([amplifier_gain $loop 0.0]) / $hand - 1.0) < 0.02}
} -result 1

# the amplifier's own transfer rises past its zero near 0.8 MHz, where the control current's
# falls: on the sizes before the vbp filter 0.38 ps through the control current's transfer (the
# equation before the review of the transition), about 0.97 ps through its own
test jitter-amplifier-part {the amplifier's part at tt 27 C on the sizes before the filter within 15 % of 0.97 ps} -body {
    set before [::andelay::netlist::read_sizes [file join $here cases designs before_filter.csv]]
    lassign [::andelay::equations::control_point $context $before 100e6] before_ictl before_point before_eta
    set before_loop [::andelay::equations::loop $context $before $before_point]
    set part [dict get [::andelay::jitter::predict $context $before $before_point $before_eta $before_loop] amplifier]
    puts [format "amplifier part at tt 27 C on the sizes before the filter: %.2f ps" [expr {$part * 1e12}]]
    expr {abs($part / 0.97e-12 - 1.0) < 0.15}
} -result 1

# the half-stage replica's tail moves th by k_fixed / gm_ht of its current with vbn held, so the
# gain from the bias loop's finite differences must come back from its small-signal parts
test jitter-half-stage-k-fixed {k_fixed from the replica's conductances within 2 % of the loop's} -body {
    set half [::andelay::equations::half_stage_noise $context $design $point]
    expr {abs([dict get $half k_fixed] / [dict get $loop k_fixed] - 1.0) < 0.02}
} -result 1

test jitter-half-stage-part {the half-stage replica has a part of its own, larger than the amplifier's} -body {
    puts [format "half-stage replica part at tt 27 C: %.2f ps, all %.2f ps" [expr {[dict get $regulated half] * 1e12}] \
        [expr {[dict get $regulated sigma] * 1e12}]]
    expr {[dict get $regulated half] > [dict get $regulated amplifier]}
} -result 1

# a second simulation of the noise at vbn: ngspice's .noise of the bias cell and tail mirror with
# the tails held at the predicted tail voltage, each group's thermal terms against the equations,
# within a factor of 1.5 in power at 1 and 10 MHz
test jitter-vbn-noise-ngspice {the reference's, amplifier's and half-stage replica's noise at vbn against .noise, or the miss is listed} -body {
    set folder [file join [temporaryDirectory] andelay-vbn-noise-[pid]]
    ::andelay::spice::run [::andelay::bias::vbn_noise_deck tt_27c $ictl [dict get $point tail]] $folder
    set simulated [::andelay::bias::read_vbn_noise $folder {1e6 1e7}]
    set pending [::andelay::spice::slurp [file join $root signoff pending]]
    set result {}
    foreach f {1e6 1e7} {
        set predicted [::andelay::equations::vbn_noise $context $design $point $loop $f]
        foreach group {reference amplifier half} {
            set ratio [expr {[dict get $predicted $group] / [dict get $simulated $f $group]}]
            puts [format "vbn noise at %.0f MHz, %s: %.3g predicted, %.3g from .noise (x%.2f)" [expr {$f / 1e6}] $group \
                [dict get $predicted $group] [dict get $simulated $f $group] $ratio]
            # a listed miss is expected to miss, so the case fails when it passes again
            set listed [regexp -line "^andelay:vbn_noise_${group}_[expr {round($f / 1e6)}]mhz\\s" $pending]
            lappend result [expr {($ratio <= 1.5 && $ratio >= 1.0 / 1.5) != $listed}]
        }
    }
    set result
} -cleanup {
    file delete -force [file join [temporaryDirectory] andelay-vbn-noise-[pid]]
} -result {1 1 1 1 1 1}

test jitter-vbn-noise-missing {a noise sweep without the asked frequency fails} -body {
    set folder [file join [temporaryDirectory] andelay-vbn-missing-[pid]]
    file mkdir $folder
    set channel [open [file join $folder vbn_noise.txt] w]
    puts $channel "frequency reference amplifier half\n1e5 1e-17 1e-18 1e-17\n1.12e5 1e-17 1e-18 1e-17"
    close $channel
    ::andelay::bias::read_vbn_noise $folder 1e6
} -cleanup {
    file delete -force [file join [temporaryDirectory] andelay-vbn-missing-[pid]]
} -returnCodes error -result {the noise sweep has no point at 1e6 Hz}

test jitter-vbn-noise-garbled {a noise sweep with a garbled row fails} -body {
    set folder [file join [temporaryDirectory] andelay-vbn-garbled-[pid]]
    file mkdir $folder
    set channel [open [file join $folder vbn_noise.txt] w]
    puts $channel "frequency reference amplifier half\n1e6 1e-17 nan 1e-17\n1e7 1e-17 1e-18 1e-17"
    close $channel
    ::andelay::bias::read_vbn_noise $folder 1e6
} -cleanup {
    file delete -force [file join [temporaryDirectory] andelay-vbn-garbled-[pid]]
} -returnCodes error -match glob -result {*has no number in amplifier*}

cleanupTests
