# Runs the measurement suite: every *.test file in tests/, in one process.
#   tclsh tests/all.tcl [tcltest options, e.g. -verbose bpe or -file fit.test]
# Exits 1 if any test failed or any test file could not run. The subdirectories
# (cases, fixtures, faults, seq) are not test suites of this runner.

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 \
    -asidefromdir * {*}$argv
exit [runAllTests]
