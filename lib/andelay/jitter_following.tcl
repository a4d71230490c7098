# pair halves whose sources follow their own noise (doc/jitter.md)
package require Tcl 8.6
package require andelay::spice
package require andelay::noise
package require andelay::verify
package require andelay::jitter::ring

# the pair halves: stage devices whose gates are their cell's inputs
proc ::andelay::jitter::pair_halves {devices} {
    return [lmap device $devices {
        expr {[dict get $device group] eq "stage" && [crossing_kind $device] eq "inputs" ? $device : [continue]}
    }]
}

# the terminal voltages of every pair half at `count` even points of the last whole period of a
# search run: a dict from the instance's index to a list of {gate drain source bulk}
proc ::andelay::jitter::following_points {folder devices terminals count} {
    set record [::andelay::spice::columns [file join $folder record.txt] {time d vbp single} any]
    set rises [::andelay::verify::crossings [dict get $record time] [dict get $record d]]
    if {[llength $rises] < 2} { fail "the search record in $folder holds no whole period" }
    set first [lindex $rises end-1]
    set last [lindex $rises end]
    set names [list time {*}[lmap net $terminals {format n%d [lsearch -exact $terminals $net]}]]
    set table [::andelay::spice::columns [file join $folder terminals.txt] $names any]
    set times [dict get $table time]
    if {[lindex $times 0] > $first || [lindex $times end] < $last} {
        fail "the terminal voltages in $folder do not span the record's last period"
    }
    set samples {}
    set index 0
    for {set point 0} {$point < $count} {incr point} {
        set t [expr {$first + ($last - $first) * $point / double($count)}]
        while {[lindex $times $index+1] < $t} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set share [expr {$t1 > $t0 ? ($t - $t0) / ($t1 - $t0) : 0.0}]
        set voltages {}
        foreach net $terminals name [lrange $names 1 end] {
            set v0 [lindex [dict get $table $name] $index]
            set v1 [lindex [dict get $table $name] $index+1]
            dict set voltages $net [expr {$v0 + $share * ($v1 - $v0)}]
        }
        dict set voltages 0 0.0
        lappend samples $voltages
    }
    set result {}
    foreach device $devices {
        dict set result [dict get $device index] [lmap voltages $samples {
            lmap key {gate drain source bulk} { dict get $voltages [dict get $device $key] }
        }]
    }
    return $result
}

# the table deck: each pair half alone, as the ring runs it (its kit line, parameters and finger
# count), its drain on an ammeter into a 1 ohm transresistance, at each of its points in turn,
# with the thermal id term of .noise printed as sf<index>_<point>
proc ::andelay::jitter::following_deck {header devices points} {
    variable following_frequency
    set deck [list "* jitter: the pair halves alone at their voltages along the last period, .noise" {*}$header]
    foreach device $devices {
        set index [dict get $device index]
        set line "xf$index fi$index fg$index fs$index fb$index [dict get $device model]"
        dict for {key value} [dict get $device parameters] { append line " $key=$value" }
        if {[dict get $device count] > 1} { append line " m=[dict get $device count]" }
        lappend deck "vfd$index fd$index 0 dc 0" "vfg$index fg$index 0 dc 0 ac 0" "vfs$index fs$index 0 dc 0" \
            "vfb$index fb$index 0 dc 0" "vfi$index fd$index fi$index 0" "hf$index fo$index 0 vfi$index 1" $line
    }
    lappend deck .control "set num_threads=1"
    set count [llength [dict get $points [dict get [lindex $devices 0] index]]]
    set frequency [::andelay::noise::format_number $following_frequency]
    for {set point 0} {$point < $count} {incr point} {
        foreach device $devices {
            set index [dict get $device index]
            foreach key {g d s b} voltage [lindex [dict get $points $index] $point] {
                lappend deck [format "alter vf%s%d dc = %.9g" $key $index $voltage]
            }
        }
        foreach device $devices {
            set index [dict get $device index]
            lappend deck "noise v(fo$index) vfg$index lin 1 $frequency $frequency 1" \
                "let sf${index}_$point = 'onoise.m.xf$index.m[dict get $device model].id'" "print sf${index}_$point"
        }
        lappend deck "destroy all"
    }
    lappend deck .endc .end
    return [join $deck \n]
}

# the tables of a table deck's log: for every pair half {low high}, each a list of
# {vgs log_density} rising in vgs, log_density being ln S of the thermal id term
proc ::andelay::jitter::read_following {log devices points} {
    variable following_split
    set names {}
    dict for {index list} $points {
        for {set point 0} {$point < [llength $list]} {incr point} { lappend names sf${index}_$point }
    }
    set figures [::andelay::spice::figures $log $names]
    set result {}
    foreach device $devices {
        set index [dict get $device index]
        set classes {low {} high {}}
        set point 0
        foreach voltages [dict get $points $index] {
            lassign $voltages gate drain source
            set density [expr {[dict get $figures sf${index}_$point] ** 2}]
            if {!($density > 0)} { fail "pair half [dict get $device path] has no thermal noise at point $point" }
            set class [expr {$drain - $source < $following_split ? "low" : "high"}]
            dict lappend classes $class [list [expr {$gate - $source}] [expr {log($density)}]]
            incr point
        }
        set tables [dict map {class entries} $classes { merged_table $entries }]
        if {[llength [dict get $tables low]] < 2 && [llength [dict get $tables high]] < 2} {
            fail "pair half [dict get $device path] has too few points for a table"
        }
        foreach {class other} {low high high low} {
            if {[llength [dict get $tables $class]] < 2} { dict set tables $class [dict get $tables $other] }
        }
        dict set result $index $tables
    }
    return $result
}

# points {vgs value} sorted by vgs, those within 0.1 mV of the one before merged into their mean
proc ::andelay::jitter::merged_table {entries} {
    set result {}
    set group {}
    foreach entry [lsort -real -index 0 $entries] {
        if {[llength $group] && [lindex $entry 0] - [lindex $group 0 0] > 1e-4} {
            lappend result [table_mean $group]
            set group {}
        }
        lappend group $entry
    }
    if {[llength $group]} { lappend result [table_mean $group] }
    return $result
}

proc ::andelay::jitter::table_mean {group} {
    set count [llength $group]
    return [list [expr {[::tcl::mathop::+ {*}[lmap entry $group {lindex $entry 0}]] / $count}] \
        [expr {[::tcl::mathop::+ {*}[lmap entry $group {lindex $entry 1}]] / $count}]]
}

# ln sigma of a pair half's source at a gate and drain voltage over its source, as the B source
# reads it: the table of its drain-source class, linear in vgs, held at its ends
proc ::andelay::jitter::table_value {tables vgs vds hold} {
    variable following_split
    set table [dict get $tables [expr {$vds < $following_split ? "low" : "high"}]]
    if {$vgs <= [lindex $table 0 0]} {
        set value [lindex $table 0 1]
    } elseif {$vgs >= [lindex $table end 0]} {
        set value [lindex $table end 1]
    } else {
        set index 0
        while {[lindex $table $index+1 0] < $vgs} { incr index }
        lassign [lindex $table $index] x0 y0
        lassign [lindex $table $index+1] x1 y1
        set value [expr {$y0 + ($y1 - $y0) * ($vgs - $x0) / ($x1 - $x0)}]
    }
    return [expr {0.5 * ($value - log(2.0 * $hold))}]
}

# the B source of a pair half: the unit source's voltage times exp of its table, which holds
# ln sigma = (ln S - ln 2 TS) / 2 against v(gate, source); a point 10 V past each end holds the
# end's value, because the B source's pwl runs on past its last point
proc ::andelay::jitter::following_line {device tables hold} {
    variable following_split
    dict with device {}
    set vgs [voltage_between $gate $source]
    set vds [voltage_between $drain $source]
    set parts {}
    foreach class {low high} {
        set table [dict get $tables $class]
        set pairs {}
        set offset [expr {log(2.0 * $hold)}]
        set first [lindex $table 0]
        set last [lindex $table end]
        foreach entry [list [list [expr {[lindex $first 0] - 10.0}] [lindex $first 1]] {*}$table \
                [list [expr {[lindex $last 0] + 10.0}] [lindex $last 1]]] {
            lassign $entry x y
            lappend pairs [format "%.6g, %.8g" $x [expr {0.5 * ($y - $offset)}]]
        }
        lappend parts "pwl($vgs, [join $pairs {, }])"
    }
    set lines [list "bf$index $drain $source i = v(fu$index) * exp($vds < $following_split"]
    lappend lines "+ ? [lindex $parts 0]" "+ : [lindex $parts 1])"
    return $lines
}

proc ::andelay::jitter::voltage_between {high low} {
    if {$low eq "0"} { return "v($high)" }
    if {$high eq "0"} { return "(-v($low))" }
    return "v($high,$low)"
}

package provide andelay::jitter::following 0.1
