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
} -returnCodes error -result {the sources changed 0 times in a record of 59999 holds}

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

file delete -force $scratch
cleanupTests
