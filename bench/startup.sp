* startup bench
.include ../ip/cs_level_shifter.spice
.include ../ip/cs_hold_rails.spice

.param release=2u busy_end=18u
.option method=gear reltol=1e-4 trtol=1

* power up the supplies and the reference, the loads on a supply of their own
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_load vdd_load 0 pwl(0 0 1u {vdd})
vref_source vref_source 0 pwl(0 0 1u {vref})
rref vref_source vref 50

* rail clock from a bridge-like source, a quarter of the 2 MHz clock, from reset release
* The rail reset falls one clock cycle earlier, as the logic releases it.
vclock clock_source 0 pulse(0 {vdd} {release} 2n 2n 998n 2u)
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 {vdd} {release - 500n} {vdd} {release - 498n} 0)
rreset reset_source rst 1k

* rails with the shifter that moves their reset to vneg, as in the core
xreset rst rst_lo rst_lo_b rst_hi rst_hi_b rst_a rst_b vpos vneg vdd 0 cs_level_shifter
xrails clk rst_lo vref vpos vneg vdd 0 cs_hold_rails

* load vneg with idle pre-drivers, half high and half low, about 100 nA at ff_hot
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

* toggle two pre-drivers per rail in antiphase, about 250 fC from the rail on every edge
* Their inputs are referred to the rail, as the level shifters of the channel drive them.
* Toggling starts when busy falls, so settling is judged on the idle rails before that.
vtoggle_neg toggle_neg vneg pulse(0 {vdd+0.3} {busy_end} 2n 2n 4u 8u)
vtoggle_neg_b toggle_neg_b vneg pulse({vdd+0.3} 0 {busy_end} 2n 2n 4u 8u)
xdrv_neg_pa drv_neg toggle_neg vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1
xdrv_neg_na drv_neg toggle_neg vneg 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xdrv_neg_pb drv_neg_b toggle_neg_b vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1
xdrv_neg_nb drv_neg_b toggle_neg_b vneg 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
cdrv_neg drv_neg 0 165f
cdrv_neg_b drv_neg_b 0 165f
vtoggle_pos vpos toggle_pos pulse(0 {vref+0.35} {busy_end} 2n 2n 4u 8u)
vtoggle_pos_b vpos toggle_pos_b pulse({vref+0.35} 0 {busy_end} 2n 2n 4u 8u)
xdrv_pos_pa drv_pos toggle_pos vpos vpos sg13_lv_pmos w=1u l=0.13u ng=1
xdrv_pos_na drv_pos toggle_pos 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xdrv_pos_pb drv_pos_b toggle_pos_b vpos vpos sg13_lv_pmos w=1u l=0.13u ng=1
xdrv_pos_nb drv_pos_b toggle_pos_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
cdrv_pos drv_pos 0 185f
cdrv_pos_b drv_pos_b 0 185f

* pass the reference value to the control section
vref_value vref_value 0 {vref}

.save v(vneg) v(vpos) v(vref_value)

.control
echo "running the rails from power-up, clock from 2 us, toggling load from 18 us"
tran 10n 30u 0 100n uic

* average the final values after the last charge packet has recovered
let vneg_final = 1e9
let vpos_final = 1e9
meas tran vneg_final avg v(vneg) from=28u to=30u
meas tran vpos_final avg v(vpos) from=28u to=30u

* find the last time a rail was outside its 10 % band before busy falls
let idle = time lt 18e-6
let neg_out = abs(v(vneg) - vneg_final) gt 0.1 * abs(vneg_final)
let pos_out = abs(v(vpos) - vpos_final) gt 0.1 * abs(vpos_final)
let t_neg = vecmax(neg_out * idle * time)
let t_pos = vecmax(pos_out * idle * time)
let t_last = t_neg
if t_pos gt t_last
  let t_last = t_pos
end

* print nothing when a rail is still outside its band at 17 us
if vneg_final gt 1e8 or vpos_final gt 1e8 or t_last gt 17e-6
  echo "error: a rail never settled, no figures printed"
else
  let vref_param = v(vref_value)[0]
  let settle_us = (t_last - 2e-6) * 1e6
  let vneg_v = vneg_final
  let vpos_v = vpos_final
  let vneg_error_mv = abs(vneg_final + 0.30) * 1e3
  let vpos_error_mv = abs(vpos_final - (vref_param + 0.35)) * 1e3
  echo "settle_us = $&settle_us"
  echo "vneg_v = $&vneg_v"
  echo "vpos_v = $&vpos_v"
  echo "vneg_error_mv = $&vneg_error_mv"
  echo "vpos_error_mv = $&vpos_error_mv"
end
.endc
.end
