package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::characterise
package require andelay::fit
package require andelay::check

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
proc case {name} { file join $::here cases $name }
proc fixture {args} { file join $::here fixtures {*}$args }
set scratch [file join [temporaryDirectory] andelay-fit-[pid]]

# synthetic sweeps from the hand model, on the grid and in the form read_run returns
proc synthetic {truth celsius vdd} {
    set run {}
    foreach {name vds} [list linear $::andelay::characterise::vds_linear saturation $vdd] {
        set sweep {vgs {} vds {} vsb {} id1 {}}
        foreach vsb $::andelay::characterise::vsb_values {
            for {set index 0} {$index <= round($vdd / 0.01)} {incr index} {
                set vgs [expr {$index * 0.01}]
                dict lappend sweep vgs $vgs
                dict lappend sweep vds $vds
                dict lappend sweep vsb $vsb
                # the kit's leakage floor at Vgs = 0
                dict lappend sweep id1 [expr {[::andelay::model::drain_current $truth $celsius $vgs $vds $vsb] + 2e-12}]
            }
        }
        dict set run $name $sweep
    }
    set sweep {vgs {} vds {} vsb {} id1 {}}
    foreach vgs [::andelay::characterise::family_values] {
        for {set index 0} {$index <= round($vdd / 0.02)} {incr index} {
            set vds [expr {$index * 0.02}]
            dict lappend sweep vgs $vgs
            dict lappend sweep vds $vds
            dict lappend sweep vsb 0
            dict lappend sweep id1 [::andelay::model::drain_current $truth $celsius $vgs $vds 0]
        }
    }
    dict set run output $sweep
    return $run
}

# recovery tolerances: vt0 in volts and eta in V/V, the rest relative
set tolerance {vt0 0.002 beta 0.01 lambda 0.01 theta 0.02 n 0.01 gamma 0.02 phi2 0.05 eta 0.002 m 0.02}
set absolute {vt0 eta}

proc misses {fit truth} {
    set found {}
    dict for {name limit} $::tolerance {
        set error [expr {[dict get $fit $name] - [dict get $truth $name]}]
        if {$name ni $::absolute} { set error [expr {$error / [dict get $truth $name]}] }
        if {abs($error) > $limit} { lappend found $name }
    }
    return $found
}

set nfet_like {vt0 0.72 beta 3.5e-3 lambda 0.04 theta 2.0 n 1.5 gamma 0.36 phi2 0.49 eta 0.013 m 1.15}
set pfet_like {vt0 0.95 beta 7.1e-4 lambda 0.1 theta 0.7 n 1.94 gamma 0.47 phi2 0.71 eta 0.002 m 1.03}

foreach {name truth celsius} [list nfet-27 $nfet_like 27 pfet-0 $pfet_like 0 nfet-85 $nfet_like 85] {
    test fit-recover-$name "every parameter recovered from hand-model curves ($name)" -body {
        misses [::andelay::fit::device [synthetic $truth $celsius 1.8] 1 $celsius 1.8 0.05] $truth
    } -result {}
}

# curves drawn with one parameter just past its tolerance, judged against the unshifted truth
dict for {name limit} $tolerance {
    test fit-past-$name "a curve with $name just past its tolerance misses" -body {
        set shifted $nfet_like
        if {$name in $absolute} {
            dict set shifted $name [expr {[dict get $nfet_like $name] + 1.2 * $limit}]
        } else {
            dict set shifted $name [expr {[dict get $nfet_like $name] * (1.0 + 1.2 * $limit)}]
        }
        misses [::andelay::fit::device [synthetic $shifted 27 1.8] 1 27 1.8 0.05] $nfet_like
    } -result $name
}

test fit-errors-small {the square-law and body errors of hand-model curves are near zero} -body {
    set fit [::andelay::fit::device [synthetic $nfet_like 27 1.8] 1 27 1.8 0.05]
    list [expr {abs([dict get $fit err_sat]) < 1e-4}] [expr {abs([dict get $fit err_body]) < 1e-4}]
} -result {1 1}

# worst picks, unequal values in both orders
test worst-first {the largest magnitude is picked when it comes first} -body {
    ::andelay::fit::worst {-0.3 0.1 0.2}
} -result {-0.3 0}

test worst-last {the largest magnitude is picked when it comes last} -body {
    ::andelay::fit::worst {0.1 0.2 -0.3}
} -result {-0.3 2}

test worst-empty {no values fail} -body {
    ::andelay::fit::worst {}
} -returnCodes error -result {no values to pick the worst of}

test worst-garbled {a value that is no number fails} -body {
    ::andelay::fit::worst {0.1 x}
} -returnCodes error -result {not a number: 'x'}

# sqrt(Id) with two straight pieces; the tangent of the steeper one sets the threshold
proc two_slopes {first second} {
    set vgs {}
    set id {}
    set root 0.0
    for {set index 0} {$index <= 20} {incr index} {
        set gate [expr {0.5 + 0.05 * $index}]
        if {$index > 0} { set root [expr {$root + 0.05 * ($index <= 10 ? $first : $second)}] }
        lappend vgs $gate
        lappend id [expr {$root * $root}]
    }
    return [list $vgs $id]
}

test tangent-steep-first {the steeper piece first sets the threshold} -body {
    format %.3f [::andelay::fit::tangent_threshold {*}[two_slopes 0.02 0.01]]
} -result 0.500

test tangent-steep-last {the steeper piece last sets the threshold} -body {
    format %.3f [::andelay::fit::tangent_threshold {*}[two_slopes 0.01 0.02]]
} -result 0.750

test tangent-flat {a sweep whose sqrt(Id) never rises fails} -body {
    ::andelay::fit::tangent_threshold {0 0.1 0.2 0.3} {1e-12 1e-12 1e-12 1e-12}
} -returnCodes error -result {sqrt(Id) never rises}

test linear-threshold-greatest {the threshold at low Vds comes from the greatest gm, first or last} -body {
    set gates {0.4 0.5 0.6 0.7 0.8 0.9}
    list [format %.3f [::andelay::fit::linear_threshold $gates {0 0 2e-6 5e-6 6e-6 7e-6} 0.05]] \
        [format %.3f [::andelay::fit::linear_threshold $gates {0 0 1e-6 2e-6 3e-6 6e-6} 0.05]]
} -result {0.495 0.625}

test saturation-few-points {too few points above threshold fail} -body {
    ::andelay::fit::saturation {0 0.5 1.0 1.5 1.6 1.7} {0 1e-9 1e-6 4e-6 5e-6 6e-6} 1.5 27
} -returnCodes error -match glob -result {only * points above *}

test slope-factor-empty {no points below threshold fail} -body {
    ::andelay::fit::slope_factor {0.6 0.7 0.8} {1e-6 2e-6 3e-6} 0.5 27
} -returnCodes error -match glob -result {only 0 points below threshold*}

# tables written by ngspice
set names {v-sweep v(g) i(vid1)}
test columns-truncated {a table with rows missing fails} -body {
    ::andelay::spice::columns [case table_truncated.txt] $names 3
} -returnCodes error -match glob -result {*has 2 rows, not 3}

test columns-garbled {a table with a word for a number fails} -body {
    ::andelay::spice::columns [case table_garbled.txt] $names 3
} -returnCodes error -match glob -result {*row 3 has no number in i(vid1): 'nan'}

test columns-short-row {a row with a field missing fails} -body {
    ::andelay::spice::columns [case table_short_row.txt] $names 3
} -returnCodes error -match glob -result {*row 2 has 2 fields, not 3}

test columns-header {a table of other vectors fails} -body {
    ::andelay::spice::columns [case table_header.txt] $names 3
} -returnCodes error -match glob -result {*header is 'v-sweep v(g) i(vid2)'*}

test columns-missing {a table ngspice never wrote fails} -body {
    ::andelay::spice::columns [case no_such_table.txt] $names 3
} -returnCodes error -match glob -result {ngspice wrote no table*}

# recorded runs at tt_27c with the coarse steps they were recorded with
namespace eval ::coarse {}
proc with_coarse {script} {
    set saved {}
    foreach name {vgs_step vds_step samples mismatch_step} {
        dict set saved $name [set ::andelay::characterise::$name]
    }
    source [case coarse_sweeps.tcl]
    set status [catch {uplevel 1 $script} result options]
    dict for {name value} $saved { set ::andelay::characterise::$name $value }
    return -options $options $result
}

proc recorded {type {log ""}} {
    set folder [fixture characterise $type]
    if {$log eq ""} { set log [file join $folder run.txt] }
    ::andelay::characterise::read_run $type tt_27c $folder [::andelay::spice::slurp $log]
}

test recorded-read {a recorded nfet run reads with every figure and sweep} -body {
    with_coarse {
        set run [recorded nfet]
        list [llength [dict get $run saturation vgs]] [llength [dict get $run output id4]] \
            [format %.4f [dict get $run figures vth1]]
    }
} -result {305 133 0.6821}

test recorded-log-truncated {a run log cut before the last noise figure fails} -body {
    with_coarse { recorded nfet [case characterise_log_truncated.txt] }
} -returnCodes error -result {figure sid3 is missing from the output}

test recorded-table-missing {a run folder without one of its tables fails} -body {
    file mkdir $scratch/missing
    foreach name {run.txt linear.txt saturation.txt} {
        file copy -force [fixture characterise nfet $name] $scratch/missing
    }
    with_coarse {
        ::andelay::characterise::read_run nfet tt_27c $scratch/missing \
            [::andelay::spice::slurp [fixture characterise nfet run.txt]]
    }
} -returnCodes error -match glob -result {ngspice wrote no table*output.txt}

# the coarse recorded run against the committed fine fit
test recorded-fit {the fit of the coarse recorded runs lies near the committed tables} -body {
    with_coarse {
        set result {}
        foreach {type length} {nfet 0.25 pfet 0.35} {
            set fit [::andelay::fit::corner $type tt_27c [recorded $type]]
            set row [::andelay::fit::row [::andelay::fit::read_table \
                [file join $root data fits [::andelay::fit::table_name $type $length]]] tt_27c]
            lappend result [expr {abs([dict get $fit $length vt0] - [dict get $row vt0]) < 0.01}] \
                [::andelay::check::within [dict get $fit $length beta] [dict get $row beta] 0.05]
        }
        set result
    }
} -result {1 1 1 1}

# second method at one point: the fitted model against ngspice's own operating point. By hand,
# u = s ln(1 + exp(Vov / s)) with s = 2 n kT/q, Id = beta (1 + lambda Vds) u^2 / (2 (1 + theta u))
# in saturation, and gm = dId/du du/dVov with du/dVov = 1 / (1 + exp(-Vov / s))
proc hand_gm {row vgs vds celsius} {
    dict with row {
        set scale [expr {2.0 * $n * 1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
        set overdrive [expr {$vgs - ($vt0 - $eta * $vds)}]
        set u [expr {$scale * log(1.0 + exp($overdrive / $scale))}]
        set gain [expr {$beta * (1.0 + $lambda * $vds)}]
        return [expr {$gain * $u * (2.0 + $theta * $u) / (2.0 * (1.0 + $theta * $u) ** 2)
            / (1.0 + exp(-$overdrive / $scale))}]
    }
}

foreach {type length} {nfet 0.25 pfet 0.35} {
    test second-method-$type "model VT and hand gm of $type L=$length against @m\[vth\] and @m\[gm\]" -body {
        set row [::andelay::fit::row [::andelay::fit::read_table \
            [file join $root data fits [::andelay::fit::table_name $type $length]]] tt_27c]
        set bias [dict get $::andelay::characterise::bias $type]
        set vds [dict get $bias vds]
        set gm [hand_gm $row [dict get $bias vgs] $vds 27]
        set threshold [expr {[dict get $row vt0] - [dict get $row eta] * $vds}]
        list [expr {abs($threshold - [dict get $row vth_spice]) < 0.06}] \
            [::andelay::check::within $gm [dict get $row gm_spice] 0.1] \
            [::andelay::check::within [expr {$gm / 2}] [dict get $row gm_spice] 0.1] \
            [::andelay::check::within $gm [::andelay::model::transconductance $row 27 [dict get $bias vgs] $vds 0] 1e-4]
    } -result {1 1 0 1}
}

# the AC capacitances against the .op charges with the overlap added, and gamma_n by hand
test second-method-capacitance {AC cgg and cgd against @m[cgg] and @m[cgd] with overlap} -body {
    set result {}
    foreach type {nfet pfet} {
        set figures [::andelay::spice::figures [::andelay::spice::slurp [fixture characterise $type run.txt]] \
            {cgg1 cggop1 cgd1 cgdop1}]
        dict with figures {
            lappend result [::andelay::check::within $cgg1 $cggop1 0.05] [::andelay::check::within $cgd1 $cgdop1 0.2]
        }
    }
    set result
} -result {1 1 1 1}

test second-method-noise {gamma_n of the table equals sid^2 / (4 kT gm) of the recorded log} -body {
    with_coarse {
        set run [recorded nfet]
        set fit [::andelay::fit::corner nfet tt_27c $run]
        set sid [dict get $run figures sid1]
        set gm [dict get $run figures gm1]
        set hand [expr {$sid * $sid / (4.0 * 1.380649e-23 * 300.15 * $gm)}]
        ::andelay::check::within [dict get $fit 0.25 gamma_n] $hand 1e-6
    }
} -result 1

# mismatch: a synthetic sample with known shifts
proc mismatch_sample {count sigma_vt sigma_beta} {
    expr {srand(7)}
    set truth {vt0 0.6 beta 1e-3 lambda 0.05 theta 0.5 n 1.5 gamma 0.4 phi2 0.8 eta 0.01 m 1.1}
    set vgs {}
    for {set index 0} {$index <= 90} {incr index} { lappend vgs [expr {$index * 0.02}] }
    set currents {}
    set shifts {}
    set gains {}
    for {set sample 0} {$sample < $count} {incr sample} {
        # Box-Muller pairs from Tcl's seeded generator
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * acos(-1) * rand()}]
        set shift [expr {$sigma_vt * $radius * cos($angle)}]
        set gain [expr {$sigma_beta * $radius * sin($angle)}]
        set device [dict replace $truth vt0 [expr {0.6 + $shift}] beta [expr {1e-3 * (1.0 + $gain)}]]
        lappend currents [lmap gate $vgs {::andelay::model::drain_current $device 27 $gate 1.8 0}]
        lappend shifts $shift
        lappend gains $gain
    }
    return [list $vgs $currents [::math::statistics::stdev $shifts] [::math::statistics::stdev $gains]]
}

test mismatch-recover {sigma VT and sigma beta of a synthetic sample within 3 %} -body {
    lassign [mismatch_sample 60 0.005 0.01] vgs currents sigma_vt sigma_beta
    set fit [::andelay::fit::mismatch $vgs $currents]
    list [::andelay::check::within [dict get $fit sigma_vt] $sigma_vt 0.03] \
        [::andelay::check::within [dict get $fit sigma_beta] $sigma_beta 0.03] \
        [::andelay::check::within [dict get $fit sigma_vt] [expr {1.04 * $sigma_vt}] 0.03]
} -result {1 1 0}

test mismatch-small {a sample under ten fails} -body {
    ::andelay::fit::mismatch {0 1} {{0 1} {0 1}}
} -returnCodes error -result {a mismatch sample of 2 is too small}

test pelgrom-exact {A from pair sigmas against 1/sqrt(WL)} -body {
    # single sigmas A / sqrt(2 W L) with A = 5 mV um
    set areas {0.5 1 2 4}
    set sigmas [lmap area $areas {expr {0.005 / sqrt(2.0 * $area)}}]
    format %.6f [::andelay::fit::pelgrom $areas $sigmas]
} -result 0.005000

test recorded-mismatch {the recorded mismatch sample reads and fits} -body {
    with_coarse {
        set sample [::andelay::characterise::read_mismatch nfet [fixture characterise nfet]]
        set rows [::andelay::fit::mismatch_rows nfet $sample]
        list [llength $rows] [dict get [lindex $rows 0] samples] [expr {[dict get [lindex $rows 0] a_vt] > 0}]
    }
} -result {4 12 1}

# the committed A_VT against the kit's own vth0 mismatch slope, which is sigma(vth0) sqrt(WL)
proc kit_slope {type} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice \
        sky130_fd_pr__${type}_01v8__mismatch.corner.spice]
    regexp "sky130_fd_pr__${type}_01v8__vth0_slope=(\\S+)" [::andelay::spice::slurp $path] -> slope
    return $slope
}

test second-method-pelgrom {committed A_VT within 0.7 to 1.4 of sqrt(2) times the kit's vth0 slope} -body {
    set lines [lrange [split [string trim [::andelay::spice::slurp [file join $root data fits mismatch.csv]]] \n] 2 end]
    set result {}
    foreach type {nfet pfet} {
        set line [lsearch -inline $lines $type,*]
        set a_vt [lindex [split $line ,] 6]
        set ratio [expr {$a_vt / (sqrt(2.0) * [kit_slope $type])}]
        lappend result [expr {$ratio > 0.7 && $ratio < 1.4}]
    }
    set result
} -result {1 1}

# fit tables
test table-no-column {a fit table without gamma_n fails} -body {
    ::andelay::fit::read_table [case fit_no_column.csv]
} -returnCodes error -match glob -result {*has no column gamma_n}

test table-garbled {a fit table with a word for vt0 fails} -body {
    ::andelay::fit::read_table [case fit_garbled.csv]
} -returnCodes error -match glob -result {*vt0 is no number*}

test table-no-title {a fit table without its generator line fails} -body {
    ::andelay::fit::read_table [case fit_no_title.csv]
} -returnCodes error -match glob -result {*does not begin with the generator line}

test table-no-corner {a corner missing from a fit table fails} -body {
    ::andelay::fit::row [::andelay::fit::read_table [case fit_one_corner.csv]] ss_0c
} -returnCodes error -result {fit table has no corner ss_0c}

test table-missing {a missing fit table fails} -body {
    ::andelay::fit::read_table [case no_such_fit.csv]
} -returnCodes error -match glob -result {fit table * is missing}

test table-committed {every committed table holds all eleven corners} -body {
    set corners [lsort [dict keys [::andelay::spice::corners]]]
    set result {}
    foreach type {nfet pfet} {
        foreach length [dict get [::andelay::characterise::device $type] lengths] {
            set table [::andelay::fit::read_table \
                [file join $root data fits [::andelay::fit::table_name $type $length]]]
            lappend result [expr {[lsort [dict keys $table]] eq $corners}]
        }
    }
    lsort -unique $result
} -result 1

# the command
test characterise-nokit {a kit that is not installed fails before any run and writes nothing} -body {
    set out $scratch/nokit
    set status [catch {exec tclsh [file join $root bin andelay] characterise -kit nokit \
        -out $out -dir $scratch/nokit-runs} message]
    list $status [file exists $out] [string match "*kit 'nokit' has no model library*" $message]
} -result {1 0 1}

test characterise-corner {an unknown corner fails and writes nothing} -body {
    set out $scratch/corner
    set status [catch {exec tclsh [file join $root bin andelay] characterise -corners tt_27c,xx_9c \
        -out $out -dir $scratch/corner-runs} message]
    list $status [file exists $out] [string match "*unknown corner 'xx_9c'*" $message]
} -result {1 0 1}

test characterise-ngspice-error {a length the kit has no bin for fails with ngspice's message} -body {
    set saved $::andelay::characterise::devices
    set ::andelay::characterise::devices {nfet {width 2 lengths {0.01}}}
    set status [catch {::andelay::characterise::run tt_27c nfet $scratch/bin} message]
    set ::andelay::characterise::devices $saved
    list $status [string match "ngspice*$scratch/bin/tt_27c_nfet/deck.sp*" $message]
} -result {1 1}

# Tcl's string is double takes inf and nan, which no table holds
test table-infinite {a fit table with inf for a number fails, as does a C-V table} -body {
    set text [::andelay::spice::slurp [file join $here .. data fits nfet_L1.csv]]
    regsub -line {^(tt_0c,tt,0,)[^,]*} $text {\1inf} text
    set channel [open [file join $scratch infinite.csv] w]
    puts -nonewline $channel $text
    close $channel
    set cv [::andelay::spice::slurp [file join $here .. data fits cv_nfet_L1.csv]]
    regsub -line {^(tt_0c,cgg,)[^,]*} $cv {\1nan} cv
    set channel [open [file join $scratch infinite_cv.csv] w]
    puts -nonewline $channel $cv
    close $channel
    list [catch {::andelay::fit::read_table [file join $scratch infinite.csv]} message] $message \
        [catch {::andelay::fit::read_cv [file join $scratch infinite_cv.csv]} message] [string match "*'nan' is no capacitance*" $message]
} -match glob -result {1 {fit table *: vt0 is no number in 'tt_0c,tt,0,inf,*} 1 1}

file delete -force $scratch
cleanupTests
