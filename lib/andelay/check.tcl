package require Tcl 8.6

namespace eval ::andelay::check {}

# relative error of a against a reference b
proc ::andelay::check::relative_error {a b} {
    foreach value [list $a $b] {
        if {![string is double -strict $value] || $value != $value} {
            return -code error -errorcode {ANDELAY CHECK} "not a number: '$value'"
        }
    }
    if {$b == 0} {
        return -code error -errorcode {ANDELAY CHECK} "reference is zero"
    }
    return [expr {abs($a - $b) / abs($b)}]
}

proc ::andelay::check::within {a b tolerance} {
    return [expr {[relative_error $a $b] <= $tolerance}]
}

package provide andelay::check 0.1
