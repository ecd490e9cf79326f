# ======================================================================
# run.tcl                   runs every tcltest suite under tests/
# ======================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -file {*.test} -singleproc 1 -verbose {}

# In one process the counts add up over the files, so keep the last
set ::passed 0
set ::failed 0
proc ::tcltest::cleanupTestsHook {} {
    set ::passed $::tcltest::numTests(Passed)
    set ::failed $::tcltest::numTests(Failed)
}
runAllTests
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
