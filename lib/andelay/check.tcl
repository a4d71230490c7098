package require Tcl 8.6
package require andelay::model
package require andelay::gate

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

# hand-model gate: the largest relative error of the model against ngspice in each region.
# A factor of 2 anywhere is past every one of these.
namespace eval ::andelay::check {
    variable gate_limits {
        saturation {id 0.15 gm 0.25}
        triode {id 0.25 gm 0.5}
        weak {id 0.5 gm 0.5}
        cgg {cgg 0.15}
    }
    # what each limit protects
    variable gate_reasons {
        saturation "the tail, the pair and the loads carry the core current here, which must come within 15 %, and gm within 25 % keeps the noise within 12 %"
        triode "the gated load and the switched pair set the swing here, and Vsw enters the frequency once"
        weak "the diode load sits near threshold at balance; a factor of 1.5 is the bound on jitter"
        cgg "the load capacitance sets the frequency, which must come within 15 %"
    }
}

proc ::andelay::check::gate_limit {region quantity} {
    variable gate_limits
    if {![dict exists $gate_limits $region $quantity]} {
        return -code error -errorcode {ANDELAY CHECK} "no gate limit for $quantity in region '$region'"
    }
    return [dict get $gate_limits $region $quantity]
}

# the gate's error of a model value against ngspice: the larger of the two ratios less one, signed
# by the model's side, so that +100 % and -100 % are each a factor of 2 and a limit binds the same
# way above and below
proc ::andelay::check::ratio_error {model measured} {
    foreach value [list $model $measured] {
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            return -code error -errorcode {ANDELAY CHECK} "not a positive number: '$value'"
        }
    }
    if {$model >= $measured} { return [expr {$model / $measured - 1.0}] }
    return [expr {1.0 - $measured / $model}]
}

# keep the larger magnitude of two {error where} pairs; the first wins a tie
proc ::andelay::check::larger {current candidate} {
    if {$current eq "" || abs([lindex $candidate 0]) > abs([lindex $current 0])} { return $candidate }
    return $current
}

# worst errors of one fit row against one gate run of its length: a dict from
# {region quantity} to {error where}, where is "vgs vds vsb"; points go under point:NAME
proc ::andelay::check::gate_errors {row celsius grid points point_list type length} {
    set below $::andelay::gate::below
    set worst {}
    foreach vgs [dict get $grid vgs] vds [dict get $grid vds] vsb [dict get $grid vsb] \
        id [dict get $grid id] gm [dict get $grid gm] {
        # at Vds = 0 both currents are zero and no ratio exists
        if {$vds < 1e-6} continue
        if {$vgs < [::andelay::model::threshold $row $vsb] - $below} continue
        set region [::andelay::model::region $row $celsius $vgs $vds $vsb]
        set where [format "%.3f %.3f %.2f" $vgs $vds $vsb]
        set model_id [::andelay::model::drain_current $row $celsius $vgs $vds $vsb]
        set model_gm [::andelay::model::transconductance $row $celsius $vgs $vds $vsb]
        foreach quantity {id gm} model [list $model_id $model_gm] measured [list $id $gm] {
            if {$measured <= 0} {
                return -code error -errorcode {ANDELAY CHECK} \
                    "ngspice $quantity is not positive at Vgs Vds Vsb = $where: $measured"
            }
            set key [list $region $quantity]
            set previous [expr {[dict exists $worst $key] ? [dict get $worst $key] : ""}]
            dict set worst $key [larger $previous [list [ratio_error $model $measured] $where]]
        }
    }
    foreach point $point_list {
        lassign $point name point_type point_length vgs vds vsb quantity
        if {$point_type ne $type || $point_length != $length} continue
        set where [format "%.3f %.3f %.2f" $vgs $vds $vsb]
        set measured [dict get $points $name]
        if {$quantity eq "cgg"} {
            set model [dict get [::andelay::model::capacitances $row $celsius $vgs $vds $vsb] cgg]
            dict set worst [list point:$name cgg] [list [ratio_error $model [dict get $measured cgg]] $where cgg]
            continue
        }
        set region [::andelay::model::region $row $celsius $vgs $vds $vsb]
        dict set worst [list point:$name id] [list [ratio_error [::andelay::model::drain_current $row $celsius $vgs $vds $vsb] [dict get $measured id]] $where $region]
        dict set worst [list point:$name gm] [list [ratio_error [::andelay::model::transconductance $row $celsius $vgs $vds $vsb] [dict get $measured gm]] $where $region]
    }
    return $worst
}

# verdict rows {corner type length region quantity error where limit verdict}, misses first
proc ::andelay::check::gate_rows {results} {
    set rows {}
    foreach result $results {
        lassign $result corner type length worst
        dict for {key value} $worst {
            lassign $key region quantity
            lassign $value error where limit_region
            set judged [expr {[string match point:* $region] ? ($quantity eq "cgg" ? "cgg" : $limit_region) : $region}]
            set limit [gate_limit $judged $quantity]
            set verdict [expr {abs($error) <= $limit ? "pass" : "MISS"}]
            lappend rows [list $corner $type $length $region $quantity $error $where $limit $verdict]
        }
    }
    set misses [lsearch -all -inline -index 8 $rows MISS]
    set passes [lsearch -all -inline -index 8 $rows pass]
    return [concat $misses $passes]
}

# the largest miss of each pending key over the corners: a dict from key to
# {error quantity corner limit where}; the larger magnitude wins, the first a tie
proc ::andelay::check::worst_misses {rows} {
    set keys {}
    foreach row $rows {
        lassign $row corner type length region quantity error where limit verdict
        if {$verdict ne "MISS"} continue
        set key [gate_key $type $length $region]
        if {![dict exists $keys $key] || abs($error) > abs([lindex [dict get $keys $key] 0])} {
            dict set keys $key [list $error $quantity $corner $limit $where]
        }
    }
    return $keys
}

# the pending key of a missed region: the grid regions, and every point under one key
proc ::andelay::check::gate_key {type length region} {
    if {[string match point:cap_swing* $region]} { set region cgg_swing }
    if {[string match point:pcap_swing* $region]} { set region pcap_swing }
    regsub {^point:} $region {point_} region
    return andelay:gate_${type}_${length}_$region
}

# the verdict table as CSV lines
proc ::andelay::check::gate_table {rows} {
    set lines [list "# generated by bin/andelay check-model (make check-model) from the committed fits" \
        corner,type,length,region,quantity,error,vgs,vds,vsb,limit,verdict]
    foreach row $rows {
        lassign $row corner type length region quantity error where limit verdict
        lappend lines [join [list $corner $type $length $region $quantity [format %.4f $error] \
            {*}$where $limit $verdict] ,]
    }
    return [join $lines \n]
}

# the refusal sizing calls: error unless the gate has a verdict for this device and region at the
# corner asked and passed it at every corner of the table, since a region may be used only where
# the model holds at all corners (doc/model_check.md); the first miss in the table is named
proc ::andelay::check::gate_query {path type length corner region} {
    if {![file readable $path]} {
        return -code error -errorcode {ANDELAY GATE} "gate verdicts $path are missing"
    }
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 2 end]
    close $channel
    set found 0
    set miss ""
    foreach line $lines {
        set fields [split $line ,]
        if {[llength $fields] != 11} {
            return -code error -errorcode {ANDELAY GATE} "gate verdicts $path: bad row '$line'"
        }
        lassign $fields row_corner row_type row_length row_region quantity error vgs vds vsb limit verdict
        if {$row_type ne $type || $row_length != $length || $row_region ne $region} continue
        if {$verdict ni {pass MISS}} {
            return -code error -errorcode {ANDELAY GATE} "gate verdicts $path: verdict '$verdict' in '$line'"
        }
        if {$row_corner eq $corner} { incr found }
        if {$verdict ne "pass" && $miss eq ""} {
            set miss [format "%s error %+.1f %% at %s, Vgs %s Vds %s Vsb %s, limit %.0f %%" \
                $quantity [expr {100 * $error}] $row_corner $vgs $vds $vsb [expr {100 * $limit}]]
        }
    }
    if {$found == 0} {
        return -code error -errorcode {ANDELAY GATE} "gate: no verdict for $type L=$length at $corner in $region"
    }
    if {$miss ne ""} {
        return -code error -errorcode {ANDELAY GATE} \
            "gate: $type L=$length misses in $region, asked at $corner: $miss"
    }
    return ok
}

package provide andelay::check 0.1
