* cs_hold_rails
.subckt cs_hold_rails clk vref vpos vneg ready vdd vss

* buffer the clock
XM1 clock_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives both comparator tails and resets
XM2 clock_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives both comparator tails and resets

* vneg comparator
* It decides on the rising edge of clk, and fire_neg rises when sense_neg is above
* neg_zero. The sense plates have sat at their evaluation levels since the falling
* edge, so the sense nodes have long settled when the tail turns on.
XM3 neg_tail clock_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ decision within a few ns of the edge
XM4 neg_drain_ok sense_neg neg_tail vdd sg13_lv_pmos w=2u l=1u ng=1 $ 2 um2, 2.2 mV pair offset sigma
XM5 neg_drain_fire neg_zero neg_tail vdd sg13_lv_pmos w=2u l=1u ng=1 $ 2 um2, 2.2 mV pair offset sigma
XM6 ok_neg fire_neg neg_drain_ok vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ latch
XM7 fire_neg ok_neg neg_drain_fire vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ latch
XM8 ok_neg fire_neg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ latch
XM9 fire_neg ok_neg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ latch
XM10 neg_drain_ok clock_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum reset
XM11 neg_drain_fire clock_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum reset
XM12 ok_neg clock_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum reset
XM13 fire_neg clock_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum reset

* vpos comparator, the same, but fire_pos rises when sense_pos is below pos_zero
XM14 pos_tail clock_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XM3
XM15 pos_drain_ok pos_zero pos_tail vdd sg13_lv_pmos w=2u l=1u ng=1 $ as XM4
XM16 pos_drain_fire sense_pos pos_tail vdd sg13_lv_pmos w=2u l=1u ng=1 $ as XM5
XM17 ok_pos fire_pos pos_drain_ok vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ latch
XM18 fire_pos ok_pos pos_drain_fire vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ latch
XM19 ok_pos fire_pos vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ latch
XM20 fire_pos ok_pos vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ latch
XM21 pos_drain_ok clock_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum reset
XM22 pos_drain_fire clock_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum reset
XM23 ok_pos clock_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum reset
XM24 fire_pos clock_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum reset

* read the comparator outputs
* The first inverters trip high, so a latch that stops near its balance point reads
* as undecided: no packet, no refresh, and the ready latch keeps its state. Each
* latch output carries the same single inverter, because an unequal load couples
* back through the gate and tips the latch.
XM25 fire_neg_b fire_neg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ strong, trips high
XM26 fire_neg_b fire_neg vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak, trips high
XM27 ok_neg_b ok_neg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ strong, trips high
XM28 ok_neg_b ok_neg vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak, trips high
XM29 fire_pos_b fire_pos vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ strong, trips high
XM30 fire_pos_b fire_pos vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak, trips high
XM31 ok_pos_b ok_pos vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ strong, trips high
XM32 ok_pos_b ok_pos vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak, trips high

* buffer the decisions
XM73 fire_neg_req fire_neg_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sources a shifter pull-up
XM74 fire_neg_req fire_neg_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XM75 fire_neg_idle fire_neg_req vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sources a shifter pull-up
XM76 fire_neg_idle fire_neg_req vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XM117 fire_pos_req fire_pos_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic
XM118 fire_pos_req fire_pos_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sinks a shifter pull-down
XM121 fire_pos_idle fire_pos_req vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic
XM122 fire_pos_idle fire_pos_req vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sinks a shifter pull-down
XM123 ok_neg_req ok_neg_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as XM73
XM124 ok_neg_req ok_neg_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as XM74
XM125 ok_neg_idle ok_neg_req vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM126 ok_neg_idle ok_neg_req vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM127 ok_pos_req ok_pos_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as XM117
XM128 ok_pos_req ok_pos_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as XM118
XM129 ok_pos_idle ok_pos_req vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM130 ok_pos_idle ok_pos_req vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic

* refresh once both comparators have decided
* refresh falls when the comparators reset on the falling edge, which releases the
* sense nodes and sends the plates back to their evaluation levels.
XM33 decided_neg fire_neg_idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM34 decided_neg ok_neg_idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM35 decided_neg fire_neg_idle decided_neg_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series pair
XM36 decided_neg_m ok_neg_idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series pair
XM37 decided_pos fire_pos_idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM38 decided_pos ok_pos_idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM39 decided_pos fire_pos_idle decided_pos_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series pair
XM40 decided_pos_m ok_pos_idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series pair
XM41 refresh_b decided_neg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sources a shifter pull-up
XM42 refresh_b decided_pos vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sources a shifter pull-up
XM43 refresh_b decided_neg refresh_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ series pair, sinks a shifter pull-down
XM44 refresh_m decided_pos vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ series pair, sinks a shifter pull-down
XM45 refresh refresh_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sources a shifter pull-up
XM46 refresh refresh_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sinks a shifter pull-down

* shift refresh to vneg..vdd
* Each pull-up takes its source from a request node and its gate from ground, as in
* cs_level_shifter, and the cross pair is stacked, so the pull-up wins at ss_cold.
XM47 refresh_lo vss refresh vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats the stacked cross pair at ss_cold
XM48 refresh_lo_b vss refresh_b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats the stacked cross pair at ss_cold
XM49 refresh_lo refresh_lo_b refresh_lo_m vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XM50 refresh_lo_m refresh_lo_b vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XM51 refresh_lo_b refresh_lo refresh_lo_b_m vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XM52 refresh_lo_b_m refresh_lo vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg

* shift refresh to vss..vpos
XM53 refresh_hi vdd refresh vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ beats the stacked cross pair at ss_cold
XM54 refresh_hi_b vdd refresh_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ beats the stacked cross pair at ss_cold
XM55 refresh_hi refresh_hi_b refresh_hi_m vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage from vpos
XM56 refresh_hi_m refresh_hi_b vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage from vpos
XM57 refresh_hi_b refresh_hi refresh_hi_b_m vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage from vpos
XM58 refresh_hi_b_m refresh_hi vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage from vpos

* reset the sense nodes while refresh is high
* The switch at ground opens first, straight from refresh, which fixes the sampling
* instant. The switch at the node opens later with its gate at vneg, which keeps the
* floating node from leaking through the 8 us between idle pulses. Each zero node
* carries the same pair, so injection is common to both comparator inputs.
XM59 sense_neg refresh_lo sense_neg_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum injection
XM60 sense_neg_m refresh vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum injection
XM61 neg_zero refresh_lo neg_zero_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches XM59
XM62 neg_zero_m refresh vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches XM60
XM113 sense_pos refresh_lo sense_pos_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum injection
XM114 sense_pos_m refresh vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum injection
XM115 pos_zero refresh_lo pos_zero_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches XM113
XM116 pos_zero_m refresh vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches XM114

* drive the sense plates
* While the sense nodes float, plate_neg follows vneg and plate_pos follows vpos, and
* both reference plates hold their levels, so each sense node tracks its rail until
* the next decision. The drivers are stiff, so the comparator kickback sees the same
* capacitance on a sense node as on its zero node.
XM63 plate_up refresh_hi vref vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ stiff against kickback, body vdd so vref never feeds vpos
XM64 plate_up refresh_hi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stiff against kickback
XM119 plate_down refresh_hi_b vref vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ stiff against kickback, body vdd so vref never feeds vpos
XM120 plate_down refresh_hi_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stiff against kickback
XM65 plate_neg refresh_lo_b plate_neg_m vneg sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked against leakage into vneg, stiff
XM66 plate_neg_m refresh_lo_b vneg vneg sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked against leakage into vneg, stiff
XM67 plate_neg refresh_lo plate_neg_g vneg sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked against leakage into vneg, stiff
XM68 plate_neg_g refresh_lo vss vneg sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked against leakage into vneg, stiff

* Before a decision plate_pos rises to vpos and plate_down falls to ground. plate_pos
* must lead, because a sense node driven far below ground would lose charge through
* its reset switch, so its drivers take the fast edge of the shifter.
XM69 plate_pos refresh_hi plate_pos_m vpos sg13_lv_pmos w=1u l=0.13u ng=1 $ stacked against leakage from vpos, stiff
XM70 plate_pos_m refresh_hi vpos vpos sg13_lv_pmos w=1u l=0.13u ng=1 $ stacked against leakage from vpos, stiff
XM71 plate_pos refresh_hi plate_pos_g vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked against leakage from vpos, stiff
XM72 plate_pos_g refresh_hi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked against leakage from vpos, stiff

* hold the dummy plates of the zero nodes
* Each zero node sees the same caps and the same driver impedance as its sense node
* does while it floats, so the kickback of the tail edge lands equally on both.
XM131 neg_dummy_up vss vref vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ as XM63, always on
XM132 neg_dummy vdd neg_dummy_m vneg sg13_lv_nmos w=1u l=0.13u ng=1 $ as XM65, always on
XM133 neg_dummy_m vdd vneg vneg sg13_lv_nmos w=1u l=0.13u ng=1 $ as XM66, always on
XM134 pos_dummy_down vdd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as XM120, always on
XM135 pos_dummy vss pos_dummy_m vpos sg13_lv_pmos w=1u l=0.13u ng=1 $ as XM69, always on
XM136 pos_dummy_m vss vpos vpos sg13_lv_pmos w=1u l=0.13u ng=1 $ as XM70, always on

* vneg sense, C1 VREF + C2 vneg = 0 at the threshold
XC1 sense_neg plate_up cap_cmim w=4.22u l=4.22u $ C1, 27.4 fF, sets the vneg threshold near -0.27 V
XC2 sense_neg plate_neg cap_cmim w=8.2u l=8.2u $ C2, 102 fF, sets the vneg gain of the sense
XC3 neg_zero neg_dummy_up cap_cmim w=4.22u l=4.22u $ as C1
XC30 neg_zero neg_dummy cap_cmim w=8.2u l=8.2u $ as C2

* vpos sense, C4 vpos - C3 VREF = 0 at the threshold
XC4 sense_pos plate_down cap_cmim w=7.25u l=7.25u $ C3, 80 fF, sets the vpos threshold near VREF + 0.335 V
XC5 sense_pos plate_pos cap_cmim w=6.3u l=6.3u $ C4, 60 fF, sets the vpos gain of the sense
XC6 pos_zero pos_dummy_down cap_cmim w=7.25u l=7.25u $ as C3
XC31 pos_zero pos_dummy cap_cmim w=6.3u l=6.3u $ as C4

* shift the vneg request to vneg..vdd
XM77 transfer_neg vss fire_neg_req vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats the stacked cross pair at ss_cold
XM78 transfer_neg_b vss fire_neg_idle vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats the stacked cross pair at ss_cold
XM79 transfer_neg transfer_neg_b transfer_neg_m vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XM80 transfer_neg_m transfer_neg_b vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XM81 transfer_neg_b transfer_neg transfer_neg_b_m vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XM82 transfer_neg_b_m transfer_neg vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg

* shift the vpos request to vss..vpos
XM83 transfer_pos_b vdd fire_pos_req vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ beats the stacked cross pair at ss_cold
XM84 transfer_pos vdd fire_pos_idle vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ beats the stacked cross pair at ss_cold
XM85 transfer_pos transfer_pos_b transfer_pos_m vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage from vpos
XM86 transfer_pos_m transfer_pos_b vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage from vpos
XM87 transfer_pos_b transfer_pos transfer_pos_b_m vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage from vpos
XM88 transfer_pos_b_m transfer_pos vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage from vpos

* vneg pump
* A packet moves in the high phase of the decision. The transfer switch closes a few
* ns after the decision while the drive is still falling over tens of ns, so neg_fly
* follows vneg down and never forward-biases the well.
XM89 neg_drive fire_neg_req vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 $ long, slow edge on Cf, see above
XM90 neg_drive fire_neg_req vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ long, slow edge on Cf, see above
XC7 neg_fly neg_drive cap_cmim w=41u l=41u $ Cf, 2.5 pF, 3 times the ff_hot load at clk/16
XM91 neg_fly refresh_lo_b neg_clamp_m vneg sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked clamp, recharges Cf within 100 ns
XM92 neg_clamp_m refresh_lo_b vss vneg sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked clamp, recharges Cf within 100 ns
XM93 neg_fly transfer_neg neg_transfer_m vneg sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked, carries the drive current within 0.3 V
XM94 neg_transfer_m transfer_neg vneg vneg sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked, carries the drive current within 0.3 V
XW1 vneg vdd vss isolbox w=6u l=6u

* vpos pump
XM95 pos_drive fire_pos_idle vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 $ long, slow edge on Cf, as XM89
XM96 pos_drive fire_pos_idle vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ long, slow edge on Cf, as XM90
XC8 pos_fly pos_drive cap_cmim w=37.5u l=37.5u $ Cf, 2.1 pF, 3 times the ff_hot load at clk/16
XM97 pos_fly refresh_hi pos_clamp_m vpos sg13_lv_pmos w=4u l=0.13u ng=1 $ stacked clamp, recharges Cf within 100 ns
XM98 pos_clamp_m refresh_hi vdd vpos sg13_lv_pmos w=4u l=0.13u ng=1 $ stacked clamp, recharges Cf within 100 ns
XM99 pos_fly transfer_pos pos_transfer_m vpos sg13_lv_pmos w=4u l=0.13u ng=1 $ stacked, carries the drive current within 0.3 V
XM100 pos_transfer_m transfer_pos vpos vpos sg13_lv_pmos w=4u l=0.13u ng=1 $ stacked, carries the drive current within 0.3 V

* rail storage
XC9 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC10 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC11 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC12 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC13 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC14 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC15 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC16 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC17 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC18 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC19 vneg vss cap_cmim w=73u l=73u $ 8 pF
XC20 vneg vss cap_cmim w=73u l=73u $ 8 pF, 96 pF in all, a packet moves vneg by about 22 mV
XC21 vpos vss cap_cmim w=73u l=73u $ 8 pF
XC22 vpos vss cap_cmim w=73u l=73u $ 8 pF
XC23 vpos vss cap_cmim w=73u l=73u $ 8 pF
XC24 vpos vss cap_cmim w=73u l=73u $ 8 pF
XC25 vpos vss cap_cmim w=73u l=73u $ 8 pF
XC26 vpos vss cap_cmim w=73u l=73u $ 8 pF
XC27 vpos vss cap_cmim w=73u l=73u $ 8 pF
XC28 vpos vss cap_cmim w=73u l=73u $ 8 pF, 64 pF in all, a packet moves vpos by about 30 mV

* latch ready
* It is set when both comparators are satisfied in the same cycle and reset when
* either fires, so after start-up it falls for a cycle whenever a pump fires.
XM101 ready ready_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM102 ready ok_neg_idle ready_m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ series pair
XM103 ready_m1 ok_pos_idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ series pair
XM104 ready ready_b ready_m2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM105 ready_m2 ok_neg_idle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM106 ready_m2 ok_pos_idle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM107 ready_b fire_neg_idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM108 ready_b fire_pos_idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM109 ready_b ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM110 ready_b fire_neg_idle ready_m3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series three
XM111 ready_m3 fire_pos_idle ready_m4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series three
XM112 ready_m4 ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series three
XC29 ready_b vdd cap_cmim w=3u l=3u $ 14 fF, powers the latch up not ready
XC32 ready vss cap_cmim w=3u l=3u $ 14 fF, powers the latch up not ready

.ends cs_hold_rails
