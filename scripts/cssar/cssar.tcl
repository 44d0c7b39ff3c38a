# cssar ideal codes and code records

package require Tcl 8.6
package provide cssar 1.0

namespace eval cssar {
    namespace export read_windows signed_sum ideal_value ideal_code read_codes worst_error \
        largest_shift read_values max_deviation_pct group_change

    # transfer of the channel
    variable mid_code 512
    variable gain_codes 448
    variable groups 8
}

# Read windows from a file of lines "part name {x0 .. x7} {A0 .. A7} ?spacing? ?final?",
# where spacing is the number of clock cycles between strobes (8 by default) and
# final the number before the last strobe (spacing by default).
proc cssar::read_windows {path} {
    variable groups
    set file [open $path r]
    set text [read $file]
    close $file

    set windows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 4 || $count > 6} {
            error "$path:$number: expected part, name, inputs, coefficients and perhaps spacings"
        }
        lassign $line part name inputs coefficients spacing final
        if {$spacing eq ""} {
            set spacing 8
        }
        if {![string is integer -strict $spacing] || $spacing < 8} {
            error "$path:$number: strobe spacing must be 8 cycles or more"
        }
        if {![string is integer -strict $part] || $part < 1} {
            error "$path:$number: part must be a positive integer"
        }
        if {$final eq ""} {
            set final $spacing
        } elseif {![string is integer -strict $final] || $final < 8} {
            error "$path:$number: the last strobe must come 8 cycles or more after the one before"
        }
        if {[llength $inputs] != $groups || [llength $coefficients] != $groups} {
            error "$path:$number: a window has exactly $groups inputs and $groups coefficients"
        }
        foreach x $inputs {
            if {![string is double -strict $x] || abs($x) > 1.0} {
                error "$path:$number: input '$x' is not a voltage within +-1.0 V"
            }
        }
        foreach a $coefficients {
            if {$a ne "1" && $a ne "-1"} {
                error "$path:$number: coefficient '$a' is neither 1 nor -1"
            }
        }
        lappend windows [dict create part $part name $name inputs $inputs coefficients $coefficients \
            spacing $spacing final $final]
    }
    if {[llength $windows] == 0} {
        error "$path: no windows"
    }
    return $windows
}

# Return s = (1/8) sum A_k x_k.
proc cssar::signed_sum {inputs coefficients} {
    variable groups
    if {[llength $inputs] != $groups || [llength $coefficients] != $groups} {
        error "signed_sum needs $groups inputs and $groups coefficients"
    }
    set sum 0.0
    foreach x $inputs a $coefficients {
        set sum [expr {$sum + $a * $x}]
    }
    return [expr {$sum / $groups}]
}

# Return the unrounded transfer 512 + 448 s / VREF.
proc cssar::ideal_value {s vref} {
    variable mid_code
    variable gain_codes
    if {$vref <= 0} {
        error "VREF must be positive"
    }
    return [expr {$mid_code + $gain_codes * double($s) / $vref}]
}

# Return the ideal code, rounded half up and held to 0..1023.
proc cssar::ideal_code {s vref} {
    set code [expr {int(floor([ideal_value $s $vref] + 0.5))}]
    return [expr {min(1023, max(0, $code))}]
}

# Read the codes that a run printed as "code_N = value", N = 0 .. count-1,
# followed by "windows_recorded = count".
proc cssar::read_codes {path count} {
    set file [open $path r]
    set text [read $file]
    close $file

    set codes [dict create]
    set recorded ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*windows_recorded\s*=\s*(\S+)\s*$} $line -> recorded]} {
            continue
        }
        if {![regexp {^\s*code_} $line]} {
            continue
        }
        if {![regexp {^\s*code_(\d+)\s*=\s*(\S+)\s*$} $line -> index value]} {
            error "$path: unreadable record line '[string trim $line]'"
        }
        scan $index %d index
        if {[dict exists $codes $index]} {
            error "$path: code_$index is recorded twice"
        }
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]
                || $value != round($value) || $value < 0 || $value > 1023} {
            error "$path: code_$index = '$value' is not a 10-bit code"
        }
        dict set codes $index [expr {int(round($value))}]
    }
    if {$recorded eq ""} {
        error "$path: the record has no end line windows_recorded, so it was cut short"
    }
    if {![string is double -strict $recorded] || $recorded != $count} {
        error "$path: windows_recorded is '$recorded', expected $count"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $codes $index]} {
            error "$path: code_$index is missing"
        }
        lappend result [dict get $codes $index]
    }
    if {[dict size $codes] != $count} {
        error "$path: [dict size $codes] codes recorded, expected $count"
    }
    return $result
}

# Return {index error} of the largest absolute error of codes against ideal values.
proc cssar::worst_error {codes ideals} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $ideals]} {
        error "worst_error needs as many ideal values as codes, at least one"
    }
    set worst -1
    set largest -1.0
    set index 0
    foreach code $codes ideal $ideals {
        set error [expr {abs($code - $ideal)}]
        if {$error > $largest} {
            set largest $error
            set worst $index
        }
        incr index
    }
    return [list $worst $largest]
}

# Return the largest code shift between the windows of each pair {clean shifted}.
proc cssar::largest_shift {codes pairs} {
    if {[llength $pairs] == 0} {
        error "largest_shift needs at least one pair of windows"
    }
    set largest 0
    foreach pair $pairs {
        lassign $pair clean shifted
        foreach index [list $clean $shifted] {
            if {![string is integer -strict $index] || $index < 0 || $index >= [llength $codes]} {
                error "window $index was not recorded"
            }
        }
        set largest [expr {max($largest, abs([lindex $codes $shifted] - [lindex $codes $clean]))}]
    }
    return $largest
}

# Read "name = value" lines of a run log for the given names; each must be
# there once, as a number.
proc cssar::read_values {path names} {
    set file [open $path r]
    set text [read $file]
    close $file

    set values [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$path: $name is recorded twice"
        }
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
            error "$path: $name = '$value' is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: $name is missing"
        }
    }
    return $values
}

# Return the largest deviation of a weight from the mean of all, in percent.
proc cssar::max_deviation_pct {weights} {
    if {[llength $weights] < 2} {
        error "max_deviation_pct needs two weights or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$weights] / double([llength $weights])}]
    if {$mean == 0} {
        error "the weights have a mean of zero"
    }
    set largest 0.0
    foreach weight $weights {
        set largest [expr {max($largest, abs($weight - $mean))}]
    }
    return [expr {100.0 * $largest / abs($mean)}]
}

# Return the code shift of a held group from the change of its three
# differential node voltages, weighted 4:2:1, at 56 codes a volt.
proc cssar::group_change {starts ends} {
    if {[llength $starts] != 3 || [llength $ends] != 3} {
        error "group_change needs the m5, m4 and m3 voltages"
    }
    set change 0.0
    foreach start $starts end $ends units {4 2 1} {
        set change [expr {$change + $units * ($end - $start)}]
    }
    variable gain_codes
    variable groups
    return [expr {abs($change) / 7.0 * $gain_codes / $groups}]
}
