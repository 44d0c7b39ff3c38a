* cs_level_shifter
.subckt cs_level_shifter in lo lo_b hi hi_b in_a in_b vpos vneg vdd vss

* buffer the input
* Both request nodes come from VDD inverters, and they also source and sink the
* shifters below, so they are sized for that and not as minimum logic.
XM1 in_b in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sources the down shifter pull-up
XM2 in_b in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sinks the up shifter pull-down
XM3 in_a in_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sources the down shifter pull-up
XM4 in_a in_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sinks the up shifter pull-down

* shift down to vneg..vdd
* Each pull-up takes its source from a request node and its gate from ground. An idle
* pull-up then has no voltage across it, and a falling request first drags its node
* down to a threshold, which weakens the opposite cross NMOS before it has to flip.
XM5 lo vss in_a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats a cross NMOS at ss_cold
XM6 lo_b vss in_b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats a cross NMOS at ss_cold
* The cross pair is stacked, because the off side holds VDD - vneg.
XM7 lo lo_b lo_m vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XM13 lo_m lo_b vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XM8 lo_b lo lo_b_m vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XM14 lo_b_m lo vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked against leakage into vneg
XW1 vneg vdd vss isolbox w=3u l=3u

* shift up to vss..vpos
* The pull-downs mirror the pull-ups above, gate at vdd and source on a request node,
* so an idle one sits at Vgs = 0.
XM9 hi_b vdd in_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ beats a cross PMOS at ss_cold
XM10 hi vdd in_a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ beats a cross PMOS at ss_cold
* The cross pair is stacked, because the off side holds vpos.
XM11 hi hi_b hi_m vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ body vpos, stacked against leakage from vpos
XM15 hi_m hi_b vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ body vpos, stacked against leakage from vpos
XM12 hi_b hi hi_b_m vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ body vpos, stacked against leakage from vpos
XM16 hi_b_m hi vpos vpos sg13_lv_pmos w=0.15u l=0.13u ng=1 $ body vpos, stacked against leakage from vpos

* add wire estimates
XCW1 in vss cparasitic c=2f $ input line from the logic
XCW2 in_b vss cparasitic c=3f $ also the line to three group switches
XCW3 in_a vss cparasitic c=3f $ also the line to three group switches
XCW4 lo vss cparasitic c=5f $ line to eight gates
XCW5 lo_b vss cparasitic c=0.5f $ wire estimate
XCW6 hi vss cparasitic c=5f $ line to eight gates
XCW7 hi_b vss cparasitic c=5f $ line to eight gates
XCW8 lo_m vss cparasitic c=0.2f $ wire estimate
XCW9 lo_b_m vss cparasitic c=0.2f $ wire estimate
XCW10 hi_m vss cparasitic c=0.2f $ wire estimate
XCW11 hi_b_m vss cparasitic c=0.2f $ wire estimate
.ends cs_level_shifter
