package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::size

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
proc case {name} { file join $::here cases $name }
set scratch [file join [temporaryDirectory] andelay-well-[pid]]
file mkdir $scratch

set fits [::andelay::equations::load_fits [file join $root data fits]]
set context [::andelay::equations::context $fits tt_27c 1.8]
set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
set substrate [dict replace $design pair_well 0]
proc relative {a b} { expr {abs($a - $b) / abs($b)} }

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# --- the well junction against the kit's model by hand

# sky130_fd_pr__model__parasitic__diode_pw2dn at tt: cj 0.38945 fF/um^2 times the corner's 0.982,
# mj 0.33982, pb 0.58758 V, at 1.3 V of reverse bias and 27 C (its tref is 30 C), so
# C = 0.38245 / (1 + 1.3 / 0.58758)^0.33982 = 0.2572 fF/um^2
test well-area-hand {the well junction per um^2 at 1.3 V against the kit's model by hand, within 2 %} -body {
    set table [dict get $context well]
    set value [::andelay::model::cv_at [dict get $table area] [dict get $table step] 1.3]
    set hand [expr {0.38945e-15 * 0.982 / pow(1.0 + 1.3 / 0.58758, 0.33982)}]
    list [expr {[relative $value $hand] < 0.02}] [format %.4g $value]
} -result {1 2.572e-16}

test well-falls {the well junction per um^2 falls as its reverse voltage rises, at 0 C and 85 C} -body {
    lmap corner {ss_0c ff_85c} {
        set table [dict get [::andelay::equations::context $fits $corner 1.8] well area]
        expr {[lindex $table 0] > [lindex $table 10] && [lindex $table 10] > [lindex $table end]}
    }
} -result {1 1}

test well-geometry {the well's area and perimeter follow the pair row of mag/delay_cell.tcl} -body {
    lassign [::andelay::equations::well_geometry 1 16] area perimeter
    set width [expr {0.58 + 18 * 1 + 17 * 0.28 + 2.0 * $::andelay::equations::well_side}]
    list [format %.3f [expr {$area - $width * $::andelay::equations::well_height}]] \
        [format %.3f [expr {$perimeter - 2.0 * ($width + $::andelay::equations::well_height)}]]
} -result {0.000 0.000}

test well-substrate {a pair on vss has no well junction} -body {
    {*}[::andelay::equations::well $context $substrate] 1.3
} -result 0.0

test well-table-garbled {a well table with a kind of another table fails} -body {
    set text [::andelay::spice::slurp [file join $root data fits cv_well.csv]]
    regsub -line {^(tt_0c,)area,} $text {\1cgg,} text
    ::andelay::fit::read_cv [write_file [file join $scratch cv_well_kind.csv] $text] {area perimeter}
} -returnCodes error -match glob -result {C-V table *: kind 'cgg' is none of area, perimeter}

test well-table-short {a well table that lacks a corner's perimeter row fails} -body {
    set text [::andelay::spice::slurp [file join $root data fits cv_well.csv]]
    regsub -line {^tt_0c,perimeter,[^\n]*\n} $text {} text
    ::andelay::fit::read_cv [write_file [file join $scratch cv_well_short.csv] $text] {area perimeter}
} -returnCodes error -match glob -result {C-V table *: tt_0c lacks a row}

test well-table-missing {a fit folder without the well's table fails} -body {
    set folder [file join $scratch fits-no-well]
    file delete -force $folder
    file copy [file join $root data fits] $folder
    file delete [file join $folder cv_well.csv]
    ::andelay::equations::load_fits $folder
} -returnCodes error -match glob -result {C-V table */cv_well.csv is missing}

test well-row-negative {a swept well junction that is not positive fails} -body {
    set figures {}
    for {set step 0} {$step < 21} {incr step} {
        dict set figures cwa_$step 2e-16
        dict set figures cwp_$step [expr {$step == 7 ? -1e-17 : 3e-16}]
    }
    ::andelay::fit::well_row $figures
} -returnCodes error -result {the well junction's perimeter capacitance is -1e-17 at step 7}

# --- the pair's bulk

test well-vsb {the pair in its own well sees no source-bulk voltage; on vss it sees the tail node} -body {
    list [::andelay::equations::pair_vsb $design 0.45] [::andelay::equations::pair_vsb $substrate 0.45] \
        [::andelay::equations::isolated [dict remove $design pair_well]]
} -result {0.0 0.45 0}

# the tail node carries the well's junction to vdd, which grows as the tail rises, in place of the
# pair's source junctions to vss, which shrink as it rises; the tail's own junction is common to both
test well-tail-node {the tail node's capacitance in the well less that on vss rises with the tail's voltage} -body {
    set levels [::andelay::equations::levels $context $design 40e-6]
    set well [::andelay::transition::stage $context $design $levels]
    set bulk [::andelay::transition::stage $context $substrate $levels]
    set difference [list apply {{well bulk v} {
        expr {[::andelay::transition::lookup [dict get $well tail_node] $v]
            - [::andelay::transition::lookup [dict get $bulk tail_node] $v]}
    }} $well $bulk]
    set junction [{*}[::andelay::equations::well $context $design] [expr {1.8 - 0.45}]]
    list [expr {[{*}$difference 0.6] > [{*}$difference 0.3]}] [expr {$junction > 10e-15}]
} -result {1 1}

test well-threshold {the pair's current at a tail node of 0.45 V is larger in its own well} -body {
    set row [::andelay::equations::row $context nfet [dict get $design pair_length]]
    lassign [::andelay::transition::nfet $row 27 8 1.25 1.25 0.45 0.45] well
    lassign [::andelay::transition::nfet $row 27 8 1.25 1.25 0.45 0.0] bulk
    expr {$well > 1.2 * $bulk}
} -result 1

# --- the written views

test well-netlist {the pair and its dummies have their bulk on tail, the replica's pair half on th} -body {
    set cell [::andelay::netlist::delay_cell $design]
    set bias [::andelay::netlist::bias_cell $design]
    set half [dict get [::andelay::equations::half_stage $design] pair]
    list [expr {[regexp -all {\nxm(a|b)[0-9]+ out[pn] in[pn] tail tail } $cell] == 2 * [dict get $design pair_fingers]}] \
        [regexp -all {\nxmdt[0-9]+ tail vss tail tail } $cell] [regexp -all { vss sky130_fd_pr__nfet} $cell] \
        [expr {[regexp -all {\nxmha[0-9]+ xh xh th th } $bias] == $half}]
} -result {1 2 2 1}

test well-netlist-substrate {with pair_well 0 the pair's bulk and the replica's pair half's are vss} -body {
    set cell [::andelay::netlist::delay_cell $substrate]
    set bias [::andelay::netlist::bias_cell $substrate]
    list [regexp -all { tail vss sky130_fd_pr__nfet} $cell] [regexp -all {\nxmha[0-9]+ xh xh th vss } $bias]
} -result [list [expr {2 * [dict get $design pair_fingers] + 2}] [dict get [::andelay::equations::half_stage $design] pair]]

# the schematic netlists carry no well junction, as Magic's extraction gives it only as 120 aF/um^2
# of area capacitance (4.9 fF for the committed 40.5 um^2 well) where the kit's junction model
# gives about 24 fF at 1.3 V; the equations take the model's, and the frequency barely depends on
# it. On the resized ring (pair of 4 a side) it moved by 0.56 %, which is listed as
# andelay:well_tail_insensitive, and the case then expects the miss
test well-tail-insensitive {a fifth of the well's junction, near what Magic extracts, moves the predicted frequency by under 0.5 %, or the miss is listed} -body {
    set ictl 46e-6
    set base [dict get [::andelay::equations::point $context $design $ictl] f]
    set fifth $context
    foreach kind {area perimeter} {
        dict set fifth well $kind [lmap value [dict get $context well $kind] {expr {0.2 * $value}}]
    }
    set point [::andelay::equations::point $fifth $design $ictl]
    set listed [regexp -line {^andelay:well_tail_insensitive\s} [::andelay::spice::slurp [file join $root signoff pending]]]
    expr {([relative [dict get $point f] $base] < 0.005) != $listed}
} -result 1

# signoff run signoff/delay_cell.toml printed delay_cell.area_um2=279.94 for the committed cell
# (2026-12-26), 19.2 x 14.58 um
test well-cell-area {the area estimate's delay cell is the drawn outline, 279.94 um^2 at the committed sizes} -body {
    format %.2f [::andelay::size::cell_area $design]
} -result 279.94

test well-sizes-missing {a sizes table without pair_well fails} -body {
    set text [::andelay::spice::slurp [file join $root data size ring4.csv]]
    regsub -line {^pair_well,[^\n]*\n} $text {} text
    ::andelay::netlist::read_sizes [write_file [file join $scratch no_well.csv] $text]
} -returnCodes error -match glob -result {sizes table * has no row pair_well}

# --- pushing, review finding 14

# the body effect is what the well removes: over the upper half of the supply range, where the
# tail and the bias cell have headroom, the committed sizes with the pair on vss rose 10.6 %/V and
# in the well -0.1 %/V (2026-12-25, before the resize)
test well-pushing {over 1.8 to 1.98 V the ring rises over 8 %/V with the pair on vss and under 2 %/V in its well} -body {
    lmap sizes [list $substrate $design] {
        set ictl [::andelay::equations::control_for $context $sizes 100e6]
        set frequencies [lindex [::andelay::equations::pushing $fits tt_27c $sizes $ictl \
            [::andelay::equations::point $context $sizes $ictl]] 1]
        set slope [expr {100.0 * ([lindex $frequencies end] / [lindex $frequencies 2] - 1.0) / 0.18}]
        expr {$sizes eq $substrate ? $slope > 8.0 : abs($slope) < 2.0}
    }
} -result {1 1}

# --- the control current

# from warm starts the secant bounced between 119.3 and 120.6 MHz for ten points here
test well-control-sf0c {the control current for 120 MHz at sf 0 C on the first well design closes within 0.02 %} -body {
    set first [::andelay::netlist::read_sizes [case designs/well_first.csv]]
    set sf [::andelay::equations::context $fits sf_0c 1.8]
    lassign [::andelay::equations::control_point $sf $first 120e6] ictl point
    list [format %.3g $ictl] [expr {[relative [dict get $point f] 120e6] < 2e-4}]
} -result {6.26e-05 1}

cleanupTests
