# stimulus timing tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# logic timing: valid rises 14 edges after the edge that accepts the eighth strobe
set valid_cycles 14
set startup_allowance 18e-6
set margin 100e-9

# Convert a PWL time such as 19.752u to seconds.
proc seconds {text} {
    if {![regexp {^([-+0-9.eE]+)([munp]?)$} $text -> number unit]} {
        error "unreadable time '$text'"
    }
    return [expr {$number * [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $unit]}]
}

# Return the PWL points of a source in a deck as a flat list of time and value.
proc pwl_points {text source} {
    if {![regexp -line "^$source \\S+ 0 pwl\\((.*)\\)\$" $text -> points]} {
        error "no PWL source $source"
    }
    set result {}
    foreach {time value} [regexp -all -inline {\S+|\{[^\}]*\}} $points] {
        lappend result [seconds $time] $value
    }
    return $result
}

# Return {rise fall} pairs of a 0 / {vdd} PWL, each edge at its midpoint.
proc pulses {points} {
    set pulses {}
    set level 0
    set previous 0.0
    foreach {time value} $points {
        set high [expr {$value eq "{vdd}"}]
        if {$high && !$level} {
            set rise [expr {($previous + $time) / 2}]
        } elseif {!$high && $level} {
            lappend pulses [list $rise [expr {($previous + $time) / 2}]]
        }
        set level $high
        set previous $time
    }
    return $pulses
}

# Write the code stimulus and return its text.
proc code_stimulus {} {
    global root
    set output [makeFile {} timing.sp]
    exec tclsh [file join $root scripts code_stimulus.tcl] [file join $root tests cases code_windows.txt] $output
    set file [open $output]
    set text [read $file]
    close $file
    removeFile timing.sp
    return $text
}

# Return {delay period} of the bench clock.
proc bench_clock {} {
    global root
    set file [open [file join $root bench code.sp]]
    set text [read $file]
    close $file
    if {![regexp -line {^VCLK \S+ 0 pulse\(\S+ \S+ (\S+) \S+ \S+ \S+ (\S+)\)} $text -> delay period]} {
        error "no bench clock"
    }
    return [list [seconds $delay] [seconds $period]]
}

# Return the rising clock edges strictly inside a time span.
proc edges_within {first last} {
    lassign [bench_clock] delay period
    set edges {}
    for {set k [expr {int(ceil(($first - $delay) / $period))}]} {$delay + $k * $period < $last} {incr k} {
        set edge [expr {$delay + $k * $period}]
        if {$edge > $first} {
            lappend edges $edge
        }
    }
    return $edges
}

set text [code_stimulus]
set strobes [pulses [pwl_points $text VSAMPLE]]
set release [lindex [pulses [concat [pwl_points $text VRST] 1 0]] 0 0]
set reads [lmap {-> time} [regexp -all -inline -line {^\.meas tran window\d+_bit9 find v\(code9\) at=(\S+)$} $text] {
    seconds $time
}]

test timing-count {eight strobes and one read for each window} -body {
    list [llength $strobes] [llength $reads]
} -result {48 6}

test timing-allowance {the first strobe comes 18 us after reset release} -body {
    format %.3f [expr {([lindex $strobes 0 0] - $release) * 1e6}]
} -result 18.000

test timing-no-early-strobe {no strobe rises within the start-up allowance} -body {
    set early {}
    foreach strobe $strobes {
        if {[lindex $strobe 0] < $release + $startup_allowance - 1e-9} {
            lappend early $strobe
        }
    }
    set early
} -result {}

test timing-strobe-edge {each strobe spans exactly one rising edge, with margin} -body {
    set bad {}
    foreach strobe $strobes {
        lassign $strobe rise fall
        set edges [edges_within $rise $fall]
        if {[llength $edges] != 1 || [lindex $edges 0] - $rise < $margin || $fall - [lindex $edges 0] < $margin} {
            lappend bad $strobe
        }
    }
    set bad
} -result {}

test timing-read-after-valid {each code is read after its valid and before the next} -body {
    lassign [bench_clock] delay period
    set bad {}
    for {set window 0} {$window < [llength $reads]} {incr window} {
        set accept [lindex [edges_within {*}[lindex $strobes [expr {8 * $window + 7}]]] 0]
        set valid [expr {$accept + $valid_cycles * $period}]
        set read [lindex $reads $window]
        set next inf
        if {$window + 1 < [llength $reads]} {
            set next [expr {[lindex [edges_within {*}[lindex $strobes [expr {8 * $window + 15}]]] 0] + $valid_cycles * $period}]
        }
        if {$read < $valid + $margin || $read > $next} {
            lappend bad $window
        }
    }
    set bad
} -result {}

test timing-read-known {the first code is read 15.25 cycles after its last strobe's edge} -body {
    lassign [bench_clock] delay period
    set accept [lindex [edges_within {*}[lindex $strobes 7]] 0]
    format %.3f [expr {([lindex $reads 0] - $accept) / $period}]
} -result 15.250

# hold-rail clock of the droop bench
test timing-rail-clock {the rail clock is a quarter of clk and rises with it} -body {
    set output [makeFile {} droop_control.sp]
    exec tclsh [file join $root scripts control_stimulus.tcl] droop $output
    set file [open $output]
    set control [read $file]
    close $file
    removeFile droop_control.sp
    lassign [bench_clock] delay period
    if {![regexp -line {^Vrail_clk rail_clk 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$} $control \
            -> start rise fall width cycle]} {
        error "no pulse source Vrail_clk"
    }
    set offset [expr {([seconds $start] - $delay) / $period}]
    list [format %.3f [expr {$offset - round($offset)}]] [format %.3f [expr {[seconds $cycle] / $period}]] \
        [format %.3f [expr {([seconds $rise] + [seconds $width]) / [seconds $cycle]}]]
} -result {0.000 4.000 0.500}
