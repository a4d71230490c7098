package require Tcl 8.6
package require csv

namespace eval ::andelay::spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable processes {tt ss ff sf fs}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# a finite number as ngspice and the tables write it; Tcl's string is double also takes nan and inf
proc ::andelay::spice::number {value} {
    variable number_pattern
    return [regexp $number_pattern $value]
}

proc ::andelay::spice::fail {message} {
    return -code error -errorcode {ANDELAY SPICE} $message
}

# corners table
proc ::andelay::spice::corners {{path ""}} {
    variable root
    if {$path eq ""} { set path [file join $root data corners.csv] }
    if {![file readable $path]} { fail "corner table $path is missing" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[::csv::split [lindex $lines 0]] ne {name process temp vdd}} {
        fail "corner table $path: header must be name,process,temp,vdd"
    }
    set table {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 4} { fail "corner table $path: bad row '$line'" }
        lassign $fields name process temp vdd
        if {![number $temp] || ![number $vdd]} {
            fail "corner table $path: bad number in '$line'"
        }
        dict set table $name [dict create process $process temp $temp vdd $vdd]
    }
    return $table
}

proc ::andelay::spice::corner {name} {
    set table [corners]
    if {![dict exists $table $name]} {
        fail "unknown corner '$name' (known: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# model library lines for one corner; with mismatch the kit's _mm section of the same process
proc ::andelay::spice::header {corner {kit sky130A} {mismatch 0}} {
    variable processes
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $library]} { fail "kit '$kit' has no model library under PDK_ROOT ($library)" }
    set process [dict get $corner process]
    if {$process ni $processes} { fail "process '$process' is not one of $processes" }
    set section [expr {$mismatch ? "${process}_mm" : $process}]
    return [join [list \
        ".lib $library $section" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"] \n]
}

# a bench deck with its title line replaced and the models and cells put in front
proc ::andelay::spice::compose {bench corner includes} {
    if {![file readable $bench]} { fail "bench $bench is missing" }
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] [header $corner]]
    foreach include $includes {
        if {![file readable $include]} { fail "netlist $include is missing" }
        lappend deck ".include [file normalize $include]"
    }
    return [join [concat $deck [lrange $lines 1 end]] \n]
}

# a bench's own .param default replaced by a value
proc ::andelay::spice::set_param {deck name value} {
    set pattern "(?n)^\\.param\\s+[string map {. \\.} $name]\\s*=.*$"
    if {![regsub $pattern $deck ".param $name=$value" deck]} {
        fail "the deck has no .param $name to set"
    }
    return $deck
}

# one batch run in its own folder; the log is returned
proc ::andelay::spice::run {deck folder} {
    return [lindex [pool [list $deck $folder] 1] 0]
}

# runs {deck folder ...} with at most `workers` ngspice processes at once; logs in the same order
proc ::andelay::spice::pool {jobs {workers 0}} {
    return [lmap result [pool_timed $jobs $workers] {lindex $result 0}]
}

# the same with {log seconds} for every job; one failed run fails the pool with every message
proc ::andelay::spice::pool_timed {jobs {workers 0}} {
    set results [pool_results $jobs $workers]
    set failures [lmap result $results {expr {[lindex $result 0] eq "ok" ? [continue] : [lindex $result 1]}}]
    if {[llength $failures]} { fail [join $failures \n] }
    return [lmap result $results {lrange $result 1 2}]
}

# the same, with {ok log seconds} or {error message seconds} for every job
proc ::andelay::spice::pool_results {jobs {workers 0}} {
    variable pool_state
    if {$workers < 1} { set workers [processors] }
    set count [expr {[llength $jobs] / 2}]
    set pool_state(running) 0
    set pool_state(done) 0
    set next 0
    while {$pool_state(done) < $count} {
        while {$pool_state(running) < $workers && $next < $count} {
            lassign [lrange $jobs [expr {2 * $next}] [expr {2 * $next + 1}]] deck folder
            start $next $deck $folder
            incr next
        }
        vwait ::andelay::spice::pool_state(done)
    }
    set results {}
    for {set index 0} {$index < $count} {incr index} {
        set folder [lindex $jobs [expr {2 * $index + 1}]]
        set message $pool_state(result,$index)
        set seconds $pool_state(seconds,$index)
        set path [file join $folder deck.sp]
        set log [file join $folder run.log]
        if {$message ne ""} {
            set detail [expr {[file readable $log] ? [errors [slurp $log]] : ""}]
            lappend results [list error "ngspice failed on $path: [string trim "$detail $message"]" $seconds]
        } elseif {![file readable $log]} {
            lappend results [list error "ngspice wrote no log for $path" $seconds]
        } else {
            set text [slurp $log]
            set found [errors $text]
            if {$found ne ""} {
                lappend results [list error "ngspice reported errors for $path: $found" $seconds]
            } else {
                lappend results [list ok $text $seconds]
            }
        }
    }
    array unset pool_state
    return $results
}

# runs a pool and reads every run: each read is {label reader arguments}, and the reader is called
# with the run's folder, its log and then its arguments. Returns {figures seconds} for every job
# in order; a run that fails or can't be read fails the call with every such message
proc ::andelay::spice::pool_read {jobs reads} {
    set results {}
    set failures {}
    foreach {deck folder} $jobs read $reads outcome [pool_results $jobs] {
        lassign $read label reader arguments
        lassign $outcome status log seconds
        if {$status ne "ok"} {
            lappend failures "$label: $log"
            continue
        }
        if {[catch {{*}$reader $folder $log {*}$arguments} figures]} {
            lappend failures "$label: $figures"
            continue
        }
        lappend results [list $figures $seconds]
    }
    if {[llength $failures]} { fail [join $failures \n] }
    return $results
}

proc ::andelay::spice::start {index deck folder} {
    variable pool_state
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    # ngspice drops side files such as bsim4v5.out in its working folder, so it runs in the run folder.
    # ngspice lets go of its output pipe once -o opens the log, so the shell stays and holds the pipe
    # until ngspice exits; otherwise a blocking close would stall the whole pool
    set pipe [open |[list sh -c {cd "$1" && ngspice -b deck.sp -o run.log </dev/null >/dev/null 2>&1} sh $folder] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::andelay::spice::finish $index $pipe]
    set pool_state(start,$index) [clock milliseconds]
    incr pool_state(running)
}

proc ::andelay::spice::finish {index pipe} {
    variable pool_state
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set pool_state(result,$index) ""
    if {[catch {close $pipe} message]} {
        set pool_state(result,$index) $message
    }
    set pool_state(seconds,$index) [expr {([clock milliseconds] - $pool_state(start,$index)) / 1000.0}]
    incr pool_state(running) -1
    incr pool_state(done)
}

proc ::andelay::spice::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc ::andelay::spice::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::andelay::spice::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|\merror:|could not find|no such|not found|singular matrix|timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return [join [lrange $found 0 4] "; "]
}

# figures printed as "name = number"; every wanted name must appear once with a number
proc ::andelay::spice::figures {text names} {
    variable number_pattern
    set wanted {}
    foreach name $names { dict set wanted $name 1 }
    set result {}
    foreach line [split $text \n] {
        # ngspice's meas adds "at=", "from=" and "to=" after the value
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)((\s+(at|from|to)=\s*\S+)*)\s*$} $line -> name value]} {
            if {![dict exists $wanted $name]} continue
            if {[dict exists $result $name]} { fail "figure $name is printed twice" }
            if {![regexp $number_pattern $value]} { fail "figure $name has no number: '$value'" }
            dict set result $name [expr {double($value)}]
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} { fail "figure $name is missing from the output" }
    }
    return $result
}

# a wrdata table (wr_singlescale, wr_vecnames) with the named columns and exactly `rows` rows, or
# with `rows` "any" at least two
proc ::andelay::spice::columns {path names rows} {
    variable number_pattern
    if {![file readable $path]} { fail "ngspice wrote no table $path" }
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "" && [regexp {^\s*\S} [lindex $lines 0]]} {
        set header [regexp -all -inline {\S+} [lindex $lines 0]]
    } else {
        set header {}
    }
    if {$header ne $names} { fail "table $path: header is '$header', not '$names'" }
    set count [llength $names]
    set table {}
    foreach name $names { dict set table $name {} }
    set index 0
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} { fail "table $path: row $index has [llength $fields] fields, not $count" }
        foreach name $names value $fields {
            if {![regexp $number_pattern $value]} { fail "table $path: row $index has no number in $name: '$value'" }
            dict lappend table $name [expr {double($value)}]
        }
    }
    if {$rows eq "any"} {
        if {$index < 2} { fail "table $path has $index rows" }
    } elseif {$index != $rows} {
        fail "table $path has $index rows, not $rows"
    }
    return $table
}

package provide andelay::spice 0.1
