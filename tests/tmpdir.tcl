# scratch of a test file under the project's build/tests
package require tcltest

# tcltest defaults -tmpdir to the folder tclsh was started in, so a test file run on its own
# would write there. We move it to build/tests unless the caller chose another folder (tests/all.tcl
# does). A -tmpdir equal to the working folder can't be told from the default and is moved too.
apply {{folder} {
    if {[file normalize [::tcltest::temporaryDirectory]] eq [file normalize [::tcltest::workingDirectory]]} {
        file mkdir $folder
        ::tcltest::configure -tmpdir $folder
    }
}} [file join [file dirname [file dirname [file normalize [info script]]]] build tests]
