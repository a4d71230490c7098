package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join [temporaryDirectory] andelay-jitter-fault-[pid]]
file delete -force $scratch
file mkdir $scratch

# the project's tool, tables, netlists and limits in a copy, the deliberate bug applied to it
proc planted_copy {patch} {
    set copy [file join $::scratch [file rootname $patch]]
    file mkdir $copy
    foreach folder {bin lib data netlist signoff doc} { file copy [file join $::root $folder] $copy }
    exec patch -p1 -d $copy -i [file join $::here faults $patch]
    return $copy
}

# the bench in a copy at tt 27 C without the unloaded and floor runs: {status output}
proc planted_run {patch} {
    set copy [planted_copy $patch]
    set status [catch {exec tclsh [file join $copy bin andelay] jitter -corners tt_27c -no-unloaded -no-floor \
        -dir [file join $::scratch [file rootname $patch]-run] 2>@1} output]
    # exec adds its own line when the command exits with a status other than 0
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output $copy]
}

test jitter-fault-pmos {the bench with the pfet sources skipped fails its source count at tt 27 C} -body {
    lassign [planted_run jitter_pmos_sources.patch] status ::pmos_output
    regexp -line {^jitter\.sigma_ratio = (\S+)} $::pmos_output -> ratio
    regexp -line {^sigma (\S+) \+- (\S+) ps} $::pmos_output -> sigma error
    puts "jitter-fault-pmos: sigma [expr {[info exists sigma] ? "$sigma +- $error ps" : "not printed"}],\
        sigma_ratio [expr {[info exists ratio] ? $ratio : "not printed"}]"
    list $status [regexp -line {^andelay: tt_27c: [0-9]+ working instances have no source} $::pmos_output] \
        [info exists ratio] [lindex [split [string trimright $::pmos_output \n] \n] end]
} -result {1 1 1 {jitter bench: FAIL (1 of its checks failed)}}

test jitter-fault-pmos-record {the table script refuses the record of the PMOS fault's failed run} -body {
    set record [file join $scratch pmos_record.txt]
    set channel [open $record w]
    puts $channel $::pmos_output
    close $channel
    set document [file join $scratch jitter.md]
    file copy -force [file join $root doc jitter.md] $document
    set status [catch {exec tclsh [file join $root doc jitter_table.tcl] $record $document 2>@1} message]
    list $status [string match "*does not end with the verdict of a finished bench, but with 'jitter bench: FAIL*" $message] \
        [expr {[exec cat $document] eq [exec cat [file join $root doc jitter.md]]}]
} -result {1 1 1}

test jitter-fault-set-aside {the bench with every pfet set aside as a dummy fails its check of the set-aside instances} -body {
    lassign [planted_run jitter_set_aside_pfet.patch] status output
    list $status [regexp -line {^andelay: tt_27c: xring\.x1\.xmdp1 is set aside \(dummy: gate on its own source\) but is no dummy of the netlist text} $output] \
        [lindex [split [string trimright $output \n] \n] end]
} -result {1 1 {jitter bench: FAIL (the bench could not run to its end)}}

file delete -force $scratch
cleanupTests
