# post script tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

# Run a post script on a copy of a log and return its exit code and output.
proc run_post {script log arguments} {
    global root cases
    set folder [makeDirectory post_run]
    file copy -force [file join $cases $log] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VREF) 1.0
    set status 0
    if {[catch {exec tclsh [file join $root scripts $script] {*}$arguments 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    removeDirectory post_run
    return [list $status $output]
}

# ripple post
test ripple-clean {clean codes near their ideals give the shift} -body {
    lassign [run_post ripple_post.tcl ripple_clean.log {}] status output
    list $status [regexp -line {^code_shift_lsb = 1$} $output]
} -result {0 1}

test ripple-dead {a channel that reads zero fails and prints no figure} -body {
    lassign [run_post ripple_post.tcl ripple_zero.log {}] status output
    list $status [regexp {code_shift_lsb} $output] [regexp {more than 3.0} $output]
} -result {1 0 1}

# droop post
test droop-sampled {a sampled group gives its shift} -body {
    lassign [run_post core_post.tcl droop_sampled.log droop] status output
    regexp -line {^code_shift_lsb = (\S+)$} $output -> shift
    list $status $shift
} -result {0 1.4152}

test droop-unsampled {a group that never sampled fails and prints no figure} -body {
    lassign [run_post core_post.tcl droop_unsampled.log droop] status output
    list $status [regexp {code_shift_lsb} $output] [regexp {m4 starts at -1.0000 V} $output]
} -result {1 0 1}

# code post on the power-up windows, full scale +1 (960) and then -1 (64)
test code-judge-first {the first window after reset is judged when asked} -body {
    lassign [run_post code_post.tcl powerup_short_first.log \
        [list -judge-first [file join $cases powerup_windows.txt]]] status output
    list $status [regexp -line {^max_error_lsb = 5.000$} $output] [regexp -line {^worst window 0$} $output]
} -result {0 1 1}

test code-discard-first {without the option the first window is discarded} -body {
    lassign [run_post code_post.tcl powerup_short_first.log \
        [list [file join $cases powerup_windows.txt]]] status output
    list $status [regexp -line {^max_error_lsb = 2.000$} $output] [regexp {discarded} $output]
} -result {0 1 1}

test code-judge-first-worst {of two judged windows the larger error is the figure} -body {
    lassign [run_post code_post.tcl powerup_latched.log \
        [list -judge-first [file join $cases powerup_windows.txt]]] status output
    list $status [regexp -line {^max_error_lsb = 308.000$} $output] [regexp -line {^worst window 0$} $output]
} -result {0 1 1}

test code-judge-first-second {a larger error in the second window is the figure} -body {
    lassign [run_post code_post.tcl powerup_short_second.log \
        [list -judge-first [file join $cases powerup_windows.txt]]] status output
    list $status [regexp -line {^max_error_lsb = 5.000$} $output] [regexp -line {^worst window 1$} $output]
} -result {0 1 1}
