# code stimulus tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

foreach bench {code ripple power} {
    test stimulus-$bench "the committed $bench stimulus is the generator's output" -setup {
        set output [makeFile {} stimulus.sp]
        set saved [pwd]
        cd $root
    } -body {
        exec tclsh scripts/code_stimulus.tcl tests/cases/${bench}_windows.txt $output
        set fresh [open $output]
        set committed [open [file join bench ${bench}_stimulus.sp]]
        set same [expr {[read $fresh] eq [read $committed]}]
        close $fresh
        close $committed
        set same
    } -cleanup {
        cd $saved
        removeFile stimulus.sp
    } -result 1
}

foreach bench {droop weight} {
    test control-$bench "the committed $bench control is the generator's output" -setup {
        set output [makeFile {} control.sp]
    } -body {
        exec tclsh [file join $root scripts control_stimulus.tcl] $bench $output
        set fresh [open $output]
        set committed [open [file join $root bench ${bench}_control.sp]]
        set same [expr {[read $fresh] eq [read $committed]}]
        close $fresh
        close $committed
        set same
    } -cleanup {
        removeFile control.sp
    } -result 1
}

test stimulus-parts {parts that differ in length fail} -setup {
    set output [makeFile {} stimulus.sp]
} -body {
    exec tclsh [file join $root scripts code_stimulus.tcl] [file join $here cases windows_unequal_parts.txt] $output
} -cleanup {
    removeFile stimulus.sp
} -returnCodes error -match glob -result {*same number of windows*}
