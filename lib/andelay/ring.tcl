package require Tcl 8.6
package require andelay::spice

namespace eval ::andelay::ring {
    variable root $::andelay::spice::root
    variable fingers {pair 4 diode 4 gated 4}
}

# small-signal stage gain at the balanced point from the device conductances of one .op
proc ::andelay::ring::stage_gain_op {corner_name folder} {
    variable root
    variable fingers
    set corner [::andelay::spice::corner $corner_name]
    set deck [::andelay::spice::compose [file join $root benches stage.sp] $corner \
        [list [file join $root netlist delay_cell.spice]]]
    set probes {
        gm_pair   xmb1 nfet gm
        gds_pair  xmb1 nfet gds
        gm_diode  xmdp1 pfet gm
        gds_diode xmdp1 pfet gds
        gds_gated xmgp1 pfet gds
        gds_hold  xmhp nfet gds
    }
    set lines {.control {set num_threads=1} op {let vbal = v(outp)}}
    foreach {name device type parameter} $probes {
        lappend lines "let $name = @m.xdut.$device.msky130_fd_pr__${type}_01v8\[$parameter\]"
        lappend figures $name
    }
    lappend lines "print vbal [join $figures]" .endc .end
    lappend figures vbal
    if {![regsub {(?s)\.control.*} $deck [join $lines \n] deck]} {
        ::andelay::spice::fail "benches/stage.sp has no .control block"
    }
    set op [::andelay::spice::figures [::andelay::spice::run $deck $folder] $figures]
    dict with op {
        set load [expr {[dict get $fingers pair] * $gds_pair
            + [dict get $fingers diode] * ($gm_diode + $gds_diode)
            + [dict get $fingers gated] * $gds_gated + $gds_hold}]
        set gain [expr {[dict get $fingers pair] * $gm_pair / $load}]
    }
    return [dict merge $op [dict create gain $gain]]
}

package provide andelay::ring 0.1
