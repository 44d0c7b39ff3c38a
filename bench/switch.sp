* sampling switch oxide bench

* supplies, vneg at the low end of its tolerance
VDD vdd 0 pwl(0 0 1u {vdd})
VSS vss 0 0
VNEG vneg_source 0 pwl(0 0 1u -0.30)
RNEG vneg_source vneg 100
CNEG vneg 0 8p

* full scale of one sign for two strobes, then of the other
VINP inp_source 0 pwl(0 0.5 1.2u 0.5 1.202u 1.0 4.25u 1.0 4.252u 0.0)
VINN inn_source 0 pwl(0 0.5 1.2u 0.5 1.202u 0.0 4.25u 0.0 4.252u 1.0)
RINP inp_source inp 1k
RINN inn_source inn 1k

* four strobes, positive and negative in turn
VPOS pos_source 0 pwl(0 0 1.5u 0 1.502u {vdd} 2.5u {vdd} 2.502u 0 4.5u 0 4.502u {vdd} 5.5u {vdd} 5.502u 0)
VNEGSEL neg_source 0 pwl(0 0 3.0u 0 3.002u {vdd} 4.0u {vdd} 4.002u 0 6.0u 0 6.002u {vdd} 7.0u {vdd} 7.002u 0)
VTRK trk_source 0 pwl(0 0 1.75u 0 1.752u {vdd} 2.25u {vdd} 2.252u 0 3.25u 0 3.252u {vdd} 3.75u {vdd} 3.752u 0
+ 4.75u 0 4.752u {vdd} 5.25u {vdd} 5.252u 0 6.25u 0 6.252u {vdd} 6.75u {vdd} 6.752u 0)
RPOS pos_source pos 100
RNEGSEL neg_source neg 100
RTRK trk_source trk 100

* selector and one group switch per half
* The selector is out of reset, its reset line at vneg.
XSEL inp inn busp busn pos neg vneg vneg vdd vss cs_sign_selector
XWBP busp vss cparasitic c=25f
XWBN busn vss cparasitic c=25f
XSWP busp m5p m4p m3p trk vneg vdd vss cs_sample_switch
XSWN busn m5n m4n m3n trk vneg vdd vss cs_sample_switch

* group units of each half, top plates held at VCM
VCM vcm_source 0 0.30
RTOPP vcm_source topp 10k
RTOPN vcm_source topn 10k
XU5P0 topp m5p cap_cmim w=6u l=6u
XU5P1 topp m5p cap_cmim w=6u l=6u
XU5P2 topp m5p cap_cmim w=6u l=6u
XU5P3 topp m5p cap_cmim w=6u l=6u
XU4P0 topp m4p cap_cmim w=6u l=6u
XU4P1 topp m4p cap_cmim w=6u l=6u
XU3P0 topp m3p cap_cmim w=6u l=6u
XU5N0 topn m5n cap_cmim w=6u l=6u
XU5N1 topn m5n cap_cmim w=6u l=6u
XU5N2 topn m5n cap_cmim w=6u l=6u
XU5N3 topn m5n cap_cmim w=6u l=6u
XU4N0 topn m4n cap_cmim w=6u l=6u
XU4N1 topn m4n cap_cmim w=6u l=6u
XU3N0 topn m3n cap_cmim w=6u l=6u

.option klu

.control
* list every MOSFET of the selector and both switches as name gate drain source body
* This list must follow the netlists. A device missing here is never checked.
set devices = ( )
set devices = ( $devices xsel.xm1 pos xsel.pos_bar vss vss )
set devices = ( $devices xsel.xm2 pos xsel.pos_bar vdd vdd )
set devices = ( $devices xsel.xm3 neg xsel.neg_bar vss vss )
set devices = ( $devices xsel.xm4 neg xsel.neg_bar vdd vdd )
set devices = ( $devices xsel.xm5 xsel.gate_pp xsel.top_pp vdd xsel.top_pp )
set devices = ( $devices xsel.xm6 xsel.ground_pp xsel.bottom_pp vss vss )
set devices = ( $devices xsel.xm7 xsel.gate_pp inp xsel.bottom_pp vss )
set devices = ( $devices xsel.xm8 xsel.link_pp xsel.gate_pp xsel.top_pp xsel.top_pp )
set devices = ( $devices xsel.xm9 xsel.gate_pp xsel.link_pp xsel.top_pp xsel.top_pp )
set devices = ( $devices xsel.xm10 xsel.gate_pp xsel.link_pp xsel.bottom_pp vss )
set devices = ( $devices xsel.xm11 vdd xsel.gate_pp xsel.cascode_pp vneg )
set devices = ( $devices xsel.xm12 xsel.release_pp xsel.cascode_pp vneg vneg )
set devices = ( $devices xsel.xm13 xsel.cascode_pp xsel.clamp_pp vneg vneg )
set devices = ( $devices xsel.xm14 xsel.gate_pp busp inp vss )
set devices = ( $devices xsel.xm15 xsel.gate_nn xsel.top_nn vdd xsel.top_nn )
set devices = ( $devices xsel.xm16 xsel.ground_nn xsel.bottom_nn vss vss )
set devices = ( $devices xsel.xm17 xsel.gate_nn inn xsel.bottom_nn vss )
set devices = ( $devices xsel.xm18 xsel.link_nn xsel.gate_nn xsel.top_nn xsel.top_nn )
set devices = ( $devices xsel.xm19 xsel.gate_nn xsel.link_nn xsel.top_nn xsel.top_nn )
set devices = ( $devices xsel.xm20 xsel.gate_nn xsel.link_nn xsel.bottom_nn vss )
set devices = ( $devices xsel.xm21 vdd xsel.gate_nn xsel.cascode_nn vneg )
set devices = ( $devices xsel.xm22 xsel.release_nn xsel.cascode_nn vneg vneg )
set devices = ( $devices xsel.xm23 xsel.cascode_nn xsel.clamp_nn vneg vneg )
set devices = ( $devices xsel.xm24 xsel.gate_nn busn inn vss )
set devices = ( $devices xsel.xm25 xsel.gate_pn xsel.top_pn vdd xsel.top_pn )
set devices = ( $devices xsel.xm26 xsel.ground_pn xsel.bottom_pn vss vss )
set devices = ( $devices xsel.xm27 xsel.gate_pn inp xsel.bottom_pn vss )
set devices = ( $devices xsel.xm28 xsel.link_pn xsel.gate_pn xsel.top_pn xsel.top_pn )
set devices = ( $devices xsel.xm29 xsel.gate_pn xsel.link_pn xsel.top_pn xsel.top_pn )
set devices = ( $devices xsel.xm30 xsel.gate_pn xsel.link_pn xsel.bottom_pn vss )
set devices = ( $devices xsel.xm31 vdd xsel.gate_pn xsel.cascode_pn vneg )
set devices = ( $devices xsel.xm32 xsel.release_pn xsel.cascode_pn vneg vneg )
set devices = ( $devices xsel.xm33 xsel.cascode_pn xsel.clamp_pn vneg vneg )
set devices = ( $devices xsel.xm34 xsel.gate_pn busn inp vss )
set devices = ( $devices xsel.xm35 xsel.gate_np xsel.top_np vdd xsel.top_np )
set devices = ( $devices xsel.xm36 xsel.ground_np xsel.bottom_np vss vss )
set devices = ( $devices xsel.xm37 xsel.gate_np inn xsel.bottom_np vss )
set devices = ( $devices xsel.xm38 xsel.link_np xsel.gate_np xsel.top_np xsel.top_np )
set devices = ( $devices xsel.xm39 xsel.gate_np xsel.link_np xsel.top_np xsel.top_np )
set devices = ( $devices xsel.xm40 xsel.gate_np xsel.link_np xsel.bottom_np vss )
set devices = ( $devices xsel.xm41 vdd xsel.gate_np xsel.cascode_np vneg )
set devices = ( $devices xsel.xm42 xsel.release_np xsel.cascode_np vneg vneg )
set devices = ( $devices xsel.xm43 xsel.cascode_np xsel.clamp_np vneg vneg )
set devices = ( $devices xsel.xm44 xsel.gate_np busp inn vss )
set devices = ( $devices xsel.xm45 vneg xsel.cascode_pp xsel.reset_pp vneg )
set devices = ( $devices xsel.xm46 vneg xsel.reset_pp vss vneg )
set devices = ( $devices xsel.xm47 vneg xsel.cascode_nn xsel.reset_nn vneg )
set devices = ( $devices xsel.xm48 vneg xsel.reset_nn vss vneg )
set devices = ( $devices xsel.xm49 vneg xsel.cascode_pn xsel.reset_pn vneg )
set devices = ( $devices xsel.xm50 vneg xsel.reset_pn vss vneg )
set devices = ( $devices xsel.xm51 vneg xsel.cascode_np xsel.reset_np vneg )
set devices = ( $devices xsel.xm52 vneg xsel.reset_np vss vneg )
set devices = ( $devices xswp.xm1 trk xswp.trk_bar vss vss )
set devices = ( $devices xswp.xm2 trk xswp.trk_bar vdd vdd )
set devices = ( $devices xswp.xm3 xswp.gate xswp.top vdd xswp.top )
set devices = ( $devices xswp.xm4 xswp.ground_gate xswp.bottom vss vss )
set devices = ( $devices xswp.xm5 xswp.gate busp xswp.bottom vss )
set devices = ( $devices xswp.xm6 xswp.link xswp.gate xswp.top xswp.top )
set devices = ( $devices xswp.xm7 xswp.gate xswp.link xswp.top xswp.top )
set devices = ( $devices xswp.xm8 xswp.gate xswp.link xswp.bottom vss )
set devices = ( $devices xswp.xm15 trk xswp.link vdd vdd )
set devices = ( $devices xswp.xm9 vdd xswp.gate xswp.cascode vneg )
set devices = ( $devices xswp.xm10 xswp.release xswp.cascode vneg vneg )
set devices = ( $devices xswp.xm11 xswp.cascode xswp.clamp vneg vneg )
set devices = ( $devices xswp.xm12 xswp.gate xswp.middle busp vss )
set devices = ( $devices xswp.xm13 xswp.node_gate m5p xswp.middle vss )
set devices = ( $devices xswp.xm14 xswp.node_gate m4p xswp.middle vss )
set devices = ( $devices xswp.xm16 xswp.node_gate m3p xswp.middle vss )
set devices = ( $devices xswp.xm17 xswp.link xswp.node_gate xswp.top xswp.top )
set devices = ( $devices xswp.xm18 vdd xswp.node_gate xswp.node_cascode vss )
set devices = ( $devices xswp.xm19 xswp.trk_bar xswp.node_cascode vss vss )
set devices = ( $devices xswn.xm1 trk xswn.trk_bar vss vss )
set devices = ( $devices xswn.xm2 trk xswn.trk_bar vdd vdd )
set devices = ( $devices xswn.xm3 xswn.gate xswn.top vdd xswn.top )
set devices = ( $devices xswn.xm4 xswn.ground_gate xswn.bottom vss vss )
set devices = ( $devices xswn.xm5 xswn.gate busn xswn.bottom vss )
set devices = ( $devices xswn.xm6 xswn.link xswn.gate xswn.top xswn.top )
set devices = ( $devices xswn.xm7 xswn.gate xswn.link xswn.top xswn.top )
set devices = ( $devices xswn.xm8 xswn.gate xswn.link xswn.bottom vss )
set devices = ( $devices xswn.xm15 trk xswn.link vdd vdd )
set devices = ( $devices xswn.xm9 vdd xswn.gate xswn.cascode vneg )
set devices = ( $devices xswn.xm10 xswn.release xswn.cascode vneg vneg )
set devices = ( $devices xswn.xm11 xswn.cascode xswn.clamp vneg vneg )
set devices = ( $devices xswn.xm12 xswn.gate xswn.middle busn vss )
set devices = ( $devices xswn.xm13 xswn.node_gate m5n xswn.middle vss )
set devices = ( $devices xswn.xm14 xswn.node_gate m4n xswn.middle vss )
set devices = ( $devices xswn.xm16 xswn.node_gate m3n xswn.middle vss )
set devices = ( $devices xswn.xm17 xswn.link xswn.node_gate xswn.top xswn.top )
set devices = ( $devices xswn.xm18 vdd xswn.node_gate xswn.node_cascode vss )
set devices = ( $devices xswn.xm19 xswn.trk_bar xswn.node_cascode vss vss )

* save the terminals and the held nodes
set field = 0
foreach word $devices
  if $field ne 0
    save v($word)
  end
  if $field eq 4
    set field = -1
  end
  let next = $field + 1
  set field = $&next
end
save v(m5p) v(m5n) v(busp) v(busn)

* run from power-up
tran 0.5n 7.5u 0 5n uic

* find the largest oxide voltage after the supplies have settled
* Gate to body is kept apart, because a switch in inversion has its gate field set by the channel.
let window = time ge 1.2u
let worst = 0
let worst_channel = 0
set worst_device = none
set worst_channel_device = none
set field = 0
foreach word $devices
  if $field eq 0
    set name = $word
  end
  if $field eq 1
    set gate = $word
  end
  if $field eq 2
    set drain = $word
  end
  if $field eq 3
    set source = $word
  end
  if $field eq 4
    let drain_v = vecmax(abs(v($gate) - v($drain)) * window)
    let source_v = vecmax(abs(v($gate) - v($source)) * window)
    let body_v = vecmax(abs(v($gate) - v($word)) * window)
    if drain_v gt worst_channel
      let worst_channel = drain_v
      set worst_channel_device = "$name gate-drain"
    end
    if source_v gt worst_channel
      let worst_channel = source_v
      set worst_channel_device = "$name gate-source"
    end
    if worst_channel gt worst
      let worst = worst_channel
      set worst_device = "$worst_channel_device"
    end
    if body_v gt worst
      let worst = body_v
      set worst_device = "$name gate-body"
    end
    set field = -1
  end
  let next = $field + 1
  set field = $&next
end

* check that the switches tracked both signs
meas tran m5p_positive find v(m5p) at=2.5u
meas tran m5n_positive find v(m5n) at=2.5u
meas tran m5p_negative find v(m5p) at=4.0u
meas tran m5n_negative find v(m5n) at=4.0u
let tracked = abs(m5p_positive - m5n_positive - 1) lt 0.1 & abs(m5p_negative - m5n_negative + 1) lt 0.1
if tracked
  echo "max_oxide_v = $&worst"
  echo "max_gate_channel_v = $&worst_channel"
  echo "largest oxide voltage: $worst_device"
  echo "largest gate to channel voltage: $worst_channel_device"
else
  echo "error: the switches did not track full scale of both signs"
end
.endc
.end
