# droop and weight bench figures from a run log

lappend auto_path [file dirname [file normalize [info script]]]
package require cssar

if {$argc != 1 || [lindex $argv 0] ni {droop weight} || ![info exists env(SIGNOFF_DIR)]} {
    puts stderr "usage: SIGNOFF_DIR=FOLDER tclsh scripts/core_post.tcl droop|weight"
    exit 2
}
set log [file join $env(SIGNOFF_DIR) run.log]

# The held group samples +1.0 V, and each node must start near it.
set held_input 1.0
set start_limit 0.05

switch [lindex $argv 0] {
    droop {
        set names {}
        foreach tag {positive} {
            foreach end {start end} {
                foreach node {m5 m4 m3} {
                    lappend names ${node}p_${tag}_$end ${node}n_${tag}_$end
                }
            }
        }
        set values [cssar::read_values $log $names]

        # check the sample first, because a group that never sampled holds
        # its acquisition levels and drifts little
        set unsampled 0
        foreach tag {positive} {
            foreach node {m5 m4 m3} {
                set start [expr {[dict get $values ${node}p_${tag}_start] - [dict get $values ${node}n_${tag}_start]}]
                puts [format "%s %s starts at %.4f V for %.1f V" $tag $node $start $held_input]
                if {abs($start - $held_input) > $start_limit} {
                    puts stderr [format "core_post: %s %s starts at %.4f V, not within %.2f V of %.1f V" \
                        $tag $node $start $start_limit $held_input]
                    set unsampled 1
                }
            }
        }
        if {$unsampled} {
            exit 1
        }

        set largest 0.0
        foreach tag {positive} {
            set voltages {}
            foreach end {start end} {
                lappend voltages [lmap node {m5 m4 m3} {
                    expr {[dict get $values ${node}p_${tag}_$end] - [dict get $values ${node}n_${tag}_$end]}
                }]
            }
            set shift [cssar::group_change {*}$voltages]
            puts [format "%s full scale held 360 us: %.3f LSB" $tag $shift]
            set largest [expr {max($largest, $shift)}]
        }
        puts [format "code_shift_lsb = %.4f" $largest]
    }
    weight {
        set names {}
        for {set group 0} {$group < 8} {incr group} {
            lappend names topp_${group}_pos topn_${group}_pos topp_${group}_neg topn_${group}_neg
        }
        set values [cssar::read_values $log $names]
        set weights {}
        for {set group 0} {$group < 8} {incr group} {
            set positive [expr {[dict get $values topp_${group}_pos] - [dict get $values topn_${group}_pos]}]
            set negative [expr {[dict get $values topp_${group}_neg] - [dict get $values topn_${group}_neg]}]
            set weight [expr {$positive - $negative}]
            puts [format "group %d: %.4f mV for 1 V" $group [expr {$weight * 1e3}]]
            lappend weights $weight
        }
        puts [format "max_deviation_pct = %.4f" [cssar::max_deviation_pct $weights]]
    }
}
