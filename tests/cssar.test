# cssar package tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require cssar
set cases [file join $here cases]

# ideal transfer
test ideal-full-scale {full scale of both signs} -body {
    list [cssar::ideal_value 1.0 1.0] [cssar::ideal_value -1.0 1.0] [cssar::ideal_value 0.0 1.0]
} -result {960.0 64.0 512.0}

test ideal-reference {the transfer scales with 1/VREF} -body {
    list [cssar::ideal_code 0.5 1.0] [cssar::ideal_code 0.5 0.5]
} -result {736 960}

test ideal-rounds {codes round to nearest, not down} -body {
    list [cssar::ideal_code 0.1 1.0] [cssar::ideal_code 0.135 1.0] [cssar::ideal_code 0.0345 1.0] \
        [cssar::ideal_code -0.1 1.0]
} -result {557 572 527 467}

test ideal-clamps {codes stay within ten bits} -body {
    list [cssar::ideal_code 1.2 1.0] [cssar::ideal_code -1.2 1.0]
} -result {1023 0}

test ideal-bad-reference {a reference of zero fails} -body {
    cssar::ideal_value 0.1 0.0
} -returnCodes error -match glob -result {*VREF*}

# Each input differs, and both signs occur, so a swapped sign or a halved
# weight at any group moves the sum.
test sum-known {signed sum of unequal inputs} -body {
    format %.6f [cssar::signed_sum {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8} {1 -1 1 -1 1 1 -1 1}]
} -result 0.125000

test sum-each-coefficient {every coefficient carries its own sign} -body {
    set results {}
    for {set group 0} {$group < 8} {incr group} {
        set coefficients [lrepeat 8 1]
        lset coefficients $group -1
        lappend results [format %.3f [cssar::signed_sum {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8} $coefficients]]
    }
    set results
} -result {0.425 0.400 0.375 0.350 0.325 0.300 0.275 0.250}

test sum-each-weight {every group counts with weight 1/8} -body {
    set results {}
    for {set group 0} {$group < 8} {incr group} {
        set inputs [lrepeat 8 0.0]
        lset inputs $group 0.8
        lappend results [format %.3f [cssar::signed_sum $inputs [lrepeat 8 1]]]
    }
    set results
} -result {0.100 0.100 0.100 0.100 0.100 0.100 0.100 0.100}

test sum-code {a window's ideal code} -body {
    cssar::ideal_code [cssar::signed_sum {0.62 -0.35 0.91 0.14 -0.77 0.05 0.48 -0.28} {1 1 -1 1 -1 1 1 -1}] 1.0
} -result 572

test sum-short {a window with seven inputs fails} -body {
    cssar::signed_sum {0.1 0.2 0.3 0.4 0.5 0.6 0.7} {1 1 1 1 1 1 1}
} -returnCodes error -match glob -result {*8 inputs*}

# windows file
test windows-bench {the bench windows and their ideal codes} -body {
    lmap window [cssar::read_windows [file join $cases code_windows.txt]] {
        cssar::ideal_code [cssar::signed_sum [dict get $window inputs] [dict get $window coefficients]] 1.0
    }
} -result {243 960 512 572 422 896 781 64 568 527 341 109}

test windows-garbled {a window with a bad coefficient fails} -body {
    cssar::read_windows [file join $cases windows_garbled.txt]
} -returnCodes error -match glob -result {*coefficient '0'*}

test windows-range {an input beyond full scale fails} -body {
    cssar::read_windows [file join $cases windows_beyond_full_scale.txt]
} -returnCodes error -match glob -result {*within +-1.0 V*}

test windows-spacing {strobes closer than 8 cycles fail} -body {
    cssar::read_windows [file join $cases windows_short_spacing.txt]
} -returnCodes error -match glob -result {*8 cycles or more*}

test windows-final {a last strobe spacing of its own, and the spacing by default} -body {
    lmap window [cssar::read_windows [file join $cases strobes_windows.txt]] {
        list [dict get $window spacing] [dict get $window final]
    }
} -result {{8 8} {8 100} {8 100}}

test windows-final-short {a last strobe closer than 8 cycles fails} -body {
    cssar::read_windows [file join $cases windows_short_final.txt]
} -returnCodes error -match glob -result {*last strobe must come 8 cycles or more*}

test windows-missing {a missing file fails} -body {
    cssar::read_windows [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

# code records
test record-complete {a complete record} -body {
    cssar::read_codes [file join $cases record_complete.log] 5
} -result {243 960 512 572 422}

test record-truncated {a record cut short fails} -body {
    cssar::read_codes [file join $cases record_truncated.log] 5
} -returnCodes error -match glob -result {*cut short*}

test record-garbled {a code that is no number fails} -body {
    cssar::read_codes [file join $cases record_garbled.log] 5
} -returnCodes error -match glob -result {*not a 10-bit code*}

test record-fraction {a code with a fraction fails} -body {
    cssar::read_codes [file join $cases record_fraction.log] 5
} -returnCodes error -match glob -result {*not a 10-bit code*}

test record-above-range {a code above 1023 fails} -body {
    cssar::read_codes [file join $cases record_above_range.log] 5
} -returnCodes error -match glob -result {*code_1 = '1024' is not a 10-bit code*}

test record-below-range {a negative code fails} -body {
    cssar::read_codes [file join $cases record_below_range.log] 5
} -returnCodes error -match glob -result {*code_2 = '-1' is not a 10-bit code*}

test record-count {a record of fewer windows than expected fails} -body {
    cssar::read_codes [file join $cases record_complete.log] 6
} -returnCodes error -match glob -result {*expected 6*}

# worst error, with unequal errors in both orders
test worst-first {the larger error first} -body {
    cssar::worst_error {957 513} {960.0 512.0}
} -result {0 3.0}

test worst-second {the larger error second} -body {
    cssar::worst_error {513 957} {512.0 960.0}
} -result {1 3.0}

test worst-sign {a negative error counts by its size} -body {
    cssar::worst_error {558 556} {556.8 556.8}
} -result {0 1.2000000000000455}

test worst-empty {no codes fail} -body {
    cssar::worst_error {} {}
} -returnCodes error -match glob -result {*at least one*}

# code shift between window pairs, the larger shift in either pair
test shift-first {the larger shift in the first pair} -body {
    cssar::largest_shift {500 572 422 574 421} {{1 3} {2 4}}
} -result 2

test shift-second {the larger shift in the second pair} -body {
    cssar::largest_shift {500 572 422 571 425} {{1 3} {2 4}}
} -result 3

test shift-negative {a shift down counts by its size} -body {
    cssar::largest_shift {500 572 422 569 423} {{1 3} {2 4}}
} -result 3

test shift-missing {a pair beyond the record fails} -body {
    cssar::largest_shift {500 572 422} {{1 3}}
} -returnCodes error -match glob -result {*not recorded*}

# run log values
test values-read {values by name, in any order} -body {
    set values [cssar::read_values [file join $cases values_complete.log] {top_0_neg top_0_pos}]
    list [dict get $values top_0_pos] [dict get $values top_0_neg]
} -result {-0.0283 0.0265}

test values-missing {a missing value fails} -body {
    cssar::read_values [file join $cases values_complete.log] {top_0_pos top_1_pos}
} -returnCodes error -match glob -result {*top_1_pos is missing*}

test values-garbled {a value that is no number fails} -body {
    cssar::read_values [file join $cases values_garbled.log] {top_0_pos top_0_neg}
} -returnCodes error -match glob -result {*not a number*}

# group weights, the outlier first and last
test deviation-first {the outlier first} -body {
    format %.3f [cssar::max_deviation_pct {1.006 1.0 1.0 1.0 1.0 1.0 0.998 1.0}]
} -result 0.550

test deviation-last {the outlier last} -body {
    format %.3f [cssar::max_deviation_pct {1.0 0.998 1.0 1.0 1.0 1.0 1.0 1.006}]
} -result 0.550

test deviation-negative {weights of negative sign} -body {
    format %.3f [cssar::max_deviation_pct {-1.006 -1.0 -1.0 -1.0 -1.0 -1.0 -0.998 -1.0}]
} -result 0.550

# held group change: 17.9 mV of one group's sample is one code
test change-known {a uniform drop of 1/56 V is one code} -body {
    format %.4f [cssar::group_change {1.0 1.0 1.0} [lmap v {1.0 1.0 1.0} {expr {$v - 1.0/56}}]]
} -result 1.0000

test change-weighted {the m5 node counts four times the m3 node} -body {
    list [format %.3f [cssar::group_change {0 0 0} {0.07 0 0}]] [format %.3f [cssar::group_change {0 0 0} {0 0 0.07}]]
} -result {2.240 0.560}
