package require Tcl 8.6
package require andelay::model
package require math::linearalgebra

# The stage delay of the running ring from one stage's large-signal transition. One delay cell is
# integrated in time over half a period with its inputs driven by its own output, shifted by one
# stage delay, until the shape and the delay stop changing: the ring of identical stages is then
# the fixed point, with each stage's outputs its inputs one delay later. Every current comes from
# the fitted model at the instant's voltages and every capacitance at its own voltages: the
# junctions from the C-V tables, the gates of this and the next stage's pair and of the loads by
# Meyer's fractions in the region each device is in at that moment. The next stage's tail node and
# outputs, which its gate capacitance couples to, are this stage's own one delay later.
namespace eval ::andelay::transition {
    # samples per half period, and Runge-Kutta steps of the fourth order between them
    variable samples 32

    # passes of the fixed point at most, and the change of the delay at which it has settled
    variable passes 30
    variable tolerance 5e-4
    variable settle_volts 2e-3

    # the step of the current and capacitance tables against a node's voltage
    variable table_step 0.02

    # where the input crosses within the window, as a fraction of the half period
    variable place 0.25

    # passes that Anderson's mixing combines, less one
    variable depth 2
}

proc ::andelay::transition::fail {message} {
    return -code error -errorcode {ANDELAY TRANSITION} $message
}

# a table of one function of a node voltage from `low` to `high` in equal steps: {low step values}
proc ::andelay::transition::table {low high command} {
    variable table_step
    set count [expr {int(ceil(($high - $low) / $table_step)) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [{*}$command [expr {$low + $index * $table_step}]]
    }
    return [list $low $table_step $values]
}

# linear interpolation in a table; a voltage outside it fails, because the transition has then left
# the range the tables were built for
proc ::andelay::transition::lookup {table voltage} {
    lassign $table low step values
    set position [expr {($voltage - $low) / $step}]
    set last [expr {[llength $values] - 1}]
    if {$position < 0 || $position > $last} {
        fail [format "%.3f V lies outside the table (%.3f to %.3f V)" $voltage $low [expr {$low + $last * $step}]]
    }
    set index [expr {min(int($position), $last - 1)}]
    set fraction [expr {$position - $index}]
    return [expr {[lindex $values $index] * (1.0 - $fraction) + [lindex $values $index+1] * $fraction}]
}

# an nfet of several fingers at gate, drain, source and bulk voltages: the current from drain to
# source and the gate's capacitances to the two terminals and the bulk, {id cgs cgd cgb}. With the
# drain below the source the terminals swap roles, and the current turns negative; a junction that
# the swap would forward-bias is taken at Vsb = 0
proc ::andelay::transition::nfet {row celsius fingers vg vd vs {vb 0.0}} {
    set cox [dict get $row cox]
    set cov [dict get $row cov]
    if {$vd >= $vs} {
        lassign [::andelay::model::state $row $celsius [expr {$vg - $vs}] [expr {$vd - $vs}] \
            [expr {max($vs - $vb, 0.0)}]] id fs fd fb
        return [list [expr {$fingers * $id}] [expr {$fingers * ($cox * $fs + $cov)}] \
            [expr {$fingers * ($cox * $fd + $cov)}] [expr {$fingers * $cox * $fb}]]
    }
    lassign [::andelay::model::state $row $celsius [expr {$vg - $vd}] [expr {$vs - $vd}] \
        [expr {max($vd - $vb, 0.0)}]] id fs fd fb
    return [list [expr {-$fingers * $id}] [expr {$fingers * ($cox * $fd + $cov)}] \
        [expr {$fingers * ($cox * $fs + $cov)}] [expr {$fingers * $cox * $fb}]]
}

# a pfet of several fingers with its source and bulk on vdd: the current from vdd into the drain,
# negative with the drain above vdd, where the drain acts as the source
proc ::andelay::transition::pfet_current {row celsius fingers vdd vg vd} {
    if {$vd <= $vdd} {
        return [expr {$fingers * [::andelay::model::drain_current $row $celsius [expr {$vdd - $vg}] [expr {$vdd - $vd}] 0.0]}]
    }
    return [expr {-$fingers * [::andelay::model::drain_current $row $celsius [expr {$vd - $vg}] [expr {$vd - $vdd}] \
        [expr {$vd - $vdd}]]}]
}

# a C-V value at a reverse voltage, held at the tables' ends: below zero, where a junction is
# forward biased, and past 2.0 V, which only an output above a 1.98 V supply reaches
proc ::andelay::transition::clamped {cv kind voltage} {
    set values [dict get $cv $kind]
    set step [dict get $cv step]
    set top [expr {([llength $values] - 1) * $step}]
    return [::andelay::model::cv_at $values $step [expr {min(max($voltage, 0.0), $top)}]]
}

# the tables of one stage at a bias: each output's load current and the capacitance that sits on
# it at its own voltage whatever the pair does, and the tail's current and the tail node's fixed
# capacitance. The pair's and the next pair's gate capacitances change with three voltages at once,
# so the integration takes them from the model at each instant. With the pair in its own p-well
# (pair_well 1) its bulk is the tail node: the pair's drain junctions then sit between an output
# and the tail node, and the well's junction to the deep n-well between the tail node and vdd
proc ::andelay::transition::stage {context design levels {with_well 1}} {
    set isolated [::andelay::equations::isolated $design]
    dict with design {}
    set vdd [dict get $levels vdd]
    set vbp [dict get $levels vbp]
    set vbn [dict get $levels vgs_ref]
    set celsius [dict get $context celsius]
    set pair [::andelay::equations::row $context nfet $pair_length]
    set load [::andelay::equations::row $context pfet $load_length]
    set tail [::andelay::equations::row $context nfet $tail_length]
    set hold_n [::andelay::equations::row $context nfet 1]
    set cv_pair [dict get $context cv nfet $pair_length]
    set cv_load [dict get $context cv pfet $load_length]
    set cv_tail [dict get $context cv nfet $tail_length]
    set cv_hold [dict get $context cv nfet 1]
    set wiring $::andelay::equations::wiring

    set load_current [list apply {{load celsius fingers vdd vbp v} {
        expr {[::andelay::transition::pfet_current $load $celsius $fingers $vdd $v $v]
            + [::andelay::transition::pfet_current $load $celsius $fingers $vdd $vbp $v]}
    }} $load $celsius $load_fingers $vdd $vbp]

    # on an output: the pair's drain junction, both loads' drain junctions, the diode load's gate to
    # vdd, the gated load's gate-drain part to vbp, the hold devices (one nfet and one pfet finger,
    # both off), the load capacitors and the wiring estimate
    set output [list apply {{context design isolated vdd vbp cv_pair cv_load cv_hold load hold_n celsius wiring v} {
        dict with design {}
        set drop [expr {max($vdd - $v, 0.0)}]
        set cox [dict get $load cox]
        set cov [dict get $load cov]
        lassign [::andelay::model::meyer $load $celsius $drop $drop 0.0] gs - gb
        lassign [::andelay::model::meyer $load $celsius [expr {$vdd - $vbp}] $drop 0.0] - gated_gd
        set pair_junction [expr {$isolated ? 0.0 : $pair_fingers * [::andelay::transition::clamped $cv_pair cj $v]}]
        set value [expr {$pair_junction
            + 2 * $load_fingers * [::andelay::transition::clamped $cv_load cj $drop]
            + $load_fingers * ($cox * ($gs + $gb + $gated_gd) + 2.0 * $cov)
            + [::andelay::transition::clamped $cv_hold cj $v] + [::andelay::transition::clamped $cv_load cj $drop]
            + [dict get $hold_n cov] + $cov + $wiring}]
        if {$cap_n_fingers > 0} {
            set value [expr {$value + $cap_n_fingers * [::andelay::transition::clamped [dict get $context cv nfet $cap_length] cgg $v]}]
        }
        if {$cap_p_fingers > 0} {
            set value [expr {$value + $cap_p_fingers * [::andelay::transition::clamped [dict get $context cv pfet $cap_length] cgg $drop]}]
        }
        return $value
    }} $context $design $isolated $vdd $vbp $cv_pair $cv_load $cv_hold $load $hold_n $celsius $wiring]

    set tail_current [list apply {{tail celsius fingers vbn v} {
        expr {$fingers * [::andelay::model::drain_current $tail $celsius $vbn [expr {max($v, 0.0)}] 0.0]}
    }} $tail $celsius $tail_fingers $vbn]

    # on the tail node: the tail's drain junction and gate-drain part to vbn, and the two dummies
    # with drain and source on it and their gates on vss; with the bulk on vss also the pair's
    # source junctions and the dummies' junctions, and in its own p-well the well's junction to vdd,
    # which `with_well` 0 leaves out as the schematic netlists do
    set well [list apply {{v} { return 0.0 }}]
    if {$with_well} { set well [::andelay::equations::well $context $design] }
    set tail_node [list apply {{design isolated well tail cv_pair cv_tail celsius vdd vbn pair v} {
        dict with design {}
        lassign [::andelay::model::meyer $tail $celsius $vbn [expr {max($v, 0.0)}] 0.0] - gd
        set value [expr {$tail_fingers * ([::andelay::transition::clamped $cv_tail cj $v]
                + [dict get $tail cox] * $gd + [dict get $tail cov]) + 4 * [dict get $pair cov]}]
        if {$isolated} {
            return [expr {$value + [{*}$well [expr {$vdd - $v}]]}]
        }
        return [expr {$value + (2 * $pair_fingers + 4) * [::andelay::transition::clamped $cv_pair cj $v]}]
    }} $design $isolated $well $tail $cv_pair $cv_tail $celsius $vdd $vbn $pair]

    # the outputs' tables run on a grid through vdd, where the load's current is zero
    set step $::andelay::transition::table_step
    set low [expr {$vdd - $step * floor(($vdd - max($vbp - 0.4, 0.0)) / $step)}]
    return [dict create vdd $vdd vbp $vbp celsius $celsius pair $pair fingers $pair_fingers \
        isolated $isolated junction [table 0.0 [expr {$vdd + 0.15}] [list ::andelay::transition::clamped $cv_pair cj]] \
        load_current [table $low [expr {$vdd + 0.15}] $load_current] \
        output [table $low [expr {$vdd + 0.15}] $output] \
        tail_current [table 0.0 $vdd $tail_current] \
        tail_node [table 0.0 $vdd $tail_node]]
}

# the currents into the two outputs and the tail node and the capacitances on them at a state
# {ya yb s}: {ia ca ib cb is cs}. `drive` holds the inputs a and b, the next stage's tail node and
# outputs, and the slopes of all five, {a b sn yan ybn da db dsn dyan dybn}. ya is the drain of the
# device whose gate is a, and the gate of the next stage's device whose drain is ybn; each gate
# capacitance to a moving node carries that node's slope into the node it sits on
proc ::andelay::transition::nodes {stage extra drive state} {
    lassign $drive a b sn yan ybn da db dsn dyan dybn
    lassign $state ya yb s
    set pair [dict get $stage pair]
    set celsius [dict get $stage celsius]
    set fingers [dict get $stage fingers]
    set load [dict get $stage load_current]
    set output [dict get $stage output]
    if {![dict get $stage isolated]} {
        lassign [nfet $pair $celsius $fingers $a $ya $s] ia cgsa cgda
        lassign [nfet $pair $celsius $fingers $b $yb $s] ib cgsb cgdb
        lassign [nfet $pair $celsius $fingers $ya $ybn $sn] - cs1 cd1 cb1
        lassign [nfet $pair $celsius $fingers $yb $yan $sn] - cs2 cd2 cb2
        return [list [expr {[lookup $load $ya] - $ia + $cgda * $da + $cs1 * $dsn + $cd1 * $dybn}] \
            [expr {[lookup $output $ya] + $extra + $cgda + $cs1 + $cd1 + $cb1}] \
            [expr {[lookup $load $yb] - $ib + $cgdb * $db + $cs2 * $dsn + $cd2 * $dyan}] \
            [expr {[lookup $output $yb] + $extra + $cgdb + $cs2 + $cd2 + $cb2}] \
            [expr {$ia + $ib - [lookup [dict get $stage tail_current] $s] + $cgsa * $da + $cgsb * $db}] \
            [expr {[lookup [dict get $stage tail_node] $s] + $cgsa + $cgsb}]]
    }

    # in its own p-well the pair's gate-bulk part and the next pair's also couple to a tail node.
    # The drain junctions lie between an output and this stage's tail node, both integrated here;
    # they are counted on each node without the coupling term, being a few fF against some tens
    lassign [nfet $pair $celsius $fingers $a $ya $s $s] ia cgsa cgda cgba
    lassign [nfet $pair $celsius $fingers $b $yb $s $s] ib cgsb cgdb cgbb
    lassign [nfet $pair $celsius $fingers $ya $ybn $sn $sn] - cs1 cd1 cb1
    lassign [nfet $pair $celsius $fingers $yb $yan $sn $sn] - cs2 cd2 cb2
    set junction [dict get $stage junction]
    set ja [expr {$fingers * [lookup $junction [expr {max($ya - $s, 0.0)}]]}]
    set jb [expr {$fingers * [lookup $junction [expr {max($yb - $s, 0.0)}]]}]
    return [list [expr {[lookup $load $ya] - $ia + $cgda * $da + ($cs1 + $cb1) * $dsn + $cd1 * $dybn}] \
        [expr {[lookup $output $ya] + $extra + $cgda + $cs1 + $cd1 + $cb1 + $ja}] \
        [expr {[lookup $load $yb] - $ib + $cgdb * $db + ($cs2 + $cb2) * $dsn + $cd2 * $dyan}] \
        [expr {[lookup $output $yb] + $extra + $cgdb + $cs2 + $cd2 + $cb2 + $jb}] \
        [expr {$ia + $ib - [lookup [dict get $stage tail_current] $s] + ($cgsa + $cgba) * $da + ($cgsb + $cgbb) * $db}] \
        [expr {[lookup [dict get $stage tail_node] $s] + $cgsa + $cgsb + $cgba + $cgbb + $ja + $jb}]]
}

# the rates of change of {ya yb s}
proc ::andelay::transition::rates {stage extra drive state} {
    lassign [nodes $stage $extra $drive $state] ia ca ib cb is cs
    return [list [expr {$ia / $ca}] [expr {$ib / $cb}] [expr {$is / $cs}]]
}

# the state plus a step along rates
proc ::andelay::transition::advance {state rates h} {
    return [lmap x $state r $rates {expr {$x + $h * $r}}]
}

# one half period of `length` in `samples` steps of the classical Runge-Kutta method, each split
# into `split` equal steps, from the state `start`; `drive` holds the drive of rates at every half
# step, taken as a straight line between them: the state at every sample
proc ::andelay::transition::integrate {stage extra drive length start {split 1}} {
    variable samples
    set h [expr {double($length) / $samples / $split}]
    set state $start
    set waves [list $state]
    for {set step 0} {$step < $samples} {incr step} {
        set points [lrange $drive [expr {2 * $step}] [expr {2 * $step + 2}]]
        for {set part 0} {$part < $split} {incr part} {
            set here [between $points [expr {double($part) / $split}]]
            set middle [between $points [expr {($part + 0.5) / $split}]]
            set next [between $points [expr {($part + 1.0) / $split}]]
            set k1 [rates $stage $extra $here $state]
            set k2 [rates $stage $extra $middle [advance $state $k1 [expr {0.5 * $h}]]]
            set k3 [rates $stage $extra $middle [advance $state $k2 [expr {0.5 * $h}]]]
            set k4 [rates $stage $extra $next [advance $state $k3 $h]]
            set state [lmap x $state r1 $k1 r2 $k2 r3 $k3 r4 $k4 {
                expr {$x + $h / 6.0 * ($r1 + 2.0 * $r2 + 2.0 * $r3 + $r4)}
            }]
        }
        lappend waves $state
    }
    return $waves
}

# the drive at a fraction of one sample step from the three half-step points {start middle end}
proc ::andelay::transition::between {points fraction} {
    if {$fraction == 0.0} { return [lindex $points 0] }
    if {$fraction == 0.5} { return [lindex $points 1] }
    if {$fraction == 1.0} { return [lindex $points 2] }
    set position [expr {2.0 * $fraction}]
    set index [expr {min(int($position), 1)}]
    set weight [expr {$position - $index}]
    return [lmap a [lindex $points $index] b [lindex $points $index+1] {expr {$a + $weight * ($b - $a)}}]
}

# integrate, with the step split in two, four and eight where it fails: a node that leaves its
# table or a rate that is no number is the explicit method's instability on a fast node. The split
# that worked is kept in the variable `split` of the caller, so that every later pass of the same
# fixed point takes it too and the passes stay one smooth map
variable ::andelay::transition::splits {1 2 4 8}
proc ::andelay::transition::integrate_stable {stage extra drive length start splitvar} {
    variable splits
    upvar 1 $splitvar split
    if {![info exists split]} { set split [lindex $splits 0] }
    foreach each $splits {
        if {$each < $split} continue
        if {![catch {integrate $stage $extra $drive $length $start $each} waves]} {
            set split $each
            return $waves
        }
    }
    fail "the transition failed with the step split in [lindex $splits end]: $waves"
}

# a waveform of one half period, sampled in equal steps, at any time: the ring's half-period
# symmetry continues it, with ya and yb exchanged in each half period before or after it.
# `waves` is a list of {ya yb s}; `column` is 0, 1 or 2
proc ::andelay::transition::at {waves length column t} {
    set count [expr {[llength $waves] - 1}]
    set turns [expr {int(floor($t / $length))}]
    set t [expr {$t - $turns * $length}]
    if {($turns % 2) && $column < 2} { set column [expr {1 - $column}] }
    set position [expr {$t / $length * $count}]
    set index [expr {min(int($position), $count - 1)}]
    set fraction [expr {$position - $index}]
    return [expr {[lindex $waves $index $column] * (1.0 - $fraction) + [lindex $waves $index+1 $column] * $fraction}]
}

# the time at which column `rising` passes column `falling` upward, by linear interpolation
proc ::andelay::transition::crossing {waves length rising falling} {
    set count [expr {[llength $waves] - 1}]
    set previous ""
    set found {}
    for {set index 0} {$index <= $count} {incr index} {
        set difference [expr {[lindex $waves $index $rising] - [lindex $waves $index $falling]}]
        if {$previous ne "" && $previous < 0 && $difference >= 0} {
            lappend found [expr {($index - 1 + (-$previous) / ($difference - $previous)) * $length / $count}]
        }
        set previous $difference
    }
    if {[llength $found] != 1} {
        fail "[llength $found] crossings of the outputs in the half period, not one"
    }
    return [lindex $found 0]
}

# the drive of the next pass at every half step of a half period `length`, and its first state,
# from the last pass's waveforms `waves` of half period `old`, whose input crossed at `t_in` and
# output at `t_out`: the inputs are the outputs one delay earlier, and the next stage's waveforms
# are this stage's one delay later. The input crosses at `place` of the new half period:
# {drive start}
proc ::andelay::transition::drive {waves old t_in t_out length {inputs ""} {input_out ""}} {
    variable samples
    variable place
    if {$inputs eq ""} {
        set inputs $waves
        set input_out $t_out
    }
    set delay [expr {$t_out - $t_in}]
    set centre [expr {$place * $length}]
    set half [expr {0.5 * $length / $samples}]
    set drive {}
    for {set index 0} {$index <= 2 * $samples} {incr index} {
        set phase [expr {$index * $half - $centre}]
        set values {}
        set slopes {}
        foreach {source column t} [list $inputs 1 [expr {$input_out + $phase}] $inputs 0 [expr {$input_out + $phase}] \
                $waves 2 [expr {$t_in + $phase - $delay}] $waves 0 [expr {$t_in + $phase - $delay}] \
                $waves 1 [expr {$t_in + $phase - $delay}]] {
            lappend values [at $source $old $column $t]
            lappend slopes [expr {([at $source $old $column [expr {$t + 0.5 * $half}]]
                - [at $source $old $column [expr {$t - 0.5 * $half}]]) / $half}]
        }
        lappend drive [concat $values $slopes]
    }
    set start [lmap column {0 1 2} {at $waves $old $column [expr {$t_in - $centre}]}]
    return [list $drive $start]
}

# a first guess of the waveforms: the outputs' edges as hyperbolic tangents one delay after the
# input's at a quarter of the half period, and the tail node where a side carries the whole tail
# current: {waves t_in t_out}
proc ::andelay::transition::guess {stage delay length} {
    variable samples
    variable place
    set vdd [dict get $stage vdd]
    set vbp [dict get $stage vbp]
    set tail [::andelay::equations::root [list apply {{stage vdd vbp s} {
        set bulk [expr {[dict get $stage isolated] ? $s : 0.0}]
        lassign [::andelay::transition::nfet [dict get $stage pair] [dict get $stage celsius] [dict get $stage fingers] \
            $vdd $vbp $s $bulk] current
        expr {$current - [::andelay::transition::lookup [dict get $stage tail_current] $s]}
    }} $stage $vdd $vbp] 0.0 $vbp "the tail node of the switched pair"]
    set t_in [expr {$place * $length}]
    set t_out [expr {$t_in + $delay}]
    set waves {}
    for {set index 0} {$index <= $samples} {incr index} {
        set t [expr {$index * $length / $samples}]
        set rise [expr {0.5 * (1.0 + tanh(($t - $t_out) / (0.7 * $delay)))}]
        lappend waves [list [expr {$vdd - ($vdd - $vbp) * $rise}] [expr {$vbp + ($vdd - $vbp) * $rise}] $tail]
    }
    return [list $waves $t_in $t_out]
}

# one pass of the fixed point: the waveforms of a half period of `stages` delays, with the input
# crossing at `place` of it, give the drive; the integrated outputs are resampled in the same way
# about their own delay: {waves delay}
proc ::andelay::transition::pass {stage stages waves delay splitvar} {
    variable place
    upvar 1 $splitvar split
    set length [expr {$stages * $delay}]
    set t_in [expr {$place * $length}]
    lassign [drive $waves $length $t_in [expr {$t_in + $delay}] $length] feed start
    set out [integrate_stable $stage 0.0 $feed $length $start split]
    set fresh [expr {[crossing $out $length 1 0] - $t_in}]
    if {$fresh <= 0} { fail [format "the outputs crossed %.3g s before the inputs" [expr {-$fresh}]] }
    set next [expr {$stages * $fresh}]
    set count [expr {[llength $out] - 1}]
    set resampled {}
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$t_in + ($index - $place * $count) * $next / $count}]
        lappend resampled [lmap column {0 1 2} {at $out $length $column $t}]
    }
    return [list $resampled $fresh]
}

# the waveforms and delay as one vector, with the delay over `scale` so that it weighs as a volt
proc ::andelay::transition::flatten {waves delay scale} {
    return [concat {*}$waves [expr {$delay / $scale}]]
}

proc ::andelay::transition::unflatten {vector scale} {
    set waves {}
    for {set index 0} {$index < [llength $vector] - 1} {incr index 3} {
        lappend waves [lrange $vector $index $index+2]
    }
    return [list $waves [expr {[lindex $vector end] * $scale}]]
}

# the stage delay of the ring of `stages` identical stages as the fixed point of pass, found by
# Anderson's mixing of the last three passes (depth + 1), then the last stage with `extra` on its outputs and the
# first stage after it: a dict with the delays, the period, the levels and crossing of the outputs,
# their slope there, the tail node's lowest and the tail current's mean over the half period
proc ::andelay::transition::ring {stage stages extra estimate {from {}}} {
    variable passes
    variable tolerance
    variable settle_volts
    variable place
    if {[llength $from]} {
        # a solution at another supply moves with it: the outputs hang from vdd
        lassign $from waves estimate supply
        set shift [expr {[dict get $stage vdd] - $supply}]
        set waves [lmap state $waves {
            lassign $state ya yb s
            list [expr {$ya + $shift}] [expr {$yb + $shift}] $s
        }]
    } else {
        set waves [lindex [guess $stage $estimate [expr {$stages * $estimate}]] 0]
    }
    set x [flatten $waves $estimate $estimate]
    set history {}
    set settled 0
    for {set count 1} {$count <= $passes} {incr count} {
        lassign [unflatten $x $estimate] waves delay
        lassign [pass $stage $stages $waves $delay split] fresh_waves fresh
        set f [flatten $fresh_waves $fresh $estimate]
        set g [lmap a $f b $x {expr {$a - $b}}]
        # the outputs' change; the tail node follows them within a few steps and is left out
        set moved 0.0
        foreach {a b -} [lrange $g 0 end-1] { set moved [expr {max($moved, abs($a), abs($b))}] }
        if {abs($fresh / $delay - 1.0) < $tolerance && $moved < $settle_volts} {
            set waves $fresh_waves
            set delay $fresh
            set settled 1
            break
        }
        lappend history [list $x $g]
        set history [lrange $history end-$::andelay::transition::depth end]
        set x [mix $history]
    }
    if {!$settled} {
        fail [format "the stage delay did not settle in %d passes: %.4g s after %.4g s" $passes $fresh $delay]
    }
    set length [expr {$stages * $delay}]
    set t_in [expr {$place * $length}]
    set t_out [expr {$t_in + $delay}]
    # the last stage with the extra load, driven as every stage is, and the first stage, driven by it
    lassign [drive $waves $length $t_in $t_out $length] own start
    set loaded [integrate_stable $stage $extra $own $length $start split]
    set loaded_out [crossing $loaded $length 1 0]
    lassign [drive $waves $length $t_in $t_out $length $loaded $loaded_out] feed start
    set after [integrate_stable $stage 0.0 $feed $length $start split]
    set after_out [crossing $after $length 1 0]
    set delay_last [expr {$loaded_out - $t_in}]
    set delay_first [expr {$after_out - $t_in}]
    set period [expr {2.0 * (($stages - 2) * $delay + $delay_last + $delay_first)}]

    set high [::tcl::mathfunc::max {*}[lmap state $waves {lindex $state 1}]]
    set low [::tcl::mathfunc::min {*}[lmap state $waves {lindex $state 0}]]
    set h [expr {$length / ([llength $waves] - 1)}]
    set vx [at $waves $length 0 $t_out]
    set slope [expr {([at $waves $length 1 [expr {$t_out + 0.5 * $h}]] - [at $waves $length 0 [expr {$t_out + 0.5 * $h}]]
        - [at $waves $length 1 [expr {$t_out - 0.5 * $h}]] + [at $waves $length 0 [expr {$t_out - 0.5 * $h}]]) / $h}]
    set tail [::tcl::mathfunc::min {*}[lmap state $waves {lindex $state 2}]]
    # the tail current's mean over the half period, each sample once
    set table [dict get $stage tail_current]
    set currents [lmap state [lrange $waves 1 end] {lookup $table [lindex $state 2]}]
    set iss [expr {[::tcl::mathop::+ {*}$currents] / [llength $currents]}]
    # the capacitance on an output where the outputs cross, at the drive of that instant
    set index [expr {min(int(round($t_out / $length * ([llength $own] - 1))), [llength $own] - 1)}]
    set state [lmap column {0 1 2} {at $waves $length $column $t_out}]
    set c_x [lindex [nodes $stage 0.0 [lindex $own $index] $state] 1]
    return [dict create delay $delay delay_last $delay_last delay_first $delay_first period $period \
        f [expr {1.0 / $period}] high $high low $low vx $vx slope $slope tail_low $tail iss $iss c_x $c_x \
        passes $count waves $waves solution [list $waves $delay [dict get $stage vdd]]]
}

# Anderson's mixing: from the history of {x g}, g the step a pass takes from x, the next x is the
# step from the combination of the last ones whose steps cancel best in least squares
proc ::andelay::transition::mix {history} {
    lassign [lindex $history end] x g
    set depth [expr {[llength $history] - 1}]
    if {$depth == 0} { return [lmap a $x b $g {expr {$a + $b}}] }
    set dx {}
    set dg {}
    for {set index 0} {$index < $depth} {incr index} {
        lassign [lindex $history $index] xi gi
        lassign [lindex $history $index+1] xj gj
        lappend dx [lmap a $xj b $xi {expr {$a - $b}}]
        lappend dg [lmap a $gj b $gi {expr {$a - $b}}]
    }
    # normal equations of min |g - dg gamma|
    set matrix {}
    set right {}
    foreach row $dg {
        set line {}
        foreach column $dg { lappend line [::tcl::mathop::+ {*}[lmap a $row b $column {expr {$a * $b}}]] }
        lappend matrix $line
        lappend right [::tcl::mathop::+ {*}[lmap a $row b $g {expr {$a * $b}}]]
    }
    if {[catch {::math::linearalgebra::solveGauss $matrix $right} gamma]} {
        return [lmap a $x b $g {expr {$a + $b}}]
    }
    set next [lmap a $x b $g {expr {$a + $b}}]
    foreach weight $gamma ddx $dx ddg $dg {
        set next [lmap a $next p $ddx q $ddg {expr {$a - $weight * ($p + $q)}}]
    }
    return $next
}

# a stage whose tail carries `factor` times its current at every voltage
proc ::andelay::transition::scale_tail {stage factor} {
    lassign [dict get $stage tail_current] low step values
    return [dict replace $stage tail_current [list $low $step [lmap value $values {expr {$factor * $value}}]]]
}

package provide andelay::transition 0.1
