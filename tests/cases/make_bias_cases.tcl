#!/usr/bin/env tclsh
# writes the synthetic bias records of tests/cases/bias, each a folder with a stand-in log
# (run.txt) and a wrdata table; run from the project root after a limit of andelay::bias changes,
# then commit the folder
set out [file join tests cases bias]
file delete -force $out

proc write_case {name log table columns rows} {
    set folder [file join $::out $name]
    file mkdir $folder
    set channel [open [file join $folder run.txt] w]
    puts $channel "* written by tests/cases/make_bias_cases.tcl in place of an ngspice log"
    foreach {figure value} $log { puts $channel [format "%s = %.6e" $figure $value] }
    close $channel
    if {$table eq ""} return
    set channel [open [file join $folder $table] w]
    puts $channel [join [lmap column $columns {format " %-15s" $column}] ""]
    foreach row $rows {
        set fields {}
        foreach value $row {
            # a garbled field is written as it is
            if {[string is double -strict $value]} {
                append fields [format " %.8e" $value]
            } else {
                append fields " $value"
            }
        }
        puts $channel $fields
    }
    close $channel
}

# step records: i0 until 1 us, a 20 ns ramp to i1, then i1 with triangular bumps 20 ns either
# side of their centres, each bump {centre_ns share_of_step}
set i0 2.0e-4
proc step_rows {step bumps {times ""}} {
    set i0 $::i0
    set i1 [expr {$i0 * (1 + $step)}]
    if {$times eq ""} {
        for {set ns 0} {$ns < 1000} {incr ns 20} { lappend times $ns }
        for {set ns 1000} {$ns < 2000} {incr ns 5} { lappend times $ns }
        for {set ns 2000} {$ns <= 3000} {incr ns 20} { lappend times $ns }
    }
    set rows {}
    foreach ns $times {
        set after [expr {$ns - 1000}]
        if {$after <= 0} {
            set i $i0
        } elseif {$after < 20} {
            set i [expr {$i0 + ($i1 - $i0) * $after / 20.0}]
        } else {
            set i $i1
        }
        foreach {centre share} $bumps {
            set i [expr {$i + $share * ($i1 - $i0) * max(0.0, 1.0 - abs($after - $centre) / 20.0)}]
        }
        lappend rows [list [expr {$ns * 1e-9}] $i]
    }
    return $rows
}
set step_log {vbn_op 0.6 vref_op 0.3}
set columns {time itail}
write_case step_peak_first $step_log step.txt $columns [step_rows 0.05 {100 0.30 300 0.20 500 -0.05}]
write_case step_peak_last $step_log step.txt $columns [step_rows 0.05 {100 0.20 300 0.30 500 -0.05}]
write_case step_seen $step_log step.txt $columns [step_rows 0.0101 {}]
write_case step_small $step_log step.txt $columns [step_rows 0.0099 {}]
set times {}
for {set ns 0} {$ns < 3000} {incr ns 20} { lappend times $ns }
write_case step_short $step_log step.txt $columns [step_rows 0.05 {100 0.30} [concat $times 2999]]
set times {}
for {set ns 1000} {$ns <= 3000} {incr ns 10} { lappend times $ns }
write_case step_late $step_log step.txt $columns [step_rows 0.05 {100 0.30} $times]
set rows [step_rows 0.05 {100 0.30}]
write_case step_garbled $step_log step.txt $columns [lreplace $rows 3 3 [list [lindex $rows 3 0] 2.0x-04]]
write_case step_no_column $step_log step.txt time [lmap row $rows {lindex $row 0}]
write_case step_missing $step_log "" $columns {}
write_case step_log_cut {vbn_op 0.6} step.txt $columns $rows

# power-up records: vbn ramps to vbn_op by 1.2 us, vbp to 0.59 V by 1 us, and d is held at -1 V
# until release at 2 us; after it d is a 10 ns sine whose positive and negative lobes in
# period k reach the k-th share of Vsw (the last share holds on), sampled every 1 ns between
# the peaks so that no sample falls on a zero
set vsupply 1.62
set vbn_op 0.6
set vbp_final 0.59
set vsw [expr {$vsupply - $vbp_final}]
proc powerup_rows {args} {
    set options [dict merge {positive {0.899 0.899 0.901 1.0} negative {0.899 0.899 0.901 1.0}
        vbn_end 1200 vbn_changes {} last 300.5} $args]
    dict with options {}
    set pi [expr {acos(-1)}]
    set rows {}
    for {set ns 0} {$ns <= 2000} {incr ns 20} {
        set vbn [expr {$::vbn_op * min(1.0, $ns / double($vbn_end))}]
        if {[dict exists $vbn_changes $ns]} { set vbn [expr {$::vbn_op * [dict get $vbn_changes $ns]}] }
        set vbp [expr {$::vbp_final * min(1.0, $ns / 1000.0)}]
        lappend rows [list [expr {$ns * 1e-9}] -1.0 $vbn $vbp]
    }
    for {set after 0.5} {$after <= $last} {set after [expr {$after + 1.0}]} {
        set period [expr {int($after / 10.0)}]
        set wave [expr {sin(2 * $pi * $after / 10.0)}]
        set shares [expr {$wave > 0 ? $positive : $negative}]
        set share [lindex $shares [expr {min($period, [llength $shares] - 1)}]]
        set ns [expr {2000 + $after}]
        set vbn [expr {$::vbn_op * min(1.0, $ns / double($vbn_end))}]
        lappend rows [list [expr {$ns * 1e-9}] [expr {$share * $::vsw * $wave}] $vbn $::vbp_final]
    }
    return $rows
}
set powerup_log [list vbn_op $vbn_op]
set columns {time d vbn vbp}
write_case powerup_started $powerup_log powerup.txt $columns [powerup_rows]
write_case powerup_unsettled $powerup_log powerup.txt $columns [powerup_rows vbn_end 2200]
write_case powerup_dead $powerup_log powerup.txt $columns [powerup_rows positive 0.01 negative 0.01]
write_case powerup_high_short $powerup_log powerup.txt $columns [powerup_rows positive 0.901 negative 0.899]
write_case powerup_low_short $powerup_log powerup.txt $columns [powerup_rows positive 0.899 negative 0.901]
write_case powerup_band_inside $powerup_log powerup.txt $columns \
    [powerup_rows vbn_changes {1800 1.00995 1860 0.99005 1940 1.00995 2000 0.99005}]
write_case powerup_band_high $powerup_log powerup.txt $columns [powerup_rows vbn_changes {1900 1.01005}]
write_case powerup_band_low $powerup_log powerup.txt $columns [powerup_rows vbn_changes {1900 0.98995}]
write_case powerup_band_early $powerup_log powerup.txt $columns [powerup_rows vbn_changes {1780 1.02}]
write_case powerup_short $powerup_log powerup.txt $columns [powerup_rows last 299.5]
# the slow power-up and the start matrix judge the ring 500 ns after the release
write_case powerup_late $powerup_log powerup.txt $columns [powerup_rows last 600.5]
write_case powerup_late_short $powerup_log powerup.txt $columns [powerup_rows last 499.5]
set rows [powerup_rows]
write_case powerup_garbled $powerup_log powerup.txt $columns \
    [lreplace $rows 120 120 [lreplace [lindex $rows 120] 1 1 0.4x]]
write_case powerup_no_column $powerup_log powerup.txt {time d vbn} [lmap row $rows {lrange $row 0 2}]
write_case powerup_missing $powerup_log "" $columns {}
write_case powerup_log_cut {} powerup.txt $columns $rows
