#!/usr/bin/env tclsh
# the static bench's output rms at the plan's hold and at a half and a quarter of it, each from 24
# segments of the schematic cell at tt 27 C (doc/noise.md); run from the project root, about four
# minutes of one core
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require andelay::noise
cd $root

set corner tt_27c
set count 24
set folder build/noise_hold
file delete -force $folder
set context [::andelay::noise::setup [dict create netlist netlist/delay_cell.spice header "" corner $corner \
    fits data/fits sizes data/size/ring4.csv predictions data/size/prediction.csv cell delay_cell]]
set operated [::andelay::noise::operating $context [file join $folder operating]]
foreach scale {1.0 0.5 0.25} {
    set run [::andelay::noise::record $operated [file join $folder $scale] $scale $count]
    set plan [dict get $run plan]
    set rms [::andelay::noise::output_rms [::andelay::noise::segment_variances [dict get $run values] \
        [dict get $plan length]]]
    puts [format "hold %.4g ns (%s of the plan's): output rms %.4f +- %.4f mV over %d segments" \
        [expr {[dict get $plan hold] * 1e9}] $scale [expr {[dict get $rms rms] * 1e3}] \
        [expr {[dict get $rms rms_error] * 1e3}] $count]
}
