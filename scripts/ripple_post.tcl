# ripple bench figure from a run log

lappend auto_path [file dirname [file normalize [info script]]]
package require cssar

# Clean codes further than this from their ideal mean a broken channel.
set clean_limit_lsb 3.0

if {$argc > 1} {
    puts stderr "usage: tclsh scripts/ripple_post.tcl ?CASES?"
    exit 2
}
set cases [file join [file dirname [file dirname [file normalize [info script]]]] tests cases ripple_windows.txt]
if {$argc == 1} {
    set cases [lindex $argv 0]
}
foreach name {SIGNOFF_DIR SIGNOFF_VREF} {
    if {![info exists env($name)]} {
        puts stderr "ripple_post: $name is not set"
        exit 1
    }
}
set vref $env(SIGNOFF_VREF)

# windows 1 and 2 run clean, 3 and 4 repeat them with ripple
set windows [cssar::read_windows $cases]
set codes [cssar::read_codes [file join $env(SIGNOFF_DIR) run.log] [llength $windows]]
set pairs {{1 3} {2 4}}

# judge the clean codes first, so a dead channel gives no shift
set broken 0
foreach pair $pairs {
    set clean [lindex $pair 0]
    set window [lindex $windows $clean]
    set s [cssar::signed_sum [dict get $window inputs] [dict get $window coefficients]]
    set ideal [cssar::ideal_value $s $vref]
    set code [lindex $codes $clean]
    set error [expr {$code - $ideal}]
    puts [format "window %d %s clean: code %d, ideal %.2f, error %+.2f LSB" $clean \
        [dict get $window name] $code $ideal $error]
    if {abs($error) > $clean_limit_lsb} {
        puts stderr [format "ripple_post: window %d is %.2f LSB off its ideal code, more than %.1f" \
            $clean $error $clean_limit_lsb]
        set broken 1
    }
}
if {$broken} {
    exit 1
}

foreach {clean shifted} [concat {*}$pairs] {
    puts [format "window %d clean %d, with ripple %d" $clean [lindex $codes $clean] [lindex $codes $shifted]]
}
puts "code_shift_lsb = [cssar::largest_shift $codes $pairs]"
