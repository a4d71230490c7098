package require Tcl 8.6
package require andelay::spice
package require andelay::noise

namespace eval ::andelay::jitter {
    # the kit's MOS subcircuits; the cells whose devices make each part of the jitter, with the
    # mirror's replica tail counted with the vbp replica in the bias cell's part
    variable models {sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__pfet_01v8 pfet}
    variable resistor_models {^sky130_fd_pr__res_x?high_po(_\S+)?$}
    variable groups {delay_cell stage tail_mirror tails bias_cell bias}
    variable replica_tail trep
    variable stage_outputs {outp outn}
    variable stage_inputs {inp inn}

    # the bench's nets for the ring's ports
    variable bench_nets {vdd vdd vss 0 ictl ictl hold hold hold_b hold_b outp outp outn outn}
}

proc ::andelay::jitter::fail {message} {
    return -code error -errorcode {ANDELAY JITTER} $message
}

# the subcircuits of a netlist text: a dict from the lower-case name to {ports elements}, every
# element a list of its lower-case fields
proc ::andelay::jitter::subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {![llength $lines]} { fail "the netlist begins with a continuation line" }
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set cells {}
    set current ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} continue
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} { fail "subcircuit [lindex $fields 1] is defined inside $current" }
            set current [lindex $fields 1]
            if {[dict exists $cells $current]} { fail "subcircuit $current is defined twice" }
            set ports [lmap field [lrange $fields 2 end] {expr {[string match *=* $field] ? [break] : $field}}]
            dict set cells $current [dict create ports $ports elements {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} { fail ".ends without a subcircuit" }
            set current ""
            continue
        }
        if {$current eq "" || [string index $first 0] eq "."} continue
        dict with cells $current { lappend elements $fields }
    }
    if {$current ne ""} { fail "subcircuit $current has no .ends" }
    return $cells
}

# an instance line's nets and the cell or model it calls: the last field before the parameters
proc ::andelay::jitter::instance_parts {fields} {
    set index [llength $fields]
    while {$index > 1 && [string match *=* [lindex $fields $index-1]]} { incr index -1 }
    incr index -1
    if {$index < 2} { fail "instance line '[join $fields]' has no nets" }
    set parameters {}
    foreach field [lrange $fields $index+1 end] {
        lassign [split $field =] key value
        dict set parameters $key $value
    }
    return [list [lrange $fields 1 $index-1] [lindex $fields $index] $parameters]
}

# every kit MOS device under the top cell, every kit poly resistor and every other element, their
# nets as ngspice names them under the instance `prefix`; `nets` gives the top cell's ports. Each
# device is a dict of its path, cell, local drain, type, length, flattened nets and parameters, and
# the nets of its cell's ports. Each resistor is a dict of its path, cell, model, ends r0 and r1,
# body, w and l, and its line is among the other elements too, since the deck carries it as
# written. Every other element is {letter path nets rest}
proc ::andelay::jitter::flatten {cells top prefix nets} {
    variable models
    variable resistor_models
    if {![dict exists $cells $top]} { fail "the netlist has no subcircuit $top" }
    set ports [dict get $cells $top ports]
    if {[llength $ports] != [llength $nets]} {
        fail "subcircuit $top has [llength $ports] ports, the bench connects [llength $nets]"
    }
    set map {}
    foreach port $ports net $nets { dict set map $port $net }
    set devices {}
    set others {}
    set resistors {}
    foreach fields [dict get $cells $top elements] {
        set name [lindex $fields 0]
        set path $prefix.$name
        set letter [string index $name 0]
        switch -- $letter {
            m { fail "device $path is a bare MOS, not the kit's subcircuit" }
            x {
                lassign [instance_parts $fields] terminals called parameters
                set terminals [lmap net $terminals {local_net $net $map $prefix}]
                if {[dict exists $models $called]} {
                    if {[llength $terminals] != 4} { fail "device $path has [llength $terminals] nets, not four" }
                    foreach key {w l} {
                        if {![dict exists $parameters $key] || ![::andelay::spice::number [dict get $parameters $key]]} {
                            fail "device $path has no $key"
                        }
                    }
                    if {[dict exists $parameters m] || [dict exists $parameters mult]} {
                        fail "device $path has a multiplier; every finger must be its own line"
                    }
                    lassign $terminals drain gate source bulk
                    lappend devices [dict create path $path name $name cell $top local_drain [lindex $fields 1] \
                        local_gate [lindex $fields 2] \
                        drain $drain gate $gate source $source bulk $bulk model $called \
                        type [dict get $models $called] width [dict get $parameters w] length [dict get $parameters l] \
                        parameters $parameters parent $prefix ports $map]
                } elseif {[dict exists $cells $called]} {
                    lassign [flatten $cells $called $path $terminals] inner outer passive
                    lappend devices {*}$inner
                    lappend others {*}$outer
                    lappend resistors {*}$passive
                } elseif {[regexp $resistor_models $called]} {
                    lappend resistors [resistor $path $name $top $prefix $called $terminals $parameters $map]
                    set rest [list $called {*}[lmap {key value} $parameters {expr {"$key=$value"}}]]
                    lappend others [list x $path $terminals $rest]
                } elseif {[regexp {^sky130_fd_pr__[np]fet_} $called]} {
                    fail "device $path is a $called, a MOS the bench has no noise table for"
                } elseif {[string match sky130_fd_pr__* $called]} {
                    set rest [list $called {*}[lmap {key value} $parameters {expr {"$key=$value"}}]]
                    lappend others [list x $path $terminals $rest]
                } else {
                    fail "instance $path calls $called, which is no subcircuit of the netlist nor a kit device"
                }
            }
            c - r {
                if {[llength $fields] < 4} { fail "element $path has no two nets and a value" }
                set terminals [lmap net [lrange $fields 1 2] {local_net $net $map $prefix}]
                lappend others [list $letter $path $terminals [lrange $fields 3 end]]
            }
            default { fail "element $path is of a kind the bench does not flatten" }
        }
    }
    return [list $devices $others $resistors]
}

# a kit resistor of the flattened ring. A width variant takes its width from its name, and a w
# given to it must agree, because ngspice ignores it
proc ::andelay::jitter::resistor {path name cell parent model terminals parameters ports} {
    if {[llength $terminals] != 3} { fail "resistor $path has [llength $terminals] nets, not three" }
    foreach key {w l} {
        if {[dict exists $parameters $key] && !([::andelay::spice::number [dict get $parameters $key]]
                && [dict get $parameters $key] > 0)} {
            fail "resistor $path has no $key"
        }
    }
    if {![dict exists $parameters l]} { fail "resistor $path has no l" }
    set width [named_width $model]
    if {$width eq ""} {
        if {![dict exists $parameters w]} { fail "resistor $path has no w" }
        set width [dict get $parameters w]
    } elseif {[dict exists $parameters w] && abs([dict get $parameters w] - $width) > 1e-6} {
        fail "resistor $path has w=[dict get $parameters w], but $model is $width um wide"
    }
    if {[dict exists $parameters m] || [dict exists $parameters mult]} {
        fail "resistor $path has a multiplier; every resistor must be its own line"
    }
    lassign $terminals r0 r1 body
    return [dict create path $path name $name cell $cell parent $parent model $model type resistor \
        r0 $r0 r1 $r1 body $body width $width length [dict get $parameters l] parameters $parameters ports $ports count 1]
}

# the width in the name of a kit resistor's width variant (0p35 is 0.35 um), or ""
proc ::andelay::jitter::named_width {model} {
    if {![regexp {_([0-9]+)p([0-9]+)$} $model -> whole part]} { return "" }
    return $whole.$part
}

proc ::andelay::jitter::local_net {net map prefix} {
    if {$net in {0 gnd}} { return 0 }
    if {[dict exists $map $net]} { return [dict get $map $net] }
    return $prefix.$net
}

# the netlist text read a second time, apart from the bench's reader: every subcircuit's ports,
# its lines that name a kit MOS model of any flavour with their first four nets, its lines that
# name a kit poly resistor model with their three nets, and its calls of other lines with their
# nets and the name they call
proc ::andelay::jitter::text_cells {text} {
    set cells {}
    set cell ""
    set text [regsub -all {\n\s*\+} [string tolower $text] " "]
    foreach line [split $text \n] {
        if {[regexp {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            set cell $name
            set ports {}
            foreach field [regexp -all -inline {\S+} $rest] {
                if {[string match *=* $field]} break
                lappend ports $field
            }
            dict set cells $cell [dict create ports $ports mos {} resistors {} calls {}]
            continue
        }
        if {[regexp {^\s*\.ends} $line]} {
            set cell ""
            continue
        }
        if {$cell eq "" || ![regexp {^\s*(x\S*)\s+(.*)$} $line -> name rest]} continue
        set plain [lmap field [regexp -all -inline {\S+} $rest] {expr {[string match *=* $field] ? [continue] : $field}}]
        dict update cells $cell entry {
            if {[regexp {\ssky130_fd_pr__[np]fet_\S*(\s|$)} $line]} {
                dict lappend entry mos [list $name [lrange $plain 0 3]]
            } elseif {[regexp {\ssky130_fd_pr__res_x?high_po\S*(\s|$)} $line]} {
                dict lappend entry resistors [list $name [lrange $plain 0 2]]
            } else {
                dict lappend entry calls [list $name [lrange $plain 0 end-1] [lindex $plain end]]
            }
        }
    }
    return $cells
}

# every kit MOS finger of the text reading under `top`, or with `kind` resistors every kit poly
# resistor: a dict from its path under `prefix` to its nets as ngspice names them, `map` giving
# the nets of top's ports
proc ::andelay::jitter::text_fingers {cells top prefix map {kind mos}} {
    if {![dict exists $cells $top]} { fail "the netlist has no subcircuit $top to count" }
    set result {}
    set rename {{map prefix net} {
        if {$net in {0 gnd}} { return 0 }
        if {[dict exists $map $net]} { return [dict get $map $net] }
        return $prefix.$net
    }}
    foreach entry [dict get $cells $top $kind] {
        lassign $entry name nets
        dict set result $prefix.$name [lmap net $nets {apply $rename $map $prefix $net}]
    }
    foreach entry [dict get $cells $top calls] {
        lassign $entry name nets called
        if {![dict exists $cells $called]} continue
        set ports [dict get $cells $called ports]
        if {[llength $ports] != [llength $nets]} {
            fail "call $prefix.$name gives $called [llength $nets] nets for its [llength $ports] ports"
        }
        set inner {}
        foreach port $ports net $nets { dict set inner $port [apply $rename $map $prefix $net] }
        set result [dict merge $result [text_fingers $cells $called $prefix.$name $inner $kind]]
    }
    return $result
}

# the text reading under the top cell, parsed and flattened once: the count of its MOS fingers,
# the count of its kit poly resistors, and its dummies, a dict from the finger's path to 1 (gate
# on its own source or bulk, or drain on its source). `nets` puts top's ports on the bench's nets;
# without it they keep their names
proc ::andelay::jitter::text_reading {text top prefix {nets ""}} {
    set cells [text_cells $text]
    if {![dict exists $cells $top]} { fail "the netlist has no subcircuit $top to count" }
    set ports [dict get $cells $top ports]
    if {$nets eq ""} { set nets $ports }
    set map {}
    foreach port $ports net $nets { dict set map $port $net }
    set fingers [text_fingers $cells $top $prefix $map]
    set dummies {}
    dict for {path terminals} $fingers {
        lassign $terminals drain gate source bulk
        if {$gate eq $source || $gate eq $bulk || $drain eq $source} { dict set dummies $path 1 }
    }
    set resistors [text_fingers $cells $top $prefix $map resistors]
    return [dict create counted [dict size $fingers] resistors [dict size $resistors] dummies $dummies]
}

proc ::andelay::jitter::model_count {text top} {
    return [dict get [text_reading $text $top $top] counted]
}

proc ::andelay::jitter::resistor_count {text top} {
    return [dict get [text_reading $text $top $top] resistors]
}

proc ::andelay::jitter::text_dummies {text top prefix nets} {
    return [dict get [text_reading $text $top $prefix $nets] dummies]
}

# the part of the jitter a device belongs to
proc ::andelay::jitter::group {device} {
    variable groups
    variable replica_tail
    set cell [dict get $device cell]
    if {![dict exists $groups $cell]} { return other }
    set group [dict get $groups $cell]
    if {$group eq "tails" && [dict get $device type] ne "resistor" && [dict get $device local_drain] eq $replica_tail} {
        return bias
    }
    return $group
}

# the largest current of an instance at the operating point and, for a stage device, at the
# crossings where it is sized
proc ::andelay::jitter::largest_current {device} {
    set currents [list [dict get $device dc id]]
    if {[dict exists $device crossings]} {
        foreach point [dict get $device crossings] { lappend currents [dict get $point id] }
    }
    return [::tcl::mathfunc::max {*}$currents]
}

# why an instance gets no source, or "" when it works: a dummy has its gate on its own source or
# bulk, or its drain on its source; a device off carries under a part of the largest current a
# finger, at the operating point and at its crossings
proc ::andelay::jitter::set_aside {device largest} {
    dict with device {}
    if {$gate eq $source} { return "dummy: gate on its own source" }
    if {$gate eq $bulk} { return "dummy: gate on its own bulk" }
    if {$drain eq $source} { return "dummy: drain on its own source" }
    set finger [expr {[largest_current $device] / [dict get $device count]}]
    if {!($finger >= $::andelay::noise::off_ratio * $largest)} {
        return [format "off at the operating point: %.3g A a finger" $finger]
    }
    return ""
}

# the ring's nets as the bench connects them
proc ::andelay::jitter::ring_nets {cells top} {
    variable bench_nets
    if {![dict exists $cells $top]} { fail "the netlist has no subcircuit $top" }
    return [lmap port [dict get $cells $top ports] {
        if {![dict exists $bench_nets $port]} { fail "port $port of $top has no net on the bench" }
        dict get $bench_nets $port
    }]
}

# parallel fingers of one cell with the same nets, model and parameters, as one instance: ngspice evaluates
# one kit device with m set to their count, ten times fewer than the ring's fingers, and its
# source carries the sum of theirs. Each instance keeps the paths of its fingers
proc ::andelay::jitter::merge {devices} {
    set order {}
    set found {}
    foreach device $devices {
        dict with device {}
        set key [list $parent $group $model $drain $gate $source $bulk [lsort -stride 2 $parameters]]
        if {![dict exists $found $key]} {
            lappend order $key
            dict set found $key [dict merge $device [dict create fingers {}]]
        }
        dict with found $key { lappend fingers $path }
    }
    set index 0
    return [lmap key $order {
        set instance [dict get $found $key]
        dict set instance index $index
        dict set instance count [llength [dict get $instance fingers]]
        dict set instance instance m.[dict get $instance path].m[dict get $instance model]
        incr index
        set instance
    }]
}

# the netlist read: its fingers, their instances, the resistors, the other elements, and the
# independent counts and dummies of the text reading. The resistors' indices follow the instances'
proc ::andelay::jitter::read_ring {netlists top} {
    set text ""
    foreach path $netlists {
        if {![file readable $path]} { fail "netlist $path is missing" }
        append text [::andelay::spice::slurp $path] \n
    }
    set cells [subcircuits $text]
    lassign [flatten $cells $top xring [ring_nets $cells $top]] devices others resistors
    if {![llength $devices]} { fail "subcircuit $top holds no MOS device" }
    set devices [lmap device $devices {dict set device group [group $device]}]
    set resistors [lmap resistor $resistors {dict set resistor group [group $resistor]}]
    lassign [bias_paths $devices $resistors [vbp_net $devices]] devices resistors
    set reading [text_reading $text $top xring [ring_nets $cells $top]]
    set instances [merge $devices]
    set index [llength $instances]
    set resistors [lmap resistor $resistors {
        dict set resistor index $index
        incr index
        set resistor
    }]
    return [dict create cells $cells devices $instances fingers [llength $devices] others $others \
        resistors $resistors counted [dict get $reading counted] counted_resistors [dict get $reading resistors] \
        dummies [dict get $reading dummies]]
}

# the net on the gated loads' gates: the stage cell's port vbp
proc ::andelay::jitter::vbp_net {devices} {
    foreach device $devices {
        if {[dict get $device group] eq "stage" && [dict exists $device ports vbp]} { return [dict get $device ports vbp] }
    }
    return ""
}

# the bias group split in its two paths. The vbp path holds the nets joined to `vbp` through the
# group's resistors, every resistor of the group on one of them, and every MOS of the group with
# its drain or source on one of them (the replica load and the replica's tail). The rest is the
# vbn path. The bench's own nets (vdd, ground, ictl, hold) stop the search, so a resistor to a
# supply cannot pull every device on it into the vbp path
proc ::andelay::jitter::bias_paths {devices resistors vbp} {
    variable bench_nets
    set stops [dict values $bench_nets]
    set joined [list $vbp]
    set grown 1
    while {$grown} {
        set grown 0
        foreach resistor $resistors {
            if {[dict get $resistor group] ne "bias"} continue
            set ends [list [dict get $resistor r0] [dict get $resistor r1]]
            if {[lindex $ends 0] ni $joined && [lindex $ends 1] ni $joined} continue
            foreach net $ends {
                if {$net ni $joined && $net ni $stops} {
                    lappend joined $net
                    set grown 1
                }
            }
        }
    }
    set mark {{joined terminals element} {
        if {[dict get $element group] ne "bias"} { return $element }
        set on [lmap key $terminals {expr {[dict get $element $key] in $joined ? $key : [continue]}}]
        dict set element bias_path [expr {[llength $on] ? "vbp" : "vbn"}]
        return $element
    }}
    return [list [lmap device $devices {apply $mark $joined {drain source} $device}] \
        [lmap resistor $resistors {apply $mark $joined {r0 r1} $resistor}]]
}

# the stage cells: for each stage instance the nets of its outputs and of its inputs
proc ::andelay::jitter::stage_cells {devices} {
    variable stage_outputs
    variable stage_inputs
    set result {}
    foreach device $devices {
        if {[dict get $device group] ne "stage"} continue
        set parent [dict get $device parent]
        if {[dict exists $result $parent]} continue
        set ports [dict get $device ports]
        foreach kind {outputs inputs} names [list $stage_outputs $stage_inputs] {
            dict set result $parent $kind [lmap name $names {
                if {![dict exists $ports $name]} { fail "stage cell $parent has no port $name" }
                dict get $ports $name
            }]
        }
    }
    if {![dict size $result]} { fail "the ring has no stage cell" }
    return $result
}

# which crossings of its cell size a stage device: the pair is balanced where its inputs cross,
# the loads work hardest where the outputs cross
proc ::andelay::jitter::crossing_kind {device} {
    variable stage_inputs
    return [expr {[dict get $device local_gate] in $stage_inputs ? "inputs" : "outputs"}]
}

# weights that switch on the named groups only, and of those the devices of the named types. The
# bias group's paths vbn and vbp can be named alone, and bias switches on both
proc ::andelay::jitter::weights {on {types {nfet pfet resistor}}} {
    set result {}
    foreach group {stage tails bias other} { dict set result $group [expr {$group in $on ? 1.0 : 0.0}] }
    foreach path {vbn vbp} { dict set result $path [expr {$path in $on || "bias" in $on ? 1.0 : 0.0}] }
    foreach type {nfet pfet resistor} { dict set result $type [expr {$type in $types ? 1.0 : 0.0}] }
    return $result
}

# the weight of a device's source: its group's, or in the bias group its path's, times its type's
proc ::andelay::jitter::weight {weights device} {
    set group [dict get $device group]
    if {$group eq "bias" && [dict exists $device bias_path]} { set group [dict get $device bias_path] }
    return [expr {[dict get $weights $group] * [dict get $weights [dict get $device type]]}]
}

# how many working instances have a source that the weights leave on
proc ::andelay::jitter::weighted_sources {sized weights} {
    return [llength [lmap device $sized {
        expr {[dict get $device reason] eq "" && [weight $weights $device] > 0 ? 1 : [continue]}
    }]]
}

# the nets of an instance's source: drain to source, or a resistor's r0 to r1
proc ::andelay::jitter::source_nets {device} {
    if {[dict get $device type] eq "resistor"} { return [list [dict get $device r0] [dict get $device r1]] }
    return [list [dict get $device drain] [dict get $device source]]
}

# the source count, by fingers: every working instance and every resistor has a source, none of
# zero where its weight is on, no other instance has one, and the fingers and the resistors found
# make the independent counts
proc ::andelay::jitter::count_sources {sized sources counted weights {counted_resistors 0}} {
    set working {}
    set fingers 0
    set instances 0
    set resistors 0
    set with_source 0
    set aside 0
    set found 0
    foreach device $sized {
        set resistor [expr {[dict get $device type] eq "resistor"}]
        if {$resistor} { incr resistors } else { incr found [dict get $device count] }
        if {[dict get $device reason] eq ""} {
            lappend working [dict get $device index]
            if {!$resistor} { incr instances }
            if {[dict exists $sources [dict get $device index]]} {
                if {$resistor} { incr with_source } else { incr fingers [dict get $device count] }
            }
        } else {
            incr aside [dict get $device count]
        }
    }
    set missing [lmap index $working {expr {[dict exists $sources $index] ? [continue] : $index}}]
    set extra [lmap index [dict keys $sources] {expr {$index in $working ? [continue] : $index}}]
    set silent [lmap device $sized {
        set index [dict get $device index]
        expr {[dict exists $sources $index] && [weight $weights $device] > 0
            && !([dict get $sources $index sigma] > 0) ? $index : [continue]}
    }]
    set problems {}
    if {[llength $missing]} {
        lappend problems "[llength $missing] working instances have no source ([join [lrange [lmap index $missing {
            dict get [lindex $sized $index] path}] 0 4] {, }])"
    }
    if {[llength $extra]} { lappend problems "[llength $extra] instances that are set aside have a source" }
    if {[llength $silent]} {
        lappend problems "[llength $silent] working instances have a source of zero ([join [lrange [lmap index $silent {
            dict get [lindex $sized $index] path}] 0 4] {, }])"
    }
    if {$found != $counted} {
        lappend problems "$found MOS fingers found, but the netlist names a kit MOS model on $counted lines"
    }
    if {$resistors != $counted_resistors} {
        lappend problems "$resistors resistors found, but the netlist names a kit poly resistor model on $counted_resistors lines"
    }
    return [dict create sources $fingers instances $instances set_aside $aside counted $counted \
        resistors $with_source counted_resistors $counted_resistors problems $problems]
}

# every set-aside instance checked apart from set_aside: each of its fingers a dummy of the text
# reading, or the instance carrying under off_ratio of the largest finger current at the
# operating point and at each of its crossings. Returns the problems
proc ::andelay::jitter::check_set_aside {sized dummies} {
    set largest 0.0
    foreach device $sized {
        if {[dict get $device type] eq "resistor"} continue
        set largest [expr {max($largest, [dict get $device dc id] / [dict get $device count])}]
    }
    set problems {}
    foreach device $sized {
        if {[dict get $device reason] eq ""} continue
        set working [lmap path [dict get $device fingers] {expr {[dict exists $dummies $path] ? [continue] : $path}}]
        if {![llength $working]} continue
        set currents [list [dict get $device dc id]]
        if {[dict exists $device crossings]} {
            foreach at [dict get $device crossings] { lappend currents [dict get $at id] }
        }
        set finger [expr {[::tcl::mathfunc::max {*}$currents] / [dict get $device count]}]
        if {$finger < $::andelay::noise::off_ratio * $largest} continue
        lappend problems [format "%s is set aside (%s) but is no dummy of the netlist text and carries %.3g A a finger, %.3g of the largest" \
            [dict get $device path] [dict get $device reason] $finger [expr {$finger / $largest}]]
    }
    return $problems
}

package provide andelay::jitter::ring 0.1
