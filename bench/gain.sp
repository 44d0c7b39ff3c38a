* cssar gain bench: one group's signal step against the C5 step
.include ../ip/cs_sign_selector.spice
.include ../ip/cs_dac.spice
.include ../ip/cs_hold_rails.spice

* Group 0 samples +0.5 V and then -0.5 V and redistributes each time with
* the top plates floating. Then C5 of both halves flips with every node
* driven. Both steps land on the same top plates, so the top-plate
* parasitics drop out of their ratio, whose ideal is 7 units over 64.

* supplies and reference, ramped from zero
VDD vdd 0 pwl(0 0 1u {vdd})
VREF vref_source 0 pwl(0 0 1u {vref})
RREF vref_source vref 50

* inputs behind 1 kohm
RINP inp_source inp 1k
RINN inn_source inn 1k

* hold-rail clock, a quarter of clk, as the logic makes it
Vrail_clk rail_clk 0 pulse(0 {vdd} 0 2n 2n 998n 2u)

* core controls, 0 or VDD, in clock cycles of 500 ns
* cycle 36: group 0 samples +0.5 V, redistributes at 39.5, read at 40.25
* cycle 42: group 0 samples -0.5 V, redistributes at 45.5, read at 46.25
* cycle 51.5: start state, read at 52.25; C5 flips at 52.5, read at 53.25
Vsel_pos sel_pos 0 pwl(0 0 18.25u 0 18.252u {vdd} 19.25u {vdd} 19.252u 0 21.25u 0 21.252u {vdd} 22.25u {vdd} 22.252u 0)
Vsel_neg sel_neg 0 0
Vtrk0 trk0 0 pwl(0 0 18.5u 0 18.502u {vdd} 19u {vdd} 19.002u 0 21.5u 0 21.502u {vdd} 22u {vdd} 22.002u 0)
Vtrk1 trk1 0 0
Vtrk2 trk2 0 0
Vtrk3 trk3 0 0
Vtrk4 trk4 0 0
Vtrk5 trk5 0 0
Vtrk6 trk6 0 0
Vtrk7 trk7 0 0
Vgrp_off0 grp_off0 0 pwl(0 0 18u 0 18.002u {vdd} 19.75u {vdd} 19.752u 0 21u 0 21.002u {vdd} 22.75u {vdd} 22.752u 0)
Vgrp_off1 grp_off1 0 0
Vgrp_off2 grp_off2 0 0
Vgrp_off3 grp_off3 0 0
Vgrp_off4 grp_off4 0 0
Vgrp_off5 grp_off5 0 0
Vgrp_off6 grp_off6 0 0
Vgrp_off7 grp_off7 0 0
Vdacp9 dacp9 0 pwl(0 {vdd} 26.25u {vdd} 26.252u 0)
Vdacp8 dacp8 0 0
Vdacp7 dacp7 0 0
Vdacp6 dacp6 0 pwl(0 {vdd} 19.75u {vdd} 19.752u 0 20.5u 0 20.502u {vdd} 22.75u {vdd} 22.752u 0 23.5u 0 23.502u {vdd} 25.75u {vdd} 25.752u 0)
Vdacp5 dacp5 0 0
Vdacp4 dacp4 0 pwl(0 {vdd} 19.75u {vdd} 19.752u 0 20.5u 0 20.502u {vdd} 22.75u {vdd} 22.752u 0 23.5u 0 23.502u {vdd} 25.75u {vdd} 25.752u 0)
Vdacp3 dacp3 0 0
Vdacp2 dacp2 0 0
Vdacp1 dacp1 0 pwl(0 {vdd} 19.75u {vdd} 19.752u 0 20.5u 0 20.502u {vdd} 22.75u {vdd} 22.752u 0 23.5u 0 23.502u {vdd} 25.75u {vdd} 25.752u 0)
Vdacp0 dacp0 0 0
Vdacn9 dacn9 0 pwl(0 0 26.25u 0 26.252u {vdd})
Vdacn8 dacn8 0 {vdd}
Vdacn7 dacn7 0 {vdd}
Vdacn6 dacn6 0 {vdd}
Vdacn5 dacn5 0 pwl(0 0 19.75u 0 19.752u {vdd} 20.5u {vdd} 20.502u 0 22.75u 0 22.752u {vdd} 23.5u {vdd} 23.502u 0 25.75u 0 25.752u {vdd})
Vdacn4 dacn4 0 {vdd}
Vdacn3 dacn3 0 pwl(0 0 19.75u 0 19.752u {vdd} 20.5u {vdd} 20.502u 0 22.75u 0 22.752u {vdd} 23.5u {vdd} 23.502u 0 25.75u 0 25.752u {vdd})
Vdacn2 dacn2 0 pwl(0 0 19.75u 0 19.752u {vdd} 20.5u {vdd} 20.502u 0 22.75u 0 22.752u {vdd} 23.5u {vdd} 23.502u 0 25.75u 0 25.752u {vdd})
Vdacn1 dacn1 0 pwl(0 0 19.75u 0 19.752u {vdd} 20.5u {vdd} 20.502u 0 22.75u 0 22.752u {vdd} 23.5u {vdd} 23.502u 0 25.75u 0 25.752u {vdd})
Vdacn0 dacn0 0 pwl(0 0 19.75u 0 19.752u {vdd} 20.5u {vdd} 20.502u 0 22.75u 0 22.752u {vdd} 23.5u {vdd} 23.502u 0 25.75u 0 25.752u {vdd})
Vtop_rst top_rst 0 pwl(0 {vdd} 19.25u {vdd} 19.252u 0 20.25u 0 20.252u {vdd} 22.25u {vdd} 22.252u 0 23.25u 0 23.252u {vdd} 25.25u {vdd} 25.252u 0)
Vtop_short top_short 0 pwl(0 {vdd} 19.5u {vdd} 19.502u 0 20.25u 0 20.252u {vdd} 22.5u {vdd} 22.502u 0 23.25u 0 23.252u {vdd} 25.5u {vdd} 25.502u 0)
Vinp_source inp_source 0 pwl(0 0.5 17.75u 0.5 17.752u 0.75 20.75u 0.75 20.752u 0.25 23.75u 0.25 23.752u 0.5)
Vinn_source inn_source 0 pwl(0 0.5 17.75u 0.5 17.752u 0.25 20.75u 0.25 20.752u 0.75 23.75u 0.75 23.752u 0.5)

* selector, array side and hold rails, without comparator
XWINP inp 0 cparasitic c=10f $ pad-side route to the selector
XWINN inn 0 cparasitic c=10f $ pad-side route to the selector
* The selector and the rails are out of reset from time zero, their reset line at vneg.
XSEL inp inn busp busn sel_pos sel_neg vneg vneg vdd 0 cs_sign_selector
XDAC busp busn vref trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 grp_off7 grp_off6 grp_off5 grp_off4
+ grp_off3 grp_off2 grp_off1 grp_off0 dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 top_rst top_short topp topn vpos
+ vneg vdd 0 cs_dac
XRAIL rail_clk vneg vref vpos vneg vdd 0 cs_hold_rails

* top-plate difference after each step
.meas tran topp_pos find v(topp) at=20.125u
.meas tran topn_pos find v(topn) at=20.125u
.meas tran topp_neg find v(topp) at=23.125u
.meas tran topn_neg find v(topn) at=23.125u
.meas tran topp_start find v(topp) at=26.125u
.meas tran topn_start find v(topn) at=26.125u
.meas tran topp_flip find v(topp) at=26.625u
.meas tran topn_flip find v(topn) at=26.625u

* sampled group nodes, held before redistribution
.meas tran m5p_pos find v(xdac.m5p_0) at=19.6u
.meas tran m5n_pos find v(xdac.m5n_0) at=19.6u
.meas tran m4p_pos find v(xdac.m4p_0) at=19.6u
.meas tran m4n_pos find v(xdac.m4n_0) at=19.6u
.meas tran m3p_pos find v(xdac.m3p_0) at=19.6u
.meas tran m3n_pos find v(xdac.m3n_0) at=19.6u
.meas tran m5p_neg find v(xdac.m5p_0) at=22.6u
.meas tran m5n_neg find v(xdac.m5n_0) at=22.6u
.meas tran m4p_neg find v(xdac.m4p_0) at=22.6u
.meas tran m4n_neg find v(xdac.m4n_0) at=22.6u
.meas tran m3p_neg find v(xdac.m3p_0) at=22.6u
.meas tran m3n_neg find v(xdac.m3n_0) at=22.6u

* steps per volt and the error against 7/64
.meas tran signal_mv param='1e3 * ((topp_neg - topn_neg) - (topp_pos - topn_pos))'
.meas tran dac_mv param='1e3 * ((topp_start - topn_start) - (topp_flip - topn_flip)) / vref'
.meas tran error_pct param='100 * (signal_mv / dac_mv * 64 / 7 - 1)'

* sampled difference of the group against the input step of 1 V
.meas tran sampled_mv param='1e3 * (4 * (m5p_pos - m5n_pos - m5p_neg + m5n_neg) + 2 * (m4p_pos - m4n_pos - m4p_neg + m4n_neg) + (m3p_pos - m3n_pos - m3p_neg + m3n_neg)) / 7'
.meas tran sampled_error_pct param='100 * (sampled_mv / 1e3 - 1)'

.save v(topp) v(topn) v(xdac.m5p_0) v(xdac.m5n_0) v(xdac.m4p_0) v(xdac.m4n_0) v(xdac.m3p_0) v(xdac.m3n_0) v(vneg) v(vpos)
* Tighten the tolerances as the droop bench does, because at the defaults the run
* stopped with "timestep too small" at an isolated well diode of the selector.
.option klu reltol=1e-4 trtol=1
* Start from power-up, because the core has no usable operating point.
.tran 2n 26.75u 0 100n uic
.end
