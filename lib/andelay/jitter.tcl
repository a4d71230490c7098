package require Tcl 8.6
package require math::statistics
package require andelay::spice
package require andelay::noise
package require andelay::equations
package require andelay::verify
package require andelay::jitter::ring
package require andelay::jitter::record
package require andelay::jitter::following
package require andelay::jitter::predict

namespace eval ::andelay::jitter {
    # the prediction takes the ring equations' devices, capacitances and transfers
    namespace path ::andelay::equations

    # the search for 100 MHz: at most four noiseless runs from the prediction, 0.5 % at the end
    variable target 100e6
    variable steps 4
    variable tolerance 0.005

    # noiseless search runs: the hold, the same settling as the noisy run, then a record of
    # this many periods
    variable hold_end 2e-9
    variable search_periods 14

    # the noisy run: settling after the hold's release, then the recorded periods, by count. vbp's
    # filter moves after the ring starts and settles with its own time constant (0.2 to 0.4 us):
    # with a 0.2 us filter 30 periods left a floor of 0.66 ps at tt 27 C, 0.13 of the noisy sigma
    variable settle_periods 150
    variable periods 300
    variable spare_periods 3
    variable seed 1

    # seeds 1 to `seeds` of a pooled corner
    variable seeds 4

    # TS is this part of the output node's time constant
    variable hold_fraction [expr {1.0 / 12}]

    # the datasheet load on outp and outn
    variable load 20e-15

    # phase noise inferred from sigma at this offset
    variable offset 1e6

    # TS halved must leave the pooled sigma within this many standard errors of the difference
    variable halving_limit 2.0

    # the part rows: the equation's part over the measured one
    variable part_limits {0.667 1.5}

    # each kit resistor is measured alone with this voltage across it
    variable resistor_volts 0.01

    # the pair halves whose sources follow their own noise: points along the last period of the
    # final search run, the drain-source voltage that splits their two tables, and the spot
    # frequency of .noise
    variable following_points 64
    variable following_split 0.25
    variable following_frequency 1e6

    # the floor study's runs: the largest step as a part of TS, and the transient's reltol
    variable floor_runs {{0.5 1e-3} {0.25 1e-3} {1.0 1e-4}}
}

proc ::andelay::jitter::node {net} {
    return [expr {$net eq "0" ? "0" : "v($net)"}]
}

# the flattened ring: one line per instance with its finger count, and the other elements
proc ::andelay::jitter::ring_lines {devices others} {
    set lines {}
    foreach device $devices {
        dict with device {
            set line "$path $drain $gate $source $bulk $model"
            dict for {key value} $parameters { append line " $key=$value" }
            if {$count > 1} { append line " m=$count" }
        }
        lappend lines $line
    }
    foreach element $others {
        lassign $element letter path nets rest
        set name [expr {$letter eq "x" ? $path : "${letter}_$path"}]
        lappend lines [join [list $name {*}$nets {*}$rest]]
    }
    return $lines
}

# the bench around the ring: models, the flattened ring, supply, control current, loads and the
# hold, which lets stages 1 and 2 go at hold_end
proc ::andelay::jitter::circuit {context ictl} {
    variable hold_end
    dict with context {}
    set lines [list {*}$header "" {*}[ring_lines $devices $others] "" \
        "vdd vdd 0 {vdd}" [format "ic 0 ictl dc %.6g" $ictl]]
    if {$load > 0} {
        lappend lines [format "cop outp 0 %.4g" $load] [format "con outn 0 %.4g" $load]
    }
    lappend lines \
        [format "vhold hold 0 dc 0 pwl(0 {vdd} %.4g {vdd} %.4g 0)" $hold_end [expr {$hold_end + 0.1e-9}]] \
        [format "vhold_b hold_b 0 dc {vdd} pwl(0 0 %.4g 0 %.4g {vdd})" $hold_end [expr {$hold_end + 0.1e-9}]]
    return $lines
}

# a noiseless run for the search: each instance's figures and multiplier at the operating point,
# each stage instance's figures at the last rising and falling crossing of its cell's inputs (the
# pair) or outputs (the loads), and the record of outp - outn, vbp and outp after the same
# settling as the noisy run; for a case with terminals also their voltages over the whole run
proc ::andelay::jitter::search_deck {context ictl} {
    variable search_periods
    variable settle_periods
    variable hold_end
    variable target
    dict with context {}
    set stop [expr {$hold_end + ($settle_periods + $search_periods) / $target}]
    set deck [list "* jitter: the ring at one control current, noiseless, for the search" \
        {*}[circuit $context $ictl] .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" op]
    foreach device $devices {
        set index [dict get $device index]
        set at @[dict get $device instance]
        lappend deck "let gm_$index = $at\[gm\]" "let id_$index = abs($at\[id\])" \
            "let vgs_$index = $at\[vgs\]" "let vds_$index = $at\[vds\]" "let m_$index = $at\[m\]" \
            "print gm_$index id_$index vgs_$index vds_$index m_$index"
    }
    set saves {}
    foreach device $devices {
        if {[dict get $device group] ne "stage"} continue
        foreach figure {gm id vgs vds} { lappend saves @[dict get $device instance]\[$figure\] }
    }
    lappend deck "save all $saves" [format "tran 10p %.6g 0 20p" $stop]
    set cell_index 0
    dict for {parent nets} $stage_cells {
        foreach kind {outputs inputs} {
            lassign [dict get $nets $kind] plus minus
            lappend deck "meas tran tr${kind}_$cell_index when [node $plus]=[node $minus] rise=last" \
                "meas tran tf${kind}_$cell_index when [node $plus]=[node $minus] fall=last"
        }
        foreach device $devices {
            if {[dict get $device group] ne "stage" || [dict get $device parent] ne $parent} continue
            set index [dict get $device index]
            set kind [crossing_kind $device]
            foreach edge {r f} {
                foreach figure {gm id vgs vds} {
                    lappend deck "meas tran c${edge}${figure}_$index find @[dict get $device instance]\[$figure\] at=t${edge}${kind}_$cell_index"
                }
            }
        }
        incr cell_index
    }
    # linearize makes a plot of its own, so the transient's plot is made current again after it
    if {[llength $terminals]} {
        set names {}
        set index 0
        foreach net $terminals {
            lappend deck "let n$index = [node $net]"
            lappend names n$index
            incr index
        }
        lappend deck "linearize [join $names]" "wrdata terminals.txt [join $names]" "setplot tran1"
    }
    lappend deck "let d = v(outp) - v(outn)" "let vbp = [node $vbp]" "let single = v(outp)" \
        "linearize d vbp single" "wrdata record.txt d vbp single" .endc .end
    return [join $deck \n]
}

# the output node's time constant from the record of outp: the mean 10 to 90 % rise time of its
# last rising edges over ln 9
proc ::andelay::jitter::time_constant {record first last} {
    set times {}
    set values {}
    foreach t [dict get $record time] value [dict get $record single] {
        if {$t >= $first && $t <= $last} {
            lappend times $t
            lappend values $value
        }
    }
    if {[llength $values] < 4} { fail "the record of outp holds no whole period" }
    set low [::tcl::mathfunc::min {*}$values]
    set high [::tcl::mathfunc::max {*}$values]
    if {!($high - $low > 0)} { fail "outp does not move in the record" }
    set bottom [lmap value $values {expr {$value - ($low + 0.1 * ($high - $low))}}]
    set top [lmap value $values {expr {$value - ($low + 0.9 * ($high - $low))}}]
    set starts [::andelay::verify::crossings $times $bottom]
    set ends [::andelay::verify::crossings $times $top]
    set rises {}
    foreach start $starts {
        foreach end $ends {
            if {$end > $start} {
                lappend rises [expr {$end - $start}]
                break
            }
        }
    }
    if {![llength $rises]} { fail "outp has no whole rising edge in the record" }
    return [expr {[::math::statistics::mean $rises] / log(9.0)}]
}

# one search run read: the oscillation, the output's time constant, every instance's operating
# point and multiplier, and each stage instance's figures at its two crossings
proc ::andelay::jitter::read_search {folder log context ictl} {
    dict with context {}
    set names {}
    foreach device $devices {
        set index [dict get $device index]
        lappend names gm_$index id_$index vgs_$index vds_$index m_$index
        if {[dict get $device group] eq "stage"} {
            foreach edge {r f} {
                foreach figure {gm id vgs vds} { lappend names c$edge${figure}_$index }
            }
        }
    }
    set figures [::andelay::spice::figures $log $names]
    set record [::andelay::spice::columns [file join $folder record.txt] {time d vbp single} any]
    set result [::andelay::verify::oscillation $record $vdd]
    dict set result ictl $ictl
    dict set result folder $folder
    if {![dict get $result oscillates]} { return $result }
    dict set result tau [time_constant $record [dict get $result first] [dict get $result last]]
    set points {}
    foreach device $devices {
        set index [dict get $device index]
        if {[dict get $figures m_$index] != [dict get $device count]} {
            fail "instance [dict get $device path] runs with m = [dict get $figures m_$index], not its [dict get $device count] fingers"
        }
        set point [dict create dc [dict create gm [dict get $figures gm_$index] id [dict get $figures id_$index] \
            vgs [dict get $figures vgs_$index] vds [dict get $figures vds_$index]]]
        if {[dict get $device group] eq "stage"} {
            dict set point crossings [lmap edge {r f} {
                dict create gm [dict get $figures c${edge}gm_$index] id [expr {abs([dict get $figures c${edge}id_$index])}] \
                    vgs [dict get $figures c${edge}vgs_$index] vds [dict get $figures c${edge}vds_$index]
            }]
        }
        dict set points $index $point
    }
    dict set result points $points
    return $result
}

# the gate-source voltage magnitude from the kit's terminal vgs and vds, which ngspice gives with
# the type's sign taken out (a pfet's are positive when it conducts); the source is the diffusion
# the channel's carriers leave, so with vds negative the drain takes its place
proc ::andelay::jitter::gate_source {vgs vds} {
    return [expr {$vds < 0 ? $vgs - $vds : $vgs}]
}

# gamma_n at a gate voltage, held at the table's ends outside it; the second value says whether
# it was held
proc ::andelay::jitter::gamma_at {tables device corner vgs} {
    set key [list [dict get $device type] [expr {double([dict get $device length])}]]
    if {![dict exists $tables $key $corner]} {
        fail "no noise table for [dict get $device type] L=[dict get $device length] at $corner"
    }
    set voltages [dict get $tables $key $corner vgs]
    set held [expr {min(max($vgs, [lindex $voltages 0]), [lindex $voltages end])}]
    return [list [::andelay::noise::gamma $tables [dict get $device type] [dict get $device length] $corner $held] \
        [expr {$held != $vgs}]]
}

# every instance's source from the final search run: set aside, or sized at its own point. A
# stage instance takes the mean of its PSDs at its two crossings, every other its PSD at the
# operating point. Its fingers share the point, so gm is theirs together
proc ::andelay::jitter::size_sources {context run hold} {
    dict with context {}
    set points [dict get $run points]
    set largest [::tcl::mathfunc::max {*}[lmap device $devices {
        expr {[dict get $points [dict get $device index] dc id] / [dict get $device count]}}]]
    if {!($largest > 0)} { fail "no device carries current at the operating point" }
    set result {}
    foreach device $devices {
        set point [dict get $points [dict get $device index]]
        set device [dict merge $device $point]
        set reason [set_aside $device $largest]
        dict set device reason $reason
        if {$reason ne ""} {
            lappend result $device
            continue
        }
        set used [expr {[dict exists $point crossings] ? [dict get $point crossings] : [list [dict get $point dc]]}]
        set psd 0.0
        set gm 0.0
        set held 0
        set voltages {}
        foreach at $used {
            set vgs [gate_source [dict get $at vgs] [dict get $at vds]]
            lassign [gamma_at $tables $device $corner $vgs] factor outside
            set psd [expr {$psd + [::andelay::noise::thermal $celsius $factor [dict get $at gm]] / [llength $used]}]
            set gm [expr {$gm + [dict get $at gm] / [llength $used]}]
            set held [expr {$held || $outside}]
            lappend voltages $vgs
        }
        if {!($gm > 0)} { fail "device [dict get $device path] works but has gm $gm" }
        lappend result [dict merge $device [dict create gm $gm vgs $voltages held $held psd $psd \
            gamma [expr {$psd / (4.0 * [::andelay::noise::kT $celsius] * $gm)}] sigma [::andelay::noise::sigma $psd $hold]]]
    }
    foreach resistor $resistors {
        set key [resistor_key $resistor]
        if {![dict exists $resistances $key]} {
            fail "resistor [dict get $resistor path] has no measured resistance at $corner"
        }
        set ohms [dict get $resistances $key]
        set psd [expr {4.0 * [::andelay::noise::kT $celsius] / $ohms}]
        lappend result [dict merge $resistor [dict create reason "" ohms $ohms psd $psd sigma [::andelay::noise::sigma $psd $hold]]]
    }
    return $result
}

# what sets a kit resistor's resistance: its model, w and l
proc ::andelay::jitter::resistor_key {resistor} {
    return [list [dict get $resistor model] [dict get $resistor width] [dict get $resistor length]]
}

# each distinct kit resistor of the ring alone at one corner, resistor_volts across it and its
# body on ground, for its resistance at the corner's temperature
proc ::andelay::jitter::resistance_deck {header keys} {
    variable resistor_volts
    set deck [list "* jitter: the ring's kit resistors alone, for their thermal noise" {*}$header ""]
    set names {}
    set index 0
    foreach key $keys {
        lassign $key model width length
        set line "xr$index r$index 0 0 $model l=$length"
        if {[named_width $model] eq ""} { append line " w=$width" }
        lappend deck "vr$index r$index 0 dc $resistor_volts" $line
        lappend names i_$index
        incr index
    }
    lappend deck .control "set num_threads=1" op
    set index 0
    foreach key $keys {
        lappend deck "let i_$index = -i(vr$index)"
        incr index
    }
    lappend deck "print [join $names]" .endc .end
    return [join $deck \n]
}

# the resistances from the deck's log: a dict from each key to ohms
proc ::andelay::jitter::read_resistances {log keys} {
    variable resistor_volts
    set names {}
    for {set index 0} {$index < [llength $keys]} {incr index} { lappend names i_$index }
    set figures [::andelay::spice::figures $log $names]
    set result {}
    set index 0
    foreach key $keys {
        set current [dict get $figures i_$index]
        if {!($current > 0)} { fail "kit resistor [join $key] carries [format %.4g $current] A with $resistor_volts V across it" }
        dict set result $key [expr {$resistor_volts / $current}]
        incr index
    }
    return $result
}

# the resistances of the ring's kit resistors at each corner of the contexts, one deck a corner;
# each context gets those of its corner
proc ::andelay::jitter::measure_resistances {contexts folder} {
    set keys {}
    set corners {}
    dict for {name context} $contexts {
        foreach resistor [dict get $context resistors] {
            set key [resistor_key $resistor]
            if {$key ni $keys} { lappend keys $key }
        }
        set corner [dict get $context corner]
        if {![dict exists $corners $corner]} { dict set corners $corner [dict get $context header] }
    }
    if {![llength $keys]} { return [list $contexts {}] }
    set jobs {}
    set reads {}
    dict for {corner header} $corners {
        lappend jobs [resistance_deck $header $keys] [file join $folder ${corner}_resistors]
        lappend reads [list "$corner resistors" {apply {{folder log keys} {::andelay::jitter::read_resistances $log $keys}}} \
            [list $keys]]
    }
    set found {}
    set seconds {}
    foreach corner [dict keys $corners] outcome [::andelay::spice::pool_read $jobs $reads] {
        dict set found $corner [lindex $outcome 0]
        dict set seconds $corner [lindex $outcome 1]
    }
    dict for {name context} $contexts {
        dict set contexts $name resistances [dict get $found [dict get $context corner]]
    }
    return [list $contexts $seconds]
}

# the noisy run: one source per working instance, its sigma times its weight, a probe source on
# a resistor that shares the sources' breakpoints, settling, then the record. An instance with a
# table in `following` gets a unit source on a resistor instead, and a B source from drain to
# source that scales it by its own noise at its own gate and drain voltages. Every source is a
# current, because a deck that mixed voltage and current trrandom sources stopped its transient
# at 2 TS in ngspice 45. `step` is the largest step, a part of TS, and `reltol` the transient's
# relative tolerance, when it is not ngspice's own
proc ::andelay::jitter::noise_deck {context ictl sized hold weights seed {following {}} {step 1.0} {reltol ""}} {
    variable settle_periods
    variable periods
    variable spare_periods
    variable hold_end
    variable target
    dict with context {}
    set start [expr {$hold_end + $settle_periods / $target}]
    set stop [expr {$start + ($periods + $spare_periods) / $target}]
    set deck [list "* jitter: the ring at one control current with a noise source on every working device" \
        {*}[circuit $context $ictl] ""]
    foreach device $sized {
        if {[dict get $device reason] ne ""} continue
        set index [dict get $device index]
        set scale [weight $weights $device]
        if {[dict exists $following $index]} {
            lappend deck [::andelay::noise::source_line $index 0 fu$index $hold $scale] "rfu$index fu$index 0 1" \
                {*}[following_line $device [dict get $following $index] $hold]
        } else {
            lappend deck [::andelay::noise::source_line $index {*}[source_nets $device] $hold \
                [expr {$scale * [dict get $device sigma]}]]
        }
    }
    lappend deck {*}[::andelay::noise::probe_lines $hold] .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    if {$reltol ne ""} { lappend deck "option reltol=$reltol" }
    lappend deck "setseed $seed" "save v(outp) v(outn) v(probe)" \
        [format "tran %s %s %s %s" [::andelay::noise::format_number [expr {$hold / 4.0}]] \
            [::andelay::noise::format_number $stop] [::andelay::noise::format_number $start] \
            [::andelay::noise::format_number [expr {$hold * $step}]]] \
        "let d = v(outp) - v(outn)" "wrdata record.txt d v(probe)" .endc .end
    return [join $deck \n]
}

# phase noise at the offset from sigma for white frequency noise, as a positive figure
proc ::andelay::jitter::phase_noise {frequency sigma} {
    variable offset
    return [expr {-10.0 * log10($frequency ** 3 * $sigma ** 2 / $offset ** 2)}]
}

# the noisy record, its probe checked: the rising crossings and the sigma of their intervals,
# with the sigma of the same record's crossings on the line through the two nearest samples; with
# `full` also the FFT's peak and the two further measurements
proc ::andelay::jitter::read_noise {folder hold full} {
    variable periods
    set record [::andelay::spice::columns [file join $folder record.txt] {time d v(probe)} any]
    check_probe [dict get $record time] [dict get $record v(probe)] $hold
    set crossings [rising_crossings $record $periods]
    set result [interval_sigma $crossings]
    dict set result crossings $crossings
    set linear [lrange [::andelay::verify::crossings [dict get $record time] [dict get $record d]] 0 $periods]
    dict set result linear [dict get [interval_sigma $linear] sigma]
    if {$full} {
        dict set result fft [fft_peak $record]
        dict set result demodulated [dict get [demodulated_sigma $record [expr {1.0 / [dict get $result mean]}]] sigma]
        dict set result accumulated [dict get [accumulated_sigma $crossings] slope]
    }
    return $result
}

# one case of the bench: a corner with or without the load, the ring read by read_ring and the
# noise tables of its devices; a case whose pair halves follow their noise records their nets
proc ::andelay::jitter::context {options ring tables corner loaded {terminals_too 0}} {
    variable load
    dict with options {}
    set corner_row [::andelay::spice::corner $corner]
    if {$header eq ""} {
        set header_lines [split [::andelay::spice::header $corner_row] \n]
    } else {
        if {![file readable $header]} { fail "header $header is missing" }
        set header_lines [list ".include [file normalize $header]"]
    }
    set devices [dict get $ring devices]
    set cells [stage_cells $devices]
    set first [lindex [lmap device $devices {expr {[dict get $device group] eq "stage" ? $device : [continue]}}] 0]
    if {![dict exists $first ports vbp]} { fail "stage cell [dict get $first parent] has no port vbp" }
    set terminals {}
    if {$terminals_too} {
        foreach device [pair_halves $devices] {
            foreach key {gate drain source bulk} {
                set net [dict get $device $key]
                if {$net ne "0" && $net ni $terminals} { lappend terminals $net }
            }
        }
    }
    return [dict create corner $corner celsius [dict get $corner_row temp] vdd [dict get $corner_row vdd] \
        header $header_lines top $top nets [ring_nets [dict get $ring cells] $top] \
        load [expr {$loaded ? $load : 0.0}] devices $devices counted [dict get $ring counted] \
        dummies [dict get $ring dummies] others [dict get $ring others] stage_cells $cells \
        vbp [dict get $first ports vbp] tables $tables terminals $terminals \
        resistors [dict get $ring resistors] counted_resistors [dict get $ring counted_resistors] resistances {}]
}

# the searches of several cases side by side, a round of at most one run per case at a time;
# `starts` gives each case's first control current. A case keeps its runs and its final run
proc ::andelay::jitter::search {contexts starts folder} {
    variable steps
    variable target
    variable tolerance
    set runs {}
    dict for {name start} $starts { dict set runs $name {} }
    for {set step 1} {$step <= $steps} {incr step} {
        set jobs {}
        set keys {}
        set reads {}
        dict for {name tried} $runs {
            if {[llength $tried]} {
                set last [lindex $tried end]
                if {[dict get $last f] > 0 && abs([dict get $last f] / $target - 1.0) <= $tolerance} continue
                set ictl [::andelay::verify::next_current $tried $target]
            } else {
                set ictl [dict get $starts $name]
            }
            lappend jobs [search_deck [dict get $contexts $name] $ictl] [file join $folder ${name}_search$step]
            lappend keys $name
            lappend reads [list "$name search $step" ::andelay::jitter::read_search [list [dict get $contexts $name] $ictl]]
        }
        if {![llength $keys]} break
        foreach name $keys result [::andelay::spice::pool_read $jobs $reads] {
            lassign $result run seconds
            dict lappend runs $name [dict merge $run [dict create seconds $seconds]]
        }
    }
    set result {}
    dict for {name tried} $runs {
        set last [lindex $tried end]
        set error [expr {[dict get $last f] > 0 ? [dict get $last f] / $target - 1.0 : -1.0}]
        dict set result $name [dict create runs $tried final $last error $error \
            seconds [::tcl::mathop::+ {*}[lmap run $tried {dict get $run seconds}]]]
    }
    return $result
}

# the hold of a case's noisy run: a part of the output's time constant, times `scale`
proc ::andelay::jitter::hold_of {found scale} {
    variable hold_fraction
    return [expr {[dict get $found final tau] * $hold_fraction * $scale}]
}

# a noisy run's job, by name: the case, seed and TS scale, the weights, whether the record gets
# its FFT and further measurements, whether the pair halves follow their noise, the largest step
# and the transient's reltol
proc ::andelay::jitter::job {name case seed args} {
    return [dict merge [dict create name $name case $case seed $seed scale 1.0 weights [weights {stage tails bias other}] \
        full 0 following 0 step 1.0 reltol ""] $args]
}

# noisy runs side by side. Every set-aside instance is checked before any run, so a wrong set-aside
# fails at once; a run's result holds its figures, the sources' count and its core-seconds.
# `pair_tables` gives the pair halves' tables of a case
proc ::andelay::jitter::noisy_runs {contexts searches jobs folder {pair_tables {}}} {
    set decks {}
    set keys {}
    set reads {}
    set checked {}
    set problems {}
    foreach job $jobs {
        dict with job {}
        set context [dict get $contexts $case]
        set found [dict get $searches $case]
        set final [dict get $found final]
        if {!([dict get $final f] > 0)} { fail "$case: the ring does not run at the search's last control current" }
        set hold [hold_of $found $scale]
        set sized [size_sources $context $final $hold]
        if {$case ni $checked} {
            lappend checked $case
            foreach problem [check_set_aside $sized [dict get $context dummies]] { lappend problems "$case: $problem" }
        }
        set tables {}
        if {$following} {
            if {![dict exists $pair_tables $case]} { fail "$name: the case $case has no tables of the pair halves" }
            set tables [dict get $pair_tables $case]
        }
        set deck [noise_deck $context [dict get $final ictl] $sized $hold $weights $seed $tables $step $reltol]
        lappend decks $deck [file join $folder $name]
        lappend keys [list $name $case $hold $sized $deck $weights]
        # the record's reader needs no log
        lappend reads [list $name {apply {{folder log hold full} {::andelay::jitter::read_noise $folder $hold $full}}} \
            [list $hold $full]]
    }
    if {[llength $problems]} { fail [join $problems \n] }
    set results {}
    foreach key $keys result [::andelay::spice::pool_read $decks $reads] {
        lassign $key name case hold sized deck weights
        lassign $result figures seconds
        dict set results $name [dict merge $figures [dict create case $case hold $hold seconds $seconds sized $sized \
            weights $weights count [count_sources $sized [::andelay::noise::deck_sources $deck] \
                [dict get $contexts $case counted] $weights [dict get $contexts $case counted_resistors]]]]
    }
    return $results
}

# the search's last error against its limit
proc ::andelay::jitter::judge_search {name error} {
    variable tolerance
    if {!(abs($error) <= $tolerance)} {
        fail [format "%s: the search for 100 MHz ended %+.3f %% off, past %.1f %%" $name \
            [expr {100.0 * $error}] [expr {100.0 * $tolerance}]]
    }
}

# the equation's parts that the part runs measure, the bias cell's also split in its vbn and vbp
# paths. The vbp filter resistor's part counts as zero only in a ring with no kit resistor
proc ::andelay::jitter::predicted_parts {row {resistors 0}} {
    foreach name {jitter_node jitter_tails jitter_reference jitter_replica jitter_amplifier jitter_half} {
        if {![dict exists $row $name]} { fail "the predictions have no $name" }
    }
    if {![dict exists $row jitter_filter_p]} {
        if {$resistors > 0} { fail "the ring has $resistors kit resistors, but the predictions have no jitter_filter_p" }
        dict set row jitter_filter_p 0.0
    }
    dict with row {}
    set vbn [expr {sqrt($jitter_reference ** 2 + $jitter_amplifier ** 2 + $jitter_half ** 2)}]
    set vbp [expr {hypot($jitter_replica, $jitter_filter_p)}]
    return [dict create stage $jitter_node tails $jitter_tails bias [expr {hypot($vbn, $vbp)}] vbn $vbn vbp $vbp]
}

# the corners with the largest predicted jitter, largest first
proc ::andelay::jitter::worst_corners {prediction count} {
    set order [lsort -real -decreasing -index 1 [lmap corner [dict keys $prediction] {
        list $corner [dict get $prediction $corner jitter]}]]
    return [lmap pair [lrange $order 0 $count-1] {lindex $pair 0}]
}

# the seeds of a pooled corner, from the bench's seed on
proc ::andelay::jitter::seed_list {first count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} { lappend result [expr {$first + $index}] }
    return $result
}

# the name of a corner's full run at a seed: the first seed's is the main noisy run
proc ::andelay::jitter::seed_run {corner seed first} {
    return [expr {$seed == $first ? "${corner}_noisy" : "${corner}_seed$seed"}]
}

# the pair halves' tables of the following corners, from the final search run of each
proc ::andelay::jitter::pair_tables {contexts searches corners folder} {
    variable following_points
    set decks {}
    set reads {}
    foreach corner $corners {
        set context [dict get $contexts $corner]
        set halves [pair_halves [dict get $context devices]]
        if {![llength $halves]} { fail "$corner: the ring has no pair half" }
        set points [following_points [dict get $searches $corner final folder] $halves [dict get $context terminals] \
            $following_points]
        lappend decks [following_deck [dict get $context header] $halves $points] [file join $folder ${corner}_pair_tables]
        lappend reads [list "$corner pair tables" {apply {{folder log devices points} {
            ::andelay::jitter::read_following $log $devices $points}}} [list $halves $points]]
    }
    set result {}
    set seconds {}
    foreach corner $corners outcome [::andelay::spice::pool_read $decks $reads] {
        dict set result $corner [lindex $outcome 0]
        dict set seconds $corner [lindex $outcome 1]
    }
    return [list $result $seconds]
}

# the whole bench; options: corners netlists top header fits predictions folder seed seeds
# unloaded floor parts bias_parts halving pooled pool_worst following share floor_study. Returns
# {corner figures ...} and the failures
proc ::andelay::jitter::bench {options} {
    package require andelay::ring
    variable floor_runs
    set options [dict merge [dict create bias_parts {}] $options]
    dict with options {}
    foreach {option list} [list parts $parts bias-parts $bias_parts halving $halving pooled $pooled following $following \
            share $share floor-study $floor_study] {
        foreach corner $list {
            if {$corner ni $corners} { fail "corner $corner of -$option is not among the corners run ([join $corners ,])" }
        }
    }
    if {$seeds < 2 && ([llength $pooled] || [llength $halving] || [llength $following] || [llength $share] || $pool_worst > 0)} {
        fail "pooling needs at least two seeds, not $seeds"
    }
    set chosen [seed_list $seed $seeds]
    set pool [lsort -unique [concat $pooled $halving $following $share]]
    set prediction [::andelay::ring::read_predictions $predictions]
    set ring [read_ring $netlists $top]
    set resistors [llength [dict get $ring resistors]]
    foreach corner [lsort -unique [concat $parts $bias_parts]] {
        if {![dict exists $prediction $corner]} { fail "the predictions have no corner $corner" }
        predicted_parts [dict get $prediction $corner] $resistors
    }
    set tables [::andelay::noise::tables $fits [dict get $ring devices]]
    set contexts {}
    set starts {}
    foreach corner $corners {
        if {![dict exists $prediction $corner]} { fail "the predictions have no corner $corner" }
        dict set contexts $corner [context $options $ring $tables $corner 1 [expr {$corner in $following}]]
        dict set starts $corner [dict get $prediction $corner ictl_100]
        if {$unloaded} {
            dict set contexts ${corner}_unloaded [context $options $ring $tables $corner 0]
            dict set starts ${corner}_unloaded [dict get $prediction $corner ictl_100]
        }
    }
    lassign [measure_resistances $contexts $folder] contexts resistor_seconds
    set searches [search $contexts $starts $folder]
    set failures {}
    dict for {name found} $searches {
        if {[catch {judge_search $name [dict get $found error]} message]} { lappend failures $message }
    }
    if {[llength $failures]} { fail [join $failures \n] }
    lassign [pair_tables $contexts $searches $following $folder] pair_tables table_seconds

    set jobs {}
    foreach corner $corners {
        lappend jobs [job ${corner}_noisy $corner $seed full 1]
        if {$floor} { lappend jobs [job ${corner}_floor $corner $seed weights [weights {}]] }
        if {$unloaded} { lappend jobs [job ${corner}_unloaded_noisy ${corner}_unloaded $seed] }
        if {$corner in $parts} {
            foreach part {stage tails bias} { lappend jobs [job ${corner}_$part $corner $seed weights [weights $part]] }
        }
        if {$corner in $bias_parts} {
            foreach part {vbn vbp} { lappend jobs [job ${corner}_$part $corner $seed weights [weights $part]] }
        }
        if {$corner in $pool} {
            foreach other [lrange $chosen 1 end] { lappend jobs [job ${corner}_seed$other $corner $other] }
        }
        if {$corner in $halving} {
            foreach other $chosen { lappend jobs [job ${corner}_halved_seed$other $corner $other scale 0.5] }
        }
        if {$corner in $following} {
            foreach other $chosen {
                if {$other != $seed || $corner ni $parts} {
                    lappend jobs [job ${corner}_stage_seed$other $corner $other weights [weights stage]]
                }
                lappend jobs [job ${corner}_following_stage_seed$other $corner $other weights [weights stage] following 1] \
                    [job ${corner}_following_seed$other $corner $other following 1]
            }
        }
        if {$corner in $share} {
            foreach other $chosen {
                foreach type {nfet pfet} {
                    lappend jobs [job ${corner}_${type}_seed$other $corner $other weights [weights {stage tails bias other} $type]]
                }
            }
        }
        if {$corner in $floor_study} {
            foreach entry $floor_runs {
                lassign $entry fraction tolerance
                lappend jobs [job ${corner}_floor_step${fraction}_reltol$tolerance $corner $seed weights [weights {}] \
                    step $fraction reltol $tolerance]
            }
        }
    }
    set runs [noisy_runs $contexts $searches $jobs $folder $pair_tables]

    # the corners of largest sigma at the first seed, beside those pooled already, pooled too
    if {$pool_worst > 0} {
        set order [lsort -real -decreasing -index 1 [lmap corner $corners {
            expr {$corner in $pool ? [continue] : [list $corner [dict get $runs ${corner}_noisy sigma]]}}]]
        set worst [lmap pair [lrange $order 0 $pool_worst-1] {lindex $pair 0}]
        set jobs [concat {*}[lmap corner $worst {
            lmap other [lrange $chosen 1 end] {job ${corner}_seed$other $corner $other}}]]
        if {[llength $jobs]} { set runs [dict merge $runs [noisy_runs $contexts $searches $jobs $folder]] }
        lappend pool {*}$worst
    }
    dict for {name run} $runs {
        set problems [dict get $run count problems]
        if {[llength $problems]} { lappend failures "[regsub {_noisy$} $name {}]: [join $problems {; }]" }
    }

    set result {}
    foreach corner $corners {
        set found [dict get $searches $corner]
        set run [dict get $runs ${corner}_noisy]
        set row [dict get $prediction $corner]
        dict with run {}
        set figures [dict create ictl [dict get $found final ictl] search_error [dict get $found error] \
            search_runs [llength [dict get $found runs]] tau [dict get $found final tau] hold $hold \
            sigma $sigma sigma_error $error mean $mean fft $fft linear $linear lag $lag \
            f_agree_pct [expr {100.0 * abs($fft * $mean - 1.0)}] predicted [dict get $row jitter] \
            sigma_ratio [expr {[dict get $row jitter] / $sigma}] pn1m_db [phase_noise [expr {1.0 / $mean}] $sigma] \
            demodulated $demodulated accumulated $accumulated count $count sized $sized intervals $intervals]
        set spent [list search [lmap step [dict get $found runs] {format %.0f [dict get $step seconds]}] \
            noisy [format %.0f [dict get $run seconds]]]
        if {[catch {judge_second $corner $sigma $demodulated} message]} { lappend failures $message }
        if {$floor} {
            set quiet [dict get $runs ${corner}_floor]
            dict set figures floor_sigma [dict get $quiet sigma]
            dict set figures floor_linear [dict get $quiet linear]
            dict set figures floor_ratio [floor_ratio [dict get $quiet sigma] $sigma]
            lappend spent floor [format %.0f [dict get $quiet seconds]]
        }
        if {$unloaded} {
            set other [dict get $searches ${corner}_unloaded]
            set loose [dict get $runs ${corner}_unloaded_noisy]
            dict set figures unloaded_sigma [dict get $loose sigma]
            dict set figures unloaded_error [dict get $loose error]
            dict set figures unloaded_ictl [dict get $other final ictl]
            dict set figures unloaded_search_error [dict get $other error]
            lappend spent "unloaded search" [lmap step [dict get $other runs] {format %.0f [dict get $step seconds]}] \
                unloaded [format %.0f [dict get $loose seconds]]
        }
        if {[dict exists $resistor_seconds $corner]} { lappend spent resistors [format %.0f [dict get $resistor_seconds $corner]] }
        if {$corner in $parts} {
            set expected [predicted_parts $row $resistors]
            foreach part {stage tails bias} {
                set measured [dict get $runs ${corner}_$part]
                dict set figures part_$part [list [dict get $measured sigma] [dict get $measured error] [dict get $expected $part]]
                lappend spent $part [format %.0f [dict get $measured seconds]]
            }
        }
        if {$corner in $bias_parts} {
            set expected [predicted_parts $row $resistors]
            foreach part {vbn vbp} {
                set measured [dict get $runs ${corner}_$part]
                if {![weighted_sources [dict get $measured sized] [dict get $measured weights]]} {
                    lappend failures "$corner: the bias cell's $part path has no working source"
                }
                dict set figures part_$part [list [dict get $measured sigma] [dict get $measured error] [dict get $expected $part]]
                lappend spent $part [format %.0f [dict get $measured seconds]]
            }
        }
        if {$corner in $pool} {
            set list [lmap other $chosen {dict get $runs [seed_run $corner $other $seed]}]
            dict set figures pooled [dict merge [pooled_sigma $list] [dict create seeds $chosen \
                sigmas [lmap run $list {dict get $run sigma}]]]
            lappend spent seeds [lmap run [lrange $list 1 end] {format %.0f [dict get $run seconds]}]
        }
        if {$corner in $halving} {
            set list [lmap other $chosen {dict get $runs ${corner}_halved_seed$other}]
            dict set figures halved [dict merge [pooled_sigma $list] [dict create hold [dict get [lindex $list 0] hold] \
                sigmas [lmap run $list {dict get $run sigma}]]]
            lappend spent halved [lmap run $list {format %.0f [dict get $run seconds]}]
        }
        if {$corner in $following} {
            set fixed [lmap other $chosen {
                dict get $runs [expr {$other == $seed && $corner in $parts ? "${corner}_stage" : "${corner}_stage_seed$other"}]}]
            set moving [lmap other $chosen {dict get $runs ${corner}_following_stage_seed$other}]
            set total [lmap other $chosen {dict get $runs ${corner}_following_seed$other}]
            set ratios [lmap a $fixed b $moving {expr {[dict get $a sigma] / [dict get $b sigma]}}]
            dict set figures following [dict create fixed [pooled_sigma $fixed] following [pooled_sigma $moving] \
                total [pooled_sigma $total] ratios $ratios ratio [::math::statistics::mean $ratios] \
                ratio_error [expr {[::math::statistics::stdev $ratios] / sqrt([llength $ratios])}] \
                fixed_sigmas [lmap run $fixed {dict get $run sigma}] following_sigmas [lmap run $moving {dict get $run sigma}]]
            lappend spent tables [format %.0f [dict get $table_seconds $corner]] \
                following [lmap run [concat $fixed $moving $total] {format %.0f [dict get $run seconds]}]
        }
        if {$corner in $share} {
            set all [dict get $figures pooled sigma]
            set by_type {}
            foreach type {nfet pfet} {
                set list [lmap other $chosen {dict get $runs ${corner}_${type}_seed$other}]
                dict set by_type $type [dict merge [pooled_sigma $list] [dict create sigmas [lmap run $list {dict get $run sigma}]]]
                lappend spent $type [lmap run $list {format %.0f [dict get $run seconds]}]
            }
            dict set by_type pfet_power [expr {1.0 - ([dict get $by_type nfet sigma] / $all) ** 2}]
            dict set figures share $by_type
        }
        if {$corner in $floor_study} {
            set study {}
            set study_seconds {}
            foreach entry $floor_runs {
                lassign $entry fraction tolerance
                set quiet [dict get $runs ${corner}_floor_step${fraction}_reltol$tolerance]
                lappend study [list $fraction $tolerance [dict get $quiet sigma] [dict get $quiet linear] [dict get $quiet seconds]]
                lappend study_seconds [format %.0f [dict get $quiet seconds]]
            }
            dict set figures floor_study $study
            lappend spent "floor study" $study_seconds
        }
        dict set figures spent $spent
        dict set figures seconds [::tcl::mathop::+ {*}[concat {*}[dict values $spent]]]
        dict set result $corner $figures
    }
    return [list $result $failures]
}

# the floor's sigma over the noisy sigma
proc ::andelay::jitter::floor_ratio {floor noisy} {
    if {!($noisy > 0)} { fail "the noisy run has no sigma to set the floor against" }
    return [expr {$floor / $noisy}]
}

# a part row: the equation's part over the measured one, within part_limits
proc ::andelay::jitter::part_row {corner part measured expected} {
    variable part_limits
    lassign $part_limits low high
    set ratio [expr {$expected / $measured}]
    return [list $corner part_$part $ratio "$low to $high" [expr {$ratio >= $low && $ratio <= $high ? "pass" : "MISS"}]]
}

# the halving row: the pooled sigma at TS/2 less the pooled sigma at TS, within halving_limit
# standard errors of the difference
proc ::andelay::jitter::halving_row {corner full full_error halved halved_error} {
    variable halving_limit
    set allowed [expr {$halving_limit * hypot($full_error, $halved_error)}]
    return [list $corner halving [expr {($halved - $full) * 1e12}] [format "%.3f" [expr {$allowed * 1e12}]] \
        [expr {abs($halved - $full) <= $allowed ? "pass" : "MISS"}]]
}

# rows {corner figure value limit verdict}: the specification's rows at the first seed, the jitter
# row on the pooled seeds, and the tool's own checks
proc ::andelay::jitter::rows {result spec} {
    set rows {}
    dict for {corner figures} $result {
        dict with figures {}
        foreach {name value} [list jitter [expr {$sigma * 1e12}] jitter_prediction $sigma_ratio \
                jitter_fft $f_agree_pct phase_noise $pn1m_db] {
            lappend rows [spec_row $corner $name $value $spec]
        }
        if {[dict exists $figures floor_ratio]} { lappend rows [spec_row $corner jitter_floor $floor_ratio $spec] }
        if {[dict exists $figures unloaded_sigma]} {
            lappend rows [spec_row $corner jitter_unloaded [expr {$unloaded_sigma * 1e12}] $spec]
        }
        if {[dict exists $figures pooled]} {
            lappend rows [lreplace [spec_row $corner jitter [expr {[dict get $pooled sigma] * 1e12}] $spec] 1 1 pooled]
        }
        foreach part {stage tails bias vbn vbp} {
            if {![dict exists $figures part_$part]} continue
            lassign [dict get $figures part_$part] measured - expected
            lappend rows [part_row $corner $part $measured $expected]
        }
        if {[dict exists $figures halved]} {
            lappend rows [halving_row $corner [dict get $pooled sigma] [dict get $pooled error] \
                [dict get $halved sigma] [dict get $halved error]]
        }
    }
    return $rows
}

# the specification's limits of the jitter rows from the locked limits and the ring's own
# configuration: a dict from the row's name to its min and max
proc ::andelay::jitter::limits {paths} {
    set text ""
    foreach path $paths {
        if {![file readable $path]} { fail "limits $path are missing" }
        append text [::andelay::spice::slurp $path] \n
    }
    set limits {}
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            set name ""
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> value]} { set name $value }
        if {$name ne "" && [regexp {^(min|max)\s*=\s*(\S+)\s*$} $line -> sense value]} {
            if {![::andelay::spice::number $value]} { fail "limits: row $name has no number in '$line'" }
            dict set limits $name $sense $value
        }
    }
    foreach name {jitter jitter_unloaded jitter_prediction jitter_fft jitter_floor phase_noise} {
        if {![dict exists $limits $name]} { fail "limits [join $paths {, }] have no spec row $name" }
    }
    return $limits
}

# one specification row with its verdict
proc ::andelay::jitter::spec_row {corner name value spec} {
    if {![dict exists $spec $name]} { fail "the limits have no spec row $name" }
    set bounds [dict get $spec $name]
    set ok 1
    set text {}
    if {[dict exists $bounds min]} {
        set ok [expr {$ok && $value >= [dict get $bounds min]}]
        lappend text "min [dict get $bounds min]"
    }
    if {[dict exists $bounds max]} {
        set ok [expr {$ok && $value <= [dict get $bounds max]}]
        lappend text "max [dict get $bounds max]"
    }
    return [list $corner spec:$name $value [join $text ", "] [expr {$ok ? "pass" : "MISS"}]]
}

# the pending key of a missed row: andelay:jitter_sigma_tt_27c for the row jitter,
# andelay:jitter_unloaded_tt_27c for jitter_unloaded, andelay:jitter_pooled_tt_27c for the pooled
# seeds, andelay:jitter_part_stage_tt_27c for a part
proc ::andelay::jitter::key {row} {
    lassign $row corner figure
    regsub {^spec:} $figure {} figure
    regsub {^jitter_} $figure {} figure
    if {$figure eq "jitter"} { set figure sigma }
    return andelay:jitter_${figure}_$corner
}

# the printed report of a bench: per corner the search, the sources and the set-aside list, the
# measurements and the figures as "jitter.name = number"; the rows follow
proc ::andelay::jitter::report {result rows} {
    variable hold_fraction
    variable periods
    variable accumulated_periods
    variable halving_limit
    set lines {}
    set single [expr {[dict size $result] == 1}]
    set ps {apply {{values} {join [lmap value $values {format %.3f [expr {$value * 1e12}]}] ", "}}}
    dict for {corner figures} $result {
        dict with figures {}
        lappend lines [format "ring4 jitter bench at %s: %.3f uA for 100 MHz (%d search runs, final error %+.3f %%), output time constant %.4g ns, TS %.4g ps (1/%.0f of it), largest step TS" \
            $corner [expr {$ictl * 1e6}] $search_runs [expr {100.0 * $search_error}] [expr {$tau * 1e9}] \
            [expr {$hold * 1e12}] [expr {1.0 / $hold_fraction}]]
        dict with count {
            lappend lines [format "sources: %d fingers in %d instances, %d fingers set aside, %d fingers named by the netlist's kit MOS lines" \
                $sources $instances $set_aside $counted]
            if {$counted_resistors > 0 || $resistors > 0} {
                lappend lines [format "resistor sources: %d, %d resistors named by the netlist's kit poly resistor lines" \
                    $resistors $counted_resistors]
            }
        }
        foreach device $sized {
            if {[dict get $device type] ne "resistor"} continue
            lappend lines [format "  resistor %s (%s, w %s, l %s): %.5g ohm measured, 4 kT / R %.4g A^2/Hz" [dict get $device path] \
                [dict get $device model] [dict get $device width] [dict get $device length] [dict get $device ohms] [dict get $device psd]]
        }
        foreach device $sized {
            if {[dict get $device reason] eq ""} continue
            set fingers [dict get $device count]
            lappend lines [format "  set aside %s (%d finger%s): %s" [dict get $device path] $fingers \
                [expr {$fingers == 1 ? "" : "s"}] [dict get $device reason]]
        }
        set held [llength [lmap device $sized {expr {[dict exists $device held] && [dict get $device held] ? 1 : [continue]}}]]
        if {$held} { lappend lines "  $held instances take gamma_n at the noise table's end, their Vgs lying outside it" }
        if {$accumulated > 0} {
            set growth [format "rises as %.3f ps a period" [expr {sqrt($accumulated) * 1e12}]]
        } else {
            set growth [format "has a slope of %.3g s^2 a period, which does not rise" $accumulated]
        }
        lappend lines [format "sigma %.3f +- %.3f ps over %d periods (mean interval %.5f ns), predicted %.3f ps, predicted over simulated %.3f" \
            [expr {$sigma * 1e12}] [expr {$sigma_error * 1e12}] $periods [expr {$mean * 1e9}] \
            [expr {$predicted * 1e12}] $sigma_ratio] \
            [format "  the same record on linear crossings: %.3f ps; neighbouring periods correlate by %.3f" \
                [expr {$linear * 1e12}] $lag] \
            [format "FFT peak %.4f MHz against %.4f MHz from the mean interval, %.4f %% apart" [expr {$fft * 1e-6}] \
                [expr {1e-6 / $mean}] $f_agree_pct] \
            [format "phase of the fundamental: %.3f ps (%+.1f %% from the crossings); the accumulated error's variance over 1 to %d periods %s" \
                [expr {$demodulated * 1e12}] [expr {100.0 * ($demodulated / $sigma - 1.0)}] $accumulated_periods $growth]
        if {[dict exists $figures floor_ratio]} {
            lappend lines [format "sources at zero: %.4f ps, %.4f of the noisy sigma (%.4f ps on linear crossings)" \
                [expr {$floor_sigma * 1e12}] $floor_ratio [expr {$floor_linear * 1e12}]]
        }
        if {[dict exists $figures floor_study]} {
            foreach entry $floor_study {
                lassign $entry fraction tolerance quiet linear_quiet spent_here
                lappend lines [format "  largest step %.3g TS, reltol %.3g: sources at zero %.4f ps (%.4f ps on linear crossings), %.0f core-seconds" \
                    $fraction $tolerance [expr {$quiet * 1e12}] [expr {$linear_quiet * 1e12}] $spent_here]
            }
        }
        if {[dict exists $figures unloaded_sigma]} {
            lappend lines [format "unloaded: %.3f uA for 100 MHz (final error %+.3f %%), sigma %.3f +- %.3f ps" \
                [expr {$unloaded_ictl * 1e6}] [expr {100.0 * $unloaded_search_error}] [expr {$unloaded_sigma * 1e12}] \
                [expr {$unloaded_error * 1e12}]]
        }
        if {[dict exists $figures pooled]} {
            lappend lines [format "pooled over seeds %s: sigma %.3f +- %.3f ps (seeds at %s ps)" [join [dict get $pooled seeds] ,] \
                [expr {[dict get $pooled sigma] * 1e12}] [expr {[dict get $pooled error] * 1e12}] \
                [{*}$ps [dict get $pooled sigmas]]]
        }
        foreach part {stage tails bias vbn vbp} {
            if {![dict exists $figures part_$part]} continue
            lassign [dict get $figures part_$part] measured error expected
            set name [expr {$part in {vbn vbp} ? "bias $part path" : $part}]
            lappend lines [format "part %s only: %.3f +- %.3f ps against %.3f ps from the equation, predicted over simulated %.3f" \
                $name [expr {$measured * 1e12}] [expr {$error * 1e12}] [expr {$expected * 1e12}] [expr {$expected / $measured}]]
        }
        if {[dict exists $figures halved]} {
            set full [dict get $pooled sigma]
            set combined [expr {hypot([dict get $pooled error], [dict get $halved error])}]
            lappend lines [format "TS halved to %.4g ps, pooled over the same seeds: sigma %.3f +- %.3f ps (seeds at %s ps), %+.3f ps from the pooled sigma at TS, limit %.3f ps (%.0f standard errors of the difference, %.1f %% of sigma)" \
                [expr {[dict get $halved hold] * 1e12}] [expr {[dict get $halved sigma] * 1e12}] \
                [expr {[dict get $halved error] * 1e12}] [{*}$ps [dict get $halved sigmas]] \
                [expr {([dict get $halved sigma] - $full) * 1e12}] [expr {$halving_limit * $combined * 1e12}] \
                $halving_limit [expr {100.0 * $halving_limit * $combined / $full}]]
        }
        if {[dict exists $figures following]} {
            set fixed [dict get $following fixed]
            set moving [dict get $following following]
            set total [dict get $following total]
            lappend lines [format "stage part with fixed sources: %.3f +- %.3f ps (seeds at %s ps); with the pair halves following their noise: %.3f +- %.3f ps (seeds at %s ps); paired ratio fixed over following %.3f +- %.3f" \
                [expr {[dict get $fixed sigma] * 1e12}] [expr {[dict get $fixed error] * 1e12}] \
                [{*}$ps [dict get $following fixed_sigmas]] [expr {[dict get $moving sigma] * 1e12}] \
                [expr {[dict get $moving error] * 1e12}] [{*}$ps [dict get $following following_sigmas]] \
                [dict get $following ratio] [dict get $following ratio_error]] \
                [format "all sources with the pair halves following their noise: %.3f +- %.3f ps, against %.3f +- %.3f ps with fixed sources" \
                    [expr {[dict get $total sigma] * 1e12}] [expr {[dict get $total error] * 1e12}] \
                    [expr {[dict get $pooled sigma] * 1e12}] [expr {[dict get $pooled error] * 1e12}]]
        }
        if {[dict exists $figures share]} {
            foreach type {nfet pfet} {
                set alone [dict get $share $type]
                lappend lines [format "%s sources alone: %.3f +- %.3f ps (seeds at %s ps)" $type \
                    [expr {[dict get $alone sigma] * 1e12}] [expr {[dict get $alone error] * 1e12}] \
                    [{*}$ps [dict get $alone sigmas]]]
            }
            lappend lines [format "the pfet sources' share of the period jitter's power: %.3f" [dict get $share pfet_power]]
        }
        lappend lines [format "core-seconds at %s: %s; %.0f in all" $corner \
            [join [lmap {name value} $spent {expr {"$name [join $value " + "]"}}] ", "] $seconds]
        set prefix [expr {$single ? "" : "$corner "}]
        foreach {name value} [list sources [dict get $count sources] sigma_ps [expr {$sigma * 1e12}] \
                f_agree_pct $f_agree_pct sigma_ratio $sigma_ratio pn1m_db $pn1m_db] {
            lappend lines [format "%sjitter.%s = %.6g" $prefix $name $value]
        }
        if {[dict exists $figures floor_ratio]} { lappend lines [format "%sjitter.floor_ratio = %.6g" $prefix $floor_ratio] }
        if {[dict exists $figures unloaded_sigma]} {
            lappend lines [format "%sjitter_unloaded.sigma_ps = %.6g" $prefix [expr {$unloaded_sigma * 1e12}]]
        }
        lappend lines ""
    }
    lappend lines "corner figure value limit verdict"
    foreach row $rows {
        lassign $row corner figure value limit verdict
        lappend lines [format "%s %s %.4g %s %s" $corner $figure $value [string map {" " _} $limit] $verdict]
    }
    return $lines
}

package provide andelay::jitter 0.1
