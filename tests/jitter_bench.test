package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::jitter
package require andelay::verify
package require andelay::fit

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
proc case {name} { file join $::here cases $name }
set scratch [file join [temporaryDirectory] andelay-jitter-bench-[pid]]
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a record as the noisy deck writes it: time, outp - outn and the probe, one row per sample
proc write_record {folder times values {probe ""}} {
    set lines [list "time d v(probe)"]
    set index 0
    foreach t $times value $values {
        set level [expr {$probe eq "" ? $index : $probe}]
        lappend lines [format "%.12e %.12e %.6e" $t $value $level]
        incr index
    }
    write_file [file join $folder record.txt] [join $lines \n]\n
    return $folder
}

# a sine of `frequency` whose crossings carry a random walk of `sigma` a period (white frequency
# noise), sampled every `step` for `count` periods, from a fixed seed
proc walk_record {frequency sigma step count seed} {
    expr {srand($seed)}
    set period [expr {1.0 / $frequency}]
    set spread [expr {$sigma * sqrt($step / $period)}]
    set pi [expr {acos(-1)}]
    set error 0.0
    set times {}
    set values {}
    set samples [expr {int($count * $period / $step)}]
    for {set index 0} {$index < $samples} {incr index} {
        set t [expr {$index * $step}]
        set gauss [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        set error [expr {$error + $spread * $gauss}]
        lappend times $t
        lappend values [expr {sin(2.0 * $pi * $frequency * ($t - $error))}]
    }
    return [dict create time $times d $values]
}

set ring [::andelay::jitter::read_ring [list [case jitter_set_aside.spice]] ring4]
proc instance {path} {
    foreach device [dict get $::ring devices] {
        if {[dict get $device path] eq $path} { return $device }
    }
    error "no instance $path"
}

# the netlist read

test bench-read-count {every finger is found and counted by model name, parallel fingers merge} -body {
    list [dict get $ring fingers] [dict get $ring counted] [llength [dict get $ring devices]] \
        [dict get [instance xring.x1.xma1] count] [llength [dict get $ring others]]
} -result {16 16 14 2 1}

test bench-read-nets {a finger's nets are named as ngspice names them in the flattened ring} -body {
    set device [instance xring.x2.xma1]
    list [dict get $device drain] [dict get $device gate] [dict get $device source] [dict get $device group] \
        [dict get $device instance]
} -result {outn xring.s1p xring.t2 stage m.xring.x2.xma1.msky130_fd_pr__nfet_01v8}

test bench-read-multiplier {a finger with m set fails, since the bench counts fingers} -body {
    set text [string map {"xmdm vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1"
        "xmdm vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2"} [::andelay::spice::slurp [case jitter_set_aside.spice]]]
    ::andelay::jitter::read_ring [list [write_file [file join $::scratch multiplier.spice] $text]] ring4
} -returnCodes error -result {device xring.x1.xmdm has a multiplier; every finger must be its own line}

test bench-read-missing {a missing netlist fails} -body {
    ::andelay::jitter::read_ring [list [file join $scratch none.spice]] ring4
} -returnCodes error -match glob -result {netlist */none.spice is missing}

test bench-read-garbled {a netlist whose subcircuit never ends fails} -body {
    set text [string map {".ends\n\n.subckt ring4" "\n.subckt ring4"} [::andelay::spice::slurp [case jitter_set_aside.spice]]]
    ::andelay::jitter::read_ring [list [write_file [file join $::scratch garbled.spice] $text]] ring4
} -returnCodes error -result {subcircuit ring4 is defined inside delay_cell}

test bench-model-count {the second count takes each subcircuit's kit MOS lines times its calls} -body {
    ::andelay::jitter::model_count "[::andelay::spice::slurp [case jitter_set_aside.spice]]
.subckt pair a b vss\nxm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends
.subckt twice vdd vss ictl hold hold_b outp outn\nxa vdd vss ictl hold hold_b outp outn ring4\nxb outp outn vss pair\nxc outn outp vss pair\n.ends" twice
} -result 18

# the set-aside rule: a dummy and a hold twin by their nets, a hold device by its current; a
# finger with its gate on a signal works

proc set_aside_all {currents} {
    set reasons {}
    foreach device [dict get $::ring devices] {
        set path [dict get $device path]
        set id [expr {[dict exists $currents $path] ? [dict get $currents $path] : 1e-5 * [dict get $device count]}]
        dict set device dc [dict create gm 1e-4 id $id vgs 0.7 vds 0.5]
        dict set reasons [string range $path 6 end] [::andelay::jitter::set_aside $device 1e-5]
    }
    return $reasons
}

test bench-set-aside {dummies, twins and a hold device off at the operating point get no source} -body {
    set reasons [set_aside_all {xring.x1.xmhp 1e-14}]
    lmap name {x1.xma1 x1.xmb1 x1.xmgp1 x1.xmdm x1.xmhn x1.xmhp x2.xmhp x1.xmdt1} {
        list $name [dict get $reasons $name]
    }
} -result {{x1.xma1 {}} {x1.xmb1 {}} {x1.xmgp1 {}} {x1.xmdm {dummy: gate on its own source}} {x1.xmhn {dummy: gate on its own source}} {x1.xmhp {off at the operating point: 1e-14 A a finger}} {x2.xmhp {dummy: gate on its own source}} {x1.xmdt1 {dummy: drain on its own source}}}

test bench-set-aside-limit {a finger just under 1e-4 of the largest current is off, just over it works} -body {
    set under [dict get [set_aside_all {xring.x1.xmb1 0.99e-9}] x1.xmb1]
    set over [dict get [set_aside_all {xring.x1.xmb1 1.01e-9}] x1.xmb1]
    list $under $over
} -result {{off at the operating point: 9.9e-10 A a finger} {}}

test bench-set-aside-merged {a merged instance is judged by its current a finger} -body {
    dict get [set_aside_all {xring.x1.xma1 1.8e-9}] x1.xma1
} -result {off at the operating point: 9e-10 A a finger}

test bench-set-aside-crossing {a stage device off at the operating point but on at a crossing works} -body {
    set device [instance xring.x1.xmgp1]
    dict set device dc [dict create gm 1e-9 id 1e-12 vgs 0.3 vds 0.5]
    set off [::andelay::jitter::set_aside $device 1e-5]
    dict set device crossings [list [dict create gm 1e-4 id 2e-5 vgs 1.0 vds 0.6] [dict create gm 1e-6 id 1e-12 vgs 0.3 vds 0.6]]
    set on [::andelay::jitter::set_aside $device 1e-5]
    dict set device crossings [lreverse [dict get $device crossings]]
    list $off $on [::andelay::jitter::set_aside $device 1e-5]
} -result {{off at the operating point: 1e-12 A a finger} {} {}}

test bench-crossing-kind {the pair is sized where its inputs cross, the loads where the outputs cross} -body {
    list [::andelay::jitter::crossing_kind [instance xring.x2.xma1]] [::andelay::jitter::crossing_kind [instance xring.x2.xmgp1]]
} -result {inputs outputs}

test bench-read-flavour {a MOS of a flavour with no noise table fails, and the count takes every flavour} -body {
    set text [string map {"xmdm vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1"
        "xmdm vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1"} [::andelay::spice::slurp [case jitter_set_aside.spice]]]
    list [catch {::andelay::jitter::read_ring [list [write_file [file join $::scratch flavour.spice] $text]] ring4} message] \
        $message [::andelay::jitter::model_count $text ring4]
} -result {1 {device xring.x1.xmdm is a sky130_fd_pr__nfet_01v8_lvt, a MOS the bench has no noise table for} 16}

# the source count

proc sized_case {} {
    set sized {}
    foreach device [dict get $::ring devices] {
        set reason [expr {[string match *xmd* [dict get $device path]] || [string match *xmh* [dict get $device path]]
            ? "dummy: gate on its own source" : ""}]
        lappend sized [dict merge $device [dict create reason $reason sigma 1e-7]]
    }
    return $sized
}
proc sources_of {sized {skip ""} {extra ""}} {
    set sources {}
    foreach device $sized {
        set path [dict get $device path]
        if {$path eq $extra || ([dict get $device reason] eq "" && $path ne $skip)} {
            dict set sources [dict get $device index] [dict create hold 1e-10 sigma 1e-7]
        }
    }
    return $sources
}

set on [::andelay::jitter::weights {stage tails bias other}]

test bench-count-whole {every working instance with its source passes the count} -body {
    set sized [sized_case]
    set count [::andelay::jitter::count_sources $sized [sources_of $sized] 16 $::on]
    list [dict get $count sources] [dict get $count instances] [dict get $count set_aside] [dict get $count problems]
} -result {8 6 8 {}}

test bench-count-one-removed {one working instance without its source fails the count} -body {
    set sized [sized_case]
    dict get [::andelay::jitter::count_sources $sized [sources_of $sized xring.x2.xma1] 16 $::on] problems
} -result {{1 working instances have no source (xring.x2.xma1)}}

test bench-count-extra {a source on a device set aside fails the count} -body {
    set sized [sized_case]
    dict get [::andelay::jitter::count_sources $sized [sources_of $sized "" xring.x1.xmdm] 16 $::on] problems
} -result {{1 instances that are set aside have a source}}

test bench-count-matcher {fingers that the reader missed fail against the count by model name} -body {
    set sized [sized_case]
    dict get [::andelay::jitter::count_sources $sized [sources_of $sized] 17 $::on] problems
} -result {{16 MOS fingers found, but the netlist names a kit MOS model on 17 lines}}

test bench-count-zero {a working source of zero fails where its group is on, not where it is off} -body {
    set sized [sized_case]
    set sources [sources_of $sized]
    dict set sources [dict get [instance xring.x1.xmgp1] index] [dict create hold 1e-10 sigma 0]
    list [dict get [::andelay::jitter::count_sources $sized $sources 16 $::on] problems] \
        [dict get [::andelay::jitter::count_sources $sized $sources 16 [::andelay::jitter::weights {}]] problems]
} -result {{{1 working instances have a source of zero (xring.x1.xmgp1)}} {}}

test bench-deck-sources {the noisy deck's source lines read back by the noise bench's reader} -body {
    set sized [lmap device [sized_case] {dict set device sigma 2.5e-7}]
    set deck [::andelay::jitter::noise_deck [dict create header {} devices {} others {} nets {} top ring4 load 0 \
        vdd 1.8] 50e-6 $sized 1e-10 [::andelay::jitter::weights {stage}] 1]
    set sources [::andelay::noise::deck_sources $deck]
    list [dict size $sources] [dict get $sources [dict get [instance xring.x1.xma1] index]]
} -result {6 {hold 1e-10 sigma 2.5e-07}}

# the sources: 4 kT gamma_n gm at the device's own point, a stage device at its cell's crossing

test bench-source-hand {a stage finger's source is the mean of 4 kT gamma_n gm at its two crossings, gamma_n read by hand} -body {
    set tables [::andelay::noise::tables [file join $root data fits] [dict get $ring devices]]
    set context [::andelay::jitter::context [dict create top ring4 header ""] $ring $tables tt_27c 1]
    set points {}
    foreach device [dict get $context devices] {
        set point [dict create dc [dict create gm 2e-4 id 4e-5 vgs 0.72 vds 0.7]]
        dict set point crossings [list [dict create gm 3e-4 id 6e-5 vgs 0.55 vds -0.2] [dict create gm 1e-4 id 2e-5 vgs 0.6 vds 0.3]]
        dict set points [dict get $device index] $point
    }
    set sized [::andelay::jitter::size_sources $context [dict create points $points] 1e-10]
    set device [lindex $sized [dict get [instance xring.x1.xma1] index]]
    # the first crossing's vds is negative, so the source is the drain: Vgs = 0.55 + 0.2
    set table [dict get [::andelay::fit::read_gamma [file join $root data fits noise_nfet_L1.csv]] tt_27c]
    set voltages [dict get $table vgs]
    set factors [dict get $table gamma_n]
    set psd 0.0
    foreach vgs {0.75 0.6} gm {3e-4 1e-4} {
        set at [lsearch -sorted -real -bisect $voltages $vgs]
        set fraction [expr {($vgs - [lindex $voltages $at]) / ([lindex $voltages $at+1] - [lindex $voltages $at])}]
        set gamma [expr {[lindex $factors $at] + $fraction * ([lindex $factors $at+1] - [lindex $factors $at])}]
        set psd [expr {$psd + 0.5 * 4.0 * 1.380649e-23 * 300.15 * $gamma * $gm}]
    }
    list [lmap vgs [dict get $device vgs] {format %.4f $vgs}] [expr {abs([dict get $device psd] / $psd - 1.0) < 1e-9}] \
        [expr {abs([dict get $device sigma] / sqrt($psd / 2e-10) - 1.0) < 1e-9}]
} -result {{0.7500 0.6000} 1 1}

test bench-gate-source {a negative vds puts the source on the drain; the kit gives a pfet's with the sign taken out} -body {
    list [::andelay::jitter::gate_source 1.04 0.63] [::andelay::jitter::gate_source 0.55 -0.2]
} -result {1.04 0.75}

# the record: crossings, intervals, the FFT peak and the second measurement

test bench-sigma-hand {sigma and its standard error of intervals that alternate by 20 ps} -body {
    set crossings {0.0}
    for {set index 1} {$index <= 300} {incr index} {
        lappend crossings [expr {[lindex $crossings end] + ($index % 2 ? 10.01e-9 : 9.99e-9)}]
    }
    set result [::andelay::jitter::interval_sigma $crossings]
    # 300 deviations of 10 ps about the mean, sample variance over 299
    set sigma [expr {10e-12 * sqrt(300.0 / 299.0)}]
    list [expr {abs([dict get $result sigma] / $sigma - 1.0) < 1e-6}] \
        [expr {abs([dict get $result error] / ($sigma / sqrt(598.0)) - 1.0) < 1e-6}] \
        [format %.6f [expr {[dict get $result mean] * 1e9}]]
} -result {1 1 10.000000}

set sine_times {}
set sine_values {}
for {set index 0} {$index < 60000} {incr index} {
    lappend sine_times [expr {$index * 50e-12}]
    lappend sine_values [expr {sin(2.0 * acos(-1) * 100.3e6 * $index * 50e-12 + 0.4)}]
}
set sine [dict create time $sine_times d $sine_values]

test bench-fft-hand {the interpolated FFT peak of a 100.3 MHz sine, and its crossings' mean interval} -body {
    set peak [::andelay::jitter::fft_peak $sine]
    set crossings [::andelay::jitter::rising_crossings $sine 290]
    set mean [dict get [::andelay::jitter::interval_sigma $crossings] mean]
    list [expr {abs($peak / 100.3e6 - 1.0) < 1e-4}] [expr {abs(1.0 / $mean / 100.3e6 - 1.0) < 1e-6}]
} -result {1 1}

test bench-fft-largest {of two tones the stronger is the peak, whichever frequency it has} -body {
    set pi [expr {acos(-1)}]
    lmap {strong weak} {100.3e6 130.7e6 130.7e6 100.3e6} {
        set values [lmap t $sine_times {expr {sin(2.0 * $pi * $strong * $t) + 0.3 * sin(2.0 * $pi * $weak * $t)}}]
        expr {abs([::andelay::jitter::fft_peak [dict create time $sine_times d $values]] / $strong - 1.0) < 1e-4}
    }
} -result {1 1}

test bench-time-constant-hand {exponential edges of 1.5 ns give a time constant of 1.5 ns} -body {
    # a square drive of 30 ns period through one pole, so each edge settles over ten tau
    set tau 1.5e-9
    set times {}
    set values {}
    set level 0.0
    for {set index 0} {$index < 12000} {incr index} {
        set t [expr {$index * 10e-12}]
        set drive [expr {fmod($t, 30e-9) < 15e-9 ? 1.0 : 0.0}]
        set level [expr {$drive + ($level - $drive) * exp(-10e-12 / $tau)}]
        lappend times $t
        lappend values $level
    }
    set found [::andelay::jitter::time_constant [dict create time $times single $values] 30e-9 90e-9]
    expr {abs($found / $tau - 1.0) < 0.02}
} -result 1

test bench-fft-no-peak {a record of noise alone has no FFT peak and fails} -body {
    expr {srand(3)}
    set values [lmap t $sine_times {expr {rand() - 0.5}}]
    ::andelay::jitter::fft_peak [dict create time $sine_times d $values]
} -returnCodes error -match glob -result {the record's spectrum has no peak: *}

test bench-no-crossing {a record with no rising crossing fails} -body {
    ::andelay::jitter::rising_crossings [dict create time {0 1e-9 2e-9} d {0.5 0.6 0.4}] 300
} -returnCodes error -result {the record has no rising crossing of outp - outn}

test bench-cut-short {a record cut short of 300 periods fails} -body {
    ::andelay::jitter::rising_crossings $sine 300
} -returnCodes error -result {the record holds 300 rising crossings, fewer than the 301 of 300 periods}

test bench-record-garbled {a garbled record fails} -body {
    set folder [file join $scratch garbled]
    write_file [file join $folder record.txt] "time d v(probe)\n0 0.1 0\n1e-11 x0.2 1\n"
    ::andelay::jitter::read_noise $folder 1e-11 0
} -returnCodes error -match glob -result {table */garbled/record.txt: row 2 has no number in d: 'x0.2'}

test bench-record-missing {a missing record fails} -body {
    ::andelay::jitter::read_noise [file join $scratch none] 1e-10 0
} -returnCodes error -match glob -result {ngspice wrote no table */none/record.txt}

test bench-record-probe-stuck {a record in which the sources stopped changing fails} -body {
    set folder [write_record [file join $scratch stuck] $sine_times $sine_values 1.0]
    ::andelay::jitter::read_noise $folder 50e-12 0
} -returnCodes error -result {the sources changed 0 times in part 1 of 10 of the record, which holds 6000 holds}

set walk [walk_record 100e6 5e-12 20e-12 306 7]

test bench-second-walk {the phase of the fundamental gives the random walk's sigma, and so do the crossings} -body {
    set crossings [::andelay::jitter::rising_crossings $walk 300]
    set sigma [dict get [::andelay::jitter::interval_sigma $crossings] sigma]
    set second [dict get [::andelay::jitter::demodulated_sigma $walk 100e6] sigma]
    ::andelay::jitter::judge_second walk $sigma $second
    list [expr {abs($sigma / 5e-12 - 1.0) < 0.15}] [expr {abs($second / 5e-12 - 1.0) < 0.15}]
} -result {1 1}

test bench-second-factor {a sigma off by a factor of 2 fails the second measurement} -body {
    set crossings [::andelay::jitter::rising_crossings $walk 300]
    set sigma [dict get [::andelay::jitter::interval_sigma $crossings] sigma]
    set second [dict get [::andelay::jitter::demodulated_sigma $walk 100e6] sigma]
    ::andelay::jitter::judge_second walk [expr {2.0 * $sigma}] $second
} -returnCodes error -match glob -result {walk: the phase of the fundamental gives * ps against * ps from the crossings, past 20 %}

test bench-second-edges {intervals from a rising to a falling crossing fail the second measurement} -body {
    set rising [::andelay::jitter::rising_crossings $walk 300]
    set falling [::andelay::verify::crossings [dict get $walk time] [dict get $walk d] fall]
    set edges [lsort -real [concat $rising [lrange $falling 0 299]]]
    set sigma [dict get [::andelay::jitter::interval_sigma [lrange $edges 0 300]] sigma]
    ::andelay::jitter::judge_second walk $sigma [dict get [::andelay::jitter::demodulated_sigma $walk 100e6] sigma]
} -returnCodes error -match glob -result {walk: the phase of the fundamental gives * past 20 %}

test bench-second-limit {the second measurement 19 % off passes, 21 % off fails, both ways} -body {
    lmap ratio {1.19 1.21 0.81 0.79} { catch {::andelay::jitter::judge_second case 1e-12 [expr {$ratio * 1e-12}]} }
} -result {0 1 0 1}

# the search, the rows and their limits

test bench-search-limit {the search's last error just past 0.5 % fails, either way; just under passes} -body {
    lmap error {0.00499 0.00501 -0.00499 -0.00501} { catch {::andelay::jitter::judge_search case $error} }
} -result {0 1 0 1}

set spec [::andelay::jitter::limits [list [file join $root signoff ring.limits.toml] [file join $root signoff ring.toml]]]

test bench-spec-limits {each jitter row just past its limit misses, just inside passes} -body {
    lmap {name value} {jitter 5.999 jitter 6.001 jitter_unloaded 6.001 jitter_prediction 0.668 jitter_prediction 0.666
            jitter_prediction 1.499 jitter_prediction 1.501 jitter_fft 0.499 jitter_fft 0.501 jitter_floor 0.099
            jitter_floor 0.101 phase_noise 110.01 phase_noise 109.99} {
        lindex [::andelay::jitter::spec_row tt_27c $name $value $spec] 4
    }
} -result {pass MISS MISS pass MISS pass MISS pass MISS pass MISS pass MISS}

test bench-limits-missing {a missing limits file fails} -body {
    ::andelay::jitter::limits [list [file join $scratch none.toml]]
} -returnCodes error -match glob -result {limits */none.toml are missing}

test bench-limits-garbled {a limit that is no number fails} -body {
    set path [write_file [file join $scratch garbled.toml] "\[\[spec\]\]\nname = \"jitter\"\nmax = six\n"]
    ::andelay::jitter::limits [list $path]
} -returnCodes error -result {limits: row jitter has no number in 'max = six'}

test bench-limits-row {limits without a jitter row fail} -body {
    ::andelay::jitter::limits [list [file join $root signoff ring.limits.toml]]
} -returnCodes error -match glob -result {limits * have no spec row jitter_unloaded}

test bench-worst-corners {the corners of largest predicted jitter, whatever their order} -body {
    set first [dict create a {jitter 7e-12} b {jitter 9e-12} c {jitter 8e-12}]
    set second [dict create c {jitter 8e-12} b {jitter 9e-12} a {jitter 7e-12}]
    list [::andelay::jitter::worst_corners $first 2] [::andelay::jitter::worst_corners $second 2]
} -result {{b c} {b c}}

test bench-phase-noise-hand {3.162 ps at 100 MHz is 110 dB below the carrier at 1 MHz} -body {
    format %.2f [::andelay::jitter::phase_noise 100e6 [expr {sqrt(1e-23)}]]
} -result 110.00

test bench-ratio-sense {sigma_ratio is predicted over simulated} -body {
    set rows [::andelay::jitter::rows [dict create tt_27c [dict create sigma 5e-12 sigma_ratio [expr {7.5e-12 / 5e-12}] \
        f_agree_pct 0.1 pn1m_db 104.0]] $spec]
    lmap row $rows {lrange $row 1 4}
} -result {{spec:jitter 5.0 {max 6} pass} {spec:jitter_prediction 1.5 {min 0.667, max 1.5} pass} {spec:jitter_fft 0.1 {max 0.5} pass} {spec:phase_noise 104.0 {min 110} MISS}}

test bench-keys {each missed row has its own pending key} -body {
    lmap figure {spec:jitter spec:jitter_unloaded spec:jitter_prediction spec:phase_noise part_stage halving} {
        ::andelay::jitter::key [list tt_27c $figure 1.0 "" MISS]
    }
} -result {andelay:jitter_sigma_tt_27c andelay:jitter_unloaded_tt_27c andelay:jitter_prediction_tt_27c andelay:jitter_phase_noise_tt_27c andelay:jitter_part_stage_tt_27c andelay:jitter_halving_tt_27c}

test bench-parts-hand {the bias cell's part is the root sum of its four parts} -body {
    set parts [::andelay::jitter::predicted_parts [dict create jitter_node 3e-12 jitter_tails 2e-12 \
        jitter_reference 1e-12 jitter_replica 2e-12 jitter_amplifier 2e-12 jitter_half 4e-12]]
    format %.3f [expr {[dict get $parts bias] * 1e12}]
} -result 5.000

# the probe in every tenth of the record, just past its limit both ways

# a probe that changes at every sample of a record of one sample a hold, frozen over `frozen`
# samples from `from` on
proc probe_record {count from frozen} {
    set values {}
    set level 0.0
    for {set index 0} {$index < $count} {incr index} {
        if {$index < $from || $index >= $from + $frozen} { set level [expr {$level + 1.0}] }
        lappend values $level
    }
    set times {}
    for {set index 0} {$index < $count} {incr index} { lappend times [expr {$index * 1e-10}] }
    return [list $times $values]
}

test bench-probe-last-tenth {a record whose probe is frozen for its last tenth fails} -body {
    lassign [probe_record 20001 18001 2000] times values
    ::andelay::jitter::check_probe $times $values 1e-10
} -returnCodes error -result {the sources changed 0 times in part 10 of 10 of the record, which holds 2000 holds}

test bench-probe-limit {a tenth with its probe frozen for 0.4 % of its holds passes, for 0.6 % fails, early or late} -body {
    lmap {from frozen} {500 8 500 12 18500 8 18500 12} {
        lassign [probe_record 20001 $from $frozen] times values
        catch {::andelay::jitter::check_probe $times $values 1e-10}
    }
} -result {0 1 0 1}

# the record's length, the intervals and TS, pinned

test bench-periods-pinned {the noisy run settles 30 periods after the hold and records 303, and sigma takes 300 intervals} -body {
    set deck [::andelay::jitter::noise_deck [dict create header {} devices {} others {} nets {} top ring4 load 0 \
        vdd 1.8] 50e-6 [sized_case] 1e-10 $::on 1]
    regexp -line {^tran (\S+) (\S+) (\S+) (\S+)$} $deck -> print stop start largest
    set sine_long [dict create time {} d {}]
    for {set index 0} {$index < 70000} {incr index} {
        dict lappend sine_long time [expr {$index * 50e-12}]
        dict lappend sine_long d [expr {sin(2.0 * acos(-1) * 100.3e6 * $index * 50e-12 + 0.4)}]
    }
    set folder [write_record [file join $::scratch long] [dict get $sine_long time] [dict get $sine_long d]]
    set figures [::andelay::jitter::read_noise $folder 50e-12 0]
    list [format %.4g [expr {($start - 2e-9) * 100e6}]] [format %.4g [expr {($stop - $start) * 100e6}]] \
        [format %.4g $largest] [llength [dict get $figures intervals]]
} -result {30 303 1e-10 300}

test bench-hold-pinned {TS is a twelfth of the output's time constant, and halving it gives a 24th} -body {
    set found [dict create final [dict create tau 1.2e-9]]
    list [format %.6g [::andelay::jitter::hold_of $found 1.0]] [format %.6g [::andelay::jitter::hold_of $found 0.5]]
} -result {1e-10 5e-11}

test bench-deck-hold {the noisy deck's sources and probe hold for TS and its largest step is TS times the step given} -body {
    set deck [::andelay::jitter::noise_deck [dict create header {} devices {} others {} nets {} top ring4 load 0 \
        vdd 1.8] 50e-6 [sized_case] 1.25e-10 $::on 1 {} 0.25]
    set holds [lsort -unique [lmap {- hold} [regexp -all -inline {trrandom\(2 (\S+) } $deck] {set hold}]]
    regexp -line {^tran \S+ \S+ \S+ (\S+)$} $deck -> largest
    list $holds [format %.4g $largest]
} -result {1.25e-10 3.125e-11}

# crossings on the cubic through four samples

test bench-cubic-hand {the cubic through the samples about a crossing finds a cubic's root, where the line does not} -body {
    # (t - 0.3)^3 + 0.01 (t - 0.3) sampled unevenly, one root at 0.3
    set times {0.0 0.11 0.25 0.37 0.52 0.6}
    set values [lmap t $times {expr {($t - 0.3) ** 3 + 0.01 * ($t - 0.3)}}]
    set cubic [::andelay::jitter::cubic_crossings $times $values]
    set linear [::andelay::verify::crossings $times $values]
    list [llength $cubic] [expr {abs([lindex $cubic 0] - 0.3) < 1e-12}] [expr {abs([lindex $linear 0] - 0.3) > 1e-3}]
} -result {1 1 1}

test bench-crossings-cubic {the record's rising crossings are the cubic's, within 1e-4 of a 100 ps step of the true roots} -body {
    # a fundamental with a second harmonic, so the crossings are no points of inflection
    set pi [expr {acos(-1)}]
    set omega [expr {2.0 * $pi * 100e6}]
    set signal [list apply {{omega t} {expr {sin($omega * $t) + 0.3 * cos(2.0 * $omega * $t)}}} $omega]
    set times {}
    set values {}
    for {set index 0} {$index < 3200} {incr index} {
        lappend times [expr {$index * 100e-12}]
        lappend values [{*}$signal [lindex $times end]]
    }
    set found [::andelay::jitter::rising_crossings [dict create time $times d $values] 30]
    set linear [lrange [::andelay::verify::crossings $times $values] 0 30]
    set worst 0.0
    set worst_linear 0.0
    foreach t $found l $linear {
        # the true root by bisection on the signal itself
        set low [expr {$t - 100e-12}]
        set high [expr {$t + 100e-12}]
        for {set step 0} {$step < 80} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[{*}$signal $middle] < 0} { set low $middle } else { set high $middle }
        }
        set worst [expr {max($worst, abs($t - $low))}]
        set worst_linear [expr {max($worst_linear, abs($l - $low))}]
    }
    list [expr {$worst < 1e-14}] [expr {$worst_linear > 1e-13}]
} -result {1 1}

test bench-cubic-ends {a crossing between the first two samples or the last two takes the samples there are} -body {
    set first [::andelay::jitter::cubic_crossings {0.0 1.0 2.0} {-1.0 1.0 3.0}]
    set last [::andelay::jitter::cubic_crossings {0.0 1.0 2.0} {-3.0 -1.0 1.0}]
    list [format %.6f [lindex $first 0]] [format %.6f [lindex $last 0]]
} -result {0.500000 1.500000}

test bench-cubic-sense {falling crossings are found only in the falling sense} -body {
    set times {0 1 2 3 4 5}
    set values {1.0 0.5 -0.5 -1.0 -0.5 0.5}
    list [llength [::andelay::jitter::cubic_crossings $times $values]] [llength [::andelay::jitter::cubic_crossings $times $values fall]]
} -result {1 1}

# pooling, the lag, the accumulated error

test bench-pooled-hand {two runs of 300 intervals with sigmas 3 and 4 pool to the root of 12.5, error over 598 degrees} -body {
    set runs [list [dict create sigma 3.0 intervals [lrepeat 300 0]] [dict create sigma 4.0 intervals [lrepeat 300 0]]]
    set pooled [::andelay::jitter::pooled_sigma $runs]
    list [format %.6f [dict get $pooled sigma]] [format %.6f [expr {[dict get $pooled error] * sqrt(2.0 * 598)}]] \
        [dict get $pooled runs]
} -result {3.535534 3.535534 2}

test bench-pooled-none {pooling no run fails} -body {
    ::andelay::jitter::pooled_sigma {}
} -returnCodes error -result {no run to pool}

test bench-lag-hand {intervals that alternate correlate with their neighbours by -1} -body {
    set crossings {0.0}
    for {set index 1} {$index <= 300} {incr index} {
        lappend crossings [expr {[lindex $crossings end] + ($index % 2 ? 10.01e-9 : 9.99e-9)}]
    }
    format %.6f [dict get [::andelay::jitter::interval_sigma $crossings] lag]
} -result -1.000000

test bench-accumulated-flat {alternating intervals give a slope at or under zero, returned and not failed} -body {
    set crossings {0.0}
    for {set index 1} {$index <= 300} {incr index} {
        lappend crossings [expr {[lindex $crossings end] + ($index % 2 ? 10.01e-9 : 9.99e-9)}]
    }
    set result [::andelay::jitter::accumulated_sigma $crossings]
    list [expr {[dict get $result slope] <= 0}] [dict get $result sigma]
} -result {1 {}}

# the part, halving, floor and pooled rows just past their limits, both ways

test bench-part-limit {a part 1.499 or 0.668 of the measured one passes, 1.501 or 0.666 misses, with the ratio's sense} -body {
    set verdicts [lmap {measured expected} {1.0 1.499 1.0 1.501 1.0 0.668 1.0 0.666 1.501 1.0 1.499 1.0} {
        lindex [::andelay::jitter::part_row tt_27c stage $measured $expected] 4
    }]
    # the limits are nearly each other's inverse, so the ratio's sense shows in its value only
    list $verdicts [format %.3f [lindex [::andelay::jitter::part_row tt_27c stage 2.0 3.0] 2]]
} -result {{pass MISS pass MISS MISS pass} 1.500}

test bench-halving-limit {TS halved just inside two standard errors of the difference passes, just past misses, up or down} -body {
    # errors 0.3 and 0.4 ps combine to 0.5 ps, so the limit is 1.0 ps
    lmap change {0.99 1.01 -0.99 -1.01} {
        lindex [::andelay::jitter::halving_row tt_27c 7e-12 0.3e-12 [expr {7e-12 + $change * 1e-12}] 0.4e-12] 4
    }
} -result {pass MISS pass MISS}

test bench-floor-sense {the floor is the noiseless sigma over the noisy one: 0.099 passes, 0.101 misses, swapped misses} -body {
    lmap {floor noisy} {0.099 1.0 0.101 1.0 1.0 0.099} {
        lindex [::andelay::jitter::spec_row tt_27c jitter_floor [::andelay::jitter::floor_ratio $floor $noisy] $spec] 4
    }
} -result {pass MISS MISS}

test bench-floor-no-sigma {a noisy run with no sigma fails the floor} -body {
    ::andelay::jitter::floor_ratio 1e-13 0.0
} -returnCodes error -result {the noisy run has no sigma to set the floor against}

test bench-pooled-row {the pooled seeds are held to the jitter row: 5.999 ps passes, 6.001 misses, with its own key} -body {
    set rows {}
    foreach pooled {5.999e-12 6.001e-12} {
        set figures [dict create sigma 5e-12 sigma_ratio 1.0 f_agree_pct 0.1 pn1m_db 111.0 \
            pooled [dict create sigma $pooled error 1e-13]]
        set row [lindex [::andelay::jitter::rows [dict create tt_27c $figures] $spec] end]
        lappend rows [lrange $row 1 1] [lindex $row 4] [::andelay::jitter::key $row]
    }
    set rows
} -result {pooled pass andelay:jitter_pooled_tt_27c pooled MISS andelay:jitter_pooled_tt_27c}

test bench-corner-not-run {a corner of -parts, -halving, -pooled or -following that is not run fails} -body {
    lmap option {parts halving pooled following share floor_study} {
        set options [dict create corners tt_27c seeds 4 parts {} halving {} pooled {} following {} share {} \
            floor_study {} pool_worst 0]
        dict set options $option sf_0c
        catch {::andelay::jitter::bench $options} message
        string match "corner sf_0c of -* is not among the corners run (tt_27c)" $message
    }
} -result {1 1 1 1 1 1}

test bench-one-seed {pooling with one seed fails} -body {
    ::andelay::jitter::bench [dict create corners tt_27c seeds 1 parts {} halving tt_27c pooled {} following {} \
        share {} floor_study {} pool_worst 0]
} -returnCodes error -result {pooling needs at least two seeds, not 1}

# the set-aside instances against the text reading

test bench-text-dummies {the text reading finds the dummies and the hold devices tied off in stage 2} -body {
    set text [::andelay::spice::slurp [case jitter_set_aside.spice]]
    lsort [dict keys [::andelay::jitter::text_dummies $text ring4 xring {vdd 0 ictl hold hold_b outp outn}]]
} -result {xring.x1.xmdm xring.x1.xmdt1 xring.x1.xmhn xring.x2.xmdm xring.x2.xmdt1 xring.x2.xmhn xring.x2.xmhp}

# every instance of the case at `id` a finger at the operating point, with reasons by name
proc aside_case {reasons id} {
    lmap device [dict get $::ring devices] {
        set path [dict get $device path]
        set reason [expr {[dict exists $reasons $path] ? [dict get $reasons $path] : ""}]
        dict merge $device [dict create reason $reason dc [dict create gm 1e-4 id [expr {$id * [dict get $device count]}] \
            vgs 0.7 vds 0.5]]
    }
}

test bench-set-aside-text {a set-aside load that works fails the check; a text dummy or a device off passes} -body {
    set dummies [dict get $ring dummies]
    set sized [aside_case {xring.x1.xmgp1 {dummy: gate on its own source} xring.x1.xmdm {dummy: gate on its own source}} 1e-5]
    set working [::andelay::jitter::check_set_aside $sized $dummies]
    set off [lmap device $sized {
        if {[dict get $device path] eq "xring.x1.xmgp1"} { dict set device dc id 1e-10 }
        set device
    }]
    list $working [::andelay::jitter::check_set_aside $off $dummies]
} -result {{{xring.x1.xmgp1 is set aside (dummy: gate on its own source) but is no dummy of the netlist text and carries 1e-05 A a finger, 1 of the largest}} {}}

test bench-set-aside-crossings {a set-aside device off at the operating point but on at a crossing fails the check, either crossing} -body {
    lmap order {0 1} {
        set sized [lmap device [aside_case {xring.x1.xmgp1 {off at the operating point: 1e-12 A a finger}} 1e-5] {
            if {[dict get $device path] eq "xring.x1.xmgp1"} {
                dict set device dc id 1e-12
                set points [list [dict create gm 1e-4 id 2e-5 vgs 1.0 vds 0.6] [dict create gm 1e-9 id 1e-12 vgs 0.3 vds 0.6]]
                dict set device crossings [expr {$order ? [lreverse $points] : $points}]
            }
            set device
        }]
        llength [::andelay::jitter::check_set_aside $sized [dict get $ring dummies]]
    }
} -result {1 1}

test bench-weights-type {type weights switch the nfet or the pfet sources off within a group} -body {
    set weights [::andelay::jitter::weights {stage} pfet]
    list [::andelay::jitter::weight $weights [instance xring.x1.xma1]] [::andelay::jitter::weight $weights [instance xring.x1.xmgp1]]
} -result {0.0 1.0}

# the pair halves' tables

test bench-table-value-hand {a pair half's ln sigma from its class's table, linear between points and held at its ends} -body {
    set tables [dict create low {{0.5 -20.0} {1.0 -18.0}} high {{0.0 -40.0} {0.5 -30.0} {0.9 -26.0}}]
    set offset [expr {log(2e-10)}]
    lmap {vgs vds density} {0.75 0.1 -19.0 0.25 0.6 -35.0 2.0 0.6 -26.0 -1.0 0.1 -20.0} {
        expr {abs([::andelay::jitter::table_value $tables $vgs $vds 1e-10] - 0.5 * ($density - $offset)) < 1e-12}
    }
} -result {1 1 1 1}

test bench-table-merged {points within 0.1 mV merge into their mean, in rising order} -body {
    lmap entry [::andelay::jitter::merged_table {{0.5 -10.0} {0.2 -20.0} {0.50005 -12.0} {0.3 -15.0}}] {
        format "%.6f %.3f" {*}$entry
    }
} -result {{0.200000 -20.000} {0.300000 -15.000} {0.500025 -11.000}}

proc half_case {} {
    return [list [dict create index 3 path xring.x1.xma1 gate xring.inp drain xring.outn source xring.tail bulk xring.tail]]
}

test bench-table-read {the thermal term at each point goes to the table of its drain-source class} -body {
    # {gate drain source bulk}: two points under 0.25 V of drain-source voltage, two over it
    set points [dict create 3 {{0.9 0.55 0.5 0.5} {1.0 0.6 0.5 0.5} {0.4 1.5 0.5 0.5} {0.6 1.2 0.5 0.5}}]
    set log "sf3_0 = 3e-12\nsf3_1 = 2e-12\nsf3_2 = 1e-13\nsf3_3 = 1e-12\n"
    set tables [dict get [::andelay::jitter::read_following $log [half_case] $points] 3]
    lmap class {low high} { lmap entry [dict get $tables $class] { format "%.2f %.4f" {*}$entry } }
} -result [list [list "0.40 [format %.4f [expr {log(9e-24)}]]" "0.50 [format %.4f [expr {log(4e-24)}]]"] \
    [list "-0.10 [format %.4f [expr {log(1e-26)}]]" "0.10 [format %.4f [expr {log(1e-24)}]]"]]

test bench-table-one-class {a class with one point takes the other class's table} -body {
    set points [dict create 3 {{1.0 0.6 0.5 0.5} {0.4 1.5 0.5 0.5} {0.6 1.2 0.5 0.5}}]
    set log "sf3_0 = 2e-12\nsf3_1 = 1e-13\nsf3_2 = 1e-12\n"
    set tables [dict get [::andelay::jitter::read_following $log [half_case] $points] 3]
    expr {[dict get $tables low] eq [dict get $tables high]}
} -result 1

test bench-table-missing {a table deck's log without one of its points fails} -body {
    set points [dict create 3 {{1.0 0.9 0.5 0.5} {0.4 1.5 0.5 0.5}}]
    ::andelay::jitter::read_following "sf3_0 = 2e-12\n" [half_case] $points
} -returnCodes error -result {figure sf3_1 is missing from the output}

test bench-table-garbled {a table deck's log with a point that is no number fails} -body {
    set points [dict create 3 {{1.0 0.9 0.5 0.5} {0.4 1.5 0.5 0.5}}]
    ::andelay::jitter::read_following "sf3_0 = 2e-12\nsf3_1 = nan\n" [half_case] $points
} -returnCodes error -result {figure sf3_1 has no number: 'nan'}

test bench-table-zero {a point with no thermal noise fails} -body {
    set points [dict create 3 {{1.0 0.9 0.5 0.5} {0.4 1.5 0.5 0.5}}]
    ::andelay::jitter::read_following "sf3_0 = 2e-12\nsf3_1 = 0\n" [half_case] $points
} -returnCodes error -result {pair half xring.x1.xma1 has no thermal noise at point 1}

# a search run's folder: its record and the terminal voltages of the pair halves
proc terminal_folder {name terminals} {
    set folder [file join $::scratch $name]
    set record [list "time d vbp single"]
    set lines [list "time n0 n1 n2 n3"]
    for {set index 0} {$index <= 400} {incr index} {
        set t [expr {$index * 0.1e-9}]
        set d [expr {sin(2.0 * acos(-1) * 100e6 * $t)}]
        lappend record [format "%.6e %.6e 1.2 %.6e" $t $d $d]
        lappend lines [format "%.6e %.6e %.6e 0.5 0.5" $t [expr {0.9 + 0.3 * $d}] [expr {1.2 - 0.3 * $d}]]
    }
    write_file [file join $folder record.txt] [join $record \n]\n
    if {$terminals ne ""} { write_file [file join $folder terminals.txt] [string map [list @ [join $lines \n]] $terminals]\n }
    return $folder
}

test bench-points-hand {the points lie evenly over the last period, the voltages interpolated} -body {
    set folder [terminal_folder points @]
    set points [::andelay::jitter::following_points $folder [half_case] {xring.inp xring.outn xring.tail xring.unused} 4]
    lmap voltages [dict get $points 3] { lmap value $voltages { format %.4f $value } }
} -result {{0.9000 1.2000 0.5000 0.5000} {1.2000 0.9000 0.5000 0.5000} {0.9000 1.2000 0.5000 0.5000} {0.6000 1.5000 0.5000 0.5000}}

test bench-points-missing {a search run without its terminal voltages fails} -body {
    ::andelay::jitter::following_points [terminal_folder none ""] [half_case] {xring.inp xring.outn xring.tail xring.unused} 4
} -returnCodes error -match glob -result {ngspice wrote no table */none/terminals.txt}

test bench-points-garbled {garbled terminal voltages fail} -body {
    set folder [terminal_folder garbled "@\n4.1e-08 x 1 2 3"]
    ::andelay::jitter::following_points $folder [half_case] {xring.inp xring.outn xring.tail xring.unused} 4
} -returnCodes error -match glob -result {table */garbled/terminals.txt: row * has no number in n0: 'x'}

test bench-following-line {a pair half's B source scales its unit source by the exp of its two tables, held 10 V past their ends} -body {
    set device [dict create index 3 gate xring.inp drain xring.outn source xring.tail]
    set lines [::andelay::jitter::following_line $device [dict create low {{0.5 -20.0} {1.0 -18.0}} high {{0.0 -40.0} {0.5 -30.0}}] 1e-10]
    set offset [expr {log(2e-10)}]
    list [llength $lines] [lindex $lines 0] [string match "+ ? pwl(v(xring.inp,xring.tail), -9.5, [format %.8g [expr {0.5 * (-20.0 - $offset)}]], 0.5, *, 11, *)" [lindex $lines 1]] \
        [string match "+ : pwl(v(xring.inp,xring.tail), -10, *, 10.5, [format %.8g [expr {0.5 * (-30.0 - $offset)}]]))" [lindex $lines 2]]
} -result {3 {bf3 xring.outn xring.tail i = v(fu3) * exp(v(xring.outn,xring.tail) < 0.25} 1 1}

file delete -force $scratch
cleanupTests
