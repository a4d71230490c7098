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
    set copy [file join $::scratch copy]
    file mkdir $copy
    foreach folder {bin lib data netlist signoff} { file copy [file join $::root $folder] $copy }
    exec patch -p1 -d $copy -i [file join $::here faults $patch]
    return $copy
}

test jitter-fault-pmos {the bench with the pfet sources skipped fails its source count at tt 27 C} -body {
    set copy [planted_copy jitter_pmos_sources.patch]
    set status [catch {exec tclsh [file join $copy bin andelay] jitter -corners tt_27c -no-unloaded -no-floor \
        -dir [file join $::scratch run] 2>@1} output]
    regexp -line {^jitter\.sigma_ratio = (\S+)} $output -> ratio
    regexp -line {^sigma (\S+) \+- (\S+) ps} $output -> sigma error
    puts "jitter-fault-pmos: sigma [expr {[info exists sigma] ? "$sigma +- $error ps" : "not printed"}],\
        sigma_ratio [expr {[info exists ratio] ? $ratio : "not printed"}]"
    list $status [regexp -line {^andelay: tt_27c: [0-9]+ working instances have no source} $output] [info exists ratio]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
