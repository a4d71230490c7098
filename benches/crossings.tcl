#!/usr/bin/env tclsh
# the shortest ring bench at the crossings of supply and corner, outside CI: one frequency point at
# the control current that make verify found for 100 MHz at 1.8 V, and the tail margin there.
# Run from the project root after make verify: tclsh benches/crossings.tcl; it writes under build/crossings
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require andelay::verify

set root [file join $here ..]
set verified [file join $root build verify]
set folder [file join $root build crossings]
set crossings {ss_0c 1.62 ff_85c 1.62 ff_0c 1.98 sf_0c 1.62 sf_85c 1.62 fs_0c 1.62 fs_85c 1.62}
file delete -force $folder
set jobs {}
set currents {}
foreach {corner vdd} $crossings {
    set steps [lsort -dictionary [glob -tails -directory $verified ${corner}_search*]]
    set text [::andelay::spice::slurp [file join $verified [lindex $steps end] deck.sp]]
    if {![regexp {(?n)^\.param ictl=(\S+)u} $text -> micro]} { error "no control current in $corner's last search step" }
    set ictl [expr {$micro * 1e-6}]
    lappend currents $ictl
    set deck [::andelay::verify::deck $corner $ictl [::andelay::verify::stop_time 100e6]]
    lappend jobs [::andelay::spice::set_param $deck vdd $vdd] [file join $folder ${corner}_$vdd]
}
set start [clock milliseconds]
set count [llength $currents]

foreach {corner vdd} $crossings ictl $currents log [::andelay::spice::pool $jobs] {
    set run [::andelay::verify::read_run [file join $folder ${corner}_$vdd] $log $corner $ictl $vdd]
    if {![dict get $run oscillates]} {
        puts [format "%-7s %.2f V  %.2f uA  does not oscillate: %s" $corner $vdd [expr {$ictl * 1e6}] [dict get $run why]]
        continue
    }
    puts [format "%-7s %.2f V  %.2f uA  %.2f MHz  swing %.3f V of 2 Vsw %.3f V  tail %.3f V  Vds,sat %.3f V  margin %.3f V" \
        $corner $vdd [expr {$ictl * 1e6}] [expr {[dict get $run f] / 1e6}] [dict get $run swing] \
        [expr {2 * [dict get $run vsw]}] [dict get $run tail] [dict get $run vdsat_tail] [dict get $run margin]]
}
puts [format "%d ngspice runs, %.1f s" $count [expr {([clock milliseconds] - $start) / 1000.0}]]
