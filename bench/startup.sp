* startup bench
.include ../ip/cs_hold_rails.spice

.param release=2u burst=40u

* Tighten the step control so the rail comparators resolve.
* With gear and the default trtol a latch that resolves within one step stays at its
* balance point, and reltol=1e-4 carries the well diode of vneg past clock edges.
.option klu trtol=1 reltol=1e-4

* power up the supply and the reference
vdd vdd 0 pwl(0 0 1u {vdd})
vref_source vref_source 0 pwl(0 0 1u {vref})
rref vref_source vref 50

* rail clock as the logic gates it
* It runs at 2 MHz from reset release and through the conversion burst, and passes
* one cycle in 16 otherwise. The sources add up in series, each idle outside its window.
vclock_start clock_a 0 pulse(0 {vdd} {release} 2n 2n 248n 500n 28)
vclock_idle clock_b clock_a pulse(0 {vdd} 20u 2n 2n 248n 8u 3)
vclock_burst clock_c clock_b pulse(0 {vdd} {burst} 2n 2n 248n 500n 12)
vclock_final clock_source clock_c pulse(0 {vdd} 50u 2n 2n 248n 8u 4)
rclock clock_source clk 100

xrails clk vref vpos vneg ready vdd 0 cs_hold_rails
cready ready 0 2f

* load vneg with off paths from VDD, two minimum devices in series
* 300 stacks leak about 50 nA at ff_hot, the count of the channel with stacked pre-drivers.
xneg_top vdd vneg neg_mid vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 m=300
xneg_bottom neg_mid vneg vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 m=300
cneg_gates vneg 0 1p

* load vpos with off paths to ground
xpos_top vpos vpos pos_mid vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 m=150
xpos_bottom pos_mid vpos 0 vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 m=150
cpos_gates vpos 0 1p

* dump 70 fC a cycle into vneg and draw as much from vpos during the burst
ineg_burst 0 vneg pulse(0 7u {burst+505n} 2n 2n 8n 500n 10)
ipos_burst vpos 0 pulse(0 7u {burst+505n} 2n 2n 8n 500n 10)

* pass the reference value to the control section
vref_value vref_value 0 {vref}
vdd_value vdd_value 0 {vdd}

.save v(vneg) v(vpos) v(ready) i(vdd) v(vref_value) v(vdd_value)

.control
echo "running the rails from power-up: fast clock from 2 us, idle from 16 us, burst at 40 us"
tran 5n 82u 0 50n uic

let vref_param = v(vref_value)[0]
let vdd_param = v(vdd_value)[0]

* average the rails over two idle clock periods at the end
let vneg_final = 1e9
let vpos_final = 1e9
let supply_avg = 1e9
meas tran vneg_final avg v(vneg) from=58u to=74u
meas tran vpos_final avg v(vpos) from=58u to=74u
meas tran supply_avg avg i(vdd) from=58u to=74u

* find the last time either rail was outside its 10 % band before the burst
let before = (time gt 2e-6) * (time lt 40e-6)
let neg_out = abs(v(vneg) - vneg_final) gt 0.1 * abs(vneg_final)
let pos_out = abs(v(vpos) - vpos_final) gt 0.1 * abs(vpos_final)
let t_neg = vecmax(neg_out * before * time)
let t_pos = vecmax(pos_out * before * time)
let t_last = t_neg
if t_pos gt t_neg
  let t_last = t_pos
end

* find when ready first rose
let ready_high = (v(ready) gt 0.5 * vdd_param) * (time gt 2e-6)
let t_ready = 1
if vecmax(ready_high) gt 0
  let t_ready = vecmin(time + (1 - ready_high) * 1)
end

* measure the largest move of either rail during the burst against its level before it
let vneg_before = 1e9
let vpos_before = 1e9
meas tran vneg_before avg v(vneg) from=38u to=40u
meas tran vpos_before avg v(vpos) from=38u to=40u
let during = (time gt 40e-6) * (time lt 47e-6)
let neg_move = vecmax(abs(v(vneg) - vneg_before) * during)
let pos_move = vecmax(abs(v(vpos) - vpos_before) * during)

* print nothing when a rail never settled or ready never rose
if vneg_final gt 1e8 or vpos_final gt 1e8 or vneg_before gt 1e8 or supply_avg gt 1e8
  echo "error: a rail measure failed, no figures printed"
else
  if t_last gt 38e-6 or t_ready gt 38e-6 or abs(vneg_final + 0.28) gt 0.1 or abs(vpos_final - vref_param - 0.35) gt 0.1
    echo "error: a rail never settled or ready never rose, no figures printed"
  else
    let settle_us = (t_last - 2e-6) * 1e6
    let ready_us = (t_ready - 2e-6) * 1e6
    let vneg_error_mv = abs(vneg_final + 0.28) * 1e3
    let vpos_error_mv = abs(vpos_final - (vref_param + 0.35)) * 1e3
    let vneg_min_v = vecmin(v(vneg))
    let conversion_move_mv = neg_move * 1e3
    if pos_move gt neg_move
      let conversion_move_mv = pos_move * 1e3
    end
    let idle_power_nw = -supply_avg * vdd_param * 1e9
    echo "settle_us = $&settle_us"
    echo "ready_us = $&ready_us"
    echo "vneg_final_v = $&vneg_final"
    echo "vpos_final_v = $&vpos_final"
    echo "vneg_error_mv = $&vneg_error_mv"
    echo "vpos_error_mv = $&vpos_error_mv"
    echo "vneg_min_v = $&vneg_min_v"
    echo "conversion_move_mv = $&conversion_move_mv"
    echo "idle_power_nw = $&idle_power_nw"
  end
end
.endc
.end
