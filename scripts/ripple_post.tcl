# ripple bench figure from a run log

lappend auto_path [file dirname [file normalize [info script]]]
package require cssar

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "ripple_post: SIGNOFF_DIR is not set"
    exit 1
}

# windows 1 and 2 run clean, 3 and 4 repeat them with ripple
set codes [cssar::read_codes [file join $env(SIGNOFF_DIR) run.log] 5]
foreach {clean shifted} {1 3 2 4} {
    puts [format "window %d clean %d, with ripple %d" $clean [lindex $codes $clean] [lindex $codes $shifted]]
}
puts "code_shift_lsb = [cssar::largest_shift $codes {{1 3} {2 4}}]"
