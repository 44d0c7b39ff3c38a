* comparator offset and decision time
.include ../ip/cs_comparator.spice

* the decision near the flip needs tight tolerances, or the offset reads truncation error
.option method=gear reltol=1e-4

.param vcm=0.3 span=8m tclk=500n tstart=1u tramp=80u offset=0 overdrive=0
.csparam step='2*span*tclk/tramp'
.csparam tstart=tstart
.csparam tclk=tclk

* supply
vdd vdd 0 {vdd}

* clock, 2 MHz with 2 ns edges behind the logic's output resistance
vclk clk_src 0 pulse(0 {vdd} {tstart} 2n 2n 248n {tclk})
rclk clk_src clk 1k

* differential ramp from -span to +span, plus a square of +-overdrive around offset
vrampp ramp_p 0 pwl(0 {-span/2} {tstart} {-span/2} {tstart+tramp} {span/2})
vsqp inp_src ramp_p pulse({vcm+offset/2-overdrive/2} {vcm+offset/2+overdrive/2} {tstart-tclk/2} 1n 1n {tclk-1n} {2*tclk})
vrampn ramp_n 0 pwl(0 {span/2} {tstart} {span/2} {tstart+tramp} {-span/2})
vsqn inn_src ramp_n pulse({vcm-offset/2+overdrive/2} {vcm-offset/2-overdrive/2} {tstart-tclk/2} 1n 1n {tclk-1n} {2*tclk})

* DAC-like source impedance on each input
rinp inp_src inp 1k
rinn inn_src inn 1k
XCP inp 0 cap_cmim w=48.3u l=48.3u
XCN inn 0 cap_cmim w=48.3u l=48.3u

xdut inp inn clk outp outn vdd 0 cs_comparator

* logic inputs as the next stage
XLP logic_p outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XLN logic_p outp 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP2 logic_n outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XLN2 logic_n outn 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.control
save v(clk) v(inp) v(inn) v(outp) v(outn) v(vdd)

* find the flip of the decision along the ramp
echo "running the offset ramp"
tran 10n 81.5u
let vdiff = v(inp) - v(inn)
meas tran vdd_level find v(vdd) at=0.5u
let half = vdd_level / 2
set half = $&half
meas tran tflip when v(outp)=$half rise=1 td=1.3u
let edge = floor((tflip - tstart) / tclk)
let tedge = tstart + edge * tclk + 1n
meas tran vin_edge find vdiff at=$&tedge
let offset_v = vin_edge - step / 2
let offset_mv = offset_v * 1000
let offset_lsb = offset_mv / 1.953
echo "offset_mv = $&offset_mv"
echo "offset_lsb = $&offset_lsb"

* alternate 1 mV above and below the offset
echo "running the 1 mV decisions"
alterparam span=0
alterparam offset=$&offset_v
alterparam overdrive=1m
reset
tran 0.1n 3u
meas tran tclk_up when v(clk)=$half rise=3
meas tran tout_up when v(outp)=$half rise=1 td=2u
meas tran tclk_down when v(clk)=$half rise=4
meas tran tout_down when v(outp)=$half fall=1 td=2.4u
let delay_up = (tout_up - tclk_up) * 1e9
let delay_down = (tout_down - tclk_down) * 1e9
let decision_ns = (delay_up + delay_down) / 2 + abs(delay_up - delay_down) / 2
echo "decision_ns = $&decision_ns"
.endc
.end
