package require Tcl 8.6
package require math::fourier
package require math::statistics
package require andelay::spice
package require andelay::noise
package require andelay::equations
package require andelay::verify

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

    # the noisy run: settling after the hold's release, then the recorded periods, by count
    variable settle_periods 30
    variable periods 300
    variable spare_periods 3
    variable seed 1

    # TS is this part of the output node's time constant
    variable hold_fraction [expr {1.0 / 12}]

    # the datasheet load on outp and outn
    variable load 20e-15

    # FFT of the record: samples, and how far the peak's power must stand over the median bin
    variable fft_length 32768
    variable peak_ratio 1e3

    # the second measurement, from the phase of the fundamental, must come this close to the
    # zero-crossing sigma; the accumulated error's variance over 1 to accumulated_periods periods
    # is printed only, because the bias cell's slow noise correlates neighbouring periods
    variable second_limit 0.2
    variable accumulated_periods 8

    # phase noise inferred from sigma at this offset
    variable offset 1e6

    # the least part of the noisy run's holds in which the probe source must change
    variable probe_changes 0.9

    # the kit's MOS subcircuits; the cells whose devices make each part of the jitter, with the
    # mirror's replica tail counted with the vbp replica in the bias cell's part
    variable models {sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__pfet_01v8 pfet}
    variable groups {delay_cell stage tail_mirror tails bias_cell bias}
    variable replica_tail trep
    variable stage_outputs {outp outn}
    variable stage_inputs {inp inn}

    # the bench's nets for the ring's ports
    variable bench_nets {vdd vdd vss 0 ictl ictl hold hold hold_b hold_b outp outp outn outn}
}

proc ::andelay::jitter::fail {message} {
    return -code error -errorcode {ANDELAY JITTER} $message
}

# the subcircuits of a netlist text: a dict from the lower-case name to {ports elements}, every
# element a list of its lower-case fields
proc ::andelay::jitter::subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {![llength $lines]} { fail "the netlist begins with a continuation line" }
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set cells {}
    set current ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} continue
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} { fail "subcircuit [lindex $fields 1] is defined inside $current" }
            set current [lindex $fields 1]
            if {[dict exists $cells $current]} { fail "subcircuit $current is defined twice" }
            set ports [lmap field [lrange $fields 2 end] {expr {[string match *=* $field] ? [break] : $field}}]
            dict set cells $current [dict create ports $ports elements {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} { fail ".ends without a subcircuit" }
            set current ""
            continue
        }
        if {$current eq "" || [string index $first 0] eq "."} continue
        dict with cells $current { lappend elements $fields }
    }
    if {$current ne ""} { fail "subcircuit $current has no .ends" }
    return $cells
}

# an instance line's nets and the cell or model it calls: the last field before the parameters
proc ::andelay::jitter::instance_parts {fields} {
    set index [llength $fields]
    while {$index > 1 && [string match *=* [lindex $fields $index-1]]} { incr index -1 }
    incr index -1
    if {$index < 2} { fail "instance line '[join $fields]' has no nets" }
    set parameters {}
    foreach field [lrange $fields $index+1 end] {
        lassign [split $field =] key value
        dict set parameters $key $value
    }
    return [list [lrange $fields 1 $index-1] [lindex $fields $index] $parameters]
}

# every kit MOS device under the top cell and every other element, their nets as ngspice names
# them under the instance `prefix`; `nets` gives the top cell's ports. Each device is a dict of
# its path, cell, local drain, type, length, flattened nets and parameters, and the nets of its
# cell's ports. Every other element is {letter path nets rest}
proc ::andelay::jitter::flatten {cells top prefix nets} {
    variable models
    if {![dict exists $cells $top]} { fail "the netlist has no subcircuit $top" }
    set ports [dict get $cells $top ports]
    if {[llength $ports] != [llength $nets]} {
        fail "subcircuit $top has [llength $ports] ports, the bench connects [llength $nets]"
    }
    set map {}
    foreach port $ports net $nets { dict set map $port $net }
    set devices {}
    set others {}
    foreach fields [dict get $cells $top elements] {
        set name [lindex $fields 0]
        set path $prefix.$name
        set letter [string index $name 0]
        switch -- $letter {
            m { fail "device $path is a bare MOS, not the kit's subcircuit" }
            x {
                lassign [instance_parts $fields] terminals called parameters
                set terminals [lmap net $terminals {local_net $net $map $prefix}]
                if {[dict exists $models $called]} {
                    if {[llength $terminals] != 4} { fail "device $path has [llength $terminals] nets, not four" }
                    foreach key {w l} {
                        if {![dict exists $parameters $key] || ![::andelay::spice::number [dict get $parameters $key]]} {
                            fail "device $path has no $key"
                        }
                    }
                    if {[dict exists $parameters m] || [dict exists $parameters mult]} {
                        fail "device $path has a multiplier; every finger must be its own line"
                    }
                    lassign $terminals drain gate source bulk
                    lappend devices [dict create path $path name $name cell $top local_drain [lindex $fields 1] \
                        local_gate [lindex $fields 2] \
                        drain $drain gate $gate source $source bulk $bulk model $called \
                        type [dict get $models $called] width [dict get $parameters w] length [dict get $parameters l] \
                        parameters $parameters parent $prefix ports $map]
                } elseif {[dict exists $cells $called]} {
                    lassign [flatten $cells $called $path $terminals] inner outer
                    lappend devices {*}$inner
                    lappend others {*}$outer
                } elseif {[regexp {^sky130_fd_pr__[np]fet_} $called]} {
                    fail "device $path is a $called, a MOS the bench has no noise table for"
                } elseif {[string match sky130_fd_pr__* $called]} {
                    set rest [list $called {*}[lmap {key value} $parameters {expr {"$key=$value"}}]]
                    lappend others [list x $path $terminals $rest]
                } else {
                    fail "instance $path calls $called, which is no subcircuit of the netlist nor a kit device"
                }
            }
            c - r {
                if {[llength $fields] < 4} { fail "element $path has no two nets and a value" }
                set terminals [lmap net [lrange $fields 1 2] {local_net $net $map $prefix}]
                lappend others [list $letter $path $terminals [lrange $fields 3 end]]
            }
            default { fail "element $path is of a kind the bench does not flatten" }
        }
    }
    return [list $devices $others]
}

proc ::andelay::jitter::local_net {net map prefix} {
    if {$net in {0 gnd}} { return 0 }
    if {[dict exists $map $net]} { return [dict get $map $net] }
    return $prefix.$net
}

# a second count of the MOS devices under the top cell, from the text alone: in every subcircuit
# the lines that name a kit MOS model of any flavour, and the lines that call each other subcircuit
proc ::andelay::jitter::model_count {text top} {
    set own {}
    set calls {}
    set cell ""
    set text [regsub -all {\n\s*\+} [string tolower $text] " "]
    foreach line [split $text \n] {
        if {[regexp {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
            dict set own $cell 0
            dict set calls $cell {}
            continue
        }
        if {[regexp {^\s*\.ends} $line]} {
            set cell ""
            continue
        }
        if {$cell eq "" || ![regexp {^\s*x} $line]} continue
        if {[regexp {\ssky130_fd_pr__[np]fet_\S*(\s|$)} $line]} {
            dict incr own $cell
        } else {
            dict lappend calls $cell [regexp -all -inline {\S+} $line]
        }
    }
    return [count_under $own $calls $top]
}

proc ::andelay::jitter::count_under {own calls cell} {
    if {![dict exists $own $cell]} { fail "the netlist has no subcircuit $cell to count" }
    set total [dict get $own $cell]
    foreach fields [dict get $calls $cell] {
        foreach field [lreverse $fields] {
            if {[dict exists $own $field]} {
                incr total [count_under $own $calls $field]
                break
            }
        }
    }
    return $total
}

# the part of the jitter a device belongs to
proc ::andelay::jitter::group {device} {
    variable groups
    variable replica_tail
    set cell [dict get $device cell]
    if {![dict exists $groups $cell]} { return other }
    set group [dict get $groups $cell]
    if {$group eq "tails" && [dict get $device local_drain] eq $replica_tail} { return bias }
    return $group
}

# the largest current of an instance at the operating point and, for a stage device, at the
# crossings where it is sized
proc ::andelay::jitter::largest_current {device} {
    set currents [list [dict get $device dc id]]
    if {[dict exists $device crossings]} {
        foreach point [dict get $device crossings] { lappend currents [dict get $point id] }
    }
    return [::tcl::mathfunc::max {*}$currents]
}

# why an instance gets no source, or "" when it works: a dummy has its gate on its own source or
# bulk, or its drain on its source; a device off carries under a part of the largest current a
# finger, at the operating point and at its crossings
proc ::andelay::jitter::set_aside {device largest} {
    dict with device {}
    if {$gate eq $source} { return "dummy: gate on its own source" }
    if {$gate eq $bulk} { return "dummy: gate on its own bulk" }
    if {$drain eq $source} { return "dummy: drain on its own source" }
    set finger [expr {[largest_current $device] / [dict get $device count]}]
    if {!($finger >= $::andelay::noise::off_ratio * $largest)} {
        return [format "off at the operating point: %.3g A a finger" $finger]
    }
    return ""
}

# the ring's nets as the bench connects them
proc ::andelay::jitter::ring_nets {cells top} {
    variable bench_nets
    if {![dict exists $cells $top]} { fail "the netlist has no subcircuit $top" }
    return [lmap port [dict get $cells $top ports] {
        if {![dict exists $bench_nets $port]} { fail "port $port of $top has no net on the bench" }
        dict get $bench_nets $port
    }]
}

# parallel fingers of one cell with the same nets, model and parameters, as one instance: ngspice evaluates
# one kit device with m set to their count, ten times fewer than the ring's fingers, and its
# source carries the sum of theirs. Each instance keeps the paths of its fingers
proc ::andelay::jitter::merge {devices} {
    set order {}
    set found {}
    foreach device $devices {
        dict with device {}
        set key [list $parent $group $model $drain $gate $source $bulk [lsort -stride 2 $parameters]]
        if {![dict exists $found $key]} {
            lappend order $key
            dict set found $key [dict merge $device [dict create fingers {}]]
        }
        dict with found $key { lappend fingers $path }
    }
    set index 0
    return [lmap key $order {
        set instance [dict get $found $key]
        dict set instance index $index
        dict set instance count [llength [dict get $instance fingers]]
        dict set instance instance m.[dict get $instance path].m[dict get $instance model]
        incr index
        set instance
    }]
}

# the netlist read: its fingers, their instances, the other elements and the independent count
proc ::andelay::jitter::read_ring {netlists top} {
    set text ""
    foreach path $netlists {
        if {![file readable $path]} { fail "netlist $path is missing" }
        append text [::andelay::spice::slurp $path] \n
    }
    set cells [subcircuits $text]
    lassign [flatten $cells $top xring [ring_nets $cells $top]] devices others
    if {![llength $devices]} { fail "subcircuit $top holds no MOS device" }
    set devices [lmap device $devices {dict set device group [group $device]}]
    return [dict create cells $cells devices [merge $devices] fingers [llength $devices] others $others \
        counted [model_count $text $top]]
}

# the stage cells: for each stage instance the nets of its outputs and of its inputs
proc ::andelay::jitter::stage_cells {devices} {
    variable stage_outputs
    variable stage_inputs
    set result {}
    foreach device $devices {
        if {[dict get $device group] ne "stage"} continue
        set parent [dict get $device parent]
        if {[dict exists $result $parent]} continue
        set ports [dict get $device ports]
        foreach kind {outputs inputs} names [list $stage_outputs $stage_inputs] {
            dict set result $parent $kind [lmap name $names {
                if {![dict exists $ports $name]} { fail "stage cell $parent has no port $name" }
                dict get $ports $name
            }]
        }
    }
    if {![dict size $result]} { fail "the ring has no stage cell" }
    return $result
}

# which crossings of its cell size a stage device: the pair is balanced where its inputs cross,
# the loads work hardest where the outputs cross
proc ::andelay::jitter::crossing_kind {device} {
    variable stage_inputs
    return [expr {[dict get $device local_gate] in $stage_inputs ? "inputs" : "outputs"}]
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
# hold, which lets stage 1 go at hold_end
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
# settling as the noisy run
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
    return $result
}

# the noisy run: one source per working instance, its sigma times the weight of its group, a
# probe source on a resistor that shares the sources' breakpoints, settling, then the record
proc ::andelay::jitter::noise_deck {context ictl sized hold weights seed} {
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
        set weight [dict get $weights [dict get $device group]]
        lappend deck [::andelay::noise::source_line [dict get $device index] [dict get $device drain] \
            [dict get $device source] $hold [expr {$weight * [dict get $device sigma]}]]
    }
    lappend deck {*}[::andelay::noise::probe_lines $hold] .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "setseed $seed" \
        "save v(outp) v(outn) v(probe)" \
        [format "tran %s %s %s %s" [::andelay::noise::format_number [expr {$hold / 4.0}]] \
            [::andelay::noise::format_number $stop] [::andelay::noise::format_number $start] \
            [::andelay::noise::format_number $hold]] \
        "let d = v(outp) - v(outn)" "wrdata record.txt d v(probe)" .endc .end
    return [join $deck \n]
}

# the source count, by fingers: every working instance has a source, none of zero where its
# group is on, no other instance has one, and the fingers found make the independent count
proc ::andelay::jitter::count_sources {sized sources counted weights} {
    set working {}
    set fingers 0
    set aside 0
    foreach device $sized {
        if {[dict get $device reason] eq ""} {
            lappend working [dict get $device index]
            if {[dict exists $sources [dict get $device index]]} { incr fingers [dict get $device count] }
        } else {
            incr aside [dict get $device count]
        }
    }
    set missing [lmap index $working {expr {[dict exists $sources $index] ? [continue] : $index}}]
    set extra [lmap index [dict keys $sources] {expr {$index in $working ? [continue] : $index}}]
    set silent [lmap device $sized {
        set index [dict get $device index]
        expr {[dict exists $sources $index] && [dict get $weights [dict get $device group]] > 0
            && !([dict get $sources $index sigma] > 0) ? $index : [continue]}
    }]
    set found [::tcl::mathop::+ {*}[lmap device $sized {dict get $device count}]]
    set problems {}
    if {[llength $missing]} {
        lappend problems "[llength $missing] working instances have no source ([join [lrange [lmap index $missing {
            dict get [lindex $sized $index] path}] 0 4] {, }])"
    }
    if {[llength $extra]} { lappend problems "[llength $extra] instances that are set aside have a source" }
    if {[llength $silent]} {
        lappend problems "[llength $silent] working instances have a source of zero ([join [lrange [lmap index $silent {
            dict get [lindex $sized $index] path}] 0 4] {, }])"
    }
    if {$found != $counted} {
        lappend problems "$found MOS fingers found, but the netlist names a kit MOS model on $counted lines"
    }
    return [dict create sources $fingers instances [llength $working] set_aside $aside counted $counted problems $problems]
}

# the rising zero crossings of a record of outp - outn; fewer than `periods` + 1 fails
proc ::andelay::jitter::rising_crossings {record periods} {
    set found [::andelay::verify::crossings [dict get $record time] [dict get $record d]]
    if {![llength $found]} { fail "the record has no rising crossing of outp - outn" }
    if {[llength $found] < $periods + 1} {
        fail "the record holds [llength $found] rising crossings, fewer than the [expr {$periods + 1}] of $periods periods"
    }
    return [lrange $found 0 $periods]
}

# sigma of the intervals and its standard error
proc ::andelay::jitter::interval_sigma {crossings} {
    set intervals {}
    foreach previous [lrange $crossings 0 end-1] next [lrange $crossings 1 end] {
        lappend intervals [expr {$next - $previous}]
    }
    set count [llength $intervals]
    if {$count < 3} { fail "$count intervals are too few for a sigma" }
    set sigma [::math::statistics::stdev $intervals]
    return [dict create mean [::math::statistics::mean $intervals] sigma $sigma \
        error [expr {$sigma / sqrt(2.0 * ($count - 1))}] intervals $intervals]
}

# the variance of the time over k periods against k for k = 1 to accumulated_periods; its slope
# is the variance that each period adds where neighbouring periods are independent
proc ::andelay::jitter::accumulated_sigma {crossings} {
    variable accumulated_periods
    if {[llength $crossings] < 4 * $accumulated_periods} {
        fail "[llength $crossings] crossings are too few for the accumulated error over $accumulated_periods periods"
    }
    set points {}
    for {set k 1} {$k <= $accumulated_periods} {incr k} {
        set spans {}
        foreach early [lrange $crossings 0 end-$k] late [lrange $crossings $k end] {
            lappend spans [expr {$late - $early}]
        }
        lappend points $k [::math::statistics::var $spans]
    }
    set fit [::math::statistics::linear-model [dict keys $points] [dict values $points] 1]
    set slope [lindex $fit 1]
    if {!($slope > 0)} { fail "the accumulated error does not grow with the periods (slope $slope)" }
    return [dict create sigma [expr {sqrt($slope)}] variances [dict values $points] intercept [lindex $fit 0]]
}

# outp - outn resampled evenly over the whole record, fft_length samples: {start step samples}
proc ::andelay::jitter::resample {record} {
    variable fft_length
    set times [dict get $record time]
    set values [dict get $record d]
    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start}]
    if {!($span > 0)} { fail "the record spans no time" }
    set step [expr {$span / $fft_length}]
    set samples {}
    set index 0
    set count [llength $times]
    for {set sample 0} {$sample < $fft_length} {incr sample} {
        set t [expr {$start + $sample * $step}]
        while {$index < $count - 2 && [lindex $times $index+1] < $t} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend samples [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v0}]
    }
    return [list $start $step $samples]
}

# the power of each bin from DC to half the rate of even samples under a Hann window
proc ::andelay::jitter::hann_powers {samples} {
    set length [llength $samples]
    set pi [expr {acos(-1)}]
    set index 0
    set windowed [lmap value $samples {
        set value [expr {$value * (0.5 - 0.5 * cos(2.0 * $pi * $index / $length))}]
        incr index
        set value
    }]
    return [lmap pair [lrange [::math::fourier::dft $windowed] 0 [expr {$length / 2}]] {
        lassign $pair real imaginary
        expr {$real * $real + $imaginary * $imaginary}
    }]
}

# the interpolated peak of the FFT of the record: Hann window, the largest bin and a parabola
# through the logarithms of it and its neighbours
proc ::andelay::jitter::fft_peak {record} {
    variable fft_length
    variable peak_ratio
    lassign [resample $record] start step samples
    set powers [hann_powers $samples]
    set best 1
    for {set bin 2} {$bin < [llength $powers] - 1} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $best]} { set best $bin }
    }
    set median [lindex [lsort -real $powers] [expr {[llength $powers] / 2}]]
    set peak [lindex $powers $best]
    if {$best < 2 || $best >= [llength $powers] - 2 || !($peak > $peak_ratio * $median)} {
        fail [format "the record's spectrum has no peak: its largest bin %d stands %.3g times over the median" \
            $best [expr {$median > 0 ? $peak / $median : 0}]]
    }
    set before [expr {log([lindex $powers $best-1])}]
    set here [expr {log($peak)}]
    set after [expr {log([lindex $powers $best+1])}]
    set shift [expr {0.5 * ($before - $after) / ($before - 2.0 * $here + $after)}]
    return [expr {($best + $shift) / ($fft_length * $step)}]
}

# the second measurement: the phase of the record's fundamental. The bins from DC to twice the
# carrier are kept (outp - outn has no even harmonic, so the third is the nearest), which gives
# the carrier with its phase noise up to one carrier's offset; the timing error is the phase
# less its straight line, over 2 pi f, and sigma is the spread of its change over one period,
# away from the record's ends where the cut spectrum rings
proc ::andelay::jitter::demodulated_sigma {record frequency} {
    variable fft_length
    lassign [resample $record] start step samples
    set span [expr {$fft_length * $step}]
    set top [expr {int(round(2.0 * $frequency * $span))}]
    if {$top < 4 || $top >= $fft_length / 2} { fail "the record holds no band about its carrier" }
    set index 0
    set kept [lmap pair [::math::fourier::dft $samples] {
        set pair [expr {$index >= 1 && $index < $top ? $pair : {0.0 0.0}}]
        incr index
        set pair
    }]
    set pi [expr {acos(-1)}]
    set phases {}
    set previous ""
    set turns 0.0
    foreach pair [::math::fourier::inverse_dft $kept] {
        lassign $pair real imaginary
        set angle [expr {atan2($imaginary, $real)}]
        if {$previous ne ""} {
            while {$angle + $turns - $previous > $pi} { set turns [expr {$turns - 2.0 * $pi}] }
            while {$angle + $turns - $previous < -$pi} { set turns [expr {$turns + 2.0 * $pi}] }
        }
        set previous [expr {$angle + $turns}]
        lappend phases $previous
    }
    set first [expr {$fft_length / 10}]
    set last [expr {$fft_length - $first}]
    set times {}
    for {set sample $first} {$sample < $last} {incr sample} { lappend times [expr {$sample * $step}] }
    set middle [lrange $phases $first $last-1]
    lassign [::math::statistics::linear-model $times $middle 1] offset slope
    set carrier [expr {$slope / (2.0 * $pi)}]
    if {!($carrier > 0)} { fail "the record's phase does not advance" }
    set errors [lmap t $times phase $middle {expr {-($phase - $offset - $slope * $t) / (2.0 * $pi * $carrier)}}]
    set shift [expr {int(round(1.0 / ($carrier * $step)))}]
    set changes {}
    foreach early [lrange $errors 0 end-$shift] late [lrange $errors $shift end] {
        lappend changes [expr {$late - $early}]
    }
    if {[llength $changes] < 2 * $shift} { fail "the record is too short for the phase's change over a period" }
    return [dict create sigma [::math::statistics::stdev $changes] carrier $carrier]
}

# phase noise at the offset from sigma for white frequency noise, as a positive figure
proc ::andelay::jitter::phase_noise {frequency sigma} {
    variable offset
    return [expr {-10.0 * log10($frequency ** 3 * $sigma ** 2 / $offset ** 2)}]
}

# the noisy record, its probe checked: the rising crossings and the sigma of their intervals;
# with `full` also the FFT's peak and the two further measurements
proc ::andelay::jitter::read_noise {folder hold full} {
    variable probe_changes
    variable periods
    set record [::andelay::spice::columns [file join $folder record.txt] {time d v(probe)} any]
    set times [dict get $record time]
    set holds [expr {([lindex $times end] - [lindex $times 0]) / $hold}]
    set changes [::andelay::noise::changes [dict get $record v(probe)]]
    if {$changes < $probe_changes * $holds} {
        fail [format "the sources changed %d times in a record of %.0f holds" $changes $holds]
    }
    set crossings [rising_crossings $record $periods]
    set result [interval_sigma $crossings]
    dict set result crossings $crossings
    if {$full} {
        dict set result fft [fft_peak $record]
        dict set result demodulated [dict get [demodulated_sigma $record [expr {1.0 / [dict get $result mean]}]] sigma]
        dict set result accumulated [dict get [accumulated_sigma $crossings] sigma]
    }
    return $result
}

# one case of the bench: a corner with or without the load, the ring read by read_ring and the
# noise tables of its devices
proc ::andelay::jitter::context {options ring tables corner loaded} {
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
    return [dict create corner $corner celsius [dict get $corner_row temp] vdd [dict get $corner_row vdd] \
        header $header_lines top $top nets [ring_nets [dict get $ring cells] $top] \
        load [expr {$loaded ? $load : 0.0}] devices $devices counted [dict get $ring counted] \
        others [dict get $ring others] stage_cells $cells vbp [dict get $first ports vbp] tables $tables]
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

# noisy runs side by side; each job is {name case weights scale seed full}. A run's result holds
# its figures, the sources' count and its core-seconds
proc ::andelay::jitter::noisy_runs {contexts searches jobs folder} {
    set decks {}
    set keys {}
    set reads {}
    foreach job $jobs {
        lassign $job name case weights scale seed full
        set context [dict get $contexts $case]
        set found [dict get $searches $case]
        set final [dict get $found final]
        if {!([dict get $final f] > 0)} { fail "$case: the ring does not run at the search's last control current" }
        set hold [hold_of $found $scale]
        set sized [size_sources $context $final $hold]
        set deck [noise_deck $context [dict get $final ictl] $sized $hold $weights $seed]
        lappend decks $deck [file join $folder $name]
        lappend keys [list $name $case $hold $sized $deck $weights]
        # the record's reader needs no log
        lappend reads [list $name {apply {{folder log hold full} {::andelay::jitter::read_noise $folder $hold $full}}} \
            [list $hold $full]]
    }
    set results {}
    foreach key $keys result [::andelay::spice::pool_read $decks $reads] {
        lassign $key name case hold sized deck weights
        lassign $result figures seconds
        dict set results $name [dict merge $figures [dict create case $case hold $hold seconds $seconds sized $sized \
            weights $weights count [count_sources $sized [::andelay::noise::deck_sources $deck] \
                [dict get $contexts $case counted] $weights]]]
    }
    return $results
}

# weights that switch on the named groups only
proc ::andelay::jitter::weights {on} {
    set result {}
    foreach group {stage tails bias other} { dict set result $group [expr {$group in $on ? 1.0 : 0.0}] }
    return $result
}

# the search's last error against its limit
proc ::andelay::jitter::judge_search {name error} {
    variable tolerance
    if {!(abs($error) <= $tolerance)} {
        fail [format "%s: the search for 100 MHz ended %+.3f %% off, past %.1f %%" $name \
            [expr {100.0 * $error}] [expr {100.0 * $tolerance}]]
    }
}

# the second measurement against the zero-crossing sigma
proc ::andelay::jitter::judge_second {name sigma second} {
    variable second_limit
    if {!(abs($second / $sigma - 1.0) <= $second_limit)} {
        fail [format "%s: the phase of the fundamental gives %.3f ps against %.3f ps from the crossings, past %.0f %%" \
            $name [expr {$second * 1e12}] [expr {$sigma * 1e12}] [expr {100.0 * $second_limit}]]
    }
}

# the equation's parts that the part runs measure
proc ::andelay::jitter::predicted_parts {row} {
    foreach name {jitter_node jitter_tails jitter_reference jitter_replica jitter_amplifier jitter_half} {
        if {![dict exists $row $name]} { fail "the predictions have no $name" }
    }
    dict with row {}
    return [dict create stage $jitter_node tails $jitter_tails \
        bias [expr {sqrt($jitter_reference ** 2 + $jitter_replica ** 2 + $jitter_amplifier ** 2 + $jitter_half ** 2)}]]
}

# the corners with the largest predicted jitter, largest first
proc ::andelay::jitter::worst_corners {prediction count} {
    set order [lsort -real -decreasing -index 1 [lmap corner [dict keys $prediction] {
        list $corner [dict get $prediction $corner jitter]}]]
    return [lmap pair [lrange $order 0 $count-1] {lindex $pair 0}]
}

# the whole bench; options: corners netlists top header fits predictions folder seed unloaded
# floor parts halving. Returns {corner figures ...} and the failures
proc ::andelay::jitter::bench {options} {
    package require andelay::ring
    dict with options {}
    set prediction [::andelay::ring::read_predictions $predictions]
    set ring [read_ring $netlists $top]
    set tables [::andelay::noise::tables $fits [dict get $ring devices]]
    set contexts {}
    set starts {}
    foreach corner $corners {
        if {![dict exists $prediction $corner]} { fail "the predictions have no corner $corner" }
        dict set contexts $corner [context $options $ring $tables $corner 1]
        dict set starts $corner [dict get $prediction $corner ictl_100]
        if {$unloaded} {
            dict set contexts ${corner}_unloaded [context $options $ring $tables $corner 0]
            dict set starts ${corner}_unloaded [dict get $prediction $corner ictl_100]
        }
    }
    set searches [search $contexts $starts $folder]
    set failures {}
    dict for {name found} $searches {
        if {[catch {judge_search $name [dict get $found error]} message]} { lappend failures $message }
    }
    if {[llength $failures]} { fail [join $failures \n] }

    set all [weights {stage tails bias other}]
    set jobs {}
    foreach corner $corners {
        lappend jobs [list ${corner}_noisy $corner $all 1.0 $seed 1]
        if {$floor} { lappend jobs [list ${corner}_floor $corner [weights {}] 1.0 $seed 0] }
        if {$unloaded} { lappend jobs [list ${corner}_unloaded_noisy ${corner}_unloaded $all 1.0 $seed 0] }
        if {$corner in $parts} {
            foreach part {stage tails bias} { lappend jobs [list ${corner}_$part $corner [weights $part] 1.0 $seed 0] }
        }
        if {$corner in $halving} { lappend jobs [list ${corner}_halved $corner $all 0.5 $seed 0] }
    }
    set runs [noisy_runs $contexts $searches $jobs $folder]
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
            sigma $sigma sigma_error $error mean $mean fft $fft \
            f_agree_pct [expr {100.0 * abs($fft * $mean - 1.0)}] predicted [dict get $row jitter] \
            sigma_ratio [expr {[dict get $row jitter] / $sigma}] pn1m_db [phase_noise [expr {1.0 / $mean}] $sigma] \
            demodulated $demodulated accumulated $accumulated count $count sized $sized intervals $intervals]
        set spent [list search [lmap step [dict get $found runs] {format %.0f [dict get $step seconds]}] \
            noisy [format %.0f [dict get $run seconds]]]
        if {[catch {judge_second $corner $sigma $demodulated} message]} { lappend failures $message }
        if {$floor} {
            set quiet [dict get $runs ${corner}_floor]
            dict set figures floor_sigma [dict get $quiet sigma]
            dict set figures floor_ratio [expr {[dict get $quiet sigma] / $sigma}]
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
        if {$corner in $parts} {
            set expected [predicted_parts $row]
            foreach part {stage tails bias} {
                set measured [dict get $runs ${corner}_$part]
                dict set figures part_$part [list [dict get $measured sigma] [dict get $measured error] [dict get $expected $part]]
                lappend spent $part [format %.0f [dict get $measured seconds]]
            }
        }
        if {$corner in $halving} {
            set halved [dict get $runs ${corner}_halved]
            dict set figures halved [list [dict get $halved sigma] [dict get $halved error] [dict get $halved hold]]
            lappend spent halved [format %.0f [dict get $halved seconds]]
        }
        dict set figures spent $spent
        dict set figures seconds [::tcl::mathop::+ {*}[concat {*}[dict values $spent]]]
        dict set result $corner $figures
    }
    return [list $result $failures]
}

# rows {corner figure value limit verdict}: the specification's rows and the tool's own checks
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
        foreach part {stage tails bias} {
            if {![dict exists $figures part_$part]} continue
            lassign [dict get $figures part_$part] measured - expected
            set ratio [expr {$expected / $measured}]
            lappend rows [list $corner part_$part $ratio "0.667 to 1.5" \
                [expr {$ratio >= 0.667 && $ratio <= 1.5 ? "pass" : "MISS"}]]
        }
        if {[dict exists $figures halved]} {
            lassign $halved other other_error
            set allowed [expr {hypot($sigma_error, $other_error)}]
            lappend rows [list $corner halving [expr {($other - $sigma) * 1e12}] [format "%.3f" [expr {$allowed * 1e12}]] \
                [expr {abs($other - $sigma) <= $allowed ? "pass" : "MISS"}]]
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
# andelay:jitter_unloaded_tt_27c for jitter_unloaded, andelay:jitter_part_stage_tt_27c for a part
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
    set lines {}
    set single [expr {[dict size $result] == 1}]
    dict for {corner figures} $result {
        dict with figures {}
        lappend lines [format "ring4 jitter bench at %s: %.3f uA for 100 MHz (%d search runs, final error %+.3f %%), output time constant %.4g ns, TS %.4g ps (1/%.0f of it), largest step TS" \
            $corner [expr {$ictl * 1e6}] $search_runs [expr {100.0 * $search_error}] [expr {$tau * 1e9}] \
            [expr {$hold * 1e12}] [expr {1.0 / $hold_fraction}]]
        dict with count {
            lappend lines [format "sources: %d fingers in %d instances, %d fingers set aside, %d fingers named by the netlist's kit MOS lines" \
                $sources $instances $set_aside $counted]
        }
        foreach device $sized {
            if {[dict get $device reason] eq ""} continue
            set fingers [dict get $device count]
            lappend lines [format "  set aside %s (%d finger%s): %s" [dict get $device path] $fingers \
                [expr {$fingers == 1 ? "" : "s"}] [dict get $device reason]]
        }
        set held [llength [lmap device $sized {expr {[dict exists $device held] && [dict get $device held] ? 1 : [continue]}}]]
        if {$held} { lappend lines "  $held instances take gamma_n at the noise table's end, their Vgs lying outside it" }
        lappend lines [format "sigma %.3f +- %.3f ps over %d periods (mean interval %.5f ns), predicted %.3f ps, predicted over simulated %.3f" \
            [expr {$sigma * 1e12}] [expr {$sigma_error * 1e12}] $periods [expr {$mean * 1e9}] \
            [expr {$predicted * 1e12}] $sigma_ratio] \
            [format "FFT peak %.4f MHz against %.4f MHz from the mean interval, %.4f %% apart" [expr {$fft * 1e-6}] \
                [expr {1e-6 / $mean}] $f_agree_pct] \
            [format "phase of the fundamental: %.3f ps (%+.1f %% from the crossings); the accumulated error's variance over 1 to %d periods rises as %.3f ps a period" \
                [expr {$demodulated * 1e12}] [expr {100.0 * ($demodulated / $sigma - 1.0)}] $accumulated_periods \
                [expr {$accumulated * 1e12}]]
        if {[dict exists $figures floor_ratio]} {
            lappend lines [format "sources at zero: %.4f ps, %.4f of the noisy sigma" [expr {$floor_sigma * 1e12}] $floor_ratio]
        }
        if {[dict exists $figures unloaded_sigma]} {
            lappend lines [format "unloaded: %.3f uA for 100 MHz (final error %+.3f %%), sigma %.3f +- %.3f ps" \
                [expr {$unloaded_ictl * 1e6}] [expr {100.0 * $unloaded_search_error}] [expr {$unloaded_sigma * 1e12}] \
                [expr {$unloaded_error * 1e12}]]
        }
        foreach part {stage tails bias} {
            if {![dict exists $figures part_$part]} continue
            lassign [dict get $figures part_$part] measured error expected
            lappend lines [format "part %s only: %.3f +- %.3f ps against %.3f ps from the equation, predicted over simulated %.3f" \
                $part [expr {$measured * 1e12}] [expr {$error * 1e12}] [expr {$expected * 1e12}] [expr {$expected / $measured}]]
        }
        if {[dict exists $figures halved]} {
            lassign $halved other other_error other_hold
            lappend lines [format "TS halved to %.4g ps: sigma %.3f +- %.3f ps, %+.3f ps from the full TS" \
                [expr {$other_hold * 1e12}] [expr {$other * 1e12}] [expr {$other_error * 1e12}] [expr {($other - $sigma) * 1e12}]]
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

# the variance of a noise's mean over a time T, for a one-sided spectrum S0 |H(f)|^2: the
# integral of S0 |H|^2 sinc^2(pi f T) over f, on a logarithmic grid from 10 kHz to 100 / T by the
# trapezoid rule; `transfer` returns |H|^2 at a frequency
proc ::andelay::jitter::window_variance {s0 transfer period} {
    set low 1e4
    set high [expr {100.0 / $period}]
    set count 400
    set ratio [expr {pow($high / $low, 1.0 / $count)}]
    set sum 0.0
    set previous_f 0.0
    set previous_y [expr {$s0 * [{*}$transfer 0.0]}]
    set f $low
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {acos(-1) * $f * $period}]
        set y [expr {$s0 * [{*}$transfer $f] * (sin($x) / $x) ** 2}]
        set sum [expr {$sum + 0.5 * ($y + $previous_y) * ($f - $previous_f)}]
        set previous_f $f
        set previous_y $y
        set f [expr {$f * $ratio}]
    }
    return $sum
}

# |H|^2 of one pole at fp
proc ::andelay::jitter::one_pole {fp f} {
    return [expr {1.0 / (1.0 + ($f / $fp) ** 2)}]
}

# period jitter from the thermal noise of every device. Each stage's own: the pair and loads as
# white current into the output's capacitance at the crossing over a stage delay, read at the
# outputs' own slope there from the transition, and the tail through the delay's sensitivity to
# its current with vbp held (most of a tail's noise is common to both outputs). Shared by every
# stage: the reference through the vbn path (one pole, gm_ref over the gates on vbn, for the plain
# mirror; the bias loop's own transfer when regulated) and d ln f / d ln ictl (eta); the vbp
# replica through vbp's pole and d ln f / d vbp from the transition; and when regulated the
# amplifier's input noise and the half-stage replica's noise at th, both through the transfer
# from the amplifier's input to vbn. A slow shared noise moves a whole period: the variance of
# its mean over one period
proc ::andelay::jitter::predict {context design point eta {loop {}}} {
    set stages $::andelay::equations::stages
    dict with design {}
    dict with point {}
    set celsius [dict get $context celsius]
    set kT [::andelay::noise::kT $celsius]
    set gamma_n [dict get [row $context nfet $pair_length] gamma_n]
    set gamma_p [dict get [row $context pfet $load_length] gamma_n]
    set gamma_t [dict get [row $context nfet $tail_length] gamma_n]
    set drop [expr {$vdd - $vx}]
    set overdrive [expr {$vx - $tail}]
    set gm_pair [gm $context nfet $pair_length $pair_fingers $overdrive $overdrive [pair_vsb $design $tail]]
    set gm_diode [gm $context pfet $load_length $load_fingers $drop $drop 0]
    set gm_gated [gm $context pfet $load_length $load_fingers $swing $drop 0]
    set gm_tail [gm $context nfet $tail_length $tail_fingers $vgs_ref $tail 0]
    set gm_reference [gm $context nfet $tail_length $reference_fingers $vgs_ref $vref 0]
    set replica_fingers [expr {2 * $load_fingers * $::andelay::equations::replica_scale}]
    set replica_tail [expr {$tail_fingers * $::andelay::equations::replica_scale}]
    set gm_replica [gm $context pfet $load_length $replica_fingers $swing $swing 0]
    set g_replica [expr {$gm_replica + $replica_fingers * [::andelay::model::output_conductance \
        [row $context pfet $load_length] $celsius $swing $swing 0]}]
    set gm_replica_tail [gm $context nfet $tail_length $replica_tail $vgs_ref $vbp 0]
    set sense [sensitivities $context $design $point]
    set period [expr {1.0 / $f}]

    # one node: white current noise into the capacitance at the crossing over a stage delay; both
    # outputs of a stage count, against the slope of their difference
    set node_noise [expr {4.0 * $kT * ($gamma_n * $gm_pair + $gamma_p * ($gm_diode + $gm_gated))}]
    set sigma_node [expr {sqrt($node_noise * $delay / 2.0) / $load}]
    set transition [expr {sqrt(2.0) * $sigma_node / $slope}]
    set node [expr {sqrt(2.0 * $stages) * $transition}]

    # a tail's own noise, its mean over a stage delay, through eps
    set tail_noise [expr {4.0 * $kT * $gamma_t * $gm_tail}]
    set tail_transition [expr {$delay * abs([dict get $sense eps]) * sqrt($tail_noise / (2.0 * $delay)) / $iss}]
    set tails [expr {sqrt(2.0 * $stages) * $tail_transition}]

    # the reference: the tails' relative current noise, through the vbn path, times eta
    set ratio [expr {double($tail_fingers) / $reference_fingers}]
    set relative [expr {$ratio ** 2 * 4.0 * $kT * $gamma_t * $gm_reference / ($ratio * $ictl) ** 2}]
    set c_vbn [expr {$stages * [gate_capacitance $context nfet $tail_length $tail_fingers $vgs_ref $tail 0]
        + [gate_capacitance $context nfet $tail_length $replica_tail $vgs_ref $vbp 0]
        + [::tcl::mathop::+ {*}[lrange [meyer $context nfet $tail_length $reference_fingers $vgs_ref $vref 0] 0 2]]}]
    if {[dict exists $point plain]} {
        set vbn_pole [expr {$gm_reference / (2.0 * acos(-1) * $c_vbn)}]
        set path [list ::andelay::jitter::one_pole $vbn_pole]
    } else {
        if {$loop eq ""} { fail "the regulated reference's jitter needs the bias loop" }
        set vbn_pole [expr {[dict get $loop wn] / (2.0 * acos(-1))}]
        set path [list ::andelay::equations::ratio_transfer [dict get $loop numerator] [dict get $loop denominator]]
    }
    set reference [expr {$period * abs($eta) * sqrt([window_variance $relative $path $period])}]

    # the vbp replica: its load's and tail's noise into vbp's own conductance, behind vbp's pole
    # from the gated loads' gates of every stage, each the mean over the output's levels from the
    # transition's low to its high (the gated load's channel fills as the output rises), and the
    # replica load's own
    set gated 0.0
    foreach share {0.0 0.25 0.5 0.75 1.0} {
        set y [expr {$low + $share * ($high - $low)}]
        set gated [expr {$gated + 0.2 * [::tcl::mathop::+ {*}[meyer $context pfet $load_length $load_fingers $swing \
            [expr {max($vdd - $y, 0.0)}] 0]]}]
    }
    lassign [meyer $context pfet $load_length $replica_fingers $swing $swing 0] replica_gs - replica_gb
    set c_vbp [expr {2 * $stages * $gated + $replica_gs + $replica_gb}]
    if {![dict exists $point plain]} {
        set half [half_stage $design]
        lassign [meyer $context pfet $load_length [dict get $half load] $swing [expr {$vdd - $xh}] 0] hg_gs hg_gd hg_gb
        set c_vbp [expr {$c_vbp + $hg_gs + $hg_gd + $hg_gb}]
    }
    set vbp_pole [expr {$g_replica / (2.0 * acos(-1) * $c_vbp)}]
    set vbp_noise [expr {4.0 * $kT * ($gamma_p * $gm_replica + $gamma_t * $gm_replica_tail) / $g_replica ** 2}]
    set replica [expr {$period * abs([dict get $sense dvbp]) \
        * sqrt([window_variance $vbp_noise [list ::andelay::jitter::one_pole $vbp_pole] $period])}]

    # the amplifier's input noise and the half-stage replica's noise at th, through the transfer
    # from the amplifier's input to vbn, whose zero at g_ref / (C_ref + Cc) sits near 1 MHz
    set amplifier 0.0
    set half_part 0.0
    if {![dict exists $point plain]} {
        set sources [loop_noise $context $design $point $loop]
        foreach {name part} {amplifier amplifier half half_part} {
            lassign [dict get $sources $name] density numerator
            set $part [expr {$period * abs($eta) * sqrt([window_variance [expr {$density / $ictl ** 2}] \
                [list ::andelay::equations::ratio_transfer $numerator [dict get $loop denominator]] $period])}]
        }
    }

    set own [expr {sqrt($node ** 2 + $tails ** 2)}]
    set shared [expr {sqrt($reference ** 2 + $replica ** 2 + $amplifier ** 2 + $half_part ** 2)}]
    set sigma [expr {sqrt($own ** 2 + $shared ** 2)}]
    set phase_noise [expr {-10.0 * log10($f ** 3 * $sigma ** 2 / 1e12)}]
    return [dict create sigma $sigma own $own shared $shared node $node tails $tails reference $reference \
        replica $replica amplifier $amplifier half $half_part transition $transition tail_transition $tail_transition \
        eps [dict get $sense eps] dvbp [dict get $sense dvbp] eta $eta vbn_pole $vbn_pole vbp_pole $vbp_pole \
        c_vbn $c_vbn c_vbp $c_vbp gm_pair $gm_pair gm_diode $gm_diode gm_gated $gm_gated gm_tail $gm_tail \
        pn1m_db $phase_noise]
}

package provide andelay::jitter 0.1
