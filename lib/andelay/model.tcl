package require Tcl 8.6
package require andelay::noise

namespace eval ::andelay::model {
    # step of the central differences for gm and gds (V)
    variable step 1e-5
}

# ln(1 + exp(x)) without overflow
proc ::andelay::model::softplus {x} {
    if {$x > 30.0} { return [expr {$x + exp(-$x)}] }
    if {$x < -15.0} {
        set small [expr {exp($x)}]
        return [expr {$small * (1.0 - 0.5 * $small)}]
    }
    return [expr {log(1.0 + exp($x))}]
}

# threshold with body effect and drain-induced lowering; vsb is the magnitude of the
# source-bulk reverse bias, vt0 the threshold at Vds = 0
proc ::andelay::model::threshold {parameters vsb {vds 0.0}} {
    set phi2 [dict get $parameters phi2]
    return [expr {[dict get $parameters vt0] + [dict get $parameters gamma] * (sqrt($phi2 + $vsb) - sqrt($phi2))
        - [dict get $parameters eta] * $vds}]
}

# triode factor: the pinch-off voltage is the overdrive over it. The fitted m holds at Vsb = 0 and
# follows the body factor 1 + gamma / (2 sqrt(2phiF + Vsb)) from there; without m, or with
# `physical` set, the body factor itself is returned
proc ::andelay::model::body_factor {parameters vsb {physical 0}} {
    set gamma [dict get $parameters gamma]
    set phi2 [dict get $parameters phi2]
    set factor [expr {1.0 + $gamma / (2.0 * sqrt($phi2 + $vsb))}]
    if {$physical || ![dict exists $parameters m]} { return $factor }
    return [expr {[dict get $parameters m] * $factor / (1.0 + $gamma / (2.0 * sqrt($phi2)))}]
}

# the subthreshold slope factor at a source-bulk bias: n - 1 is the depletion over the oxide
# capacitance, which falls as 1 / sqrt(2phiF + Vsb); the fitted n holds at Vsb = 0
proc ::andelay::model::slope {parameters vsb} {
    set phi2 [dict get $parameters phi2]
    return [expr {1.0 + ([dict get $parameters n] - 1.0) * sqrt($phi2 / ($phi2 + $vsb))}]
}

# the overdrive as the channel sees it: 2 n kT/q ln(1 + exp(Vov / (2 n kT/q))), which is Vov in
# strong inversion and an exponential with slope n below threshold
proc ::andelay::model::effective_overdrive {parameters celsius overdrive} {
    set scale [expr {2.0 * [dict get $parameters n] * [::andelay::noise::thermal_voltage $celsius]}]
    return [expr {$scale * [softplus [expr {$overdrive / $scale}]]}]
}

# forward and reverse effective overdrives, the weak-inversion weight and the slope factor at one
# bias: {forward reverse weak n}. The reverse overdrive falls as Vds times the triode factor in
# strong inversion and times n below threshold, where the current then saturates as
# 1 - exp(-Vds / (kT/q))
proc ::andelay::model::overdrives {parameters celsius vgs vds vsb} {
    set n [slope $parameters $vsb]
    set overdrive [expr {$vgs - [threshold $parameters $vsb $vds]}]
    set scale [expr {2.0 * $n * [::andelay::noise::thermal_voltage $celsius]}]
    set weak [expr {1.0 / (1.0 + exp(min($overdrive / $scale, 500.0)))}]
    set factor [body_factor $parameters $vsb]
    set factor [expr {$factor + ($n - $factor) * $weak}]
    set forward [expr {$scale * [softplus [expr {$overdrive / $scale}]]}]
    set reverse [expr {$scale * [softplus [expr {($overdrive - $factor * $vds) / $scale}]]}]
    return [list $forward $reverse $weak $n]
}

# drain current magnitude of one finger; voltages are magnitudes for either type. Forward minus
# reverse, so the triode region, pinch-off and the weak region's dependence on Vds come out of
# one expression that is smooth everywhere
proc ::andelay::model::drain_current {parameters celsius vgs vds vsb} {
    return [current_of $parameters $vds [overdrives $parameters $celsius $vgs $vds $vsb]]
}

# the drain current from the overdrives of one bias point
proc ::andelay::model::current_of {parameters vds overdrives} {
    lassign $overdrives forward reverse
    return [expr {0.5 * [dict get $parameters beta] * (1.0 + [dict get $parameters lambda] * $vds)
        * ($forward * $forward - $reverse * $reverse) / (1.0 + [dict get $parameters theta] * $forward)}]
}

# the drain current and Meyer's fractions of one finger at one bias, from one evaluation of the
# overdrives: {id gs gd gb}
proc ::andelay::model::state {parameters celsius vgs vds vsb} {
    set overdrives [overdrives $parameters $celsius $vgs $vds $vsb]
    return [list [current_of $parameters $vds $overdrives] {*}[meyer_of $overdrives]]
}

# where a bias point lies: weak below 2 n kT/q of overdrive, triode below pinch-off, else saturation
proc ::andelay::model::region {parameters celsius vgs vds vsb} {
    dict set parameters n [slope $parameters $vsb]
    set overdrive [expr {$vgs - [threshold $parameters $vsb $vds]}]
    set scale [expr {2.0 * [dict get $parameters n] * [::andelay::noise::thermal_voltage $celsius]}]
    if {$overdrive < $scale} { return weak }
    if {$vds < $overdrive / [body_factor $parameters $vsb]} { return triode }
    return saturation
}

# Meyer's intrinsic gate capacitances as fractions of the oxide capacitance: {gs gd gb}. The
# channel charge is shared between source and drain by the forward and reverse overdrives, from
# half each at Vds = 0 to two thirds on the source side at pinch-off; below threshold the
# inversion charge fades and the gate sees the depletion capacitance in series, (n - 1) / n
proc ::andelay::model::meyer {parameters celsius vgs vds vsb} {
    return [meyer_of [overdrives $parameters $celsius $vgs $vds $vsb]]
}

proc ::andelay::model::meyer_of {overdrives} {
    lassign $overdrives forward reverse weak n
    set sum [expr {$forward + $reverse}]
    set source [expr {2.0 / 3.0 * (1.0 - ($reverse / $sum) ** 2)}]
    set drain [expr {2.0 / 3.0 * (1.0 - ($forward / $sum) ** 2)}]
    set inversion [expr {1.0 - $weak}]
    return [list [expr {$inversion * $source}] [expr {$inversion * $drain}] \
        [expr {$weak * (1.0 - 1.0 / $n)}]]
}

# gate and gate-drain capacitance of one finger from the oxide (cox) and overlap (cov) columns
proc ::andelay::model::capacitances {parameters celsius vgs vds vsb} {
    lassign [meyer $parameters $celsius $vgs $vds $vsb] source drain bulk
    set cox [dict get $parameters cox]
    set cov [dict get $parameters cov]
    return [dict create cgg [expr {$cox * ($source + $drain + $bulk) + 2.0 * $cov}] cgd [expr {$cox * $drain + $cov}]]
}

# a capacitance from a C-V row taken in equal steps from 0 V, interpolated linearly; the charge
# between two voltages is its integral, and the large-signal value over a swing is charge over swing
proc ::andelay::model::cv_at {values step voltage} {
    set last [expr {[llength $values] - 1}]
    set position [expr {$voltage / $step}]
    if {$position < -1e-9 || $position > $last + 1e-9} {
        return -code error -errorcode {ANDELAY MODEL} \
            [format "%.3f V lies outside the C-V table (0 to %.3f V)" $voltage [expr {$last * $step}]]
    }
    set index [expr {min(int(floor($position)), $last - 1)}]
    set fraction [expr {$position - $index}]
    return [expr {[lindex $values $index] * (1.0 - $fraction) + [lindex $values $index+1] * $fraction}]
}

proc ::andelay::model::cv_average {values step low high} {
    if {abs($high - $low) < 1e-9} { return [cv_at $values $step $low] }
    set count 40
    set sum 0.0
    for {set index 0} {$index < $count} {incr index} {
        set voltage [expr {$low + ($high - $low) * ($index + 0.5) / $count}]
        set sum [expr {$sum + [cv_at $values $step $voltage]}]
    }
    return [expr {$sum / $count}]
}

# small-signal conductances by central differences; the model is continuous in every region
proc ::andelay::model::transconductance {parameters celsius vgs vds vsb} {
    variable step
    set upper [drain_current $parameters $celsius [expr {$vgs + $step}] $vds $vsb]
    set lower [drain_current $parameters $celsius [expr {$vgs - $step}] $vds $vsb]
    return [expr {($upper - $lower) / (2.0 * $step)}]
}

proc ::andelay::model::output_conductance {parameters celsius vgs vds vsb} {
    variable step
    set upper [drain_current $parameters $celsius $vgs [expr {$vds + $step}] $vsb]
    set lower [drain_current $parameters $celsius $vgs [expr {max($vds - $step, 0.0)}] $vsb]
    return [expr {($upper - $lower) / ($vds + $step - max($vds - $step, 0.0))}]
}

# a device of several fingers: beta and the capacitances scale, nothing else
proc ::andelay::model::fingers {row count} {
    if {![string is integer -strict $count] || $count < 1} {
        return -code error -errorcode {ANDELAY MODEL} "finger count must be a whole number from 1, not '$count'"
    }
    foreach name {beta cgg cgd cdb cox cov} {
        if {[dict exists $row $name]} { dict set row $name [expr {$count * [dict get $row $name]}] }
    }
    return $row
}

package provide andelay::model 0.1
