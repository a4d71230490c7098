package require Tcl 8.6
package require andelay::spice
package require andelay::characterise
package require andelay::model
package require andelay::fit
package require andelay::netlist

namespace eval ::andelay::gate {
    variable vgs_step 0.05
    # Vds from 0 to 50 mV in 25 mV steps, then 0.1 V steps to VDD
    variable vds_low {0 0.05 0.025}
    variable vds_step 0.1
    variable vsb_values {0 0.5 1.0}
    # the grid starts this far below the threshold at each Vsb
    variable below 0.15
    variable frequency 1e6
}

proc ::andelay::gate::fail {message} {
    return -code error -errorcode {ANDELAY GATE} $message
}

# delay_cell levels at balance and at full switch at one corner, from benches/gate_points.sp
proc ::andelay::gate::levels_deck {corner_name {kit sky130A}} {
    set root $::andelay::spice::root
    set corner [::andelay::spice::corner $corner_name]
    set text [::andelay::spice::compose [file join $root benches gate_points.sp] $corner \
        [list [file join $root netlist delay_cell.spice]]]
    if {$kit ne "sky130A"} {
        set text [string map [list [::andelay::spice::header $corner] [::andelay::spice::header $corner $kit]] $text]
    }
    return $text
}

variable ::andelay::gate::level_names {vbal vtail vbias vhigh vlow vtail_switch}

# the delay cell's device points from its levels and sizes: name type length vgs vds vsb quantity
proc ::andelay::gate::cell_points {levels vdd sizes} {
    dict with levels {}
    set pair_length [dict get $sizes pair_length]
    set load_length [dict get $sizes load_length]
    set pair [expr {$vbal - $vtail}]
    set on [expr {$vhigh - $vtail_switch}]
    set points [list \
        [list pair_balance nfet $pair_length $pair $pair [::andelay::equations::pair_vsb $sizes $vtail] current] \
        [list pair_switch nfet $pair_length $on [expr {$vlow - $vtail_switch}] \
            [::andelay::equations::pair_vsb $sizes $vtail_switch] current] \
        [list diode_balance pfet $load_length [expr {$vdd - $vbal}] [expr {$vdd - $vbal}] 0 current] \
        [list diode_full pfet $load_length [expr {$vdd - $vlow}] [expr {$vdd - $vlow}] 0 current] \
        [list gated_balance pfet $load_length [expr {$vdd - $vbias}] [expr {$vdd - $vbal}] 0 current] \
        [list gated_low pfet $load_length [expr {$vdd - $vbias}] [expr {$vdd - $vlow}] 0 current]]
    # the gated load near the high level is in triode; a static switch leaves it at no current,
    # so it is taken at the grid's 25 mV
    lappend points [list gated_high pfet $load_length [expr {$vdd - $vbias}] [expr {max($vdd - $vhigh, 0.025)}] 0 current]

    # the load capacitors' gates over the swing, the channel on vss (nfet) or vdd (pfet)
    set steps 6
    for {set index 0} {$index <= $steps} {incr index} {
        set gate [expr {$vlow + ($vhigh - $vlow) * $index / double($steps)}]
        if {[dict get $sizes cap_n_fingers] > 0} {
            lappend points [list cap_swing$index nfet [dict get $sizes cap_length] $gate 0 0 cgg]
        }
        if {[dict get $sizes cap_p_fingers] > 0} {
            lappend points [list pcap_swing$index pfet [dict get $sizes cap_length] [expr {$vdd - $gate}] 0 0 cgg]
        }
    }
    return $points
}

# one deck for one corner and type: the grid for every length, then the listed points
proc ::andelay::gate::deck {type corner_name points {kit sky130A}} {
    variable vgs_step
    variable vds_low
    variable vds_step
    variable vsb_values
    variable frequency
    set corner [::andelay::spice::corner $corner_name]
    set vdd [dict get $corner vdd]
    set unit [::andelay::characterise::device $type]
    set width [dict get $unit width]
    set sign [::andelay::characterise::sign $type]
    set model [::andelay::characterise::model $type]
    set lengths [dict get $unit lengths]
    set lines [list "* gate $type at $corner_name" [::andelay::spice::header $corner $kit]]
    lappend lines {*}[::andelay::characterise::sources $type 0 0]
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "vid$index d d$index 0" "vig$index g g$index 0" \
            [::andelay::characterise::finger x$index d$index g$index b $type $width $length]
    }
    set count $index
    set saved [list v(g) v(d)]
    set vectors [list v(g) v(d)]
    for {set index 1} {$index <= $count} {incr index} {
        lappend saved i(vid$index) i(vig$index) @m.x$index.m$model\[gm\]
        lappend vectors i(vid$index)
    }
    for {set index 1} {$index <= $count} {incr index} { lappend vectors gm$index }
    lappend lines .control {set num_threads=1} set\ wr_singlescale set\ wr_vecnames "save [join $saved]"

    set bias 0
    foreach vsb $vsb_values {
        lappend lines "alter vsb dc=$vsb"
        foreach {name sweep} [list low "vds [join $vds_low]" high "vds $vds_step $vdd $vds_step"] {
            lappend lines "dc vgs 0 $vdd $vgs_step $sweep"
            for {set index 1} {$index <= $count} {incr index} {
                lappend lines "let gm$index = @m.x$index.m$model\[gm\]"
            }
            lappend lines "wrdata ${name}_$bias.txt [join $vectors]"
        }
        incr bias
    }

    set omega [format %.10g [expr {2.0 * acos(-1) * $frequency}]]
    set number 0
    foreach point $points {
        lassign $point name point_type length vgs vds vsb quantity
        if {$point_type ne $type} continue
        set index [lsearch -exact -real $lengths $length]
        if {$index < 0} { fail "point $name: $type has no characterised length $length" }
        incr index
        incr number
        # the sources are turned round for a pfet, so their values are magnitudes
        lappend lines "alter vgs dc=$vgs" "alter vds dc=$vds" "alter vsb dc=$vsb"
        if {$quantity eq "cgg"} {
            lappend lines {alter @vgs[acmag]=1} "ac lin 1 $frequency $frequency" \
                "let p${number}_cgg = $sign * imag(i(vig$index)) / $omega" "print p${number}_cgg" \
                {alter @vgs[acmag]=0}
        } else {
            lappend lines op "let p${number}_id = $sign * i(vid$index)" \
                "let p${number}_gm = @m.x$index.m$model\[gm\]" "print p${number}_id p${number}_gm"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc ::andelay::gate::grid_rows {vdd} {
    variable vgs_step
    variable vds_low
    variable vds_step
    set gates [::andelay::characterise::points $vdd $vgs_step]
    lassign $vds_low start stop step
    return [list [expr {$gates * [::andelay::characterise::points [expr {$stop - $start}] $step]}] \
        [expr {$gates * [::andelay::characterise::points [expr {$vdd - $vds_step}] $vds_step]}]]
}

# the grid and the points of one finished run, as magnitudes
proc ::andelay::gate::read_run {type corner_name points folder log} {
    variable vsb_values
    set corner [::andelay::spice::corner $corner_name]
    set vdd [dict get $corner vdd]
    set lengths [dict get [::andelay::characterise::device $type] lengths]
    set count [llength $lengths]
    set sign [::andelay::characterise::sign $type]
    set columns [list v-sweep v(g) v(d)]
    for {set index 1} {$index <= $count} {incr index} { lappend columns i(vid$index) }
    for {set index 1} {$index <= $count} {incr index} { lappend columns gm$index }

    set grid {}
    foreach length $lengths { dict set grid $length {vgs {} vds {} vsb {} id {} gm {}} }
    lassign [grid_rows $vdd] low_rows high_rows
    set bias 0
    foreach source_bulk $vsb_values {
        foreach {name rows} [list low $low_rows high $high_rows] {
            set table [::andelay::spice::columns [file join $folder ${name}_$bias.txt] $columns $rows]
            set index 0
            foreach length $lengths {
                incr index
                set sweep [dict get $grid $length]
                dict lappend sweep vgs {*}[lmap value [dict get $table v(g)] {expr {$sign * $value}}]
                dict lappend sweep vds {*}[lmap value [dict get $table v(d)] {expr {$sign * $value}}]
                dict lappend sweep vsb {*}[lrepeat $rows $source_bulk]
                dict lappend sweep id {*}[lmap value [dict get $table i(vid$index)] {expr {$sign * $value}}]
                dict lappend sweep gm {*}[dict get $table gm$index]
                dict set grid $length $sweep
            }
        }
        incr bias
    }

    # each point of this type is numbered as the deck numbered it: {name {quantity figure ...}}
    set wanted {}
    set number 0
    foreach point $points {
        if {[lindex $point 1] ne $type} continue
        incr number
        set quantities [expr {[lindex $point 6] eq "cgg" ? {cgg} : {id gm}}]
        dict set wanted [lindex $point 0] [concat {*}[lmap quantity $quantities {list $quantity p${number}_$quantity}]]
    }
    set figures [::andelay::spice::figures $log [concat {*}[lmap {name pairs} $wanted {dict values $pairs}]]]
    set measured [dict map {name pairs} $wanted {dict map {quantity figure} $pairs {dict get $figures $figure}}]
    return [dict create grid $grid points $measured]
}

# levels at every corner, then one gate run per corner and type; every run is read before return
proc ::andelay::gate::run {corners types folder {kit sky130A}} {
    variable ::andelay::gate::level_names
    set jobs {}
    foreach corner $corners {
        lappend jobs [levels_deck $corner $kit] [file join $folder levels_$corner]
    }
    set sizes [::andelay::netlist::read_sizes [file join $::andelay::spice::root data size ring4.csv]]
    set points {}
    foreach corner $corners log [::andelay::spice::pool $jobs] {
        set levels [::andelay::spice::figures $log $level_names]
        dict set points $corner [cell_points $levels [dict get [::andelay::spice::corner $corner] vdd] $sizes]
    }

    set jobs {}
    set keys {}
    foreach type $types {
        foreach corner $corners {
            lappend jobs [deck $type $corner [dict get $points $corner] $kit] [file join $folder ${corner}_$type]
            lappend keys [list $type $corner]
        }
    }
    set results [::andelay::spice::pool_timed $jobs]
    set runs {}
    foreach key $keys result $results {deck job_folder} $jobs {
        lassign $key type corner
        lassign $result log seconds
        if {[catch {read_run $type $corner [dict get $points $corner] $job_folder $log} run]} {
            fail "$corner $type: $run"
        }
        dict set runs $type $corner [dict merge $run [dict create seconds $seconds \
            point_list [dict get $points $corner]]]
    }
    return $runs
}

package provide andelay::gate 0.1
