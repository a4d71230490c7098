package require Tcl 8.6
package require math::fourier
package require math::statistics
package require andelay::noise
package require andelay::jitter::ring

namespace eval ::andelay::jitter {
    # FFT of the record: samples, and how far the peak's power must stand over the median bin
    variable fft_length 32768
    variable peak_ratio 1e3

    # the second measurement, from the phase of the fundamental, must come this close to the
    # zero-crossing sigma; the accumulated error's variance over 1 to accumulated_periods periods
    # is printed only, because the bias cell's slow noise correlates neighbouring periods
    variable second_limit 0.2
    variable accumulated_periods 8

    # the least part of the holds in which the probe source must change, in every one of the
    # record's parts
    variable probe_changes 0.995
    variable probe_parts 10
}

# the zero crossings of a record's values in one sense, each the root of the cubic through the
# two samples on either side of the sign change, or through those there are at the record's ends.
# The line through the nearest two alone put 0.65 ps of spread into the noiseless record at
# sf 0 C, where the cubic leaves 0.12 ps (make jitter-floor)
proc ::andelay::jitter::cubic_crossings {times values {sense rise}} {
    set found {}
    set count [llength $values]
    for {set index 1} {$index < $count} {incr index} {
        set before [lindex $values $index-1]
        set after [lindex $values $index]
        if {$sense eq "rise" ? !($before < 0 && $after >= 0) : !($before > 0 && $after <= 0)} continue
        set first [expr {max($index - 2, 0)}]
        set last [expr {min($index + 1, $count - 1)}]
        set origin [lindex $times $index-1]
        set xs [lmap t [lrange $times $first $last] {expr {$t - $origin}}]
        lappend found [expr {$origin + [root_between $xs [lrange $values $first $last] 0.0 \
            [expr {[lindex $times $index] - $origin}]]}]
    }
    return $found
}

# the root in [low, high] of the polynomial through the points, by bisection; the ends differ in sign
proc ::andelay::jitter::root_between {xs ys low high} {
    set at_low [lagrange $xs $ys $low]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [lagrange $xs $ys $middle]
        if {($value < 0) == ($at_low < 0)} {
            set low $middle
            set at_low $value
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::andelay::jitter::lagrange {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} { set term [expr {$term * ($x - $xj) / ($xi - $xj)}] }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# the rising zero crossings of a record of outp - outn, the first `periods` + 1 of them; fewer fails
proc ::andelay::jitter::rising_crossings {record periods} {
    set found [cubic_crossings [dict get $record time] [dict get $record d]]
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
        error [expr {$sigma / sqrt(2.0 * ($count - 1))}] intervals $intervals \
        lag [::math::statistics::corr [lrange $intervals 0 end-1] [lrange $intervals 1 end]]]
}

# several runs' sigmas pooled: the root of the mean of their variances, each of the same number of
# intervals, with its standard error over all of them
proc ::andelay::jitter::pooled_sigma {runs} {
    if {![llength $runs]} { fail "no run to pool" }
    set variance 0.0
    set degrees 0
    foreach run $runs {
        set count [llength [dict get $run intervals]]
        set variance [expr {$variance + ($count - 1) * [dict get $run sigma] ** 2}]
        incr degrees [expr {$count - 1}]
    }
    set sigma [expr {sqrt($variance / $degrees)}]
    return [dict create sigma $sigma error [expr {$sigma / sqrt(2.0 * $degrees)}] runs [llength $runs]]
}

# the variance of the time over k periods against k for k = 1 to accumulated_periods; its slope
# is the variance that each period adds where neighbouring periods are independent. The slope is
# printed and judges nothing, so one at or under zero is returned too, with no sigma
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
    return [dict create slope $slope sigma [expr {$slope > 0 ? sqrt($slope) : ""}] variances [dict values $points] \
        intercept [lindex $fit 0]]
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

# the probe's record checked: in every part of `probe_parts` of the record its value changes in
# at least `probe_changes` of the holds, because every trrandom source stops for good when
# ngspice drops one of its breakpoints, and a stop late in the record must not pass
proc ::andelay::jitter::check_probe {times values hold} {
    variable probe_changes
    variable probe_parts
    set start [lindex $times 0]
    set span [expr {([lindex $times end] - $start) / $probe_parts}]
    if {!($span > 0)} { fail "the record spans no time" }
    # the times rise, so each part is one run of samples from the first index of its own
    set firsts [list 0]
    set index 0
    foreach t $times {
        while {[llength $firsts] < $probe_parts && $t >= $start + [llength $firsts] * $span} { lappend firsts $index }
        incr index
    }
    while {[llength $firsts] < $probe_parts} { lappend firsts [llength $times] }
    lappend firsts [llength $times]
    set changes [lmap first [lrange $firsts 0 end-1] next [lrange $firsts 1 end] {
        ::andelay::noise::changes [lrange $values $first $next-1]
    }]
    set holds [expr {$span / $hold}]
    set part 0
    foreach count $changes {
        incr part
        if {$count < $probe_changes * $holds} {
            fail [format "the sources changed %d times in part %d of %d of the record, which holds %.0f holds" \
                $count $part $probe_parts $holds]
        }
    }
    return $changes
}

# the second measurement against the zero-crossing sigma
proc ::andelay::jitter::judge_second {name sigma second} {
    variable second_limit
    if {!(abs($second / $sigma - 1.0) <= $second_limit)} {
        fail [format "%s: the phase of the fundamental gives %.3f ps against %.3f ps from the crossings, past %.0f %%" \
            $name [expr {$second * 1e12}] [expr {$sigma * 1e12}] [expr {100.0 * $second_limit}]]
    }
}

package provide andelay::jitter::record 0.1
