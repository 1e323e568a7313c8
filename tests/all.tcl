package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
tcltest::runAllTests
if {$failed > 0} {
    puts stderr "$failed test(s) failed"
    exit 1
}
