* cssar group weight bench
.include ../ip/cs_core.spice
.include weight_control.sp

* supplies and reference, ramped from zero
VDD vdd 0 pwl(0 0 1u {vdd})
VREF vref_source 0 pwl(0 0 1u {vref})
RREF vref_source vref 50

* clock with 2 ns edges
VCLK clk_source 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
RCLK clk_source clk 100

* inputs behind 1 kohm
RINP inp_source inp 1k
RINN inn_source inn 1k

XCORE inp inn vref clk sel_pos sel_neg trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 grp_off7 grp_off6
+ grp_off5 grp_off4 grp_off3 grp_off2 grp_off1 grp_off0 dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3
+ dacp2 dacp1 dacp0 dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 top_rst top_short
+ cmp_clk rail_clk cmpp cmpn vdd 0 cs_core

.save v(xcore.topp) v(xcore.topn)
* Start from power-up, because the core has no usable operating point.
.option method=gear
.tran 2n {weight_stop} 0 100n uic
.end
