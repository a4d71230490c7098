# written for tests/runner.test: the other file stops at a package that does not exist, before
# its test runs
package require tcltest
namespace import ::tcltest::*
package require andelay::nosuchpackage
test stopping-one {a test that never runs} -body { expr {1 + 1} } -result 2
cleanupTests
