package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::noise
package require andelay::netlist

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
proc fixture {args} { file join $::here fixtures {*}$args }
set scratch [file join [temporaryDirectory] andelay-noise-[pid]]
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
proc relative {a b} { expr {abs($a - $b) / abs($b)} }

set options [dict create netlist [file join $root netlist delay_cell.spice] header "" corner tt_27c \
    fits [file join $root data fits] sizes [file join $root data size ring4.csv] \
    predictions [file join $root data size prediction.csv] cell delay_cell]
set sizes [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
set context [::andelay::noise::setup $options]

# the recorded operating run of tests/fixtures/record_noise.tcl, read as the bench reads it
proc recorded {{log ""} {folder ""}} {
    if {$log eq ""} { set log [::andelay::spice::slurp [fixture noise run.txt]] }
    if {$folder eq ""} { set folder [fixture noise] }
    set devices [dict get $::context devices]
    lassign [::andelay::noise::operating_deck [dict get $::context header] [concat [dict get $::context lines] [dict get $::context balance]] $devices] \
        deck pairs
    return [::andelay::noise::read_operating $log $folder $devices $pairs]
}

proc sized {devices {hold 1e-9}} {
    ::andelay::noise::size_sources $devices [dict get $::context tables] tt_27c 27 $hold
}

# --- the source of one device by hand

# xma1, the first pair finger, in the recorded run at tt_27c: gm 68.07351 uS, gate 1.044743 V,
# source 0.3128021 V, so Vgs 0.731941 V; the noise table of nfet L = 1 at tt_27c holds 2.08679 at
# 0.70 V and 2.14933 at 0.75 V, so gamma_n = 2.08679 + 0.63882 * 0.06254 = 2.12674; kT at 27 C is
# 1.380649e-23 * 300.15 = 4.14402e-21 J, and S = 4 kT gamma_n gm = 2.39980e-24 A^2/Hz
set hand_psd 2.39980e-24

test noise-hand-device {the tool's source PSD of xma1 at tt_27c against 4 kT gamma_n gm by hand, within 0.1 %} -body {
    lassign [recorded] figures devices
    set device [lindex [sized $devices] 0]
    list [dict get $device name] [expr {[relative [dict get $device psd] $hand_psd] < 1e-3}] \
        [expr {[relative [expr {2.0 * [dict get $device sigma] ** 2 * 1e-9}] [dict get $device psd]] < 1e-9}]
} -result {xma1 1 1}

test noise-hand-own-term {xma1's own id term in .noise lies within 1 dB of the hand PSD} -body {
    lassign [recorded] figures devices
    set device [lindex [sized $devices] 0]
    expr {abs(10.0 * log10([dict get $device own] / $hand_psd)) < 1.0}
} -result 1

# the tool's sigma for xma1 recorded alone: a trrandom source into 1 ohm sampled once per hold in
# the middle of each, 4,000 holds; its samples' variance times 2 TS is the source's PSD, which
# must lie within 10 % of the hand figure (the variance's own sigma is 2.2 %), so a factor of
# 2 in either fails
test noise-hand-recorded {a recorded source alone: variance times 2 TS against 4 kT gamma_n gm by hand, within 10 %} -body {
    lassign [recorded] figures devices
    set hold 1e-9
    set sigma [dict get [lindex [sized $devices $hold] 0] sigma]
    set folder [file join $scratch hand]
    set deck [join [list "* one noise source alone" ".option seed=1" \
        "i1 0 a dc 0 trrandom(2 $hold 0 $sigma 0)" "r1 a 0 1" .control "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "tran $hold 4000.5n 0.5n [expr {$hold / 2}]" \
        "linearize v(a)" "wrdata source.txt v(a)" .endc .end] \n]
    ::andelay::spice::run $deck $folder
    set values [dict get [::andelay::spice::columns [file join $folder source.txt] {time v(a)} any] v(a)]
    set psd [expr {2.0 * [::math::statistics::var $values] * $hold}]
    list [llength $values] [expr {[relative $psd $hand_psd] < 0.1}] \
        [expr {[relative [expr {2.0 * $psd}] $hand_psd] < 0.1}] [expr {[relative [expr {$psd / 2.0}] $hand_psd] < 0.1}]
} -result {4001 1 0 0}

test noise-kt {kT at 27 C and its refusal of a temperature under absolute zero} -body {
    list [format %.5e [::andelay::noise::kT 27]] [catch {::andelay::noise::kT -300} message] $message
} -result {4.14402e-21 1 {no temperature: '-300'}}

# --- the cell's devices

test devices-schematic {the schematic's devices by role} -body {
    set counts {}
    foreach device [dict get [::andelay::noise::devices [::andelay::spice::slurp [file join $root netlist delay_cell.spice]] \
            delay_cell] devices] {
        dict incr counts [::andelay::noise::role $device]
    }
    lsort -stride 2 $counts
} -result [list {diode load} [expr {2 * [dict get $sizes load_fingers]}] dummy 2 \
    {gated load} [expr {2 * [dict get $sizes load_fingers]}] hold 2 pair [expr {2 * [dict get $sizes pair_fingers]}] twin 2]

test devices-continued {a device line continued with + reads whole} -body {
    set text ".subckt cell a b vss\nX1 a b vss vss sky130_fd_pr__nfet_01v8\n+ w=2 l=1 m=2\n.ends\n"
    dict get [lindex [dict get [::andelay::noise::devices $text cell] devices] 0] multiplier
} -result 2

foreach {name text message} {
    short ".subckt cell a b\nX1 a b vss sky130_fd_pr__nfet_01v8\n.ends\n" {device line * has no four nets, model, w and l}
    width ".subckt cell a b\nX1 a b vss vss sky130_fd_pr__nfet_01v8 l=1 m=1\n.ends\n" {device X1 has no w}
    garbled ".subckt cell a b\nX1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=one\n.ends\n" {device X1 has no l}
    model ".subckt cell a b\nX1 a b vss vss nokit_nfet w=2 l=1\n.ends\n" {device X1 is no kit MOS (nokit_nfet)}
    bare ".subckt cell a b\nM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1\n.ends\n" {device * is a bare MOS*}
    missing ".subckt other a b\n.ends\n" {the netlist has no subcircuit cell}
    open ".subckt cell a b\nX1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1\n" {subcircuit cell has no .ends}
    empty ".subckt cell a b\nC1 a b 1f\n.ends\n" {subcircuit cell has no MOS device}
} {
    test devices-$name "a netlist whose cell is $name fails" -body {
        ::andelay::noise::devices $text cell
    } -returnCodes error -match glob -result $message
}

test devices-extracted-net {a working device on a net that is no port of the cell fails} -body {
    ::andelay::noise::net outp__1
} -returnCodes error -result {net outp__1 of a working device is no port of the cell}

# --- the recorded .noise output

# the count is every finger of the committed cell and the bench's tail device; the output level is
# the recorded run's (tests/fixtures/record_noise.tcl on the committed netlist of 2026-12-26)
test recorded-read {the recorded run gives every device, six of them off at balance} -body {
    lassign [recorded] figures devices sweep
    set sized [sized $devices]
    list [llength $sized] [llength [lsearch -all -index 1 [lmap device $sized {list x [dict get $device working]}] 0]] \
        [llength [dict get $sweep frequency]] [format %.4f [dict get $figures v_outp]]
} -result [list [expr {2 * [dict get $sizes pair_fingers] + 4 * [dict get $sizes load_fingers] + 7}] 6 61 1.0447]

test recorded-missing-device {a working device's id term missing from the .noise output fails} -body {
    set log [::andelay::spice::slurp [fixture noise run.txt]]
    regsub -line {^sid_3 = .*$} $log {} log
    lassign [recorded $log] figures devices
    sized $devices
} -returnCodes error -result {device xma4 has no id term in .noise}

test recorded-garbled {a garbled figure in the .noise output fails} -body {
    set log [::andelay::spice::slurp [fixture noise run.txt]]
    regsub -line {^gm_5 = .*$} $log {gm_5 = nan} log
    recorded $log
} -returnCodes error -result {figure gm_5 has no number: 'nan'}

test recorded-garbled-term {a garbled id term fails} -body {
    set log [::andelay::spice::slurp [fixture noise run.txt]]
    regsub -line {^sid_7 = .*$} $log {sid_7 = -} log
    recorded $log
} -returnCodes error -result {sid_7 has no number: '-'}

test recorded-nan-term {an id term of nan fails} -body {
    set log [::andelay::spice::slurp [fixture noise run.txt]]
    if {![regsub -line {^sid_10 = .*$} $log {sid_10 = nan} log]} { error "the recorded run has no sid_10" }
    recorded $log
} -returnCodes error -result {sid_10 has no number: 'nan'}

test recorded-truncated {a run cut before its last figures fails} -body {
    set log [::andelay::spice::slurp [fixture noise run.txt]]
    recorded [string range $log 0 [expr {[string first "z_2 =" $log] - 1}]]
} -returnCodes error -result {figure z_2 is missing from the output}

test recorded-sweep-missing {a run folder without the sweep's table fails} -body {
    file mkdir [file join $scratch nosweep]
    recorded "" [file join $scratch nosweep]
} -returnCodes error -match glob -result {ngspice wrote no table*sweep.txt}

# --- picks, limits and bounds

test worst-both-orders {the worst error is the largest magnitude, in either order} -body {
    list [::andelay::noise::worst {0.3 -0.8}] [::andelay::noise::worst {-0.8 0.3}] \
        [::andelay::noise::worst {0.9 -0.2}] [::andelay::noise::worst {-0.2 0.9}]
} -result {0.8 0.8 0.9 0.9}

test worst-empty {no errors to pick from fails} -body {
    ::andelay::noise::worst {}
} -returnCodes error -result {no error to pick the worst of}

# a device just under a ten-thousandth of the largest current is off, one just over it works
test off-ratio {a device just past the off ratio, either side} -body {
    lassign [recorded] figures devices
    set largest [tcl::mathfunc::max {*}[lmap device $devices {dict get $device id}]]
    set result {}
    foreach factor {0.99e-4 1.01e-4} {
        lset devices 0 [dict replace [lindex $devices 0] id [expr {$factor * $largest}]]
        lappend result [dict get [lindex [sized $devices] 0] working]
    }
    set result
} -result {0 1}

test gamma-interpolated {the noise factor between two table voltages, and past the table's ends} -body {
    set tables [dict get $context tables]
    list [format %.5f [::andelay::noise::gamma $tables nfet 1 tt_27c 0.725157]] \
        [catch {::andelay::noise::gamma $tables nfet 1 tt_27c 0.299} message] $message \
        [catch {::andelay::noise::gamma $tables nfet 1 tt_27c 1.801}] \
        [catch {::andelay::noise::gamma $tables nfet 0.7 tt_27c 0.8} message] $message
} -result {2.11826 1 {Vgs 0.299 V of nfet L=1 lies outside the noise table (0.3 to 1.8 V)} 1 1 {no noise table for nfet L=0.7}}

# --- the noise tables and the bench's inputs

test gamma-table-garbled {a noise table with a negative factor fails with its row} -body {
    set text [::andelay::spice::slurp [file join $root data fits noise_nfet_L1.csv]]
    regsub -line {^(tt_0c,gamma_n,[^,]*,)[^,]*} $text {\1-0.5} text
    ::andelay::fit::read_gamma [write_file [file join $scratch noise_garbled.csv] $text]
} -returnCodes error -match glob -result {noise table *: '-0.5' is no noise factor in 'tt_0c,gamma_n,*}

test gamma-table-infinite {a noise table with an infinite factor fails} -body {
    set text [::andelay::spice::slurp [file join $root data fits noise_nfet_L1.csv]]
    regsub -line {^(tt_0c,gamma_n,[^,]*,)[^,]*} $text {\1inf} text
    ::andelay::fit::read_gamma [write_file [file join $scratch noise_infinite.csv] $text]
} -returnCodes error -match glob -result {noise table *: 'inf' is no noise factor in 'tt_0c,gamma_n,*}

test devices-nan {a device of width nan fails} -body {
    ::andelay::noise::devices ".subckt cell a b\nX1 a b vss vss sky130_fd_pr__nfet_01v8 w=nan l=1\n.ends\n" cell
} -returnCodes error -result {device X1 has no w}

test gamma-table-kind {a C-V table read as a noise table fails} -body {
    ::andelay::fit::read_gamma [file join $root data fits cv_nfet_L1.csv]
} -returnCodes error -match glob -result {noise table *: kind 'cgg' is none of gamma_n}

test gamma-table-missing {a missing noise table fails} -body {
    ::andelay::fit::read_gamma [file join $scratch noise_none.csv]
} -returnCodes error -match glob -result {noise table * is missing}

test setup-predictions-garbled {the bench refuses garbled predictions} -body {
    ::andelay::noise::setup [dict replace $options predictions [file join $here cases prediction_garbled.csv]]
} -returnCodes error -match glob -result {predictions *: iss is no number in *}

test setup-sizes-garbled {the bench refuses a garbled sizes table} -body {
    ::andelay::noise::setup [dict replace $options sizes [file join $here cases sizes_garbled.csv]]
} -returnCodes error -match glob -result {sizes table *: bad row *}

test setup-relative-header {a header named relative to the working folder is included by its whole path} -body {
    set here_before [pwd]
    cd $root
    set result [::andelay::noise::setup [dict replace $options header data/corners.csv]]
    cd $here_before
    expr {[lindex [dict get $result header] 0] eq ".include [file normalize [file join $root data corners.csv]]"}
} -result 1

test setup-corner {the bench refuses a corner it does not know} -body {
    ::andelay::noise::setup [dict replace $options corner xx_9c]
} -returnCodes error -match glob -result {unknown corner 'xx_9c'*}

test crossing-first {the flicker corner is the first crossing of the sweep} -body {
    set sweep [dict create frequency {1 10 100 1000} thermal {1 1 1 0.25} flicker {4 2 0.5 0.1}]
    lmap value [::andelay::noise::corners $sweep] {format %.3g $value}
} -result {31.6 316}

test crossing-never {thermal noise that never reaches the flicker noise fails} -body {
    ::andelay::noise::corners [dict create frequency {1 10 100} thermal {1 1 0.9} flicker {4 3 2}]
} -returnCodes error -result {the thermal noise never reaches the flicker noise up to 100 Hz}

test crossing-zero {a sweep with a zero PSD fails} -body {
    ::andelay::noise::corners [dict create frequency {1 10 100} thermal {1 0 0.9} flicker {4 3 2}]
} -returnCodes error -result {the output sweep holds a PSD of 0}

test plan-no-band {a flicker corner above f TS = 0.1 leaves no band and fails} -body {
    ::andelay::noise::plan 1e9 1e7
} -returnCodes error -match glob -result {no band: its lowest frequency*}

test plan-recorded {the plan of the recorded run: hold a twelfth of the output time constant, band to f TS = 0.1} -body {
    lassign [recorded] figures devices sweep
    lassign [::andelay::noise::corners $sweep] corner pole
    set plan [::andelay::noise::plan $corner $pole]
    dict with plan {}
    list [format %.4f [expr {$hold * 12.0 / $tau}]] [expr {$last * $bin * $hold <= 0.1}] \
        [expr {($last + 1) * $bin * $hold > 0.1 || $last == $length / 2 - 1}] [expr {$first * $bin >= 2.0 * $corner * 0.999 && $first * $bin >= 0.5 * $pole * 0.999}] \
        [expr {$step <= $hold}]
} -result {1.0000 1 1 1 1}

# --- the transient's estimate

# held gaussian samples of sigma 1 for TS = 1 ns, sampled every 0.5 ns: the one-sided PSD with
# sinc^2 divided out is 2 sigma^2 TS = 2e-9 V^2/Hz, so the band of bins 4 to 50 of 512 samples
# (3.9 MHz bins) holds 47 * 3.90625e6 * 2e-9 = 0.3672 V^2
proc held_noise {count hold step seed} {
    expr {srand($seed)}
    set values {}
    set per [expr {int(round($hold / $step))}]
    for {set index 0} {$index < $count / $per + 1} {incr index} {
        set value [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}]
        for {set repeat 0} {$repeat < $per} {incr repeat} { lappend values $value }
    }
    return [lrange $values 0 $count-1]
}
set white_plan [dict create hold 1e-9 step 0.5e-9 length 512 bin [expr {1.0 / (512 * 0.5e-9)}] first 4 last 50 \
    segments 24 start 0]

test spectrum-white-hand {held white noise: the band power against 2 sigma^2 TS times the band by hand} -body {
    set estimate [::andelay::noise::spectrum [held_noise [expr {24 * 512}] 1e-9 0.5e-9 7] $white_plan]
    set hand [expr {47 * 3.90625e6 * 2e-9}]
    set error [expr {10.0 * log10([dict get $estimate power] / $hand)}]
    list [format %.4f $hand] [expr {abs($error) < 3.0 * [dict get $estimate sigma_db]}] \
        [expr {[dict get $estimate sigma_db] < 0.3}] [expr {abs($error + 3.0103) < 3.0 * [dict get $estimate sigma_db]}]
} -result {0.3672 1 1 0}

test spectrum-few-segments {a record of one segment fewer than an estimate needs fails, one of just enough does not} -body {
    list [catch {::andelay::noise::spectrum [held_noise [expr {15 * 512}] 1e-9 0.5e-9 7] \
        [dict replace $white_plan segments 15]} message] $message \
        [catch {::andelay::noise::spectrum [held_noise [expr {16 * 512}] 1e-9 0.5e-9 7] [dict replace $white_plan segments 16]}]
} -result {1 {15 segments are fewer than the 16 that an estimate needs} 0}

test spectrum-stuck {a record whose source is stuck at zero fails} -body {
    ::andelay::noise::spectrum [lrepeat [expr {24 * 512}] 0.0] $white_plan
} -returnCodes error -match glob -result {the record's noise stops in segment 1 of 24*}

test spectrum-stops {a record whose sources stop changing halfway fails} -body {
    set values [held_noise [expr {12 * 512}] 1e-9 0.5e-9 7]
    ::andelay::noise::spectrum [concat $values [lrepeat [expr {12 * 512}] [lindex $values end]]] $white_plan
} -returnCodes error -match glob -result {the record's noise stops in segment 13 of 24*}

test spectrum-short {a record shorter than its segments fails} -body {
    ::andelay::noise::spectrum [held_noise [expr {20 * 512}] 1e-9 0.5e-9 7] $white_plan
} -returnCodes error -result {the record is shorter than 24 segments}

test spread-limit {an expected sigma just past 0.3 dB fails, one just under passes} -body {
    list [catch {::andelay::noise::judge_spread {sigma_db 0.301}} message] $message \
        [catch {::andelay::noise::judge_spread {sigma_db 0.299}}]
} -result {1 {the band power's expected sigma, 0.301 dB, is over the 0.30 dB an estimate may have} 0}

# two segments of 40 samples at 1 ns, the probe changing every second sample
proc segment_files {folder {missing ""} {changes ""}} {
    file mkdir $folder
    foreach segment {0 1} {
        set lines [list " time vdiff v(probe)"]
        for {set index 0} {$index < 40} {incr index} {
            if {$segment == 1 && $index eq $missing} continue
            set probe [expr {$segment == 1 && $changes ne "" ? min($index, $changes) : ($index / 2) % 2}]
            lappend lines [format " %.10e %.6e %g" [expr {$index * 1e-9}] [expr {0.001 * ($index % 3)}] $probe]
        }
        write_file [file join $folder segment$segment.txt] [join $lines \n]
    }
    return $folder
}
set segment_plan [dict create segments 2 length 16 start 0 stop 39e-9 step 1e-9 hold 2e-9]

test record-segments {two recorded segments read whole} -body {
    llength [::andelay::noise::read_record [segment_files [file join $scratch good]] $segment_plan]
} -result 32

test record-uneven {a segment with a sample missing fails} -body {
    ::andelay::noise::read_record [segment_files [file join $scratch uneven] 7] $segment_plan
} -returnCodes error -match glob -result {segment 1 is not evenly sampled: 8e-09 s at sample 7*}

test record-probe-stuck {a segment in which the sources stop changing fails} -body {
    ::andelay::noise::read_record [segment_files [file join $scratch stuck] "" 0] $segment_plan
} -returnCodes error -result {the sources changed 0 times in segment 1, where it holds 19 holds}

# 19.5 holds: 17 changes are under nine tenths of them, 18 are over
test record-probe-limit {a probe that changed just under nine tenths of the holds fails, just over passes} -body {
    list [catch {::andelay::noise::read_record [segment_files [file join $scratch under] "" 17] $segment_plan} message] \
        $message [catch {::andelay::noise::read_record [segment_files [file join $scratch over] "" 18] $segment_plan}]
} -result {1 {the sources changed 17 times in segment 1, where it holds 19 holds} 0}

test record-missing {a segment the run never wrote fails} -body {
    file delete [file join [segment_files [file join $scratch missing]] segment1.txt]
    ::andelay::noise::read_record [file join $scratch missing] $segment_plan
} -returnCodes error -match glob -result {ngspice wrote no table*segment1.txt}

test band-power-off-grid {.noise frequencies off the FFT's bins fail} -body {
    set path [write_file [file join $scratch band.txt] " frequency thermal\n 4.1e6 1e-12\n 5e6 1e-12\n"]
    ::andelay::noise::band_power $path [dict create first 4 last 5 bin 1e6]
} -returnCodes error -match glob -result {.noise ran at 4.1e+06 Hz where bin 4 lies at 4e+06 Hz}

test band-power-zero {a zero thermal PSD in the band fails} -body {
    set path [write_file [file join $scratch band.txt] " frequency thermal\n 4e6 1e-12\n 5e6 0\n"]
    ::andelay::noise::band_power $path [dict create first 4 last 5 bin 1e6]
} -returnCodes error -result {the thermal PSD is 0.0 at 5000000.0 Hz}

# --- the transient deck's sources

proc source_case {lines} {
    lassign [recorded] figures devices
    ::andelay::noise::source_errors [sized $devices] [::andelay::noise::deck_sources [join $lines \n]]
}

test sources-zero {a source of zero sigma fails} -body {
    lassign [recorded] figures devices
    set sized [sized $devices]
    set lines {}
    set index 0
    foreach device $sized {
        if {[dict get $device working]} {
            set sigma [expr {$index == 0 ? 0 : [dict get $device sigma]}]
            lappend lines "in$index a b dc 0 trrandom(2 1e-09 0 $sigma 0)"
        }
        incr index
    }
    source_case $lines
} -returnCodes error -result {no decibels of a ratio of 0.0}

test sources-missing {a working device without a source fails} -body {
    source_case {"in1 a b dc 0 trrandom(2 1e-09 0 1e-8 0)"}
} -returnCodes error -result {working device xma1 got no source}

test sources-garbled {a source line that is no trrandom type 2 fails} -body {
    ::andelay::noise::deck_sources "in0 a b dc 0 trnoise(1e-8 1e-9 0 0)"
} -returnCodes error -result {source line 'in0 a b dc 0 trnoise(1e-8 1e-9 0 0)' is no trrandom type 2 source}

# --- ngspice: repeatability and the hold

test trrandom-repeats {two runs of one seed give the same samples, another seed others} -body {
    set records {}
    foreach {name seed} {first 3 second 3 third 4} {
        set deck [join [list "* repeatability" ".option seed=$seed" "i1 0 a dc 0 trrandom(2 1n 0 1 0)" "r1 a 0 1" \
            .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "tran 1n 200.5n 0.5n 0.5n" \
            "linearize v(a)" "wrdata record.txt v(a)" .endc .end] \n]
        ::andelay::spice::run $deck [file join $scratch $name]
        lappend records [::andelay::spice::slurp [file join $scratch $name record.txt]]
    }
    list [expr {[lindex $records 0] eq [lindex $records 1]}] [expr {[lindex $records 0] eq [lindex $records 2]}]
} -result {1 0}

# the schematic cell at tt_27c, eight segments at the plan's hold and eight at half of it: the
# output's rms must agree within two of its combined standard errors
test hold-halved {halving the hold leaves the output's rms within its statistical error} -body {
    set operated [::andelay::noise::operating $context [file join $scratch halved operating]]
    set result {}
    foreach scale {1.0 0.5} {
        set run [::andelay::noise::record $operated [file join $scratch halved $scale] $scale 8]
        lappend result [::andelay::noise::output_rms [::andelay::noise::segment_variances [dict get $run values] \
            [dict get $run plan length]]]
    }
    lassign $result first second
    puts [format "hold halved at tt 27 C: output rms %.4f +- %.4f mV at TS, %.4f +- %.4f mV at TS/2" \
        [expr {[dict get $first rms] * 1e3}] [expr {[dict get $first rms_error] * 1e3}] \
        [expr {[dict get $second rms] * 1e3}] [expr {[dict get $second rms_error] * 1e3}]]
    set difference [expr {abs([dict get $first rms] - [dict get $second rms])}]
    expr {$difference <= 2.0 * hypot([dict get $first rms_error], [dict get $second rms_error])}
} -result 1

file delete -force $scratch
cleanupTests
