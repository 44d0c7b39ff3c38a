* startup bench
.include ../ip/cs_hold_rails.spice

.param release=2u idle=18u burst=42u

* Tighten reltol to 1e-4 for the kit's MOS models at clock edges.
* Note that runs still stop now and then with a time step too small at a clock edge,
* with the isolbox well diode of vneg named at the stop.
.option klu reltol=1e-4

* power up the supplies and the reference, the loads on a supply of their own
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_load vdd_load 0 pwl(0 0 1u {vdd})
vref_source vref_source 0 pwl(0 0 1u {vref})
rref vref_source vref 50

* rail clock as the logic gates it
* It runs at 2 MHz from reset release, passes one cycle in 16 from 18 us, runs 12 fast
* cycles for a conversion at 42 us and one in 16 again after it. The sources add up in
* series, each idle outside its window.
vclock_start clock_a 0 pulse(0 {vdd} {release} 2n 2n 248n 500n 32)
vclock_idle clock_b clock_a pulse(0 {vdd} {idle} 2n 2n 248n 8u 3)
vclock_burst clock_c clock_b pulse(0 {vdd} {burst} 2n 2n 248n 500n 12)
vclock_final clock_source clock_c pulse(0 {vdd} {burst+8u} 2n 2n 248n 8u 1)
rclock clock_source clk 1k

xrails clk vref vpos vneg ready vdd 0 cs_hold_rails
cready ready 0 2f

* load vneg with idle pre-drivers, half high and half low, about 90 nA at ff_hot
xneg_high_a vdd_load vneg neg_high_m 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=54
xneg_high_b neg_high_m vneg vneg 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=54
xneg_low_a neg_low_m vdd_load vdd_load vdd_load sg13_lv_pmos w=0.3u l=0.13u ng=1 m=54
xneg_low_b vneg vdd_load neg_low_m vdd_load sg13_lv_pmos w=0.3u l=0.13u ng=1 m=54
cneg_gates vneg 0 0.5p

* load vpos with idle pre-drivers, half high and half low, about 100 nA at ff_hot
xpos_high_a vpos 0 pos_high_m 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=155
xpos_high_b pos_high_m 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=155
xpos_low_a pos_low_m vpos vpos vpos sg13_lv_pmos w=0.3u l=0.13u ng=1 m=155
xpos_low_b 0 vpos pos_low_m vpos sg13_lv_pmos w=0.3u l=0.13u ng=1 m=155
cpos_gates vpos 0 0.5p

* dump the conversion charge into vneg, 58 fC just after each rising edge of the burst
* The comparator has already decided on that edge, so every packet waits a cycle.
ineg_burst 0 vneg pulse(0 5.8u {burst+5n} 1n 1n 9n 500n 12)

* pass the supply and reference values to the control section
vref_value vref_value 0 {vref}
vdd_value vdd_value 0 {vdd}

.save v(vneg) v(vpos) v(ready) i(vdd) i(vref_source) v(vref_value) v(vdd_value)

.control
echo "running the rails from power-up: fast clock from 2 us, one cycle in 16 from 18 us, conversion at 42 us"
tran 1n 54u 0 50n uic
let t_end = time[length(time) - 1]

let vref_param = v(vref_value)[0]
let vdd_param = v(vdd_value)[0]
let vneg_target = -0.28
let vpos_target = vref_param + 0.35

* average the rails and the supply currents over the three idle periods before the burst
let vneg_mean = 1e9
let vpos_mean = 1e9
let vdd_current = 1e9
let vref_current = 1e9
let vneg_before = 1e9
meas tran vneg_mean avg v(vneg) from=18u to=42u
meas tran vpos_mean avg v(vpos) from=18u to=42u
meas tran vdd_current avg i(vdd) from=18u to=42u
meas tran vref_current avg i(vref_source) from=18u to=42u
meas tran vneg_before find v(vneg) at=41.9u

* find when ready first rose, and whether it was already high at release
let ready_early = 1e9
meas tran ready_early max v(ready) from=1.2u to=2u
let ready_high = (v(ready) gt 0.5 * vdd_param) * (time gt 2e-6)
let t_ready = 1
if vecmax(ready_high) gt 0
  let t_ready = vecmin(time + (1 - ready_high))
end

* find the last time either rail was outside its window before the burst
let before_burst = (time gt 2e-6) * (time lt 42e-6)
let neg_out = abs(v(vneg) - vneg_target) gt 0.020
let pos_out = abs(v(vpos) - vpos_target) gt 0.030
let t_neg = vecmax(neg_out * before_burst * time)
let t_pos = vecmax(pos_out * before_burst * time)
let t_last = t_neg
if t_pos gt t_neg
  let t_last = t_pos
end

* find the largest rail errors while idle, before and after the burst
let idle_window = ((time gt 18e-6) * (time lt 42e-6)) + (time gt 50e-6)
let vneg_peak = vecmax(abs(v(vneg) - vneg_target) * idle_window)
let vpos_peak = vecmax(abs(v(vpos) - vpos_target) * idle_window)

* find the largest move of vneg during the burst and below its set point at start-up
let during = (time gt 42e-6) * (time lt 48e-6)
let neg_move = vecmax(abs(v(vneg) - vneg_before) * during)
let start_window = (time gt 2e-6) * (time lt 18e-6)
let neg_below = vecmax((vneg_target - v(vneg)) * start_window)
if neg_below lt 0
  let neg_below = 0
end

* print nothing when the run stopped early, a measure failed, a rail never settled or ready misbehaved
if t_end lt 53.9e-6 or vneg_mean gt 1e8 or vpos_mean gt 1e8 or vdd_current gt 1e8 or vref_current gt 1e8 or vneg_before gt 1e8 or ready_early gt 1e8
  echo "error: the run stopped early or a measure failed, no figures printed"
else
  if t_last gt 17e-6 or t_ready gt 17e-6 or ready_early gt 0.5 * vdd_param
    echo "error: a rail never settled, ready never rose during the fast clock or was high at release, no figures printed"
  else
    let settle_us = (t_last - 2e-6) * 1e6
    let ready_us = (t_ready - 2e-6) * 1e6
    let vneg_error_mv = abs(vneg_mean - vneg_target) * 1e3
    let vpos_error_mv = abs(vpos_mean - vpos_target) * 1e3
    let vneg_peak_error_mv = vneg_peak * 1e3
    let vpos_peak_error_mv = vpos_peak * 1e3
    let vneg_excursion_mv = neg_move * 1e3
    let vneg_undershoot_mv = neg_below * 1e3
    let power_vdd_nw = -vdd_current * vdd_param * 1e9
    let power_vref_nw = -vref_current * vref_param * 1e9
    echo "settle_us = $&settle_us"
    echo "ready_us = $&ready_us"
    echo "vneg_mean_v = $&vneg_mean"
    echo "vpos_mean_v = $&vpos_mean"
    echo "vneg_error_mv = $&vneg_error_mv"
    echo "vpos_error_mv = $&vpos_error_mv"
    echo "vneg_peak_error_mv = $&vneg_peak_error_mv"
    echo "vpos_peak_error_mv = $&vpos_peak_error_mv"
    echo "vneg_excursion_mv = $&vneg_excursion_mv"
    echo "vneg_undershoot_mv = $&vneg_undershoot_mv"
    echo "power_vdd_nw = $&power_vdd_nw"
    echo "power_vref_nw = $&power_vref_nw"
  end
end
.endc
.end
