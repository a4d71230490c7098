package require Tcl 8.6
package require andelay::model
package require andelay::noise
package require andelay::fit
package require andelay::characterise
package require andelay::transition

namespace eval ::andelay::equations {
    variable stages 4

    # wiring per output node, an estimate until the ring4 layout is extracted
    variable wiring 3e-15

    # the datasheet load on outp and outn, which are the outputs of the last stage
    variable output_load 20e-15

    # the replica is half a stage: half the tail fingers into one side's diode-connected load
    variable replica_scale 0.5

    # the pair's own p-well in mag/delay_cell.tcl: the pair row with this much on each side for
    # its tap blocks, and the well's height (um)
    variable well_side 0.98
    variable well_height 2.69

    # the filter of vbp: the kit's 0.35 um poly resistor, 7375 ohm per um of length in ngspice
    # at every corner (an .op of l = 50, 250 and 500 um gave 7372 to 7376 ohm per um, and no
    # change between 0 and 85 C)
    variable filter_model sky130_fd_pr__res_xhigh_po_0p35
    variable filter_ohms_per_um 7375.0
}

# the filter rows of a design, 0 where a row is missing (no resistor, no capacitor)
proc ::andelay::equations::filters {design} {
    set result {}
    foreach {key name} {p_length filter_p_length cap_side filter_cap_side} {
        dict set result $key [expr {[dict exists $design $name] ? [dict get $design $name] : 0}]
    }
    return $result
}

proc ::andelay::equations::filter_resistance {length} {
    variable filter_ohms_per_um
    return [expr {$filter_ohms_per_um * $length}]
}

proc ::andelay::equations::fail {message} {
    return -code error -errorcode {ANDELAY EQUATIONS} $message
}

# a root of a command prefix between two points that bracket it, by regula falsi with the
# Illinois modification: tcllib's root_brent took 47 evaluations for exp(x) = 2 on 0..1.8 where
# this takes 9 (tests/size.test), and the sizing search solves nested roots at every design
proc ::andelay::equations::root {command low high what} {
    set a $low
    set b $high
    set fa [{*}$command $a]
    set fb [{*}$command $b]
    if {$fa == 0} { return $a }
    if {$fb == 0} { return $b }
    if {$fa * $fb > 0} {
        fail [format "%s has no solution between %.4g and %.4g" $what $low $high]
    }
    set tolerance [expr {1e-7 * max(abs($low), abs($high))}]
    for {set step 0} {$step < 200} {incr step} {
        set c [expr {$b - $fb * ($b - $a) / ($fb - $fa)}]
        set fc [{*}$command $c]
        if {$fc == 0} { return $c }
        if {$fc * $fb < 0} {
            set a $b
            set fa $fb
        } else {
            # the same end kept again: halve its value, so that it moves next time
            set fa [expr {$fa / 2.0}]
        }
        set b $c
        set fb $fc
        if {abs($b - $a) < $tolerance} { return $b }
    }
    fail [format "%s: no convergence between %.4g and %.4g in 200 steps" $what $low $high]
}

# the fit rows and C-V rows of every type and length at one corner, and the supply
proc ::andelay::equations::context {fits corner vdd} {
    set celsius [dict get [::andelay::spice::corner $corner] temp]
    set context [dict create corner $corner vdd $vdd celsius $celsius]
    if {[dict exists $fits well]} {
        if {![dict exists $fits well $corner]} { fail "the well junction's C-V table has no corner $corner" }
        dict set context well [dict get $fits well $corner]
    }
    dict for {type lengths} [dict remove $fits well] {
        dict for {length tables} $lengths {
            dict set context row $type $length [::andelay::fit::row [dict get $tables fit] $corner]
            if {![dict exists $tables cv $corner]} {
                fail "the C-V table of $type L=$length has no corner $corner"
            }
            dict set context cv $type $length [dict get $tables cv $corner]
        }
    }
    return $context
}

# committed fit and C-V tables of every characterised length
proc ::andelay::equations::load_fits {folder} {
    set fits {}
    foreach type {nfet pfet} {
        foreach length [dict get [::andelay::characterise::device $type] lengths] {
            dict set fits $type $length fit \
                [::andelay::fit::read_table [file join $folder [::andelay::fit::table_name $type $length]]]
            dict set fits $type $length cv \
                [::andelay::fit::read_cv [file join $folder [::andelay::fit::cv_name $type $length]]]
        }
    }
    dict set fits well [::andelay::fit::read_cv [file join $folder $::andelay::fit::well_name] {area perimeter}]
    return $fits
}

# the pair sits in its own p-well over a deep n-well, its bulk on the tail node (pair_well 1), or
# in the substrate on vss as the ring of review finding 17 had it
proc ::andelay::equations::isolated {design} {
    return [expr {[dict exists $design pair_well] && [dict get $design pair_well]}]
}

# the pair's source-bulk voltage when its source sits at `tail`
proc ::andelay::equations::pair_vsb {design tail} {
    return [expr {[isolated $design] ? 0.0 : $tail}]
}

# width and height (um) of a pair's p-well: a row of `fingers` units plus its two dummies. A row
# longer than 28 um gets butted taps in its source gaps, 0.72 um each, about one per 28 um, so
# that every n-diffusion lies within 15 um of a tap (LU.2.1)
proc ::andelay::equations::well_size {length fingers} {
    variable well_side
    variable well_height
    set nf [expr {$fingers + 2}]
    set row [expr {0.58 + $nf * $length + ($nf - 1) * 0.28}]
    set taps [expr {max(int(ceil(($row + 1.15) / 28.0)) - 1, 0)}]
    return [list [expr {$row + 0.72 * $taps + 2.0 * $well_side}] $well_height]
}

# area (um^2) and perimeter (um) of a pair's p-well
proc ::andelay::equations::well_geometry {length fingers} {
    lassign [well_size $length $fingers] width height
    return [list [expr {$width * $height}] [expr {2.0 * ($width + $height)}]]
}

# the well junction of the delay cell's pair as a command prefix: its capacitance at a reverse
# voltage, from the kit's junction model swept by make fits
proc ::andelay::equations::well {context design {fingers ""}} {
    if {![isolated $design]} { return [list apply {{v} { return 0.0 }}] }
    if {![dict exists $context well]} { fail "the context has no C-V table of the well junction" }
    if {$fingers eq ""} { set fingers [expr {2 * [dict get $design pair_fingers]}] }
    lassign [well_geometry [dict get $design pair_length] $fingers] area perimeter
    return [list apply {{table area perimeter v} {
        set top [expr {([llength [dict get $table area]] - 1) * [dict get $table step]}]
        set v [expr {min(max($v, 0.0), $top)}]
        expr {$area * [::andelay::model::cv_at [dict get $table area] [dict get $table step] $v]
            + $perimeter * [::andelay::model::cv_at [dict get $table perimeter] [dict get $table step] $v]}
    }} [dict get $context well] $area $perimeter]
}

proc ::andelay::equations::row {context type length} {
    if {![dict exists $context row $type $length]} { fail "$type L=$length was not characterised" }
    return [dict get $context row $type $length]
}

# drain current and gm of a device of several fingers
proc ::andelay::equations::current {context type length fingers vgs vds vsb} {
    set row [row $context $type $length]
    return [expr {$fingers * [::andelay::model::drain_current $row [dict get $context celsius] $vgs $vds $vsb]}]
}

proc ::andelay::equations::gm {context type length fingers vgs vds vsb} {
    set row [row $context $type $length]
    return [expr {$fingers * [::andelay::model::transconductance $row [dict get $context celsius] $vgs $vds $vsb]}]
}

# the function whose zero a solver looks for, as a command prefix
proc ::andelay::equations::balance {target context type length fingers mode a b x} {
    switch -- $mode {
        diode { set value [current $context $type $length $fingers $x $x $a] }
        tail { set value [current $context $type $length $fingers $a $x 0] }
        gate { set value [current $context $type $length $fingers $x $a 0] }
        default { fail "no mode $mode" }
    }
    return [expr {$value - $target}]
}

# replica: the replica load (one side's fingers, all diode-connected) carries the replica tail
proc ::andelay::equations::replica_error {context design vgs_ref swing} {
    variable replica_scale
    dict with design {}
    set vdd [dict get $context vdd]
    set load [current $context pfet $load_length [expr {2 * $load_fingers * $replica_scale}] $swing $swing 0]
    set tail [current $context nfet $tail_length [expr {$tail_fingers * $replica_scale}] $vgs_ref \
        [expr {$vdd - $swing}] 0]
    return [expr {$load - $tail}]
}

# the half-stage replica's fingers: one side's loads, one pair half and half a tail, each divided
# by replica_divisor, so that the replica keeps the stage's voltages at a fraction of its current
proc ::andelay::equations::half_stage {design} {
    dict with design {}
    foreach {name count} [list pair $pair_fingers load $load_fingers tail [expr {$tail_fingers / 2}]] {
        if {$count % $replica_divisor} {
            fail "the half-stage replica can't divide $count $name fingers by $replica_divisor"
        }
        dict set result $name [expr {$count / $replica_divisor}]
    }
    return $result
}

# the half-stage replica at vbn and vbp: its tail node th and output xh, where the loads, the
# pair half (gate on its drain) and the tail carry one current: {th xh current}. For an output
# level the loads give the current, the pair half its tail node, and the tail must carry the same
proc ::andelay::equations::half_stage_error {context design half vbn vbp xh} {
    set load [half_stage_load $context $design $half $vbp $xh]
    set th [half_stage_tail $context $design $half $load $xh]
    return [expr {[current $context nfet [dict get $design tail_length] [dict get $half tail] $vbn $th 0] - $load}]
}

# the current of the replica's loads at an output level: the diode half and the half gated by vbp
proc ::andelay::equations::half_stage_load {context design half vbp xh} {
    set vdd [dict get $context vdd]
    set drop [expr {$vdd - $xh}]
    set length [dict get $design load_length]
    return [expr {[current $context pfet $length [dict get $half load] $drop $drop 0]
        + [current $context pfet $length [dict get $half load] [expr {$vdd - $vbp}] $drop 0]}]
}

# the tail node under the pair half at an output level and current; 0 where the pair can't carry it
proc ::andelay::equations::half_stage_tail {context design half load xh} {
    dict with design {}
    set pair [list apply {{context design half current xh th} {
        dict with design {}
        set overdrive [expr {$xh - $th}]
        expr {[::andelay::equations::current $context nfet $pair_length [dict get $half pair] $overdrive $overdrive \
            [::andelay::equations::pair_vsb $design $th]] - $current}
    }} $context $design $half $load $xh]
    if {[{*}$pair 0.0] <= 0} { return 0.0 }
    return [root $pair 0.0 $xh "the half-stage tail node"]
}

proc ::andelay::equations::half_stage_levels {context design vbn vbp} {
    set half [half_stage $design]
    set vdd [dict get $context vdd]
    set xh [root [list ::andelay::equations::half_stage_error $context $design $half $vbn $vbp] 0.05 $vdd \
        "the half-stage output"]
    set load [half_stage_load $context $design $half $vbp $xh]
    return [list [half_stage_tail $context $design $half $load $xh] $xh $load]
}

# the amplifier at the reference's drain `vref` and output vbn: its bias from the leg on vbn, the
# pair's source, the mirror's diode, gain, gm, output conductance and current
proc ::andelay::equations::amplifier {context design vbn vref} {
    dict with design {}
    set vdd [dict get $context vdd]
    # the bias leg on vbn into the pfet diode; the leg's Vds is the diode's gate
    set pb [expr {$vdd - 0.8}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set bias [current $context nfet $tail_length $amp_bias_fingers $vbn $pb 0]
        set vsg [root [list ::andelay::equations::balance $bias $context pfet $amp_tail_length $amp_tail_fingers diode 0 0] \
            0.01 $vdd "the amplifier's bias diode"]
        set pb [expr {$vdd - $vsg}]
    }
    # the amplifier's tail mirrors the diode; each side of the pair carries half, bulk on source
    set half [expr {$bias / 2.0}]
    set vsg_pair [root [list ::andelay::equations::balance $half $context pfet $amp_length $amp_fingers diode 0 0] \
        0.01 $vdd "the amplifier's pair"]
    set source [expr {$vref + $vsg_pair}]
    set headroom [expr {$vdd - $source}]
    set aa [root [list ::andelay::equations::balance $half $context nfet $amp_load_length $amp_load_fingers diode 0 0] \
        0.01 $vdd "the amplifier's mirror diode"]
    set gm_amp [gm $context pfet $amp_length $amp_fingers $vsg_pair [expr {$source - $vbn}] 0]
    set row_p [row $context pfet $amp_length]
    set row_n [row $context nfet $amp_load_length]
    set celsius [dict get $context celsius]
    set g_out [expr {$amp_fingers * [::andelay::model::output_conductance $row_p $celsius $vsg_pair [expr {$source - $vbn}] 0]
        + $amp_load_fingers * [::andelay::model::output_conductance $row_n $celsius $aa $vbn 0]}]
    return [dict create amp_bias $bias amp_pb $pb amp_source $source amp_headroom $headroom amp_aa $aa \
        amp_vsg $vsg_pair gm_amp $gm_amp g_amp $g_out amp_gain [expr {$gm_amp / $g_out}] \
        amp_current [expr {2.0 * $bias}]]
}

# the bias at one control current: vbn, vbp and the swing, the bias cell's replicas and
# amplifier. The bias cell's amplifier holds the reference's drain at the half-stage replica's tail
# node, less the error its finite gain leaves: to hold vbn away from the mirror diode's level aa,
# the inputs differ by (vbn - aa) / gain. vbn and the replica levels are found in turn until vbn
# moves by less than 10 uV, then the error. A design without the regulated reference's sizes (the
# ring of review finding 17) has the plain mirror, its reference diode-connected on vbn
proc ::andelay::equations::levels {context design ictl} {
    if {![dict exists $design replica_divisor]} { return [plain_levels $context $design $ictl] }
    dict with design {}
    set vdd [dict get $context vdd]
    set vref 0.3
    set vgs_ref 0.0
    set settled 0
    for {set pass 0} {$pass < 20} {incr pass} {
        set previous $vgs_ref
        set vgs_ref [root [list ::andelay::equations::balance $ictl $context nfet $tail_length $reference_fingers gate $vref 0] \
            0.01 $vdd "the reference at [format %.4g $ictl] A"]
        set swing [root [list ::andelay::equations::replica_error $context $design $vgs_ref] 0.01 [expr {$vdd - 0.01}] \
            "the replica swing"]
        lassign [half_stage_levels $context $design $vgs_ref [expr {$vdd - $swing}]] th xh half_current
        set vref $th
        if {$pass > 0 && abs($vgs_ref - $previous) < 1e-5} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        fail [format "the regulated reference did not settle at %.4g A: vbn moved %.3g V in the last pass" \
            $ictl [expr {$vgs_ref - $previous}]]
    }
    # the amplifier's error, worked out once vbn has settled, moves the reference's drain and vbn
    # once more; the replica's levels move far less than the 10 uV to which vbn has settled
    set amp [amplifier $context $design $vgs_ref $vref]
    set offset [expr {($vgs_ref - [dict get $amp amp_aa]) / [dict get $amp amp_gain]}]
    set vref [expr {$th + $offset}]
    set vgs_ref [root [list ::andelay::equations::balance $ictl $context nfet $tail_length $reference_fingers gate $vref 0] \
        0.01 $vdd "the reference at [format %.4g $ictl] A"]
    set swing [root [list ::andelay::equations::replica_error $context $design $vgs_ref] 0.01 [expr {$vdd - 0.01}] \
        "the replica swing"]
    if {$vref <= 0} { fail [format "the reference's drain sits at %.3f V" $vref] }
    set replica [current $context nfet $tail_length [expr {$tail_fingers * $::andelay::equations::replica_scale}] \
        $vgs_ref [expr {$vdd - $swing}] 0]
    return [dict merge [dict create vdd $vdd ictl $ictl vgs_ref $vgs_ref vref $vref offset $offset th $th xh $xh \
        half_current $half_current swing $swing vbp [expr {$vdd - $swing}] replica $replica] $amp]
}

# the plain mirror: the reference diode-connected on vbn, and only the vbp replica
proc ::andelay::equations::plain_levels {context design ictl} {
    dict with design {}
    set vdd [dict get $context vdd]
    set vgs_ref [root [list ::andelay::equations::balance $ictl $context nfet $tail_length $reference_fingers diode 0 0] \
        0.01 $vdd "the reference diode at [format %.4g $ictl] A"]
    set swing [root [list ::andelay::equations::replica_error $context $design $vgs_ref] 0.01 [expr {$vdd - 0.01}] \
        "the replica swing"]
    set replica [current $context nfet $tail_length [expr {$tail_fingers * $::andelay::equations::replica_scale}] \
        $vgs_ref [expr {$vdd - $swing}] 0]
    return [dict create vdd $vdd ictl $ictl vgs_ref $vgs_ref vref $vgs_ref offset 0.0 th 0.0 xh 0.0 half_current 0.0 \
        swing $swing vbp [expr {$vdd - $swing}] replica $replica amp_current 0.0 plain 1]
}

# Meyer's gate capacitances of a device of several fingers: {cgs cgd cgb}, overlap included
proc ::andelay::equations::meyer {context type length fingers vgs vds vsb} {
    set row [row $context $type $length]
    lassign [::andelay::model::meyer $row [dict get $context celsius] $vgs $vds $vsb] source drain bulk
    set cox [dict get $row cox]
    set cov [dict get $row cov]
    return [list [expr {$fingers * ($cox * $source + $cov)}] [expr {$fingers * ($cox * $drain + $cov)}] \
        [expr {$fingers * $cox * $bulk}]]
}

proc ::andelay::equations::cv {context type length kind voltage} {
    set table [dict get $context cv $type $length]
    return [::andelay::model::cv_at [dict get $table $kind] [dict get $table step] $voltage]
}

# the stage's first delay guess for the fixed point: the output's capacitance at mid-swing with
# the next pair's oxide, charged over the swing by the tail current at half the supply
proc ::andelay::equations::delay_guess {stage design levels} {
    set swing [dict get $levels swing]
    set pair [dict get $stage pair]
    set c [expr {[::andelay::transition::lookup [dict get $stage output] [expr {[dict get $levels vdd] - 0.5 * $swing}]]
        + [dict get $design pair_fingers] * [dict get $pair cox]}]
    set i [::andelay::transition::lookup [dict get $stage tail_current] [expr {0.5 * [dict get $levels vdd] - 0.4}]]
    return [expr {0.7 * $c * $swing / $i}]
}

# the ring's timing from one stage's transition (lib/andelay/transition.tcl), with the datasheet
# load on the last stage's outputs, and the stage's figures at the crossing: the outputs' crossing
# vx, the tail node at its lowest, where the pair's inputs cross, the tail current's mean over a
# half period, the tail's Vds,sat there and its margin; `from` is a solution to start from
proc ::andelay::equations::timing {context design levels {from {}}} {
    variable stages
    variable output_load
    dict with design {}
    set stage [::andelay::transition::stage $context $design $levels]
    set ring [::andelay::transition::ring $stage $stages $output_load [delay_guess $stage $design $levels] $from]
    set tail [dict get $ring tail_low]
    set vgs_ref [dict get $levels vgs_ref]
    set row [row $context nfet $tail_length]
    set overdrive [expr {$vgs_ref - [::andelay::model::threshold $row 0 $tail]}]
    set vdsat [vds_sat $row [dict get $context celsius] $overdrive]
    return [dict create f [dict get $ring f] delay [dict get $ring delay] delay_last [dict get $ring delay_last] \
        delay_first [dict get $ring delay_first] vx [dict get $ring vx] tail $tail iss [dict get $ring iss] \
        vdsat $vdsat margin [expr {$tail - $vdsat}] load [dict get $ring c_x] slope [dict get $ring slope] \
        high [dict get $ring high] low [dict get $ring low] passes [dict get $ring passes] \
        tail_region [::andelay::model::region $row [dict get $context celsius] $vgs_ref $tail 0] \
        solution [dict get $ring solution]]
}

# a device's Vds,sat as the kit's model reports it (its vdsat, which the benches subtract from the
# tail node): the smoothed overdrive in strong inversion and 2 kT/q below threshold, where the current
# saturates after a few kT/q, in quadrature, over the triode factor. The overdrive alone goes to zero
# below threshold and was 0.010 to 0.016 V under the kit's vdsat of a tail finger (2/2 um) at the
# tail's bias; with 2 kT/q it is within 0.006 V of it at Vgs 0.51 to 0.79 V and within 0.004 V from
# 0.57 to 0.77 V, at Vds 0.2 V at sf 0 C, ss 0 C and tt 27 C
proc ::andelay::equations::vds_sat {row celsius overdrive} {
    set veff [::andelay::model::effective_overdrive $row $celsius $overdrive]
    set thermal [expr {2.0 * [::andelay::noise::thermal_voltage $celsius]}]
    return [expr {hypot($veff, $thermal) / [::andelay::model::body_factor $row 0]}]
}

# the tail's lowest point and its margin as the schematic netlists have the stage: without the
# p-well's junction on the tail node, which they leave out (review row E2) and which holds the tail
# node up. The transition with it sat 0.026 and 0.029 V above the schematic ring's lowest tail node
# at sf 0 C and ss 0 C and 1.62 V, and the junction as a linear capacitor on every tail of that
# ring raised its lowest tail node by 0.012 and 0.029 V, so the margin without it is the one the
# benches measure and the smaller one. The fixed point starts cold: started from the point's own
# solution at ss 0 C and 1.62 V it stopped 0.010 V low, its crossing still drifting, and a cold
# start that does not settle is run again from that solution: {tail vdsat margin}, empty for a pair
# on vss
proc ::andelay::equations::schematic_margin {context design point} {
    variable stages
    variable output_load
    if {![isolated $design]} { return {} }
    set stage [::andelay::transition::stage $context $design $point 0]
    if {[catch {::andelay::transition::ring $stage $stages $output_load [delay_guess $stage $design $point]} ring]} {
        set ring [::andelay::transition::ring $stage $stages $output_load [dict get $point delay] [dict get $point solution]]
    }
    set tail [dict get $ring tail_low]
    set row [row $context nfet [dict get $design tail_length]]
    set overdrive [expr {[dict get $point vgs_ref] - [::andelay::model::threshold $row 0 $tail]}]
    set vdsat [vds_sat $row [dict get $context celsius] $overdrive]
    return [dict create tail $tail vdsat $vdsat margin [expr {$tail - $vdsat}]]
}

# every figure at one control current; `from` is a solution to start from. A warm start that does
# not settle is run again cold: started from the nominal solution with vbp 10 mV higher, the
# isolated pair's stage at sf 0 C kept its outputs moving by 10 to 120 mV for 30 passes
proc ::andelay::equations::point {context design ictl {from {}}} {
    set levels [levels $context $design $ictl]
    if {[llength $from] == 0 || [catch {timing $context $design $levels $from} timing]} {
        set timing [timing $context $design $levels]
    }
    set point [dict merge $levels $timing]
    return [dict merge $point [dict create current [core_current $point]]]
}

# core current: every tail, the vbp replica, the half-stage replica, the amplifier with its bias
# leg, and the control current into the reference, once
proc ::andelay::equations::core_current {point} {
    variable stages
    dict with point {
        return [expr {$stages * $iss + $replica + $half_current + $amp_current + $ictl}]
    }
}

# the control current for a frequency: the secant of ln f against ln ictl from `start`, each step
# at most a factor of 3, until the frequency is within `tolerance`: {ictl point slope}, the slope
# d ln f / d ln ictl of the last two points
variable ::andelay::equations::control_tolerance 2e-4
proc ::andelay::equations::control_point {context design target {start 15e-6} {steps 12}} {
    variable control_tolerance
    set what [format "the control current for %.4g MHz" [expr {$target / 1e6}]]
    set x [expr {log($start)}]
    set known {}
    for {set step 0} {$step < $steps} {incr step} {
        set ictl [expr {exp($x)}]
        # every point starts cold: started from the last point's solution, the fixed point kept a
        # bias of up to 0.8 % towards it at sf 0 C and 120 MHz, or cycled, and the secant never
        # closed; cold points lie on a smooth curve and cost about the same
        if {[catch {point $context $design $ictl} point]} {
            if {[llength $known] == 0} { fail "$what: at [format %.4g $ictl] A, $point" }
            # back halfway towards the last point that ran
            set x [expr {0.5 * ($x + [lindex $known end 0])}]
            continue
        }
        set y [expr {log([dict get $point f] / $target)}]
        lappend known [list $x $y $point]
        if {abs($y) < $control_tolerance} {
            set slope [expr {[llength $known] > 1 ? ([lindex $known end-1 1] - $y) / ([lindex $known end-1 0] - $x) : 0.8}]
            return [list $ictl $point $slope]
        }
        if {[llength $known] == 1} {
            set slope 0.8
        } else {
            set slope [expr {([lindex $known end-1 1] - $y) / ([lindex $known end-1 0] - $x)}]
            if {$slope <= 0.05} { set slope 0.8 }
        }
        set move [expr {-$y / $slope}]
        set x [expr {$x + max(-log(3.0), min(log(3.0), $move))}]
    }
    fail "$what: not within [expr {100 * $control_tolerance}] % after $steps points\
        ([join [lmap point $known {format "%.4g A %.4g MHz" [expr {exp([lindex $point 0])}] \
            [expr {[dict get [lindex $point 2] f] / 1e6}]}] {, }])"
}

proc ::andelay::equations::control_for {context design target args} {
    return [lindex [control_point $context $design $target {*}$args] 0]
}

# the amplifier tail's Vds,sat: its smoothed overdrive over the triode factor
proc ::andelay::equations::amp_vdsat {context design levels} {
    set row [row $context pfet [dict get $design amp_tail_length]]
    set overdrive [expr {[dict get $levels vdd] - [dict get $levels amp_pb] - [::andelay::model::threshold $row 0 0]}]
    return [expr {[::andelay::model::effective_overdrive $row [dict get $context celsius] $overdrive]
        / [::andelay::model::body_factor $row 0]}]
}

# the kit's MIM capacitor per um^2 and per um of edge, from an .ac run of a 10 x 10 and a
# 20 x 20 um capacitor at tt (206.0 and 812.0 fF; benches/mim_cap.sp, tests/size.test)
variable ::andelay::equations::mim_area 2.0e-15
variable ::andelay::equations::mim_edge 0.15e-15

proc ::andelay::equations::mim {side} {
    variable mim_area
    variable mim_edge
    return [expr {$mim_area * $side * $side + $mim_edge * 4.0 * $side}]
}

# the gate capacitance of a device of several fingers, every part counted
proc ::andelay::equations::gate_capacitance {context type length fingers vgs vds vsb} {
    return [::tcl::mathop::+ {*}[meyer $context $type $length $fingers $vgs $vds $vsb]]
}

# the filter's MIM capacitor from vbp to vdd
proc ::andelay::equations::filter_capacitor {design} {
    set side [dict get [filters $design] cap_side]
    if {$side <= 0} { return 0.0 }
    return [mim $side]
}

# the bias loop at one point, as two nodes: vbn (the amplifier's output, every gate on vbn) and
# the reference's drain, joined by the compensation capacitor and the reference's own cgd. The
# amplifier drives vbn from the reference's drain less the half-stage's tail node, which vbn moves
# through the replica by -k_r behind one pole. The closed loop from the control current to a
# tail's current is third order; the figures are the overshoot, time to peak and settling of its
# step, and the Miller figures of the open loop
proc ::andelay::equations::loop {context design levels} {
    variable stages
    dict with design {}
    dict with levels {}
    set vdd [dict get $context vdd]
    set celsius [dict get $context celsius]
    set half [half_stage $design]

    # vbn: the gates of the tails, both replica tails, the reference and the amplifier's bias leg
    set c_vbn [expr {$stages * [gate_capacitance $context nfet $tail_length $tail_fingers $vgs_ref $tail 0]
        + [gate_capacitance $context nfet $tail_length [expr {$tail_fingers / 2}] $vgs_ref $vbp 0]
        + [gate_capacitance $context nfet $tail_length [dict get $half tail] $vgs_ref $th 0]
        + [gate_capacitance $context nfet $tail_length $amp_bias_fingers $vgs_ref $amp_pb 0]}]
    lassign [meyer $context nfet $tail_length $reference_fingers $vgs_ref $vref 0] ref_gs ref_gd ref_gb
    set c_vbn [expr {$c_vbn + $ref_gs + $ref_gb
        + $amp_load_fingers * [cv $context nfet $amp_load_length cj $vgs_ref]
        + $amp_fingers * [cv $context pfet $amp_length cj [expr {$amp_source - $vgs_ref}]]}]
    # the reference's drain: its junction, the amplifier's input gate and the follower's gate
    set c_ref [expr {$reference_fingers * [cv $context nfet $tail_length cj $vref]
        + [gate_capacitance $context pfet $amp_length $amp_fingers $amp_vsg [expr {$amp_source - $amp_aa}] 0]
        + [gate_capacitance $context nfet $tail_length 1 [expr {$vref - $vgs_ref}] [expr {$vdd - $vgs_ref}] $vgs_ref]}]
    set c_c [expr {[mim $cc_side] + $ref_gd}]

    set gm_ref [gm $context nfet $tail_length $reference_fingers $vgs_ref $vref 0]
    set g_ref [expr {$reference_fingers * [::andelay::model::output_conductance [row $context nfet $tail_length] \
        $celsius $vgs_ref $vref 0]}]
    set gm_t [gm $context nfet $tail_length $tail_fingers $vgs_ref $tail 0]

    # the replica's gain from vbn to th, -d th / d vbn: k_fixed with vbp held, where the replica's
    # output is a high-impedance node at balance, and k_r with vbp re-solved, because vbp follows
    # vbn through the vbp replica's tail and its gated loads carry more as the half tail does; the
    # vbp node's own pole (tens of MHz) is left out
    foreach {name follow} {k_fixed 0 k_r 1} {
        set moved {}
        foreach delta {-5e-4 5e-4} {
            set at [expr {$vgs_ref + $delta}]
            set vbp_at $vbp
            if {$follow} {
                set vbp_at [expr {$vdd - [root [list ::andelay::equations::replica_error $context $design $at] \
                    0.01 [expr {$vdd - 0.01}] "the replica swing"]}]
            }
            lappend moved [lindex [half_stage_levels $context $design $at $vbp_at] 0]
        }
        set $name [expr {-([lindex $moved 1] - [lindex $moved 0]) / 1e-3}]
    }
    set gm_ht [gm $context nfet $tail_length [dict get $half tail] $vgs_ref $th 0]

    # the replica's output and tail node move together behind the pair half, so the path is one
    # pole: k_r / (1 + s tau), tau = C_r k_fixed / gm_ht with C_r every capacitance on xh and th
    set drop [expr {$vdd - $xh}]
    set swing_h [expr {$vdd - $vbp}]
    lassign [meyer $context pfet $load_length [dict get $half load] $drop $drop 0] load_gs - load_gb
    lassign [meyer $context pfet $load_length [dict get $half load] $swing_h $drop 0] - gated_gd
    lassign [meyer $context nfet $pair_length [dict get $half pair] [expr {$xh - $th}] [expr {$xh - $th}] [pair_vsb $design $th]] \
        - - pair_gb
    if {[isolated $design]} {
        # in its own p-well the pair half's gate-bulk part and drain junction join xh to th, which
        # move together, and the well's junction to vdd sits on th
        set pair_part [{*}[well $context $design [dict get $half pair]] [expr {$vdd - $th}]]
    } else {
        set pair_part [expr {$pair_gb
            + [dict get $half pair] * ([cv $context nfet $pair_length cj $xh] + [cv $context nfet $pair_length cj $th])}]
    }
    set c_r [expr {$load_gs + $load_gb + $gated_gd + 2 * [dict get $half load] * [cv $context pfet $load_length cj $drop]
        + $pair_part + [dict get $half tail] * [cv $context nfet $tail_length cj $th]}]
    set tau [expr {$c_r * $k_fixed / $gm_ht}]

    # node 1: [(g_amp + s(C1 + Cc))(1 + s tau) - gm_amp k_r] v1 - (gm_amp + s Cc)(1 + s tau) v2 = 0
    # node 2: (gm_ref - s Cc) v1 + (g_ref + s(C2 + Cc)) v2 = i
    set lag [list 1.0 $tau]
    set y11 [poly_add [poly_mul [list $g_amp [expr {$c_vbn + $c_c}]] $lag] [list [expr {-$gm_amp * $k_r}]]]
    set y12 [poly_mul [list $gm_amp $c_c] $lag]
    set y21 [list $gm_ref [expr {-$c_c}]]
    set y22 [list $g_ref [expr {$c_ref + $c_c}]]
    set denominator [poly_add [poly_mul $y11 $y22] [poly_mul $y12 $y21]]
    set numerator $y12
    if {![stable $denominator]} {
        fail "the bias loop is unstable: characteristic polynomial [lmap c $denominator {format %.3g $c}] (rising powers of s)"
    }
    set a0 [lindex $denominator 0]
    set wn [expr {pow($a0 / [lindex $denominator end], 1.0 / ([llength $denominator] - 1))}]
    lassign [step_peak $numerator $denominator] overshoot peak_time settle_time
    # the Miller figures: the dominant pole, the unity-gain frequency gm_amp / Cc, the second pole
    set p1 [expr {$g_amp * $g_ref / ($gm_ref * $c_c)}]
    set unity [expr {$gm_amp / $c_c}]
    set p2 [expr {$gm_ref * $c_c / ($c_vbn * $c_ref + $c_c * ($c_vbn + $c_ref))}]
    set margin [expr {90.0 - atan($unity / $p2) * 180.0 / acos(-1)}]
    return [dict create numerator $numerator denominator $denominator c_vbn $c_vbn c_ref $c_ref c_c $c_c gm_ref $gm_ref \
        g_ref $g_ref gm_amp $gm_amp \
        g_amp $g_amp k_r $k_r k_fixed $k_fixed tau_replica $tau c_replica $c_r gm_tail $gm_t wn $wn overshoot $overshoot peak_time $peak_time \
        settle_time $settle_time p1 $p1 unity $unity p2 $p2 phase_margin $margin]
}

# polynomials as coefficient lists in rising powers of s
proc ::andelay::equations::poly_mul {p q} {
    set result [lrepeat [expr {[llength $p] + [llength $q] - 1}] 0.0]
    foreach i [lsearch -all $p *] a $p {
        foreach j [lsearch -all $q *] b $q {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + $a * $b}]
        }
    }
    return $result
}

proc ::andelay::equations::poly_add {p q} {
    set result {}
    for {set i 0} {$i < max([llength $p], [llength $q])} {incr i} {
        set a [expr {$i < [llength $p] ? [lindex $p $i] : 0.0}]
        set b [expr {$i < [llength $q] ? [lindex $q $i] : 0.0}]
        lappend result [expr {$a + $b}]
    }
    return $result
}

# Routh-Hurwitz for a polynomial of order 2 or 3 in rising powers: every coefficient of one sign,
# and for order 3 also a1 a2 > a0 a3
proc ::andelay::equations::stable {p} {
    if {[llength $p] < 3 || [llength $p] > 4} { fail "stability is decided for order 2 or 3, not [expr {[llength $p] - 1}]" }
    foreach c $p { if {$c <= 0} { return 0 } }
    if {[llength $p] == 4} {
        lassign $p a0 a1 a2 a3
        return [expr {$a1 * $a2 > $a0 * $a3}]
    }
    return 1
}

# the unit step response of numerator / denominator (rising powers of s, the numerator of lower
# order), normalised to its final value, by fourth-order Runge-Kutta over 40 periods of the
# denominator's natural frequency in 8000 steps: {overshoot peak_time settle_time}, the settling
# time being the last time outside 1 % of the final value
proc ::andelay::equations::step_peak {numerator denominator} {
    set order [expr {[llength $denominator] - 1}]
    if {$order < 1 || [llength $numerator] > $order} { fail "the step response needs a proper transfer function" }
    set top [lindex $denominator end]
    set a0 [lindex $denominator 0]
    if {$top <= 0 || $a0 <= 0} { fail "the step response needs positive end coefficients, not $a0 and $top" }
    # controllable form: x^(n) = (u - sum a_i x^(i)) / a_n, y = sum b_i x^(i)
    set wn [expr {pow($a0 / $top, 1.0 / $order)}]
    set count 8000
    set h [expr {40.0 * 2.0 * acos(-1) / $wn / $count}]
    set state [lrepeat $order 0.0]
    set final [expr {[lindex $numerator 0] / $a0}]
    set derivative [list apply {{denominator order state} {
        set result [lrange $state 1 end]
        set sum 1.0
        foreach a [lrange $denominator 0 end-1] x $state { set sum [expr {$sum - $a * $x}] }
        lappend result [expr {$sum / [lindex $denominator end]}]
    }} $denominator $order]
    set add [list apply {{state k h} { lmap x $state d $k { expr {$x + $h * $d} } }}]
    set peak 0.0
    set peak_time 0.0
    set settle 0.0
    for {set index 1} {$index <= $count} {incr index} {
        set k1 [{*}$derivative $state]
        set k2 [{*}$derivative [{*}$add $state $k1 [expr {$h / 2}]]]
        set k3 [{*}$derivative [{*}$add $state $k2 [expr {$h / 2}]]]
        set k4 [{*}$derivative [{*}$add $state $k3 $h]]
        set state [lmap x $state d1 $k1 d2 $k2 d3 $k3 d4 $k4 { expr {$x + $h / 6 * ($d1 + 2 * $d2 + 2 * $d3 + $d4)} }]
        set y 0.0
        foreach b $numerator x $state { if {$b ne ""} { set y [expr {$y + $b * $x}] } }
        set y [expr {$y / $final}]
        set t [expr {$index * $h}]
        if {$y > $peak} {
            set peak $y
            set peak_time $t
        }
        if {abs($y - 1.0) > 0.01} { set settle $t }
    }
    return [list [expr {max($peak - 1.0, 0.0)}] $peak_time $settle]
}

# the pushing supplies: 1.62 to 1.98 V in 0.09 V steps, the middle one nominal
variable ::andelay::equations::supplies {1.62 1.71 1.8 1.89 1.98}

# the largest change between neighbouring supplies per volt over the frequency at 1.8 V, in %/V:
# {pushing frequencies}
proc ::andelay::equations::steepest {frequencies} {
    variable supplies
    if {[llength $frequencies] != [llength $supplies]} {
        fail "[llength $frequencies] frequencies for [llength $supplies] supplies"
    }
    set nominal [lindex $frequencies 2]
    set worst 0.0
    for {set index 1} {$index < [llength $supplies]} {incr index} {
        set slope [expr {([lindex $frequencies $index] - [lindex $frequencies $index-1])
            / ([lindex $supplies $index] - [lindex $supplies $index-1]) / $nominal * 100.0}]
        if {abs($slope) > abs($worst)} { set worst $slope }
    }
    return [list $worst $frequencies]
}

# pushing: the control current held while VDD steps over the supplies, each point started from the
# solution at 1.8 V: {pushing frequencies points}
proc ::andelay::equations::pushing {fits corner design ictl nominal} {
    variable supplies
    set frequencies {}
    set points {}
    foreach vdd $supplies {
        if {$vdd == [dict get $nominal vdd]} {
            set at $nominal
        } else {
            set at [point [context $fits $corner $vdd] $design $ictl [dict get $nominal solution]]
        }
        lappend frequencies [dict get $at f]
        lappend points $at
    }
    return [list {*}[steepest $frequencies] $points]
}

# |N(j w) / N(0)|^2 / |D(j w) / D(0)|^2 for polynomials in rising powers of s
proc ::andelay::equations::ratio_transfer {numerator denominator f} {
    set w [expr {2.0 * acos(-1) * $f}]
    set result 1.0
    foreach {poly sense} [list $numerator 1 $denominator -1] {
        set re 0.0
        set im 0.0
        set power 1.0
        foreach c $poly index [lsearch -all $poly *] {
            switch -- [expr {$index % 4}] {
                0 { set re [expr {$re + $c * $power}] }
                1 { set im [expr {$im + $c * $power}] }
                2 { set re [expr {$re - $c * $power}] }
                3 { set im [expr {$im - $c * $power}] }
            }
            set power [expr {$power * $w}]
        }
        set magnitude [expr {($re ** 2 + $im ** 2) / [lindex $poly 0] ** 2}]
        set result [expr {$sense > 0 ? $result * $magnitude : $result / $magnitude}]
    }
    return $result
}

# the delay's sensitivities from the transition at one point, each from one more integration
# started from the point's solution: eps, d ln t_d / d ln Iss with vbp held, and dvbp,
# d ln f / d vbp with the tails held
proc ::andelay::equations::sensitivities {context design point} {
    variable stages
    variable output_load
    set from [dict get $point solution]
    set stage [::andelay::transition::stage $context $design $point]
    set scaled [::andelay::transition::scale_tail $stage 1.02]
    set moved [dict replace $point vbp [expr {[dict get $point vbp] + 0.01}] swing [expr {[dict get $point swing] - 0.01}]]
    set shifted_stage [::andelay::transition::stage $context $design $moved]
    set guess [lindex $from 1]
    # the base is integrated again from the same start as the two moved runs, rather than taken
    # from the point, so that the fixed point's own tolerance cancels in the differences; if a
    # warm start does not settle, all three run cold
    set frequencies [list apply {{stages load guess from stages_list} {
        lmap stage $stages_list { dict get [::andelay::transition::ring $stage $stages $load $guess $from] f }
    }} $stages $output_load]
    if {[catch {{*}$frequencies $guess $from [list $stage $scaled $shifted_stage]} found]} {
        set found [{*}$frequencies [delay_guess $stage $design $point] {} [list $stage $scaled $shifted_stage]]
    }
    lassign $found base up shifted
    return [dict create eps [expr {log($up / $base) / log(1.02)}] dvbp [expr {log($shifted / $base) / 0.01}]]
}

# the numerator of the transfer from a voltage in series with the amplifier's th input to vbn,
# with ictl fixed: y22 = g_ref + s (C_ref + Cc), times the replica's lag (1 + s tau) for the
# amplifier's own noise; noise made inside the replica is already behind that lag
proc ::andelay::equations::amp_transfer {loop lag} {
    set y22 [list [dict get $loop g_ref] [expr {[dict get $loop c_ref] + [dict get $loop c_c]}]]
    if {!$lag} { return $y22 }
    return [poly_mul $y22 [list 1.0 [dict get $loop tau_replica]]]
}

# the amplifier's input noise, one-sided in V^2/Hz: its pfet pair and its nfet mirror
proc ::andelay::equations::amplifier_noise {context design point loop} {
    dict with design {}
    set kT [::andelay::noise::kT [dict get $context celsius]]
    set gm_amp [dict get $loop gm_amp]
    set amp_aa [dict get $point amp_aa]
    set gm_mirror [gm $context nfet $amp_load_length $amp_load_fingers $amp_aa $amp_aa 0]
    set gamma_a [dict get [row $context pfet $amp_length] gamma_n]
    set gamma_m [dict get [row $context nfet $amp_load_length] gamma_n]
    return [expr {2.0 * 4.0 * $kT * ($gamma_a / $gm_amp + $gamma_m * $gm_mirror / $gm_amp ** 2)}]
}

# the regulated bias loop's thermal noise sources, each as an equivalent control current
# (one-sided, A^2/Hz) and the numerator of its transfer to vbn over the loop's denominator: the
# reference's own; the amplifier's input noise, which at DC acts as a control current of -g_ref
# times it; and the half-stage replica's noise at th, which takes the same path without the lag
proc ::andelay::equations::loop_noise {context design point loop} {
    dict with design {}
    set kT [::andelay::noise::kT [dict get $context celsius]]
    set gamma_t [dict get [row $context nfet $tail_length] gamma_n]
    set g_ref [dict get $loop g_ref]
    set half [half_stage_noise $context $design $point]
    set own [expr {[dict get $half density] - [dict get $half replica]}]
    return [dict create \
        reference [list [expr {4.0 * $kT * $gamma_t * [dict get $loop gm_ref]}] [dict get $loop numerator]] \
        amplifier [list [expr {$g_ref ** 2 * [amplifier_noise $context $design $point $loop]}] [amp_transfer $loop 1]] \
        half [list [expr {$g_ref ** 2 * $own}] [amp_transfer $loop 0]] \
        replica [list [expr {$g_ref ** 2 * [dict get $half replica]}] [amp_transfer $loop 0]]]
}

# the same sources at vbn, in V^2/Hz at a frequency, with the control current fixed; ngspice's
# .noise of the bias cell checks it (tests/jitter.test)
proc ::andelay::equations::vbn_noise {context design point loop f} {
    set denominator [dict get $loop denominator]
    set to_vbn [expr {([dict get $loop gm_amp] / [lindex $denominator 0]) ** 2}]
    set result {}
    dict for {name source} [loop_noise $context $design $point $loop] {
        lassign $source density numerator
        dict set result $name [expr {$density * $to_vbn * [ratio_transfer $numerator $denominator $f]}]
    }
    return $result
}

# the half-stage replica's thermal noise at th with vbn and vbp held, one-sided, in V^2/Hz at low
# frequency. The pair half's current is a v_xh - b v_th (b carries its body effect when the pair
# shares the substrate), the loads give G_load at xh and the tail g_t at th, so
# v_th = (a i_load / G_load + i_pair - i_tail (1 + a / G_load)) / (b + g_t + a g_t / G_load)
proc ::andelay::equations::half_stage_noise {context design point} {
    dict with design {}
    set vdd [dict get $context vdd]
    set th [dict get $point th]
    set xh [dict get $point xh]
    set swing [expr {$vdd - [dict get $point vbp]}]
    set vgs_ref [dict get $point vgs_ref]
    set kT [::andelay::noise::kT [dict get $context celsius]]
    set half [half_stage $design]
    set step 1e-4
    set slope [list apply {{step command} {
        expr {([{*}$command $step] - [{*}$command [expr {-$step}]]) / (2.0 * $step)}
    }} $step]

    set drop [expr {$vdd - $xh}]
    set loads [list apply {{context design half swing drop delta} {
        set moved [expr {$drop + $delta}]
        expr {[::andelay::equations::current $context pfet [dict get $design load_length] [dict get $half load] $moved $moved 0]
            + [::andelay::equations::current $context pfet [dict get $design load_length] [dict get $half load] $swing $moved 0]}
    }} $context $design $half $swing $drop]
    set g_load [{*}$slope $loads]
    set pair [list apply {{context design half xh th raise_drain delta} {
        set drain [expr {$xh + $raise_drain * $delta}]
        set source [expr {$th - (1 - $raise_drain) * $delta}]
        ::andelay::equations::current $context nfet [dict get $design pair_length] [dict get $half pair] \
            [expr {$drain - $source}] [expr {$drain - $source}] [::andelay::equations::pair_vsb $design $source]
    }} $context $design $half $xh $th]
    set a [{*}$slope [linsert $pair end 1]]
    set b [{*}$slope [linsert $pair end 0]]
    set tail [list apply {{context design half vgs th delta} {
        ::andelay::equations::current $context nfet [dict get $design tail_length] [dict get $half tail] $vgs [expr {$th + $delta}] 0
    }} $context $design $half $vgs_ref $th]
    set g_tail [{*}$slope $tail]

    set gamma_p [dict get [row $context pfet $load_length] gamma_n]
    set gamma_n [dict get [row $context nfet $pair_length] gamma_n]
    set gamma_t [dict get [row $context nfet $tail_length] gamma_n]
    set gm_diode [gm $context pfet $load_length [dict get $half load] $drop $drop 0]
    set gm_gated [gm $context pfet $load_length [dict get $half load] $swing $drop 0]
    set gm_pair [gm $context nfet $pair_length [dict get $half pair] [expr {$xh - $th}] [expr {$xh - $th}] [pair_vsb $design $th]]
    set gm_tail [gm $context nfet $tail_length [dict get $half tail] $vgs_ref $th 0]
    set denominator [expr {($b + $g_tail + $a * $g_tail / $g_load) ** 2}]
    set load_part [expr {4.0 * $kT * $gamma_p * ($gm_diode + $gm_gated) * ($a / $g_load) ** 2 / $denominator}]
    set pair_part [expr {4.0 * $kT * $gamma_n * $gm_pair / $denominator}]
    set tail_part [expr {4.0 * $kT * $gamma_t * $gm_tail * (1.0 + $a / $g_load) ** 2 / $denominator}]
    # behind vbp's filter the gated loads' gates sit on the replica's own node, whose noise moves
    # their current as a load's own noise does
    set replica_part 0.0
    if {[dict get [filters $design] p_length] > 0} {
        set replica_part [expr {[replica_noise $context $design $point] * $gm_gated ** 2 * ($a / $g_load) ** 2 / $denominator}]
    }
    return [dict create density [expr {$load_part + $pair_part + $tail_part + $replica_part}] load $load_part \
        pair $pair_part tail $tail_part replica $replica_part g_load $g_load a $a b $b g_tail $g_tail gm_tail $gm_tail \
        k_fixed [expr {$gm_tail * (1.0 + $a / $g_load) / sqrt($denominator)}]]
}

# the vbp replica's load and tail noise at its own node, one-sided, in V^2/Hz at low frequency:
# {density gm_replica g_replica gm_replica_tail}
proc ::andelay::equations::replica_node {context design point} {
    variable replica_scale
    dict with design {}
    set swing [dict get $point swing]
    set celsius [dict get $context celsius]
    set kT [::andelay::noise::kT $celsius]
    set replica_fingers [expr {2 * $load_fingers * $replica_scale}]
    set replica_tail [expr {$tail_fingers * $replica_scale}]
    set gm_replica [gm $context pfet $load_length $replica_fingers $swing $swing 0]
    set g_replica [expr {$gm_replica + $replica_fingers * [::andelay::model::output_conductance \
        [row $context pfet $load_length] $celsius $swing $swing 0]}]
    set gm_replica_tail [gm $context nfet $tail_length $replica_tail [dict get $point vgs_ref] [dict get $point vbp] 0]
    set gamma_p [dict get [row $context pfet $load_length] gamma_n]
    set gamma_t [dict get [row $context nfet $tail_length] gamma_n]
    set density [expr {4.0 * $kT * ($gamma_p * $gm_replica + $gamma_t * $gm_replica_tail) / $g_replica ** 2}]
    return [list $density $gm_replica $g_replica $gm_replica_tail]
}

proc ::andelay::equations::replica_noise {context design point} {
    return [lindex [replica_node $context $design $point] 0]
}

# the Pelgrom coefficients of data/fits/mismatch.csv: a dict from type to {a_vt V.um a_beta um}
proc ::andelay::equations::read_mismatch {path} {
    if {![file readable $path]} { fail "mismatch table $path is missing" }
    set lines [split [string trim [::andelay::spice::slurp $path]] \n]
    set header [split [lindex $lines 1] ,]
    if {$header ne {type width length samples sigma_vt sigma_beta a_vt a_beta}} {
        fail "mismatch table $path: header is '[lindex $lines 1]'"
    }
    set table {}
    foreach line [lrange $lines 2 end] {
        lassign [split $line ,] type - - - - - a_vt a_beta
        if {![::andelay::spice::number $a_vt] || ![::andelay::spice::number $a_beta]} {
            fail "mismatch table $path: bad row '$line'"
        }
        dict set table $type [dict create a_vt $a_vt a_beta $a_beta]
    }
    foreach type {nfet pfet} {
        if {![dict exists $table $type]} { fail "mismatch table $path has no $type row" }
    }
    return $table
}

# the spread of frequency over mismatch: the reference moves every tail at once, each tail and
# each load its own stage, which averages over the stages
proc ::andelay::equations::spread {context design point mismatch} {
    variable stages
    dict with design {}
    dict with point {}
    set tail_width [dict get [::andelay::characterise::device nfet] width]
    set load_width [dict get [::andelay::characterise::device pfet] width]
    set gm_tail [gm $context nfet $tail_length 1 $vgs_ref $tail 0]
    set id_tail [current $context nfet $tail_length 1 $vgs_ref $tail 0]
    # a single device carries 1/sqrt(2) of the pair sigma that A_VT and A_beta give
    set relative [list apply {{mismatch type area gm_over_id} {
        set a_vt [dict get $mismatch $type a_vt]
        set a_beta [dict get $mismatch $type a_beta]
        expr {sqrt(($gm_over_id * $a_vt) ** 2 + $a_beta ** 2) / sqrt(2.0 * $area)}
    }} $mismatch nfet]
    set tail_sigma [{*}$relative [expr {$tail_width * $tail_length * $tail_fingers}] [expr {$gm_tail / $id_tail}]]
    set reference_sigma [{*}$relative [expr {$tail_width * $tail_length * $reference_fingers}] [expr {$gm_tail / $id_tail}]]
    # a load's threshold against the replica's moves the low level, and the swing with it
    set load_area [expr {$load_width * $load_length * 2 * $load_fingers}]
    set swing_sigma [expr {[dict get $mismatch pfet a_vt] / sqrt(2.0 * $load_area) / $swing}]
    set relative_sigma [expr {sqrt($reference_sigma ** 2 + ($tail_sigma ** 2 + $swing_sigma ** 2) / $stages)}]
    return [dict create sigma_f_over_f $relative_sigma tail $tail_sigma reference $reference_sigma swing $swing_sigma]
}

# the figures of one design at one corner: the control current for a frequency at 1.8 V, and
# there pushing, the tail margin at 1.62 V (the pushing point there), the bias loop, jitter and
# current
proc ::andelay::equations::corner_figures {fits corner design target} {
    variable supplies
    set nominal [context $fits $corner 1.8]
    lassign [control_point $nominal $design $target] ictl point eta
    lassign [pushing $fits $corner $design $ictl $point] push frequencies points
    set low_supply [lindex $points [lsearch -exact -real $supplies 1.62]]
    # the tail margin at 1.62 V as the schematic ring has it, which the crossings bench measures
    set low_supply [dict merge $low_supply [schematic_margin [context $fits $corner 1.62] $design $low_supply]]
    set loop {}
    if {![dict exists $point plain]} { set loop [loop $nominal $design $point] }
    package require andelay::jitter::predict
    set jitter [::andelay::jitter::predict $nominal $design $point $eta $loop]
    set figures [dict create ictl $ictl eta $eta point $point jitter $jitter margin_1v62 [dict get $low_supply margin] \
        tail_1v62 [dict get $low_supply tail] vdsat_1v62 [dict get $low_supply vdsat] pushing $push \
        push_frequencies $frequencies loop $loop]
    if {$loop ne ""} {
        dict set figures amp_headroom_1v62 [dict get $low_supply amp_headroom]
        dict set figures amp_vdsat_1v62 [amp_vdsat [context $fits $corner 1.62] $design $low_supply]
    }
    return $figures
}

package provide andelay::equations 0.1
