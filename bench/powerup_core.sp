* cssar core power-up bench
.include ../ip/cs_core.spice

.param ramp=1m
.param release={ramp + 3.25u}

* Ramp the supply and the reference together. The logic shares VDD, so its
* levels follow the ramp, and it holds the core in reset until release.
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VREF vref_source 0 pwl(0 0 {ramp} {vref})
RREF vref_source vref 50

* inputs at the common mode behind 1 kohm with 1 pF at each pin
VINP inp_source 0 0.5
VINN inn_source 0 0.5
RINP inp_source inp 1k
RINN inn_source inn 1k
CINP inp 0 1p
CINN inn 0 1p

* reset values of the logic: selector, tracks, group offs and comparator clock low
RLOW logic_low 0 1k
* top reset, short and the acquisition states of the plate drivers high
RHIGH vdd logic_high 1k

* clock, the rail clock from the second rising edge after release, the rail
* reset until the first one
* The logic's outputs follow the clock edge by 1.1 ns, as through the bridges of
* the channel. Edges that meet the clock edge exactly stopped the run at ss_cold.
VCLK clk_source 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
RCLK clk_source clk 100
VRAILCLK rail_clk_source 0 pulse(0 {vdd} {release + 751.1n} 2n 2n 998n 2u)
RRAILCLK rail_clk_source rail_clk 1k
VRAILRST rail_rst_source 0 pwl(0 0 {ramp} {vdd} {release + 251.1n} {vdd} {release + 253.1n} 0)
RRAILRST rail_rst_source rail_rst 1k

* P acquisition state 1001010010, N 0111010000
XCORE inp inn vref clk logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_high logic_low logic_low logic_high logic_low logic_high logic_low
+ logic_low logic_high logic_low logic_low logic_high logic_high logic_high logic_low logic_high
+ logic_low logic_low logic_low logic_low logic_high logic_high logic_low rail_clk rail_rst
+ cmpp cmpn vdd 0 cs_core

.save v(xcore.vneg) v(xcore.xsel.gate_pp) v(xcore.xsel.gate_nn) v(xcore.xsel.gate_pn)
+ v(xcore.xsel.gate_np)

* selector gates and vneg at the end of reset and 20 us after its release
.meas tran vneg_reset_v find v(xcore.vneg) at={release}
.meas tran gate_pp_reset_v find v(xcore.xsel.gate_pp) at={release}
.meas tran gate_nn_reset_v find v(xcore.xsel.gate_nn) at={release}
.meas tran gate_pn_reset_v find v(xcore.xsel.gate_pn) at={release}
.meas tran gate_np_reset_v find v(xcore.xsel.gate_np) at={release}
.meas tran vneg_running_v find v(xcore.vneg) at={release + 20u}
.meas tran gate_pp_running_v find v(xcore.xsel.gate_pp) at={release + 20u}
.meas tran gate_nn_running_v find v(xcore.xsel.gate_nn) at={release + 20u}
.meas tran gate_pn_running_v find v(xcore.xsel.gate_pn) at={release + 20u}
.meas tran gate_np_running_v find v(xcore.xsel.gate_np) at={release + 20u}

* Start from zero without an operating point, as a supply that powers up does.
* Tighten the tolerances, because with the defaults the runs at tt and ss_cold
* stop with "timestep too small" at a rail clock edge after release.
.option method=gear reltol=1e-4 trtol=1
.tran 10n {release + 20u} 0 1u uic
.end
