* cssar power-up bench
.include ../ip/cs_channel.spice
.include powerup_stimulus.sp

* Ramp the supply and the reference together over 100 us, with rst_n low
* through the ramp as a power-on reset holds it, and release it 3.25 us later.
VDD vdd 0 pwl(0 0 100u {vdd})
VREF vref_source 0 pwl(0 0 100u {vref})
RREF vref_source vref 50

* clock with 2 ns edges, running through the ramp
VCLK clk_source 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
RCLK clk_source clk 100

* inputs behind 1 kohm with 1 pF at each pin
RINP inp_source inp 1k
RINN inn_source inn 1k
CINP inp 0 1p
CINN inn 0 1p

XDUT inp inn vref clk rst_n sample coef code9 code8 code7 code6 code5 code4 code3 code2 code1
+ code0 valid busy slot2 slot1 slot0 overrun vdd 0 cs_channel

.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(xdut.xcore.vneg) v(xdut.xcore.xsel.gate_pp) v(xdut.xcore.xsel.gate_nn)
.save v(xdut.xcore.xsel.gate_pn) v(xdut.xcore.xsel.gate_np)

* selector gates and vneg half a cycle before the first strobe
.meas tran vneg_v find v(xdut.xcore.vneg) at={window0_start - 250n}
.meas tran gate_pp_v find v(xdut.xcore.xsel.gate_pp) at={window0_start - 250n}
.meas tran gate_nn_v find v(xdut.xcore.xsel.gate_nn) at={window0_start - 250n}
.meas tran gate_pn_v find v(xdut.xcore.xsel.gate_pn) at={window0_start - 250n}
.meas tran gate_np_v find v(xdut.xcore.xsel.gate_np) at={window0_start - 250n}

* Start from zero without an operating point, as a supply that powers up does.
.option method=gear
.tran 2n {window_stop} 0 100n uic
.end
