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
        gds_hold_b xmhbp pfet gds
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
            + [dict get $fingers gated] * $gds_gated + $gds_hold + $gds_hold_b}]
        set gain [expr {[dict get $fingers pair] * $gm_pair / $load}]
    }
    return [dict merge $op [dict create gain $gain]]
}

# a trial bench on the delay_cell schematic at one corner, with its .param defaults replaced
proc ::andelay::ring::trial_deck {bench corner settings} {
    variable root
    set deck [::andelay::spice::compose [file join $root benches $bench.sp] \
        [::andelay::spice::corner $corner] [list [file join $root netlist delay_cell.spice]]]
    dict for {name value} $settings {
        set deck [::andelay::spice::set_param $deck $name $value]
    }
    return $deck
}

# runs every row of a trial list on the delay_cell schematic; a row is {name status figures-or-message}
proc ::andelay::ring::trials {list folder} {
    variable root
    package require csv
    if {![file readable $list]} { ::andelay::spice::fail "trial list $list is missing" }
    set lines [split [string trim [::andelay::spice::slurp $list]] \n]
    if {[::csv::split [lindex $lines 0]] ne {bench corner settings figures}} {
        ::andelay::spice::fail "trial list $list: header must be bench,corner,settings,figures"
    }
    set jobs {}
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 4} { ::andelay::spice::fail "trial list $list: bad row '$line'" }
        lassign $fields bench corner settings figures
        set values {}
        foreach pair [split $settings " "] {
            if {$pair eq ""} continue
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $pair -> name value]} {
                ::andelay::spice::fail "trial list $list: setting '$pair' is not NAME=VALUE"
            }
            dict set values $name $value
        }
        set deck [trial_deck $bench $corner $values]
        set name [string map {" " _ = ""} "$bench-$corner-$settings"]
        lappend jobs $deck [file join $folder $name]
        lappend rows [list $name $figures]
    }
    set results {}
    foreach row $rows result [::andelay::spice::pool_results $jobs] {
        lassign $row name figures
        lassign $result status text
        if {$status eq "ok" && [catch {::andelay::spice::figures $text [split $figures " "]} text]} {
            set status error
        }
        lappend results [list $name $status $text]
    }
    return $results
}

package provide andelay::ring 0.1
