package require tcltest
set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch {*}$argv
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
