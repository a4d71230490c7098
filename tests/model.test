package require tcltest
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::model
package require andelay::spice

set device {vt0 0.62 beta 1.1e-3 lambda 0.06 theta 0.7 n 1.55 gamma 0.4 phi2 0.75}

proc current {device vgs {vds 1.8} {vsb 0}} {
    ::andelay::model::drain_current $device 27 $vgs $vds $vsb
}

# gm by a small step on one side of a point
proc gm {device vgs side} {
    set step 1e-7
    expr {$side * ([current $device [expr {$vgs + $side * $step}]] - [current $device $vgs]) / $step}
}

test model-join-current {current is continuous where the exponential meets the square law} -body {
    set join [expr {[dict get $device vt0] + [::andelay::model::join_overdrive $device 27]}]
    set below [current $device [expr {$join - 1e-9}]]
    set above [current $device [expr {$join + 1e-9}]]
    expr {abs($above - $below) / $above < 1e-6}
} -result 1

test model-join-gm {gm is continuous at the join} -body {
    set join [expr {[dict get $device vt0] + [::andelay::model::join_overdrive $device 27]}]
    set left [gm $device $join -1]
    set right [gm $device $join 1]
    expr {abs($left - $right) / $right < 1e-3}
} -result 1

test model-join-no-theta {with theta zero the join lies at 2 n kT/q} -body {
    format %.5f [::andelay::model::join_overdrive [dict replace $device theta 0] 27]
} -result [format %.5f [expr {2 * 1.55 * 1.380649e-23 * 300.15 / 1.602176634e-19}]]

test model-triode-saturation {current is continuous at Vds = Vov} -body {
    set overdrive 0.4
    set below [::andelay::model::strong $device $overdrive [expr {$overdrive - 1e-9}]]
    set above [::andelay::model::strong $device $overdrive [expr {$overdrive + 1e-9}]]
    expr {abs($above - $below) / $above < 1e-6}
} -result 1

test model-body {the threshold rises by gamma (sqrt(phi2 + vsb) - sqrt(phi2))} -body {
    format %.5f [::andelay::model::threshold $device 1.0]
} -result [format %.5f [expr {0.62 + 0.4 * (sqrt(1.75) - sqrt(0.75))}]]

test model-square-law {one point of the square law by hand} -body {
    # 0.5 beta (1 + lambda vds) vov^2 / (1 + theta vov) at vov = 0.3, vds = 1.8
    format %.6e [current $device 0.92]
} -result [format %.6e [expr {0.5 * 1.1e-3 * (1 + 0.06 * 1.8) * 0.09 / (1 + 0.7 * 0.3)}]]

test header-mismatch {the mismatch header names the kit's _mm section of the corner's process} -body {
    lindex [split [::andelay::spice::header [::andelay::spice::corner ss_0c] sky130A 1] \n] 0
} -match glob -result {.lib * ss_mm}

cleanupTests
