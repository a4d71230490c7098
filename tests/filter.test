package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]
lappend ::auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require andelay::size
package require andelay::check
package require andelay::jitter::predict

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
set scratch [file join [temporaryDirectory] andelay-filter-[pid]]
file mkdir $scratch

set fits [::andelay::equations::load_fits [file join $root data fits]]
set design [::andelay::netlist::read_sizes [file join $root data size ring4.csv]]
set plain [dict merge $design {filter_p_length 0 filter_cap_side 0}]
set filtered [dict merge $design {filter_p_length 150 filter_cap_side 30}]
set context [::andelay::equations::context $fits tt_27c 1.8]

proc relative {a b} { expr {abs($a - $b) / abs($b)} }

# --- the written bias cell and ring

test filter-netlist {the filter is a kit poly resistor from vrep to vbp over vdd with a MIM from vbp to vdd, and the half-stage replica's gated loads sit on vrep} -body {
    set text [::andelay::netlist::bias_cell $filtered]
    list [regexp -line {^xrp vrep vbp vdd sky130_fd_pr__res_xhigh_po_0p35 l=150$} $text] \
        [regexp -line {^xcf vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30$} $text] \
        [regexp -all -line {^xmrl[0-9]+ vrep vrep vdd vdd } $text] [regexp -all -line {^xmhg[0-9]+ xh vrep vdd vdd } $text] \
        [regexp -line {^\.subckt bias_cell ictl vbn vrep vbp vdd vss$} $text]
} -result [list 1 1 [dict get $design load_fingers] [dict get [::andelay::equations::half_stage $design] load] 1]

test filter-netlist-none {without the filter the replica drives vbp directly, with no resistor and no capacitor} -body {
    set text [::andelay::netlist::bias_cell $plain]
    set ring [::andelay::netlist::ring4 $plain]
    list [regexp {res_xhigh|xcf } $text] [regexp -all -line {^xmrl[0-9]+ vbp vbp vdd vdd } $text] \
        [regexp -all -line {^xmhg[0-9]+ xh vbp vdd vdd } $text] \
        [regexp -line {^xbias ictl vbn vbp vbp vdd vss bias_cell$} $ring] \
        [regexp -line {^xmirror vbn t1 t2 t3 t4 vbp vss tail_mirror$} $ring]
} -result [list 0 [dict get $design load_fingers] [dict get [::andelay::equations::half_stage $design] load] 1 1]

test filter-ring {with the filter the mirror's replica tail and the bias cell's replica load meet on vrep} -body {
    set ring [::andelay::netlist::ring4 $filtered]
    list [regexp -line {^xbias ictl vbn vrep vbp vdd vss bias_cell$} $ring] \
        [regexp -line {^xmirror vbn t1 t2 t3 t4 vrep vss tail_mirror$} $ring]
} -result {1 1}

# --- the sizes table's filter rows

test filter-check-least {a resistor of 3.5 um passes, 3.4 um is refused, 0 means none} -body {
    list [catch {::andelay::size::check_sizes [dict replace $filtered filter_p_length 3.5]}] \
        [catch {::andelay::size::check_sizes [dict replace $filtered filter_p_length 3.4]} message] \
        [string match "filter_p_length 3.4 um*" $message] \
        [catch {::andelay::size::check_sizes [dict replace $filtered filter_p_length 0]}]
} -result {0 1 1 0}

test filter-check-garbled {a negative length, a text length and a text side are refused} -body {
    list [catch {::andelay::size::check_sizes [dict replace $filtered filter_p_length -1]}] \
        [catch {::andelay::size::check_sizes [dict replace $filtered filter_p_length long]}] \
        [catch {::andelay::size::check_sizes [dict replace $filtered filter_cap_side wide]}]
} -result {1 1 1}

test filter-check-mim-least {a MIM side of capm.1's 1 um passes, 0.99 um is refused, 0 means none} -body {
    list [catch {::andelay::size::check_sizes [dict replace $filtered filter_cap_side 1]}] \
        [catch {::andelay::size::check_sizes [dict replace $filtered filter_cap_side 0.99]} message] \
        [string match "filter_cap_side 0.99 um*" $message] \
        [catch {::andelay::size::check_sizes [dict replace $filtered filter_cap_side 0]}]
} -result {0 1 1 0}

test filter-check-missing {sizes without filter rows are a ring without filters} -body {
    set old [dict remove $design filter_p_length filter_cap_side]
    list [catch {::andelay::size::check_sizes $old}] [dict get [::andelay::equations::filters $old] p_length]
} -result {0 0}

# --- area

test filter-area-hand {the resistor adds its meander; a MIM over the mirror adds nothing} -body {
    set pitch $::andelay::size::filter_pitch
    set head $::andelay::size::filter_head
    set added [expr {$pitch * (150 + 2 * $head)}]
    # the guard ring grows with the square root of the core, so the sum is checked on the core
    set core [list apply {{total} { expr {((-8.0 + sqrt(64.0 + 4.0 * $total)) / 2.0) ** 2} }}]
    expr {abs([{*}$core [::andelay::size::area $filtered]] - [{*}$core [::andelay::size::area $plain]] - $added) < 0.01}
} -result 1

test filter-area-mim-over {a MIM larger than the mirror's estimate counts what it has beyond it} -body {
    set core [list apply {{total} { expr {((-8.0 + sqrt(64.0 + 4.0 * $total)) / 2.0) ** 2} }}]
    set stages 4
    set mirror [expr {2 * ($stages * [dict get $design tail_fingers] + [dict get $design tail_fingers] / 2 + 2) * (2 + 0.6) * (2 + 0.85)}]
    set side [expr {ceil(sqrt($mirror)) + 10}]
    set large [dict replace $filtered filter_cap_side $side]
    set beyond [expr {[{*}$core [::andelay::size::area $large]] - [{*}$core [::andelay::size::area $filtered]]}]
    expr {abs($beyond - (($side + 2) ** 2 - $mirror)) < 0.01}
} -result 1

# --- the resistor against the kit

test filter-resistance-kit {7375 ohm per um matches the kit's resistor in ngspice within 1 % at 50 and 500 um} -body {
    set deck [::andelay::spice::compose [file join $root benches filter_resistor.sp] [::andelay::spice::corner tt_27c] {}]
    set figures [::andelay::spice::figures [::andelay::spice::run $deck [file join $scratch resistor]] {r_short r_long}]
    list [::andelay::check::within [::andelay::equations::filter_resistance 50] [dict get $figures r_short] 0.01] \
        [::andelay::check::within [::andelay::equations::filter_resistance 500] [dict get $figures r_long] 0.01]
} -result {1 1}

# --- the loop and the prediction

test filter-tail-path {a common change of the tails moves f by eta at DC and by eps far above vbp's filter} -body {
    list [expr {abs(sqrt([::andelay::jitter::tail_path 0.36 0.82 1e4 0.0]) - 0.82) < 1e-9}] \
        [expr {abs(sqrt([::andelay::jitter::tail_path 0.36 0.82 1e4 1e9]) - 0.36) < 1e-4}]
} -result {1 1}

# vbp's resistor: far below 1 / (300 T) its noise at the gated loads' gates is a random walk,
# and the 300 periods keep about kT W / (3 R C^2) of it, W the record, through d ln f / d vbp
test filter-part-hand {the vbp filter's part against kT W / (3 R C^2) by hand, within 15 %} -body {
    set slow [dict replace $filtered filter_p_length 400 filter_cap_side 40]
    set figures [::andelay::equations::corner_figures $fits tt_27c $slow 100e6]
    set jitter [dict get $figures jitter]
    set r [::andelay::equations::filter_resistance 400]
    set c [dict get $jitter c_gated]
    set period [expr {1.0 / [dict get $figures point f]}]
    set window [expr {300 * $period}]
    set kT [::andelay::noise::kT 27]
    set hand [expr {$period * abs([dict get $jitter dvbp]) * sqrt($kT * $window / (3.0 * $r * $c ** 2))}]
    list [expr {[relative [dict get $jitter filter_p] $hand] < 0.15}] [expr {[dict get $jitter filter_p_pole] < 0.2 / $window}]
} -result {1 1}

test filter-parts-none {without the filter its part and pole are 0} -body {
    set jitter [dict get [::andelay::equations::corner_figures $fits tt_27c $plain 100e6] jitter]
    list [dict get $jitter filter_p] [dict get $jitter filter_p_pole]
} -result {0.0 0.0}

test filter-parts-lower {the filter takes the replica's and the reference's parts down, and a longer resistor its own part} -body {
    set base [dict get [::andelay::equations::corner_figures $fits tt_27c $plain 100e6] jitter]
    set short [dict get [::andelay::equations::corner_figures $fits tt_27c $filtered 100e6] jitter]
    set long [dict get [::andelay::equations::corner_figures $fits tt_27c [dict replace $filtered filter_p_length 300] 100e6] jitter]
    list [expr {[dict get $short reference] < 0.7 * [dict get $base reference]}] \
        [expr {[dict get $short replica] < 0.2 * [dict get $base replica]}] \
        [expr {[dict get $long filter_p] < [dict get $short filter_p]}]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
