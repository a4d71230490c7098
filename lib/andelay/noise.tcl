package require Tcl 8.6

namespace eval ::andelay::noise {
    variable boltzmann 1.380649e-23
}

# kT in joules at a temperature in degrees Celsius
proc ::andelay::noise::kT {celsius} {
    variable boltzmann
    if {![string is double -strict $celsius] || $celsius < -273.15} {
        return -code error -errorcode {ANDELAY NOISE} "no temperature: '$celsius'"
    }
    return [expr {$boltzmann * ($celsius + 273.15)}]
}

# thermal voltage kT/q in volts
proc ::andelay::noise::thermal_voltage {celsius} {
    return [expr {[kT $celsius] / 1.602176634e-19}]
}

package provide andelay::noise 0.1
