# shared by the table writers of doc/: reading a run's output and putting a table between two
# marker lines of a document, the run named on the line after the first marker

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# the lines of a run's output; `target` names the make target that writes it
proc output_lines {path target} {
    if {![file readable $path]} { fail "$path is missing; run make $target first" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc write_marked {document begin end run table} {
    set channel [open $document]
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { fail "$document lacks the marker lines of its table" }
    set block [join [list $begin "" $run "" {*}$table "" $end] \n]
    set text [string replace $text $first [expr {$last + [string length $end] - 1}] $block]
    set channel [open $document w]
    puts -nonewline $channel $text
    close $channel
}
