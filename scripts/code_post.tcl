# code bench figures from a run log

lappend auto_path [file dirname [file normalize [info script]]]
package require cssar

# A power-up bench judges the first window after reset as well.
set discard 1
set arguments $argv
if {[lindex $arguments 0] eq "-judge-first"} {
    set discard 0
    set arguments [lrange $arguments 1 end]
}
if {[llength $arguments] != 1} {
    puts stderr "usage: tclsh scripts/code_post.tcl ?-judge-first? CASES"
    exit 2
}
set cases [lindex $arguments 0]
foreach name {SIGNOFF_DIR SIGNOFF_VREF} {
    if {![info exists env($name)]} {
        puts stderr "code_post: $name is not set"
        exit 1
    }
}
set vref $env(SIGNOFF_VREF)

# A bench without parts runs part 1.
set part 1
if {[info exists env(SIGNOFF_PART)]} {
    set part $env(SIGNOFF_PART)
}

# windows of this part, the first one discarded after reset unless judged
set windows [lmap window [cssar::read_windows $cases] {
    expr {[dict get $window part] == $part ? $window : [continue]}
}]
if {[llength $windows] < 1 + $discard} {
    puts stderr "code_post: part $part has no judged window"
    exit 1
}
set codes [cssar::read_codes [file join $env(SIGNOFF_DIR) run.log] [llength $windows]]

# compare each judged window with the ideal transfer
set judged {}
set ideals {}
set index 0
foreach window $windows code $codes {
    set s [cssar::signed_sum [dict get $window inputs] [dict get $window coefficients]]
    set ideal [cssar::ideal_value $s $vref]
    set note [format "window %d %s: code %d, ideal %d (%.2f), error %+.2f LSB" $index \
        [dict get $window name] $code [cssar::ideal_code $s $vref] $ideal [expr {$code - $ideal}]]
    if {$index == 0 && $discard} {
        puts "$note, discarded"
    } else {
        puts $note
        lappend judged $code
        lappend ideals $ideal
    }
    incr index
}
lassign [cssar::worst_error $judged $ideals] worst largest
puts [format "worst window %d" [expr {$worst + $discard}]]
puts [format "max_error_lsb = %.3f" $largest]
