* cs_hold_rails
.subckt cs_hold_rails clk vref vpos vneg ready vdd vss

* Each rail has a clocked comparator on a zero-crossing sense node and a pump from
* VDD that moves one packet while its comparator asks for one. The sense plates move
* to their evaluation levels after the rising edge of clk and return once both
* comparators have decided on the falling edge. Packets move while clk is low, and
* the flying capacitors recharge while it is high.

* reset the sense nodes once clk is low and both comparators have decided
* A comparator has decided when one of its buffered outputs has fallen. The switches
* open straight from clk on the rising edge, and the plates follow two inverters and
* a shifter later, so the sense nodes float before any plate moves.
XM1 reset_m1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series stack of three
XM2 reset_m2 fire_neg_b reset_m1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series stack of three
XM3 reset_m2 ok_neg_b reset_m1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series stack of three
XM4 sense_reset fire_pos_b reset_m2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series stack of three
XM5 sense_reset ok_pos_b reset_m2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series stack of three
XM6 sense_reset clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ opens the switches fast
XM7 sense_reset fire_neg_b reset_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM8 reset_n1 ok_neg_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM9 sense_reset fire_pos_b reset_n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM10 reset_n2 ok_pos_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM11 sense_neg sense_reset vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum injection
XM12 sense_pos sense_reset vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum injection
XM13 neg_zero sense_reset vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches the injection of XM11
XM14 pos_zero sense_reset vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches the injection of XM12

* buffer the evaluation phase
* evaluate_early rises only once sense_reset is well below the switch threshold, so
* the sense switches are off before the first plate moves.
XM15 evaluate_early sense_reset vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, trips near 0.15 V
XM16 evaluate_early sense_reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ strong, trips near 0.15 V
XM17 evaluate_b evaluate_early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sources the vneg shifter pull-up
XM18 evaluate_b evaluate_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sinks the vpos shifter pull-down
XM102 evaluate evaluate_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sources the vneg shifter pull-up
XM103 evaluate evaluate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sinks the vpos shifter pull-down

* shift the evaluation phase to vneg..vdd
* The pull-ups take their sources from the phase nodes, as in cs_level_shifter.
XM19 eval_lo vss evaluate vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats a cross NMOS at ss_cold
XM20 eval_lo_b vss evaluate_b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats a cross NMOS at ss_cold
XM21 eval_lo eval_lo_b vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, weak and low leakage
XM22 eval_lo_b eval_lo vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, weak and low leakage

* shift the evaluation phase to vss..vpos
XM23 eval_hi vdd evaluate vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ beats a cross PMOS at ss_cold
XM24 eval_hi_b vdd evaluate_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ beats a cross PMOS at ss_cold
XM25 eval_hi eval_hi_b vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, weak and low leakage
XM26 eval_hi_b eval_hi vpos vpos sg13_lv_pmos w=0.3u l=0.13u ng=1 $ also drives the vpos sense plate

* drive the sense plates
* plate_ref swings from ground to VREF and plate_neg from ground to vneg while the
* sense nodes evaluate. eval_hi_b is the vpos plate, from vpos to ground.
XM27 plate_ref eval_lo_b vref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small, VREF only charges the plates
XM28 plate_ref eval_lo_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XM29 plate_neg eval_lo vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XM30 plate_neg eval_lo_b vss vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum

* vneg sense, C1 VREF + C2 vneg = 0 at the threshold
XC1 sense_neg plate_ref cap_cmim w=3.728u l=3.728u $ 21.4 fF, 0.268 of C2
XC2 sense_neg plate_neg cap_cmim w=7.25u l=7.25u $ 80 fF

* vpos sense, C3 VREF - C4 vpos = 0 at the threshold
XC3 sense_pos plate_ref cap_cmim w=5.902u l=5.902u $ 53.2 fF, 1.33 of C4
XC4 sense_pos eval_hi_b cap_cmim w=5.11u l=5.11u $ 40 fF

* ground references of the comparators
* Each is reset with its sense node and carries about its capacitance, so kickback
* and switch injection are common to both comparator inputs.
XC5 neg_zero vss cap_cmim w=8.2u l=8.2u $ 102 fF, as C1 and C2
XC6 pos_zero vss cap_cmim w=7.82u l=7.82u $ 93 fF, as C3 and C4

* vneg comparator, decides while clk is low
* fire_neg rises when sense_neg is above neg_zero, ok_neg when it is below.
* The weak tail stretches the decision over tens of nanoseconds, because a latch that
* resolves within one time step of a channel run is frozen at its balance point there.
XM31 neg_tail clk vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ weak, see above
XM32 neg_drain_ok sense_neg neg_tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ 1 um2 against offset
XM33 neg_drain_fire neg_zero neg_tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ 1 um2 against offset
XM34 ok_neg fire_neg neg_drain_ok vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 $ latch
XM35 fire_neg ok_neg neg_drain_fire vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 $ latch
XM36 ok_neg fire_neg vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 $ latch
XM37 fire_neg ok_neg vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 $ latch
XM38 neg_drain_ok clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset
XM39 neg_drain_fire clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset
XM40 ok_neg clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset
XM41 fire_neg clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset

* vpos comparator, the same
XM42 pos_tail clk vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ weak, as XM31
XM43 pos_drain_ok sense_pos pos_tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ 1 um2 against offset
XM44 pos_drain_fire pos_zero pos_tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ 1 um2 against offset
XM45 ok_pos fire_pos pos_drain_ok vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 $ latch
XM46 fire_pos ok_pos pos_drain_fire vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 $ latch
XM47 ok_pos fire_pos vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 $ latch
XM48 fire_pos ok_pos vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 $ latch
XM49 pos_drain_ok clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset
XM50 pos_drain_fire clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset
XM51 ok_pos clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset
XM52 fire_pos clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset

* tip both comparators to fire at power-up
* The caps to VDD and ground are equal, so the latches stay balanced in use.
XC7 fire_neg vdd cap_cmim w=1.14u l=1.14u $ 2 fF
XC8 ok_neg vss cap_cmim w=1.14u l=1.14u $ 2 fF
XC9 fire_pos vdd cap_cmim w=1.14u l=1.14u $ 2 fF
XC10 ok_pos vss cap_cmim w=1.14u l=1.14u $ 2 fF

* buffer the comparator outputs with equal loads
XM53 fire_neg_b fire_neg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, equal latch loads
XM54 fire_neg_b fire_neg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, equal latch loads
XM55 ok_neg_b ok_neg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, equal latch loads
XM56 ok_neg_b ok_neg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, equal latch loads
XM57 fire_pos_b fire_pos vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, equal latch loads
XM58 fire_pos_b fire_pos vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, equal latch loads
XM59 ok_pos_b ok_pos vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, equal latch loads
XM60 ok_pos_b ok_pos vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, equal latch loads

* request a vneg packet once the sense nodes are back in reset
* The pump waits for the reset phase, because while the sense evaluates plate_neg is
* on vneg and a packet would feed back into a comparator still deciding.
XM61 neg_request_m fire_neg_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ series pair
XM62 neg_request evaluate neg_request_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ series pair
XM94 neg_request fire_neg_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM95 neg_request evaluate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic

* shift the vneg request to the pump switches
XM100 neg_request_b neg_request vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM101 neg_request_b neg_request vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM63 neg_transfer neg_request_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats a cross NMOS at ss_cold
XM64 neg_clamp neg_request vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats a cross NMOS at ss_cold
XM65 neg_transfer neg_clamp vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XM66 neg_clamp neg_transfer vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum

* vneg pump
* neg_drive falls slowly through a weak inverter, after the switches have flipped,
* so neg_fly stays between vneg and ground and never floats through an edge.
XM67 neg_drive neg_request vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 $ weak, edges of tens of ns on Cf
XM68 neg_drive neg_request vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 $ weak, edges of tens of ns on Cf
XC11 neg_fly neg_drive cap_cmim w=29.4u l=29.4u $ Cf, 1.3 pF
XM69 neg_fly neg_clamp vss vneg sg13_lv_nmos w=0.3u l=0.13u ng=1 $ recharges Cf within 250 ns
XM70 neg_fly neg_transfer vneg vneg sg13_lv_nmos w=0.3u l=0.13u ng=1 $ empties Cf within 250 ns
XW1 vneg vdd vss isolbox w=8u l=8u

* request a vpos packet once the sense nodes are back in reset
XM71 pos_request_m fire_pos_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ series pair
XM72 pos_request evaluate pos_request_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ series pair
XM96 pos_request fire_pos_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM97 pos_request evaluate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM98 pos_request_b pos_request vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM99 pos_request_b pos_request vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic

* shift the vpos request to the pump switches
XM73 pos_clamp pos_request_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ beats a cross PMOS at ss_cold
XM74 pos_transfer pos_request vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ beats a cross PMOS at ss_cold
XM75 pos_clamp pos_transfer vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum
XM76 pos_transfer pos_clamp vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum

* vpos pump
XM77 pos_drive pos_request_b vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 $ weak, edges of tens of ns on Cf
XM78 pos_drive pos_request_b vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 $ weak, edges of tens of ns on Cf
XC12 pos_fly pos_drive cap_cmim w=19.1u l=19.1u $ Cf, 0.55 pF
XM79 pos_fly pos_clamp vdd vpos sg13_lv_pmos w=0.5u l=0.13u ng=1 $ recharges Cf within 250 ns
XM80 pos_fly pos_transfer vpos vpos sg13_lv_pmos w=0.5u l=0.13u ng=1 $ empties Cf within 250 ns
XM81 vpos vpos vdd vpos sg13_lv_pmos w=0.3u l=0.13u ng=1 $ starts vpos near VDD at power-up

* rail storage
XC13 vneg vss cap_cmim w=70u l=70u $ 7.4 pF
XC14 vneg vss cap_cmim w=70u l=70u $ 7.4 pF
XC15 vneg vss cap_cmim w=70u l=70u $ 7.4 pF
XC16 vneg vss cap_cmim w=70u l=70u $ 7.4 pF
XC17 vneg vss cap_cmim w=70u l=70u $ 7.4 pF
XC18 vneg vss cap_cmim w=70u l=70u $ 7.4 pF, 44 pF in all
XC19 vpos vss cap_cmim w=63u l=63u $ 6 pF
XC20 vpos vss cap_cmim w=63u l=63u $ 6 pF, 12 pF in all

* ready latch, set when both comparators are satisfied, reset when either fires
XM82 ready_b fire_neg_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM83 ready_b fire_pos_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM84 ready_b ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM85 ready_b fire_neg_b ready_m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series three
XM86 ready_m1 fire_pos_b ready_m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series three
XM87 ready_m2 ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series three
XM88 ready_m3 ok_neg_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ series pair
XM89 ready ok_pos_b ready_m3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ series pair
XM90 ready ready_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM91 ready ok_neg_b ready_m4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM92 ready ok_pos_b ready_m4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XM93 ready_m4 ready_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic
XC21 ready_b vdd cap_cmim w=1.14u l=1.14u $ 2 fF, powers the latch up not ready

* add wire estimates
XCW1 clk vss cparasitic c=2f $ wire estimate
XCW2 reset_m1 vss cparasitic c=0.2f $ wire estimate
XCW3 reset_m2 vss cparasitic c=0.2f $ wire estimate
XCW4 reset_n1 vss cparasitic c=0.2f $ wire estimate
XCW5 reset_n2 vss cparasitic c=0.2f $ wire estimate
XCW6 sense_reset vss cparasitic c=1f $ wire estimate
XCW7 sense_neg vss cparasitic c=1f $ wire estimate
XCW8 sense_pos vss cparasitic c=1f $ wire estimate
XCW9 neg_zero vss cparasitic c=1f $ wire estimate
XCW10 pos_zero vss cparasitic c=1f $ wire estimate
XCW11 evaluate vss cparasitic c=1f $ wire estimate
XCW12 evaluate_b vss cparasitic c=1f $ wire estimate
XCW55 evaluate_early vss cparasitic c=0.5f $ wire estimate
XCW13 eval_lo vss cparasitic c=1f $ wire estimate
XCW14 eval_lo_b vss cparasitic c=1f $ wire estimate
XCW15 eval_hi vss cparasitic c=1f $ wire estimate
XCW16 eval_hi_b vss cparasitic c=1f $ wire estimate
XCW17 plate_ref vss cparasitic c=1f $ wire estimate
XCW18 plate_neg vss cparasitic c=1f $ wire estimate
XCW19 neg_tail vss cparasitic c=0.5f $ wire estimate
XCW20 neg_drain_ok vss cparasitic c=0.5f $ wire estimate
XCW21 neg_drain_fire vss cparasitic c=0.5f $ wire estimate
XCW22 ok_neg vss cparasitic c=1f $ wire estimate
XCW23 fire_neg vss cparasitic c=1f $ wire estimate
XCW24 pos_tail vss cparasitic c=0.5f $ wire estimate
XCW25 pos_drain_ok vss cparasitic c=0.5f $ wire estimate
XCW26 pos_drain_fire vss cparasitic c=0.5f $ wire estimate
XCW27 ok_pos vss cparasitic c=1f $ wire estimate
XCW28 fire_pos vss cparasitic c=1f $ wire estimate
XCW29 fire_neg_b vss cparasitic c=1f $ wire estimate
XCW30 ok_neg_b vss cparasitic c=1f $ wire estimate
XCW31 fire_pos_b vss cparasitic c=1f $ wire estimate
XCW32 ok_pos_b vss cparasitic c=1f $ wire estimate
XCW33 neg_request vss cparasitic c=1f $ wire estimate
XCW54 neg_request_b vss cparasitic c=1f $ wire estimate
XCW51 neg_request_m vss cparasitic c=0.2f $ wire estimate
XCW52 pos_request_m vss cparasitic c=0.2f $ wire estimate
XCW53 pos_request_b vss cparasitic c=1f $ wire estimate
XCW34 neg_transfer vss cparasitic c=1f $ wire estimate
XCW35 neg_clamp vss cparasitic c=1f $ wire estimate
XCW36 neg_drive vss cparasitic c=2f $ wire estimate
XCW37 neg_fly vss cparasitic c=2f $ wire estimate
XCW38 pos_request vss cparasitic c=1f $ wire estimate
XCW39 pos_transfer vss cparasitic c=1f $ wire estimate
XCW40 pos_clamp vss cparasitic c=1f $ wire estimate
XCW41 pos_drive vss cparasitic c=2f $ wire estimate
XCW42 pos_fly vss cparasitic c=2f $ wire estimate
XCW43 vneg vss cparasitic c=20f $ rail route along the channel
XCW44 vpos vss cparasitic c=20f $ rail route along the channel
XCW45 ready_m1 vss cparasitic c=0.2f $ wire estimate
XCW46 ready_m2 vss cparasitic c=0.2f $ wire estimate
XCW47 ready_m3 vss cparasitic c=0.2f $ wire estimate
XCW48 ready_m4 vss cparasitic c=0.2f $ wire estimate
XCW49 ready vss cparasitic c=2f $ line to the logic
XCW50 ready_b vss cparasitic c=0.5f $ wire estimate
.ends cs_hold_rails
