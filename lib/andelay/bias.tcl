package require Tcl 8.6
package require andelay::spice
package require andelay::ring
package require andelay::verify

namespace eval ::andelay::bias {
    # the step bench: +5 % of the control current at 1 us, a record to 3 us, i0 from the 100 ns
    # before the step, i1 from the last 200 ns, and the settling band at 1 % of the step
    variable step_time 1e-6
    variable step_end 3e-6
    variable step_before 100e-9
    variable step_after 200e-9
    variable step_band 0.01

    # the power-up bench: a 1 us ramp and release at 2 us, vbn within 1 % of the .op over the
    # last 200 ns before release, then a period that reaches 90 % of Vsw both ways; the record
    # runs 400 ns and must reach at least 300 ns past release
    variable ramp 1e-6
    variable release 2e-6
    variable after 400e-9
    variable vbn_band 0.01
    variable settle_window 200e-9
    variable start_share 0.9
    variable record_after 300e-9

    # the slow power-up and the start matrix must still run at full swing 500 ns after the
    # release, so their record runs 600 ns past it. make bias runs the slow power-up at sf_0c, a
    # 20 us ramp released 2 us after its end, at the control current for 100 MHz at 1.62 V and at
    # the top of the range at 1.71 V
    variable late_after 600e-9
    variable late_least 500e-9
    variable slow_cases {{sf_0c 1.62 100 20e-6 2e-6} {sf_0c 1.71 high 20e-6 2e-6}}

    # a ring still runs when its last whole period swings 80 % of 2 Vsw peak to peak, the steady
    # swing of the specification's tune row; the running ring's peaks wander by a few percent
    # from period to period, so the start's 90 % each way would call a running ring dead
    variable running_share 0.8

    # the start cases let ngspice's step grow to 10 ns, so a held 20 us ramp costs a tenth of the
    # steps; once the ring runs, the error control keeps its step near 0.1 ns
    variable late_maxstep 10e-9

    # the start matrix (make starts): every supply, both ends of the range and the control
    # current for 100 MHz, after a 1 us and a 20 us ramp released 3 us after its end, and from
    # the .op released after 5 ns
    variable matrix_supplies {1.62 1.71 1.8 1.98}
    variable matrix_currents {low 100 high}
    variable matrix_ramps {1e-6 20e-6 0}
    variable matrix_wait 3e-6
    variable op_release 5e-9

    # times from ngspice's linearize may miss a limit by rounding, so limits allow 1 fs
    variable slack 1e-15

    variable step_columns {time itail}
    variable step_op {vbn_op vref_op}
    variable powerup_columns {time d vbn vbp}
    variable powerup_op {vbn_op}

    # the verdicts: the loop's overshoot against the sizing limit, the ring full swing within 20
    # periods of the release, and the equations' overshoot and peak time against the step bench
    # at tt 27 C, within 5 points and a factor of 1.4
    variable overshoot_limit 0.25
    variable start_cycles 20
    variable hand_corner tt_27c
    variable hand_overshoot 0.05
    variable hand_peak 1.4
}

proc ::andelay::bias::fail {message} {
    return -code error -errorcode {ANDELAY BIAS} $message
}

proc ::andelay::bias::netlists {names} {
    set root $::andelay::spice::root
    return [lmap name $names {file join $root netlist $name.spice}]
}

# a bias cell without vbp's filter keeps its replica load on vbp, so the bench's mirror puts the
# replica tail there too
proc ::andelay::bias::replica_net {deck} {
    set cell [lindex [netlists bias_cell] 0]
    if {![file readable $cell]} { fail "netlist $cell is missing" }
    if {[regexp -line {^xrp vrep vbp } [::andelay::spice::slurp $cell]]} { return $deck }
    return [regsub -all -line {^(xmirror .*) vrep 0 tail_mirror$} $deck {\1 vbp 0 tail_mirror}]
}

# decks
proc ::andelay::bias::step_deck {corner ictl vtail} {
    set root $::andelay::spice::root
    set deck [replica_net [::andelay::spice::compose [file join $root benches bias_step.sp] \
        [::andelay::spice::corner $corner] [netlists {tail_mirror bias_cell}]]]
    set deck [::andelay::spice::set_param $deck ictl [format %.6gu [expr {$ictl * 1e6}]]]
    return [::andelay::spice::set_param $deck vtail [format %.6g $vtail]]
}

proc ::andelay::bias::powerup_deck {corner ictl vsupply {release ""} {ramp ""} {after ""}} {
    foreach name {release ramp after} {
        if {[set $name] eq ""} { set $name [set ::andelay::bias::$name] }
    }
    set root $::andelay::spice::root
    set deck [::andelay::spice::compose [file join $root benches powerup.sp] \
        [::andelay::spice::corner $corner] [netlists {delay_cell tail_mirror bias_cell ring4}]]
    set deck [::andelay::spice::set_param $deck ictl [format %.6gu [expr {$ictl * 1e6}]]]
    set deck [::andelay::spice::set_param $deck vsupply [format %.6g $vsupply]]
    set deck [::andelay::spice::set_param $deck ramp [format %.6gn [expr {$ramp * 1e9}]]]
    set deck [::andelay::spice::set_param $deck after [format %.6gn [expr {$after * 1e9}]]]
    set deck [::andelay::spice::set_param $deck release [format %.6gn [expr {$release * 1e9}]]]
    if {$ramp > 0} { return $deck }

    # no ramp: every source at its final value, and the transient starts from its own .op
    foreach {old new} {
        "vdd vdd 0 dc {vsupply} pwl(0 0 {ramp} {vsupply})" "vdd vdd 0 dc {vsupply}"
        "iref pref 0 dc {ictl} pwl(0 0 {ramp} {ictl})" "iref pref 0 dc {ictl}"
        "vhold hold 0 dc {vsupply} pwl(0 0 {ramp} {vsupply} {release} {vsupply} {release + 0.1n} 0)"
        "vhold hold 0 dc {vsupply} pwl(0 {vsupply} {release} {vsupply} {release + 0.1n} 0)"
        "tran $&tstep $&tstop 0 $&maxstep uic" "tran $&tstep $&tstop 0 $&maxstep"
    } {
        set deck [::andelay::verify::replace_line $deck $old $new]
    }
    return $deck
}

# a record's columns by name, every one as long as time, with time rising
proc ::andelay::bias::record_columns {record names} {
    set missing [lmap name $names {expr {[dict exists $record $name] ? [continue] : $name}}]
    if {[llength $missing]} { fail "the record has no column [join $missing {, }]" }
    set time [dict get $record time]
    if {[llength $time] < 2} { fail "the record has [llength $time] samples" }
    foreach name $names {
        if {[llength [dict get $record $name]] != [llength $time]} {
            fail "column $name has [llength [dict get $record $name]] samples, time has [llength $time]"
        }
    }
    set previous -Inf
    foreach t $time {
        if {![string is double -strict $t] || $t <= $previous} { fail "time does not rise at '$t'" }
        set previous $t
    }
    return [lmap name $names {dict get $record $name}]
}

proc ::andelay::bias::mean {values what} {
    if {[llength $values] == 0} { fail "the record has no samples $what" }
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# a column at one time, by linear interpolation between the samples either side
proc ::andelay::bias::at {time values when} {
    if {$when < [lindex $time 0] || $when > [lindex $time end]} {
        fail [format "the record does not reach %.4g s" $when]
    }
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t $time v $values {
        if {$t >= $when} {
            if {$t == $previous_t} { return $v }
            return [expr {$previous_v + ($v - $previous_v) * ($when - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
}

# step response of the tails' current
proc ::andelay::bias::step_figures {record} {
    variable step_time
    variable step_end
    variable step_before
    variable step_after
    variable step_band
    variable slack
    lassign [record_columns $record {time itail}] time current
    set end [lindex $time end]
    if {$end < $step_end - $slack} {
        fail [format "the record ends at %.4g us, before %.4g us" [expr {$end * 1e6}] [expr {$step_end * 1e6}]]
    }

    # levels before and after
    set before {}
    set after {}
    foreach t $time i $current {
        if {$t >= $step_time - $step_before - $slack && $t < $step_time} { lappend before $i }
        if {$t >= $end - $step_after - $slack} { lappend after $i }
    }
    set i0 [mean $before "in the [format %.0f [expr {$step_before * 1e9}]] ns before the step"]
    set i1 [mean $after "in the last [format %.0f [expr {$step_after * 1e9}]] ns"]
    set step [expr {$i1 - $i0}]
    if {abs($step) < $step_band * abs($i0)} {
        fail [format "no step seen: i1 - i0 = %.4g A is under %.0f %% of i0 = %.4g A" \
            $step [expr {$step_band * 100}] $i0]
    }

    # overshoot and settling
    set overshoot 0.0
    set peak_time 0.0
    set settle_time 0.0
    foreach t $time i $current {
        if {$t <= $step_time} continue
        set share [expr {($i - $i1) / $step}]
        if {$share > $overshoot} {
            set overshoot $share
            set peak_time [expr {$t - $step_time}]
        }
        if {abs($i - $i1) > $step_band * abs($step)} { set settle_time [expr {$t - $step_time}] }
    }
    return [dict create i0 $i0 i1 $i1 overshoot $overshoot peak_time $peak_time settle_time $settle_time]
}

# settling of vbn before release and the start of the ring after it
proc ::andelay::bias::powerup_figures {record vbn_op vsupply release {least ""}} {
    variable vbn_band
    variable settle_window
    variable start_share
    variable running_share
    variable record_after
    variable slack
    if {$least eq ""} { set least $record_after }
    lassign [record_columns $record {time d vbn vbp}] time d vbn vbp
    foreach {name value} [list vbn_op $vbn_op vsupply $vsupply release $release] {
        if {![string is double -strict $value] || $value <= 0} { fail "$name '$value' is no positive number" }
    }
    set end [lindex $time end]
    if {$end < $release + $least - $slack} {
        fail [format "the record ends at %.1f ns, before release + %.0f ns" \
            [expr {$end * 1e9}] [expr {$least * 1e9}]]
    }

    # vbn before release
    set band [expr {$vbn_band * $vbn_op}]
    set settle_time 0.0
    set window 0
    set settled 1
    foreach t $time v $vbn {
        if {$t > $release} break
        set outside [expr {abs($v - $vbn_op) > $band}]
        if {$outside} { set settle_time $t }
        if {$t >= $release - $settle_window - $slack} {
            incr window
            if {$outside} { set settled 0 }
        }
    }
    if {$window == 0} {
        fail [format "the record has no samples in the %.0f ns before release" [expr {$settle_window * 1e9}]]
    }
    set vbn_release [at $time $vbn $release]
    set vsw [expr {$vsupply - [at $time $vbp $release]}]
    if {$vsw <= 0} { fail [format "Vsw at release is %.4g V" $vsw] }

    # periods of d after release, each from one rising crossing to the next
    set later_time {}
    set later_d {}
    foreach t $time v $d {
        if {$t < $release} continue
        lappend later_time $t
        lappend later_d $v
    }
    set rises [::andelay::verify::crossings $later_time $later_d]
    set high [expr {$start_share * $vsw}]
    set period [list apply {{time values from to} {
        lmap t $time v $values { expr {$t >= $from && $t <= $to ? $v : [continue]} }
    }} $later_time $later_d]
    set started 0
    set cycles [expr {max(0, [llength $rises] - 1)}]
    for {set index 0} {$index < [llength $rises] - 1} {incr index} {
        set inside [{*}$period [lindex $rises $index] [lindex $rises $index+1]]
        if {[llength $inside] && [::tcl::mathfunc::max {*}$inside] >= $high
                && [::tcl::mathfunc::min {*}$inside] <= -$high} {
            set started 1
            set cycles [expr {$index + 1}]
            break
        }
    }

    # still running at the end of the record
    set running 0
    if {[llength $rises] >= 2} {
        set last [{*}$period [lindex $rises end-1] [lindex $rises end]]
        set running [expr {[llength $last] && [::tcl::mathfunc::max {*}$last] - [::tcl::mathfunc::min {*}$last]
            >= 2 * $running_share * $vsw}]
    }
    return [dict create settle_time $settle_time settled $settled vbn_release $vbn_release vsw $vsw \
        cycles $cycles started $started running $running]
}

# one finished run read back
proc ::andelay::bias::read_step {folder log} {
    variable step_columns
    variable step_op
    set op [::andelay::spice::figures $log $step_op]
    set record [::andelay::spice::columns [file join $folder step.txt] $step_columns any]
    return [dict merge $op [step_figures $record]]
}

proc ::andelay::bias::read_powerup {folder log vsupply release {least ""}} {
    variable powerup_columns
    variable powerup_op
    set op [::andelay::spice::figures $log $powerup_op]
    set record [::andelay::spice::columns [file join $folder powerup.txt] $powerup_columns any]
    return [dict merge $op [powerup_figures $record [dict get $op vbn_op] $vsupply $release $least]]
}

proc ::andelay::bias::predictions {} {
    return [::andelay::ring::read_predictions [file join $::andelay::spice::root data size prediction.csv]]
}

# one pool for every job, each key {path folder arguments}; any failure fails the call
proc ::andelay::bias::collect {keys jobs reader} {
    set reads [lmap key $keys {
        lassign $key path run_folder arguments
        list [join $path { }] $reader $arguments
    }]
    set runs {}
    foreach key $keys result [::andelay::spice::pool_read $jobs $reads] {
        lassign $result figures seconds
        dict set runs {*}[lindex $key 0] [dict merge $figures [dict create seconds $seconds]]
    }
    return $runs
}

proc ::andelay::bias::run_step {corners folder} {
    set prediction [predictions]
    set jobs {}
    set keys {}
    foreach corner $corners {
        if {![dict exists $prediction $corner]} { fail "the predictions have no corner $corner" }
        set row [dict get $prediction $corner]
        set run_folder [file join $folder ${corner}_step]
        lappend jobs [step_deck $corner [dict get $row ictl_100] [dict get $row tail]] $run_folder
        lappend keys [list [list $corner] $run_folder {}]
    }
    return [collect $keys $jobs ::andelay::bias::read_step]
}

proc ::andelay::bias::run_powerup {corners supplies folder} {
    variable release
    set prediction [predictions]
    set jobs {}
    set keys {}
    foreach corner $corners {
        if {![dict exists $prediction $corner]} { fail "the predictions have no corner $corner" }
        set ictl [dict get $prediction $corner ictl_100]
        foreach supply $supplies {
            set run_folder [file join $folder ${corner}_powerup_$supply]
            lappend jobs [powerup_deck $corner $ictl $supply $release] $run_folder
            lappend keys [list [list $corner $supply] $run_folder [list $supply $release]]
        }
    }
    return [collect $keys $jobs ::andelay::bias::read_powerup]
}

# a start case's control current: the datasheet range's ends (low, high) or the corner's
# current for 100 MHz (100)
proc ::andelay::bias::case_current {prediction sizes corner current} {
    switch -- $current {
        low { return [dict get $sizes ictl_min] }
        high { return [dict get $sizes ictl_max] }
        100 {
            if {![dict exists $prediction $corner ictl_100]} { fail "the predictions have no corner $corner" }
            return [dict get $prediction $corner ictl_100]
        }
    }
    fail "control current '$current' is not low, 100 or high"
}

# a start case's name after its supply: the ramp in us, or op for a start from the .op
proc ::andelay::bias::case_label {supply ramp current} {
    set start [expr {$ramp > 0 ? [format ramp%gus [expr {$ramp * 1e6}]] : "op"}]
    return ${supply}_${start}_$current
}

# start cases {corner supply current ramp wait}: a ramp of zero starts from the .op and releases
# after op_release, a ramp releases wait after its end; each record runs late_after past the
# release and must still run at full swing late_least after it
proc ::andelay::bias::run_starts {cases folder} {
    variable late_after
    variable late_least
    variable late_maxstep
    variable op_release
    set prediction [predictions]
    set sizes [::andelay::netlist::read_sizes [file join $::andelay::spice::root data size ring4.csv]]
    set jobs {}
    set keys {}
    foreach case $cases {
        lassign $case corner supply current ramp wait
        ::andelay::spice::corner $corner
        set ictl [case_current $prediction $sizes $corner $current]
        set release [expr {$ramp > 0 ? $ramp + $wait : $op_release}]
        set label [case_label $supply $ramp $current]
        set run_folder [file join $folder ${corner}_$label]
        set deck [powerup_deck $corner $ictl $supply $release $ramp $late_after]
        lappend jobs [::andelay::spice::set_param $deck maxstep [format %.6gn [expr {$late_maxstep * 1e9}]]] $run_folder
        lappend keys [list [list $corner $label] $run_folder [list $supply $release $late_least]]
    }
    return [collect $keys $jobs ::andelay::bias::read_powerup]
}

proc ::andelay::bias::matrix_starts {corners} {
    variable matrix_supplies
    variable matrix_currents
    variable matrix_ramps
    variable matrix_wait
    set cases {}
    foreach corner $corners {
        foreach supply $matrix_supplies {
            foreach current $matrix_currents {
                foreach ramp $matrix_ramps { lappend cases [list $corner $supply $current $ramp $matrix_wait] }
            }
        }
    }
    return $cases
}

# the thermal noise at vbn of the bias cell's groups of devices, from .noise over a sweep: the
# reference, the amplifier and the half-stage replica, each summed over its fingers from the
# instances of the written bias cell
variable ::andelay::bias::noise_groups {reference {xmr} amplifier {xmap xmam xmla xmlb} half {xmhd xmhg xmha xmht}}

proc ::andelay::bias::vbn_noise_deck {corner ictl vtail} {
    variable noise_groups
    set root $::andelay::spice::root
    set cell [lindex [netlists bias_cell] 0]
    if {![file readable $cell]} { fail "netlist $cell is missing" }
    set members {}
    foreach line [split [::andelay::spice::slurp $cell] \n] {
        if {![regexp {^(xm[a-z]+?)(\d+)\s.*\s(sky130_fd_pr__[np]fet_01v8)\s} $line - prefix number model]} continue
        dict for {group prefixes} $noise_groups {
            if {$prefix in $prefixes} { dict lappend members $group "m.xbias.$prefix$number.m$model" }
        }
    }
    set deck [replica_net [::andelay::spice::compose [file join $root benches vbn_noise.sp] \
        [::andelay::spice::corner $corner] [netlists {tail_mirror bias_cell}]]]
    set deck [::andelay::spice::set_param $deck ictl [format %.6gu [expr {$ictl * 1e6}]]]
    set deck [::andelay::spice::set_param $deck vtail [format %.6g $vtail]]
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" op \
        "noise v(vbn) ic dec 20 1e4 1e8 1" {destroy $curplot}]
    dict for {group prefixes} $noise_groups {
        if {![dict exists $members $group]} { fail "$cell has no device of the $group ([join $prefixes {, }])" }
        lappend lines "let $group = 0 * frequency"
        foreach instance [dict get $members $group] { lappend lines "let $group = $group + 'onoise.$instance.id'^2" }
    }
    lappend lines "wrdata vbn_noise.txt [dict keys $noise_groups]" .endc .end
    return [join [concat [list $deck] $lines] \n]
}

# each group's density at vbn (V^2/Hz) at the sweep's points nearest the frequencies, within 2 %
proc ::andelay::bias::read_vbn_noise {folder frequencies} {
    variable noise_groups
    set names [concat frequency [dict keys $noise_groups]]
    set table [::andelay::spice::columns [file join $folder vbn_noise.txt] $names any]
    set result {}
    foreach frequency $frequencies {
        set found -1
        foreach value [dict get $table frequency] index [lsearch -all [dict get $table frequency] *] {
            if {abs($value / $frequency - 1.0) < 0.02} { set found $index }
        }
        if {$found < 0} { fail "the noise sweep has no point at $frequency Hz" }
        foreach group [dict keys $noise_groups] {
            dict set result $frequency $group [lindex [dict get $table $group] $found]
        }
    }
    return $result
}

package provide andelay::bias 0.1

# verdict rows {corner figure predicted simulated limit verdict} of the step runs (by corner) and
# the power-up runs (by corner and supply), misses first
proc ::andelay::bias::rows {step powerup prediction} {
    variable overshoot_limit
    variable start_cycles
    variable hand_corner
    variable hand_overshoot
    variable hand_peak
    set rows {}
    dict for {corner figures} $step {
        if {![dict exists $prediction $corner overshoot]} { fail "the predictions have no overshoot at $corner" }
        set row [dict get $prediction $corner]
        set overshoot [dict get $figures overshoot]
        lappend rows [list $corner overshoot [dict get $row overshoot] $overshoot "max $overshoot_limit" \
            [expr {$overshoot <= $overshoot_limit ? "pass" : "MISS"}]]
        lappend rows [list $corner settle_time [dict get $row settle_time] [dict get $figures settle_time] "" printed]
        if {$corner eq $hand_corner} {
            set error [expr {$overshoot - [dict get $row overshoot]}]
            lappend rows [list $corner hand_overshoot [dict get $row overshoot] $overshoot "within $hand_overshoot" \
                [expr {abs($error) <= $hand_overshoot ? "pass" : "MISS"}]]
            set ratio [expr {[dict get $figures peak_time] / [dict get $row peak_time]}]
            lappend rows [list $corner hand_peak_time [dict get $row peak_time] [dict get $figures peak_time] \
                "factor $hand_peak" [expr {$ratio <= $hand_peak && $ratio >= 1.0 / $hand_peak ? "pass" : "MISS"}]]
            # the Miller figures of the open loop, printed beside the step they leave out the replica from
            foreach name {loop_p1 loop_unity loop_p2 phase_margin} {
                if {[dict exists $row $name]} { lappend rows [list $corner $name [dict get $row $name] "" "" printed] }
            }
        }
    }
    dict for {corner supplies} $powerup {
        dict for {supply figures} $supplies {
            lappend rows [list ${corner}_$supply vbn_settled "" [dict get $figures settle_time] "1 % before release" \
                [expr {[dict get $figures settled] ? "pass" : "MISS"}]]
            set started [expr {[dict get $figures started] && [dict get $figures running]
                && [dict get $figures cycles] <= $start_cycles}]
            lappend rows [list ${corner}_$supply start_cycles "" [dict get $figures cycles] "max $start_cycles" \
                [expr {$started ? "pass" : "MISS"}]]
        }
    }
    set misses [lsearch -all -inline -index 5 $rows MISS]
    set others [lsearch -all -inline -not -index 5 $rows MISS]
    return [concat $misses $others]
}

proc ::andelay::bias::key {row} {
    lassign $row where figure
    return andelay:bias_${figure}_$where
}
