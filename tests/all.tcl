# project tests

package require tcltest
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -verbose {start pass fail error}
set passed 0
set failed 0
foreach file [lsort [glob -directory [configure -testdir] *.test]] {
    puts "running [file tail $file]"
    source $file
    incr passed $tcltest::numTests(Passed)
    incr failed $tcltest::numTests(Failed)
    incr failed $tcltest::numTests(Skipped)
    foreach key {Total Passed Failed Skipped} {
        set tcltest::numTests($key) 0
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
