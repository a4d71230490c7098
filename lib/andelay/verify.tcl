package require Tcl 8.6
package require andelay::spice
package require andelay::ring
package require andelay::netlist
package require andelay::equations

namespace eval ::andelay::verify {
    variable corners {tt_0c tt_85c ss_0c ss_85c ff_0c ff_85c fs_0c fs_85c sf_0c sf_85c}

    # a step oscillates when the swing of outp - outn over its last 10 periods reaches 80 % of
    # 2 Vsw and the last 5 periods keep 98 % of the swing of the 5 before
    variable periods 10
    variable swing_share 0.8
    variable decay 0.98

    # transients: the hold, then this many periods of the expected frequency
    variable settle 20e-9
    variable record_periods 14

    # the search for 100 MHz: at most four runs from the prediction, and 0.5 % at the end
    variable target 100e6
    variable steps 4
    variable tolerance 0.005

    # the predictions and the simulations may differ by 15 % in frequency and current
    variable limit 0.15

    # the folder of the netlists that the decks include (empty: the project's netlist/) and the
    # name of a further design, which its pending keys carry; a further design is checked against
    # its own predictions only, since the specification's rows are the sized ring's
    variable netlists ""
    variable tag ""

    variable columns {time d vbp tail idd}
    variable op_figures {vdsat_tail id_tail id_replica id_half id_bias idd_op}
}

proc ::andelay::verify::fail {message} {
    return -code error -errorcode {ANDELAY VERIFY} $message
}

# one transient of the written ring at a corner and control current
proc ::andelay::verify::deck {corner ictl stop} {
    variable netlists
    set root $::andelay::spice::root
    set folder [expr {$netlists eq "" ? [file join $root netlist] : $netlists}]
    set includes [lmap name {delay_cell tail_mirror bias_cell ring4} {file join $folder $name.spice}]
    set deck [::andelay::spice::compose [file join $root benches ring4_verify.sp] \
        [::andelay::spice::corner $corner] $includes]
    set deck [::andelay::spice::set_param $deck ictl [format %.6gu [expr {$ictl * 1e6}]]]
    return [::andelay::spice::set_param $deck tstop [format %.4gn [expr {$stop * 1e9}]]]
}

proc ::andelay::verify::stop_time {frequency} {
    variable settle
    variable record_periods
    return [expr {$settle + $record_periods / $frequency}]
}

# rising zero crossings of d, by linear interpolation
proc ::andelay::verify::crossings {time values {sense rise}} {
    set found {}
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        set crossed [expr {$sense eq "rise" ? ($previous_v < 0 && $v >= 0) : ($previous_v > 0 && $v <= 0)}]
        if {$crossed} {
            lappend found [expr {$previous_t + ($t - $previous_t) * (-$previous_v) / double($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# the values of a column between two times
proc ::andelay::verify::window {record column start stop} {
    set result {}
    foreach t [dict get $record time] value [dict get $record $column] {
        if {$t >= $start && $t <= $stop} { lappend result $value }
    }
    return $result
}

# the oscillation rule on one record: {f swing vsw oscillates why}; f is 0 when it fails
proc ::andelay::verify::oscillation {record vdd} {
    variable periods
    variable swing_share
    variable decay
    set time [dict get $record time]
    set rises [crossings $time [dict get $record d]]
    set vsw [expr {$vdd - [lindex [dict get $record vbp] end]}]
    set length [format %.1f [expr {([lindex $time end] - [lindex $time 0]) * 1e9}]]
    if {[llength $rises] < $periods + 1} {
        return [dict create f 0.0 swing 0.0 vsw $vsw oscillates 0 \
            why "[llength $rises] rising crossings in a record of $length ns"]
    }
    set last [lindex $rises end]
    set first [lindex $rises end-$periods]
    set middle [lindex $rises end-[expr {$periods / 2}]]
    set values [window $record d $first $last]
    set swing [expr {[::tcl::mathfunc::max {*}$values] - [::tcl::mathfunc::min {*}$values]}]
    set early [window $record d $first $middle]
    set late [window $record d $middle $last]
    set early_swing [expr {[::tcl::mathfunc::max {*}$early] - [::tcl::mathfunc::min {*}$early]}]
    set late_swing [expr {[::tcl::mathfunc::max {*}$late] - [::tcl::mathfunc::min {*}$late]}]
    set frequency [expr {$periods / ($last - $first)}]
    if {$swing < $swing_share * 2.0 * $vsw} {
        return [dict create f 0.0 swing $swing vsw $vsw oscillates 0 \
            why [format "swing %.3f V under %.0f %% of 2 Vsw = %.3f V (record %s ns)" $swing \
                [expr {100 * $swing_share}] [expr {2 * $vsw}] $length]]
    }
    if {$late_swing < $decay * $early_swing} {
        return [dict create f 0.0 swing $swing vsw $vsw oscillates 0 \
            why [format "decaying, %.3f V after %.3f V (record %s ns)" $late_swing $early_swing $length]]
    }
    return [dict create f $frequency swing $swing vsw $vsw oscillates 1 why "" first $first last $last]
}

# the figures of one finished run: the oscillation, the core current over the measured periods
# with the control current added once, the lowest tail node and the .op figures
proc ::andelay::verify::read_run {folder log corner ictl {vdd ""}} {
    variable columns
    variable op_figures
    if {$vdd eq ""} { set vdd [dict get [::andelay::spice::corner $corner] vdd] }
    set op [::andelay::spice::figures $log $op_figures]
    set record [::andelay::spice::columns [file join $folder record.txt] $columns any]
    set result [dict merge [oscillation $record $vdd] $op [dict create ictl $ictl]]
    if {![dict get $result oscillates]} { return $result }
    dict with result {}
    set idd [window $record idd $first $last]
    dict set result core [expr {[::tcl::mathop::+ {*}$idd] / [llength $idd] + $ictl}]
    # the tail node of stage 4 is lowest where its inputs cross, which the equations call the
    # tail at the crossing
    dict set result tail [::tcl::mathfunc::min {*}[window $record tail $first $last]]
    dict set result margin [expr {[dict get $result tail] - $vdsat_tail}]
    return $result
}

# the next control current for the target: from two runs by the log-log line through them, from
# one by proportion
proc ::andelay::verify::next_current {runs target} {
    set good [lmap run $runs {expr {[dict get $run f] > 0 ? $run : [continue]}}]
    if {[llength $good] == 0} { fail "no run oscillated, so the search has nothing to go on" }
    set sorted [lsort -real -index 1 [lmap run $good {list $run [expr {abs(log([dict get $run f] / $target))}]}]]
    set best [lindex $sorted 0 0]
    if {[llength $sorted] == 1} {
        return [expr {[dict get $best ictl] * $target / [dict get $best f]}]
    }
    set other [lindex $sorted 1 0]
    set slope [expr {log([dict get $best f] / [dict get $other f]) / log([dict get $best ictl] / [dict get $other ictl])}]
    if {$slope <= 0} { return [expr {[dict get $best ictl] * $target / [dict get $best f]}] }
    return [expr {[dict get $best ictl] * pow($target / [dict get $best f], 1.0 / $slope)}]
}

# every corner: both ends of the control range and the search for 100 MHz, each round in a pool
proc ::andelay::verify::run {corners prediction sizes folder} {
    variable target
    variable steps
    set low [dict get $sizes ictl_min]
    set high [dict get $sizes ictl_max]
    set runs {}
    set count 0

    # round one: both ends and the predicted current for 100 MHz
    set jobs {}
    set keys {}
    foreach corner $corners {
        set row [dict get $prediction $corner]
        foreach {name ictl expected} [list f_min $low [dict get $row f_min] f_max $high [dict get $row f_max] \
                search1 [dict get $row ictl_100] $target] {
            set run_folder [file join $folder ${corner}_$name]
            lappend jobs [deck $corner $ictl [stop_time $expected]] $run_folder
            lappend keys [list $corner $name $ictl $run_folder]
        }
    }
    set runs [collect $runs $keys $jobs]
    incr count [llength $keys]

    # further search steps where the last one is off by more than the tolerance
    for {set step 2} {$step <= $steps} {incr step} {
        set jobs {}
        set keys {}
        foreach corner $corners {
            set tried [lmap name [dict keys [dict get $runs $corner]] {
                expr {[string match search* $name] ? [dict get $runs $corner $name] : [continue]}}]
            # a corner that met the target at an earlier step has no run of the step before
            set last [final [dict get $runs $corner]]
            if {[dict get $last f] > 0 && abs([dict get $last f] / $target - 1.0) <= $::andelay::verify::tolerance} continue
            set known [concat $tried [list [dict get $runs $corner f_min] [dict get $runs $corner f_max]]]
            set ictl [next_current $known $target]
            set run_folder [file join $folder ${corner}_search$step]
            lappend jobs [deck $corner $ictl [stop_time $target]] $run_folder
            lappend keys [list $corner search$step $ictl $run_folder]
        }
        if {[llength $keys] == 0} break
        set runs [collect $runs $keys $jobs]
        incr count [llength $keys]
    }
    return [list $runs $count]
}

# runs a pool and reads every run; a run that can't be read stops the command
proc ::andelay::verify::collect {runs keys jobs} {
    set reads [lmap key $keys {
        lassign $key corner name ictl
        list "$corner $name" ::andelay::verify::read_run [list $corner $ictl]
    }]
    foreach key $keys result [::andelay::spice::pool_read $jobs $reads] {
        lassign $key corner name
        lassign $result figures seconds
        dict set runs $corner $name [dict merge $figures [dict create seconds $seconds]]
    }
    return $runs
}

# the last search step of a corner
proc ::andelay::verify::final {corner_runs} {
    set names [lsort -dictionary [lmap name [dict keys $corner_runs] {expr {[string match search* $name] ? $name : [continue]}}]]
    return [dict get $corner_runs [lindex $names end]]
}

# pushing as the specification defines it: the control current held, VDD from 1.62 to 1.98 V in
# 0.09 V steps of 50 periods each, in one transient that starts from the operating point at
# 1.62 V and the hold's release; each step's frequency comes from its last 40 periods
variable ::andelay::verify::step_periods 50
variable ::andelay::verify::step_measured 40

proc ::andelay::verify::pushing_deck {corner ictl frequency} {
    set supplies $::andelay::equations::supplies
    variable step_periods
    variable settle
    set step [expr {$step_periods / $frequency}]
    set points [list 0 [lindex $supplies 0]]
    set time [expr {$settle + $step}]
    foreach supply [lrange $supplies 1 end] {
        lappend points [format %.6gn [expr {$time * 1e9}]] [lindex $points end] \
            [format %.6gn [expr {($time + 1e-9) * 1e9}]] $supply
        set time [expr {$time + $step}]
    }
    set deck [deck $corner $ictl $time]
    set deck [::andelay::spice::set_param $deck tstep 50p]
    # the staircase replaces the fixed supply, and hold_b hangs from vdd so that the hold's pfets
    # stay off at every step; a bench without those exact lines would run every step at one
    # supply, so it fails
    set deck [replace_line $deck "vdd vdd 0 {vdd}" "vdd vdd 0 pwl([join $points])"]
    set deck [replace_line $deck "vhold_b hold_b 0 dc {vdd} pwl(0 0 {hold_end} 0 {hold_end + 0.1n} {vdd})" \
        "vhold_b vdd hold_b dc 0 pwl(0 {vdd} {hold_end} {vdd} {hold_end + 0.1n} 0)"]
    return [::andelay::spice::set_param $deck vdd [lindex $supplies 0]]
}

# one transient at a supply with the current of stage 4's tail recorded as well, for the check
# of the regulated mirror's tail current against the equations
proc ::andelay::verify::tail_deck {corner ictl vdd stop} {
    set deck [::andelay::spice::set_param [deck $corner $ictl $stop] vdd $vdd]
    set device "@m.xring.xmirror.xmt4_1.msky130_fd_pr__nfet_01v8\[id\]"
    set fingers [dict get [::andelay::netlist::read_sizes [file join $::andelay::spice::root data size ring4.csv]] tail_fingers]
    set tran "tran \$&tstep \$&tstop 0 \$&maxstep"
    foreach {old new} [list $tran "save all $device\n$tran" \
            "let idd = -i(vdd)" "let idd = -i(vdd)\nlet itail = $device * $fingers" \
            "linearize d vbp tail idd" "linearize d vbp tail idd itail" \
            "wrdata record.txt d vbp tail idd" "wrdata record.txt d vbp tail idd itail"] {
        set deck [replace_line $deck $old $new]
    }
    return $deck
}

# a deck with its one line `old` (spaces round it ignored) replaced; a deck without exactly one
# such line fails, because the bench it came from is not the one the caller extends
proc ::andelay::verify::replace_line {deck old new} {
    set lines [split $deck \n]
    set found [lsearch -all -exact [lmap line $lines {string trim $line}] $old]
    if {[llength $found] != 1} { fail "the bench has [llength $found] lines '$old', not one" }
    return [join [lreplace $lines $found $found $new] \n]
}

# the mean tail current over the last 10 periods of a tail_deck record
proc ::andelay::verify::tail_current {record} {
    variable periods
    set rises [crossings [dict get $record time] [dict get $record d]]
    if {[llength $rises] < $periods + 1} { fail "[llength $rises] rising crossings, not [expr {$periods + 1}]" }
    set values [window $record itail [lindex $rises end-$periods] [lindex $rises end]]
    return [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
}

# the frequency of each supply step and the pushing in %/V: {pushing frequencies dead}. A step
# oscillates when d over its measured periods swings at least swing_share of 2 Vsw, Vsw from vbp
# at the step's end; a step that does not has frequency 0, is named in dead, and leaves the
# pushing 0, because crossings of a ring resting at balance are noise
proc ::andelay::verify::pushing_figures {record frequency} {
    set supplies $::andelay::equations::supplies
    variable step_periods
    variable step_measured
    variable settle
    variable swing_share
    set step [expr {$step_periods / $frequency}]
    set time [dict get $record time]
    set rises [crossings $time [dict get $record d]]
    set frequencies {}
    set dead {}
    set start $settle
    foreach supply $supplies {
        set stop [expr {$start + $step}]
        set inside [lmap t $rises {expr {$t > $start && $t <= $stop ? $t : [continue]}}]
        if {[llength $inside] < $step_measured + 1} {
            fail [format "the step at %.2f V has %d rising crossings, not %d" $supply [llength $inside] [expr {$step_measured + 1}]]
        }
        set first [lindex $inside end-$step_measured]
        set last [lindex $inside end]
        set values [window $record d $first $last]
        set swing [expr {[::tcl::mathfunc::max {*}$values] - [::tcl::mathfunc::min {*}$values]}]
        set vsw [expr {$supply - [lindex [window $record vbp $first $last] end]}]
        if {$swing < $swing_share * 2.0 * $vsw} {
            lappend frequencies 0.0
            lappend dead $supply
        } else {
            lappend frequencies [expr {$step_measured / ($last - $first)}]
        }
        set start $stop
    }
    if {[llength $dead]} { return [list 0.0 $frequencies $dead] }
    return [list {*}[::andelay::equations::steepest $frequencies] {}]
}

# the specification's limits for the rows that verify holds as schematic figures
proc ::andelay::verify::spec_limits {path} {
    if {![file readable $path]} { fail "limits $path are missing" }
    set limits {}
    set name ""
    foreach line [split [::andelay::spice::slurp $path] \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            set name ""
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> value]} { set name $value }
        if {$name ne "" && [regexp {^(min|max)\s*=\s*([-0-9.eE+]+)\s*$} $line -> sense value]} {
            dict set limits $name [list $sense $value]
        }
        if {$name ne "" && [regexp {^corners\s*=\s*\[(.*)\]} $line -> list]} {
            dict set limits $name [concat [dict get $limits $name] [list corners [regexp -all -inline {[A-Za-z0-9_]+} $list]]]
        }
    }
    foreach name {f_low f_high core_current pushing} {
        if {![dict exists $limits $name]} { fail "limits $path have no spec row $name" }
    }
    return $limits
}

# rows {corner figure predicted simulated error limit verdict}: the error of a prediction is the
# simulation over the prediction less one; a spec row has no prediction and its limit as text
proc ::andelay::verify::rows {runs prediction spec} {
    variable limit
    variable tolerance
    variable target
    variable tag
    set rows {}
    dict for {corner corner_runs} $runs {
        set row [dict get $prediction $corner]
        set first [dict get $corner_runs search1]
        set last [final $corner_runs]
        set search_error [expr {[dict get $last f] > 0 ? [dict get $last f] / $target - 1.0 : -1.0}]
        lappend rows [compare $corner frequency $target [dict get $first f] $limit]
        lappend rows [compare $corner f_min [dict get $row f_min] [dict get $corner_runs f_min f] $limit]
        lappend rows [compare $corner f_max [dict get $row f_max] [dict get $corner_runs f_max f] $limit]
        lappend rows [list $corner search_error "" [dict get $last f] $search_error $tolerance \
            [expr {abs($search_error) <= $tolerance ? "pass" : "MISS"}]]
        if {[dict get $last f] > 0} {
            lappend rows [compare $corner current [dict get $row current] [dict get $last core] $limit]
            lappend rows [compare $corner ictl_100 [dict get $row ictl_100] [dict get $last ictl] $limit]
            lappend rows [list $corner tail_margin [dict get $row margin] [dict get $last margin] "" 0.0 \
                [expr {[dict get $last margin] >= 0 ? "pass" : "MISS"}]]
            # the core current against the branch sum of the .op is printed once, at tt 0 C
        }
        if {$tag ne ""} continue
        foreach {name figure value} [list f_low f_min [dict get $corner_runs f_min f] \
                f_high f_max [dict get $corner_runs f_max f] \
                core_current current [expr {[dict get $last f] > 0 ? [dict get $last core] : 0.0}]] {
            lassign [dict get $spec $name] sense bound
            set scale [expr {$name eq "core_current" ? 1e-3 : 1e6}]
            if {[dict exists $spec $name corners] && $corner ni [dict get $spec $name corners]} continue
            set bound [expr {$bound * $scale}]
            # a ring that does not run has no frequency or current, and passes no row
            set ok [expr {$value > 0 && ($sense eq "max" ? $value <= $bound : $value >= $bound)}]
            lappend rows [list $corner spec:$name "" $value "" "$sense $bound" [expr {$ok ? "pass" : "MISS"}]]
        }
    }
    set misses [lsearch -all -inline -index 6 $rows MISS]
    set others [lsearch -all -inline -not -index 6 $rows MISS]
    return [concat $misses $others]
}

proc ::andelay::verify::compare {corner figure predicted simulated limit} {
    if {$simulated <= 0} {
        return [list $corner $figure $predicted $simulated -1.0 $limit MISS]
    }
    set error [expr {$simulated / $predicted - 1.0}]
    return [list $corner $figure $predicted $simulated $error $limit [expr {abs($error) <= $limit ? "pass" : "MISS"}]]
}

# the pending key of a missed row; a figure of a step that did not oscillate (0 Hz, or no core
# current) has its own key, so that a listed miss of the same figure can't stand for a dead ring.
# Pushing may fall with VDD, so only its exact 0, which the reader gives a dead step, is dead
variable ::andelay::verify::running_figures {frequency f_min f_max search_error current ictl_100
    spec:f_low spec:f_high spec:core_current spec:pushing}
proc ::andelay::verify::key {row} {
    variable running_figures
    variable tag
    lassign $row corner figure - simulated
    set dead [expr {$figure in $running_figures && [string is double -strict $simulated]
        && ($figure eq "spec:pushing" ? $simulated == 0 : $simulated <= 0)}]
    regsub {^spec:} $figure {} figure
    return andelay:verify_[expr {$tag ne "" ? "${tag}_" : ""}][expr {$dead ? "dead_" : ""}]${figure}_$corner
}

package provide andelay::verify 0.1
