package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::check
package require andelay::fit

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
proc case {name} { file join $::here cases $name }
proc fixture {args} { file join $::here fixtures gate {*}$args }
set scratch [file join [temporaryDirectory] andelay-gate-[pid]]
file mkdir $scratch

# the coarse grid that tests/fixtures/gate was recorded with, only while body runs
proc with_coarse {body} {
    set saved [list $::andelay::gate::vgs_step $::andelay::gate::vds_step]
    source [case coarse_gate.tcl]
    set status [catch {uplevel 1 $body} result options]
    lassign $saved ::andelay::gate::vgs_step ::andelay::gate::vds_step
    return -options $options $result
}

set row {vt0 0.72 beta 3.5e-3 lambda 0.04 theta 2.0 n 1.5 gamma 0.36 phi2 0.49 eta 0.013 m 1.15
    cgg 3.7e-15 cgd 4.8e-16 cdb 9.2e-16 cox 3.6e-15 cov 4.8e-16}

# a grid drawn by the model itself; ngspice's values in `region` are the model's divided by `ratio`
proc synthetic {row {region ""} {ratio 1.0}} {
    set grid {vgs {} vds {} vsb {} id {} gm {}}
    foreach vsb {0 0.5 1.0} {
        foreach vds {0 0.025 0.05 0.1 0.4 0.8 1.2 1.8} {
            for {set index 0} {$index <= 18} {incr index} {
                set vgs [expr {0.1 * $index}]
                set id [::andelay::model::drain_current $row 27 $vgs $vds $vsb]
                set gm [::andelay::model::transconductance $row 27 $vgs $vds $vsb]
                if {[::andelay::model::region $row 27 $vgs $vds $vsb] eq $region} {
                    set id [expr {$id / $ratio}]
                    set gm [expr {$gm / $ratio}]
                }
                foreach name {vgs vds vsb id gm} { dict lappend grid $name [set $name] }
            }
        }
    }
    return $grid
}

proc verdicts {worst} {
    lmap result [::andelay::check::gate_rows [list [list tt_27c nfet 0.25 $worst]]] {
        lassign $result - - - region quantity - - - verdict
        list $region $quantity $verdict
    }
}

# --- the error measure

test gate-ratio-known {the larger ratio less one, signed by the model's side} -body {
    list [::andelay::check::ratio_error 2.0 1.0] [::andelay::check::ratio_error 1.0 2.0] \
        [format %.3f [::andelay::check::ratio_error 1.1 1.0]] [format %.3f [::andelay::check::ratio_error 1.0 1.1]]
} -result {1.0 -1.0 0.100 -0.100}

test gate-ratio-garbled {a value that is no number fails} -body {
    ::andelay::check::ratio_error 1.0 x
} -returnCodes error -result {not a positive number: 'x'}

test gate-ratio-zero {a zero from ngspice fails} -body {
    ::andelay::check::ratio_error 1.0 0
} -returnCodes error -result {not a positive number: '0'}

# --- each limit, a case just inside and just past it on both sides

dict for {region quantities} $::andelay::check::gate_limits {
    dict for {quantity limit} $quantities {
        set inside [expr {$limit - 0.001}]
        set past [expr {$limit + 0.001}]
        set key [expr {$region eq "cgg" ? "point:cap_swing0" : $region}]
        set where [expr {$region eq "cgg" ? [list {1.0 0 0} cgg] : [list {1.0 1.0 0}]}]
        test gate-limit-$region-$quantity "$region $quantity passes at [expr {100 * $inside}] % and misses at [expr {100 * $past}] % both ways" -body {
            lmap error [list $inside -$inside $past -$past] {
                lindex [verdicts [dict create [list $key $quantity] [list $error {*}$where]]] 0 2
            }
        } -result {pass pass MISS MISS}
    }
}

test gate-limit-unknown {a region with no limit fails} -body {
    ::andelay::check::gate_limit moderate id
} -returnCodes error -result {no gate limit for id in region 'moderate'}

test gate-factor-two {a factor of 2 either way misses in every region} -body {
    set found {}
    foreach region {saturation triode weak} {
        foreach ratio {2.0 0.5} {
            set worst [::andelay::check::gate_errors $row 27 [synthetic $row $region $ratio] {} {} nfet 0.25]
            lappend found [lindex [lsearch -inline -index 0 [verdicts [dict filter $worst key [list $region id]]] $region] 2]
        }
    }
    set found
} -result {MISS MISS MISS MISS MISS MISS}

# --- known answers from synthetic grids

test gate-synthetic-clean {a grid that the model drew itself has no error in any region} -body {
    set worst [::andelay::check::gate_errors $row 27 [synthetic $row] {} {} nfet 0.25]
    list [lsort [dict keys $worst]] [expr {[::tcl::mathfunc::max 0 {*}[lmap {key value} $worst {expr {abs([lindex $value 0])}}]] < 1e-6}]
} -result {{{saturation gm} {saturation id} {triode gm} {triode id} {weak gm} {weak id}} 1}

test gate-synthetic-region {ngspice 16 % below the model in saturation misses there alone} -body {
    set worst [::andelay::check::gate_errors $row 27 [synthetic $row saturation 1.16] {} {} nfet 0.25]
    list [format %.3f [lindex [dict get $worst {saturation id}] 0]] [lsort [verdicts $worst]]
} -result {0.160 {{saturation gm pass} {saturation id MISS} {triode gm pass} {triode id pass} {weak gm pass} {weak id pass}}}

# --- the worst pick, unequal values in both orders

test gate-larger-first {the larger magnitude wins when it comes first} -body {
    ::andelay::check::larger [list -0.3 a] [list 0.1 b]
} -result {-0.3 a}

test gate-larger-last {the larger magnitude wins when it comes last} -body {
    ::andelay::check::larger [list 0.1 b] [list -0.3 a]
} -result {-0.3 a}

test gate-larger-tie {of equal magnitudes the first stays} -body {
    ::andelay::check::larger [list 0.2 a] [list -0.2 b]
} -result {0.2 a}

# the largest miss per pending key over the corners, which check-model reports
set miss_rows {
    {ss_0c nfet 0.5 weak id -0.56 {0.75 0.6 1.0} 0.5 MISS}
    {tt_0c nfet 0.5 weak id -0.70 {0.7 0.6 1.0} 0.5 MISS}
    {tt_0c nfet 0.5 weak gm -0.30 {0.7 0.6 1.0} 0.5 pass}
    {ff_0c pfet 1 saturation id 0.225 {1.3 0.2 1.0} 0.15 MISS}
}
test gate-worst-miss-last {the larger miss of a key wins when it comes last} -body {
    set keys [::andelay::check::worst_misses $miss_rows]
    list [lsort [dict keys $keys]] [lrange [dict get $keys andelay:gate_nfet_0.5_weak] 0 2]
} -result {{andelay:gate_nfet_0.5_weak andelay:gate_pfet_1_saturation} {-0.70 id tt_0c}}

test gate-worst-miss-first {the larger miss of a key wins when it comes first} -body {
    set keys [::andelay::check::worst_misses [lreverse $miss_rows]]
    lrange [dict get $keys andelay:gate_nfet_0.5_weak] 0 2
} -result {-0.70 id tt_0c}

test gate-worst-miss-pass {a passing row of larger error is no miss} -body {
    dict keys [::andelay::check::worst_misses {{tt_0c nfet 1 triode gm -0.9 {1.8 0.025 0} 0.5 pass}}]
} -result {}

# two saturation points, 5 % and -8 %, in both orders
proc two_points {first second} {
    set grid {vgs {} vds {} vsb {} id {} gm {}}
    foreach vgs {1.2 1.4} ratio [list $first $second] {
        set id [::andelay::model::drain_current $::row 27 $vgs 1.8 0]
        set gm [::andelay::model::transconductance $::row 27 $vgs 1.8 0]
        foreach name {vgs vds vsb id gm} value [list $vgs 1.8 0 [expr {$id / $ratio}] [expr {$gm / $ratio}]] {
            dict lappend grid $name $value
        }
    }
    return $grid
}

test gate-worst-first {the worst point of a region when it comes first} -body {
    lassign [dict get [::andelay::check::gate_errors $row 27 [two_points 0.925 1.05] {} {} nfet 0.25] {saturation id}] error where
    list [format %.3f $error] $where
} -result {-0.081 {1.200 1.800 0.00}}

test gate-worst-last {the worst point of a region when it comes last} -body {
    lassign [dict get [::andelay::check::gate_errors $row 27 [two_points 1.05 0.925] {} {} nfet 0.25] {saturation id}] error where
    list [format %.3f $error] $where
} -result {-0.081 {1.400 1.800 0.00}}

test gate-rows-misses-first {misses come before passes whatever the order of the regions} -body {
    lmap result [::andelay::check::gate_rows [list [list tt_27c nfet 0.25 \
        [dict create {saturation id} {0.01 {1 1 0}} {triode id} {0.4 {1 0.1 0}} {weak id} {0.1 {0.6 1 0}}]]]] {
        lindex $result 3
    }
} -result {triode saturation weak}

test gate-ngspice-not-positive {a current from ngspice that is not positive fails} -body {
    set grid [two_points 1.0 1.0]
    dict set grid id [list 1e-4 -1e-9]
    ::andelay::check::gate_errors $row 27 $grid {} {} nfet 0.25
} -returnCodes error -result {ngspice id is not positive at Vgs Vds Vsb = 1.400 1.800 0.00: -1e-9}

# --- the recorded runs

# the sizes of the cell that tests/fixtures/gate was recorded on, before make size
set recorded_sizes {pair_length 0.25 load_length 0.35 cap_length 1 cap_n_fingers 8 cap_p_fingers 0}

proc levels {} {
    ::andelay::spice::figures [::andelay::spice::slurp [fixture levels.txt]] $::andelay::gate::level_names
}

test gate-levels {the delay cell's levels and its points at tt_27c} -body {
    set points [::andelay::gate::cell_points [levels] 1.8 $recorded_sizes]
    list [llength $points] [lmap value [lrange [lindex $points 0] 0 5] {
        expr {[string is double $value] ? [format %.3f $value] : $value}
    }] [lindex $points end 0] [lindex $points end 6]
} -result {14 {pair_balance nfet 0.25 0.815 0.815 0.093} cap_swing6 cgg}

proc recorded {type {folder ""}} {
    if {$folder eq ""} { set folder [fixture $type] }
    set points [::andelay::gate::cell_points [levels] 1.8 $::recorded_sizes]
    with_coarse {
        ::andelay::gate::read_run $type tt_27c $points $folder \
            [::andelay::spice::slurp [file join $folder run.txt]]
    }
}

test gate-recorded-nfet {the nfet run: 171 grid points per length and every nfet point} -body {
    set run [recorded nfet]
    set grid [dict get $run grid 0.25]
    list [llength [dict get $grid id]] [lsort [dict keys [dict get $run points]]] \
        [format %.3e [dict get $run points pair_balance id]]
} -result {513 {cap_swing0 cap_swing1 cap_swing2 cap_swing3 cap_swing4 cap_swing5 cap_swing6 pair_balance pair_switch} 1.750e-05}

test gate-recorded-pfet {the pfet run reads as magnitudes} -body {
    set run [recorded pfet]
    set grid [dict get $run grid 0.35]
    list [expr {[::tcl::mathfunc::min {*}[dict get $grid vgs]] >= 0}] [expr {[::tcl::mathfunc::max {*}[dict get $grid id]] > 0}] \
        [lsort [dict keys [dict get $run points]]]
} -result {1 1 {diode_balance diode_full gated_balance gated_high gated_low}}

proc copy_run {type name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [fixture $type] $folder
    return $folder
}

test gate-recorded-missing {a run without one of its tables fails} -body {
    set folder [copy_run nfet missing]
    file delete [file join $folder high_1.txt]
    recorded nfet $folder
} -returnCodes error -match glob -result {ngspice wrote no table */high_1.txt}

test gate-recorded-truncated {a table cut short fails} -body {
    set folder [copy_run nfet truncated]
    set path [file join $folder low_2.txt]
    set lines [split [string trim [::andelay::spice::slurp $path]] \n]
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-5] \n]
    close $channel
    recorded nfet $folder
} -returnCodes error -match glob -result {table */low_2.txt has 52 rows, not 57}

test gate-recorded-garbled {a table with text for a number fails} -body {
    set folder [copy_run nfet garbled]
    set path [file join $folder high_0.txt]
    set text [::andelay::spice::slurp $path]
    set channel [open $path w]
    puts -nonewline $channel [regsub {(\n\s*\S+\s+\S+\s+)\S+} $text {\1nan(x)}]
    close $channel
    recorded nfet $folder
} -returnCodes error -match glob -result {table */high_0.txt: row 1 has no number in *}

test gate-recorded-log-cut {a log cut before the last point fails} -body {
    set folder [copy_run nfet cut]
    set path [file join $folder run.txt]
    set text [::andelay::spice::slurp $path]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [string first "p9_cgg" $text]-1]
    close $channel
    recorded nfet $folder
} -returnCodes error -result {figure p9_cgg is missing from the output}

# --- decks and keys

test gate-deck-nokit {a wrong kit name fails before any run} -body {
    ::andelay::gate::deck nfet tt_27c {} nokit
} -returnCodes error -match glob -result {kit 'nokit' has no model library under PDK_ROOT *}

test gate-deck-length {a point at a length that was not characterised fails} -body {
    ::andelay::gate::deck nfet tt_27c {{odd nfet 0.3 1.0 1.0 0 current}}
} -returnCodes error -result {point odd: nfet has no characterised length 0.3}

test gate-deck-grid {the grid starts at Vgs 0 in 50 mV steps and holds Vds 25 mV and 50 mV} -body {
    set deck [::andelay::gate::deck nfet tt_27c {}]
    list [regexp -all {dc vgs 0 1.8 0.05 vds 0 0.05 0.025} $deck] [regexp -all {dc vgs 0 1.8 0.05 vds 0.1 1.8 0.1} $deck] \
        [regexp -all {alter vsb dc=} $deck] [regexp -all {set num_threads=1} $deck]
} -result {3 3 3 1}

test gate-keys {pending keys of the grid regions and the points} -body {
    list [::andelay::check::gate_key nfet 0.25 triode] [::andelay::check::gate_key nfet 1 point:cap_swing3] \
        [::andelay::check::gate_key nfet 0.25 point:pair_switch] [::andelay::check::gate_key pfet 1 point:pcap_swing2]
} -result {andelay:gate_nfet_0.25_triode andelay:gate_nfet_1_cgg_swing andelay:gate_nfet_0.25_point_pair_switch andelay:gate_pfet_1_pcap_swing}

test gate-points-pfet-caps {pfet load capacitors are judged over the swing with the gate below vdd} -body {
    set points [::andelay::gate::cell_points [levels] 1.8 \
        {pair_length 1 load_length 0.35 cap_length 1 cap_n_fingers 0 cap_p_fingers 2}]
    set caps [lsearch -all -inline -glob -index 0 $points pcap_swing*]
    list [llength $caps] [lindex $caps 0 1] [format %.3f [lindex $caps 0 3]] [lindex $caps 0 6] \
        [llength [lsearch -all -inline -glob -index 0 $points cap_swing*]]
} -result {7 pfet 1.164 cgg 0}

# --- the command refuses bad fit tables before it runs anything

proc check_model {fits args} {
    set status [catch {exec tclsh [file join $::root bin andelay] check-model -corners tt_27c -fits $fits \
        -dir [file join $::scratch runs] -out [file join $::scratch out] {*}$args} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code [lindex [split [string trim $output] \n] 0]]
}

proc fits_with {name} {
    set folder [file join $::scratch fits-$name]
    file delete -force $folder
    file copy [file join $::root data fits] $folder
    file copy -force [case $name] [file join $folder nfet_L0.25.csv]
    return $folder
}

test gate-fits-no-column {a fit table without a column fails} -body {
    check_model [fits_with fit_no_column.csv]
} -match glob -result {2 {andelay: fit table * has no column gamma_n}}

test gate-fits-no-corner {a fit table without the corner fails} -body {
    check_model [fits_with fit_one_corner.csv]
} -match glob -result {2 {andelay: * tt_27c*}}

test gate-kit-nokit {a wrong kit name fails the command} -body {
    check_model [file join $root data fits] -kit nokit
} -match glob -result {2 {andelay: kit 'nokit' has no model library*}}

# --- the refusal that sizing calls

proc verdict_file {table name} {
    set points [::andelay::gate::cell_points [levels] 1.8 $::recorded_sizes]
    set run [recorded nfet]
    set fit [::andelay::fit::row [::andelay::fit::read_table $table] tt_27c]
    set worst [::andelay::check::gate_errors $fit 27 [dict get $run grid 0.25] [dict get $run points] $points nfet 0.25]
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [::andelay::check::gate_table [::andelay::check::gate_rows [list [list tt_27c nfet 0.25 $worst]]]]
    close $channel
    return $path
}

test gate-query-pass {the committed table passes the pair in saturation at tt_27c} -body {
    ::andelay::check::gate_query [verdict_file [file join $root data fits nfet_L0.25.csv] committed.csv] \
        nfet 0.25 tt_27c saturation
} -result ok

test gate-query-refusal {a table with beta doubled is refused, naming device, corner and region} -body {
    ::andelay::check::gate_query [verdict_file [case gate_fit_patched.csv] patched.csv] nfet 0.25 tt_27c saturation
} -returnCodes error -match glob -result {gate: nfet L=0.25 misses in saturation, asked at tt_27c: id error +* at tt_27c, Vgs * Vds * Vsb *, limit 15 %}

test gate-query-any-corner {a region that misses at one corner is refused at a corner where it passed} -body {
    ::andelay::check::gate_query [case gate_weak_tt_0c.csv] nfet 0.5 tt_85c weak
} -returnCodes error -result {gate: nfet L=0.5 misses in weak, asked at tt_85c: id error -69.7 % at tt_0c, Vgs 0.700 Vds 0.600 Vsb 1.00, limit 50 %}

test gate-query-other-region {a miss of one region does not refuse another region of the device} -body {
    ::andelay::check::gate_query [case gate_weak_tt_0c.csv] nfet 0.5 tt_85c saturation
} -result ok

test gate-query-verdict-garbled {a verdict that is neither pass nor MISS fails} -body {
    set path [file join $scratch verdict_garbled.csv]
    set channel [open $path w]
    puts $channel "# title\ncorner,type\ntt_27c,nfet,0.25,saturation,id,0.01,1.2,1.2,0.0,0.15,maybe"
    close $channel
    ::andelay::check::gate_query $path nfet 0.25 tt_27c saturation
} -returnCodes error -match glob -result {gate verdicts *: verdict 'maybe' in *}

test gate-query-missing {no verdict file fails} -body {
    ::andelay::check::gate_query [file join $scratch none.csv] nfet 0.25 tt_27c saturation
} -returnCodes error -match glob -result {gate verdicts * are missing}

test gate-query-unknown {a device that the gate never judged is refused} -body {
    ::andelay::check::gate_query [verdict_file [file join $root data fits nfet_L0.25.csv] committed.csv] \
        nfet 0.25 ss_0c saturation
} -returnCodes error -result {gate: no verdict for nfet L=0.25 at ss_0c in saturation}

test gate-query-garbled {a verdict file with a short row fails} -body {
    set path [file join $scratch garbled.csv]
    set channel [open $path w]
    puts $channel "# title\ncorner,type\ntt_27c,nfet,0.25,saturation"
    close $channel
    ::andelay::check::gate_query $path nfet 0.25 tt_27c saturation
} -returnCodes error -match glob -result {gate verdicts *: bad row 'tt_27c,nfet,0.25,saturation'}

# --- second method: Id and gm by hand from the table, the model, and ngspice's own @m[id] and @m[gm]

# one finger at a saturation bias: magnitudes vgs vds, nfet 2/0.25 and pfet 3/0.35
set second_bias {nfet {length 0.25 vgs 1.2 vds 1.2} pfet {length 0.35 vgs 1.6 vds 1.2}}

proc ngspice_point {type} {
    dict with ::second_bias $type {}
    set model [::andelay::characterise::model $type]
    set corner [::andelay::spice::corner tt_27c]
    set width [dict get [::andelay::characterise::device $type] width]
    set lines [list "* second method $type" [::andelay::spice::header $corner]]
    lappend lines {*}[::andelay::characterise::sources $type $vgs $vds] \
        "vid d d1 0" [::andelay::characterise::finger x1 d1 g b $type $width $length] \
        .control {set num_threads=1} op "let sid = @m.x1.m$model\[id\]" "let sgm = @m.x1.m$model\[gm\]" \
        "let iam = i(vid)" "print sid sgm iam" .endc .end
    set log [::andelay::spice::run [join $lines \n] [file join $::scratch second_$type]]
    return [::andelay::spice::figures $log {sid sgm iam}]
}

# strong saturation by hand, the softplus of an overdrive of 0.48 V (nfet) and 0.64 V (pfet) being the
# overdrive itself to 0.1 %:
# Id = beta (1 + lambda Vds) Vov^2 / (2 (1 + theta Vov)), gm = beta (1 + lambda Vds) Vov (2 + theta Vov) / (2 (1 + theta Vov)^2)
proc by_hand {row vgs vds} {
    dict with row {}
    set overdrive [expr {$vgs - ($vt0 - $eta * $vds)}]
    set scale [expr {1.0 + $lambda * $vds}]
    list [expr {$beta * $scale * $overdrive ** 2 / (2.0 * (1.0 + $theta * $overdrive))}] \
        [expr {$beta * $scale * $overdrive * (2.0 + $theta * $overdrive) / (2.0 * (1.0 + $theta * $overdrive) ** 2)}]
}

foreach type {nfet pfet} {
    test gate-second-method-$type "$type at tt_27c: hand within 1 % of the model, the model within the saturation limits of ngspice's @m\[id\] and @m\[gm\], and the drain current's sense on its ammeter" -body {
        dict with second_bias $type {}
        set fit [::andelay::fit::row [::andelay::fit::read_table \
            [file join $root data fits [::andelay::fit::table_name $type $length]]] tt_27c]
        lassign [by_hand $fit $vgs $vds] hand_id hand_gm
        set model_id [::andelay::model::drain_current $fit 27 $vgs $vds 0]
        set model_gm [::andelay::model::transconductance $fit 27 $vgs $vds 0]
        set spice [ngspice_point $type]
        set sign [::andelay::characterise::sign $type]
        list [expr {abs($hand_id / $model_id - 1) < 0.01}] [expr {abs($hand_gm / $model_gm - 1) < 0.01}] \
            [expr {$sign * [dict get $spice iam] > 0 && abs(abs([dict get $spice iam]) / [dict get $spice sid] - 1) < 1e-3}] \
            [expr {abs([::andelay::check::ratio_error $model_id [expr {abs([dict get $spice sid])}]]) <= 0.15}] \
            [expr {abs([::andelay::check::ratio_error $model_gm [dict get $spice sgm]]) <= 0.25}]
    } -result {1 1 1 1 1}
}

file delete -force $scratch
cleanupTests
