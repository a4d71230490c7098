package require Tcl 8.6
package require andelay::spice
package require andelay::netlist

namespace eval ::andelay::ring {
    variable root $::andelay::spice::root
}

# small-signal stage gain at the balanced point from the device conductances of one .op
proc ::andelay::ring::stage_gain_op {corner_name folder} {
    variable root
    set sizes [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
    set fingers [dict create pair [dict get $sizes pair_fingers] diode [dict get $sizes load_fingers] \
        gated [dict get $sizes load_fingers]]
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

# a trial bench at one corner, with its .param defaults replaced. The trials ran on the cell as it
# was hand-sized before make size, which benches/trial_cell.spice keeps
proc ::andelay::ring::trial_deck {bench corner settings} {
    variable root
    set deck [::andelay::spice::compose [file join $root benches $bench.sp] \
        [::andelay::spice::corner $corner] [list [file join $root benches trial_cell.spice]]]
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

# the written ring4 with the datasheet load at one corner and control current
proc ::andelay::ring::point_deck {corner_name ictl} {
    variable root
    set includes [lmap name {delay_cell tail_mirror bias_cell ring4} {file join $root netlist $name.spice}]
    set deck [::andelay::spice::compose [file join $root benches ring4_point.sp] \
        [::andelay::spice::corner $corner_name] $includes]
    return [::andelay::spice::set_param $deck ictl [format %.6gu [expr {$ictl * 1e6}]]]
}

variable ::andelay::ring::point_figures {f_mhz core_ma vx tail_min swing_pp}

# the predictions that make size wrote: a dict from corner to its row
proc ::andelay::ring::read_predictions {path} {
    if {![file readable $path]} { ::andelay::spice::fail "predictions $path are missing" }
    set lines [split [string trim [::andelay::spice::slurp $path]] \n]
    set header [split [lindex $lines 1] ,]
    foreach name {corner ictl_100 current vx tail} {
        if {$name ni $header} { ::andelay::spice::fail "predictions $path have no column $name" }
    }
    set table {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} { ::andelay::spice::fail "predictions $path: bad row '$line'" }
        set row {}
        foreach name $header value $fields {
            if {$name ne "corner" && ![::andelay::spice::number $value]} {
                ::andelay::spice::fail "predictions $path: $name is no number in '$line'"
            }
            dict set row $name $value
        }
        dict set table [dict get $row corner] $row
    }
    return $table
}

# prediction against simulation at one corner: rows {figure predicted simulated error limit verdict},
# the error being simulated over predicted less one; frequency and current are judged
proc ::andelay::ring::point_rows {prediction figures {limit 0.15}} {
    set rows {}
    foreach {name predicted simulated judged} [list \
        frequency 100e6 [expr {[dict get $figures f_mhz] * 1e6}] 1 \
        current [dict get $prediction current] [expr {[dict get $figures core_ma] * 1e-3}] 1 \
        crossing [dict get $prediction vx] [dict get $figures vx] 0 \
        tail [dict get $prediction tail] [dict get $figures tail_min] 0] {
        set error [expr {$simulated / $predicted - 1.0}]
        set verdict [expr {!$judged ? "shown" : (abs($error) <= $limit ? "pass" : "MISS")}]
        lappend rows [list $name $predicted $simulated $error [expr {$judged ? $limit : ""}] $verdict]
    }
    return $rows
}

package provide andelay::ring 0.1
