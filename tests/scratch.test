package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] tmpdir.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join [temporaryDirectory] andelay-scratch-[pid]]
set copy_root [file join $work copy]
set outside [file join $work outside]
file delete -force $work
file mkdir $outside

proc git_in {folder args} {
    if {[catch {exec git -C $folder {*}$args 2>@1} output]} {
        error "git $args in $folder: $output"
    }
    return $output
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a committed copy of the project
proc copy_project {source target} {
    if {[catch {exec git --version}]} { error "git is not on the PATH" }
    set listing [git_in $source ls-files -z --cached --others --exclude-standard]
    set names [lsort -unique [lsearch -all -inline -not -exact [split $listing \0] ""]]
    if {[llength $names] == 0} { error "git lists no files in $source" }
    file delete -force $target
    set count 0
    foreach name $names {
        set from [file join $source $name]
        # A tracked file deleted in the working tree is skipped, so the copy matches the tree.
        if {![file exists $from]} continue
        file mkdir [file dirname [file join $target $name]]
        file copy $from [file join $target $name]
        incr count
    }
    git_in $target init -q
    git_in $target add -A
    git_in $target -c user.name=andelay -c user.email=andelay@localhost -c commit.gpgsign=false \
        commit -q --no-verify -m copy
    return $count
}

proc entries {folder} {
    lmap path [glob -nocomplain -directory $folder * .*] {
        set name [file tail $path]
        if {$name in {. ..}} continue
        set name
    }
}

# tclsh FILE from FOLDER. The copy's root, its tests/ and FOLDER are looked at every 50 ms while
# the file runs, so a scratch folder that the file removes before it ends is still seen.
proc run_watched {folder file arguments} {
    set watched [lsort -unique [list $::copy_root [file join $::copy_root tests] $folder]]
    foreach directory $watched { dict set before $directory [entries $directory] }
    set start [clock milliseconds]
    set saved [pwd]
    cd $folder
    try {
        set pipe [open |[list [info nameofexecutable] $file {*}$arguments 2>@1] r]
    } finally {
        cd $saved
    }
    fconfigure $pipe -blocking 0
    set output ""
    set appeared {}
    while 1 {
        append output [read $pipe]
        foreach directory $watched {
            foreach name [entries $directory] {
                if {$name in [dict get $before $directory]} continue
                if {$directory eq $::copy_root && $name eq "build"} continue
                lappend appeared [file join $directory $name]
            }
        }
        if {[eof $pipe]} break
        after 50
    }
    fconfigure $pipe -blocking 1
    set name "[file tail $file] from $folder"
    if {[catch {close $pipe}]} {
        error "$name stopped: [string trim [string range $output end-1500 end]]"
    }
    set totals {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)$}
    if {![regexp -line $totals $output line passed failed]} {
        error "$name printed no totals: [string trim [string range $output end-1500 end]]"
    }
    if {$passed + $failed == 0} { error "$name ran no case" }
    puts [format "%s, %.1f s: %s" $name [expr {([clock milliseconds] - $start) / 1000.0}] $line]
    dict create passed $passed failed $failed appeared [lsort -unique $appeared]
}

# paths in git status --porcelain outside build/
proc outside_build {status} {
    set found {}
    foreach line [split $status \n] {
        if {$line eq ""} continue
        if {![regexp {^[ MTADRCU?!]{2} (.+)$} $line -> path]} {
            error "not a line of git status --porcelain: '$line'"
        }
        if {![string match build/* $path]} { lappend found $path }
    }
    return [lsort $found]
}

# Ignored paths are listed too, because .gitignore would hide a run.log or a .raw file written in
# the wrong place.
proc copy_status {} {
    outside_build [git_in $::copy_root status --porcelain --ignored --untracked-files=all]
}

# test files without the shared setup first
proc unguarded {paths} {
    set found {}
    foreach path $paths {
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel
        set helper [lsearch -regexp $lines {^source .*tmpdir\.tcl\]$}]
        set first_test [lsearch -regexp $lines {^\s*test }]
        set first_use [lsearch -regexp $lines {temporaryDirectory}]
        if {$helper < 0 || ($first_test >= 0 && $first_test < $helper) || ($first_use >= 0 && $first_use < $helper)} {
            lappend found [file tail $path]
        }
    }
    return $found
}

# --- the checks on bad inputs

test scratch-copy-missing {a copy of a folder that does not exist fails} -body {
    copy_project [file join $work nowhere] [file join $work nowhere-copy]
} -returnCodes error -match glob -result {git ls-files * in */nowhere: *}

test scratch-copy-empty {a folder in which git lists no file fails} -body {
    set empty [file join $work empty]
    file mkdir $empty
    git_in $empty init -q
    copy_project $empty [file join $work empty-copy]
} -returnCodes error -match glob -result {git lists no files in */empty}

test scratch-copy-no-git {the copy fails when git is not on the PATH} -setup {
    set path $::env(PATH)
    file mkdir [file join $work no-programs]
    set ::env(PATH) [file join $work no-programs]
} -body {
    copy_project $root [file join $work no-git-copy]
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result {git is not on the PATH}

test scratch-status-garbled {a line that is not git's porcelain fails} -body {
    outside_build "?? build/tests/a.csv\nnothing changed"
} -returnCodes error -result {not a line of git status --porcelain: 'nothing changed'}

test scratch-status-outside {untracked, changed and ignored paths outside build/ are found} -body {
    outside_build [join {
        {!! build/tests/andelay-fit-7/table.csv}
        {?? andelay-jitter-32141/run/record.txt}
        { M tests/tmpdir.tcl}
        {!! run.log}
    } \n]
} -result {andelay-jitter-32141/run/record.txt run.log tests/tmpdir.tcl}

test scratch-unguarded {a file that names temporaryDirectory first, or never sources the setup, is found} -body {
    set early [write_text [file join $work early.test] [join {
        {package require tcltest}
        {set scratch [file join [::tcltest::temporaryDirectory] early]}
        {source [file join $here tmpdir.tcl]}
    } \n]]
    set none [write_text [file join $work none.test] "package require tcltest\ntest none-one {} -body {} -result {}\n"]
    unguarded [list $early $none]
} -result {early.test none.test}

test scratch-unguarded-missing {a test file that does not exist fails} -body {
    unguarded [list [file join $work missing.test]]
} -returnCodes error -match glob -result {couldn't open *missing.test*}

test scratch-run-missing {a test file that does not exist stops the run} -body {
    run_watched $outside [file join $work missing.test] {}
} -returnCodes error -match glob -result {missing.test from * stopped: *}

# --- every test file of the project sources the shared setup

test scratch-setup-everywhere {every test file sources tests/tmpdir.tcl before its scratch and its tests} -body {
    unguarded [glob -directory $here *.test]
} -result {}

# --- the test files run on their own in a copy of the project

test scratch-copy {the copy holds the project's files and git sees it clean} -body {
    list [expr {[copy_project $root $copy_root] > 100}] [git_in $copy_root status --porcelain]
} -result {1 {}}

test scratch-run-none {a run in which no case matches fails} -body {
    run_watched $copy_root tests/spice.test {-match no-such-case}
} -returnCodes error -match glob -result {spice.test from * ran no case}

# Each file runs from the copy's root, its tests/ or a folder outside the copy. The slow cases
# are left out where cheaper cases write the same scratch folder, and hold.test and trial.test
# (34 and 65 s of ngspice in their setup) are left to scratch-setup-everywhere.
# jitter-eps-ngspice wrote the folder andelay-jitter-32141 that was once committed.
foreach {file from arguments} {
    bias.test root {}
    fit.test root {-skip fit-*}
    size.test root {-match {size-fits-missing size-design-* size-cv-negative size-predictions-garbled size-inputs-infinite}}
    verify.test root {-skip verify-tail-current-supply}
    jitter.test tests {-skip {jitter-dvbp-ngspice jitter-vbn-noise-ngspice}}
    gate.test tests {-skip gate-second-method-*}
    ring.test tests {}
    stage.test tests {}
    spice.test outside {}
    noise.test outside {-skip hold-halved}
    well.test outside {-skip {well-pushing well-control-sf0c}}
} {
    test scratch-run-[file rootname $file] "$file run from the folder $from writes nothing outside build/" -body {
        switch -- $from {
            root { run_watched $copy_root [file join tests $file] $arguments }
            tests { run_watched [file join $copy_root tests] $file $arguments }
            outside { run_watched $outside [file join $copy_root tests $file] $arguments }
        }
    } -match glob -result {passed * appeared {}}
}

test scratch-status {git sees nothing outside build/ in the copy after the runs} -body {
    copy_status
} -result {}

test scratch-outside-empty {the folder outside the copy is left empty} -body {
    entries $outside
} -result {}

test scratch-build-ignored {the copy's build/tests was written and git ignores it} -body {
    list [file isdirectory [file join $copy_root build tests]] [catch {git_in $copy_root check-ignore -q build/tests}]
} -result {1 0}

# tests/faults/scratch_cwd.patch, a deliberate test bug, on the copy: the shared setup keeps the
# scratch in the working folder. well.test leaves its folder there, so git sees it. fit.test
# removes its folder at its end, so only the watch sees it, during the 4 s of ngspice.
test scratch-planted-cwd {scratch kept in the working folder is seen by the watch and by git} -setup {
    exec patch -s -N -p1 -d $copy_root -i [file join $here faults scratch_cwd.patch]
} -body {
    set well [run_watched $copy_root tests/well.test {-match well-table-garbled}]
    set fit [run_watched [file join $copy_root tests] fit.test {-match characterise-ngspice-error}]
    list [lmap path [concat [dict get $well appeared] [dict get $fit appeared]] {
        format %s/%s [file tail [file dirname $path]] [file tail $path]
    }] [copy_status]
} -match glob -result {{copy/andelay-well-* tests/andelay-fit-*} {andelay-well-*/cv_well_kind.csv tests/tmpdir.tcl}}

file delete -force $work
cleanupTests
