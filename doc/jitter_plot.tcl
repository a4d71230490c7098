#!/usr/bin/env tclsh
# draws doc/jitter_periods_tt_27c.png and doc/jitter_spectrum_tt_27c.png from the tt 27 C record
# of make jitter: the histogram of the 300 periods with the gaussian of their mean and sigma, and
# the record's spectrum about the carrier; run from the project root after make jitter
# (doc/jitter.md)
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require andelay::jitter
cd $root

set record_folder build/jitter/tt_27c_noisy
set folder build/jitter_plot
if {![file readable [file join $record_folder record.txt]]} {
    puts stderr "jitter_plot: $record_folder/record.txt is missing; run make jitter"
    exit 1
}
file delete -force $folder
file mkdir $folder
set record [::andelay::spice::columns [file join $record_folder record.txt] {time d v(probe)} any]
set crossings [::andelay::jitter::rising_crossings $record $::andelay::jitter::periods]
set figures [::andelay::jitter::interval_sigma $crossings]
set mean [dict get $figures mean]
set sigma [dict get $figures sigma]

# periods in bins of a quarter sigma, as deviations from the mean in ps
set width [expr {0.25 * $sigma}]
set counts {}
foreach interval [dict get $figures intervals] {
    dict incr counts [expr {int(floor(($interval - $mean) / $width))}]
}
set channel [open [file join $folder periods.dat] w]
foreach bin [lsort -integer [dict keys $counts]] {
    puts $channel [format "%.4f %d" [expr {($bin + 0.5) * $width * 1e12}] [dict get $counts $bin]]
}
close $channel

# the spectrum: Hann window, power in dB under the carrier's bin
lassign [::andelay::jitter::resample $record] start step samples
set length [llength $samples]
set powers [::andelay::jitter::hann_powers $samples]
set peak [::tcl::mathfunc::max {*}$powers]
set channel [open [file join $folder spectrum.dat] w]
set span [expr {$length * $step}]
set bin 0
foreach power $powers {
    set frequency [expr {$bin / $span}]
    if {$frequency > 60e6 && $frequency < 140e6} {
        puts $channel [format "%.5f %.3f" [expr {$frequency * 1e-6}] [expr {10.0 * log10(max($power, 1e-30) / $peak)}]]
    }
    incr bin
}
close $channel

exec gnuplot -e "folder='$folder'; sigma_ps=[expr {$sigma * 1e12}]; count=[llength [dict get $figures intervals]]; width_ps=[expr {$width * 1e12}]" \
    doc/jitter_plot.gp
puts [format "periods: mean %.5f ns, sigma %.3f ps; wrote doc/jitter_periods_tt_27c.png and doc/jitter_spectrum_tt_27c.png" \
    [expr {$mean * 1e9}] [expr {$sigma * 1e12}]]
