#!/usr/bin/env tclsh
# draws the hand model over ngspice for doc/; run from the project root
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require andelay::gate
package require andelay::fit
package require andelay::model
package require andelay::spice
cd $root

set corners {tt_27c ss_0c}
set devices {nfet 0.25 pfet 0.35}
set family {0.8 1.0 1.2 1.4 1.6 1.8}
set vds_linear 0.05
set folder build/model_plots
set tolerance 1e-6

# grid rows at one bias, sorted on the swept column
proc rows {sweep fixed sweep_name} {
    global tolerance
    set rows {}
    foreach vgs [dict get $sweep vgs] vds [dict get $sweep vds] vsb [dict get $sweep vsb] id [dict get $sweep id] {
        set point [dict create vgs $vgs vds $vds vsb $vsb]
        set match 1
        dict for {name value} $fixed {
            if {abs([dict get $point $name] - $value) > $tolerance} { set match 0 }
        }
        if {$match} { lappend rows [list [dict get $point $sweep_name] $id] }
    }
    return [lsort -real -index 0 $rows]
}

# a pfet sweep reads back 0 V as -0
proc voltage {value} {
    return [format %.4f [expr {$value == 0 ? 0.0 : $value}]]
}

proc write_data {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

file delete -force $folder
file mkdir $folder
set started [clock milliseconds]
set runs [::andelay::gate::run $corners [dict keys $devices] [file join $folder runs]]
puts [format "ngspice runs: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

foreach {type length} $devices {
    set table [::andelay::fit::read_table [file join data fits [::andelay::fit::table_name $type $length]]]
    foreach corner $corners {
        set row [::andelay::fit::row $table $corner]
        set settings [::andelay::spice::corner $corner]
        set celsius [dict get $settings temp]
        set vdd [dict get $settings vdd]
        set sweep [dict get $runs $type $corner grid $length]
        set name [file join $folder ${type}_$corner]

        # Id against Vgs, linear and saturated
        set linear [rows $sweep [dict create vds $vds_linear vsb 0] vgs]
        set saturated [rows $sweep [dict create vds $vdd vsb 0] vgs]
        if {[llength $linear] != [llength $saturated]} {
            error "$type $corner: the Vgs sweeps at $vds_linear V and $vdd V differ in length"
        }
        set lines [list "vgs $vds_linear $vds_linear $vdd $vdd"]
        foreach low $linear high $saturated {
            lassign $low vgs spice_low
            set spice_high [lindex $high 1]
            lappend lines [format "%s %.6e %.6e %.6e %.6e" [voltage $vgs] \
                $spice_low [::andelay::model::drain_current $row $celsius $vgs $vds_linear 0] \
                $spice_high [::andelay::model::drain_current $row $celsius $vgs $vdd 0]]
        }
        write_data ${name}_idvgs.dat $lines

        # Id against Vds for the Vgs family
        set curves [lmap vgs $family {rows $sweep [dict create vgs $vgs vsb 0] vds}]
        set header vds
        foreach vgs $family { append header " $vgs $vgs" }
        set lines [list $header]
        set count [llength [lindex $curves 0]]
        for {set index 0} {$index < $count} {incr index} {
            set vds [lindex $curves 0 $index 0]
            set line [voltage $vds]
            foreach vgs $family curve $curves {
                append line [format " %.6e %.6e" [lindex $curve $index 1] \
                    [::andelay::model::drain_current $row $celsius $vgs $vds 0]]
            }
            lappend lines $line
        }
        write_data ${name}_idvds.dat $lines
    }
}

exec gnuplot -e "devices = '$devices'; corners = '$corners'; folder = '$folder'" doc/model_plots.gp
