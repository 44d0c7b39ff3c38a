* cs_dac

.include cs_sample_switch.spice
.include cs_unit_array.spice
.include cs_level_shifter.spice
.include cs_plate_driver.spice
.include cs_bit_buffer.spice
.include cs_top_reset.spice

.subckt cs_dac busp busn vref trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 grp_off7
+ grp_off6 grp_off5 grp_off4 grp_off3 grp_off2 grp_off1 grp_off0 dacp9 dacp8 dacp7 dacp6 dacp5 dacp4
+ dacp3 dacp2 dacp1 dacp0 dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 top_rst
+ top_short topp topn vpos vneg vdd vss

* reference and bus routes
XWREF vref vss cparasitic c=150f $ reference route along 20 buffers
XWBP busp vss cparasitic c=25f $ bus route along eight switches
XWBN busn vss cparasitic c=25f $ bus route along eight switches

* group off controls, shifted once for both halves
XLSoff0 grp_off0 off0_lo off0_lo_b off0_hi off0_hi_b off0_a off0_b vpos vneg vdd vss cs_level_shifter
XLSoff1 grp_off1 off1_lo off1_lo_b off1_hi off1_hi_b off1_a off1_b vpos vneg vdd vss cs_level_shifter
XLSoff2 grp_off2 off2_lo off2_lo_b off2_hi off2_hi_b off2_a off2_b vpos vneg vdd vss cs_level_shifter
XLSoff3 grp_off3 off3_lo off3_lo_b off3_hi off3_hi_b off3_a off3_b vpos vneg vdd vss cs_level_shifter
XLSoff4 grp_off4 off4_lo off4_lo_b off4_hi off4_hi_b off4_a off4_b vpos vneg vdd vss cs_level_shifter
XLSoff5 grp_off5 off5_lo off5_lo_b off5_hi off5_hi_b off5_a off5_b vpos vneg vdd vss cs_level_shifter
XLSoff6 grp_off6 off6_lo off6_lo_b off6_hi off6_hi_b off6_a off6_b vpos vneg vdd vss cs_level_shifter
XLSoff7 grp_off7 off7_lo off7_lo_b off7_hi off7_hi_b off7_a off7_b vpos vneg vdd vss cs_level_shifter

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

* P half: level lines of the group bits
XBUFp9 dacp9 levelp9 vref vdd vss cs_bit_buffer
XBUFp8 dacp8 levelp8 vref vdd vss cs_bit_buffer
XBUFp7 dacp7 levelp7 vref vdd vss cs_bit_buffer

* P half: group switches to the level lines
XDRp5_0 m5p_0 levelp9 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRp4_0 m4p_0 levelp8 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRp3_0 m3p_0 levelp7 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRp5_1 m5p_1 levelp9 off1_b off1_lo_b off1_a off1_hi vref vss cs_plate_driver
XDRp4_1 m4p_1 levelp8 off1_b off1_lo_b off1_a off1_hi vref vss cs_plate_driver
XDRp3_1 m3p_1 levelp7 off1_b off1_lo_b off1_a off1_hi vref vss cs_plate_driver
XDRp5_2 m5p_2 levelp9 off2_b off2_lo_b off2_a off2_hi vref vss cs_plate_driver
XDRp4_2 m4p_2 levelp8 off2_b off2_lo_b off2_a off2_hi vref vss cs_plate_driver
XDRp3_2 m3p_2 levelp7 off2_b off2_lo_b off2_a off2_hi vref vss cs_plate_driver
XDRp5_3 m5p_3 levelp9 off3_b off3_lo_b off3_a off3_hi vref vss cs_plate_driver
XDRp4_3 m4p_3 levelp8 off3_b off3_lo_b off3_a off3_hi vref vss cs_plate_driver
XDRp3_3 m3p_3 levelp7 off3_b off3_lo_b off3_a off3_hi vref vss cs_plate_driver
XDRp5_4 m5p_4 levelp9 off4_b off4_lo_b off4_a off4_hi vref vss cs_plate_driver
XDRp4_4 m4p_4 levelp8 off4_b off4_lo_b off4_a off4_hi vref vss cs_plate_driver
XDRp3_4 m3p_4 levelp7 off4_b off4_lo_b off4_a off4_hi vref vss cs_plate_driver
XDRp5_5 m5p_5 levelp9 off5_b off5_lo_b off5_a off5_hi vref vss cs_plate_driver
XDRp4_5 m4p_5 levelp8 off5_b off5_lo_b off5_a off5_hi vref vss cs_plate_driver
XDRp3_5 m3p_5 levelp7 off5_b off5_lo_b off5_a off5_hi vref vss cs_plate_driver
XDRp5_6 m5p_6 levelp9 off6_b off6_lo_b off6_a off6_hi vref vss cs_plate_driver
XDRp4_6 m4p_6 levelp8 off6_b off6_lo_b off6_a off6_hi vref vss cs_plate_driver
XDRp3_6 m3p_6 levelp7 off6_b off6_lo_b off6_a off6_hi vref vss cs_plate_driver
XDRp5_7 m5p_7 levelp9 off7_b off7_lo_b off7_a off7_hi vref vss cs_plate_driver
XDRp4_7 m4p_7 levelp8 off7_b off7_lo_b off7_a off7_hi vref vss cs_plate_driver
XDRp3_7 m3p_7 levelp7 off7_b off7_lo_b off7_a off7_hi vref vss cs_plate_driver

* P half: nodes that never hold, driven by their buffers
XBUFp6 dacp6 m2p vref vdd vss cs_bit_buffer
XBUFp5 dacp5 m1p vref vdd vss cs_bit_buffer
XBUFp4 dacp4 m0p vref vdd vss cs_bit_buffer
XBUFp3 dacp3 l3p vref vdd vss cs_bit_buffer
XBUFp2 dacp2 l2p vref vdd vss cs_bit_buffer
XBUFp1 dacp1 l1p vref vdd vss cs_bit_buffer
XBUFp0 dacp0 l0p vref vdd vss cs_bit_buffer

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

* N half: level lines of the group bits
XBUFn9 dacn9 leveln9 vref vdd vss cs_bit_buffer
XBUFn8 dacn8 leveln8 vref vdd vss cs_bit_buffer
XBUFn7 dacn7 leveln7 vref vdd vss cs_bit_buffer

* N half: group switches to the level lines
XDRn5_0 m5n_0 leveln9 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRn4_0 m4n_0 leveln8 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRn3_0 m3n_0 leveln7 off0_b off0_lo_b off0_a off0_hi vref vss cs_plate_driver
XDRn5_1 m5n_1 leveln9 off1_b off1_lo_b off1_a off1_hi vref vss cs_plate_driver
XDRn4_1 m4n_1 leveln8 off1_b off1_lo_b off1_a off1_hi vref vss cs_plate_driver
XDRn3_1 m3n_1 leveln7 off1_b off1_lo_b off1_a off1_hi vref vss cs_plate_driver
XDRn5_2 m5n_2 leveln9 off2_b off2_lo_b off2_a off2_hi vref vss cs_plate_driver
XDRn4_2 m4n_2 leveln8 off2_b off2_lo_b off2_a off2_hi vref vss cs_plate_driver
XDRn3_2 m3n_2 leveln7 off2_b off2_lo_b off2_a off2_hi vref vss cs_plate_driver
XDRn5_3 m5n_3 leveln9 off3_b off3_lo_b off3_a off3_hi vref vss cs_plate_driver
XDRn4_3 m4n_3 leveln8 off3_b off3_lo_b off3_a off3_hi vref vss cs_plate_driver
XDRn3_3 m3n_3 leveln7 off3_b off3_lo_b off3_a off3_hi vref vss cs_plate_driver
XDRn5_4 m5n_4 leveln9 off4_b off4_lo_b off4_a off4_hi vref vss cs_plate_driver
XDRn4_4 m4n_4 leveln8 off4_b off4_lo_b off4_a off4_hi vref vss cs_plate_driver
XDRn3_4 m3n_4 leveln7 off4_b off4_lo_b off4_a off4_hi vref vss cs_plate_driver
XDRn5_5 m5n_5 leveln9 off5_b off5_lo_b off5_a off5_hi vref vss cs_plate_driver
XDRn4_5 m4n_5 leveln8 off5_b off5_lo_b off5_a off5_hi vref vss cs_plate_driver
XDRn3_5 m3n_5 leveln7 off5_b off5_lo_b off5_a off5_hi vref vss cs_plate_driver
XDRn5_6 m5n_6 leveln9 off6_b off6_lo_b off6_a off6_hi vref vss cs_plate_driver
XDRn4_6 m4n_6 leveln8 off6_b off6_lo_b off6_a off6_hi vref vss cs_plate_driver
XDRn3_6 m3n_6 leveln7 off6_b off6_lo_b off6_a off6_hi vref vss cs_plate_driver
XDRn5_7 m5n_7 leveln9 off7_b off7_lo_b off7_a off7_hi vref vss cs_plate_driver
XDRn4_7 m4n_7 leveln8 off7_b off7_lo_b off7_a off7_hi vref vss cs_plate_driver
XDRn3_7 m3n_7 leveln7 off7_b off7_lo_b off7_a off7_hi vref vss cs_plate_driver

* N half: nodes that never hold, driven by their buffers
XBUFn6 dacn6 m2n vref vdd vss cs_bit_buffer
XBUFn5 dacn5 m1n vref vdd vss cs_bit_buffer
XBUFn4 dacn4 m0n vref vdd vss cs_bit_buffer
XBUFn3 dacn3 l3n vref vdd vss cs_bit_buffer
XBUFn2 dacn2 l2n vref vdd vss cs_bit_buffer
XBUFn1 dacn1 l1n vref vdd vss cs_bit_buffer
XBUFn0 dacn0 l0n vref vdd vss cs_bit_buffer

* top-plate reset
XRST topp topn bridgep bridgen top_rst top_short vcm vneg vdd vss cs_top_reset

.ends cs_dac
