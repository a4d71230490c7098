package require Tcl 8.6
package require math::fourier
package require math::statistics
package require andelay::spice

namespace eval ::andelay::noise {
    variable boltzmann 1.380649e-23

    # transient sources are held for this part of the output node's time constant
    variable hold_fraction [expr {1.0 / 12}]

    # band of the transient comparison: from twice the flicker corner, or half the output pole
    # where that is higher, to f TS = 0.1; its lowest frequency is band_bins bins of a segment.
    # Starting at half the pole keeps the record near 12,000 holds at every corner, where twice
    # the flicker corner alone took four times that at ff 85 C
    variable band_floor 2.0
    variable band_pole 0.5
    variable band_top 0.1
    variable band_bins 4

    # segments of the record, the fewest that count, and the largest expected sigma (dB)
    variable segments 18
    variable least_segments 16
    variable spread_limit 0.3

    # a device that carries less than this part of the largest drain current at balance is off
    variable off_ratio 1e-4

    # spot frequency of the per-device comparison, the output sweep {start stop per decade}, the
    # output time constants of settling before each segment, the first segment's seed, and the
    # least part of its holds at which the probe source must change in every segment
    variable spot 1e6
    variable sweep {1e4 1e10 10}
    variable settle 5
    variable seed 1
    variable probe_changes 0.9

    # the kit's MOS subcircuits and the nets of the bench that the delay cell's ports land on
    variable models {sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__pfet_01v8 pfet}
    variable ports {inp inp inn inn outp outp outn outn tail tail vbp vbp hold 0 hold_b vdd vdd vdd vss 0}
}

proc ::andelay::noise::fail {message} {
    return -code error -errorcode {ANDELAY NOISE} $message
}

# kT in joules at a temperature in degrees Celsius
proc ::andelay::noise::kT {celsius} {
    variable boltzmann
    if {![string is double -strict $celsius] || $celsius < -273.15} {
        fail "no temperature: '$celsius'"
    }
    return [expr {$boltzmann * ($celsius + 273.15)}]
}

# thermal voltage kT/q in volts
proc ::andelay::noise::thermal_voltage {celsius} {
    return [expr {[kT $celsius] / 1.602176634e-19}]
}

# drain current PSD of a device's thermal noise, A^2/Hz
proc ::andelay::noise::thermal {celsius gamma gm} {
    return [expr {4.0 * [kT $celsius] * $gamma * $gm}]
}

# standard deviation of a trrandom type 2 source held for `hold` with a one-sided PSD `psd` at
# low frequency: 2 sigma^2 TS = S
proc ::andelay::noise::sigma {psd hold} {
    if {$psd < 0 || $hold <= 0} { fail "no source for a PSD of $psd and a hold of $hold s" }
    return [expr {sqrt($psd / (2.0 * $hold))}]
}

proc ::andelay::noise::decibels {ratio} {
    if {!($ratio > 0)} { fail "no decibels of a ratio of $ratio" }
    return [expr {10.0 * log10($ratio)}]
}

# the ports and MOS devices of one subcircuit of a netlist text; every device is
# {name drain gate source bulk model type width length multiplier}
proc ::andelay::noise::devices {text cell} {
    variable models
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set closed 0
    set ports {}
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} continue
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            if {[string equal -nocase [lindex $fields 1] $cell]} {
                if {[llength $ports]} { fail "subcircuit $cell is defined twice" }
                set inside 1
                set ports [lrange $fields 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$inside} { set closed 1 }
            set inside 0
            continue
        }
        if {!$inside} continue
        switch -- [string index $first 0] {
            x {
                if {[llength $fields] < 8} { fail "device line '$line' has no four nets, model, w and l" }
                lassign $fields name drain gate source bulk model
                set model [string tolower $model]
                if {![dict exists $models $model]} { fail "device $name is no kit MOS ($model)" }
                set parameters {m 1}
                foreach field [lrange $fields 6 end] {
                    if {![regexp {^([A-Za-z]+)=(\S+)$} $field -> key value]} {
                        fail "device $name: '$field' is no parameter"
                    }
                    dict set parameters [string tolower $key] $value
                }
                foreach key {w l m} {
                    if {![dict exists $parameters $key] || ![::andelay::spice::number [dict get $parameters $key]]
                            || [dict get $parameters $key] <= 0} {
                        fail "device $name has no $key"
                    }
                }
                lappend result [dict create name $name drain $drain gate $gate source $source bulk $bulk \
                    model $model type [dict get $models $model] width [dict get $parameters w] \
                    length [dict get $parameters l] multiplier [dict get $parameters m]]
            }
            m { fail "device [lindex $fields 0] is a bare MOS, not the kit's subcircuit" }
        }
    }
    if {![llength $ports]} { fail "the netlist has no subcircuit $cell" }
    if {!$closed} { fail "subcircuit $cell has no .ends" }
    if {![llength $result]} { fail "subcircuit $cell has no MOS device" }
    return [dict create ports $ports devices $result]
}

# what a device of the delay cell does, from its connections
proc ::andelay::noise::role {device} {
    dict with device {}
    if {$gate in {inp inn}} { return pair }
    if {$gate eq "vbp"} { return "gated load" }
    if {$gate in {outp outn} && $gate in [list $drain $source]} { return "diode load" }
    if {$gate in {hold hold_b}} { return hold }
    if {$drain eq $source} { return dummy }
    if {($type eq "nfet" && $gate eq "vss") || ($type eq "pfet" && $gate eq "vdd")} { return twin }
    return other
}

# the noise factor of a device type and length at one corner and gate voltage, linear between the
# table's gate voltages
proc ::andelay::noise::gamma {tables type length corner vgs} {
    set key [list $type [expr {double($length)}]]
    if {![dict exists $tables $key]} { fail "no noise table for $type L=$length" }
    set table [dict get $tables $key]
    if {![dict exists $table $corner]} { fail "the noise table of $type L=$length has no corner $corner" }
    set voltages [dict get $table $corner vgs]
    set factors [dict get $table $corner gamma_n]
    if {$vgs < [lindex $voltages 0] || $vgs > [lindex $voltages end]} {
        fail [format "Vgs %.3f V of $type L=$length lies outside the noise table (%s to %s V)" \
            $vgs [lindex $voltages 0] [lindex $voltages end]]
    }
    for {set index 1} {$index < [llength $voltages]} {incr index} {
        set high [lindex $voltages $index]
        if {$vgs <= $high} {
            set low [lindex $voltages $index-1]
            set fraction [expr {($vgs - $low) / ($high - $low)}]
            return [expr {[lindex $factors $index-1] + $fraction * ([lindex $factors $index] - [lindex $factors $index-1])}]
        }
    }
}

# the committed noise tables of every type and length a list of devices uses
proc ::andelay::noise::tables {fits devices} {
    package require andelay::fit
    set tables {}
    foreach device $devices {
        set key [list [dict get $device type] [expr {double([dict get $device length])}]]
        if {[dict exists $tables $key]} continue
        set length [format %g [dict get $device length]]
        dict set tables $key [::andelay::fit::read_gamma \
            [file join $fits [::andelay::fit::gamma_name [dict get $device type] $length]]]
    }
    return $tables
}

# the bench around the cell: the tail, one kit device with m, and the next stage's input as the
# load; `balance` adds what sets the balanced point for deck 1, `held` the voltages it found for
# deck 2
proc ::andelay::noise::bench {sizes iss cell} {
    set width [dict get [::andelay::characterise::device nfet] width]
    set diffusion [::andelay::characterise::diffusion $width]
    dict with sizes {}
    return [list \
        [format ".param iss=%.6g" $iss] "vdd vdd 0 {vdd}" "" \
        "xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=$width l=$tail_length $diffusion m=$tail_fingers" \
        "xdut inp inn outp outn tail vbp 0 vdd vdd 0 $cell" \
        "xload outp outn loadp loadn loadtail vbp 0 vdd vdd 0 $cell" "iload loadtail 0 {iss}" ""]
}

# deck 1's balance: vbn from a reference at the mirror's share of iss, vbp from the replica load at
# half of it, each held by a capacitor so that only the cell and the tail make noise, and each
# input fed back from the opposite output at DC and held at AC
proc ::andelay::noise::balance {sizes} {
    set width_n [dict get [::andelay::characterise::device nfet] width]
    set width_p [dict get [::andelay::characterise::device pfet] width]
    dict with sizes {}
    return [list \
        "xreference vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=$width_n l=$tail_length [::andelay::characterise::diffusion $width_n] m=$reference_fingers" \
        [format "ireference vdd vbn {iss*%.6g}" [expr {double($reference_fingers) / $tail_fingers}]] "cvbn vbn 0 1" \
        "xreplica vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=$width_p l=$load_length [::andelay::characterise::diffusion $width_p] m=$load_fingers" \
        "ireplica vbp 0 {iss/2}" "cvbp vbp 0 1" "" \
        "lfp inp outn 1e9" "lfn inn outp 1e9" "cp inp drvp 1" "cn inn drvn 1" \
        "vp drvp 0 dc 0 ac 1" "vn drvn 0 dc 0"]
}

# deck 2's balance: the inputs, vbn and vbp held at the voltages of deck 1. The 1 F capacitors and
# 1 GH inductors of deck 1 made the transient take ten times as long at sf 0 C
proc ::andelay::noise::held {figures} {
    return [list [format "vinp inp 0 dc %.10g ac 1" [dict get $figures v_outn]] \
        [format "vinn inn 0 dc %.10g" [dict get $figures v_outp]] \
        [format "vvbn vbn 0 dc %.10g" [dict get $figures v_vbn]] [format "vvbp vbp 0 dc %.10g" [dict get $figures v_vbp]]]
}

# the bench's net of a cell net
proc ::andelay::noise::net {name} {
    variable ports
    if {![dict exists $ports $name]} { fail "net $name of a working device is no port of the cell" }
    return [dict get $ports $name]
}

proc ::andelay::noise::potential {name} {
    return [expr {$name eq "0" ? "0" : "v($name)"}]
}

proc ::andelay::noise::voltage {high low} {
    return [expr {$low eq "0" ? "v($high)" : "v($high,$low)"}]
}

proc ::andelay::noise::instance {device} {
    return m.[string tolower [dict get $device path]].m[dict get $device model]
}

# the devices of the bench that can make noise: the cell's, then the tail
proc ::andelay::noise::bench_devices {cell sizes} {
    set result {}
    foreach device [dict get $cell devices] {
        lappend result [dict merge $device [dict create path xdut.[dict get $device name] role [role $device] \
            bench_drain [net [dict get $device drain]] bench_source [net [dict get $device source]] \
            bench_gate [net [dict get $device gate]]]]
    }
    lappend result [dict create name tail path xtail role tail type nfet model sky130_fd_pr__nfet_01v8 \
        width [dict get [::andelay::characterise::device nfet] width] length [dict get $sizes tail_length] \
        multiplier [dict get $sizes tail_fingers] bench_drain tail bench_source 0 bench_gate vbn]
    return $result
}

proc ::andelay::noise::pair_key {device} {
    return [lsort [list [dict get $device bench_drain] [dict get $device bench_source]]]
}

# deck 1: the balanced point, each device's gm and current, each working pair of nets' impedance
# and the .noise terms across it, and the output's thermal and flicker noise over a sweep
proc ::andelay::noise::operating_deck {header lines devices} {
    variable spot
    variable sweep
    set deck [list "* noise: the delay cell at its balanced point, op and .noise" {*}$header {*}$lines]
    # a device with its drain on its source (the dummies) spans no pair
    set pairs [lsort -unique [lmap device $devices {
        expr {[dict get $device bench_drain] eq [dict get $device bench_source] ? [continue] : [pair_key $device]}
    }]]
    set index 0
    foreach pair $pairs {
        lassign $pair low high
        lappend deck "iz$index $high $low dc 0 ac 0"
        incr index
    }
    lappend deck .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" op
    set names {}
    foreach name {outp outn tail vbp vbn} {
        lappend deck "let v_$name = v($name)"
        lappend names v_$name
    }
    lappend deck "print [join $names]"
    set index 0
    foreach device $devices {
        set instance @[instance $device]
        lappend deck "let gm_$index = $instance\[gm\]" "let id_$index = abs($instance\[id\])" \
            "let vg_$index = [potential [dict get $device bench_gate]]" \
            "let vd_$index = [potential [dict get $device bench_drain]]" \
            "let vs_$index = [potential [dict get $device bench_source]]" \
            "print gm_$index id_$index vg_$index vd_$index vs_$index"
        incr index
    }

    # per pair of nets: the impedance across it and every device's id term seen across it
    set index 0
    foreach pair $pairs {
        lassign $pair low high
        set across [voltage $high $low]
        set across_ac [expr {$low eq "0" ? "v($high)" : "v($high) - v($low)"}]
        lappend deck "alter @iz$index\[acmag\]=1" "ac lin 1 $spot $spot" "let z_$index = mag($across_ac)" \
            "print z_$index" "alter @iz$index\[acmag\]=0" "noise $across vp lin 1 $spot $spot 1"
        foreach device $devices {
            if {[pair_key $device] ne $pair} continue
            set number [lsearch -exact $devices $device]
            lappend deck "let sid_$number = 'onoise.[instance $device].id'" "print sid_$number"
        }
        incr index
    }

    # the output over the sweep: thermal (id) and flicker terms of every device summed
    lassign $sweep start stop points
    # a noise sweep leaves its integrated plot current; without it the spectra's plot is current
    lappend deck "noise v(outp,outn) vp dec $points $start $stop 1" {destroy $curplot} \
        "let thermal = 0 * frequency" \
        "let flicker = 0 * frequency"
    foreach device $devices {
        set instance [instance $device]
        lappend deck "let thermal = thermal + 'onoise.$instance.id'^2" "let flicker = flicker + 'onoise.$instance.1overf'^2"
    }
    lappend deck "wrdata sweep.txt thermal flicker" .endc .end
    return [list [join $deck \n] $pairs]
}

# the figures of deck 1: voltages, and per device its gm, current, terminal voltages, impedance
# and id term; a device missing from the output fails
proc ::andelay::noise::read_operating {log folder devices pairs} {
    set names {v_outp v_outn v_tail v_vbp v_vbn}
    set count [llength $devices]
    for {set index 0} {$index < $count} {incr index} {
        lappend names gm_$index id_$index vg_$index vd_$index vs_$index
    }
    for {set index 0} {$index < [llength $pairs]} {incr index} { lappend names z_$index }
    set figures [::andelay::spice::figures $log $names]
    set sid {}
    foreach line [split $log \n] {
        if {[regexp {^\s*sid_([0-9]+)\s*=\s*(\S+)\s*$} $line -> index value]} {
            if {![::andelay::spice::number $value]} { fail "sid_$index has no number: '$value'" }
            dict set sid $index $value
        }
    }
    set result {}
    set index 0
    foreach device $devices {
        set row [dict create gm [dict get $figures gm_$index] id [dict get $figures id_$index] \
            gate [dict get $figures vg_$index] drain [dict get $figures vd_$index] \
            source [dict get $figures vs_$index]]
        set pair [lsearch -exact $pairs [pair_key $device]]
        if {$pair >= 0} { dict set row impedance [dict get $figures z_$pair] }
        if {[dict exists $sid $index]} { dict set row term [dict get $sid $index] }
        lappend result [dict merge $device $row]
        incr index
    }
    set sweep [::andelay::spice::columns [file join $folder sweep.txt] {frequency thermal flicker} any]
    return [list $figures $result $sweep]
}

# the gate-source voltage magnitude: the source is the lower diffusion of an nfet, the higher of a pfet
proc ::andelay::noise::vgs {device} {
    dict with device {}
    if {$type eq "nfet"} {
        return [expr {$gate - min($drain, $source)}]
    }
    return [expr {max($drain, $source) - $gate}]
}

# which devices work at balance, and each working one's source and its own thermal id term
proc ::andelay::noise::size_sources {devices tables corner celsius hold} {
    variable off_ratio
    set largest [tcl::mathfunc::max {*}[lmap device $devices {dict get $device id}]]
    if {!($largest > 0)} { fail "no device carries current at balance" }
    set result {}
    foreach device $devices {
        if {[dict get $device id] < $off_ratio * $largest} {
            dict set device working 0
            lappend result $device
            continue
        }
        if {![dict exists $device term] || ![dict exists $device impedance]} {
            fail "device [dict get $device name] has no id term in .noise"
        }
        set gate_source [vgs $device]
        set factor [gamma $tables [dict get $device type] [dict get $device length] $corner $gate_source]
        set psd [thermal $celsius $factor [dict get $device gm]]
        set own [expr {([dict get $device term] / [dict get $device impedance]) ** 2}]
        dict set device working 1
        dict set device vgs $gate_source
        dict set device gamma $factor
        dict set device psd $psd
        dict set device sigma [sigma $psd $hold]
        dict set device own $own
        lappend result $device
    }
    return $result
}

# the first frequency of a sweep where `rising` reaches `falling`, interpolated on the log scale,
# or "" where it never does
proc ::andelay::noise::crossing {frequencies rising falling} {
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set previous [expr {$index - 1}]
        set d0 [expr {log([lindex $rising $previous]) - log([lindex $falling $previous])}]
        set d1 [expr {log([lindex $rising $index]) - log([lindex $falling $index])}]
        if {$d0 < 0 && $d1 >= 0} {
            set fraction [expr {$d0 / ($d0 - $d1)}]
            set f0 [lindex $frequencies $previous]
            set f1 [lindex $frequencies $index]
            return [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
        }
    }
    return ""
}

# the flicker corner, where the thermal terms reach the flicker terms, and the output pole, where
# the thermal PSD falls to half its value at the sweep's start
proc ::andelay::noise::corners {sweep} {
    set frequencies [dict get $sweep frequency]
    set thermal [dict get $sweep thermal]
    set flicker [dict get $sweep flicker]
    foreach value [concat $thermal $flicker] {
        if {!($value > 0)} { fail "the output sweep holds a PSD of $value" }
    }
    if {[lindex $thermal 0] >= [lindex $flicker 0]} {
        fail "the thermal noise is above the flicker noise at the sweep's start, [lindex $frequencies 0] Hz"
    }
    set corner [crossing $frequencies $thermal $flicker]
    if {$corner eq ""} { fail "the thermal noise never reaches the flicker noise up to [lindex $frequencies end] Hz" }
    set half [lmap value $thermal {expr {[lindex $thermal 0] / 2.0}}]
    set pole [crossing $frequencies $half $thermal]
    if {$pole eq ""} { fail "the output's thermal noise does not fall to half up to [lindex $frequencies end] Hz" }
    return [list $corner $pole]
}

# hold, sample step, segment length, band bins and settling of the transient, from the flicker
# corner and the output pole; `scale` shortens the hold for the halving check
proc ::andelay::noise::plan {corner pole {scale 1.0} {count ""}} {
    variable hold_fraction
    variable band_floor
    variable band_pole
    variable band_top
    variable band_bins
    variable segments
    variable settle
    if {$count eq ""} { set count $segments }
    if {!($corner > 0) || !($pole > 0)} { fail "no plan for a flicker corner of $corner Hz and a pole at $pole Hz" }
    set tau [expr {1.0 / (2.0 * acos(-1) * $pole)}]
    set hold [expr {$tau * $hold_fraction * $scale}]
    set low [expr {max($band_floor * $corner, $band_pole * $pole)}]
    set high [expr {$band_top / $hold}]
    if {$low >= $high} {
        fail [format "no band: its lowest frequency, %.4g Hz, lies above f TS = 0.1, %.4g Hz" $low $high]
    }
    # a segment is band_bins periods of the band's lowest frequency, sampled in a power of two
    # steps of at most the hold
    set period [expr {$band_bins / $low}]
    set length 16
    while {$period / $length > $hold} { set length [expr {$length * 2}] }
    set step [expr {$period / $length}]
    set bin [expr {1.0 / $period}]
    set first $band_bins
    set last [expr {min(int(floor($high / $bin + 1e-9)), $length / 2 - 1)}]
    if {$last <= $first} { fail "the band holds fewer than two bins" }
    return [dict create tau $tau hold $hold step $step low $low high $high length $length bin $bin \
        first $first last $last segments $count start [expr {$settle * $tau}] \
        stop [expr {$settle * $tau + $period}]]
}

proc ::andelay::noise::format_number {value} {
    return [format %.10g $value]
}

# deck 2: every working device's source in, one fixed-seed transient of the differential output
# per segment, and the thermal id terms of the same devices over the band's bins.
# Each segment is a transient of its own with a seed of its own, because a trrandom source stops
# changing for good once ngspice drops one of its breakpoints, which happened after 2,000 to
# 7,000 holds at sf 0 C and ff 85 C. A probe source on a resistor shares the sources' breakpoints,
# so its record shows whether they changed in every hold. The largest step is half the hold
proc ::andelay::noise::transient_deck {header lines devices plan} {
    variable seed
    set deck [list "* noise: the delay cell at its balanced point, transient with a source on every working device" \
        {*}$header {*}$lines ""]
    set index 0
    set working {}
    foreach device $devices {
        if {[dict get $device working]} {
            lappend deck [source_line $index [dict get $device bench_drain] [dict get $device bench_source] \
                [dict get $plan hold] [dict get $device sigma]]
            lappend working $device
        }
        incr index
    }
    lappend deck {*}[probe_lines [dict get $plan hold]]
    dict with plan {}
    set count [expr {$last - $first + 1}]
    lappend deck .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    for {set segment 0} {$segment < $segments} {incr segment} {
        lappend deck "setseed [expr {$seed + $segment}]" \
            "tran [format_number $step] [format_number $stop] [format_number $start] [format_number [expr {$hold / 2.0}]]" \
            "linearize v(outp) v(outn) v(probe)" "let vdiff = v(outp) - v(outn)" \
            "wrdata segment$segment.txt vdiff v(probe)" "destroy all"
    }
    lappend deck \
        "noise v(outp,outn) vinp lin $count [format_number [expr {$first * $bin}]] [format_number [expr {$last * $bin}]] 1" \
        {destroy $curplot} "let thermal = 0 * frequency"
    foreach device $working {
        lappend deck "let thermal = thermal + 'onoise.[instance $device].id'^2"
    }
    lappend deck "wrdata band.txt thermal" .endc .end
    return [join $deck \n]
}

# device `index`'s noise source from drain to source, a gaussian of `sigma` held for `hold`;
# deck_sources reads it back
proc ::andelay::noise::source_line {index drain source hold sigma} {
    return [format "in%d %s %s dc 0 trrandom(2 %s 0 %s 0)" $index $drain $source [format_number $hold] \
        [format_number $sigma]]
}

# a source of sigma 1 on a resistor with the same hold, so that its record shows whether the
# sources' breakpoints kept coming
proc ::andelay::noise::probe_lines {hold} {
    return [list "iprobe 0 probe dc 0 trrandom(2 [format_number $hold] 0 1 0)" "rprobe probe 0 1"]
}

# the sources a transient deck holds: a dict from the index of the device to {hold sigma}
proc ::andelay::noise::deck_sources {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^in([0-9]+)\s} $line -> index]} continue
        if {![regexp {trrandom\(2\s+(\S+)\s+0\s+(\S+)\s+0\)} $line -> hold sigma]
                || ![::andelay::spice::number $hold] || ![::andelay::spice::number $sigma]} {
            fail "source line '$line' is no trrandom type 2 source"
        }
        if {[dict exists $result $index]} { fail "device $index has two sources" }
        dict set result $index [dict create hold $hold sigma $sigma]
    }
    return $result
}

# the recorded differential output of every segment, sampled at the plan's step from the
# segment's start; a segment in which the probe source missed holds fails
proc ::andelay::noise::read_record {folder plan} {
    variable probe_changes
    dict with plan {}
    set holds [expr {($stop - $start) / $hold}]
    set result {}
    for {set segment 0} {$segment < $segments} {incr segment} {
        set path [file join $folder segment$segment.txt]
        set table [::andelay::spice::columns $path {time vdiff v(probe)} any]
        set times [dict get $table time]
        if {[llength $times] < $length} {
            fail "segment $segment holds [llength $times] samples, fewer than $length"
        }
        set index 0
        foreach time [lrange $times 0 $length-1] {
            set expected [expr {$start + $index * $step}]
            if {abs($time - $expected) > 1e-3 * $step} {
                fail [format "segment %d is not evenly sampled: %.6g s at sample %d, not %.6g s" \
                    $segment $time $index $expected]
            }
            incr index
        }
        set changes [changes [dict get $table v(probe)]]
        if {$changes < $probe_changes * $holds} {
            fail [format "the sources changed %d times in segment %d, where it holds %.0f holds" \
                $changes $segment $holds]
        }
        lappend result {*}[lrange [dict get $table vdiff] 0 $length-1]
    }
    return $result
}

# how often a recorded source's value changes from one sample to the next
proc ::andelay::noise::changes {values} {
    set count 0
    set previous ""
    foreach value $values {
        if {$previous ne "" && $value != $previous} { incr count }
        set previous $value
    }
    return $count
}

# the band power of every segment (Hann window, mean removed, the hold's sinc^2 divided out),
# their mean, the expected sigma of the mean in dB, the mean density of every bin of the band,
# and the output's rms
proc ::andelay::noise::spectrum {values plan} {
    variable least_segments
    dict with plan {}
    if {$segments < $least_segments} {
        fail "$segments segments are fewer than the $least_segments that an estimate needs"
    }
    if {[llength $values] < $segments * $length} { fail "the record is shorter than $segments segments" }
    set pi [expr {acos(-1)}]
    set window {}
    set weight 0.0
    for {set index 0} {$index < $length} {incr index} {
        set value [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $length)}]
        lappend window $value
        set weight [expr {$weight + $value * $value}]
    }
    set variances [segment_variances [lrange $values 0 [expr {$segments * $length - 1}]] $length]
    set median [lindex [lsort -real $variances] [expr {$segments / 2}]]
    set segment 0
    foreach variance $variances {
        if {!($variance > 0.01 * $median)} {
            fail [format "the record's noise stops in segment %d of %d (variance %.3g against a median of %.3g)" \
                [expr {$segment + 1}] $segments $variance $median]
        }
        incr segment
    }
    set powers {}
    set densities [lrepeat [expr {$last - $first + 1}] 0.0]
    for {set segment 0} {$segment < $segments} {incr segment} {
        set part [lrange $values [expr {$segment * $length}] [expr {($segment + 1) * $length - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$part] / $length}]
        set centred [lmap value $part {expr {$value - $mean}}]
        set transform [::math::fourier::dft [lmap value $centred taper $window {expr {$value * $taper}}]]
        set power 0.0
        for {set bin_index $first} {$bin_index <= $last} {incr bin_index} {
            lassign [lindex $transform $bin_index] real imaginary
            set frequency [expr {$bin_index * $bin}]
            set shape [expr {sin($pi * $frequency * $hold) / ($pi * $frequency * $hold)}]
            set density [expr {2.0 * ($real * $real + $imaginary * $imaginary) * $step / $weight / ($shape * $shape)}]
            set power [expr {$power + $density * $bin}]
            lset densities [expr {$bin_index - $first}] [expr {[lindex $densities $bin_index-$first] + $density / $segments}]
        }
        lappend powers $power
    }
    set mean [::math::statistics::mean $powers]
    set spread [::math::statistics::stdev $powers]
    if {!($mean > 0)} { fail "the band power of the record is $mean" }
    return [dict merge [output_rms $variances] [dict create powers $powers power $mean densities $densities \
        sigma_db [expr {10.0 / log(10.0) * $spread / $mean / sqrt($segments)}]]]
}

# the output's rms over the segments and its standard error, from each segment's variance
proc ::andelay::noise::output_rms {variances} {
    if {[llength $variances] < 2} { fail "an rms and its error need two segments or more" }
    set variance [::math::statistics::mean $variances]
    if {!($variance > 0)} { fail "the output's variance is $variance" }
    set rms [expr {sqrt($variance)}]
    return [dict create rms $rms \
        rms_error [expr {0.5 * $rms * [::math::statistics::stdev $variances] / $variance / sqrt([llength $variances])}]]
}

# each segment's variance about its own mean
proc ::andelay::noise::segment_variances {values length} {
    set result {}
    for {set start 0} {$start + $length <= [llength $values]} {incr start $length} {
        set part [lrange $values $start [expr {$start + $length - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$part] / $length}]
        lappend result [expr {[tcl::mathop::+ {*}[lmap value $part {expr {($value - $mean) ** 2}}]] / $length}]
    }
    return $result
}

# an estimate whose expected sigma is over the limit fails
proc ::andelay::noise::judge_spread {estimate} {
    variable spread_limit
    if {[dict get $estimate sigma_db] > $spread_limit} {
        fail [format "the band power's expected sigma, %.3f dB, is over the %.2f dB an estimate may have" \
            [dict get $estimate sigma_db] $spread_limit]
    }
    return $estimate
}

# the .noise thermal terms of the working devices over the band's bins, in V^2
proc ::andelay::noise::band_power {path plan} {
    dict with plan {}
    set count [expr {$last - $first + 1}]
    set table [::andelay::spice::columns $path {frequency thermal} $count]
    set power 0.0
    set index $first
    foreach frequency [dict get $table frequency] value [dict get $table thermal] {
        if {abs($frequency - $index * $bin) > 1e-6 * $bin * $index} {
            fail [format ".noise ran at %.6g Hz where bin %d lies at %.6g Hz" $frequency $index [expr {$index * $bin}]]
        }
        if {!($value > 0)} { fail "the thermal PSD is $value at $frequency Hz" }
        set power [expr {$power + $value * $bin}]
        incr index
    }
    return $power
}

# each working device's source PSD from its deck line against its own id term; the worst
# first is the figure
proc ::andelay::noise::source_errors {devices sources} {
    set rows {}
    set index 0
    foreach device $devices {
        if {[dict get $device working]} {
            if {![dict exists $sources $index]} { fail "working device [dict get $device name] got no source" }
            dict with sources $index {}
            set psd [expr {2.0 * $sigma * $sigma * $hold}]
            lappend rows [dict merge $device [dict create source_psd $psd \
                error_db [decibels [expr {$psd / [dict get $device own]}]]]]
        } elseif {[dict exists $sources $index]} {
            fail "device [dict get $device name] is off at balance but got a source"
        }
        incr index
    }
    if {![llength $rows]} { fail "no device works at balance" }
    return $rows
}

# the largest magnitude of a list of decibel errors
proc ::andelay::noise::worst {errors} {
    if {![llength $errors]} { fail "no error to pick the worst of" }
    return [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
}

# the cell, sizes and bench of one corner; options: netlist header corner fits sizes predictions cell
proc ::andelay::noise::setup {options} {
    package require andelay::characterise
    package require andelay::netlist
    package require andelay::ring
    dict with options {}
    if {![file readable $netlist]} { fail "netlist $netlist is missing" }
    set cell_view [devices [::andelay::spice::slurp $netlist] $cell]
    set corner_row [::andelay::spice::corner $corner]
    set design [::andelay::netlist::read_sizes $sizes {tail_length tail_fingers reference_fingers load_length load_fingers}]
    set table [::andelay::ring::read_predictions $predictions]
    if {![dict exists $table $corner]} { fail "the predictions have no corner $corner" }
    set iss [dict get $table $corner iss]
    if {$header eq ""} {
        set header_lines [split [::andelay::spice::header $corner_row] \n]
    } else {
        if {![file readable $header]} { fail "header $header is missing" }
        set header_lines [list ".include [file normalize $header]"]
    }
    lappend header_lines ".include [file normalize $netlist]"
    set devices [bench_devices $cell_view $design]
    return [dict create corner $corner celsius [dict get $corner_row temp] iss $iss header $header_lines \
        lines [bench $design $iss $cell] balance [balance $design] devices $devices tables [tables $fits $devices]]
}

# deck 1 in a folder, read: the context gains figures, sweep and the devices' operating points
proc ::andelay::noise::operating {context folder} {
    dict with context {}
    lassign [operating_deck $header [concat $lines $balance] $devices] deck pairs
    set log [::andelay::spice::run $deck $folder]
    lassign [read_operating $log $folder $devices $pairs] figures devices sweep
    return [dict merge $context [dict create figures $figures devices $devices sweep $sweep]]
}

# deck 2 run at a hold `scale` times the plan's and `count` segments: the context gains the plan,
# the sized devices, the deck and the recorded output
proc ::andelay::noise::record {context folder scale count} {
    dict with context {}
    lassign [corners $sweep] flicker_corner pole
    set plan [plan $flicker_corner $pole $scale $count]
    set devices [size_sources $devices $tables $corner $celsius [dict get $plan hold]]
    set deck [transient_deck $header [concat $lines [held $figures]] $devices $plan]
    ::andelay::spice::run $deck $folder
    return [dict merge $context [dict create flicker_corner $flicker_corner pole $pole plan $plan \
        devices $devices deck $deck values [read_record $folder $plan]]]
}

# the same with the estimate of the band power and the .noise band power
proc ::andelay::noise::transient {context folder scale count} {
    set result [record $context $folder $scale $count]
    set plan [dict get $result plan]
    return [dict merge $result [dict create estimate [judge_spread [spectrum [dict get $result values] $plan]] \
        reference [band_power [file join $folder band.txt] $plan]]]
}

# the whole static bench at one corner; options as for setup, with folder, scale and segments
proc ::andelay::noise::check {options} {
    set context [operating [setup $options] [file join [dict get $options folder] operating]]
    set result [transient $context [file join [dict get $options folder] transient] \
        [dict get $options scale] [dict get $options segments]]
    set rows [source_errors [dict get $result devices] [deck_sources [dict get $result deck]]]
    dict with result {}
    return [dict merge $result [dict create rows $rows \
        src_err_db [worst [lmap row $rows {dict get $row error_db}]] \
        psd_err_db [expr {abs([decibels [expr {[dict get $estimate power] / $reference}]])}]]]
}

# the printed report of a check; the two figures come last as "name = number"
proc ::andelay::noise::report {result} {
    dict with result {}
    set lines [list [format "noise bench of the delay cell at %s: Iss %.2f uA, outputs %.4f V, tail %.4f V, vbp %.4f V" \
        $corner [expr {$iss * 1e6}] [dict get $figures v_outp] [dict get $figures v_tail] [dict get $figures v_vbp]]]
    lappend lines "device role type L Vgs/V gm/uS gamma_n source/(A^2/Hz) own_id/(A^2/Hz) error/dB"
    set order [lsort -real -decreasing -index 0 [lmap row $rows {list [expr {abs([dict get $row error_db])}] $row}]]
    foreach pair $order {
        set row [lindex $pair 1]
        dict with row {
            lappend lines [format "%s %s %s %g %.4f %.4g %.4f %.4g %.4g %+.3f" $name [string map {" " _} $role] \
                $type $length $vgs [expr {$gm * 1e6}] $gamma $source_psd $own $error_db]
        }
    }
    foreach device $devices {
        if {![dict get $device working]} {
            lappend lines [format "excluded %s %s: off at balance, %.3g A" [dict get $device name] \
                [string map {" " _} [dict get $device role]] [dict get $device id]]
        }
    }
    dict with plan {}
    lappend lines [format "output time constant %.4g ns, hold TS %.4g ns, flicker corner %.4g MHz" \
        [expr {$tau * 1e9}] [expr {$hold * 1e9}] [expr {$flicker_corner * 1e-6}]] \
        [format "band %.4g to %.4g MHz (%d bins of %.4g kHz), %d segments of %d samples at %.4g ns, expected sigma %.3f dB" \
            [expr {$first * $bin * 1e-6}] [expr {$last * $bin * 1e-6}] [expr {$last - $first + 1}] [expr {$bin * 1e-3}] \
            $segments $length [expr {$step * 1e9}] [dict get $estimate sigma_db]] \
        [format "band power: transient %.4g V^2, .noise thermal %.4g V^2; output rms %.4g mV +- %.2g mV" \
            [dict get $estimate power] $reference [expr {[dict get $estimate rms] * 1e3}] [expr {[dict get $estimate rms_error] * 1e3}]] \
        [format "src_err_db = %.4f" $src_err_db] [format "psd_err_db = %.4f" $psd_err_db]
    return $lines
}

package provide andelay::noise 0.1
