# Run every tcltest file of the project

package require tcltest
namespace import ::tcltest::*

# Arguments may name another folder of tests, as the checks after the sign-off do
configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests] -verbose {pass error} \
    {*}$argv
file mkdir [file join [pwd] build tests]

# Count failures across files, so that the run exits non-zero on any
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}
set passed 0
set failed 0
set broken [runAllTests]
puts "$passed passed, $failed failed"
if {$broken || $failed || !$passed} {
    exit 1
}
