package require Tcl 8.6
package require andelay::noise

namespace eval ::andelay::model {}

# threshold with body effect; vsb is the magnitude of the source-bulk reverse bias
proc ::andelay::model::threshold {parameters vsb} {
    dict with parameters {
        return [expr {$vt0 + $gamma * (sqrt($phi2 + $vsb) - sqrt($phi2))}]
    }
}

# overdrive where the subthreshold exponential meets the square law with equal gm/Id
proc ::andelay::model::join_overdrive {parameters celsius} {
    set slope [expr {[dict get $parameters n] * [::andelay::noise::thermal_voltage $celsius]}]
    set theta [dict get $parameters theta]
    if {abs($theta) < 1e-9} { return [expr {2.0 * $slope}] }
    set b [expr {1.0 - $slope * $theta}]
    return [expr {(-$b + sqrt($b * $b + 8.0 * $theta * $slope)) / (2.0 * $theta)}]
}

# strong-inversion current: square law with lambda and theta, triode below vdsat
proc ::andelay::model::strong {parameters overdrive vds} {
    dict with parameters {
        set scale [expr {$beta * (1.0 + $lambda * $vds) / (1.0 + $theta * $overdrive)}]
        if {$vds >= $overdrive} {
            return [expr {0.5 * $scale * $overdrive * $overdrive}]
        }
        return [expr {$scale * ($overdrive * $vds - 0.5 * $vds * $vds)}]
    }
}

# drain current magnitude of one finger; voltages are magnitudes for either type
proc ::andelay::model::drain_current {parameters celsius vgs vds vsb} {
    set overdrive [expr {$vgs - [threshold $parameters $vsb]}]
    set join [join_overdrive $parameters $celsius]
    if {$overdrive >= $join} {
        return [strong $parameters $overdrive $vds]
    }
    set slope [expr {[dict get $parameters n] * [::andelay::noise::thermal_voltage $celsius]}]
    return [expr {[strong $parameters $join $vds] * exp(($overdrive - $join) / $slope)}]
}

package provide andelay::model 0.1
