package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::size
package require andelay::ring
package require andelay::jitter

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
proc case {name} { file join $::here cases $name }
proc fixture {name} { file join $::here fixtures $name }
set scratch [file join [temporaryDirectory] andelay-size-[pid]]
file mkdir $scratch

set fits [::andelay::equations::load_fits [file join $root data fits]]
set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
set context [::andelay::equations::context $fits tt_27c 1.8]
set ictl 15e-6
set point [::andelay::equations::point $context $design $ictl]

proc relative {a b} { expr {abs($a - $b) / abs($b)} }

# --- each equation against a hand calculation at tt 27 C

test size-reference {the reference fingers carry the control current at vbn with their drain at vref} -body {
    set current [::andelay::equations::current $context nfet [dict get $design tail_length] \
        [dict get $design reference_fingers] [dict get $point vgs_ref] [dict get $point vref] 0]
    expr {[relative $current $ictl] < 1e-4}
} -result 1

test size-regulated-drain {the amplifier holds the reference's drain within 1 mV of the half-stage's tail node} -body {
    expr {abs([dict get $point vref] - [dict get $point th]) < 1e-3}
} -result 1

test size-replica {the replica load carries the replica tail at Vsw, and vbp is VDD - Vsw} -body {
    dict with point {}
    set load [::andelay::equations::current $context pfet [dict get $design load_length] \
        [dict get $design load_fingers] $swing $swing 0]
    list [expr {[relative $load $replica] < 1e-4}] [expr {abs($vbp - (1.8 - $swing)) < 1e-9}]
} -result {1 1}

test size-crossing {the crossing and the tail node come from the transition: vx between the outputs' levels, the tail below it} -body {
    dict with point {}
    list [expr {$low < $vx && $vx < $high}] [expr {$tail > 0 && $tail < $vx - 0.2}] [expr {abs($margin - ($tail - $vdsat)) < 1e-12}]
} -result {1 1 1}

test size-frequency-hand {f = 1 / (2 (2 t_d + the loaded stage's delay + the delay of the stage after it))} -body {
    dict with point {}
    expr {[relative $f [expr {1.0 / (2 * (2 * $delay + $delay_last + $delay_first))}]] < 1e-9}
} -result 1

test size-current-hand {core current is four tails, both replicas, the amplifier and the control current once} -body {
    dict with point {}
    expr {[relative $current [expr {4 * $iss + $replica + $half_current + $amp_current + $ictl}]] < 1e-9}
} -result 1

# the node noise of one transition by hand: sqrt(4 kT (gn gm_pair + gp (gm_d + gm_g)) t_d / 2) / C,
# C the output's capacitance at the crossing, times sqrt(2) over the outputs' differential slope there
set loop [::andelay::equations::loop $context $design $point]
test size-jitter-hand {the per-transition sigma of the node noise by hand} -body {
    set jitter [::andelay::jitter::predict $context $design $point 0.8 $loop]
    dict with point {}
    set kT [expr {1.380649e-23 * 300.15}]
    set gn [dict get [::andelay::equations::row $context nfet [dict get $design pair_length]] gamma_n]
    set gp [dict get [::andelay::equations::row $context pfet [dict get $design load_length]] gamma_n]
    set noise [expr {4 * $kT * ($gn * [dict get $jitter gm_pair] + $gp * ([dict get $jitter gm_diode] + [dict get $jitter gm_gated]))}]
    set hand [expr {sqrt(2) * sqrt($noise * $delay / 2) / $load / $slope}]
    expr {[relative [dict get $jitter transition] $hand] < 1e-6}
} -result 1

test size-phase-noise {-L(1 MHz) = -10 log10(f^3 sigma^2 / (1 MHz)^2)} -body {
    set jitter [::andelay::jitter::predict $context $design $point 0.8 $loop]
    set f [dict get $point f]
    set hand [expr {-10 * log10($f ** 3 * [dict get $jitter sigma] ** 2 / 1e12)}]
    expr {abs([dict get $jitter pn1m_db] - $hand) < 1e-9}
} -result 1

test size-spread-hand {the reference's share of the spread by Pelgrom, a single device at 1/sqrt(2) of the pair sigma} -body {
    set mismatch [::andelay::equations::read_mismatch [file join $root data fits mismatch.csv]]
    set spread [::andelay::equations::spread $context $design $point $mismatch]
    dict with point {}
    set length [dict get $design tail_length]
    set gm [::andelay::equations::gm $context nfet $length 1 $vgs_ref $tail 0]
    set id [::andelay::equations::current $context nfet $length 1 $vgs_ref $tail 0]
    set hand [expr {sqrt(($gm / $id * [dict get $mismatch nfet a_vt]) ** 2 + [dict get $mismatch nfet a_beta] ** 2)
        / sqrt(2.0 * 2 * $length * [dict get $design reference_fingers])}]
    list [expr {[relative [dict get $spread reference] $hand] < 1e-9}] \
        [expr {[dict get $spread sigma_f_over_f] > [dict get $spread reference]}]
} -result {1 1}

test size-mismatch-garbled {a mismatch table with a bad header fails} -body {
    ::andelay::equations::read_mismatch [case fit_no_title.csv]
} -returnCodes error -match glob -result {mismatch table *: header is *}

test size-control-for {the control current found gives 100 MHz within 0.02 %} -body {
    lassign [::andelay::equations::control_point $context $design 100e6] found at
    expr {[relative [dict get $at f] 100e6] < 2e-4}
} -result 1

test size-pushing-hand {pushing is the largest neighbouring step per volt over f at 1.8 V} -body {
    lassign [::andelay::equations::pushing $fits tt_27c $design $ictl $point] push frequencies
    set worst 0.0
    foreach a [lrange $frequencies 0 end-1] b [lrange $frequencies 1 end] {
        set step [expr {($b - $a) / 0.09 / [lindex $frequencies 2] * 100}]
        if {abs($step) > abs($worst)} { set worst $step }
    }
    expr {abs($push - $worst) < 1e-9}
} -result 1

# --- the numerics of the equations

test size-root-count {the root finder takes 9 evaluations for exp(x) = 2 on 0 to 1.8} -body {
    set ::evaluations 0
    set value [::andelay::equations::root {apply {{x} { incr ::evaluations; expr {exp($x) - 2.0} }}} 0.0 1.8 "exp"]
    list [format %.6f $value] [expr {$::evaluations <= 9}]
} -result {0.693147 1}

test size-root-bracket {a root outside the bracket fails} -body {
    ::andelay::equations::root {apply {{x} { expr {$x + 1.0} }}} 0.0 1.0 "x + 1"
} -returnCodes error -result {x + 1 has no solution between 0 and 1}

test size-poly {polynomials multiply and add in rising powers} -body {
    list [::andelay::equations::poly_mul {1.0 2.0} {3.0 1.0}] [::andelay::equations::poly_add {1.0 2.0} {1.0 0.0 5.0}]
} -result {{3.0 7.0 2.0} {2.0 2.0 5.0}}

test size-stable {Routh-Hurwitz: a1 a2 just above and just below a0 a3, and a negative coefficient} -body {
    list [::andelay::equations::stable {1.0 1.0 1.001 1.0}] [::andelay::equations::stable {1.0 1.0 0.999 1.0}] \
        [::andelay::equations::stable {1.0 -1.0 1.0}]
} -result {1 0 0}

# a second-order system with damping 0.5 overshoots exp(-pi 0.5 / sqrt(0.75)) = 16.30 % and peaks
# at pi / (wn sqrt(0.75)), 3.628 us for wn = 1e6
test size-step-hand {the step of 1 / (s^2 + s wn + wn^2) against the closed form, within 1 %} -body {
    set wn 1e6
    lassign [::andelay::equations::step_peak [list [expr {$wn ** 2}]] [list [expr {$wn ** 2}] $wn 1.0]] overshoot peak
    list [expr {abs($overshoot / exp(-acos(-1) * 0.5 / sqrt(0.75)) - 1) < 0.01}] \
        [expr {abs($peak / (acos(-1) / ($wn * sqrt(0.75))) - 1) < 0.01}]
} -result {1 1}

test size-step-improper {a numerator of the denominator's order fails} -body {
    ::andelay::equations::step_peak {1.0 1.0} {1.0 1.0}
} -returnCodes error -result {the step response needs a proper transfer function}

test size-half-stage {the half-stage replica divides every finger count, and fails where it can't} -body {
    set half [::andelay::equations::half_stage [dict replace $design replica_divisor 2 pair_fingers 4 load_fingers 6 tail_fingers 96]]
    list $half [catch {::andelay::equations::half_stage [dict replace $design replica_divisor 4 pair_fingers 4 load_fingers 6 tail_fingers 96]} message] $message
} -result {{pair 2 load 3 tail 24} 1 {the half-stage replica can't divide 6 load fingers by 4}}

# the MIM constants of the equations against ngspice at tt
test size-mim-kit {the MIM capacitance of the equations matches the kit's model within 1 % at 10 and 20 um} -body {
    set deck [::andelay::spice::compose [file join $root benches mim_cap.sp] [::andelay::spice::corner tt_27c] {}]
    set figures [::andelay::spice::figures [::andelay::spice::run $deck [file join $scratch mim]] {c_small c_large}]
    list [::andelay::check::within [::andelay::equations::mim 10] [dict get $figures c_small] 0.01] \
        [::andelay::check::within [::andelay::equations::mim 20] [dict get $figures c_large] 0.01]
} -result {1 1}

# --- limits, verdicts and the worst pick

dict for {figure sense} {f_min max f_max min margin_1v62 min pushing max jitter max current max area max} {
    test size-verdict-$figure "$figure: at its limit passes, just past it misses" -body {
        set limit 1.0
        set past [expr {$sense eq "max" ? 1.001 : 0.999}]
        list [lindex [::andelay::size::verdict tt_0c $figure $limit $limit $sense] 6] \
            [lindex [::andelay::size::verdict tt_0c $figure $past $limit $sense] 6]
    } -result {pass MISS}
}

test size-worst-first {the least margin wins when it comes first} -body {
    lindex [::andelay::size::worst [list {ss_0c jitter 9 4 max -5 MISS} {tt_0c jitter 7 4 max -3 MISS}] jitter] 0
} -result ss_0c

test size-worst-last {the least margin wins when it comes last} -body {
    lindex [::andelay::size::worst [list {tt_0c jitter 7 4 max -3 MISS} {ss_0c jitter 9 4 max -5 MISS}] jitter] 0
} -result ss_0c

test size-worst-none {a figure with no row fails} -body {
    ::andelay::size::worst {} jitter
} -returnCodes error -result {no row of jitter}

test size-worst-table {the table of worst figures names the least margin and counts the corners that miss} -body {
    set rows {}
    foreach figure {f_min f_max margin_top margin_1v62 pushing jitter loop_overshoot amp_margin_1v62 current} \
            sense {max min min min max max max min max} {
        lappend rows [::andelay::size::verdict tt_0c $figure 2e6 1e6 $sense] [::andelay::size::verdict ss_0c $figure 1.5e6 1e6 $sense]
    }
    lappend rows [::andelay::size::verdict all area 9000 10000 max]
    set lines [split [::andelay::size::worst_table $rows] \n]
    list [llength $lines] [lindex $lines 2] [lindex $lines 3]
} -result {12 {| f at the bottom of the range | at most 1.0 MHz | 2.0 MHz | tt 0 °C | 2 of 2 |} {| f at the top of the range | at least 1.0 MHz | 1.5 MHz | ss 0 °C | 0 of 2 |}}

test size-worst-table-missing {a table without a figure's rows fails} -body {
    ::andelay::size::worst_table [list [::andelay::size::verdict tt_0c f_min 1 2 max]]
} -returnCodes error -result {no row of f_max}

test size-table-misses-first {misses come before passes} -body {
    set rows [::andelay::size::table $design \
        [dict create tt_0c [dict create margin_1v62 0.2 pushing 9.0 jitter {sigma 3e-12} point {current 5e-4} \
            loop {overshoot 0.1} amp_headroom_1v62 0.4 amp_vdsat_1v62 0.1]] \
        [dict create tt_0c {f_min 70e6 f_max 130e6 margin_top 0.2}]]
    lmap row [lrange $rows 0 1] { lrange $row 1 1 }
} -result {pushing f_min}

# --- the search on a synthetic landscape whose best design is known

test size-search-known {the coordinate search finds the known best of a bowl} -setup {
    rename ::andelay::size::try ::andelay::size::try_kept
    rename ::andelay::size::gate_elsewhere ::andelay::size::gate_kept
    proc ::andelay::size::try {fits design corners verdicts} {
        set score [expr {abs([dict get $design pair_fingers] - 12) + abs([dict get $design load_fingers] - 6)
            + abs([dict get $design tail_fingers] - 96) / 16.0 + [dict get $design cap_n_fingers]}]
        return [list $score {} ""]
    }
    proc ::andelay::size::gate_elsewhere args {}
} -body {
    lassign [::andelay::size::search {} {}] found score
    list [dict get $found pair_fingers] [dict get $found load_fingers] [dict get $found tail_fingers] \
        [dict get $found cap_n_fingers] $score
} -cleanup {
    rename ::andelay::size::try {}
    rename ::andelay::size::gate_elsewhere {}
    rename ::andelay::size::try_kept ::andelay::size::try
    rename ::andelay::size::gate_kept ::andelay::size::gate_elsewhere
} -result {12 6 96 0 0.0}

test size-search-limit {a tighter area limit changes the choice} -body {
    set small [dict replace $design tail_fingers 16]
    set large [dict replace $design tail_fingers 24]
    set limits $::andelay::size::limits
    dict set ::andelay::size::limits area [expr {([::andelay::size::area $small] + [::andelay::size::area $large]) / 2}]
    set evaluation [dict create tt_0c [dict create margin_1v62 0.2 pushing 1.0 jitter {sigma 1e-12} point {current 1e-4} \
        loop {overshoot 0.1} amp_headroom_1v62 0.4 amp_vdsat_1v62 0.1]]
    set result [list [expr {[::andelay::size::score $small $evaluation] < [::andelay::size::score $large $evaluation]}]]
    set ::andelay::size::limits $limits
    lappend result [expr {[::andelay::size::score $small $evaluation] == [::andelay::size::score $large $evaluation]}]
} -result {1 1}

# --- refusals and bad inputs write nothing

proc size_command {args} {
    set status [catch {exec tclsh [file join $::root bin andelay] size {*}$args} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code [lindex [split [string trim $output] \n] 0]]
}

test size-refuses {a gate that judged nothing refuses every design and nothing is written} -body {
    set out [file join $scratch refused]
    list {*}[size_command -fits [file join $root data fits] -gate [case gate_no_verdicts.csv] -out $out] \
        [file exists $out]
} -match glob -result {2 {andelay: every start design fails: gate: no verdict for *} 0}

test size-fits-missing {a fit folder without a C-V table fails and writes nothing} -body {
    set folder [file join $scratch fits-missing]
    file delete -force $folder
    file copy [file join $root data fits] $folder
    file delete [file join $folder cv_pfet_L0.35.csv]
    set out [file join $scratch missing]
    list {*}[size_command -fits $folder -out $out] [file exists $out]
} -match glob -result {2 {andelay: C-V table */cv_pfet_L0.35.csv is missing} 0}

test size-design-missing {a sizes table given to -design that is missing fails and writes nothing} -body {
    set out [file join $scratch design-missing]
    list {*}[size_command -fits [file join $root data fits] -gate [case gate_no_verdicts.csv] \
        -design [file join $scratch nothing.csv] -out $out] [file exists $out]
} -match glob -result {2 {andelay: sizes table */nothing.csv is missing} 0}

test size-design-garbled {a sizes table given to -design with a bad row fails and writes nothing} -body {
    set out [file join $scratch design-garbled]
    list {*}[size_command -fits [file join $root data fits] -gate [case gate_no_verdicts.csv] \
        -design [case sizes_garbled.csv] -out $out] [file exists $out]
} -match glob -result {2 {andelay: sizes table *: bad row 'pair_fingers,ten,'} 0}

test size-sizes-by-hand {a sizes table written by hand reads; any other first line fails} -body {
    set text [::andelay::spice::slurp [case designs/wide.csv]]
    set path [file join $scratch other_header.csv]
    set channel [open $path w]
    puts -nonewline $channel [regsub {^# written by hand} $text {# sized by hand}]
    close $channel
    list [dict get [::andelay::netlist::read_sizes [case designs/wide.csv]] pair_fingers] \
        [catch {::andelay::netlist::read_sizes $path} message] $message
} -match glob -result {8 1 {sizes table * must begin with the generator line*}}

test size-fits-garbled {a garbled C-V table fails with its row} -body {
    ::andelay::fit::read_cv [case cv_garbled.csv]
} -returnCodes error -match glob -result {C-V table *: '1.6x' is no capacitance in *}

# a copy of the committed nfet L = 2 um table with the junction at 0 V of tt_0c made negative, as
# the bulk's AC current once read it at tt 85 C
test size-cv-negative {a C-V table with a negative junction fails} -body {
    set text [::andelay::spice::slurp [file join $root data fits cv_nfet_L2.csv]]
    regsub -line {^(tt_0c,cj,)[^,]*} $text {\1-1.80408e-16} text
    set path [file join $scratch cv_negative.csv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    ::andelay::fit::read_cv $path
} -returnCodes error -match glob -result {C-V table *: '-1.80408e-16' is no capacitance in 'tt_0c,cj,*}

test size-cv-outside {a voltage past the C-V table fails} -body {
    ::andelay::model::cv_at {1 2 3} 0.1 0.25
} -returnCodes error -result {0.250 V lies outside the C-V table (0 to 0.200 V)}

test size-cv-interpolate {C-V values are interpolated linearly and averaged as charge over swing} -body {
    list [format %.4f [::andelay::model::cv_at {1.0 2.0 4.0} 0.1 0.15]] [format %.4f [::andelay::model::cv_average {1.0 2.0 4.0} 0.1 0 0.2]]
} -result {3.0000 2.2500}

test size-sizes-garbled {a sizes table with a bad row fails} -body {
    ::andelay::netlist::read_sizes [case sizes_garbled.csv]
} -returnCodes error -match glob -result {sizes table *: bad row 'pair_fingers,ten,'}

# --- misses and their pending keys

test size-key {a corner's row is keyed by figure and corner, the area row by its figure} -body {
    list [::andelay::size::key [::andelay::size::verdict ss_0c pushing 6.2 5.0 max]] \
        [::andelay::size::key [::andelay::size::verdict all area 13772 10000.0 max]]
} -result {andelay:size_pushing_ss_0c andelay:size_area}

# the keys of the missed rows of one corner whose other figures pass
proc missed_keys {corner margin} {
    set figures [dict create margin_1v62 $margin pushing 1.0 jitter {sigma 3e-12} point {current 5e-4} \
        loop {overshoot 0.1} amp_headroom_1v62 0.4 amp_vdsat_1v62 0.1]
    set rows [::andelay::size::table $::design [dict create $corner $figures] \
        [dict create $corner {f_min 70e6 f_max 130e6 margin_top 0.2}]]
    lmap row [lsearch -all -inline -index 6 $rows MISS] { ::andelay::size::key $row }
}

test size-area-limit {an area just over 10000 um^2 misses as andelay:size_area, just under passes} -setup {
    rename ::andelay::size::area ::andelay::size::area_kept
    proc ::andelay::size::area {design} { return $::area }
} -body {
    set ::area 10000.5
    set over [missed_keys tt_0c 0.2]
    set ::area 9999.5
    list $over [missed_keys tt_0c 0.2]
} -cleanup {
    rename ::andelay::size::area {}
    rename ::andelay::size::area_kept ::andelay::size::area
} -result {andelay:size_area {}}

test size-margin-limit {a tail margin at 1.62 V just under 0.1 V misses at its corner, just over passes} -body {
    list [missed_keys ss_0c 0.0999] [missed_keys ss_0c 0.1001]
} -result {andelay:size_margin_1v62_ss_0c {}}

# The committed sizes with 128 tail fingers and a 28 um capacitor miss the area limit. Each run
# evaluates ten corners in about a minute, so we start the three that need no earlier output together
proc size_start {args} {
    return [open |[list tclsh [file join $::root bin andelay] size -fits [file join $::root data fits] \
        -gate [file join $::root build gate verdicts.csv] {*}$args 2>@1]]
}

proc size_finish {channel} {
    set output [read $channel]
    set status [catch {close $channel} - options]
    return [list [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] $output]
}

set empty [file join $scratch empty_pending]
close [open $empty w]
set large_runs [dict create \
    empty [size_start -design [case sizes_large.csv] -out [file join $scratch large-empty] -listed $empty] \
    missing [size_start -design [case sizes_large.csv] -out [file join $scratch large-missing] \
        -listed [file join $scratch no_pending]] \
    garbled [size_start -design [case sizes_large.csv] -out [file join $scratch large-garbled] \
        -listed [case pending_garbled]]]

test size-large-unlisted {the large design with an empty pending list writes its files, prints the area miss and exits 3} -body {
    lassign [size_finish [dict get $large_runs empty]] code ::large_output
    list $code [regexp -line {area estimate 13772 um\^2} $::large_output] \
        [regexp -line {^MISS  all     area } $::large_output] \
        [regexp -line {^misses not in .*: .*andelay:size_area} $::large_output] \
        [file exists [file join $scratch large-empty netlist bias_cell.spice]]
} -result {3 1 1 1 1}

test size-large-listed {the large design with each of its missed rows listed exits 1} -body {
    set keys {}
    foreach {- corner figure} [regexp -all -inline -line {^MISS\s+(\S+)\s+(\S+)} $::large_output] {
        lappend keys [::andelay::size::key [list $corner $figure]]
    }
    set listed [file join $scratch large_pending]
    set channel [open $listed w]
    foreach key $keys { puts $channel [format "%-34s a row the large design misses" $key] }
    close $channel
    lassign [size_finish [size_start -design [case sizes_large.csv] -out [file join $scratch large-listed] \
        -listed $listed]] code output
    list $code [expr {"andelay:size_area" in $keys}] [regexp -line {^every miss is listed in } $output]
} -result {1 1 1}

test size-listed-missing {a pending list that is missing lists nothing, so the large design exits 3} -body {
    lassign [size_finish [dict get $large_runs missing]] code output
    list $code [regexp -line {no_pending can't be read} $output] [regexp -line {^misses not in .*andelay:size_area} $output]
} -result {3 1 1}

test size-listed-garbled {a pending list with an unbalanced brace and quote lists nothing it garbles, so the large design exits 3} -body {
    lassign [size_finish [dict get $large_runs garbled]] code output
    list $code [regexp -line {^misses not in .*pending_garbled: .*andelay:size_pushing_ss_0c, .*andelay:size_area$} $output]
} -result {3 1}

# --- sizes the kit can't draw

test size-check-committed {the committed sizes pass the check} -body {
    ::andelay::size::check_sizes $design
} -result {}

test size-check-mim-least {a MIM side of capm.1's 1 um passes, 0.99 um is refused} -body {
    list [::andelay::size::check_sizes [dict replace $design cc_side 1]] \
        [catch {::andelay::size::check_sizes [dict replace $design cc_side 0.99]} message] $message
} -result {{} 1 {cc_side 0.99 um is under the least MIM width of 1.0 um (capm.1)}}

test size-check-fingers-zero {a finger count of 0 is refused} -body {
    ::andelay::size::check_sizes [dict replace $design pair_fingers 0]
} -returnCodes error -result {pair_fingers 0 is not a whole number of 1 or more}

test size-check-fingers-fraction {a finger count of 2.5 is refused} -body {
    ::andelay::size::check_sizes [dict replace $design amp_tail_fingers 2.5]
} -returnCodes error -result {amp_tail_fingers 2.5 is not a whole number of 1 or more}

test size-check-capacitor-fingers {no capacitor fingers pass, -1 is refused} -body {
    list [::andelay::size::check_sizes [dict replace $design cap_n_fingers 0 cap_p_fingers 0]] \
        [catch {::andelay::size::check_sizes [dict replace $design cap_p_fingers -1]} message] $message
} -result {{} 1 {cap_p_fingers -1 is not a whole number of 0 or more}}

test size-check-pair-well {a pair_well of 2 is refused} -body {
    ::andelay::size::check_sizes [dict replace $design pair_well 2]
} -returnCodes error -result {pair_well 2 is neither 0 (pair on vss) nor 1 (pair in its own p-well)}

test size-check-nfet-length {a pair length of 0.35 um, characterised for the pfet only, is refused} -body {
    ::andelay::size::check_sizes [dict replace $design pair_length 0.35]
} -returnCodes error -result {pair_length 0.35 um is no characterised nfet length (0.25, 0.5, 1, 2 um)}

test size-check-pfet-length {a load length of 0.25 um, characterised for the nfet only, is refused} -body {
    ::andelay::size::check_sizes [dict replace $design load_length 0.25]
} -returnCodes error -result {load_length 0.25 um is no characterised pfet length (0.35, 0.5, 1, 2 um)}

test size-check-pfet-capacitor {a capacitor length of 0.25 um passes for nfet capacitors, not for pfet ones} -body {
    list [::andelay::size::check_sizes [dict replace $design cap_length 0.25 cap_n_fingers 1]] \
        [catch {::andelay::size::check_sizes [dict replace $design cap_length 0.25 cap_p_fingers 1]} message] $message
} -result {{} 1 {cap_length 0.25 um is no characterised pfet length (0.35, 0.5, 1, 2 um)}}

test size-check-divisor {a replica divisor of 3 does not divide the committed pair fingers and is refused} -body {
    ::andelay::size::check_sizes [dict replace $design replica_divisor 3]
} -returnCodes error -result "replica_divisor 3: the half-stage replica can't divide [dict get $design pair_fingers] pair fingers by 3"

test size-check-divisor-zero {a replica divisor of 0 is refused} -body {
    ::andelay::size::check_sizes [dict replace $design replica_divisor 0]
} -returnCodes error -result {replica_divisor 0 is not a whole number of 1 or more}

test size-check-odd-tail {81 tail fingers can't be halved for the vbp replica} -body {
    ::andelay::size::check_sizes [dict replace $design tail_fingers 81]
} -returnCodes error -result {tail_fingers 81 is odd, so the vbp replica can't take half of them}

test size-check-row-missing {sizes without cc_side are refused} -body {
    ::andelay::size::check_sizes [dict remove $design cc_side]
} -returnCodes error -result {the sizes have no row cc_side}

test size-search-refuses {the search's try scores sizes the kit can't draw infinitely, with the reason} -body {
    ::andelay::size::try {} [dict replace $design cc_side 0] {} {}
} -result {Inf {} {cc_side 0 um is under the least MIM width of 1.0 um (capm.1)}}

# copies of the kit's DRC deck with the capm.1 row changed
proc deck_copy {replacement name} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set text [::andelay::spice::slurp [file join $kit $::andelay::size::tech]]
    if {![regsub -line {^(\s*width\s+\*mimcap\s+)1000(\s.*\(capm\.1\))} $text $replacement text]} {
        error "the kit's DRC deck has no capm.1 row of 1000 nm"
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test size-mim-deck {the least MIM side is read from the deck's capm.1 row} -body {
    list [::andelay::size::mim_side] [::andelay::size::mim_side [deck_copy {\12000\2} capm_2um.tech]]
} -result {1.0 2.0}

test size-mim-deck-garbled {a deck whose capm.1 row has text for its width fails} -body {
    ::andelay::size::mim_side [deck_copy {\11x00\2} capm_garbled.tech]
} -returnCodes error -match glob -result {the kit's DRC deck */capm_garbled.tech has no MIM width rule capm.1}

test size-mim-deck-missing {a missing deck fails} -body {
    ::andelay::size::mim_side [file join $scratch nothing.tech]
} -returnCodes error -match glob -result {the kit's DRC deck */nothing.tech can't be read for capm.1}

test size-design-no-capacitor {a sizes table with cc_side 0 exits 2, names the row and capm.1 and writes nothing} -body {
    set out [file join $scratch no-capacitor]
    list {*}[size_command -fits [file join $root data fits] -design [case sizes_no_capacitor.csv] -out $out] \
        [file exists $out]
} -match glob -result {2 {andelay: sizes table */sizes_no_capacitor.csv: cc_side 0 um is under the least MIM width of 1.0 um (capm.1)} 0}

# --- the written views

test size-netlist-fingers {the written delay cell repeats every finger, with no m=} -body {
    set text [::andelay::netlist::delay_cell $design]
    list [regexp -all {\nxma[0-9]+ outn inp tail tail} $text] [regexp -all {\nxmgn[0-9]+ outn vbp vdd vdd} $text] \
        [regexp -all {m=} $text] [string match "* generated by*" [lindex [split $text \n] 0]]
} -result [list [dict get $design pair_fingers] [dict get $design load_fingers] 0 1]

test size-ring-wiring {stage 1 takes stage 4's outputs crossed, and stages 1 and 2 alone hold, with one polarity} -body {
    set text [::andelay::netlist::ring4 $design]
    list [regexp {\nx1 outn outp s1p s1n t1 vbp hold hold_b vdd vss delay_cell} $text] \
        [regexp {\nx2 s1p s1n s2p s2n t2 vbp hold hold_b vdd vss delay_cell} $text] \
        [regexp {\nx3 s2p s2n s3p s3n t3 vbp vss vdd vdd vss delay_cell} $text] \
        [regexp {\nx4 s3p s3n outp outn t4 vbp vss vdd vdd vss delay_cell} $text] \
        [regexp -all {\nx[0-9] [^\n]* hold } $text]
} -result {1 1 1 1 2}

# --- the one point against ngspice

test size-point-rows {errors carry their sign, and frequency and current are judged at 15 %} -body {
    set prediction {current 1e-3 vx 1.2 tail 0.4}
    set rows [::andelay::ring::point_rows $prediction {f_mhz 116 core_ma 0.86 vx 1.1 tail_min 0.5}]
    lmap row $rows { list [lindex $row 0] [format %+.3f [lindex $row 3]] [lindex $row 5] }
} -result {{frequency +0.160 MISS} {current -0.140 pass} {crossing -0.083 shown} {tail +0.250 shown}}

test size-point-recorded {the recorded point run reads with every figure} -body {
    set figures [::andelay::spice::figures [::andelay::spice::slurp [fixture ring4_point_tt_27c.txt]] \
        $::andelay::ring::point_figures]
    lsort [dict keys $figures]
} -result {core_ma f_mhz swing_pp tail_min vx}

test size-point-truncated {a point run cut before its figures fails} -body {
    set text [::andelay::spice::slurp [fixture ring4_point_tt_27c.txt]]
    ::andelay::spice::figures [string range $text 0 [string first "core_ma =" $text]-1] $::andelay::ring::point_figures
} -returnCodes error -result {figure core_ma is missing from the output}

test size-predictions-garbled {a predictions table with text for a number fails} -body {
    ::andelay::ring::read_predictions [case prediction_garbled.csv]
} -returnCodes error -match glob -result {predictions *: iss is no number in *}

# Tcl's string is double takes inf and nan, which none of these tables may hold
proc infinite_copy {source pattern replacement name} {
    set text [::andelay::spice::slurp $source]
    if {![regsub -line $pattern $text $replacement text]} { error "no line of $source matches $pattern" }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test size-inputs-infinite {predictions, sizes and mismatch tables with inf or nan for a number fail} -body {
    list \
        [catch {::andelay::ring::read_predictions [infinite_copy [file join $root data size prediction.csv] \
            {^(tt_0c,[^,]*,)[^,]*} {\1inf} prediction_inf.csv]} message] [string match "*iss is no number*" $message] \
        [catch {::andelay::netlist::read_sizes [infinite_copy [file join $root data size ring4.csv] \
            {^tail_fingers,[^,]*,} {tail_fingers,nan,} sizes_nan.csv]} message] [string match "*bad row 'tail_fingers,nan,'*" $message] \
        [catch {::andelay::equations::read_mismatch [infinite_copy [file join $root data fits mismatch.csv] \
            {^(nfet,[^,]*,[^,]*,[^,]*,[^,]*,[^,]*,)[^,]*} {\1inf} mismatch_inf.csv]}]
} -result {1 1 1 1 1}

file delete -force $scratch
cleanupTests
