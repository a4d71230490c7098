package require Tcl 8.6
package require andelay::equations
package require andelay::check
package require andelay::netlist

namespace eval ::andelay::size {
    # the sizing limits at every corner, with the datasheet load on outp and outn
    variable limits {
        f_low 80e6
        f_high 120e6
        margin 0.1
        amp_headroom 0.1
        loop_overshoot 0.25
        pushing 5.0
        jitter 4e-12
        jitter_aim 2.1e-12
        current 0.8e-3
        area 10000.0
    }

    # the ten signed corners; the core current counts at tt only
    variable corners {tt_0c tt_85c ss_0c ss_85c ff_0c ff_85c fs_0c fs_85c sf_0c sf_85c}
    variable current_corners {tt_0c tt_85c}

    # the search looks at the corners that bind first, then checks the winner at all ten
    variable screen {ss_0c tt_0c ff_85c}

    # the datasheet range reaches 5 % past the widest corner on each side
    variable range_margin 0.05

    # the search begins at the best of these; the last is the ring sized before the filters
    variable starts {
        {pair_length 1 pair_fingers 8 pair_well 1 load_length 0.35 load_fingers 8 cap_length 1
            cap_n_fingers 0 cap_p_fingers 0 tail_length 2 tail_fingers 96 reference_fingers 64
            replica_divisor 2 amp_fingers 1 amp_bias_fingers 2 cc_side 20
            filter_p_length 3.5 filter_cap_side 60}
        {pair_length 1 pair_fingers 8 pair_well 1 load_length 0.35 load_fingers 8 cap_length 1
            cap_n_fingers 0 cap_p_fingers 0 tail_length 2 tail_fingers 80 reference_fingers 48
            replica_divisor 2 amp_fingers 1 amp_bias_fingers 2 cc_side 20
            filter_p_length 7 filter_cap_side 45}
        {pair_length 1 pair_fingers 8 pair_well 1 load_length 0.35 load_fingers 6 cap_length 1
            cap_n_fingers 2 cap_p_fingers 0 tail_length 2 tail_fingers 96 reference_fingers 64
            replica_divisor 2 amp_fingers 1 amp_bias_fingers 2 cc_side 20
            filter_p_length 3.5 filter_cap_side 60}
        {pair_length 1 pair_fingers 8 pair_well 1 load_length 0.35 load_fingers 8 cap_length 1
            cap_n_fingers 0 cap_p_fingers 0 tail_length 2 tail_fingers 80 reference_fingers 48
            replica_divisor 2 amp_fingers 1 amp_bias_fingers 2 cc_side 20
            filter_p_length 0 filter_cap_side 0}
    }

    # the values the search may give each size: characterised lengths and whole fingers. vbp's
    # filter takes the two shortest resistors: with 14 um its pole fell to 0.2 MHz, and a pole of
    # 0.1 MHz left the jitter bench's noiseless run drifting by 18.5 ps after the ring's start
    # (review row F5). The pair
    # is drawn in two-finger units, in ABBA order, so an even number of units keeps its centroid.
    # mag/delay_cell.tcl has no row for pfet load capacitors, so the search offers none (it chose
    # two per side once, 2026-12-25, and the layout refused the sizes)
    variable choices {
        pair_length {0.5 1 2}
        pair_fingers {4 8 12 16 20}
        load_fingers {4 6 8}
        tail_length {1 2}
        tail_fingers {48 64 80 96 128}
        reference_fingers {16 32 48 64 96}
        cap_n_fingers {0 1 2 3 4 6}
        cap_p_fingers {0}
        replica_divisor {1 2}
        amp_fingers {1 2 4}
        amp_bias_fingers {2 4 8}
        cc_side {14 20 28}
        filter_p_length {0 3.5 7}
        filter_cap_side {0 30 45 60}
    }

    # the amplifier's devices the search does not vary: long pfet pair and tail, long nfet mirror
    variable fixed {amp_length 2 amp_load_length 2 amp_load_fingers 2 amp_tail_length 2 amp_tail_fingers 2}

    # the n-well ring over a deep n-well's edge, 1.03 um inside and 0.4 um outside
    variable well_ring 1.43

    # a filter resistor's meander: the 0.35 um bar and 0.8 um to the next, and each head's length
    # (the contact's 2.16 um poly extension and its contact)
    variable filter_pitch 1.15

    # the shortest filter resistor, ten squares of the 0.35 um bar
    variable filter_least 3.5
    variable filter_head 2.7

    # passes over every size; a third pass took the search with the isolated pair past 20 minutes
    variable passes 2

    # finger counts and the kit's device each length is drawn as (lib/andelay/netlist.tcl). The
    # capacitor fingers are optional, so their counts may be 0
    variable counts {pair_fingers load_fingers tail_fingers reference_fingers amp_fingers amp_bias_fingers
        amp_load_fingers amp_tail_fingers}
    variable optional_counts {cap_n_fingers cap_p_fingers}
    variable nfet_lengths {pair_length tail_length cap_length amp_load_length}
    variable pfet_lengths {load_length amp_length amp_tail_length}

    # the kit's DRC deck, and the least MIM side read from it per deck
    variable tech sky130A/libs.tech/magic/sky130A.tech
    variable mim_sides {}
}

proc ::andelay::size::fail {message} {
    return -code error -errorcode {ANDELAY SIZE} $message
}

# silicon area estimate of the ring in um^2: the delay cell as mag/delay_cell.tcl draws it; for
# the cells not drawn yet each finger's gate and its share of source and drain with spacing,
# doubled for wiring and wells; the MIM capacitor and the guard ring
proc ::andelay::size::area {design} {
    variable well_ring
    variable filter_pitch
    variable filter_head
    dict with design {}
    set stages $::andelay::equations::stages
    set finger [list apply {{width length count} {expr {$count * ($width + 0.6) * ($length + 0.85)}}}]
    set mirror [{*}$finger 2 $tail_length [expr {$stages * $tail_fingers + $tail_fingers / 2 + 2}]]
    set replica [{*}$finger 3 $load_length $load_fingers]
    set half [::andelay::equations::half_stage $design]
    set bias [expr {$replica + [{*}$finger 2 $tail_length $reference_fingers]
        + [{*}$finger 3 $load_length [expr {2 * [dict get $half load]}]]
        + [{*}$finger 2 $pair_length [dict get $half pair]] + [{*}$finger 2 $tail_length [dict get $half tail]]
        + [{*}$finger 3 $amp_length [expr {2 * $amp_fingers}]] + [{*}$finger 2 $amp_load_length [expr {2 * $amp_load_fingers}]]
        + [{*}$finger 3 $amp_tail_length [expr {2 * $amp_tail_fingers}]] + [{*}$finger 2 $tail_length [expr {$amp_bias_fingers + 1}]]}]
    # the bias cell's pair half in its own p-well adds the deep n-well's ring round it
    if {[::andelay::equations::isolated $design]} {
        lassign [::andelay::equations::well_size $pair_length [dict get $half pair]] width height
        set bias [expr {$bias + ($width + 2.0 * $well_ring) * ($height + 2.0 * $well_ring) - $width * $height}]
    }
    # vbp's filter: the resistor as a meander of its length at the pitch below with its heads,
    # beside the devices. Its MIM capacitor is stacked over the tail mirror, which leaves met3
    # under it free, so only what it has beyond the mirror's estimate counts
    set filter [::andelay::equations::filters $design]
    set length [dict get $filter p_length]
    set resistor 0.0
    if {$length > 0} { set resistor [expr {$filter_pitch * ($length + 2.0 * $filter_head)}] }
    set side [dict get $filter cap_side]
    if {$side > 0} {
        set resistor [expr {$resistor + max(0.0, ($side + 2.0) ** 2 - 2.0 * $mirror)}]
    }
    # the MIM capacitor is counted beside the devices, with 1 um round it
    set capacitor [expr {($cc_side + 2.0) ** 2}]
    set core [expr {$stages * [cell_area $design] + 2.0 * ($mirror + $bias) + $capacitor + $resistor}]
    # a guard ring 2 um wide round a square core
    return [expr {$core + 4.0 * 2.0 * sqrt($core)}]
}

# the delay cell's outline as mag/delay_cell.tcl draws it: the widest row with its margin, rounded
# up to 0.1 um, by 14.58 um
proc ::andelay::size::cell_area {design} {
    dict with design {}
    set row [list apply {{length nf} {expr {0.58 + $nf * $length + ($nf - 1) * 0.28}}}]
    lassign [::andelay::equations::well_size $pair_length [expr {2 * $pair_fingers}]] well
    set pair [expr {$well - 2.0 * $::andelay::equations::well_side}]
    set margin [expr {[::andelay::equations::isolated $design] ? 3.05 : 1.1}]
    set width [expr {max([{*}$row $cap_length [expr {2 * $cap_n_fingers + 2}]] + 1.5, $pair + 2.0 * $margin,
        [{*}$row $load_length [expr {4 * $load_fingers + 2}]] + 3.0)}]
    return [expr {ceil($width * 10 - 1e-6) / 10.0 * 14.58}]
}

# the model regions of every device the equations use, at one corner and control current:
# {type length region ...}
proc ::andelay::size::regions {context design point} {
    dict with design {}
    dict with point {}
    set celsius [dict get $context celsius]
    set row [list apply {{context type length} {::andelay::equations::row $context $type $length}} $context]
    set drop [expr {$vdd - $vx}]
    set pair [expr {$vx - $tail}]
    return [list \
        nfet $pair_length [::andelay::model::region [{*}$row nfet $pair_length] $celsius $pair $pair \
            [::andelay::equations::pair_vsb $design $tail]] \
        pfet $load_length [::andelay::model::region [{*}$row pfet $load_length] $celsius $drop $drop 0] \
        pfet $load_length [::andelay::model::region [{*}$row pfet $load_length] $celsius $swing $drop 0] \
        pfet $load_length [::andelay::model::region [{*}$row pfet $load_length] $celsius $swing $swing 0] \
        nfet $tail_length [::andelay::model::region [{*}$row nfet $tail_length] $celsius $vgs_ref $tail 0] \
        nfet $tail_length [::andelay::model::region [{*}$row nfet $tail_length] $celsius $vgs_ref $vref 0] \
        nfet $tail_length [::andelay::model::region [{*}$row nfet $tail_length] $celsius $vgs_ref $th 0] \
        nfet $pair_length [::andelay::model::region [{*}$row nfet $pair_length] $celsius [expr {$xh - $th}] [expr {$xh - $th}] \
            [::andelay::equations::pair_vsb $design $th]] \
        pfet $load_length [::andelay::model::region [{*}$row pfet $load_length] $celsius [expr {$vdd - $xh}] [expr {$vdd - $xh}] 0] \
        pfet $load_length [::andelay::model::region [{*}$row pfet $load_length] $celsius $swing [expr {$vdd - $xh}] 0] \
        pfet $amp_length [::andelay::model::region [{*}$row pfet $amp_length] $celsius $amp_vsg [expr {$amp_source - $amp_aa}] 0] \
        nfet $amp_load_length [::andelay::model::region [{*}$row nfet $amp_load_length] $celsius $amp_aa $amp_aa 0] \
        pfet $amp_tail_length [::andelay::model::region [{*}$row pfet $amp_tail_length] $celsius [expr {$vdd - $amp_pb}] $amp_headroom 0] \
        nfet $tail_length [::andelay::model::region [{*}$row nfet $tail_length] $celsius $vgs_ref $amp_pb 0]]
}

# every region asked of the gate; the first refusal is returned as an error
proc ::andelay::size::ask_gate {verdicts corner regions} {
    foreach {type length region} $regions {
        ::andelay::check::gate_query $verdicts $type $length $corner $region
    }
}

# the figures of a design at a list of corners: a dict from corner to the figures at 100 MHz
proc ::andelay::size::evaluate {fits design corners verdicts} {
    set result {}
    foreach corner $corners {
        set figures [::andelay::equations::corner_figures $fits $corner $design 100e6]
        set context [::andelay::equations::context $fits $corner 1.8]
        set regions [regions $context $design [dict get $figures point]]
        ask_gate $verdicts $corner $regions
        dict set figures regions $regions
        dict set result $corner $figures
    }
    return $result
}

# how far a design is from its limits: the worst over the corners of pushing, jitter and the
# tail margin, each against its limit, so that the search trades them evenly, and a twentieth of
# their mean, so that a figure that does not bind still improves; the current at tt, the area, the
# tail and amplifier margins at 1.62 V and the loop's overshoot are hard bounds that add their excess
proc ::andelay::size::score {design evaluation} {
    variable limits
    variable current_corners
    set worst 0.0
    set sum 0.0
    set count 0
    set penalty 0.0
    dict for {corner figures} $evaluation {
        set margin [dict get $figures margin_1v62]
        set headroom [expr {$margin > 0 ? [dict get $limits margin] / $margin : 100.0 - $margin}]
        set ratios [list [expr {abs([dict get $figures pushing]) / [dict get $limits pushing]}] \
            [expr {[dict get $figures jitter sigma] / [dict get $limits jitter]}] $headroom]
        set worst [expr {max($worst, [::tcl::mathfunc::max {*}$ratios])}]
        # the tail's margin at 1.62 V is a hard bound too: with the regulated reference, pushing
        # no longer ties it to the other figures, and a design that traded it for jitter stopped
        # oscillating at 1.62 V at ss_0c and sf_0c (make verify-pushing, 2026-12-25)
        set short [expr {1.0 - $margin / [dict get $limits margin]}]
        if {$short > 0} { set penalty [expr {$penalty + 100.0 * $short}] }
        set sum [expr {$sum + [::tcl::mathfunc::max {*}$ratios] + [::tcl::mathop::+ {*}$ratios]}]
        incr count 4
        set over [expr {[dict get $figures loop overshoot] / [dict get $limits loop_overshoot] - 1.0}]
        if {$over > 0} { set penalty [expr {$penalty + 100.0 * $over}] }
        set short [expr {1.0 - ([dict get $figures amp_headroom_1v62] - [dict get $figures amp_vdsat_1v62]) / [dict get $limits amp_headroom]}]
        if {$short > 0} { set penalty [expr {$penalty + 100.0 * $short}] }
        if {$corner in $current_corners} {
            set over [expr {[dict get $figures point current] / [dict get $limits current] - 1.0}]
            if {$over > 0} { set penalty [expr {$penalty + 100.0 * $over}] }
        }
    }
    set over [expr {[area $design] / [dict get $limits area] - 1.0}]
    if {$over > 0} { set penalty [expr {$penalty + 100.0 * $over}] }
    return [expr {$worst + 0.05 * $sum / $count + $penalty}]
}

# the least width of a MIM capacitor in um, rule capm.1 of the kit's Magic DRC deck. The deck
# gives its DRC values in nm (poly.1a reads 150 there)
proc ::andelay::size::mim_side {{path ""}} {
    variable tech
    variable mim_sides
    if {$path eq ""} {
        set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set path [file join $kit $tech]
    }
    if {[dict exists $mim_sides $path]} { return [dict get $mim_sides $path] }
    if {![file readable $path] || [catch {::andelay::spice::slurp $path} text]} {
        fail "the kit's DRC deck $path can't be read for capm.1"
    }
    if {![regexp -line {^\s*width\s+\*mimcap\s+([0-9]+)\s+"[^"]*\(capm\.1\)"} $text -> nanometres]} {
        fail "the kit's DRC deck $path has no MIM width rule capm.1"
    }
    set side [expr {$nanometres / 1000.0}]
    dict set mim_sides $path $side
    return $side
}

# a sizes table the kit can draw: whole finger counts, characterised lengths, a MIM side of at
# least capm.1 and a replica divisor that divides what it divides. The first refusal is an error
# naming the row and the rule
proc ::andelay::size::check_sizes {design {tech ""}} {
    variable counts
    variable optional_counts
    variable nfet_lengths
    variable pfet_lengths
    foreach name [concat $counts $optional_counts {pair_well replica_divisor cc_side} $nfet_lengths $pfet_lengths] {
        if {![dict exists $design $name]} { fail "the sizes have no row $name" }
    }

    foreach name [concat $counts replica_divisor] {
        set value [dict get $design $name]
        if {![string is entier -strict $value] || $value < 1} {
            fail "$name $value is not a whole number of 1 or more"
        }
    }
    foreach name $optional_counts {
        set value [dict get $design $name]
        if {![string is entier -strict $value] || $value < 0} {
            fail "$name $value is not a whole number of 0 or more"
        }
    }
    if {[dict exists $design filter_p_length]} {
        set value [dict get $design filter_p_length]
        if {![string is double -strict $value] || $value < 0 || ($value > 0 && $value < $::andelay::size::filter_least)} {
            fail "filter_p_length $value um is neither 0 (no filter) nor a resistor of at least $::andelay::size::filter_least um"
        }
    }
    if {[dict exists $design filter_cap_side]} {
        set value [dict get $design filter_cap_side]
        if {![string is double -strict $value] || $value < 0 || ($value > 0 && $value < [mim_side $tech])} {
            fail "filter_cap_side $value um is neither 0 (no capacitor) nor at least the least MIM width of [mim_side $tech] um (capm.1)"
        }
    }
    if {[dict get $design pair_well] ni {0 1}} {
        fail "pair_well [dict get $design pair_well] is neither 0 (pair on vss) nor 1 (pair in its own p-well)"
    }

    set least [mim_side $tech]
    set side [dict get $design cc_side]
    if {![string is double -strict $side] || $side < $least} {
        fail "cc_side $side um is under the least MIM width of $least um (capm.1)"
    }

    # cap_length must be an nfet length, and a pfet length too where pfet capacitors are drawn
    set pfet $pfet_lengths
    if {[dict get $design cap_p_fingers] > 0} { lappend pfet cap_length }
    foreach {type names} [list nfet $nfet_lengths pfet $pfet] {
        set lengths [dict get [::andelay::characterise::device $type] lengths]
        foreach name $names {
            if {[dict get $design $name] ni $lengths} {
                fail "$name [dict get $design $name] um is no characterised $type length ([join $lengths {, }] um)"
            }
        }
    }

    # the vbp replica's tail is half a stage's tail
    if {[dict get $design tail_fingers] % 2} {
        fail "tail_fingers [dict get $design tail_fingers] is odd, so the vbp replica can't take half of them"
    }
    if {[catch {::andelay::equations::half_stage $design} message]} {
        fail "replica_divisor [dict get $design replica_divisor]: $message"
    }
}

# a design that can't be evaluated or that the gate refuses scores infinitely
proc ::andelay::size::try {fits design corners verdicts} {
    if {[catch {check_sizes $design} reason]} { return [list Inf {} $reason] }
    # the control current stays at or below Iss, so the mirror ratio is at least 1
    if {[dict get $design reference_fingers] > [dict get $design tail_fingers]} {
        return [list Inf {} "more reference than tail fingers"]
    }
    if {[catch {evaluate $fits $design $corners $verdicts} evaluation]} {
        return [list Inf {} $evaluation]
    }
    return [list [score $design $evaluation] $evaluation ""]
}

# the gate at the corners that the screen leaves out, at the control current for 100 MHz
proc ::andelay::size::gate_elsewhere {fits design verdicts} {
    variable corners
    variable screen
    foreach corner $corners {
        if {$corner in $screen} continue
        set context [::andelay::equations::context $fits $corner 1.8]
        set ictl [::andelay::equations::control_for $context $design 100e6]
        set point [::andelay::equations::point $context $design $ictl]
        ask_gate $verdicts $corner [regions $context $design $point]
    }
}

# coordinate search from the best start design over the screening corners: each size in turn takes
# the value that scores best, for a set number of passes
proc ::andelay::size::search {fits verdicts} {
    variable starts
    variable choices
    variable screen
    variable passes
    set best Inf
    set reasons {}
    variable fixed
    set count 0
    foreach start $starts {
        set start [dict merge $start $fixed]
        lassign [try $fits $start $screen $verdicts] score - reason
        incr count
        if {$score < Inf && [catch {gate_elsewhere $fits $start $verdicts} reason]} { set score Inf }
        if {$score < $best} {
            set best $score
            set design $start
        } elseif {$score == Inf} {
            lappend reasons $reason
        }
    }
    if {$best == Inf} { fail "every start design fails: [join $reasons {; }]" }
    for {set pass 0} {$pass < $passes} {incr pass} {
        dict for {name values} $choices {
            foreach value $values {
                if {$value == [dict get $design $name]} continue
                set trial [dict replace $design $name $value]
                lassign [try $fits $trial $screen $verdicts] score
                incr count
                if {$score < $best && ![catch {gate_elsewhere $fits $trial $verdicts}]} {
                    set best $score
                    set design $trial
                }
            }
        }
    }
    return [list $design $best $count]
}

# the datasheet control range: 5 % below the least current for 80 MHz and above the greatest
# for 120 MHz over the corners
proc ::andelay::size::control_range {fits design} {
    variable corners
    variable limits
    variable range_margin
    set low Inf
    set high 0.0
    foreach corner $corners {
        set context [::andelay::equations::context $fits $corner 1.8]
        set low [expr {min($low, [::andelay::equations::control_for $context $design [dict get $limits f_low]])}]
        set high [expr {max($high, [::andelay::equations::control_for $context $design [dict get $limits f_high]])}]
    }
    return [list [expr {floor($low * (1.0 - $range_margin) * 1e7) / 1e7}] \
        [expr {ceil($high * (1.0 + $range_margin) * 1e7) / 1e7}]]
}

# frequency at both ends of the range, and the tail margin at the top, per corner
proc ::andelay::size::range_ends {fits design low high corners} {
    set ends {}
    foreach corner $corners {
        set context [::andelay::equations::context $fits $corner 1.8]
        set bottom [::andelay::equations::point $context $design $low]
        set top [::andelay::equations::point $context $design $high]
        dict set ends $corner [dict create f_min [dict get $bottom f] f_max [dict get $top f] \
            margin_top [dict get $top margin]]
    }
    return $ends
}

# one row per corner and figure against its limit: {corner figure value limit sense margin verdict}
proc ::andelay::size::table {design evaluation ends} {
    variable limits
    variable current_corners
    set rows {}
    dict for {corner figures} $evaluation {
        set end [dict get $ends $corner]
        set checks [list \
            f_min [dict get $end f_min] [dict get $limits f_low] max \
            f_max [dict get $end f_max] [dict get $limits f_high] min \
            margin_top [dict get $end margin_top] 0.0 min \
            margin_1v62 [dict get $figures margin_1v62] [dict get $limits margin] min \
            pushing [expr {abs([dict get $figures pushing])}] [dict get $limits pushing] max \
            jitter [dict get $figures jitter sigma] [dict get $limits jitter] max \
            loop_overshoot [dict get $figures loop overshoot] [dict get $limits loop_overshoot] max \
            amp_margin_1v62 [expr {[dict get $figures amp_headroom_1v62] - [dict get $figures amp_vdsat_1v62]}] \
                [dict get $limits amp_headroom] min]
        if {$corner in $current_corners} {
            lappend checks current [dict get $figures point current] [dict get $limits current] max
        }
        foreach {figure value limit sense} $checks {
            lappend rows [verdict $corner $figure $value $limit $sense]
        }
    }
    lappend rows [verdict all area [area $design] [dict get $limits area] max]
    set misses [lsearch -all -inline -index 6 $rows MISS]
    set passes [lsearch -all -inline -index 6 $rows pass]
    return [concat $misses $passes]
}

# the pending key of a table row; the area row holds for all corners, so it has none
proc ::andelay::size::key {row} {
    lassign $row corner figure
    return andelay:size_[expr {$corner eq "all" ? $figure : "${figure}_$corner"}]
}

# margin is signed so that a positive margin passes, whichever side the limit binds
proc ::andelay::size::verdict {corner figure value limit sense} {
    switch -- $sense {
        max { set margin [expr {$limit - $value}] }
        min { set margin [expr {$value - $limit}] }
        default { fail "no sense '$sense'" }
    }
    return [list $corner $figure $value $limit $sense $margin [expr {$margin >= 0 ? "pass" : "MISS"}]]
}

# the worst row of one figure over the corners: least margin; the first wins a tie
proc ::andelay::size::worst {rows figure} {
    set found {}
    foreach row $rows {
        if {[lindex $row 1] ne $figure} continue
        if {$found eq "" || [lindex $row 5] < [lindex $found 5]} { set found $row }
    }
    if {$found eq ""} { fail "no row of $figure" }
    return $found
}

# the worst row of each figure over the corners, as markdown table rows for doc/ring4.md:
# figure, limit, worst value, its corner and how many corners miss
proc ::andelay::size::worst_table {rows} {
    set shown {
        f_min {{f at the bottom of the range} 1e-6 MHz %.1f}
        f_max {{f at the top of the range} 1e-6 MHz %.1f}
        margin_top {{tail margin at the top of the range, 1.8 V} 1 V %.3f}
        margin_1v62 {{tail margin at 1.62 V} 1 V %.3f}
        pushing {pushing 1 %/V %.1f}
        jitter {jitter 1e12 ps %.1f}
        loop_overshoot {{bias loop overshoot, control current step} 100 % %.1f}
        amp_margin_1v62 {{amplifier tail margin at 1.62 V} 1 V %.3f}
        current {{core current at 100 MHz (tt)} 1e3 mA %.3f}
        area {{area estimate} 1 um^2 %.0f}
    }
    set lines [list "| figure | limit | worst | corner | corners that miss |" "|---|---|---|---|---|"]
    dict for {figure style} $shown {
        lassign $style label factor unit pattern
        set found [worst $rows $figure]
        lassign $found corner - value limit sense
        set all [lsearch -all -inline -index 1 $rows $figure]
        set missed [llength [lsearch -all -inline -index 6 $all MISS]]
        lappend lines [format "| %s | %s %s %s | %s %s | %s | %d of %d |" $label \
            [expr {$sense eq "max" ? "at most" : "at least"}] [format $pattern [expr {$limit * $factor}]] $unit \
            [format $pattern [expr {$value * $factor}]] $unit [string map {_ " " c " \u00b0C"} $corner] \
            $missed [llength $all]]
    }
    return [join $lines \n]
}

# the printed table: a row per corner and figure, misses first
proc ::andelay::size::format_table {rows} {
    set scale {f_min {1e-6 MHz} f_max {1e-6 MHz} margin_top {1 V} margin_1v62 {1 V} pushing {1 %/V}
        loop_overshoot {100 %} amp_margin_1v62 {1 V}
        jitter {1e12 ps} current {1e3 mA} area {1 um^2}}
    set lines [list [format "%-5s %-7s %-12s %10s %10s %10s %s" verdict corner figure value limit margin unit]]
    foreach row $rows {
        lassign $row corner figure value limit sense margin verdict
        lassign [dict get $scale $figure] factor unit
        lappend lines [format "%-5s %-7s %-12s %10.4g %10.4g %+10.3g %s (%s)" $verdict $corner $figure \
            [expr {$value * $factor}] [expr {$limit * $factor}] [expr {$margin * $factor}] $unit \
            [expr {$sense eq "max" ? "at most" : "at least"}]]
    }
    return [join $lines \n]
}

# the sizes table, the predictions per corner and the netlists: {relative-path text}
proc ::andelay::size::views {design evaluation typical low high ends} {
    set title "# generated by bin/andelay size (make size) from the committed fits"
    set lines [list $title name,value,unit]
    set units {pair_length um load_length um cap_length um tail_length um filter_p_length um filter_cap_side um}
    dict for {name value} $design {
        lappend lines [join [list $name $value [expr {[dict exists $units $name] ? [dict get $units $name] : ""}]] ,]
    }
    lappend lines "replica_tail_fingers,[expr {[dict get $design tail_fingers] / 2}]," \
        "replica_load_fingers,[dict get $design load_fingers]," \
        [format "ictl_min,%.4g,A" $low] [format "ictl_max,%.4g,A" $high]
    set sizes [join $lines \n]

    set parts {node tails reference replica amplifier half filter_p}
    set columns [concat {corner ictl_100 iss vbp vx tail vdsat margin margin_1v62 load f_min f_max current pushing jitter pn1m_db
        vbn vref half_current amp_current overshoot peak_time settle_time loop_p1 loop_unity loop_p2 phase_margin
        filter_p_pole} \
        [lmap part $parts {string cat jitter_ $part}]]
    set lines [list $title [join $columns ,]]
    dict for {corner figures} [dict merge $evaluation $typical] {
        set point [dict get $figures point]
        set values [list $corner [dict get $figures ictl]]
        foreach name {iss vbp vx tail vdsat margin} { lappend values [dict get $point $name] }
        lappend values [dict get $figures margin_1v62] [dict get $point load] \
            [dict get $ends $corner f_min] [dict get $ends $corner f_max] [dict get $point current] \
            [dict get $figures pushing] [dict get $figures jitter sigma] [dict get $figures jitter pn1m_db] \
            [dict get $point vgs_ref] [dict get $point vref] [dict get $point half_current] [dict get $point amp_current] \
            [dict get $figures loop overshoot] [dict get $figures loop peak_time] [dict get $figures loop settle_time] \
            [dict get $figures loop p1] [dict get $figures loop unity] [dict get $figures loop p2] \
            [dict get $figures loop phase_margin] [dict get $figures jitter filter_p_pole]
        foreach part $parts { lappend values [dict get $figures jitter $part] }
        lappend lines [join [lmap value $values {expr {[string is double -strict $value] ? [format %.5g $value] : $value}}] ,]
    }
    set predictions [join $lines \n]
    set iss [dict get $typical tt_27c point iss]
    return [list data/size/ring4.csv $sizes data/size/prediction.csv $predictions {*}[::andelay::netlist::views $design] \
        benches/stage.sp [::andelay::netlist::stage_bench $design $iss] \
        benches/gate_points.sp [::andelay::netlist::gate_points_bench $design $iss]]
}

package provide andelay::size 0.1
