* cs_core

.include cs_sign_selector.spice
.include cs_sample_switch.spice
.include cs_unit_array.spice
.include cs_level_shifter.spice
.include cs_plate_driver.spice
.include cs_top_reset.spice
.include cs_comparator.spice
.include cs_hold_rails.spice

.subckt cs_core inp inn vref clk sel_pos sel_neg trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 grp_off7
+ grp_off6 grp_off5 grp_off4 grp_off3 grp_off2 grp_off1 grp_off0 dacp9 dacp8 dacp7 dacp6 dacp5 dacp4
+ dacp3 dacp2 dacp1 dacp0 dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 top_rst
+ top_short cmp_clk rail_clk cmpp cmpn vdd vss

* input, reference and clock routes
XWINP inp vss cparasitic c=10f $ pad-side route to the selector
XWINN inn vss cparasitic c=10f $ pad-side route to the selector
XWREF vref vss cparasitic c=150f $ reference route along 62 drivers
XWCLK clk vss cparasitic c=20f $ clock route to the logic

* sign selector and buses
XSEL inp inn busp busn sel_pos sel_neg vneg vdd vss cs_sign_selector
XWBP busp vss cparasitic c=25f $ bus route along eight switches
XWBN busn vss cparasitic c=25f $ bus route along eight switches

* group off controls shifted once for both halves
XLSoff0 grp_off0 off0_lo off0_lo_b off0_hi off0_hi_b vpos vneg vdd vss cs_level_shifter
XLSoff1 grp_off1 off1_lo off1_lo_b off1_hi off1_hi_b vpos vneg vdd vss cs_level_shifter
XLSoff2 grp_off2 off2_lo off2_lo_b off2_hi off2_hi_b vpos vneg vdd vss cs_level_shifter
XLSoff3 grp_off3 off3_lo off3_lo_b off3_hi off3_hi_b vpos vneg vdd vss cs_level_shifter
XLSoff4 grp_off4 off4_lo off4_lo_b off4_hi off4_hi_b vpos vneg vdd vss cs_level_shifter
XLSoff5 grp_off5 off5_lo off5_lo_b off5_hi off5_hi_b vpos vneg vdd vss cs_level_shifter
XLSoff6 grp_off6 off6_lo off6_lo_b off6_hi off6_hi_b vpos vneg vdd vss cs_level_shifter
XLSoff7 grp_off7 off7_lo off7_lo_b off7_hi off7_hi_b vpos vneg vdd vss cs_level_shifter

* P half: sample switches
XSWp0 busp m5p_0 m4p_0 m3p_0 trk0 vneg vdd vss cs_sample_switch
XSWp1 busp m5p_1 m4p_1 m3p_1 trk1 vneg vdd vss cs_sample_switch
XSWp2 busp m5p_2 m4p_2 m3p_2 trk2 vneg vdd vss cs_sample_switch
XSWp3 busp m5p_3 m4p_3 m3p_3 trk3 vneg vdd vss cs_sample_switch
XSWp4 busp m5p_4 m4p_4 m3p_4 trk4 vneg vdd vss cs_sample_switch
XSWp5 busp m5p_5 m4p_5 m3p_5 trk5 vneg vdd vss cs_sample_switch
XSWp6 busp m5p_6 m4p_6 m3p_6 trk6 vneg vdd vss cs_sample_switch
XSWp7 busp m5p_7 m4p_7 m3p_7 trk7 vneg vdd vss cs_sample_switch

* P half: unit array
XARRp topp bridgep m5p_0 m5p_1 m5p_2 m5p_3 m5p_4 m5p_5 m5p_6 m5p_7 m4p_0 m4p_1 m4p_2 m4p_3 m4p_4 m4p_5 m4p_6 m4p_7 m3p_0 m3p_1 m3p_2 m3p_3 m3p_4 m3p_5 m3p_6 m3p_7 m2p m1p m0p l3p l2p l1p l0p vss cs_unit_array

* P half: group bits shifted once for eight groups
XLSp9 dacp9 dp9_lo dp9_lo_b dp9_hi dp9_hi_b vpos vneg vdd vss cs_level_shifter
XLSp8 dacp8 dp8_lo dp8_lo_b dp8_hi dp8_hi_b vpos vneg vdd vss cs_level_shifter
XLSp7 dacp7 dp7_lo dp7_lo_b dp7_hi dp7_hi_b vpos vneg vdd vss cs_level_shifter

* P half: group plate drivers
XDRp5_0 m5p_0 dp9_lo off0_lo dp9_hi off0_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp4_0 m4p_0 dp8_lo off0_lo dp8_hi off0_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp3_0 m3p_0 dp7_lo off0_lo dp7_hi off0_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp5_1 m5p_1 dp9_lo off1_lo dp9_hi off1_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp4_1 m4p_1 dp8_lo off1_lo dp8_hi off1_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp3_1 m3p_1 dp7_lo off1_lo dp7_hi off1_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp5_2 m5p_2 dp9_lo off2_lo dp9_hi off2_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp4_2 m4p_2 dp8_lo off2_lo dp8_hi off2_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp3_2 m3p_2 dp7_lo off2_lo dp7_hi off2_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp5_3 m5p_3 dp9_lo off3_lo dp9_hi off3_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp4_3 m4p_3 dp8_lo off3_lo dp8_hi off3_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp3_3 m3p_3 dp7_lo off3_lo dp7_hi off3_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp5_4 m5p_4 dp9_lo off4_lo dp9_hi off4_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp4_4 m4p_4 dp8_lo off4_lo dp8_hi off4_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp3_4 m3p_4 dp7_lo off4_lo dp7_hi off4_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp5_5 m5p_5 dp9_lo off5_lo dp9_hi off5_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp4_5 m4p_5 dp8_lo off5_lo dp8_hi off5_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp3_5 m3p_5 dp7_lo off5_lo dp7_hi off5_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp5_6 m5p_6 dp9_lo off6_lo dp9_hi off6_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp4_6 m4p_6 dp8_lo off6_lo dp8_hi off6_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp3_6 m3p_6 dp7_lo off6_lo dp7_hi off6_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp5_7 m5p_7 dp9_lo off7_lo dp9_hi off7_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp4_7 m4p_7 dp8_lo off7_lo dp8_hi off7_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRp3_7 m3p_7 dp7_lo off7_lo dp7_hi off7_hi_b vref vpos vneg vdd vss cs_plate_driver

* P half: plate drivers of nodes that never hold
* Their off levels come from the supplies, and they are never turned off.
XDRpm2 m2p dacp6 vss dacp6 vdd vref vdd vss vdd vss cs_plate_driver
XDRpm1 m1p dacp5 vss dacp5 vdd vref vdd vss vdd vss cs_plate_driver
XDRpm0 m0p dacp4 vss dacp4 vdd vref vdd vss vdd vss cs_plate_driver
XDRpl3 l3p dacp3 vss dacp3 vdd vref vdd vss vdd vss cs_plate_driver
XDRpl2 l2p dacp2 vss dacp2 vdd vref vdd vss vdd vss cs_plate_driver
XDRpl1 l1p dacp1 vss dacp1 vdd vref vdd vss vdd vss cs_plate_driver
XDRpl0 l0p dacp0 vss dacp0 vdd vref vdd vss vdd vss cs_plate_driver

* N half: sample switches
XSWn0 busn m5n_0 m4n_0 m3n_0 trk0 vneg vdd vss cs_sample_switch
XSWn1 busn m5n_1 m4n_1 m3n_1 trk1 vneg vdd vss cs_sample_switch
XSWn2 busn m5n_2 m4n_2 m3n_2 trk2 vneg vdd vss cs_sample_switch
XSWn3 busn m5n_3 m4n_3 m3n_3 trk3 vneg vdd vss cs_sample_switch
XSWn4 busn m5n_4 m4n_4 m3n_4 trk4 vneg vdd vss cs_sample_switch
XSWn5 busn m5n_5 m4n_5 m3n_5 trk5 vneg vdd vss cs_sample_switch
XSWn6 busn m5n_6 m4n_6 m3n_6 trk6 vneg vdd vss cs_sample_switch
XSWn7 busn m5n_7 m4n_7 m3n_7 trk7 vneg vdd vss cs_sample_switch

* N half: unit array
XARRn topn bridgen m5n_0 m5n_1 m5n_2 m5n_3 m5n_4 m5n_5 m5n_6 m5n_7 m4n_0 m4n_1 m4n_2 m4n_3 m4n_4 m4n_5 m4n_6 m4n_7 m3n_0 m3n_1 m3n_2 m3n_3 m3n_4 m3n_5 m3n_6 m3n_7 m2n m1n m0n l3n l2n l1n l0n vss cs_unit_array

* N half: group bits shifted once for eight groups
XLSn9 dacn9 dn9_lo dn9_lo_b dn9_hi dn9_hi_b vpos vneg vdd vss cs_level_shifter
XLSn8 dacn8 dn8_lo dn8_lo_b dn8_hi dn8_hi_b vpos vneg vdd vss cs_level_shifter
XLSn7 dacn7 dn7_lo dn7_lo_b dn7_hi dn7_hi_b vpos vneg vdd vss cs_level_shifter

* N half: group plate drivers
XDRn5_0 m5n_0 dn9_lo off0_lo dn9_hi off0_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn4_0 m4n_0 dn8_lo off0_lo dn8_hi off0_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn3_0 m3n_0 dn7_lo off0_lo dn7_hi off0_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn5_1 m5n_1 dn9_lo off1_lo dn9_hi off1_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn4_1 m4n_1 dn8_lo off1_lo dn8_hi off1_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn3_1 m3n_1 dn7_lo off1_lo dn7_hi off1_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn5_2 m5n_2 dn9_lo off2_lo dn9_hi off2_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn4_2 m4n_2 dn8_lo off2_lo dn8_hi off2_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn3_2 m3n_2 dn7_lo off2_lo dn7_hi off2_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn5_3 m5n_3 dn9_lo off3_lo dn9_hi off3_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn4_3 m4n_3 dn8_lo off3_lo dn8_hi off3_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn3_3 m3n_3 dn7_lo off3_lo dn7_hi off3_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn5_4 m5n_4 dn9_lo off4_lo dn9_hi off4_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn4_4 m4n_4 dn8_lo off4_lo dn8_hi off4_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn3_4 m3n_4 dn7_lo off4_lo dn7_hi off4_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn5_5 m5n_5 dn9_lo off5_lo dn9_hi off5_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn4_5 m4n_5 dn8_lo off5_lo dn8_hi off5_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn3_5 m3n_5 dn7_lo off5_lo dn7_hi off5_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn5_6 m5n_6 dn9_lo off6_lo dn9_hi off6_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn4_6 m4n_6 dn8_lo off6_lo dn8_hi off6_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn3_6 m3n_6 dn7_lo off6_lo dn7_hi off6_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn5_7 m5n_7 dn9_lo off7_lo dn9_hi off7_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn4_7 m4n_7 dn8_lo off7_lo dn8_hi off7_hi_b vref vpos vneg vdd vss cs_plate_driver
XDRn3_7 m3n_7 dn7_lo off7_lo dn7_hi off7_hi_b vref vpos vneg vdd vss cs_plate_driver

* N half: plate drivers of nodes that never hold
* Their off levels come from the supplies, and they are never turned off.
XDRnm2 m2n dacn6 vss dacn6 vdd vref vdd vss vdd vss cs_plate_driver
XDRnm1 m1n dacn5 vss dacn5 vdd vref vdd vss vdd vss cs_plate_driver
XDRnm0 m0n dacn4 vss dacn4 vdd vref vdd vss vdd vss cs_plate_driver
XDRnl3 l3n dacn3 vss dacn3 vdd vref vdd vss vdd vss cs_plate_driver
XDRnl2 l2n dacn2 vss dacn2 vdd vref vdd vss vdd vss cs_plate_driver
XDRnl1 l1n dacn1 vss dacn1 vdd vref vdd vss vdd vss cs_plate_driver
XDRnl0 l0n dacn0 vss dacn0 vdd vref vdd vss vdd vss cs_plate_driver

* top plates, comparator and hold rails
XRST topp topn bridgep bridgen top_rst top_short vcm vref vneg vdd vss cs_top_reset
XCMP topp topn cmp_clk cmpp cmpn vdd vss cs_comparator
XRAIL rail_clk vref vpos vneg vdd vss cs_hold_rails

.ends cs_core
