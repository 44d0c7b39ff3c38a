* cs_hold_rails
.subckt cs_hold_rails clk rst vref vpos vneg vdd vss

* Both rails are capacitive dividers of VREF, refreshed every clock cycle. The
* node x swings from ground to VREF, and it moves b by 0.3 VREF through C1 against
* C2, and e by 0.35 VREF through C3 against C4. b is clamped to ground while x is
* high and joins vneg while x is low. e joins vpos while x is high and is clamped
* to VREF while x is low. At the target no charge moves into either rail, and a
* load is refilled from an output resistance of 1/(f (C1 + C2)), about 170 kohm at
* the 500 kHz rail clock that the logic makes from clk.

* invert the clock
XM1 clock_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum logic
XM2 clock_b clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum logic

* drive x from VREF
* Every switch of b and e opens at the shifted clock edge, before x moves. x follows
* 5 ns later and settles within 100 ns, and the switch to each rail closes only 150 ns
* after the edge, so b and e meet the rails at their own voltages.
XR1 clock_b clock_late vss rhigh w=0.5u l=112u $ about 330 kohm
XC7 clock_late vss cap_cmim w=3u l=3u $ about 14 fF, 5 ns with XR1
XM3 x clock_late vref vref sg13_lv_pmos w=1u l=0.13u ng=1 $ x settles within 100 ns
XM4 x clock_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ x settles within 100 ns

* delay the closing of the rail switches
XR2 clock_late rail_late vss rhigh w=0.5u l=340u $ about 1 Mohm
XC8 rail_late vss cap_cmim w=10u l=10u $ about 150 fF, 150 ns with XR2

* shift the clock to both rails
XLS clk phase_lo phase_lo_b phase_hi phase_hi_b phase_a phase_b vpos vneg vdd vss cs_level_shifter

* vneg divider, VREF C1 / (C1 + C2) below ground
XC1 b x cap_cmim w=49.42u l=49.42u $ C1, 3.7 pF, 2 % over 0.3 for the shifter's own load
XC2 b vss cap_cmim w=74.39u l=74.39u $ C2, 8.3 pF, 12 pF in all holds 80 nA within 15 mV
XW1 vneg vdd vss isolbox w=3u l=3u
XM5 b phase_lo vss vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, clamps b while x is high
XM6 b rail_late b_join vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, joins b to vneg once x has fallen
XM11 b_join phase_lo_b vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, opens before x rises
XC5 vneg vss cap_cmim w=72.98u l=72.98u $ 8 pF, a 250 fC packet moves vneg by 30 mV

* hold vneg at ground through reset
* Nothing refreshes vneg while the clock is stopped in reset, and at 85 C leakage
* would lift it. rst swings from vneg to VDD and falls before the first rail clock
* edge. The clamp then holds vneg's full depth off, so it is stacked.
XM13 vss rst clamp_mid vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XM14 clamp_mid rst vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg

* vpos divider, VREF C3 / (C3 + C4) above VREF
XC3 e x cap_cmim w=53.39u l=53.39u $ C3, 4.3 pF, 2 % over 0.35 for the shifter's own load
XC4 e vss cap_cmim w=71.59u l=71.59u $ C4, 7.7 pF, 12 pF in all holds 80 nA within 15 mV
XM7 e rail_late e_join vpos sg13_lv_pmos w=0.3u l=0.13u ng=1 $ body vpos, joins e to vpos once x has risen
XM12 e_join phase_hi_b vpos vpos sg13_lv_pmos w=0.3u l=0.13u ng=1 $ body vpos, opens before x falls
XM8 clamp_gate phase_hi_b vpos vpos sg13_lv_pmos w=0.3u l=0.13u ng=1 $ body vpos, turns the clamp off at once
XM9 clamp_gate phase_hi_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 $ weak and long, turns the clamp on late
XM10 e clamp_gate vref vpos sg13_lv_pmos w=0.3u l=0.13u ng=1 $ body vpos, clamps e to VREF while x is low
XC6 vpos vss cap_cmim w=72.98u l=72.98u $ 8 pF, a 250 fC packet moves vpos by 30 mV

* add wire estimates
XCW1 clock_b vss cparasitic c=1f $ wire estimate
XCW2 x vss cparasitic c=3f $ wire estimate
XCW3 b vss cparasitic c=2f $ wire estimate
XCW4 e vss cparasitic c=2f $ wire estimate
XCW5 clamp_gate vss cparasitic c=1f $ wire estimate
XCW7 b_join vss cparasitic c=0.5f $ wire estimate
XCW8 e_join vss cparasitic c=0.5f $ wire estimate
XCW6 clk vss cparasitic c=2f $ wire estimate
XCW9 rst vss cparasitic c=2f $ wire estimate
XCW10 clamp_mid vss cparasitic c=0.2f $ wire estimate
.ends cs_hold_rails
