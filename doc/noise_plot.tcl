#!/usr/bin/env tclsh
# draws doc/noise_source_tt_0c.png and doc/noise_output_tt_0c.png: one pair finger's transient
# source recorded alone against its own id term in .noise, and the static bench's output PSD
# against .noise over the band, at tt 0 C on the extracted cell; run from the project root after
# signoff extract signoff/delay_cell.toml delay_cell (doc/noise.md)
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require andelay::noise
cd $root

set corner tt_0c
set netlist build/extracted/delay_cell.spice
set folder build/noise_plot
if {![file readable $netlist]} {
    puts stderr "noise_plot: $netlist is missing; run signoff extract signoff/delay_cell.toml delay_cell"
    exit 1
}
file delete -force $folder
file mkdir $folder
set options [dict create netlist $netlist header "" corner $corner fits data/fits sizes data/size/ring4.csv \
    predictions data/size/prediction.csv cell delay_cell folder $folder scale 1.0 \
    segments $::andelay::noise::segments]
set result [::andelay::noise::check $options]

# the output: the transient's mean density per bin against the .noise thermal terms
set plan [dict get $result plan]
set band [::andelay::spice::columns [file join $folder transient band.txt] {frequency thermal} any]
set channel [open [file join $folder output.dat] w]
foreach frequency [dict get $band frequency] thermal [dict get $band thermal] \
        density [dict get $result estimate densities] {
    puts $channel [format "%.6g %.6g %.6g" [expr {$frequency * 1e-6}] $density $thermal]
}
close $channel

# one pair finger's source alone into 1 ohm, 16 segments of 1,024 samples at half its hold
set device [lindex [lsearch -all -inline -index 1 [lmap row [dict get $result rows] {list $row [dict get $row role]}] pair] 0 0]
set hold [dict get $plan hold]
set sigma [dict get $device sigma]
set segments 16
set length 1024
set lines [list "* one noise source alone" "i1 0 a dc 0 trrandom(2 $hold 0 $sigma 0)" "r1 a 0 1" \
    .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
for {set segment 0} {$segment < $segments} {incr segment} {
    lappend lines "setseed [expr {$segment + 1}]" \
        "tran [expr {$hold / 2}] [expr {(16 + $length) * $hold / 2}] [expr {16 * $hold / 2}] [expr {$hold / 2}]" \
        "linearize v(a)" "wrdata segment$segment.txt v(a)" "destroy all"
}
lappend lines .endc .end
::andelay::spice::run [join $lines \n] [file join $folder source]
set values {}
for {set segment 0} {$segment < $segments} {incr segment} {
    set table [::andelay::spice::columns [file join $folder source segment$segment.txt] {time v(a)} any]
    lappend values {*}[lrange [dict get $table v(a)] 0 $length-1]
}
set source_plan [dict create hold $hold step [expr {$hold / 2}] length $length bin [expr {2.0 / ($length * $hold)}] \
    first 1 last [expr {$length / 2 - 1}] segments $segments]
set estimate [::andelay::noise::spectrum $values $source_plan]
set channel [open [file join $folder source.dat] w]
set index 1
set pi [expr {acos(-1)}]
foreach density [dict get $estimate densities] {
    set frequency [expr {$index * [dict get $source_plan bin]}]
    set shape [expr {(sin($pi * $frequency * $hold) / ($pi * $frequency * $hold)) ** 2}]
    puts $channel [format "%.6g %.6g %.6g %.6g" [expr {$frequency * 1e-6}] [expr {$density * $shape}] \
        [expr {2.0 * $sigma * $sigma * $hold * $shape}] [dict get $device own]]
    incr index
}
close $channel
puts [format "%s %s: source %.4g A^2/Hz, own id term %.4g A^2/Hz, hold %.4g ns; band %.4g to %.4g MHz" \
    $corner [dict get $device name] [dict get $device source_psd] [dict get $device own] [expr {$hold * 1e9}] \
    [expr {[dict get $plan first] * [dict get $plan bin] * 1e-6}] [expr {[dict get $plan last] * [dict get $plan bin] * 1e-6}]]
puts [format "src_err_db = %.4f psd_err_db = %.4f" [dict get $result src_err_db] [dict get $result psd_err_db]]

exec gnuplot -e "folder='$folder'; hold_mhz=[expr {1e-6 / $hold}]" doc/noise_plot.gp
