package require Tcl 8.6
package require andelay::noise
package require andelay::equations

namespace eval ::andelay::jitter {
    namespace path ::andelay::equations
}

# the recorded periods that the jitter row takes its sigma over
variable ::andelay::jitter::window_periods 300

# the expected variance of the periods of a record about their own mean, for a noise of one-sided
# spectrum S0 |H(f)|^2 that moves the period by its mean over the period: the variance of its mean
# over one period less that of its mean over the record, the integral of S0 |H|^2 (sinc^2(pi f T)
# - sinc^2(pi f N T)), on a logarithmic grid from 10 Hz to 100 / T by the trapezoid rule. A noise
# far below 1 / (N T) moves every period of the record alike and leaves its sigma; `transfer`
# returns |H|^2 at a frequency
proc ::andelay::jitter::window_variance {s0 transfer period {periods ""}} {
    variable window_periods
    if {$periods eq ""} { set periods $window_periods }
    set low 10.0
    set high [expr {100.0 / $period}]
    set count 720
    set ratio [expr {pow($high / $low, 1.0 / $count)}]
    set weight [list apply {{period periods f} {
        set x [expr {acos(-1) * $f * $period}]
        set y [expr {$x * $periods}]
        expr {($x > 0 ? (sin($x) / $x) ** 2 : 1.0) - ($y > 0 ? (sin($y) / $y) ** 2 : 1.0)}
    }} $period $periods]
    set sum 0.0
    set previous_f 0.0
    set previous_y 0.0
    set f $low
    for {set index 0} {$index <= $count} {incr index} {
        set y [expr {$s0 * [{*}$transfer $f] * [{*}$weight $f]}]
        set sum [expr {$sum + 0.5 * ($y + $previous_y) * ($f - $previous_f)}]
        set previous_f $f
        set previous_y $y
        set f [expr {$f * $ratio}]
    }
    return $sum
}

# |H|^2 of one pole at fp
proc ::andelay::jitter::one_pole {fp f} {
    return [expr {1.0 / (1.0 + ($f / $fp) ** 2)}]
}

# the product of transfers, each a command that takes the frequency last
proc ::andelay::jitter::product {transfers f} {
    set result 1.0
    foreach transfer $transfers { set result [expr {$result * [{*}$transfer $f]}] }
    return $result
}

# |d ln f / d ln I|^2 of a relative change of every tail and of the vbp replica's tail: at once
# through the tails (eps, vbp held) and behind vbp's filter through the replica (the rest of eta)
proc ::andelay::jitter::tail_path {eps eta fp f} {
    set h [expr {$fp > 0 ? 1.0 / (1.0 + ($f / $fp) ** 2) : 1.0}]
    return [expr {$eps ** 2 + ($eta ** 2 - $eps ** 2) * $h}]
}

# period jitter from the thermal noise of every device. Each stage's own: the pair and loads as
# white current into the output's capacitance at the crossing over a stage delay, read at the
# outputs' own slope there from the transition, and the tail through the delay's sensitivity to
# its current with vbp held (most of a tail's noise is common to both outputs). Shared by every
# stage: the reference through the vbn path (one pole, gm_ref over the gates on vbn, for the plain
# mirror; the bias loop's own transfer when regulated) and d ln f / d ln ictl (eta); the vbp
# replica through vbp's pole and d ln f / d vbp from the transition; and when regulated the
# amplifier's input noise and the half-stage replica's noise at th, both through the transfer
# from the amplifier's input to vbn. A slow shared noise moves a whole period: the variance of
# its mean over one period
proc ::andelay::jitter::predict {context design point eta {loop {}}} {
    set stages $::andelay::equations::stages
    dict with design {}
    dict with point {}
    set celsius [dict get $context celsius]
    set kT [::andelay::noise::kT $celsius]
    set gamma_n [dict get [row $context nfet $pair_length] gamma_n]
    set gamma_p [dict get [row $context pfet $load_length] gamma_n]
    set gamma_t [dict get [row $context nfet $tail_length] gamma_n]
    set drop [expr {$vdd - $vx}]
    set overdrive [expr {$vx - $tail}]
    set gm_pair [gm $context nfet $pair_length $pair_fingers $overdrive $overdrive [pair_vsb $design $tail]]
    set gm_diode [gm $context pfet $load_length $load_fingers $drop $drop 0]
    set gm_gated [gm $context pfet $load_length $load_fingers $swing $drop 0]
    set gm_tail [gm $context nfet $tail_length $tail_fingers $vgs_ref $tail 0]
    set gm_reference [gm $context nfet $tail_length $reference_fingers $vgs_ref $vref 0]
    set replica_fingers [expr {2 * $load_fingers * $::andelay::equations::replica_scale}]
    set replica_tail [expr {$tail_fingers * $::andelay::equations::replica_scale}]
    lassign [replica_node $context $design $point] vbp_noise gm_replica g_replica gm_replica_tail
    set sense [sensitivities $context $design $point]
    set period [expr {1.0 / $f}]

    # one node: white current noise into the capacitance at the crossing over a stage delay; both
    # outputs of a stage count, against the slope of their difference
    set node_noise [expr {4.0 * $kT * ($gamma_n * $gm_pair + $gamma_p * ($gm_diode + $gm_gated))}]
    set sigma_node [expr {sqrt($node_noise * $delay / 2.0) / $load}]
    set transition [expr {sqrt(2.0) * $sigma_node / $slope}]
    set node [expr {sqrt(2.0 * $stages) * $transition}]

    # a tail's own noise, its mean over a stage delay, through eps
    set tail_noise [expr {4.0 * $kT * $gamma_t * $gm_tail}]
    set tail_transition [expr {$delay * abs([dict get $sense eps]) * sqrt($tail_noise / (2.0 * $delay)) / $iss}]
    set tails [expr {sqrt(2.0 * $stages) * $tail_transition}]

    # vbp's filter feeds the gated loads' gates of the stages and its capacitor; without the
    # resistor those sit on the replica's own node
    set filter [filters $design]
    set gated 0.0
    foreach share {0.0 0.25 0.5 0.75 1.0} {
        set y [expr {$low + $share * ($high - $low)}]
        set gated [expr {$gated + 0.2 * [::tcl::mathop::+ {*}[meyer $context pfet $load_length $load_fingers $swing \
            [expr {max($vdd - $y, 0.0)}] 0]]}]
    }
    lassign [meyer $context pfet $load_length $replica_fingers $swing $swing 0] replica_gs - replica_gb
    set c_gated [expr {2 * $stages * $gated + [filter_capacitor $design]}]
    set c_replica [expr {$replica_gs + $replica_gb}]
    set r_p [filter_resistance [dict get $filter p_length]]
    # the half-stage replica's gated loads sit on the replica's node behind a filter, else on vbp
    if {![dict exists $point plain]} {
        set half [half_stage $design]
        lassign [meyer $context pfet $load_length [dict get $half load] $swing [expr {$vdd - $xh}] 0] hg_gs hg_gd hg_gb
        if {$r_p > 0} {
            set c_replica [expr {$c_replica + $hg_gs + $hg_gd + $hg_gb}]
        } else {
            set c_gated [expr {$c_gated + $hg_gs + $hg_gd + $hg_gb}]
        }
    }
    if {$r_p > 0} {
        set vbp_pole [expr {$g_replica / (2.0 * acos(-1) * $c_replica)}]
        set filter_p_pole [expr {1.0 / (2.0 * acos(-1) * ($r_p + 1.0 / $g_replica) * $c_gated)}]
        set c_vbp $c_gated
        set slow_pole $filter_p_pole
    } else {
        set c_vbp [expr {$c_gated + $c_replica}]
        set vbp_pole [expr {$g_replica / (2.0 * acos(-1) * $c_vbp)}]
        set filter_p_pole 0.0
        set slow_pole $vbp_pole
    }
    set filter_p_path [expr {$r_p > 0 ? [list ::andelay::jitter::one_pole $filter_p_pole] : [list apply {{f} {return 1.0}}]}]

    # a common change of every tail moves the frequency at once through the tails and, behind
    # vbp's filter, through the vbp replica: eps with vbp held, eta at DC
    set eps [dict get $sense eps]
    set tails_common [list ::andelay::jitter::tail_path $eps $eta $slow_pole]

    # the reference: the tails' relative current noise, through the vbn path
    set ratio [expr {double($tail_fingers) / $reference_fingers}]
    set relative [expr {$ratio ** 2 * 4.0 * $kT * $gamma_t * $gm_reference / ($ratio * $ictl) ** 2}]
    set c_vbn [expr {$stages * [gate_capacitance $context nfet $tail_length $tail_fingers $vgs_ref $tail 0]
        + [gate_capacitance $context nfet $tail_length $replica_tail $vgs_ref $vbp 0]
        + [::tcl::mathop::+ {*}[lrange [meyer $context nfet $tail_length $reference_fingers $vgs_ref $vref 0] 0 2]]}]
    if {[dict exists $point plain]} {
        set vbn_pole [expr {$gm_reference / (2.0 * acos(-1) * $c_vbn)}]
        set path [list ::andelay::jitter::one_pole $vbn_pole]
    } else {
        if {$loop eq ""} { fail "the regulated reference's jitter needs the bias loop" }
        set vbn_pole [expr {[dict get $loop wn] / (2.0 * acos(-1))}]
        set path [list ::andelay::equations::ratio_transfer [dict get $loop numerator] [dict get $loop denominator]]
    }
    set reference [expr {$period * sqrt([window_variance $relative \
        [list ::andelay::jitter::product [list $path $tails_common]] $period])}]

    # the vbp replica: its load's and tail's noise into its own conductance behind its node's pole,
    # then vbp's filter; vbp's resistor behind the filter's pole
    set dvbp [dict get $sense dvbp]
    set replica [expr {$period * abs($dvbp) * sqrt([window_variance $vbp_noise \
        [list ::andelay::jitter::product [list [list ::andelay::jitter::one_pole $vbp_pole] $filter_p_path]] $period])}]
    set filter_p 0.0
    if {$r_p > 0} {
        set filter_p [expr {$period * abs($dvbp) * sqrt([window_variance [expr {4.0 * $kT * $r_p}] $filter_p_path $period])}]
    }

    # the amplifier's input noise and the half-stage replica's noise at th, through the transfer
    # from the amplifier's input to vbn, whose zero at g_ref / (C_ref + Cc) sits near 1 MHz
    set amplifier 0.0
    set half_part 0.0
    set through_half 0.0
    if {![dict exists $point plain]} {
        set sources [loop_noise $context $design $point $loop]
        foreach {name part} {amplifier amplifier half half_part replica through_half} {
            lassign [dict get $sources $name] density numerator
            set transfer [list ::andelay::equations::ratio_transfer $numerator [dict get $loop denominator]]
            set $part [expr {$period * sqrt([window_variance [expr {$density / $ictl ** 2}] \
                [list ::andelay::jitter::product [list $transfer $tails_common]] $period])}]
        }
    }

    # vrep's noise that reaches vbn through the half-stage replica's gated loads is the vbp
    # replica's, so its part holds both paths
    set replica [expr {hypot($replica, $through_half)}]

    set own [expr {sqrt($node ** 2 + $tails ** 2)}]
    set shared [expr {sqrt($reference ** 2 + $replica ** 2 + $amplifier ** 2 + $half_part ** 2 + $filter_p ** 2)}]
    set sigma [expr {sqrt($own ** 2 + $shared ** 2)}]
    set phase_noise [expr {-10.0 * log10($f ** 3 * $sigma ** 2 / 1e12)}]
    return [dict create sigma $sigma own $own shared $shared node $node tails $tails reference $reference \
        replica $replica amplifier $amplifier half $half_part filter_p $filter_p \
        transition $transition tail_transition $tail_transition \
        eps $eps dvbp $dvbp eta $eta vbn_pole $vbn_pole vbp_pole $vbp_pole filter_p_pole $filter_p_pole \
        c_vbn $c_vbn c_vbp $c_vbp c_gated $c_gated \
        gm_pair $gm_pair gm_diode $gm_diode gm_gated $gm_gated gm_tail $gm_tail pn1m_db $phase_noise]
}

package provide andelay::jitter::predict 0.1
