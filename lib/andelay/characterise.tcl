package require Tcl 8.6
package require andelay::spice

namespace eval ::andelay::characterise {
    # unit finger width and characterised lengths (um)
    variable devices {
        nfet {width 2 lengths {0.25 0.5 1 2}}
        pfet {width 3 lengths {0.35 0.5 1 2}}
    }

    # source and drain are each half of the 0.28 um gap that a finger shares with the next one in a
    # row of mag/draw.tcl; Magic extracts an inner finger of the delay cell so (ad = 0.28 um^2,
    # pd = 2.28 um at W = 2 um), and the netlists give every finger the same
    variable strip 0.14

    # bias magnitudes of the .op, the capacitances and the noise, near the delay cell's own
    # points (pair at 0.79 V, diode load at 1.16 V)
    variable bias {nfet {vgs 0.9 vds 0.9} pfet {vgs 1.2 vds 0.9}}

    variable vgs_step 0.01
    variable vsb_values {0 0.25 0.5 0.75 1.0}
    variable vds_linear 0.05
    variable vds_step 0.02
    variable family {0.6 1.8 0.2}
    variable frequency 1e6

    # the noise factor against the gate voltage at the bias's Vds, from weak inversion up; a
    # single point in strong inversion put the diode load, which sits near threshold at balance,
    # 3 dB off its own thermal noise
    variable gamma_start 0.3
    variable gamma_step 0.05

    # the C-V sweeps run from 0 to 2.0 V, past the 1.98 V of the pushing steps
    variable cv_step 0.1
    variable cv_top 2.0

    # the junction of an isolated p-well to its deep n-well, by area (um^2) and by perimeter (um),
    # swept with the nfet's drain; the kit's subcircuit takes both in plain um
    variable well_model sky130_fd_pr__model__parasitic__diode_pw2dn

    # mismatch sample: instances per length, kit seed and sweep step at tt 27 C
    variable samples 100
    variable seed 1
    variable mismatch_step 0.02
}

proc ::andelay::characterise::fail {message} {
    return -code error -errorcode {ANDELAY CHARACTERISE} $message
}

proc ::andelay::characterise::device {type} {
    variable devices
    if {![dict exists $devices $type]} { fail "unknown device type '$type' (known: [dict keys $devices])" }
    return [dict get $devices $type]
}

# +1 for nfet, -1 for pfet: terminal voltages and currents are written as sign times magnitude
proc ::andelay::characterise::sign {type} {
    device $type
    return [expr {$type eq "nfet" ? 1 : -1}]
}

proc ::andelay::characterise::model {type} {
    device $type
    return sky130_fd_pr__${type}_01v8
}

proc ::andelay::characterise::points {stop step} {
    return [expr {int(round($stop / $step)) + 1}]
}

# gate voltages of the noise factor sweep, from gamma_start up to VDD
proc ::andelay::characterise::gamma_points {vdd} {
    variable gamma_start
    variable gamma_step
    return [points [expr {$vdd - $gamma_start}] $gamma_step]
}

proc ::andelay::characterise::gamma_vgs {step} {
    variable gamma_start
    variable gamma_step
    return [format %.4g [expr {$gamma_start + $step * $gamma_step}]]
}

proc ::andelay::characterise::family_values {} {
    variable family
    lassign $family start stop step
    set values {}
    for {set index 0} {$index < [points [expr {$stop - $start}] $step]} {incr index} {
        lappend values [expr {$start + $index * $step}]
    }
    return $values
}

# terminal sources; the source terminal is ground, so every sweep is a source of its own
proc ::andelay::characterise::sources {type vgs vds} {
    if {[sign $type] > 0} {
        return [list "vgs g 0 dc $vgs ac 0" "vds d 0 dc $vds ac 0" "vsb 0 b dc 0"]
    }
    return [list "vgs 0 g dc $vgs ac 0" "vds 0 d dc $vds ac 0" "vsb b 0 dc 0"]
}

proc ::andelay::characterise::finger {name drain gate bulk type width length} {
    return "$name $drain $gate 0 $bulk [model $type] w=$width l=$length [diffusion $width]"
}

# the source and drain geometry of one finger of a width: each terminal half a shared gap, its
# perimeter the width and the gap's two ends, as Magic counts it
proc ::andelay::characterise::diffusion {width} {
    variable strip
    set area [format %.4g [expr {$width * $strip}]]
    set perimeter [format %.4g [expr {$width + 2.0 * $strip}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# one .op parameter of every finger, each under `pattern` with its length index: {lets names}
proc ::andelay::characterise::finger_figures {count model parameter pattern} {
    set lets {}
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        set name [format $pattern $index]
        lappend lets "let $name = @m.x$index.m$model\[$parameter\]"
        lappend names $name
    }
    return [list $lets $names]
}

# the thermal id term of every finger at the present bias, each printed under `pattern` with its
# length index
proc ::andelay::characterise::drain_noise {count model pattern} {
    variable frequency
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        set name [format $pattern $index]
        lappend lines "noise v(o$index) vgs lin 1 $frequency $frequency 1" \
            "let $name = 'onoise.m.x$index.m$model.id'" "print $name"
    }
    return $lines
}

# one deck for one corner and type, with every length side by side on its own ammeters
proc ::andelay::characterise::deck {type corner_name {kit sky130A}} {
    variable bias
    variable vgs_step
    variable vsb_values
    variable vds_linear
    variable vds_step
    variable family
    variable frequency
    variable cv_step
    variable cv_top
    set corner [::andelay::spice::corner $corner_name]
    set vdd [dict get $corner vdd]
    set unit [device $type]
    set width [dict get $unit width]
    set sign [sign $type]
    set model [model $type]
    set lines [list "* characterise $type at $corner_name" [::andelay::spice::header $corner $kit]]
    lappend lines {*}[sources $type [dict get $bias $type vgs] [dict get $bias $type vds]]
    set index 0
    foreach length [dict get $unit lengths] {
        incr index
        lappend lines "vid$index d d$index 0" "vig$index g g$index 0" "vib$index b b$index 0" \
            [finger x$index d$index g$index b$index $type $width $length] \
            "h$index o$index 0 vid$index 1"
    }
    set count $index
    if {$type eq "nfet"} {
        variable well_model
        lappend lines "xdwa 0 d $well_model area=1 perim=0" "xdwp 0 d $well_model area=0 perim=1"
    }
    set omega [format %.10g [expr {2.0 * acos(-1) * $frequency}]]

    lappend lines .control {set num_threads=1} set\ wr_singlescale set\ wr_vecnames op
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        set instance @m.x$index.m$model
        lappend lines "let vth$index = abs($instance\[vth\])" \
            "let gm$index = $instance\[gm\]" "let ib$index = $sign * i(vid$index)" \
            "let cggop$index = $instance\[cgg\] + $instance\[cgso\] + $instance\[cgdo\]" \
            "let cgdop$index = $instance\[cgd\] + $instance\[cgdo\]"
        lappend names vth$index gm$index ib$index cggop$index cgdop$index
    }
    lappend lines "print [join $names]"

    # capacitances at the bias, gate then drain driven
    lappend lines {alter @vgs[acmag]=1} "ac lin 1 $frequency $frequency"
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "let cgg$index = $sign * imag(i(vig$index)) / $omega"
        lappend names cgg$index
    }
    lappend lines "print [join $names]" {alter @vgs[acmag]=0} {alter @vds[acmag]=1} \
        "ac lin 1 $frequency $frequency"
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "let cgd$index = [expr {-$sign}] * imag(i(vig$index)) / $omega" \
            "let cdb$index = [expr {-$sign}] * imag(i(vib$index)) / $omega"
        lappend names cgd$index cdb$index
    }
    lappend lines "print [join $names]" {alter @vds[acmag]=0} {alter @vgs[acmag]=1}

    # the gate capacitance in full inversion at Vds = 0, where the channel charge is whole
    lappend lines "alter vgs dc=$vdd" "alter vds dc=0" "ac lin 1 $frequency $frequency"
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "let cgl$index = $sign * imag(i(vig$index)) / $omega"
        lappend names cgl$index
    }
    lappend lines "print [join $names]"

    # C-V per finger: cgg against the gate at Vds = 0 from the gate's AC current, then the drain
    # junction against its reverse voltage with the gate at the source, as the model's own
    # junction capacitance at the operating point. The drain-to-bulk AC current would also carry
    # the channel's intrinsic drain-bulk part, which turns the figure negative at Vds = 0 for the
    # shared-gap geometry at tt 85 C
    set count_cv [points $cv_top $cv_step]
    # each AC run is a plot of its own, so its figures are printed before the next
    for {set step 0} {$step < $count_cv} {incr step} {
        lappend lines "alter vgs dc=[format %.4g [expr {$step * $cv_step}]]" "ac lin 1 $frequency $frequency"
        set names {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "let cv${index}_$step = $sign * imag(i(vig$index)) / $omega"
            lappend names cv${index}_$step
        }
        lappend lines "print [join $names]"
    }
    lappend lines {alter vgs dc=0} {alter @vgs[acmag]=0}
    for {set step 0} {$step < $count_cv} {incr step} {
        lappend lines "alter vds dc=[format %.4g [expr {$step * $cv_step}]]" op
        lassign [finger_figures $count $model capbd cj%d_$step] lets names
        lappend lines {*}$lets
        if {$type eq "nfet"} {
            lappend lines "let cwa_$step = @d.xdwa.d$well_model\[cd\]" "let cwp_$step = @d.xdwp.d$well_model\[cd\]"
            lappend names cwa_$step cwp_$step
        }
        lappend lines "print [join $names]"
    }
    lappend lines {alter @vds[acmag]=0} {alter @vgs[acmag]=1} \
        "alter vgs dc=[dict get $bias $type vgs]" "alter vds dc=[dict get $bias $type vds]"

    # thermal drain noise of each finger through its own 1 ohm transresistance
    lappend lines {*}[drain_noise $count $model sid%d]

    # noise factor sweep; the noise plot replaces the op plot, so gm is printed before it
    set count_gamma [gamma_points $vdd]
    for {set step 0} {$step < $count_gamma} {incr step} {
        lassign [finger_figures $count $model gm gg%d_$step] lets names
        lappend lines "alter vgs dc=[gamma_vgs $step]" op {*}$lets "print [join $names]" \
            {*}[drain_noise $count $model gs%d_$step]
    }
    lappend lines "alter vgs dc=[dict get $bias $type vgs]"

    set vectors [list v(g) v(d) v(b)]
    for {set index 1} {$index <= $count} {incr index} { lappend vectors i(vid$index) }
    set vsb_sweep "vsb 0 [lindex $vsb_values end] [expr {[lindex $vsb_values 1] - [lindex $vsb_values 0]}]"
    foreach {file vds} [list linear $vds_linear saturation $vdd] {
        lappend lines "alter vds dc=$vds" "dc vgs 0 $vdd $vgs_step $vsb_sweep" \
            "wrdata $file.txt [join $vectors]"
    }
    lappend lines "alter vgs dc=0" "dc vds 0 $vdd $vds_step vgs [join $family]" \
        "wrdata output.txt [join $vectors]" .endc .end
    return [join $lines \n]
}

# the fixed-seed mismatch sample: `samples` fingers of every length on their own ammeters
proc ::andelay::characterise::mismatch_deck {type {kit sky130A}} {
    variable samples
    variable seed
    variable mismatch_step
    set corner [::andelay::spice::corner tt_27c]
    set vdd [dict get $corner vdd]
    set unit [device $type]
    set lines [list "* mismatch sample of $type at tt_27c" [::andelay::spice::header $corner $kit 1] \
        ".option seed=$seed"]
    lappend lines {*}[sources $type 0 $vdd]
    set index 0
    foreach length [dict get $unit lengths] {
        incr index
        for {set sample 1} {$sample <= $samples} {incr sample} {
            lappend lines "vid${index}_$sample d d${index}_$sample 0" \
                [finger x${index}_$sample d${index}_$sample g b $type [dict get $unit width] $length]
        }
    }
    lappend lines .control {set num_threads=1} set\ wr_singlescale set\ wr_vecnames \
        "dc vgs 0 $vdd $mismatch_step"
    # one table per length keeps every control line short
    for {set length 1} {$length <= $index} {incr length} {
        set vectors [list v(g)]
        for {set sample 1} {$sample <= $samples} {incr sample} { lappend vectors i(vid${length}_$sample) }
        lappend lines "wrdata mismatch$length.txt [join $vectors]"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# figures and sweeps of one finished corner run, as magnitudes per length index
proc ::andelay::characterise::read_run {type corner_name folder log} {
    variable vgs_step
    variable vsb_values
    variable vds_step
    variable cv_step
    variable cv_top
    set corner [::andelay::spice::corner $corner_name]
    set vdd [dict get $corner vdd]
    set count [llength [dict get [device $type] lengths]]
    set sign [sign $type]
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names vth$index gm$index ib$index cgg$index cgd$index cdb$index sid$index \
            cggop$index cgdop$index cgl$index
        for {set step 0} {$step < [points $cv_top $cv_step]} {incr step} {
            lappend names cv${index}_$step cj${index}_$step
        }
    }
    if {$type eq "nfet"} {
        for {set step 0} {$step < [points $cv_top $cv_step]} {incr step} { lappend names cwa_$step cwp_$step }
    }
    for {set index 1} {$index <= $count} {incr index} {
        for {set step 0} {$step < [gamma_points $vdd]} {incr step} { lappend names gg${index}_$step gs${index}_$step }
    }
    set figures [::andelay::spice::figures $log $names]

    set vectors [list v-sweep v(g) v(d) v(b)]
    for {set index 1} {$index <= $count} {incr index} { lappend vectors i(vid$index) }
    set sweep_rows [expr {[points $vdd $vgs_step] * [llength $vsb_values]}]
    set family_rows [expr {[points $vdd $vds_step] * [llength [family_values]]}]
    set run [dict create figures $figures]
    foreach {file rows} [list linear $sweep_rows saturation $sweep_rows output $family_rows] {
        set table [::andelay::spice::columns [file join $folder $file.txt] $vectors $rows]
        set sweep [dict create \
            vgs [lmap value [dict get $table v(g)] {expr {$sign * $value}}] \
            vds [lmap value [dict get $table v(d)] {expr {$sign * $value}}] \
            vsb [lmap value [dict get $table v(b)] {expr {-$sign * $value}}]]
        for {set index 1} {$index <= $count} {incr index} {
            dict set sweep id$index [lmap value [dict get $table i(vid$index)] {expr {$sign * $value}}]
        }
        dict set run $file $sweep
    }
    return $run
}

# drain currents of the mismatch sample: vgs and one list of currents per sample, per length index
proc ::andelay::characterise::read_mismatch {type folder} {
    variable samples
    variable mismatch_step
    set vdd [dict get [::andelay::spice::corner tt_27c] vdd]
    set sign [sign $type]
    set rows [points $vdd $mismatch_step]
    set result {}
    set count [llength [dict get [device $type] lengths]]
    for {set length 1} {$length <= $count} {incr length} {
        set vectors [list v-sweep v(g)]
        for {set sample 1} {$sample <= $samples} {incr sample} { lappend vectors i(vid${length}_$sample) }
        set table [::andelay::spice::columns [file join $folder mismatch$length.txt] $vectors $rows]
        set currents {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            lappend currents [lmap value [dict get $table i(vid${length}_$sample)] {expr {$sign * $value}}]
        }
        dict set result $length [dict create \
            vgs [lmap value [dict get $table v(g)] {expr {$sign * $value}}] currents $currents]
    }
    return $result
}

# every deck of the corners and types in a pool; all runs are read before anything is returned,
# with the wall time of each run in seconds under `seconds`
proc ::andelay::characterise::run {corners types folder {kit sky130A}} {
    set jobs {}
    set keys {}
    foreach type $types {
        foreach corner $corners {
            lappend jobs [deck $type $corner $kit] [file join $folder ${corner}_$type]
            lappend keys [list corner $type $corner]
        }
        lappend jobs [mismatch_deck $type $kit] [file join $folder mismatch_$type]
        lappend keys [list mismatch $type]
    }
    set results [::andelay::spice::pool_timed $jobs]

    set runs {}
    foreach key $keys result $results {folder_deck folder} $jobs {
        lassign $result log seconds
        if {[lindex $key 0] eq "corner"} {
            lassign $key - type corner
            if {[catch {read_run $type $corner $folder $log} run]} {
                fail "$corner $type: $run"
            }
            dict set runs corner $type $corner $run
            dict set runs seconds $type $corner $seconds
        } else {
            set type [lindex $key 1]
            if {[catch {read_mismatch $type $folder} sample]} {
                fail "mismatch $type: $sample"
            }
            dict set runs mismatch $type $sample
            dict set runs seconds $type mismatch $seconds
        }
    }
    return $runs
}

package provide andelay::characterise 0.1
