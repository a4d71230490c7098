#!/usr/bin/env tclsh
# brute-force sizing at tt 27 C with ngspice in the loop, as a comparison for make size: for each
# load finger count, bisect the control current for 100 MHz, then check the tail margin at 1.62 V.
# Run from the project root: tclsh benches/brute_size.tcl; it writes only under build/brute
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require andelay::verify
package require andelay::netlist

set root [file join $here ..]
set folder [file join $root build brute]
set sizes [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
set loads {4 6 8}
set low 10e-6
set high 80e-6
set bisections 9
set margin 0.1
set start [clock milliseconds]
set runs 0

# the netlists of one load choice, written beside its runs
proc write_views {design target} {
    foreach {path text} [::andelay::netlist::views $design] {
        file mkdir [file dirname [file join $target $path]]
        set channel [open [file join $target $path] w]
        puts $channel $text
        close $channel
    }
}

proc deck {target corner ictl stop {vdd 1.8}} {
    set includes [lmap name {delay_cell tail_mirror bias_cell ring4} {file join $target netlist $name.spice}]
    set deck [::andelay::spice::compose [file join $::root benches ring4_verify.sp] \
        [::andelay::spice::corner $corner] $includes]
    set deck [::andelay::spice::set_param $deck ictl [format %.6gu [expr {$ictl * 1e6}]]]
    set deck [::andelay::spice::set_param $deck tstop [format %.4gn [expr {$stop * 1e9}]]]
    return [::andelay::spice::set_param $deck vdd $vdd]
}

# every load choice bisects side by side, one pool per step
file delete -force $folder
set state {}
foreach load $loads {
    set design [dict replace $sizes load_fingers $load]
    set target [file join $folder load$load]
    write_views $design $target
    dict set state $load [dict create low $low high $high target $target last {}]
}
for {set step 0} {$step < $bisections} {incr step} {
    set jobs {}
    foreach load $loads {
        dict with state $load {
            set middle [expr {sqrt($low * $high)}]
            lappend jobs [deck $target tt_27c $middle [::andelay::verify::stop_time 100e6]] \
                [file join $target step$step]
        }
    }
    incr runs [llength $loads]
    foreach load $loads log [::andelay::spice::pool $jobs] {
        dict with state $load {
            set middle [expr {sqrt($low * $high)}]
            set run [::andelay::verify::read_run [file join $target step$step] $log tt_27c $middle]
            if {[dict get $run f] > 0 && [dict get $run f] < 100e6} { set low $middle } else { set high $middle }
        }
        dict set state $load last $run
    }
}

# the tail margin at 1.62 V at the current found
set jobs {}
foreach load $loads {
    dict with state $load {
        set ictl [expr {sqrt($low * $high)}]
        lappend jobs [deck $target tt_27c $ictl [::andelay::verify::stop_time 100e6] 1.62] [file join $target low_supply]
    }
}
incr runs [llength $loads]
foreach load $loads log [::andelay::spice::pool $jobs] {
    dict with state $load {
        set ictl [expr {sqrt($low * $high)}]
        set run [::andelay::verify::read_run [file join $target low_supply] $log tt_27c $ictl 1.62]
        puts [format "load fingers %d: %.2f uA gives %.2f MHz, core %.3f mA, tail margin at 1.62 V %.3f V (%s)" \
            $load [expr {$ictl * 1e6}] [expr {[dict get $last f] / 1e6}] [expr {[dict get $last core] * 1e3}] \
            [dict get $run margin] [expr {[dict get $run margin] >= $margin ? "meets 0.1 V" : "short of 0.1 V"}]]
    }
}
puts [format "%d ngspice runs, %.1f s of wall time, %d workers" $runs \
    [expr {([clock milliseconds] - $start) / 1000.0}] [::andelay::spice::processors]]
