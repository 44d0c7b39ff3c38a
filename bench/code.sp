* cssar code bench
.include ../ip/cs_channel.spice
.include code_stimulus.sp
.param part=1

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

XDUT inp inn vref clk rst_n sample coef code9 code8 code7 code6 code5 code4 code3 code2 code1
+ code0 valid busy slot2 slot1 slot0 overrun vdd 0 cs_channel

.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* Start from power-up: an operating point of the whole channel takes minutes and often fails,
* and the logic holds every switch off through reset.
* Tighten reltol, because at the default part 2 at ss_cold stopped with "timestep too small"
* on the edge that raises valid in its last window.
.option method=gear reltol=1e-4
.tran 2n {window_stop} 0 100n uic
.end
