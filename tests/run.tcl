package require tcltest 2

# Runs every tests/test_*.tcl in one interpreter and ends with a plain count line
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

::tcltest::configure -testdir $here -file {test_*.tcl} -verbose {e} -singleproc 1
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
::tcltest::runAllTests
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
