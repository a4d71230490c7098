#!/usr/bin/env tclsh
# draws doc/transition_tt_27c.png: one stage's half period from the transition's fixed point over
# the written ring in ngspice, at tt 27 C and the control current predicted for 100 MHz; run from
# the project root after make size (doc/ring4.md)
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require andelay::verify
package require andelay::ring
cd $root

set corner tt_27c
set folder build/transition_plot
file delete -force $folder
file mkdir $folder
set ictl [dict get [::andelay::ring::read_predictions data/size/prediction.csv] $corner ictl_100]

# the ring with stage 1's outputs (stage 2's inputs), stage 2's outputs and its tail node recorded
set deck [::andelay::verify::deck $corner $ictl 120e-9]
set vectors {s1p s1n s2p s2n t2}
set lets [join [lmap name $vectors {format "let %s = v(xring.%s)" $name $name}] \n]
set deck [::andelay::verify::replace_line $deck "linearize d vbp tail idd" "$lets\nlinearize d vbp tail idd $vectors"]
set deck [::andelay::verify::replace_line $deck "wrdata record.txt d vbp tail idd" "wrdata record.txt d vbp tail idd $vectors"]
lassign [lindex [::andelay::spice::pool_results [list $deck [file join $folder run]] 1] 0] status log
if {$status ne "ok"} { puts stderr "transition_plot: ngspice: $log"; exit 1 }
set record [::andelay::spice::columns [file join $folder run record.txt] [concat {time d vbp tail idd} $vectors] any]

# the last rising crossing of stage 2's inputs with a whole half period after it
set time [dict get $record time]
set inputs [lmap p [dict get $record s1p] n [dict get $record s1n] {expr {$p - $n}}]
set rises [::andelay::verify::crossings $time $inputs]
if {[llength $rises] < 4} { puts stderr "transition_plot: [llength $rises] rising crossings"; exit 1 }
set t_c [lindex $rises end-2]

set fits [::andelay::equations::load_fits data/fits]
set design [::andelay::netlist::read_sizes data/size/ring4.csv]
set point [::andelay::equations::point [::andelay::equations::context $fits $corner 1.8] $design $ictl]
lassign [dict get $point solution] waves delay
set length [expr {$::andelay::equations::stages * $delay}]
set t_in [expr {$::andelay::transition::place * $length}]

# ngspice from a quarter period before the inputs' crossing to three quarters after it
set channel [open [file join $folder sim.dat] w]
puts $channel "t_ns outp outn tail"
foreach t $time p [dict get $record s2p] n [dict get $record s2n] s [dict get $record t2] {
    set shifted [expr {($t - $t_c) * 1e9}]
    if {$shifted >= -$t_in * 1e9 && $shifted <= ($length - $t_in) * 1e9} { puts $channel "$shifted $p $n $s" }
}
close $channel
# the fixed point: ya falls with the input a rising, so ya is outn and yb outp
set channel [open [file join $folder model.dat] w]
puts $channel "t_ns outp outn tail"
set count [expr {[llength $waves] - 1}]
for {set index 0} {$index <= $count} {incr index} {
    lassign [lindex $waves $index] ya yb s
    puts $channel "[expr {($index * $length / $count - $t_in) * 1e9}] $yb $ya $s"
}
close $channel
if {[catch {exec gnuplot -e "folder='$folder'; output='doc/transition_tt_27c.png'" doc/transition_plot.gp} message]} {
    puts stderr "transition_plot: gnuplot: $message"
    exit 1
}
puts [format "wrote doc/transition_tt_27c.png: %s, %.2f uA, predicted f %.2f MHz" $corner [expr {$ictl * 1e6}] \
    [expr {[dict get $point f] / 1e6}]]
