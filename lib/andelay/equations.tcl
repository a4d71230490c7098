package require Tcl 8.6
package require math::calculus
package require andelay::model
package require andelay::noise
package require andelay::fit
package require andelay::characterise

namespace eval ::andelay::equations {
    variable stages 4

    # t_d = k C_L Vsw / Iss. A linear four-stage ring at 45 degrees per stage would give pi/4, but
    # the first written ring4 ran 125.2 MHz at tt 27 C where pi/4 predicted 100 MHz, so k is chosen
    # once there, from that run (doc/ring4.md): 0.785 x 100 / 125.2
    variable k 0.627

    # the running ring crosses this fraction of Vsw below VDD; chosen once from the same run
    # (crossing 1.160 V, Vsw 1.085 V), where mid-swing would have put it 0.1 V too high
    variable crossing 0.590

    # wiring per output node, an estimate until the ring4 layout is extracted
    variable wiring 3e-15

    # the datasheet load on outp and outn, which are the outputs of the last stage
    variable output_load 20e-15

    # the replica is half a stage: half the tail fingers into one side's diode-connected load
    variable replica_scale 0.5

    # samples of each capacitance over the swing
    variable samples 12

    variable roots {}
}

proc ::andelay::equations::fail {message} {
    return -code error -errorcode {ANDELAY EQUATIONS} $message
}

# a root of a command prefix between two points with tcllib's Brent method; nested calls stack
proc ::andelay::equations::function {x} {
    variable roots
    return [{*}[lindex $roots end] $x]
}

proc ::andelay::equations::root {command low high what} {
    variable roots
    set at_low [{*}$command $low]
    set at_high [{*}$command $high]
    if {$at_low * $at_high > 0} {
        fail [format "%s has no solution between %.4g and %.4g" $what $low $high]
    }
    lappend roots $command
    set tolerance [expr {1e-7 * max(abs($low), abs($high))}]
    set status [catch {::math::calculus::root_brent ::andelay::equations::function $low $high $tolerance} value]
    set roots [lrange $roots 0 end-1]
    if {$status} { fail "$what: $value" }
    return $value
}

# the fit rows and C-V rows of every type and length at one corner, and the supply
proc ::andelay::equations::context {fits corner vdd} {
    set celsius [dict get [::andelay::spice::corner $corner] temp]
    set context [dict create corner $corner vdd $vdd celsius $celsius]
    dict for {type lengths} $fits {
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
    return $fits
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

# one side of the pair at the crossing: gate and drain at Vx, source at the tail node
proc ::andelay::equations::pair_error {context design vx iss tail} {
    dict with design {}
    set overdrive [expr {$vx - $tail}]
    return [expr {[current $context nfet $pair_length $pair_fingers $overdrive $overdrive $tail] - $iss / 2.0}]
}

# the DC levels of a running stage at one control current: the reference, the replica's swing,
# the crossing of both outputs and the tail node there
proc ::andelay::equations::levels {context design ictl} {
    dict with design {}
    set vdd [dict get $context vdd]
    set vgs_ref [root [list ::andelay::equations::balance $ictl $context nfet $tail_length $reference_fingers diode 0 0] \
        0.01 $vdd "the reference diode at [format %.4g $ictl] A"]
    set swing [root [list ::andelay::equations::replica_error $context $design $vgs_ref] 0.01 [expr {$vdd - 0.01}] \
        "the replica swing"]

    # The static load equation can't place the crossing, because the gated half is a current
    # source over most of the swing when Vsw is close to |VTP|, so the crossing is a fixed
    # fraction of the swing below VDD. Iss follows the tail node through the tail's Vds
    set vx [expr {$vdd - $::andelay::equations::crossing * $swing}]
    set iss [current $context nfet $tail_length $tail_fingers $vgs_ref $vgs_ref 0]
    for {set pass 0} {$pass < 4} {incr pass} {
        if {[pair_error $context $design $vx $iss 0.0] < 0} {
            fail [format "the pair cannot carry Iss/2 = %.4g A at the crossing %.3f V" [expr {$iss / 2}] $vx]
        }
        set tail [root [list ::andelay::equations::pair_error $context $design $vx $iss] 0.0 [expr {$vx - 0.01}] \
            "the tail node"]
        set iss [current $context nfet $tail_length $tail_fingers $vgs_ref $tail 0]
    }

    # the tail's Vds,sat is its smoothed overdrive over the triode factor
    set row [row $context nfet $tail_length]
    set overdrive [expr {$vgs_ref - [::andelay::model::threshold $row 0 $tail]}]
    set vdsat [expr {[::andelay::model::effective_overdrive $row [dict get $context celsius] $overdrive]
        / [::andelay::model::body_factor $row 0]}]
    set replica [current $context nfet $tail_length [expr {$tail_fingers * $::andelay::equations::replica_scale}] \
        $vgs_ref [expr {$vdd - $swing}] 0]
    return [dict create vdd $vdd ictl $ictl vgs_ref $vgs_ref swing $swing vbp [expr {$vdd - $swing}] \
        iss $iss vx $vx tail $tail vdsat $vdsat margin [expr {$tail - $vdsat}] replica $replica \
        tail_region [::andelay::model::region $row [dict get $context celsius] $vgs_ref $tail 0]]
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

# the capacitance on one output, each part at its own voltages and averaged over the swing from
# Vbp to VDD as charge over swing: {total parts}
proc ::andelay::equations::load_capacitance {context design levels} {
    variable samples
    variable wiring
    dict with design {}
    dict with levels {}
    set names {pair_junction pair_miller next_gate load_gates load_junctions hold cap_n cap_p}
    foreach name $names { set part($name) 0.0 }

    # Miller-doubled gate-drain capacitance of this and the next stage's pair, at the crossing
    set overdrive [expr {$vx - $tail}]
    lassign [meyer $context nfet $pair_length $pair_fingers $overdrive $overdrive $tail] - pair_cgd
    set part(pair_miller) [expr {3.0 * $pair_cgd}]

    for {set index 0} {$index < $samples} {incr index} {
        set voltage [expr {$vbp + ($vdd - $vbp) * ($index + 0.5) / $samples}]
        set drop [expr {$vdd - $voltage}]

        set part(pair_junction) [expr {$part(pair_junction)
            + $pair_fingers * [cv $context nfet $pair_length cj $voltage]}]

        # the next pair's gate, source on the tail node and drain near the crossing; its cgd is
        # counted once more in pair_miller
        lassign [meyer $context nfet $pair_length $pair_fingers [expr {$voltage - $tail}] \
            [expr {$vx - $tail}] $tail] gs gd gb
        set part(next_gate) [expr {$part(next_gate) + $gs + $gb}]

        # diode half: gate and drain on this node, so its gate-source and gate-bulk parts count;
        # gated half: gate on vbp, so its gate-drain part counts
        lassign [meyer $context pfet $load_length $load_fingers $drop $drop 0] gs gd gb
        lassign [meyer $context pfet $load_length $load_fingers $swing $drop 0] - gated_gd
        set part(load_gates) [expr {$part(load_gates) + $gs + $gb + $gated_gd}]
        set part(load_junctions) [expr {$part(load_junctions)
            + 2 * $load_fingers * [cv $context pfet $load_length cj $drop]}]

        # the start-up hold devices, one nfet and one pfet finger on each output, both off
        set part(hold) [expr {$part(hold) + [cv $context nfet 1 cj $voltage] + [cv $context pfet $load_length cj $drop]
            + [dict get [row $context nfet 1] cov] + [dict get [row $context pfet $load_length] cov]}]

        # load capacitors: nfet gates over a channel on vss, pfet gates over a channel on vdd
        set part(cap_n) [expr {$part(cap_n) + $cap_n_fingers * [cv $context nfet $cap_length cgg $voltage]}]
        set part(cap_p) [expr {$part(cap_p) + $cap_p_fingers * [cv $context pfet $cap_length cgg $drop]}]
    }
    foreach name {pair_junction next_gate load_gates load_junctions hold cap_n cap_p} {
        set part($name) [expr {$part($name) / $samples}]
    }
    set part(wiring) $wiring
    set total 0.0
    foreach name [array names part] { set total [expr {$total + $part($name)}] }
    return [list $total [array get part]]
}

# frequency of the ring with the datasheet load on the last stage
proc ::andelay::equations::frequency {context design levels} {
    variable k
    variable stages
    variable output_load
    lassign [load_capacitance $context $design $levels] load parts
    set swing [dict get $levels swing]
    set iss [dict get $levels iss]
    set delay [expr {$k * $load * $swing / $iss}]
    set last [expr {$k * ($load + $output_load) * $swing / $iss}]
    set period [expr {2.0 * (($stages - 1) * $delay + $last)}]
    return [dict create f [expr {1.0 / $period}] load $load parts $parts delay $delay delay_last $last]
}

# every figure at one control current
proc ::andelay::equations::point {context design ictl} {
    set levels [levels $context $design $ictl]
    set timing [frequency $context $design $levels]
    return [dict merge $levels $timing [dict create current [core_current $levels]]]
}

# core current: every tail, the replica and the control current into the reference, once
proc ::andelay::equations::core_current {levels} {
    variable stages
    dict with levels {
        return [expr {$stages * $iss + $replica + $ictl}]
    }
}

proc ::andelay::equations::frequency_error {context design target ictl} {
    return [expr {[dict get [point $context $design $ictl] f] - $target}]
}

# the control current for a frequency: steps of 1.5 times up from `low` until the frequency passes
# the target, at most `steps` of them, then Brent's method between the last two
proc ::andelay::equations::control_for {context design target {low 5e-6} {steps 16}} {
    set what [format "the control current for %.4g MHz" [expr {$target / 1e6}]]
    set below $low
    for {set step 0} {$step < $steps} {incr step} {
        set above [expr {$below * 1.5}]
        if {[catch {frequency_error $context $design $target $above} error]} {
            fail "$what: at [format %.4g $above] A, $error"
        }
        if {$error >= 0} {
            return [root [list ::andelay::equations::frequency_error $context $design $target] $below $above $what]
        }
        set below $above
    }
    fail "$what: none below [format %.4g $below] A"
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

# pushing: the control current held while VDD steps over the supplies
proc ::andelay::equations::pushing {fits corner design ictl} {
    variable supplies
    set frequencies {}
    foreach vdd $supplies {
        lappend frequencies [dict get [point [context $fits $corner $vdd] $design $ictl] f]
    }
    return [steepest $frequencies]
}

# period jitter from the thermal noise of every device at the crossing: the pair and loads of
# each stage over its own transitions, the tail of each stage through its current, and the
# reference and the replica, which reach every stage at once, over a whole period
proc ::andelay::equations::jitter {context design point} {
    variable stages
    dict with design {}
    dict with point {}
    set kT [::andelay::noise::kT [dict get $context celsius]]
    set gamma_n [dict get [row $context nfet $pair_length] gamma_n]
    set gamma_p [dict get [row $context pfet $load_length] gamma_n]
    set gamma_t [dict get [row $context nfet $tail_length] gamma_n]
    set drop [expr {$vdd - $vx}]
    set overdrive [expr {$vx - $tail}]
    set gm_pair [gm $context nfet $pair_length $pair_fingers $overdrive $overdrive $tail]
    set gm_diode [gm $context pfet $load_length $load_fingers $drop $drop 0]
    set gm_gated [gm $context pfet $load_length $load_fingers $swing $drop 0]
    set gm_tail [gm $context nfet $tail_length $tail_fingers $vgs_ref $tail 0]
    set gm_reference [gm $context nfet $tail_length $reference_fingers $vgs_ref $vgs_ref 0]
    set replica_fingers [expr {2 * $load_fingers * $::andelay::equations::replica_scale}]
    set gm_replica [gm $context pfet $load_length $replica_fingers $swing $swing 0]
    set gm_replica_tail [gm $context nfet $tail_length [expr {$tail_fingers * $::andelay::equations::replica_scale}] \
        $vgs_ref $vbp 0]

    # one node: white current noise into C_L over a stage delay, read at the crossing slope of a
    # sine of amplitude Vsw/2; both nodes of a stage count, against twice the slope
    set node_noise [expr {4.0 * $kT * ($gamma_n * $gm_pair + $gamma_p * ($gm_diode + $gm_gated))}]
    set period [expr {1.0 / $f}]
    set slope [expr {acos(-1) * $f * $swing}]
    set sigma_node [expr {sqrt($node_noise * $delay / 2.0) / $load}]
    set transition [expr {$sigma_node / (sqrt(2.0) * $slope)}]

    # the tail's own noise moves that stage's delay as its current does
    set tail_noise [expr {4.0 * $kT * $gamma_t * $gm_tail}]
    set tail_transition [expr {$delay * sqrt($tail_noise / (2.0 * $delay)) / $iss}]
    set own [expr {sqrt(2.0 * $stages * ($transition ** 2 + $tail_transition ** 2))}]

    # shared: the reference through the mirror ratio, and vbp through the swing
    set ratio [expr {double($tail_fingers) / $reference_fingers}]
    set reference_noise [expr {$ratio ** 2 * 4.0 * $kT * $gamma_t * $gm_reference}]
    set shared_reference [expr {$period * sqrt($reference_noise / (2.0 * $period)) / $iss}]
    set replica_noise [expr {4.0 * $kT * ($gamma_p * $gm_replica + $gamma_t * $gm_replica_tail) / $gm_replica ** 2}]
    set shared_replica [expr {$period * sqrt($replica_noise / (2.0 * $period)) / $swing}]
    set shared [expr {sqrt($shared_reference ** 2 + $shared_replica ** 2)}]

    set sigma [expr {sqrt($own ** 2 + $shared ** 2)}]
    set phase_noise [expr {-10.0 * log10($f ** 3 * $sigma ** 2 / 1e12)}]
    return [dict create sigma $sigma own $own shared $shared transition $transition \
        tail_transition $tail_transition shared_reference $shared_reference shared_replica $shared_replica \
        gm_pair $gm_pair gm_diode $gm_diode gm_gated $gm_gated gm_tail $gm_tail pn1m_db $phase_noise]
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
        if {![string is double -strict $a_vt] || ![string is double -strict $a_beta]} {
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

package provide andelay::equations 0.1

# the figures of one design at one corner: the control current for a frequency at 1.8 V, and
# there the tail margin at 1.62 V, pushing, jitter and current
proc ::andelay::equations::corner_figures {fits corner design target} {
    set nominal [context $fits $corner 1.8]
    set ictl [control_for $nominal $design $target]
    set point [point $nominal $design $ictl]
    set jitter [jitter $nominal $design $point]
    set low_supply [levels [context $fits $corner 1.62] $design $ictl]
    lassign [pushing $fits $corner $design $ictl] push frequencies
    return [dict create ictl $ictl point $point jitter $jitter margin_1v62 [dict get $low_supply margin] \
        tail_1v62 [dict get $low_supply tail] vdsat_1v62 [dict get $low_supply vdsat] pushing $push \
        push_frequencies $frequencies]
}
