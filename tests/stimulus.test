# code stimulus tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

foreach bench {code ripple power paced strobes} {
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

foreach {bench level} {low 0.45 mid 0.5 high 0.55} {
    test stimulus-common-mode-$bench "the committed common-mode $bench stimulus is the generator's output" -setup {
        set output [makeFile {} stimulus.sp]
        set saved [pwd]
        cd $root
    } -body {
        exec tclsh scripts/code_stimulus.tcl -common-mode $level tests/cases/common_mode_windows.txt $output
        set fresh [open $output]
        set committed [open [file join bench common_mode_${bench}_stimulus.sp]]
        set same [expr {[read $fresh] eq [read $committed]}]
        close $fresh
        close $committed
        set same
    } -cleanup {
        cd $saved
        removeFile stimulus.sp
    } -result 1
}

# Read the PWL points of one source from a stimulus file.
proc source_points {path name} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line "^$name \\S+ 0 pwl\\((.*)\\)\$" $text -> points]} {
        error "$path: no source $name"
    }
    return $points
}

test stimulus-common-mode {both inputs sit at the common mode and stay symmetric about it} -setup {
    set output [makeFile {} stimulus.sp]
} -body {
    exec tclsh [file join $root scripts code_stimulus.tcl] -common-mode 0.45 \
        [file join $here cases common_mode_windows.txt] $output
    set positive [source_points $output VINP]
    set negative [source_points $output VINN]
    set sums [lsort -unique [lmap {time plus} $positive {time minus} $negative {
        format %.6f [expr {$plus + $minus}]
    }]]
    list [lindex $positive 1] [lindex $negative 1] $sums
} -cleanup {
    removeFile stimulus.sp
} -result {0.45 0.45 0.900000}

test stimulus-common-mode-range {a common mode outside 0.3 to 0.7 V fails} -setup {
    set output [makeFile {} stimulus.sp]
} -body {
    exec tclsh [file join $root scripts code_stimulus.tcl] -common-mode 0.9 \
        [file join $here cases common_mode_windows.txt] $output
} -cleanup {
    removeFile stimulus.sp
} -returnCodes error -match glob -result {*not a voltage from 0.3 to 0.7 V*}

test stimulus-final {the last strobe of a window comes 100 cycles after the seventh} -setup {
    set output [makeFile {} stimulus.sp]
} -body {
    exec tclsh [file join $root scripts code_stimulus.tcl] [file join $here cases strobes_windows.txt] $output
    set rises {}
    set level 0
    foreach {time value} [source_points $output VSAMPLE] {
        if {$value ne "0" && $level eq "0"} {
            lappend rises [expr {[string trimright $time u] * 1e-6}]
        }
        set level $value
    }
    set gaps {}
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        lappend gaps [expr {round(($later - $earlier) / 500e-9)}]
    }
    list [llength $rises] [lrange $gaps 7 15]
} -cleanup {
    removeFile stimulus.sp
} -result {24 {16 8 8 8 8 8 8 100 16}}

test stimulus-powerup "the committed powerup stimulus is the generator's output" -setup {
    set output [makeFile {} stimulus.sp]
    set saved [pwd]
    cd $root
} -body {
    exec tclsh scripts/code_stimulus.tcl -reset-release 103.25e-6 tests/cases/powerup_windows.txt $output
    set fresh [open $output]
    set committed [open [file join bench powerup_stimulus.sp]]
    set same [expr {[read $fresh] eq [read $committed]}]
    close $fresh
    close $committed
    set same
} -cleanup {
    cd $saved
    removeFile stimulus.sp
} -result 1

test stimulus-reset-release {rst_n rises at the given time and the first strobe 18 us later} -setup {
    set output [makeFile {} stimulus.sp]
} -body {
    exec tclsh [file join $root scripts code_stimulus.tcl] -reset-release 103.25e-6 \
        [file join $here cases powerup_windows.txt] $output
    set reset [source_points $output VRST]
    set sample [source_points $output VSAMPLE]
    list [lrange $reset 2 end] [lrange $sample 2 3]
} -cleanup {
    removeFile stimulus.sp
} -result {{103.25u 0 103.252u vdd} {121.25u 0}}

test stimulus-reset-release-edge {a reset release away from a falling clock edge fails} -setup {
    set output [makeFile {} stimulus.sp]
} -body {
    exec tclsh [file join $root scripts code_stimulus.tcl] -reset-release 103e-6 \
        [file join $here cases powerup_windows.txt] $output
} -cleanup {
    removeFile stimulus.sp
} -returnCodes error -match glob -result {*not half a cycle after a rising edge*}
