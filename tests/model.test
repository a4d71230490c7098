package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::model
package require andelay::spice

set device {vt0 0.72 beta 3.5e-3 lambda 0.04 theta 2.0 n 1.5 gamma 0.36 phi2 0.49 eta 0.013 m 1.15}
set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

proc current {device vgs {vds 1.8} {vsb 0}} {
    ::andelay::model::drain_current $device 27 $vgs $vds $vsb
}

# gm by a small step on one side of a point
proc gm {device vgs vds side} {
    set step 1e-7
    expr {$side * ([current $device [expr {$vgs + $side * $step}] $vds] - [current $device $vgs $vds]) / $step}
}

proc relative {a b} { expr {abs($a - $b) / abs($b)} }

# the region borders: weak to strong at Vov = 2 n kT/q, triode to saturation at Vds = Vov / m
set border [expr {0.72 - 0.013 * 1.8 + 2 * 1.5 * $thermal}]
test model-border-weak {current and gm are continuous where the weak region ends} -body {
    list [expr {[relative [current $device [expr {$border - 1e-9}]] [current $device [expr {$border + 1e-9}]]] < 1e-6}] \
        [expr {[relative [gm $device $border 1.8 -1] [gm $device $border 1.8 1]] < 1e-3}] \
        [::andelay::model::region $device 27 [expr {$border - 1e-3}] 1.8 0] \
        [::andelay::model::region $device 27 [expr {$border + 1e-3}] 1.8 0]
} -result {1 1 weak saturation}

test model-border-triode {current and gm are continuous at pinch-off} -body {
    set vgs 1.3
    set pinch [expr {($vgs - (0.72 - 0.013 * 0.5)) / 1.15}]
    # the threshold moves with Vds, so find pinch-off by bisection on the region
    set low 0.0
    set high 1.8
    for {set count 0} {$count < 60} {incr count} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[::andelay::model::region $device 27 $vgs $middle 0] eq "triode"} { set low $middle } else { set high $middle }
    }
    set left [current $device $vgs [expr {$low - 1e-9}]]
    set right [current $device $vgs [expr {$high + 1e-9}]]
    list [expr {[relative $left $right] < 1e-6}] \
        [expr {[relative [gm $device $vgs [expr {$low - 1e-6}] 1] [gm $device $vgs [expr {$high + 1e-6}] 1]] < 1e-3}] \
        [expr {abs($low - $pinch) < 0.01}]
} -result {1 1 1}

test model-saturation-hand {strong saturation by hand: beta (1 + lambda Vds) Vov^2 / (2 (1 + theta Vov))} -body {
    set overdrive 0.6
    set vgs [expr {0.72 - 0.013 * 1.8 + $overdrive}]
    expr {[relative [current $device $vgs] [expr {0.5 * 3.5e-3 * (1 + 0.04 * 1.8) * $overdrive ** 2 / (1 + 2.0 * $overdrive)}]] < 1e-3}
} -result 1

test model-triode-hand {deep triode by hand: beta m Vov Vds / (1 + theta Vov)} -body {
    set vds 0.01
    set overdrive [expr {1.5 - (0.72 - 0.013 * $vds)}]
    expr {[relative [current $device 1.5 $vds] [expr {3.5e-3 * 1.15 * $overdrive * $vds / (1 + 2.0 * $overdrive)}]] < 0.01}
} -result 1

test model-weak-slope {below threshold ln Id rises as 1 / (n kT/q)} -body {
    set lower [current $device 0.15]
    set upper [current $device 0.20]
    format %.2f [expr {0.05 / log($upper / $lower) / $thermal}]
} -result 1.50

test model-weak-drain {below threshold Id follows 1 - exp(-Vds / (kT/q)) with Vds} -body {
    # at Vds = 60 mV against 1.8 V, with lambda and the lowering taken out by hand
    set vds 0.06
    set ratio [expr {[current $device 0.35 $vds] / [current $device 0.35 1.8]}]
    set lowering [expr {exp(-0.013 * (1.8 - $vds) / (1.5 * $thermal))}]
    set hand [expr {(1 - exp(-$vds / $thermal)) * $lowering * (1 + 0.04 * $vds) / (1 + 0.04 * 1.8)}]
    expr {[relative $ratio $hand] < 0.01}
} -result 1

test model-body {the threshold rises by gamma (sqrt(2phiF + Vsb) - sqrt(2phiF))} -body {
    format %.5f [::andelay::model::threshold $device 1.0]
} -result [format %.5f [expr {0.72 + 0.36 * (sqrt(1.49) - sqrt(0.49))}]]

test model-fingers {fingers scale beta and the capacitances, nothing else} -body {
    set row [dict merge $device {cgg 1e-15 cgd 2e-16 cdb 3e-16}]
    set four [::andelay::model::fingers $row 4]
    list [expr {[dict get $four beta] / [dict get $row beta]}] [expr {[dict get $four cgg] / 1e-15}] \
        [dict get $four vt0] [dict get $four lambda] \
        [format %.6f [expr {[current $four 1.2] / [current $row 1.2]}]]
} -result {4.0 4.0 0.72 0.04 4.000000}

test model-fingers-zero {a finger count below one fails} -body {
    ::andelay::model::fingers $device 0
} -returnCodes error -result {finger count must be a whole number from 1, not '0'}

test header-mismatch {the mismatch header names the kit's _mm section of the corner's process} -body {
    lindex [split [::andelay::spice::header [::andelay::spice::corner ss_0c] sky130A 1] \n] 0
} -match glob -result {.lib * ss_mm}

cleanupTests

test model-slope-body {n - 1 falls as sqrt(2phiF / (2phiF + Vsb))} -body {
    list [format %.4f [::andelay::model::slope $device 0]] \
        [format %.4f [::andelay::model::slope $device 1.0]] \
        [format %.4f [expr {1 + 0.5 * sqrt(0.49 / 1.49)}]]
} -result {1.5000 1.2867 1.2867}

# Meyer's fractions in their three limits, by hand: the whole channel at Vds = 0, two thirds at
# pinch-off, and (n - 1) / n of depletion far below threshold
set capacitor [dict merge $device {cox 8e-15 cov 4e-16}]
test model-meyer-limits {gate capacitance fractions at Vds = 0, in saturation and below threshold} -body {
    lassign [::andelay::model::meyer $device 27 1.8 0 0] s0 d0 b0
    lassign [::andelay::model::meyer $device 27 1.2 1.8 0] s1 d1 b1
    lassign [::andelay::model::meyer $device 27 0.3 0 0] s2 d2 b2
    list [expr {abs($s0 + $d0 + $b0 - 1.0) < 0.005}] [expr {abs($s1 - 2.0 / 3.0) < 0.005}] \
        [expr {$d1 < 0.005}] [expr {abs($s2 + $d2 + $b2 - 0.5 / 1.5) < 0.005}]
} -result {1 1 1 1}

test model-capacitances-hand {cgg = cox + 2 cov in full inversion at Vds = 0, cgd = cov in saturation} -body {
    set full [::andelay::model::capacitances $capacitor 27 1.8 0 0]
    set saturated [::andelay::model::capacitances $capacitor 27 1.2 1.8 0]
    list [expr {[relative [dict get $full cgg] 8.8e-15] < 0.005}] \
        [expr {[relative [dict get $saturated cgd] 4e-16] < 0.01}] \
        [expr {[relative [dict get $saturated cgg] [expr {8e-15 * 2 / 3.0 + 8e-16}]] < 0.005}]
} -result {1 1 1}

test model-capacitance-continuous {cgg has no step across the threshold} -body {
    set border [expr {0.72 + 2 * 1.5 * $thermal}]
    set below [dict get [::andelay::model::capacitances $capacitor 27 [expr {$border - 1e-9}] 0 0] cgg]
    set above [dict get [::andelay::model::capacitances $capacitor 27 [expr {$border + 1e-9}] 0 0] cgg]
    expr {[relative $below $above] < 1e-6}
} -result 1

test model-fingers-capacitance {three fingers have three times cox and cov} -body {
    set row [::andelay::model::fingers $capacitor 3]
    list [format %.3g [dict get $row cox]] [format %.3g [dict get $row cov]] [dict get $row theta]
} -result {2.4e-14 1.2e-15 2.0}
