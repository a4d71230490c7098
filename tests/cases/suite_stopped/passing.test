# written for tests/runner.test: one file of a two-file suite, whose one test passes
package require tcltest
namespace import ::tcltest::*
test passing-one {a test that passes} -body { expr {1 + 1} } -result 2
cleanupTests
