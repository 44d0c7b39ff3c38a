* cssar power bench
.include ../ip/cs_channel.spice
.include power_stimulus.sp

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

* power at 20 kS/s
* A window at bench pacing holds the same eight strobes and one conversion as a
* 400 us code period at 20 kS/s. Its energy above the idle power is spread over
* that period, and the idle power is read after the window.
.param idle_start = {window1_start + 37u}
.param power_stop = {idle_start + 16u}
.meas tran vdd_window avg i(VDD) from={window1_start} to={window1_start + 36u}
.meas tran vdd_idle avg i(VDD) from={idle_start} to={power_stop}
.meas tran vref_window avg i(VREF) from={window1_start} to={window1_start + 36u}
.meas tran vref_idle avg i(VREF) from={idle_start} to={power_stop}
.meas tran analog_uw param='-(vdd_idle + (vdd_window - vdd_idle) * 36 / 400) * vdd * 1e6'
.meas tran vref_uw param='-(vref_idle + (vref_window - vref_idle) * 36 / 400) * vref * 1e6'

.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(VDD) i(VREF)
* Start from power-up: an operating point of the whole channel takes minutes and often fails,
* and the logic holds every switch off through reset.
.option method=gear
.tran 2n {power_stop} 0 100n uic
.end
